import argparse
import math
import pathlib
import re
import subprocess
import sys
from collections import namedtuple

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


class LibertyError(Exception):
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


TOKEN = re.compile(r'(?P<space>\s+|/\*.*?\*/|//[^\n]*|\\\n)|"(?P<string>(?:[^"\\\n]|\\.)*)"|(?P<mark>[{}();:,])'
                   r'|(?P<word>(?:[^\s{}();:,"/\\]|/(?![*/]))+)', re.S)
Token = namedtuple("Token", "kind text line")
Group = namedtuple("Group", "kind args attributes groups line")


def tokens(text):
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        line = text.count("\n", 0, position) + 1
        if not match:
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        if not match.group("space"):
            found.append(Token(match.lastgroup, match.group(match.lastgroup), line))
        position = match.end()
    return found + [Token("end", "", text.count("\n") + 1)]


def parse_liberty(text):
    stream = tokens(text)
    position = 0

    def peek(mark):
        return stream[position].kind == "mark" and stream[position].text == mark

    def take(*kinds, mark=None):
        nonlocal position
        token = stream[position]
        if token.kind not in kinds or (mark is not None and token.text != mark):
            wanted = repr(mark) if mark else " or ".join(kinds)
            raise LibertyError(f"line {token.line}: expected {wanted}, found {token.text or 'the end'!r}")
        position += 1
        return token

    def body(group):
        while not peek("}") and stream[position].kind != "end":
            key = take("word")
            if peek(":"):
                take("mark", mark=":")
                value = take("word", "string")
                take("mark", mark=";")
                group.attributes.append((key.text, value, key.line))
                continue
            take("mark", mark="(")
            values = []
            while not peek(")"):
                values.append(take("word", "string").text)
                if not peek(")"):
                    take("mark", mark=",")
            take("mark", mark=")")
            if peek("{"):
                take("mark", mark="{")
                group.groups.append(body(Group(key.text, values, [], [], key.line)))
                if stream[position].kind == "end":
                    raise LibertyError(f"line {key.line}: group {key.text} is not closed")
                take("mark", mark="}")
            else:
                take("mark", mark=";")
                group.attributes.append((key.text, values, key.line))
        return group

    top = body(Group("", [], [], [], 1))
    if stream[position].kind != "end":
        raise LibertyError(f"line {stream[position].line}: unexpected {stream[position].text!r}")
    if len(top.groups) != 1 or top.groups[0].kind != "library" or top.attributes:
        raise LibertyError("the file must hold one library group and nothing else")
    return top.groups[0]


def only(items, what):
    if len(items) != 1:
        raise LibertyError(f"{what} {'is missing' if not items else f'appears {len(items)} times'}")
    return items[0]


def capacitance_unit_ff(library):
    _, values, line = only([a for a in library.attributes if a[0] == "capacitive_load_unit"], "capacitive_load_unit")
    scale = {"pf": 1000.0, "ff": 1.0}
    if not isinstance(values, list) or len(values) != 2 or values[1].lower() not in scale \
            or not NUMBER.fullmatch(values[0]):
        raise LibertyError(f"line {line}: capacitive_load_unit {values} is not (NUMBER, \"pf\") or (NUMBER, \"ff\")")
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
            group = only([g for g in library.groups if g.kind == "cell" and g.args == [cell]], f"cell {cell}")
            pin_group = only([g for g in group.groups if g.kind == "pin" and g.args == [pin]], f"{cell} pin {pin}")
            _, value, line = only([a for a in pin_group.attributes if a[0] == "capacitance"],
                                  f"capacitance of {cell} pin {pin}")
            bare = isinstance(value, Token) and value.kind == "word" and NUMBER.fullmatch(value.text)
            if not bare or not 0 < float(value.text) < math.inf:
                shown = value.text if isinstance(value, Token) else value
                raise LibertyError(f"line {line}: capacitance of {cell} pin {pin} is {shown!r}, "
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
