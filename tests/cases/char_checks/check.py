import math
import pathlib
import re
import subprocess
import sys
import tomllib
from collections import namedtuple

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from liberty_reader import LibertyError, parse_liberty  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[3]
CONFIG = "signoff/tumo.toml"
OUT = pathlib.Path("build/char_checks")
TYPICAL_LIBERTY = "lib/tumo_tt_27.lib"
LEAKAGE_CORNER = "ff_100"
LEAKAGE_LIBERTY = f"lib/tumo_{LEAKAGE_CORNER}.lib"
COLD_CORNER = "ss_n40"
COLD_LIBERTY = f"lib/tumo_{COLD_CORNER}.lib"
MODEL_CORNERS = ("tt_27", "ss_100", "ss_n40", "ff_100")
# the corners that make characterises in one run, whose supplies the voltage ranges span
LIBRARY_CORNERS = ("tt_27", "ss_100", "ss_n40", "ff_100")
MODEL_BENCH = "iso0_1_sleep"

# the grid point where tumo char reads the Verilog delays
SPECIFY_SLEW = 0.03
SPECIFY_LOAD = 0.01
SPECIFY_TOLERANCE_PS = 0.5
LEAKAGE_TOLERANCE = 0.05

ENERGY_BENCH = "lsup_1_energy"
ENERGY_DECK = pathlib.Path(__file__).resolve().parent.relative_to(ROOT) / f"{ENERGY_BENCH}.sp"
ENERGY_CELL = "tu_lsup_1"
ENERGY_CORNER = "tt_27"
ENERGY_CONFIG = OUT / "energy.toml"

# the energy deck's 50 ps ramp from rail to rail, into 10 fF
ENERGY_SLEW = 0.03
ENERGY_LOAD = 0.01
ENERGY_WINDOW_NS = 10
ENERGY_TOLERANCE = 0.05
ENERGY_FLOOR_FJ = 0.5

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class CheckError(Exception):
    pass


# a check's own failures and the Liberty reader's
FAILURES = (CheckError, LibertyError)


def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise CheckError(f"{where}: cannot read {text!r} as a number")
    return float(text)


def read_text(path, what):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise CheckError(f"no {what} at {path} ({error.strerror})")


def render(headers, rows):
    cells = [[str(item) for item in row] for row in [headers, *rows]]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    lines = ["  ".join(item.ljust(width) for item, width in zip(row, widths)).rstrip() for row in cells]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


# liberty

def load_liberty(path):
    text = read_text(path, "Liberty file")
    try:
        return parse_liberty(text)
    except LibertyError as error:
        raise CheckError(f"{path}: {error}")


def liberty_cell(library, name):
    found = library.children("cell", name)
    if len(found) != 1:
        raise CheckError(f"the Liberty file has {'no' if not found else len(found)} cell {name}")
    return found[0]


def supply_volts(library):
    volts = {}
    for key, values in library.complex:
        if key == "voltage_map":
            if len(values) != 2:
                raise CheckError(f"voltage_map {values} is not (RAIL, VOLTS)")
            volts[values[0]] = number(values[1], f"voltage_map of {values[0]}")
    return volts


Table = namedtuple("Table", "slews loads values")


def index_values(text, what):
    values = [number(item, f"{what} index") for item in text.split(",")]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise CheckError(f"{what} index {values} does not rise")
    return values


def read_table(group, templates, where):
    template = templates.get(group.args[0]) if group.args else None

    def index(name):
        own = [values for key, values in group.complex if key == name]
        source = group if own else template
        if source is None:
            raise CheckError(f"{where}: {name} is missing and no template gives it")
        values = source.arguments(name, where)
        if len(values) != 1:
            raise CheckError(f"{where}: {name} holds {len(values)} strings, not one")
        return index_values(values[0], f"{where}: {name}")

    slews, loads = index("index_1"), index("index_2")
    rows = group.arguments("values", where)
    if len(rows) != len(slews):
        raise CheckError(f"{where}: {len(rows)} rows of values for {len(slews)} entries of index_1")
    values = []
    for place, text in enumerate(rows, 1):
        row = [number(item, f"{where}: row {place}") for item in text.split(",")]
        if len(row) != len(loads):
            raise CheckError(f"{where}: row {place} has {len(row)} values for {len(loads)} entries of index_2")
        values.append(row)
    return Table(slews, loads, values)


def position(index, value, what):
    for place, entry in enumerate(index):
        if abs(entry - value) <= 1e-9 * value:
            return place
    raise CheckError(f"the {what} index {index} lacks {value:g}")


