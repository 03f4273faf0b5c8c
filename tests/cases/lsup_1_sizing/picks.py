import pathlib
import sys
from functools import partial

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from picks_support import (DECOY, SUM_MUTANTS, SUPPLY_CASES, RunFailure, WrongPick, close, main, need,  # noqa: E402
                           never_falls, never_rises, no_operating_point, outcomes, run_stand_in, supply_figures,
                           supply_stand_in, unsolved_case)

# X follows A through an XSPICE buffer whose rise and fall delays the case sets
FOLLOW = """.subckt tu_lsup_1 A X VPWR VGND VPB VNB VDDL
abridge [A] [a_digital] to_digital
aedges a_digital x_digital edges
aout [x_digital] [X] to_analog
.model to_digital adc_bridge(in_low={{vddl/2}} in_high={{vddl/2}} rise_delay=1p fall_delay=1p)
.model edges d_buffer(rise_delay={rise}p fall_delay={fall}p)
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)
.ends
"""

HEADER = ".subckt tu_lsup_1 A X VPWR VGND VPB VNB VDDL"
NEVER_RISES = never_rises(HEADER)
NEVER_FALLS = never_falls(HEADER)

# the bridges add 1 ps at A and half of the 10 ps ramp at X to every edge
OFFSET_PS = 6.0
TOLERANCE_PS = 3.0

LEVELS = {
    "lsup_1_flip": {"vdd": 1.95, "vddl": 1.00},
    "lsup_1_delay": {"vdd": 1.60, "vddl": 1.08},
    "lsup_1_sleep": {"vdd": 1.95, "vddl": 1.32},
    "lsup_1_high": {"vdd": 1.95, "vddl": 1.32},
}

UNITS = {"lsup_1_flip": ("ns", 1e-3), "lsup_1_delay": ("ps", 1.0)}

EDGE_CASES = {
    "lsup_1_flip": [("rise slower", 900, 400), ("fall slower", 400, 900)],
    "lsup_1_delay": [("rise slower", 300, 150), ("fall slower", 150, 300)],
}

STUCK_CASES = [("X never rises", NEVER_RISES, ["t_rise", "t_fall"]), ("X never falls", NEVER_FALLS, ["t_fall"])]

# the level of A at which each bench reads the supplies
A_HIGH = {"lsup_1_sleep": False, "lsup_1_high": True}


def run(folder, name, bench, stand_in):
    return run_stand_in(folder, name, bench, stand_in, LEVELS[bench.stem])[1]


def edge_case(folder, bench, label, rise, fall):
    unit, scale = UNITS[bench.stem]
    names = [f"t_rise_{unit}", f"t_fall_{unit}", f"t_max_{unit}"]
    figures, missed, _ = run(folder, f"{bench.stem}_{label.replace(' ', '_')}", bench,
                             FOLLOW.format(rise=rise, fall=fall))
    if missed:
        raise RunFailure(f"{bench.name}: {', '.join(missed)} found no crossing")
    need(figures, names, bench)
    t_rise, t_fall, t_max = (figures[name] / scale for name in names)
    for edge, measured, set_ps in (("rise", t_rise, rise), ("fall", t_fall, fall)):
        if not close(measured, set_ps + OFFSET_PS, TOLERANCE_PS):
            raise RunFailure(f"the {edge} is {measured:.1f} ps where the stand-in gives {set_ps + OFFSET_PS:.1f} ps")
    larger = max(t_rise, t_fall)
    if not close(t_max, larger, 0.01) or not close(t_max, max(rise, fall) + OFFSET_PS, TOLERANCE_PS):
        raise WrongPick(f"t_max_{unit} gives {t_max:.2f} ps, the slower edge {larger:.2f} ps")
    return f"t_max_{unit} {figures[names[2]]:g} = the {'rise' if t_rise > t_fall else 'fall'}"


def stuck_case(folder, bench, label, stand_in, edges):
    unit, _ = UNITS[bench.stem]
    figures, missed, said_no_flip = run(folder, f"{bench.stem}_{label.replace(' ', '_')}", bench, stand_in)
    printed = [name for name in figures if name.startswith(("t_rise_", "t_fall_", "t_max_"))]
    if printed:
        raise WrongPick(f"{', '.join(f'{name} = {figures[name]:g}' for name in printed)} printed for an X "
                        f"that does not follow A, so the row would pass")
    if sorted(missed) != sorted(edges):
        raise RunFailure(f"measures {', '.join(missed) or 'none'} failed where the stand-in misses "
                         f"{', '.join(edges)}")
    if not said_no_flip:
        raise RunFailure(f"{bench.name} did not report that X failed to follow A")
    return f"no t_max_{unit}, {' and '.join(edges)} missed"


def supply_case(folder, bench, label, currents):
    stand_in = (supply_stand_in(HEADER, DECOY, currents) if A_HIGH[bench.stem]
                else supply_stand_in(HEADER, currents, DECOY))
    figures, missed, _ = run(folder, f"{bench.stem}_{label.replace(' ', '_')}", bench, stand_in)
    if missed:
        raise RunFailure(f"{bench.name}: {', '.join(missed)} failed")
    need(figures, ["x_v"], bench)
    if abs(figures["x_v"]) > 1e-6:
        raise RunFailure(f"X is at {figures['x_v']} V")
    return supply_figures(figures, currents, bench)


def cases(benches):
    for name, edges in EDGE_CASES.items():
        bench = benches / f"{name}.sp"
        for label, rise, fall in edges:
            yield f"{name}, {label}", partial(edge_case, bench=bench, label=label, rise=rise, fall=fall)
        for label, stand_in, missed in STUCK_CASES:
            yield f"{name}, {label}", partial(stuck_case, bench=bench, label=label, stand_in=stand_in,
                                              edges=missed)
    for name in A_HIGH:
        bench = benches / f"{name}.sp"
        for label, currents in SUPPLY_CASES:
            yield f"{name}, {label}", partial(supply_case, bench=bench, label=label, currents=currents)
        yield f"{name}, no operating point", partial(unsolved_case, name=f"{name}_no_operating_point", bench=bench,
                                                     stand_in=no_operating_point(HEADER), supplies=LEVELS[name])


MUTANTS = [
    ("lsup_1_flip", "pick reversed", "(t_rise_ns + t_fall_ns + abs(t_rise_ns - t_fall_ns)) / 2",
     "(t_rise_ns + t_fall_ns - abs(t_rise_ns - t_fall_ns)) / 2"),
    ("lsup_1_flip", "guard dropped", "if (t_rise > 0) and (t_fall > 0)", "if 1"),
    ("lsup_1_delay", "pick reversed", "(t_rise_ps + t_fall_ps + abs(t_rise_ps - t_fall_ps)) / 2",
     "(t_rise_ps + t_fall_ps - abs(t_rise_ps - t_fall_ps)) / 2"),
    ("lsup_1_delay", "guard dropped", "if (t_rise > 0) and (t_fall > 0)", "if 1"),
    ("lsup_1_sleep", "A held at VDDL", "va a 0 0", "va a 0 {vddl}"),
    ("lsup_1_high", "A held at 0", "va a 0 {vddl}", "va a 0 0"),
]

MUTANTS += [(name, *mutant) for name in A_HIGH for mutant in SUM_MUTANTS]

if __name__ == "__main__":
    sys.exit(main(partial(outcomes, cases), LEVELS, MUTANTS, "/tmp/tumo_lsup_1_picks"))
