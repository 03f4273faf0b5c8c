import pathlib
import re
import sys
from functools import partial

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from picks_support import (DECOY, SUM_MUTANTS, SUPPLY_CASES, RunFailure, WrongPick, close, main, need,  # noqa: E402
                           never_falls, never_rises, no_operating_point, outcomes, run_stand_in, run_unchecked,
                           stand_in_deck, supply_figures, supply_stand_in, unsolved_case)

DELAY_MISSED = "X did not follow A and ISO on every edge"
FLIP_MISSED = "X did not follow A on both edges"
FLOAT_SHORT = "the sweep of A ended below 1.32 V"


# Each input edge reaches X through an XSPICE gate whose delay the case sets,
# so that each of the four arcs can be made the slowest in turn. ISO's
# inverter rises when ISO falls.
FOLLOW = """.subckt tu_lsiso0_1 A ISO X VPWR VGND VPB VNB VDDL
abridge_a [A] [a_digital] a_level
abridge_iso [ISO] [iso_digital] iso_level
aa a_digital a_late a_delay
aiso iso_digital pass_late iso_delay
aand [a_late pass_late] x_digital and_gate
aout [x_digital] [X] to_analog
.model a_level adc_bridge(in_low={{vddl/2}} in_high={{vddl/2}} rise_delay=1p fall_delay=1p)
.model iso_level adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
.model a_delay d_buffer(rise_delay={t_a_rise}p fall_delay={t_a_fall}p)
.model iso_delay d_inverter(rise_delay={t_iso_fall}p fall_delay={t_iso_rise}p)
.model and_gate d_and(rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)
.ends
"""

HEADER = ".subckt tu_lsiso0_1 A ISO X VPWR VGND VPB VNB VDDL"
NEVER_RISES = never_rises(HEADER)
NEVER_FALLS = never_falls(HEADER)

IGNORES_ISO = """.subckt tu_lsiso0_1 A ISO X VPWR VGND VPB VNB VDDL
abridge [A] [a_digital] to_digital
aa a_digital x_digital a_delay
aout [x_digital] [X] to_analog
.model to_digital adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)
.model a_delay d_buffer(rise_delay=200p fall_delay=200p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends
"""

# A latch of two steep inverters keeps the state that .nodeset gives it, and
# each supply pin draws a current that moves from the q-low to the q-high
# figure with q. The float cases add a bump in A, centred where the case says.
LATCH = """.subckt tu_lsiso0_1 A ISO X VPWR VGND VPB VNB VDDL
bq q_drive VGND v = v(VPWR, VGND) / (1 + exp(40 * (v(q_b, VGND) / v(VPWR, VGND) - 0.5)))
rq q_drive q 1k
bqb q_b_drive VGND v = v(VPWR, VGND) / (1 + exp(40 * (v(q, VGND) / v(VPWR, VGND) - 0.5)))
rqb q_b_drive q_b 1k
bvpwr VPWR VGND i = {vpwr} * 1e-12
bvpb VPB VGND i = {vpb} * 1e-12
bvddl VDDL VGND i = {vddl} * 1e-12
rx X VGND 1meg
{extra}
.ends
"""

# no operating point exists once A passes 0.8 V, so the sweep ends there
LOST_ABOVE = "bn VGND lost i = v(lost, VGND) * v(lost, VGND) - 0.5 * v(lost, VGND) + v(A, VGND) - 0.7375\nrn lost VGND 1e12"


def by_state(low, high):
    return f"({low} + ({high} - {low}) * v(q, VGND) / v(VPWR, VGND))"


def bump(low_peak, low_at, high_peak, high_at):
    return (f"({low_peak} * exp(-((v(A, VGND) - {low_at}) / 0.1) ** 2) * (1 - v(q, VGND) / v(VPWR, VGND)) + "
            f"{high_peak} * exp(-((v(A, VGND) - {high_at}) / 0.1) ** 2) * v(q, VGND) / v(VPWR, VGND))")


def latch(low, high, peaks=None, extra=""):
    vpwr = by_state(low["vpwr"], high["vpwr"])
    if peaks:
        vpwr = f"({vpwr} + {bump(*peaks)})"
    return LATCH.format(vpwr=vpwr, vpb=by_state(low["vpb"], high["vpb"]),
                        vddl=by_state(low["vddl"], high["vddl"]), extra=extra)


# the bridges and the gate add 7 ps to every arc, half of it the dac ramp
OFFSET_PS = 7.0
TOLERANCE_PS = 3.0