def templates_of(library):
    return {g.args[0]: g for g in library.children("lu_table_template") if g.args}


# literals joined by & (Liberty) or && (Verilog), as {pin: level}
def condition(text, where):
    levels = {}
    if not text.strip():
        return levels
    for literal in re.split(r"&&|&", text):
        match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", literal)
        if not match:
            raise CheckError(f"{where}: cannot read the condition {text!r}")
        if match.group(2) in levels:
            raise CheckError(f"{where}: the condition {text!r} names {match.group(2)} twice")
        levels[match.group(2)] = not match.group(1)
    return levels


# specify against its table

Path = namedtuple("Path", "input output positive condition rise fall")
PATH = re.compile(r"(?:if\s*\((?P<condition>[^)]*)\)\s*)?\(\s*(?P<input>\w+)\s*(?P<sense>[+-])=>\s*(?P<output>\w+)\s*\)"
                  r"\s*=\s*\(\s*(?P<rise>\S+?)\s*,\s*(?P<fall>\S+?)\s*\)\s*;")


def specify_paths(text, where):
    blocks = re.findall(r"^\s*specify\b(.*?)^\s*endspecify\b", text, re.S | re.M)
    if len(blocks) != 1:
        raise CheckError(f"{where}: {'no' if not blocks else len(blocks)} specify blocks")
    paths = []
    for line in blocks[0].splitlines():
        line = re.sub(r"//.*", "", line).strip()
        if not line:
            continue
        match = PATH.fullmatch(line)
        if not match:
            raise CheckError(f"{where}: cannot read the specify line {line!r}")
        paths.append(Path(match["input"], match["output"], match["sense"] == "+",
                          condition(match["condition"] or "", where),
                          number(match["rise"], f"{where}: rise"), number(match["fall"], f"{where}: fall")))
    if not paths:
        raise CheckError(f"{where}: the specify block holds no paths")
    return paths


def timing_group(cell, path, where):
    pins = cell.children("pin", path.output)
    if len(pins) != 1:
        raise CheckError(f"{where}: the Liberty cell has {'no' if not pins else len(pins)} pin {path.output}")
    related = [g for g in pins[0].children("timing")
               if [v.text for k, v in g.simple if k == "related_pin"] == [path.input]]
    found = []
    for group in related:
        whens = [v.text for k, v in group.simple if k == "when"]
        if len(whens) > 1:
            raise CheckError(f"{where}: a timing group of {path.input} has {len(whens)} when attributes")
        if condition(whens[0] if whens else "", where) == path.condition:
            found.append(group)
    if len(found) != 1:
        state = " with " + " & ".join(("" if v else "!") + k for k, v in path.condition.items()) \
            if path.condition else ""
        raise CheckError(f"{where}: {'no' if not found else len(found)} timing groups of related_pin "
                         f"{path.input}{state} on {path.output}")
    return found[0]


def neighbours(table, row, column):
    near = []
    if row > 0:
        near.append(f"slew {table.slews[row - 1]:g}: {table.values[row - 1][column]:.4f}")
    if row + 1 < len(table.slews):
        near.append(f"slew {table.slews[row + 1]:g}: {table.values[row + 1][column]:.4f}")
    if column > 0:
        near.append(f"load {table.loads[column - 1]:g}: {table.values[row][column - 1]:.4f}")
    if column + 1 < len(table.loads):
        near.append(f"load {table.loads[column + 1]:g}: {table.values[row][column + 1]:.4f}")
    return ", ".join(near)


def within_half_ps(specify, entry):
    return abs(specify - entry) * 1e3 <= SPECIFY_TOLERANCE_PS + 1e-9


# every other grid entry that the specify figure would also pass for
def other_matches(table, row, column, specify):
    return [f"({table.slews[r]:g}, {table.loads[c]:g})" for r in range(len(table.slews))
            for c in range(len(table.loads)) if (r, c) != (row, column)
            and within_half_ps(specify, table.values[r][c])]


