import argparse
import pathlib
import re
import subprocess
import sys
from functools import partial

ROOT = pathlib.Path(__file__).resolve().parents[3]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class RunFailure(Exception):
    pass


class WrongPick(Exception):
    pass


# Each input edge reaches X through an XSPICE gate whose delay the case sets,
# so each of the four arcs can be made the slowest in turn.
DELAY_STAND_IN = """.subckt tu_iso0_1 A ISO X VPWR VGND VPB VNB
abridge [A ISO] [a_digital iso_digital] to_digital
aa a_digital a_late a_delay
aiso iso_digital pass_late iso_delay
aand [a_late pass_late] x_digital and_gate
aout [x_digital] [X] to_analog
.model to_digital adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
.model a_delay d_buffer(rise_delay={t_a_rise}p fall_delay={t_a_fall}p)
.model iso_delay d_inverter(rise_delay={t_iso_rise}p fall_delay={t_iso_fall}p)
.model and_gate d_and(rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)
.ends
"""

# the supply current follows A, with a fixed 20 pA on VPB
LEAKAGE_STAND_IN = """.subckt tu_iso0_1 A ISO X VPWR VGND VPB VNB
brail VPWR VGND i = {low_rail}e-12 * (1 - v(A, VGND) / {{vdd}}) + {high_rail}e-12 * v(A, VGND) / {{vdd}} +
+ {bump}e-12 * (1 - abs(2 * v(A, VGND) / {{vdd}} - 1))
iwell VPB VGND dc 20p
rx X VGND 1g
.ends
"""


def leakage_stand_in(low, high, bump=0):
    return LEAKAGE_STAND_IN.format(low_rail=low - 20, high_rail=high - 20, bump=bump)


# the bridges and the gate add 7 ps to every arc, half of it the dac ramp
DELAY_OFFSET_PS = 7.0

DELAY_CASES = [
    ("A rise slowest", {"t_a_rise": 300, "t_a_fall": 240, "t_iso_fall": 180, "t_iso_rise": 120}),
    ("A fall slowest", {"t_a_rise": 120, "t_a_fall": 300, "t_iso_fall": 240, "t_iso_rise": 180}),
    ("ISO rise slowest", {"t_a_rise": 180, "t_a_fall": 120, "t_iso_fall": 300, "t_iso_rise": 240}),
    ("ISO fall slowest", {"t_a_rise": 240, "t_a_fall": 180, "t_iso_fall": 120, "t_iso_rise": 300}),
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


def report(good, text):
    print(f"{'ok' if good else 'FAIL':4}  {text}")


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance


def run(folder, name, bench, stand_in, vdd):
    try:
        lines = bench.read_text().splitlines()
    except OSError as error:
        raise RunFailure(f"cannot read {bench}: {error.strerror}")
    if not lines:
        raise RunFailure(f"{bench} is empty")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f".param vdd={vdd}", stand_in.rstrip()] + lines[1:]) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RunFailure(f"ngspice did not run on {deck}: {error}")
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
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


