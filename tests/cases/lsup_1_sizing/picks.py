import argparse
import pathlib
import re
import sys
from functools import partial

from bench_output import BenchOutputError, read_figures, run_deck

ROOT = pathlib.Path(__file__).resolve().parents[3]


class RunFailure(Exception):
    pass


class WrongPick(Exception):
    pass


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

NEVER_RISES = """.subckt tu_lsup_1 A X VPWR VGND VPB VNB VDDL
rx X VGND 1k
.ends
"""

# a flip-flop clocked by A with its data tied high: X rises with A and stays up
NEVER_FALLS = """.subckt tu_lsup_1 A X VPWR VGND VPB VNB VDDL
abridge [A] [a_digital] to_digital
ahigh one high
aflop one a_digital NULL NULL x_digital NULL flop
aout [x_digital] [X] to_analog
.model to_digital adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)
.model high d_pullup
.model flop d_dff(clk_delay=1p rise_delay=300p fall_delay=300p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends
"""

# fixed currents from each supply pin to VGND, with X held at 0
SUPPLIES = """.subckt tu_lsup_1 A X VPWR VGND VPB VNB VDDL
ivpwr VPWR VGND dc {vpwr}p
ivpb VPB VGND dc {vpb}p
ivddl VDDL VGND dc {vddl}p
rx X VGND 1meg
ra A VGND 1meg
.ends
"""

# the bridges add 1 ps at A and half of the 10 ps ramp at X to every edge
OFFSET_PS = 6.0
TOLERANCE_PS = 3.0

LEVELS = {
    "lsup_1_flip": {"vdd": 1.95, "vddl": 1.00},
    "lsup_1_delay": {"vdd": 1.60, "vddl": 1.08},
    "lsup_1_sleep": {"vdd": 1.95, "vddl": 1.32},
}

UNITS = {"lsup_1_flip": ("ns", 1e-3), "lsup_1_delay": ("ps", 1.0)}

EDGE_CASES = {
    "lsup_1_flip": [("rise slower", 900, 400), ("fall slower", 400, 900)],
    "lsup_1_delay": [("rise slower", 300, 150), ("fall slower", 150, 300)],
}

STUCK_CASES = [("X never rises", NEVER_RISES, ["t_rise", "t_fall"]), ("X never falls", NEVER_FALLS, ["t_fall"])]

SLEEP_CASES = [
    ("VPWR largest", {"vpwr": 700, "vpb": 40, "vddl": 160}),
    ("VDDL largest", {"vpwr": 90, "vpb": 350, "vddl": 2500}),
]


def report(good, text):
    print(f"{'ok' if good else 'FAIL':4}  {text}")


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance


def run(folder, name, bench, stand_in):
    try:
        lines = bench.read_text().splitlines()
    except OSError as error:
        raise RunFailure(f"cannot read {bench}: {error.strerror}")
    if not lines:
        raise RunFailure(f"{bench} is empty")

    levels = LEVELS[bench.stem]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = "\n".join([lines[0], f".param vdd={levels['vdd']} vddl={levels['vddl']}",
                      stand_in.rstrip()] + lines[1:]) + "\n"
    try:
        output = run_deck(folder, name, deck, 120)
        return read_figures(output, f"{folder / name}.sp, see {folder / name}.log")
    except BenchOutputError as error:
        raise RunFailure(str(error))