def compare_path(cell, templates, path, where):
    group = timing_group(cell, path, where)
    sense = group.attribute("timing_sense", where)
    wanted = "positive_unate" if path.positive else "negative_unate"
    if sense != wanted:
        raise CheckError(f"{where}: the specify path is {wanted} but the timing group is {sense}")
    rows = []
    for edge, specify in (("rise", path.rise), ("fall", path.fall)):
        tables = group.children(f"cell_{edge}")
        if len(tables) != 1:
            raise CheckError(f"{where}: {'no' if not tables else len(tables)} cell_{edge} tables")
        table = read_table(tables[0], templates, f"{where} cell_{edge}")
        row = position(table.slews, SPECIFY_SLEW, f"{where} cell_{edge} index_1")
        column = position(table.loads, SPECIFY_LOAD, f"{where} cell_{edge} index_2")
        entry = table.values[row][column]
        others = other_matches(table, row, column, specify)
        rows.append([edge, f"{specify:.3f}", f"{entry:g}", f"{round(entry, 3):.3f}", f"{(specify - entry) * 1e3:+.2f}",
                     neighbours(table, row, column), ", ".join(others) or "none",
                     "agrees" if within_half_ps(specify, entry) else "differs"])
    return rows


def path_name(path):
    guard = "if (" + " && ".join(("" if v else "!") + k for k, v in path.condition.items()) + ") " \
        if path.condition else ""
    return f"{guard}{path.input} {'+' if path.positive else '-'}=> {path.output}"


def check_specify(liberty_path, models):
    rows = []
    try:
        library = load_liberty(liberty_path)
        templates = templates_of(library)
    except FAILURES as error:
        return [["-", "-", "-", "", "", "", "", "", "", f"fails: {error}"]]
    if not models:
        return [["-", "-", "-", "", "", "", "", "", "", "fails: no cell models found"]]
    for model in models:
        name = pathlib.Path(model).stem
        try:
            paths = specify_paths(read_text(model, "Verilog model"), model)
            cell = liberty_cell(library, name)
        except FAILURES as error:
            rows.append([name, "-", "-", "", "", "", "", "", "", f"fails: {error}"])
            continue
        for path in paths:
            try:
                found = compare_path(cell, templates, path, f"{name} {path.input} to {path.output}")
            except FAILURES as error:
                rows.append([name, path_name(path), "-", "", "", "", "", "", "", f"fails: {error}"])
                continue
            rows += [[name, path_name(path), *row] for row in found]
    return rows


# sleep leakage against the specification rows

Sleep = namedtuple("Sleep", "bench cell kind states reason", defaults=("",))
SLEEPS = [
    Sleep("iso0_1_sleep", "tu_iso0_1", "larger", [{"A": False, "ISO": True}, {"A": True, "ISO": True}]),
    Sleep("iso1_1_sleep", "tu_iso1_1", "larger", [{"A": False, "ISO": True}, {"A": True, "ISO": True}]),
    Sleep("lsup_1_sleep", "tu_lsup_1", "sum", [{"A": False}]),
    Sleep("lsiso0_1_sleep", "tu_lsiso0_1", "none", [],
          "the bench holds VDDL at 0 V, and every Liberty state has VDDL at the corner's level"),
]

# Signoff's arcs check reads this state at a gmin of 1e-15, whose own current is near the cell's
# 7 fA there, so the state is held to the sleep bench at the specification's gmin instead.
COLD_SLEEPS = [
    Sleep("iso1_1_sleep", "tu_iso1_1", "level", [{"A": False, "ISO": True}]),
]

FIGURES = {
    "level": ["i_a0_pa"],
    "larger": ["i_a0_pa", "i_a1_pa", "i_max_pa"],
    "sum": ["i_vpwr_pa", "i_vddl_pa", "i_max_pa"],
    "none": ["i_max_pa"],
}


def larger(first, second):
    return first if first[1] >= second[1] else second


def within_tolerance(liberty, bench):
    if not (bench > 0 and math.isfinite(bench)) or not (liberty >= 0 and math.isfinite(liberty)):
        raise CheckError(f"a bench figure of {bench:g} and a Liberty figure of {liberty:g} cannot be compared")
    return abs(liberty / bench - 1) <= LEAKAGE_TOLERANCE


def read_figures(text, names, where):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise CheckError(f"{where}: {name} is {'missing' if not found else f'printed {len(found)} times'}")
        values[name] = number(found[0], f"{where}: {name}")
    return values


def state_name(levels):
    return " & ".join(("" if high else "!") + pin for pin, high in levels.items())


def leakage_state(cell, levels, rail, where):
    found = []
    for group in cell.children("leakage_power"):
        if condition(group.attribute("when", where), where) == levels \
                and group.attribute("related_pg_pin", where) == rail:
            found.append(number(group.attribute("value", where), f"{where}: leakage_power value"))
    if len(found) != 1:
        raise CheckError(f"{where}: {'no' if not found else len(found)} leakage_power groups "
                         f"for {state_name(levels)} on {rail}")
    return found[0]


