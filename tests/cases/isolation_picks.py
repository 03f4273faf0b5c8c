import re
from dataclasses import dataclass
from functools import partial

from bench_output import NUMBER
from picks_support import (RunFailure, WrongPick, arguments, bench_cases, close, cut_in_half, every_case_fails,
                           mutant_checks, need, outcomes, report, run_unchecked, stand_in_deck)


@dataclass(frozen=True)
class IsolationCell:
    name: str
    iso_path: str
    gate: str
    arcs: dict
    delay_pick: tuple
    out: str


# Each input edge reaches X through an XSPICE gate whose delay the case sets,
# so each of the four arcs can be made the slowest in turn. The delays are
# keyed by the bench's measures, which name the X edge, so where the ISO path
# inverts, the ISO rise sets t_iso_fall.
DELAY_STAND_IN = """.subckt tu_{cell} A ISO X VPWR VGND VPB VNB
abridge [A ISO] [a_digital iso_digital] to_digital
aa a_digital a_late a_delay
aiso iso_digital iso_late iso_delay
agate [a_late iso_late] x_digital logic
aout [x_digital] [X] to_analog
.model to_digital adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
.model a_delay d_buffer(rise_delay={t_a_rise}p fall_delay={t_a_fall}p)
.model iso_delay {iso_path}(rise_delay={t_iso_rise}p fall_delay={t_iso_fall}p)
.model logic {gate}(rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)
.ends
"""

# the supply current follows A, with a fixed 20 pA on VPB
LEAKAGE_STAND_IN = """.subckt tu_{cell} A ISO X VPWR VGND VPB VNB
brail VPWR VGND i = {low_rail}e-12 * (1 - v(A, VGND) / {{vdd}}) + {high_rail}e-12 * v(A, VGND) / {{vdd}} +
+ {bump}e-12 * (1 - abs(2 * v(A, VGND) / {{vdd}} - 1))
iwell VPB VGND dc 20p
rx X VGND 1g
.ends
"""


def leakage_stand_in(cell, low, high, bump=0):
    return LEAKAGE_STAND_IN.format(cell=cell.name, low_rail=low - 20, high_rail=high - 20, bump=bump)


# the bridges and the gate add 7 ps to every arc, half of it the dac ramp
DELAY_OFFSET_PS = 7.0

DELAY_CASES = [
    ("A rise slowest", {"A rise": 300, "A fall": 240, "ISO rise": 180, "ISO fall": 120}),
    ("A fall slowest", {"A rise": 120, "A fall": 300, "ISO rise": 240, "ISO fall": 180}),
    ("ISO rise slowest", {"A rise": 180, "A fall": 120, "ISO rise": 300, "ISO fall": 240}),
    ("ISO fall slowest", {"A rise": 240, "A fall": 180, "ISO rise": 120, "ISO fall": 300}),
    ("ISO fall 5 ps over A fall", {"A rise": 200, "A fall": 295, "ISO rise": 200, "ISO fall": 300}),
    ("A fall 5 ps over ISO fall", {"A rise": 200, "A fall": 300, "ISO rise": 200, "ISO fall": 295}),
]

SLEEP_CASES = [
    ("A = 0 larger", {"low": 300, "high": 100}),
    ("A = VPWR larger", {"low": 100, "high": 300}),
]

FLOAT_CASES = [
    ("largest at A = 0", {"low": 300, "high": 100, "bump": 0}, 300),
    ("largest at A = VPWR", {"low": 100, "high": 300, "bump": 0}, 300),
    ("largest at mid-rail", {"low": 100, "high": 100, "bump": 300}, 400),
]

# The sleep and float benches of the two cells differ only in the cell name,
# so their picks and the float sweep are reversed and shortened the same way.
LEAKAGE_PICKS = [
    ("sleep", "(i_a0_pa + i_a1_pa + abs(i_a0_pa - i_a1_pa)) / 2",
     "(i_a0_pa + i_a1_pa - abs(i_a0_pa - i_a1_pa)) / 2"),
    ("float", "vecmax(supply)", "vecmin(supply)"),
]
FLOAT_SWEEP = ".dc va 0 {vdd} 0.01"
SHORT_FLOAT_SWEEP = ".dc va 0 {vdd - 0.01} 0.01"


def run(folder, name, bench, stand_in, vdd):
    result = run_unchecked(folder, name, stand_in_deck(folder, bench, stand_in, {"vdd": vdd}))
    deck = folder / f"{name}.sp"
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"error", output, re.I):
        raise RunFailure(f"ngspice failed on {deck}, see {folder / (name + '.log')}")

    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if not match:
            continue
        key, text = match.groups()
        if not NUMBER.fullmatch(text):
            raise RunFailure(f"{deck}: {key} printed as {text!r}")
        if key in figures:
            raise RunFailure(f"{deck}: {key} printed twice")
        figures[key] = float(text)
    return figures


def file_name(label):
    return re.sub(r"\W+", "_", label)