def need(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunFailure(f"{bench.name} printed no {', '.join(missing)}")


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


def sleep_case(folder, bench, label, currents):
    figures, missed, _ = run(folder, f"{bench.stem}_{label.replace(' ', '_')}", bench,
                             SUPPLIES.format(**currents))
    if missed:
        raise RunFailure(f"{bench.name}: {', '.join(missed)} failed")
    need(figures, ["x_v", "i_vpwr_pa", "i_vddl_pa", "i_max_pa"], bench)
    if abs(figures["x_v"]) > 1e-6:
        raise RunFailure(f"X is at {figures['x_v']} V")
    vpwr = currents["vpwr"] + currents["vpb"]
    for key, expected in (("i_vpwr_pa", vpwr), ("i_vddl_pa", currents["vddl"])):
        if not close(figures[key], expected, 1e-3 * expected):
            raise WrongPick(f"{key} is {figures[key]:g} pA where the stand-in draws {expected} pA")
    total = vpwr + currents["vddl"]
    if not close(figures["i_max_pa"], total, 1e-3 * total):
        raise WrongPick(f"i_max_pa is {figures['i_max_pa']:g} pA, the total {total} pA")
    return f"i_max_pa {figures['i_max_pa']:g} pA"


def cases(benches):
    for name, edges in EDGE_CASES.items():
        bench = benches / f"{name}.sp"
        for label, rise, fall in edges:
            yield f"{name}, {label}", partial(edge_case, bench=bench, label=label, rise=rise, fall=fall)
        for label, stand_in, missed in STUCK_CASES:
            yield f"{name}, {label}", partial(stuck_case, bench=bench, label=label, stand_in=stand_in,
                                              edges=missed)
    for label, currents in SLEEP_CASES:
        yield f"lsup_1_sleep, {label}", partial(sleep_case, bench=benches / "lsup_1_sleep.sp", label=label,
                                                currents=currents)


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


# Each copy changes one line of a bench and must then give a wrong answer in
# at least one case. The replaced text must be found, or the copy would equal
# the bench and its rejection would prove nothing.
MUTANTS = [
    ("lsup_1_flip", "pick reversed", "(t_rise_ns + t_fall_ns + abs(t_rise_ns - t_fall_ns)) / 2",
     "(t_rise_ns + t_fall_ns - abs(t_rise_ns - t_fall_ns)) / 2"),
    ("lsup_1_flip", "guard dropped", "if (t_rise > 0) and (t_fall > 0)", "if 1"),
    ("lsup_1_delay", "pick reversed", "(t_rise_ps + t_fall_ps + abs(t_rise_ps - t_fall_ps)) / 2",
     "(t_rise_ps + t_fall_ps - abs(t_rise_ps - t_fall_ps)) / 2"),
    ("lsup_1_delay", "guard dropped", "if (t_rise > 0) and (t_fall > 0)", "if 1"),
    ("lsup_1_sleep", "larger domain in place of the sum", "let i_max_pa = i_vpwr_pa + i_vddl_pa",
     "let i_max_pa = (i_vpwr_pa + i_vddl_pa + abs(i_vpwr_pa - i_vddl_pa)) / 2"),
    ("lsup_1_sleep", "VPB left out", "(-i(vpwr) - i(vpb))", "(-i(vpwr))"),
]


def self_checks(folder, benches):
    texts = {}
    for name in LEVELS:
        try:
            texts[name] = (benches / f"{name}.sp").read_text()
        except OSError as error:
            report(False, f"cannot read {benches / (name + '.sp')} to copy it: {error.strerror}")
    if len(texts) < len(LEVELS):
        return ["benches that cannot be read cannot be copied"]

    failures = []
    for index, (name, change, original, replacement) in enumerate(MUTANTS):
        text = texts[name]
        if original not in text:
            report(False, f"{name}.sp no longer holds {original!r}, so the copy with its {change} cannot be made")
            failures.append(f"{name} has no line for its {change}")
            continue
        mutant = folder / f"mutant_{index}"
        mutant.mkdir(parents=True, exist_ok=True)
        (mutant / f"{name}.sp").write_text(text.replace(original, replacement))
        found = outcomes(mutant, mutant, name)
        caught = [f"{label}: {error}" for label, _, error in found if isinstance(error, WrongPick)]
        other = [f"{label}: {error}" for label, _, error in found if isinstance(error, RunFailure)]
        good = bool(caught) and not other
        report(good, f"{name} with its {change}: {'; '.join(caught + other) if caught or other else 'not caught'}")
        if not good:
            failures.append(f"{name} with its {change}")

    truncated = folder / "truncated"
    truncated.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        lines = text.splitlines()
        (truncated / f"{name}.sp").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    missing = folder / "no_such_folder"
    if missing.exists():
        raise SystemExit(f"{missing} exists, so it cannot stand for a missing bench folder")
    for label, where in (("benches cut off halfway", truncated), ("a missing bench folder", missing)):
        found = outcomes(folder / label.replace(" ", "_"), where)
        caught = [error for _, _, error in found if error is not None]
        good = len(caught) == len(found)
        report(good, f"{label}: {len(caught)} of {len(found)} cases fail")
        if not good:
            failures.append(f"{label}: only {len(caught)} of {len(found)} cases fail")
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", default=str(ROOT / "benches"))
    parser.add_argument("--out", default="/tmp/tumo_lsup_1_picks")
    args = parser.parse_args()
    benches = pathlib.Path(args.benches)
    folder = pathlib.Path(args.out)

    failures = []
    for label, result, error in outcomes(folder / "benches", benches):
        report(error is None, f"{label}: {result or error}")
        if error is not None:
            failures.append(label)
    failures += self_checks(folder, benches)
    if failures:
        print(f"{len(failures)} case(s) or self-check(s) failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
