import argparse
import pathlib
import re

from bench_output import BenchOutputError, read_figures, run_deck, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parents[2]


class RunFailure(Exception):
    pass


class WrongPick(Exception):
    pass


def report(good, text):
    print(f"{'ok' if good else 'FAIL':4}  {text}")


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance


def need(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunFailure(f"{bench.name} printed no {', '.join(missing)}")


# the bench's title, the supplies, the stand-in and then the rest of the bench unchanged
def stand_in_deck(folder, bench, stand_in, supplies):
    try:
        lines = bench.read_text().splitlines()
    except OSError as error:
        raise RunFailure(f"cannot read {bench}: {error.strerror}")
    if not lines:
        raise RunFailure(f"{bench} is empty")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    parameters = " ".join(f"{name}={value}" for name, value in supplies.items())
    return "\n".join([lines[0], f".param {parameters}", stand_in.rstrip()] + lines[1:]) + "\n"


def run_stand_in(folder, name, bench, stand_in, supplies):
    deck = stand_in_deck(folder, bench, stand_in, supplies)
    try:
        output = run_deck(folder, name, deck, 120)
        return output, read_figures(output, f"{folder / name}.sp, see {folder / name}.log")
    except BenchOutputError as error:
        raise RunFailure(str(error))


# for a deck whose exit code and output the case judges itself
def run_unchecked(folder, name, deck):
    try:
        return run_ngspice(folder, name, deck, 120)
    except BenchOutputError as error:
        raise RunFailure(str(error))


def outcomes(cases, folder, benches, prefix=""):
    found = []
    for label, case in cases(benches):
        if not label.startswith(prefix):
            continue
        try:
            found.append((label, case(folder), None))
        except (RunFailure, WrongPick) as error:
            found.append((label, None, error))
    return found


def read_benches(benches, names):
    texts = {}
    for name in names:
        try:
            texts[name] = (benches / f"{name}.sp").read_text()
        except OSError as error:
            report(False, f"cannot read {benches / (name + '.sp')} to copy it: {error.strerror}")
    return texts if len(texts) == len(names) else None


# Each copy changes one line of a bench and must then give a wrong answer in
# at least one case. The replaced text must be found, or the copy would equal
# the bench and its rejection would prove nothing.
def mutant_checks(outcomes, folder, texts, mutants, copy="mutant_{index}",
                  unmade="so the copy with its {change} cannot be made", lost="has no line for its {change}"):
    failures = []
    for index, (name, change, original, replacement) in enumerate(mutants):
        text = texts[name]
        if original not in text:
            report(False, f"{name}.sp no longer holds {original!r}, {unmade.format(change=change)}")
            failures.append(f"{name} {lost.format(change=change)}")
            continue
        mutant = folder / copy.format(index=index, name=name)
        mutant.mkdir(parents=True, exist_ok=True)
        (mutant / f"{name}.sp").write_text(text.replace(original, replacement))
        found = outcomes(mutant, mutant, name)
        caught = [f"{label}: {error}" for label, _, error in found if isinstance(error, WrongPick)]
        other = [f"{label}: {error}" for label, _, error in found if isinstance(error, RunFailure)]
        good = bool(caught) and not other
        report(good, f"{name} with its {change}: {'; '.join(caught + other) if caught or other else 'not caught'}")
        if not good:
            failures.append(f"{name} with its {change}")
    return failures


def cut_in_half(texts, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        lines = text.splitlines()
        (folder / f"{name}.sp").write_text("\n".join(lines[: len(lines) // 2]) + "\n")


def every_case_fails(outcomes, checks):
    failures = []
    for label, folder, benches in checks:
        found = outcomes(folder, benches)
        caught = [error for _, _, error in found if error is not None]
        good = len(caught) == len(found)
        report(good, f"{label}: {len(caught)} of {len(found)} cases fail")
        if not good:
            failures.append(f"{label}: only {len(caught)} of {len(found)} cases fail")
    return failures


def self_checks(outcomes, folder, benches, names, mutants):
    texts = read_benches(benches, names)
    if texts is None:
        return ["benches that cannot be read cannot be copied"]

    failures = mutant_checks(outcomes, folder, texts, mutants)
    truncated = folder / "truncated"
    cut_in_half(texts, truncated)
    missing = folder / "no_such_folder"
    if missing.exists():
        raise SystemExit(f"{missing} exists, so it cannot stand for a missing bench folder")
    checks = [(label, folder / label.replace(" ", "_"), where)
              for label, where in (("benches cut off halfway", truncated), ("a missing bench folder", missing))]
    return failures + every_case_fails(outcomes, checks)


def arguments(out):
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", default=str(ROOT / "benches"))
    parser.add_argument("--out", default=out)
    args = parser.parse_args()
    return pathlib.Path(args.benches), pathlib.Path(args.out)


def bench_cases(outcomes, folder, benches):
    failures = []
    for label, result, error in outcomes(folder / "benches", benches):
        report(error is None, f"{label}: {result or error}")
        if error is not None:
            failures.append(label)
    return failures


def main(outcomes, names, mutants, out):
    benches, folder = arguments(out)
    failures = bench_cases(outcomes, folder, benches)
    failures += self_checks(outcomes, folder, benches, names, mutants)
    if failures:
        print(f"{len(failures)} case(s) or self-check(s) failed")
    return 1 if failures else 0


def never_rises(header):
    return f"{header}\nrx X VGND 1k\n.ends\n"


# a flip-flop clocked by A with its data tied high: X rises with A and stays up
def never_falls(header):
    return header + """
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


# Each supply pin draws one set of currents with A at 0 and another with A at
# VDDL, so that a bench holding A at the wrong level reads the other set. The
# factor lets a stand-in draw nothing in a state that the bench must avoid.
def supply_stand_in(header, at_low, at_high, factor="1"):
    def drawn(pin):
        low, high = at_low[pin], at_high[pin]
        return f"({low} + ({high} - {low}) * v(A, VGND) / v(VDDL, VGND)) * {factor} * 1e-12"

    return (f"{header}\nbvpwr VPWR VGND i = {drawn('vpwr')}\nbvpb VPB VGND i = {drawn('vpb')}\n"
            f"bvddl VDDL VGND i = {drawn('vddl')}\nrx X VGND 1meg\n.ends\n")


# the set that a case's stand-in draws in the state its bench must not hold
DECOY = {"vpwr": 11, "vpb": 13, "vddl": 17}

# A negative current flows into its supply.
SUPPLY_CASES = [
    ("VPWR larger", {"vpwr": 700, "vpb": 40, "vddl": 160}),
    ("VDDL larger", {"vpwr": 90, "vpb": 350, "vddl": 2500}),
    ("VDDL sinking", {"vpwr": 700, "vpb": 40, "vddl": -200}),
    ("VPWR sinking", {"vpwr": -600, "vpb": 100, "vddl": 800}),
    ("VPB sinking less than VPWR delivers", {"vpwr": 700, "vpb": -200, "vddl": 300}),
]


# copies of a bench that sums its supplies as supply_figures expects, each of
# which breaks the sum in one way
SUM = "let i_max_pa = (i_vpwr_pa + abs(i_vpwr_pa)) / 2 + (i_vddl_pa + abs(i_vddl_pa)) / 2"
VPWR_PART = "(i_vpwr_pa + abs(i_vpwr_pa)) / 2"
VDDL_PART = "(i_vddl_pa + abs(i_vddl_pa)) / 2"
SUM_MUTANTS = [
    ("larger supply in place of the sum", SUM, "let i_max_pa = max(i_vpwr_pa, i_vddl_pa)"),
    ("pick reversed", SUM, "let i_max_pa = (i_vpwr_pa - abs(i_vpwr_pa)) / 2 + (i_vddl_pa - abs(i_vddl_pa)) / 2"),
    ("sum signed", SUM, "let i_max_pa = i_vpwr_pa + i_vddl_pa"),
    ("VDDL left out", f" + {VDDL_PART}", ""),
    ("VPWR left out", f"{VPWR_PART} + ", ""),
    ("VPB left out", "(-i(vpwr) - i(vpb))", "(-i(vpwr))"),
    ("sinking VDDL subtracted", VDDL_PART, "i_vddl_pa"),
    ("sinking VPWR subtracted", VPWR_PART, "i_vpwr_pa"),
]


# VPWR and VPB count as one supply, and a supply that takes current in counts as none
def delivered(currents):
    return max(currents["vpwr"] + currents["vpb"], 0) + max(currents["vddl"], 0)


def supply_figures(figures, currents, bench):
    need(figures, ["i_vpwr_pa", "i_vddl_pa", "i_max_pa"], bench)
    expected = {"i_vpwr_pa": currents["vpwr"] + currents["vpb"], "i_vddl_pa": currents["vddl"],
                "i_max_pa": delivered(currents)}
    for key, value in expected.items():
        if not close(figures[key], value, 1e-3 * abs(value)):
            raise WrongPick(f"{key} is {figures[key]:g} pA where the stand-in gives {value} pA")
    return f"i_max_pa {figures['i_max_pa']:g} pA"


# a cell whose inner node has no solution, so that the operating point fails
def no_operating_point(header):
    return (f"{header}\nbstuck VGND stuck i = v(stuck, VGND) * v(stuck, VGND) + 1\nrstuck stuck VGND 1e12\n"
            f"rx X VGND 1meg\n.ends\n")


# ngspice exits with 1 on the failed operating point, which is expected here,
# so the deck is run without run_deck's exit check
def unsolved_case(folder, name, bench, stand_in, supplies):
    result = run_unchecked(folder, name, stand_in_deck(folder, bench, stand_in, supplies))
    output = result.stdout + result.stderr
    printed = [line.strip() for line in output.splitlines() if re.match(r"^i_\w+_pa\s*=", line)]
    if printed:
        raise WrongPick(f"{printed[0]} printed without an operating point, so the row would be judged on it")
    if "op simulation(s) aborted" not in output:
        raise RunFailure(f"{bench.name} did not stop on the failed operating point, see {folder / name}.log")
    return "no figure, the operating point failed"