def delay_case(cell, folder, bench, label, edges):
    arcs = {cell.arcs[edge]: ps for edge, ps in edges.items()}
    stand_in = DELAY_STAND_IN.format(cell=cell.name, iso_path=cell.iso_path, gate=cell.gate, **arcs)
    figures = run(folder, "delay_" + file_name(label), bench, stand_in, 1.60)
    need(figures, list(arcs) + ["t_max_ps"], bench)
    for arc, ps in arcs.items():
        if not close(figures[arc] * 1e12, ps + DELAY_OFFSET_PS, 3.0):
            raise RunFailure(f"{arc} is {figures[arc] * 1e12:.1f} ps where the stand-in gives "
                             f"{ps + DELAY_OFFSET_PS:.1f} ps")
    slowest = max(arcs, key=arcs.get)
    if not close(figures["t_max_ps"], figures[slowest] * 1e12, 0.01):
        raise WrongPick(f"t_max_ps is {figures['t_max_ps']:.2f} ps, the slowest arc {slowest} "
                        f"{figures[slowest] * 1e12:.2f} ps")
    return f"t_max_ps {figures['t_max_ps']:.2f} = {slowest}"


def sleep_case(cell, folder, bench, label, currents):
    figures = run(folder, "sleep_" + file_name(label), bench, leakage_stand_in(cell, **currents), 1.95)
    need(figures, ["a_high_v", "i_a0_pa", "i_a1_pa", "i_max_pa"], bench)
    if not close(figures["a_high_v"], 1.95, 1e-6):
        raise RunFailure(f"A was at {figures['a_high_v']} V in the second point")
    for key, expected in (("i_a0_pa", currents["low"]), ("i_a1_pa", currents["high"])):
        if not close(figures[key], expected, 0.01 * expected):
            raise RunFailure(f"{key} is {figures[key]} pA where the stand-in draws {expected} pA")
    larger = max(figures["i_a0_pa"], figures["i_a1_pa"])
    if not close(figures["i_max_pa"], larger, 1e-3 * larger):
        raise WrongPick(f"i_max_pa is {figures['i_max_pa']} pA, the larger current {larger} pA")
    return f"i_max_pa {figures['i_max_pa']:.2f} pA"


def float_case(cell, folder, bench, label, shape, largest):
    figures = run(folder, "float_" + file_name(label), bench, leakage_stand_in(cell, **shape), 1.95)
    need(figures, ["a_last_v", "i_min_pa", "i_max_pa"], bench)
    if not close(figures["a_last_v"], 1.95, 1e-6):
        raise RunFailure(f"the sweep of A ended at {figures['a_last_v']} V")
    if not close(figures["i_max_pa"], largest, 0.01 * largest):
        raise WrongPick(f"i_max_pa is {figures['i_max_pa']} pA, the largest current {largest} pA")
    return f"i_max_pa {figures['i_max_pa']:.2f} pA"


def cases(cell, benches):
    delay, sleep, floating = (f"{cell.name}_{kind}" for kind in ("delay", "sleep", "float"))
    for label, edges in DELAY_CASES:
        yield f"{delay}, {label}", partial(delay_case, cell, bench=benches / f"{delay}.sp", label=label,
                                           edges=edges)
    for label, currents in SLEEP_CASES:
        yield f"{sleep}, {label}", partial(sleep_case, cell, bench=benches / f"{sleep}.sp", label=label,
                                           currents=currents)
    for label, shape, largest in FLOAT_CASES:
        yield f"{floating}, {label}", partial(float_case, cell, bench=benches / f"{floating}.sp", label=label,
                                              shape=shape, largest=largest)


# each bench with its pick reversed
def mutants(cell):
    original, reversed_pick = cell.delay_pick
    yield f"{cell.name}_delay", "pick reversed", original, reversed_pick
    for kind, original, reversed_pick in LEAKAGE_PICKS:
        yield f"{cell.name}_{kind}", "pick reversed", original, reversed_pick


def self_checks(cell, folder, benches):
    found = partial(outcomes, partial(cases, cell))
    texts = {name: (benches / f"{name}.sp").read_text() for name, _, _, _ in mutants(cell)}
    failures = mutant_checks(found, folder, texts, mutants(cell), copy="reversed_{name}",
                             unmade="so its reversed copy cannot be made", lost="has no pick to reverse")

    # the float bench must print no i_max_pa when its sweep stops one step short of VPWR
    name = f"{cell.name}_float"
    text = texts[name]
    if FLOAT_SWEEP not in text:
        report(False, f"{name}.sp no longer holds {FLOAT_SWEEP!r}, so its short copy cannot be made")
        failures.append(f"{name} has no sweep to shorten")
    else:
        short = folder / "short_sweep"
        short.mkdir(parents=True, exist_ok=True)
        (short / f"{name}.sp").write_text(text.replace(FLOAT_SWEEP, SHORT_FLOAT_SWEEP))
        shortened = found(short, short, name)
        caught = [error for _, _, error in shortened if isinstance(error, RunFailure) and "i_max_pa" in str(error)]
        good = len(caught) == len(shortened)
        report(good, f"{name} with its sweep 10 mV short: {len(caught)} of {len(shortened)} cases print no i_max_pa")
        if not good:
            failures.append(f"{name} with its sweep 10 mV short")

    garbled = folder / "truncated"
    cut_in_half(texts, garbled)
    missing = folder / "missing"
    missing.mkdir(parents=True, exist_ok=True)
    for path in missing.glob("*.sp"):
        path.unlink()
    checks = [(label, where, where) for label, where in (("truncated benches", garbled), ("missing benches", missing))]
    return failures + every_case_fails(found, checks)


def main(cell):
    benches, folder = arguments(cell.out)
    failures = bench_cases(partial(outcomes, partial(cases, cell)), folder, benches)
    if failures:
        print(f"{len(failures)} case(s) failed")
        return 1

    failures = self_checks(cell, folder, benches)
    if failures:
        print(f"{len(failures)} self-check(s) failed")
    return 1 if failures else 0
