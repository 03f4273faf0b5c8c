import argparse
import math
import pathlib
import re
import subprocess
import sys
from collections import namedtuple

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from liberty_reader import LibertyError, parse_liberty  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[3]
DECKS = pathlib.Path(__file__).resolve().parent.relative_to(ROOT)
CORNER = "tt_27"
LIBERTY = "lib/tumo_tt_27.lib"
OUT = "build/pin_capacitance"
LOWEST_RATIO = 0.8
HIGHEST_RATIO = 1.25
LADDER_SIZE = 10

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# each bench's cell and, for every pin, the ladder of known loads that its driver shares
BENCHES = {
    "iso0_1_pins": ("tu_iso0_1", [("A", "hi"), ("ISO", "hi")]),
    "lsup_1_pins": ("tu_lsup_1", [("A", "lo")]),
    "lsiso0_1_pins": ("tu_lsiso0_1", [("A", "lo"), ("ISO", "hi")]),
}
SUPPLIES = {"hi": "VPWR", "lo": "VDDL"}

Row = namedtuple("Row", "cell pin supply matched_ff liberty_ff ratio", defaults=(None, None))


class MatchError(Exception):
    pass


def number(text, where):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise MatchError(f"{where}: {text!r} is not a number")
    return float(text)


# the matched capacitance, linear between the two loads whose delays enclose the target
def interpolate(loads, delays, target):
    if len(loads) != len(delays) or len(loads) < 2:
        raise MatchError(f"{len(loads)} loads and {len(delays)} delays: at least two pairs are needed")
    if any(b <= a for a, b in zip(loads, loads[1:])):
        raise MatchError(f"the loads {loads} do not rise")
    if any(b <= a for a, b in zip(delays, delays[1:])):
        raise MatchError(f"the delays {delays} do not rise with the load")
    if not delays[0] <= target <= delays[-1]:
        raise MatchError(f"delay {target:.3f} ps lies outside the swept {delays[0]:.3f} to {delays[-1]:.3f} ps "
                         f"({loads[0]:g} to {loads[-1]:g} fF)")
    for index in range(len(delays) - 1):
        low, high = delays[index], delays[index + 1]
        if low <= target <= high:
            share = (target - low) / (high - low)
            return loads[index] + share * (loads[index + 1] - loads[index])


def read_figures(text, names, where):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise MatchError(f"{where}: {name} is missing")
        if len(found) > 1:
            raise MatchError(f"{where}: {name} is printed {len(found)} times")
        values[name] = number(found[0], f"{where}: {name}")
    return values


def ladder_names(ladder):
    return [f"{ladder}{index}" for index in range(LADDER_SIZE)]


def wanted_figures(pins):
    ladders = sorted({ladder for _, ladder in pins})
    steps = [net for ladder in ladders for net in ladder_names(ladder)]
    names = [f"{edge}_ps_{net}" for net in [pin.lower() for pin, _ in pins] + steps for edge in ("fall", "rise")]
    return names + [f"load_ff_{net}" for net in steps]


def match_bench(cell, pins, figures):
    # Each pin is matched on the mean of its rise and fall delays, the one
    # figure that a single Liberty capacitance for both edges stands for.
    def mean_delay(net):
        return (figures[f"rise_ps_{net}"] + figures[f"fall_ps_{net}"]) / 2

    rows = []
    for pin, ladder in pins:
        steps = sorted((figures[f"load_ff_{net}"], mean_delay(net)) for net in ladder_names(ladder))
        try:
            matched = interpolate([load for load, _ in steps], [delay for _, delay in steps], mean_delay(pin.lower()))
        except MatchError as error:
            raise MatchError(f"{cell} pin {pin}: {error}")
        rows.append(Row(cell, pin, SUPPLIES[ladder], matched))
    return rows


def only(items, what):
    if len(items) != 1:
        raise LibertyError(f"{what} {'is missing' if not items else f'appears {len(items)} times'}")
    return items[0]


def capacitance_unit_ff(library):
    values = library.arguments("capacitive_load_unit", "library")
    scale = {"pf": 1000.0, "ff": 1.0}
    if len(values) != 2 or values[1].lower() not in scale or not NUMBER.fullmatch(values[0]):
        raise LibertyError(f"capacitive_load_unit {values} is not (NUMBER, \"pf\") or (NUMBER, \"ff\")")
    return float(values[0]) * scale[values[1].lower()]