LEVELS = {
    "lsiso0_1_flip": {"vdd": 1.95, "vddl": 1.00},
    "lsiso0_1_delay": {"vdd": 1.60, "vddl": 1.08},
    "lsiso0_1_sleep": {"vdd": 1.95, "vddl": 1.32},
    "lsiso0_1_float": {"vdd": 1.95, "vddl": 1.32},
    "lsiso0_1_high": {"vdd": 1.95, "vddl": 1.32},
    "lsiso0_1_low": {"vdd": 1.95, "vddl": 1.32},
}

QUICK = {"t_iso_rise": 1, "t_iso_fall": 1}

FLIP_CASES = [("rise slower", {"t_a_rise": 900, "t_a_fall": 400}), ("fall slower", {"t_a_rise": 400, "t_a_fall": 900})]

DELAY_CASES = [
    ("A rise slowest", {"t_a_rise": 300, "t_a_fall": 240, "t_iso_rise": 180, "t_iso_fall": 120}),
    ("A fall slowest", {"t_a_rise": 120, "t_a_fall": 300, "t_iso_rise": 240, "t_iso_fall": 180}),
    ("ISO rise slowest", {"t_a_rise": 180, "t_a_fall": 120, "t_iso_rise": 300, "t_iso_fall": 240}),
    ("ISO fall slowest", {"t_a_rise": 240, "t_a_fall": 180, "t_iso_rise": 120, "t_iso_fall": 300}),
    ("A fall 3.9 ns, inside the window", {"t_a_rise": 240, "t_a_fall": 3900, "t_iso_rise": 120, "t_iso_fall": 300}),
]

FLIP_STUCK = [("X never rises", NEVER_RISES, ["t_rise", "t_fall"]), ("X never falls", NEVER_FALLS, ["t_fall"])]

DELAY_STUCK = [
    ("X never rises", NEVER_RISES, ["t_a_rise", "t_a_fall", "t_iso_rise", "t_iso_fall"]),
    ("X never falls", NEVER_FALLS, ["t_a_fall", "t_iso_rise", "t_iso_fall"]),
    ("X ignores ISO", IGNORES_ISO, ["t_iso_rise", "t_iso_fall"]),
    ("A fall 4.1 ns, past the window",
     FOLLOW.format(t_a_rise=240, t_a_fall=4100, t_iso_rise=120, t_iso_fall=300), []),
]

LOW_STATE = {"vpwr": 300, "vpb": 40, "vddl": 25}
HIGH_STATE = {"vpwr": 90, "vpb": 150, "vddl": 10}

# VDDL takes current in from the cell, which the sum must not subtract
SINKING_STATE = {"vpwr": 300, "vpb": 40, "vddl": -200}

SLEEP_CASES = [("q low larger", LOW_STATE, HIGH_STATE), ("q high larger", HIGH_STATE, LOW_STATE),
               ("q low larger, VDDL sinking", SINKING_STATE, HIGH_STATE)]

FLOAT_CASES = [
    ("q low larger, peak at 0.9 V", LOW_STATE, HIGH_STATE, (500, 0.9, 200, 0.4)),
    ("q high larger, peak at 1.2 V", LOW_STATE, HIGH_STATE, (100, 0.5, 600, 1.2)),
    ("q low larger, VDDL sinking", SINKING_STATE, HIGH_STATE, (100, 0.9, 50, 0.4)),
]


# the awake benches read the supplies with ISO at 0, where the stand-in draws its currents
AWAKE = {"lsiso0_1_high": True, "lsiso0_1_low": False}
ISO_OFF = "(1 - v(ISO, VGND) / v(VPWR, VGND))"


def run(folder, name, bench, stand_in):
    output, (figures, missed, _) = run_stand_in(folder, name, bench, stand_in, LEVELS[bench.stem])
    return figures, missed, {line.strip() for line in output.splitlines()}


def tag(bench, label):
    return f"{bench.stem}_{re.sub(r'[^a-z0-9]+', '_', label.lower())}"


def edge_case(folder, bench, label, arcs):
    unit, scale = ("ns", 1e3) if bench.stem == "lsiso0_1_flip" else ("ps", 1.0)
    arcs = {**QUICK, **arcs}
    figures, missed, _ = run(folder, tag(bench, label), bench, FOLLOW.format(**arcs))
    if missed:
        raise RunFailure(f"{bench.name}: {', '.join(missed)} found no crossing")
    timed = ["t_a_rise", "t_a_fall"] if unit == "ns" else ["t_a_rise", "t_a_fall", "t_iso_rise", "t_iso_fall"]
    names = {arc: (arc.replace("t_a_", "t_") if unit == "ns" else arc) + f"_{unit}" for arc in timed}
    need(figures, list(names.values()) + [f"t_max_{unit}"], bench)
    for arc, name in names.items():
        if not close(figures[name] * scale, arcs[arc] + OFFSET_PS, TOLERANCE_PS):
            raise RunFailure(f"{name} is {figures[name] * scale:.1f} ps where the stand-in gives "
                             f"{arcs[arc] + OFFSET_PS:.1f} ps")
    slowest = max(timed, key=arcs.get)
    t_max = figures[f"t_max_{unit}"]
    if not close(t_max, figures[names[slowest]], 1e-6 * t_max):
        raise WrongPick(f"t_max_{unit} is {t_max:g}, the slowest arc {names[slowest]} {figures[names[slowest]]:g}")
    return f"t_max_{unit} {t_max:g} = {names[slowest]}"