def need(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunFailure(f"{bench.name} printed no {', '.join(missing)}")


def delay_case(folder, bench, label, arcs):
    stand_in = DELAY_STAND_IN.format(**arcs)
    figures = run(folder, "delay_" + re.sub(r"\W+", "_", label), bench, stand_in, 1.60)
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


def sleep_case(folder, bench, label, currents):
    stand_in = leakage_stand_in(**currents)
    figures = run(folder, "sleep_" + re.sub(r"\W+", "_", label), bench, stand_in, 1.95)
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


def float_case(folder, bench, label, shape, largest):
    stand_in = leakage_stand_in(**shape)
    figures = run(folder, "float_" + re.sub(r"\W+", "_", label), bench, stand_in, 1.95)
    need(figures, ["a_last_v", "i_min_pa", "i_max_pa"], bench)
    if not close(figures["a_last_v"], 1.95, 1e-6):
        raise RunFailure(f"the sweep of A ended at {figures['a_last_v']} V")
    if not close(figures["i_max_pa"], largest, 0.01 * largest):
        raise WrongPick(f"i_max_pa is {figures['i_max_pa']} pA, the largest current {largest} pA")
    return f"i_max_pa {figures['i_max_pa']:.2f} pA"


def cases(benches):
    for label, arcs in DELAY_CASES:
        yield f"iso0_1_delay, {label}", partial(delay_case, bench=benches / "iso0_1_delay.sp", label=label,
                                                arcs=arcs)
    for label, currents in SLEEP_CASES:
        yield f"iso0_1_sleep, {label}", partial(sleep_case, bench=benches / "iso0_1_sleep.sp", label=label,
                                                currents=currents)
    for label, shape, largest in FLOAT_CASES:
        yield f"iso0_1_float, {label}", partial(float_case, bench=benches / "iso0_1_float.sp", label=label,
                                                shape=shape, largest=largest)


def outcomes(folder, benches, prefix=""):
    found = []
    for label, case in cases(benches):
        if not label.startswith(prefix):
            continue
        try:
            found.append((label, case(folder), None))
        except (RunFailure, WrongPick) as error:
            found.append((label, None, error))
    return found


# Each bench is copied with its pick reversed, and the copy must then give a
# wrong pick in at least one case. The replaced text must be found, or the
# copy would equal the bench and its rejection would prove nothing.
MUTANTS = [
    ("iso0_1_delay", "t_max_ps param='max(max(t_a_rise, t_a_fall), max(t_iso_fall, t_iso_rise))",
     "t_max_ps param='min(min(t_a_rise, t_a_fall), min(t_iso_fall, t_iso_rise))"),
    ("iso0_1_sleep", "(i_a0_pa + i_a1_pa + abs(i_a0_pa - i_a1_pa)) / 2",
     "(i_a0_pa + i_a1_pa - abs(i_a0_pa - i_a1_pa)) / 2"),
    ("iso0_1_float", "vecmax(supply)", "vecmin(supply)"),
]


def self_checks(folder, benches):
    failures = []
    for name, original, reversed_pick in MUTANTS:
        text = (benches / f"{name}.sp").read_text()
        if original not in text:
            report(False, f"{name}.sp no longer holds {original!r}, so its reversed copy cannot be made")
            failures.append(f"{name} has no pick to reverse")
            continue
        mutant = folder / f"reversed_{name}"
        mutant.mkdir(parents=True, exist_ok=True)
        (mutant / f"{name}.sp").write_text(text.replace(original, reversed_pick))
        found = outcomes(mutant, mutant, name)
        caught = [f"{label}: {error}" for label, _, error in found if isinstance(error, WrongPick)]
        other = [f"{label}: {error}" for label, _, error in found if isinstance(error, RunFailure)]
        good = bool(caught) and not other
        report(good, f"{name} with its pick reversed: "
                     f"{'; '.join(caught + other) if caught or other else 'not caught'}")
        if not good:
            failures.append(f"{name} with its pick reversed")

    garbled = folder / "truncated"
    garbled.mkdir(parents=True, exist_ok=True)
    for name, _, _ in MUTANTS:
        lines = (benches / f"{name}.sp").read_text().splitlines()
        (garbled / f"{name}.sp").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    missing = folder / "missing"
    missing.mkdir(parents=True, exist_ok=True)
    for path in missing.glob("*.sp"):
        path.unlink()
    for label, where in (("truncated benches", garbled), ("missing benches", missing)):
        found = outcomes(where, where)
        caught = [error for _, _, error in found if error is not None]
        good = len(caught) == len(found)
        report(good, f"{label}: {len(caught)} of {len(found)} cases fail")
        if not good:
            failures.append(f"{label}: only {len(caught)} of {len(found)} cases fail")
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", default=str(ROOT / "benches"))
    parser.add_argument("--out", default="/tmp/tumo_iso0_1_picks")
    args = parser.parse_args()
    benches = pathlib.Path(args.benches)
    folder = pathlib.Path(args.out)

    failures = []
    for label, result, error in outcomes(folder / "benches", benches):
        report(error is None, f"{label}: {result or error}")
        if error is not None:
            failures.append(label)
    if failures:
        print(f"{len(failures)} case(s) failed")
        return 1

    failures = self_checks(folder, benches)
    if failures:
        print(f"{len(failures)} self-check(s) failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