# the capacitance of each wanted pin in fF, read from the pin group's own attribute
def pin_capacitances(path, wanted):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}")
    try:
        library = parse_liberty(text)
        unit = capacitance_unit_ff(library)
        found = {}
        for cell, pin in wanted:
            group = only(library.children("cell", cell), f"cell {cell}")
            pin_group = only(group.children("pin", pin), f"{cell} pin {pin}")
            value = only([token for key, token in pin_group.simple if key == "capacitance"],
                         f"capacitance of {cell} pin {pin}")
            bare = value.kind == "word" and NUMBER.fullmatch(value.text)
            if not bare or not 0 < float(value.text) < math.inf:
                raise LibertyError(f"line {value.line}: capacitance of {cell} pin {pin} is {value.text!r}, "
                                   f"not a positive bare number")
            found[cell, pin] = float(value.text) * unit
        return found
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}")


def ratio_within(ratio):
    return LOWEST_RATIO <= ratio <= HIGHEST_RATIO


def compared(rows, capacitances):
    return [row._replace(liberty_ff=capacitances[row.cell, row.pin],
                         ratio=capacitances[row.cell, row.pin] / row.matched_ff) for row in rows]


def outside(rows):
    return [row for row in rows if not ratio_within(row.ratio)]


def configuration(benches):
    cells = ", ".join(f'"{cell}"' for cell, _ in benches.values())
    lines = ['include = "signoff/tumo.limits.toml"', 'name = "pin_capacitance"', "", "[library]",
             f"cells = [{cells}]", 'layout = "build/gds/{cell}.gds"', 'schematic = "cells/{cell}.spice"']
    for bench in benches:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{DECKS / bench}.sp"']
    return "\n".join(lines) + "\n"


def simulate(out, jobs):
    folder = ROOT / out
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "pin_capacitance.toml"
    config.write_text(configuration(BENCHES))
    runs = folder / "sim"
    command = ["signoff", "sim", str(config), *BENCHES, "--corner", CORNER, "-j", str(jobs), "--out", str(runs)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise MatchError(f"signoff sim did not start: {error}")
    if result.returncode != 0:
        raise MatchError(f"signoff sim failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")

    rows = []
    for bench, (cell, pins) in BENCHES.items():
        log = runs / "spec" / bench / CORNER / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise MatchError(f"{log}: {error.strerror}")
        rows += match_bench(cell, pins, read_figures(text, wanted_figures(pins), log))
    return rows


def table(rows, with_liberty):
    head = "| pin | supply | matched (fF) |"
    rule = "|---|---|---|"
    if with_liberty:
        head += " Liberty (fF) | Liberty / matched |"
        rule += "---|---|"
    lines = [head, rule]
    for row in rows:
        line = f"| {row.cell}/{row.pin} | {row.supply} | {row.matched_ff:.3f} |"
        if with_liberty:
            line += f" {row.liberty_ff:.3f} | {row.ratio:.3f} |"
        lines.append(line)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="input capacitance of each pin at tt_27, matched by the delay of a driver inverter")
    parser.add_argument("--liberty", default=ROOT / LIBERTY, type=pathlib.Path,
                        help=f"the Liberty to compare with (default {LIBERTY})")
    parser.add_argument("--no-liberty", action="store_true", help="print the matched capacitances alone")
    parser.add_argument("--out", default=OUT,
                        help=f"folder for the configuration and the runs, from the project's root (default {OUT})")
    parser.add_argument("--jobs", type=int, default=1, help="cores for signoff sim")
    args = parser.parse_args(argv)

    try:
        capacitances = None
        if not args.no_liberty:
            wanted = [(cell, pin) for cell, pins in BENCHES.values() for pin, _ in pins]
            capacitances = pin_capacitances(args.liberty, wanted)
        rows = simulate(args.out, args.jobs)
    except (MatchError, LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if capacitances is None:
        print(table(rows, False))
        print("no Liberty compared (--no-liberty): matched capacitances only")
        return 0

    rows = compared(rows, capacitances)
    print(table(rows, True))
    failed = outside(rows)
    if failed:
        names = ", ".join(f"{row.cell}/{row.pin}" for row in failed)
        print(f"FAIL: {names} outside {LOWEST_RATIO} to {HIGHEST_RATIO} of the matched capacitance")
        return 1
    print(f"PASS: every pin's Liberty capacitance is within {LOWEST_RATIO} to {HIGHEST_RATIO} of the matched one")
    return 0


if __name__ == "__main__":
    sys.exit(main())