def stuck_case(folder, bench, label, stand_in, edges):
    unit = "ns" if bench.stem == "lsiso0_1_flip" else "ps"
    message = FLIP_MISSED if unit == "ns" else DELAY_MISSED
    figures, missed, lines = run(folder, tag(bench, label), bench, stand_in)
    printed = [name for name in figures if name.endswith(f"_{unit}")]
    if printed:
        raise WrongPick(f"{', '.join(f'{name} = {figures[name]:g}' for name in printed)} printed for an X "
                        f"that does not follow, so the row would pass")
    if sorted(missed) != sorted(edges):
        raise RunFailure(f"measures {', '.join(missed) or 'none'} failed where the stand-in misses "
                         f"{', '.join(edges) or 'none'}")
    if message not in lines:
        raise RunFailure(f"{bench.name} did not say {message!r}")
    return f"no t_max_{unit}, {' and '.join(edges) or 'no measure'} missed"


def total(state):
    delivered = state["vpwr"] + state["vpb"]
    return max(delivered, 0) + max(state["vddl"], 0)


def state_currents(figures, low, high, bench):
    need(figures, ["i_low_pa", "i_high_pa", "i_max_pa"], bench)
    for key, expected in (("i_low_pa", low), ("i_high_pa", high)):
        if not close(figures[key], expected, 1e-3 * expected):
            raise WrongPick(f"{key} is {figures[key]:g} pA where that latch state draws {expected} pA")
    larger = max(low, high)
    if not close(figures["i_max_pa"], larger, 1e-3 * larger):
        raise WrongPick(f"i_max_pa is {figures['i_max_pa']:g} pA, the larger state {larger} pA")
    return f"i_max_pa {figures['i_max_pa']:g} pA"


def sleep_case(folder, bench, label, low, high):
    figures, missed, _ = run(folder, tag(bench, label), bench, latch(low, high))
    if missed:
        raise RunFailure(f"{bench.name}: {', '.join(missed)} failed")
    return state_currents(figures, total(low), total(high), bench)


def float_case(folder, bench, label, low, high, peaks):
    figures, missed, _ = run(folder, tag(bench, label), bench, latch(low, high, peaks))
    if missed:
        raise RunFailure(f"{bench.name}: {', '.join(missed)} failed")
    need(figures, ["a_last_v", "a_points"], bench)
    if not close(figures["a_last_v"], 1.32, 1e-6) or figures["a_points"] != 133:
        raise RunFailure(f"the sweep ended at {figures['a_last_v']} V after {figures['a_points']:g} points")
    return state_currents(figures, total(low) + peaks[0], total(high) + peaks[2], bench)


# ngspice reports the lost operating point as an error and exits with 1,
# which is expected here, so the deck is run without run_deck's exit check
def short_case(folder, bench):
    name = tag(bench, "sweep stops at 0.8 V")
    deck = stand_in_deck(folder, bench, latch(LOW_STATE, HIGH_STATE, extra=LOST_ABOVE), LEVELS[bench.stem])
    result = run_unchecked(folder, name, deck)
    lines = [line.strip() for line in (result.stdout + result.stderr).splitlines()]
    printed = [line for line in lines if re.match(r"^i_max_pa\s*=", line)]
    if printed:
        raise WrongPick(f"{printed[0]} printed for a sweep that stopped short, so the row would pass")
    last = [line for line in lines if re.match(r"^a_last_v\s*=", line)]
    stop = float(last[0].split("=")[1]) if len(last) == 1 else None
    if stop is None or not 0.7 <= stop <= 0.85:
        raise RunFailure(f"the sweep did not stop near 0.8 V as the stand-in makes it: {last or 'no a_last_v'}")
    if FLOAT_SHORT not in lines:
        raise RunFailure(f"{bench.name} did not say {FLOAT_SHORT!r}")
    return "no i_max_pa, the sweep ended at 0.8 V"