def deck_volts(text, where):
    volts = {}
    for name in ("vdd", "vddl"):
        found = {number(value, f"{where}: {name}")
                 for value in re.findall(rf"^\.param\s+.*\b{name}\s*=\s*(\S+)", text, re.M | re.I)}
        if len(found) != 1:
            raise CheckError(f"{where}: .param {name} is {'missing' if not found else f'given as {sorted(found)}'}")
        volts[name] = found.pop()
    return volts


def same_supplies(volts, deck_text, where):
    ran = deck_volts(deck_text, where)
    for rail, name in (("VPWR", "vdd"), ("VDDL", "vddl")):
        if rail not in volts:
            raise CheckError(f"the Liberty file maps no voltage for {rail}")
        if abs(volts[rail] - ran[name]) > 1e-6:
            raise CheckError(f"{where}: the bench ran at {name} = {ran[name]:g} V where Liberty maps {rail} "
                             f"to {volts[rail]:g} V")


def sleep_row(sleep, library, figures, deck_text, corner=LEAKAGE_CORNER):
    where = f"{sleep.bench} at {corner}"
    volts = supply_volts(library)
    if sleep.kind == "none":
        reason = f"{sleep.reason} ({volts['VDDL']:g} V)" if "VDDL" in volts else sleep.reason
        return [sleep.bench, sleep.cell, "-", f"larger latch state {figures['i_max_pa']:.2f}", "-",
                f"{figures['i_max_pa']:.2f} pA", "-", "-", f"not comparable: {reason}"]

    same_supplies(volts, deck_text, where)
    cell = liberty_cell(library, sleep.cell)

    if sleep.kind == "level":
        (levels,) = sleep.states
        watts = leakage_state(cell, levels, "VPWR", where)
        liberty = watts / volts["VPWR"] * 1e3
        bench = figures["i_a0_pa"]
        return [sleep.bench, sleep.cell, f"{state_name(levels)} {watts:.6g}", f"A = 0 {bench:.4g}",
                f"pA, Liberty over VPWR {volts['VPWR']:g} V", f"{bench:.4g} pA", f"{liberty:.4g} pA",
                f"{liberty / bench:.4f}", "agrees" if within_tolerance(liberty, bench) else "differs"]

    if sleep.kind == "larger":
        states = [(state_name(levels), leakage_state(cell, levels, "VPWR", where)) for levels in sleep.states]
        shown = ", ".join(f"{name} {watts:.6g}" for name, watts in states)
        state, watts = larger(*states)
        liberty = watts / volts["VPWR"] * 1e3
        bench = figures["i_max_pa"]
        level, _ = larger(("A = 0", figures["i_a0_pa"]), ("A = VPWR", figures["i_a1_pa"]))
        return [sleep.bench, sleep.cell, f"{shown}, larger {state}",
                f"A = 0 {figures['i_a0_pa']:.2f}, A = VPWR {figures['i_a1_pa']:.2f}, larger {level}",
                f"pA, Liberty over VPWR {volts['VPWR']:g} V", f"{bench:.2f} pA", f"{liberty:.2f} pA",
                f"{liberty / bench:.4f}", "agrees" if within_tolerance(liberty, bench) else "differs"]

    # the bench prints each supply's current, and Liberty gives each supply's power
    (levels,) = sleep.states
    currents = {rail: leakage_state(cell, levels, rail, where) / volts[rail] * 1e3 for rail in ("VPWR", "VDDL")}
    bench = {"VPWR": figures["i_vpwr_pa"], "VDDL": figures["i_vddl_pa"]}
    ratios = {rail: currents[rail] / bench[rail] for rail in currents}
    agrees = all(within_tolerance(currents[rail], bench[rail]) for rail in currents)
    return [sleep.bench, sleep.cell, f"{state_name(levels)} on VPWR and on VDDL",
            f"VPWR {bench['VPWR']:.2f}, VDDL {bench['VDDL']:.2f}, sum {figures['i_max_pa']:.2f}",
            "pA on each supply, Liberty over its voltage",
            f"{bench['VPWR']:.2f} / {bench['VDDL']:.2f} pA", f"{currents['VPWR']:.2f} / {currents['VDDL']:.2f} pA",
            f"{ratios['VPWR']:.4f} / {ratios['VDDL']:.4f}", "agrees" if agrees else "differs"]


def simulate(benches, corners, out, config=CONFIG):
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners), "--out", str(out)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"signoff sim did not start: {error}")
    if result.returncode != 0:
        raise CheckError(f"{' '.join(command)} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return ROOT / out / "spec"


def check_sleep(sleeps=SLEEPS, corner=LEAKAGE_CORNER, liberty=LEAKAGE_LIBERTY, out=OUT / "sim"):
    try:
        library = load_liberty(ROOT / liberty)
        runs = simulate([s.bench for s in sleeps], [corner], out)
    except FAILURES as error:
        return [["-", "-", "", "", "", "", "", "", f"fails: {error}"]]
    rows = []
    for sleep in sleeps:
        folder = runs / sleep.bench / corner
        try:
            figures = read_figures(read_text(folder / "run.log", "run log"), FIGURES[sleep.kind], folder / "run.log")
            rows.append(sleep_row(sleep, library, figures, read_text(folder / "run.sp", "run deck"), corner))
        except FAILURES as error:
            rows.append([sleep.bench, sleep.cell, "", "", "", "", "", "", f"fails: {error}"])
    return rows


# same model files

Models = namedtuple("Models", "params includes temperature own")


def model_lines(text, folder):
    lines = []
    for line in text.splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    folder = pathlib.Path(folder)
    params, includes, temperatures, before, own = [], [], [], [], []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".param":
            before.append(" ".join(fields))
        elif keyword in (".include", ".inc", ".lib"):
            if len(fields) < 2:
                raise CheckError(f"{keyword} without a file: {line!r}")
            file = (folder / fields[1].strip("\"'")).resolve()
            # a file beside the deck is the deck's own netlist, not a model file
            if file.parent == folder.resolve():
                own.append(file.name)
                continue
            includes.append(" ".join([keyword, str(file), *fields[2:]]))
            params += before
            before = []
        elif keyword == ".temp":
            if len(fields) != 2:
                raise CheckError(f"cannot read {line!r}")
            temperatures.append(number(fields[1], ".temp"))
    if len(temperatures) != 1:
        raise CheckError(f"{'no' if not temperatures else len(temperatures)} .temp lines")
    if not includes:
        raise CheckError("no model files are included")
    return Models(params, includes, temperatures[0], own)


def differences(signoff, char):
    found = []
    for what in ("params", "includes"):
        first, second = getattr(signoff, what), getattr(char, what)
        for place in range(max(len(first), len(second))):
            a = first[place] if place < len(first) else "(none)"
            b = second[place] if place < len(second) else "(none)"
            if a != b:
                found.append(f"{what} line {place + 1}: signoff {a}, char {b}")
    if signoff.temperature != char.temperature:
        found.append(f"temperature: signoff {signoff.temperature:g}, char {char.temperature:g}")
    return found


def check_models(cells):
    if not cells:
        return [["-", "-", "", "", "", "", "fails: no cells to compare"]], []
    try:
        runs = simulate([MODEL_BENCH], MODEL_CORNERS, OUT / "models")
    except FAILURES as error:
        return [["-", "-", "", "", "", "", f"fails: {error}"]], []
    rows, notes = [], []
    for corner in MODEL_CORNERS:
        deck = runs / MODEL_BENCH / corner / "run.sp"
        try:
            signoff = model_lines(read_text(deck, "signoff run deck"), deck.parent)
        except FAILURES as error:
            rows.append([corner, "-", "", "", "", "", f"fails: {deck}: {error}"])
            continue
        for cell in cells:
            path = ROOT / "build/char" / cell / corner / "deck.sp"
            try:
                char = model_lines(read_text(path, "tumo char deck"), path.parent)
            except FAILURES as error:
                rows.append([corner, cell, "", "", "", "", f"fails: {path}: {error}"])
                continue
            found = differences(signoff, char)
            notes += [f"{corner} {cell}: {line}" for line in found]
            rows.append([corner, cell, f"{len(signoff.params)} / {len(char.params)}",
                         f"{len(signoff.includes)} / {len(char.includes)}",
                         f"{signoff.temperature:g} / {char.temperature:g}",
                         f"{', '.join(signoff.own) or '-'} / {', '.join(char.own) or '-'}",
                         "same" if not found else f"differs in {len(found)} places"])
    return rows, notes


# energy from each supply against internal_power

RAILS = ("VPWR", "VDDL")
EDGES = ("rise", "fall")
# the level A holds after each of its edges
AFTER = {"rise": "high", "fall": "low"}
ENERGY_FIGURES = [f"q_{rail.lower()}_a_{edge}_fc" for rail in RAILS for edge in EDGES] \
    + [f"i_{rail.lower()}_a_{level}_pa" for rail in RAILS for level in AFTER.values()] \
    + [f"x_a_{edge}_v" for edge in EDGES] + ["load_ff"]

Energy = namedtuple("Energy", "window delivered leakage load net")


def energy_configuration():
    return "\n".join(['include = "signoff/tumo.limits.toml"', 'name = "char_checks"', "", "[library]",
                      f'cells = ["{ENERGY_CELL}"]', 'layout = "build/gds/{cell}.gds"',
                      'schematic = "cells/{cell}.spice"', "", "[[bench]]", f'name = "{ENERGY_BENCH}"',
                      f'deck = "{ENERGY_DECK}"']) + "\n"


# With volts as the voltage unit, an energy table counts in the capacitance unit times one volt.
def capacitance_unit_ff(library):
    voltage = library.attribute("voltage_unit", "library")
    if voltage != "1V":
        raise CheckError(f"voltage_unit is {voltage!r}, and the energy tables are read only with 1V")
    values = library.arguments("capacitive_load_unit", "library")
    scale = {"pf": 1e3, "ff": 1.0}
    if len(values) != 2 or values[1].lower() not in scale:
        raise CheckError(f"capacitive_load_unit {values} is not (NUMBER, pf) or (NUMBER, ff)")
    return number(values[0], "capacitive_load_unit") * scale[values[1].lower()]


def simple_values(group, name):
    return [token.text for key, token in group.simple if key == name]


def internal_energies(library, where):
    unit = capacitance_unit_ff(library)
    templates = templates_of(library)
    pins = liberty_cell(library, ENERGY_CELL).children("pin", "X")
    if len(pins) != 1:
        raise CheckError(f"{where}: {ENERGY_CELL} has {'no' if not pins else len(pins)} pin X")
    energies = {}
    for rail in RAILS:
        found = [group for group in pins[0].children("internal_power")
                 if simple_values(group, "related_pin") == ["A"] and simple_values(group, "related_pg_pin") == [rail]]
        if len(found) != 1:
            raise CheckError(f"{where}: {'no' if not found else len(found)} internal_power groups of "
                             f"related_pin A on {rail}")
        for edge in EDGES:
            name = f"{where} {rail} {edge}_power"
            tables = found[0].children(f"{edge}_power")
            if len(tables) != 1:
                raise CheckError(f"{name}: {'no' if not tables else len(tables)} tables")
            table = read_table(tables[0], templates, name)
            row = position(table.slews, ENERGY_SLEW, f"{name} index_1")
            column = position(table.loads, ENERGY_LOAD, f"{name} index_2")
            energies[rail, edge] = table.values[row][column] * unit
    return energies


# Each window is named after X's edge in it, found from where X ends the window.
def bench_energies(figures, volts, unit_ff):
    high = volts["VPWR"]
    windows = {}
    for window in EDGES:
        level = figures[f"x_a_{window}_v"]
        if abs(level - high) <= 0.1 * high:
            edge = "rise"
        elif abs(level) <= 0.1 * high:
            edge = "fall"
        else:
            raise CheckError(f"X stood at {level:g} V at the end of A's {window} window, near neither 0 nor {high:g} V")
        if edge in windows:
            raise CheckError(f"X ended both of A's windows near the same rail, so no window holds its {edge}")
        windows[edge] = window

    load_ff = figures["load_ff"]
    if abs(load_ff - ENERGY_LOAD * unit_ff) > 1e-6 * ENERGY_LOAD * unit_ff:
        raise CheckError(f"the bench loads X with {load_ff:g} fF, not the {ENERGY_LOAD * unit_ff:g} fF "
                         f"of the table entry")

    energies = {}
    for edge, window in windows.items():
        for rail in RAILS:
            supply = volts[rail]
            delivered = figures[f"q_{rail.lower()}_a_{window}_fc"] * supply
            # pA by V by ns is 1e-6 fJ
            leakage = figures[f"i_{rail.lower()}_a_{AFTER[window]}_pa"] * supply * ENERGY_WINDOW_NS * 1e-6
            load = load_ff * high * high if rail == "VPWR" and edge == "rise" else 0.0
            energies[rail, edge] = Energy(window, delivered, leakage, load, delivered - leakage - load)
    return energies


def energy_allowed(bench):
    return max(ENERGY_TOLERANCE * abs(bench), ENERGY_FLOOR_FJ)


def energy_agrees(liberty, bench):
    if not (math.isfinite(liberty) and math.isfinite(bench)):
        raise CheckError(f"a bench figure of {bench:g} fJ and a Liberty figure of {liberty:g} fJ cannot be compared")
    return abs(liberty - bench) <= energy_allowed(bench) + 1e-9


def energy_rows(bench, liberty):
    rows = []
    for rail in RAILS:
        for edge in EDGES:
            figure, entry = bench[rail, edge], liberty[rail, edge]
            others = [f"{other} {other_edge}" for other, other_edge in liberty
                      if (other, other_edge) != (rail, edge) and energy_agrees(liberty[other, other_edge], figure.net)]
            rows.append([rail, edge, f"A {figure.window}", f"{figure.delivered:.3f}", f"{figure.leakage:.4f}",
                         f"{figure.load:.3f}", f"{figure.net:.3f}", f"{entry:.3f}", f"{entry - figure.net:+.3f}",
                         f"{energy_allowed(figure.net):.3f}", ", ".join(others) or "none",
                         "agrees" if energy_agrees(entry, figure.net) else "differs"])
    return rows


def check_energy():
    where = f"{ENERGY_BENCH} at {ENERGY_CORNER}"
    try:
        library = load_liberty(ROOT / TYPICAL_LIBERTY)
        liberty = internal_energies(library, TYPICAL_LIBERTY)
        volts = supply_volts(library)
        config = ROOT / ENERGY_CONFIG
        try:
            config.parent.mkdir(parents=True, exist_ok=True)
            config.write_text(energy_configuration())
        except OSError as error:
            raise CheckError(f"cannot write {config} ({error.strerror})")
        folder = simulate([ENERGY_BENCH], [ENERGY_CORNER], OUT / "energy", config) / ENERGY_BENCH / ENERGY_CORNER
        figures = read_figures(read_text(folder / "run.log", "run log"), ENERGY_FIGURES, folder / "run.log")
        same_supplies(volts, read_text(folder / "run.sp", "run deck"), where)
        bench = bench_energies(figures, volts, capacitance_unit_ff(library))
        return energy_rows(bench, liberty)
    except FAILURES as error:
        return [["-", "-", "", "", "", "", "", "", "", "", "", f"fails: {error}"]]


# voltage ranges against the spans of the run

RANGES = ("input_voltage_range", "output_voltage_range")
SPANNED = ("VPWR", "VDDL")


def supply_spans(libraries):
    if not libraries:
        raise CheckError("no library to take the supplies' spans from")
    spans = {}
    for name, library in libraries.items():
        volts = supply_volts(library)
        for rail in SPANNED:
            if rail not in volts:
                raise CheckError(f"{name} maps no voltage for {rail}")
            low, high = spans.get(rail, (volts[rail], volts[rail]))
            spans[rail] = (min(low, volts[rail]), max(high, volts[rail]))
    return spans


# each pin's direction and supply, as the cell's source gives them
def pin_supplies(text, where):
    try:
        source = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{where}: {error}")
    pins = {}
    for pin in source.get("pin", []):
        if not isinstance(pin, dict) or not all(isinstance(pin.get(key), str) for key in ("name", "direction", "supply")):
            raise CheckError(f"{where}: a pin lacks its name, direction or supply")
        pins[pin["name"]] = (pin["direction"], pin["supply"])
    if not pins:
        raise CheckError(f"{where}: no pins")
    return pins


# An input on VDDL takes VDDL's span. Every output of a cell that shifts takes its own supply's span.
def wanted_ranges(pins, spans):
    outputs = {supply for direction, supply in pins.values() if direction == "output"}
    shifts = any(direction == "input" and supply not in outputs for direction, supply in pins.values())
    wanted = {}
    for name, (direction, supply) in pins.items():
        if supply not in spans:
            raise CheckError(f"pin {name} is on {supply}, whose span no library gives")
        wanted[name, "input_voltage_range"] = spans[supply] if direction == "input" and supply == "VDDL" else None
        wanted[name, "output_voltage_range"] = spans[supply] if direction == "output" and shifts else None
    return wanted


def range_text(found):
    return "none" if found is None else f"({found[0]:g}, {found[1]:g})"


def same_range(found, wanted):
    if found is None or wanted is None:
        return found is None and wanted is None
    return all(abs(a - b) <= 1e-9 for a, b in zip(found, wanted))


def range_rows(corner, library, cell, pins, spans):
    group = liberty_cell(library, cell)
    rows = []
    for (pin, kind), wanted in wanted_ranges(pins, spans).items():
        where = f"{corner} {cell} pin {pin}"
        found_pins = group.children("pin", pin)
        if len(found_pins) != 1:
            raise CheckError(f"{where}: the Liberty cell has {'no' if not found_pins else len(found_pins)} pin {pin}")
        found = found_pins[0].voltage_range(kind, where)
        rows.append([corner, cell, pin, kind, range_text(wanted), range_text(found),
                     "agrees" if same_range(found, wanted) else "differs"])
    return rows


def check_ranges(cells):
    if not cells:
        return [["-", "-", "-", "-", "", "", "fails: no cells to check"]]
    try:
        libraries = {corner: load_liberty(ROOT / f"lib/tumo_{corner}.lib") for corner in LIBRARY_CORNERS}
        spans = supply_spans(libraries)
    except FAILURES as error:
        return [["-", "-", "-", "-", "", "", f"fails: {error}"]]
    rows = []
    for cell in cells:
        source = ROOT / "cells" / f"{cell}.cell"
        try:
            pins = pin_supplies(read_text(source, "cell source"), source)
        except FAILURES as error:
            rows.append(["-", cell, "-", "-", "", "", f"fails: {error}"])
            continue
        for corner, library in libraries.items():
            try:
                rows += range_rows(corner, library, cell, pins, spans)
            except FAILURES as error:
                rows.append([corner, cell, "-", "-", "", "", f"fails: {error}"])
    return rows


def failed(rows):
    return [row for row in rows if row[-1] not in ("agrees", "same") and not row[-1].startswith("not comparable")]


def main():
    models = sorted((ROOT / "cells").glob("*.v"))
    cells = [model.stem for model in models]
    failures = 0

    print(f"Specify against {TYPICAL_LIBERTY} at slew {SPECIFY_SLEW:g} ns and load {SPECIFY_LOAD:g} pF "
          f"(gap within {SPECIFY_TOLERANCE_PS:g} ps)")
    rows = check_specify(ROOT / TYPICAL_LIBERTY, models)
    print(render(["cell", "path", "edge", "specify (ns)", "table (ns)", "rounded", "gap (ps)", "neighbours (ns)",
                  "other entries within 0.5 ps", "status"], rows))
    failures += len(failed(rows))

    print(f"\nSleep leakage at {LEAKAGE_CORNER} against {LEAKAGE_LIBERTY} (within {LEAKAGE_TOLERANCE:.0%}, "
          f"runs in {OUT / 'sim'})")
    rows = check_sleep()
    print(render(["row", "cell", "Liberty states (nW)", "bench figures (pA)", "compared as", "bench",
                  "Liberty", "ratio", "status"], rows))
    failures += len(failed(rows))

    print(f"\nSleep leakage at {COLD_CORNER} against {COLD_LIBERTY} (within {LEAKAGE_TOLERANCE:.0%}, "
          f"runs in {OUT / 'cold'})")
    rows = check_sleep(COLD_SLEEPS, COLD_CORNER, COLD_LIBERTY, OUT / "cold")
    print(render(["row", "cell", "Liberty states (nW)", "bench figures (pA)", "compared as", "bench",
                  "Liberty", "ratio", "status"], rows))
    failures += len(failed(rows))

    print(f"\nModel files of the {MODEL_BENCH} run deck against the tumo char decks, signoff / char "
          f"(runs in {OUT / 'models'})")
    rows, notes = check_models(cells)
    print(render(["corner", "cell", ".param lines", "model files", "temperature", "netlist beside the deck",
                  "status"], rows))
    for note in notes:
        print(f"  {note}")
    failures += len(failed(rows))

    print(f"\nVoltage ranges of every library against the spans of VPWR and VDDL over {', '.join(LIBRARY_CORNERS)}")
    rows = check_ranges(cells)
    print(render(["corner", "cell", "pin", "range", "span", "Liberty", "status"], rows))
    failures += len(failed(rows))

    print(f"\nEnergy of {ENERGY_CELL} from each supply at {ENERGY_CORNER} against {TYPICAL_LIBERTY} at slew "
          f"{ENERGY_SLEW:g} ns and load {ENERGY_LOAD:g} pF (within {ENERGY_TOLERANCE:.0%} or {ENERGY_FLOOR_FJ:g} fJ, "
          f"runs in {OUT / 'energy'})")
    rows = check_energy()
    print(render(["supply", "X edge", "window", "delivered (fJ)", "leakage (fJ)", "load C V2 (fJ)", "bench (fJ)",
                  "Liberty (fJ)", "gap (fJ)", "allowed (fJ)", "other entries within it", "status"], rows))
    failures += len(failed(rows))

    print(f"\n{'all checks pass' if not failures else f'{failures} rows fail'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