def awake_case(folder, bench, label, currents):
    at_low, at_high = (DECOY, currents) if AWAKE[bench.stem] else (currents, DECOY)
    figures, missed, _ = run(folder, tag(bench, label), bench, supply_stand_in(HEADER, at_low, at_high, ISO_OFF))
    if missed:
        raise RunFailure(f"{bench.name}: {', '.join(missed)} failed")
    return supply_figures(figures, currents, bench)


def cases(benches):
    for name, edges, stuck in (("lsiso0_1_flip", FLIP_CASES, FLIP_STUCK),
                               ("lsiso0_1_delay", DELAY_CASES, DELAY_STUCK)):
        bench = benches / f"{name}.sp"
        for label, arcs in edges:
            yield f"{name}, {label}", partial(edge_case, bench=bench, label=label, arcs=arcs)
        for label, stand_in, missed in stuck:
            yield f"{name}, {label}", partial(stuck_case, bench=bench, label=label, stand_in=stand_in,
                                              edges=missed)
    for label, low, high in SLEEP_CASES:
        yield f"lsiso0_1_sleep, {label}", partial(sleep_case, bench=benches / "lsiso0_1_sleep.sp", label=label,
                                                  low=low, high=high)
    for label, low, high, peaks in FLOAT_CASES:
        yield f"lsiso0_1_float, {label}", partial(float_case, bench=benches / "lsiso0_1_float.sp", label=label,
                                                  low=low, high=high, peaks=peaks)
    yield "lsiso0_1_float, sweep stops at 0.8 V", partial(short_case, bench=benches / "lsiso0_1_float.sp")
    for name in AWAKE:
        bench = benches / f"{name}.sp"
        for label, currents in SUPPLY_CASES:
            yield f"{name}, {label}", partial(awake_case, bench=bench, label=label, currents=currents)
        yield f"{name}, no operating point", partial(unsolved_case, name=tag(bench, "no operating point"),
                                                     bench=bench, stand_in=no_operating_point(HEADER),
                                                     supplies=LEVELS[name])


MUTANTS = [
    ("lsiso0_1_flip", "pick reversed", "(t_rise_ns + t_fall_ns + abs(t_rise_ns - t_fall_ns)) / 2",
     "(t_rise_ns + t_fall_ns - abs(t_rise_ns - t_fall_ns)) / 2"),
    ("lsiso0_1_flip", "guard dropped", "if (t_rise > 0) and (t_fall > 0)", "if 1"),
    ("lsiso0_1_delay", "pick reversed", "let t_max_ps = high * 1e12", "let t_max_ps = low * 1e12"),
    ("lsiso0_1_delay", "guard dropped", "if (low > 0) and (high < window)", "if 1"),
    ("lsiso0_1_delay", "window dropped", "if (low > 0) and (high < window)", "if (low > 0)"),
    ("lsiso0_1_sleep", "pick reversed", "max(i_low_pa, i_high_pa)", "min(i_low_pa, i_high_pa)"),
    ("lsiso0_1_sleep", "nodeset dropped", ".nodeset v(xlow.q)", "* v(xlow.q)"),
    ("lsiso0_1_sleep", "VDDL left out", "let vddl_high_a = -i(vddl_high)", "let vddl_high_a = 0"),
    ("lsiso0_1_sleep", "sinking VDDL subtracted", "(vddl_low_a + abs(vddl_low_a)) / 2) * 1e12",
     "vddl_low_a) * 1e12"),
    ("lsiso0_1_float", "sinking VDDL subtracted", "/ 2 + (vddl_low_a + abs(vddl_low_a)) / 2", "/ 2 + vddl_low_a"),
    ("lsiso0_1_float", "pick reversed", "let i_max_pa = max(i_low_pa, i_high_pa)",
     "let i_max_pa = min(i_low_pa, i_high_pa)"),
    ("lsiso0_1_float", "peak read as the least", "let i_low_pa = vecmax(low)", "let i_low_pa = vecmin(low)"),
    ("lsiso0_1_float", "guard dropped", "if a_last_v > 1.32 - 1e-6", "if 1"),
    ("lsiso0_1_high", "A held at 0", "va a 0 {vddl}", "va a 0 0"),
    ("lsiso0_1_low", "A held at VDDL", "va a 0 0", "va a 0 {vddl}"),
]

AWAKE_MUTANTS = [("ISO asserted", "viso iso 0 0", "viso iso 0 {vdd}")] + SUM_MUTANTS
MUTANTS += [(name, *mutant) for name in AWAKE for mutant in AWAKE_MUTANTS]

if __name__ == "__main__":
    sys.exit(main(partial(outcomes, cases), LEVELS, MUTANTS, "/tmp/tumo_lsiso0_1_picks"))
