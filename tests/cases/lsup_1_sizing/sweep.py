import pathlib
import re
import sys
from functools import partial

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "tests/cases"))

from sweep_support import (LIB, Device, bench_figures, bias_lines, both_edges_text, corners_head,  # noqa: E402
                           corners_row, fight_text, flip_met, flip_text, length_currents, main, mismatch_table,
                           require_figures, skew_head, skew_keys, write_subcircuit)

SCHEMATIC = ROOT / "cells/tu_lsup_1.spice"

# in the order of cells/tu_lsup_1.spice, so that a mismatch sample draws as signoff's does
NETS = {
    "Xin_p": "a_b A VDDL VDDL",
    "Xin_n": "a_b A VGND VNB",
    "Xdown_q": "q a_b VGND VNB",
    "Xdown_q_b": "q_b A VGND VNB",
    "Xup_q": "q q_b VPWR VPB",
    "Xup_q_b": "q_b q VPWR VPB",
    "Xout_p": "X q_b VPWR VPB",
    "Xout_n": "X q_b VGND VNB",
}

FIRST_CHOICE = {
    "Xin_p": Device("pfet_01v8_lvt", 0.42, 0.35),
    "Xin_n": Device("nfet_01v8", 0.42, 0.15),
    "Xdown_q_b": Device("nfet_01v8", 2.0, 0.15),
    "Xdown_q": Device("nfet_01v8_lvt", 1.0, 0.15),
    "Xup_q_b": Device("pfet_01v8", 0.42, 0.15),
    "Xup_q": Device("pfet_01v8_hvt", 0.42, 0.15),
    "Xout_p": Device("pfet_01v8_hvt", 1.0, 0.15),
    "Xout_n": Device("nfet_01v8", 0.5, 0.15),
}

DRAWN = {
    **FIRST_CHOICE,
    "Xin_p": Device("pfet_01v8_lvt", 0.48, 0.35),
    "Xdown_q_b": Device("nfet_01v8", 0.73, 0.15, copies=5),
    "Xup_q_b": Device("pfet_01v8", 0.55, 0.15),
    "Xout_n": Device("nfet_01v8", 0.655, 0.15),
}

OFF_IN_SLEEP = {"Xin_n", "Xdown_q_b", "Xup_q", "Xout_p"}
VDDL_GATE = {"Xin_p", "Xin_n", "Xdown_q_b", "Xdown_q"}
VDDL_DRAIN = {"Xin_p", "Xin_n"}


def vary(base, **changes):
    return {**base, **{name: base[name]._replace(**fields) for name, fields in changes.items()}}


def first(**changes):
    return vary(FIRST_CHOICE, **changes)


def drawn(**changes):
    return vary(DRAWN, **changes)


FASTER = {"Xin_p": {"w": 0.48}, "Xout_n": {"w": 0.655}}

# one change at a time from the first choice, then combinations, then the drawn cell
CANDIDATES = [
    ("first choice", FIRST_CHOICE),
    ("down_q_b 1.0", first(Xdown_q_b={"w": 1.0})),
    ("down_q_b 1.5", first(Xdown_q_b={"w": 1.5})),
    ("down_q 0.6", first(Xdown_q={"w": 0.6})),
    ("down_q 1.5", first(Xdown_q={"w": 1.5})),
    ("down_q 2.0", first(Xdown_q={"w": 2.0})),
    ("down_q svt 1.0", first(Xdown_q={"model": "nfet_01v8"})),
    ("down_q svt 2.0", first(Xdown_q={"model": "nfet_01v8", "w": 2.0})),
    ("in_p svt 0.42/0.15", first(Xin_p={"model": "pfet_01v8", "l": 0.15})),
    ("in_p svt 0.48/0.15", first(Xin_p={"model": "pfet_01v8", "w": 0.48, "l": 0.15})),
    ("in_p lvt 0.48/0.35", first(Xin_p={"w": 0.48})),
    ("in_p lvt 2 x 0.48/0.35", first(Xin_p={"w": 0.96, "nf": 2})),
    ("in_n 0.59", first(Xin_n={"w": 0.59})),
    ("up_q_b 0.5", first(Xup_q_b={"w": 0.5})),
    ("up_q_b 0.55", first(Xup_q_b={"w": 0.55})),
    ("up_q_b 0.6", first(Xup_q_b={"w": 0.6})),
    ("up_q_b 0.65", first(Xup_q_b={"w": 0.65})),
    ("up_q_b 0.84", first(Xup_q_b={"w": 0.84})),
    ("up_q_b 1.03", first(Xup_q_b={"w": 1.03})),
    ("up_q_b L 0.18", first(Xup_q_b={"l": 0.18})),
    ("up_q_b L 0.25", first(Xup_q_b={"l": 0.25})),
    ("up_q L 0.18", first(Xup_q={"l": 0.18})),
    ("out_p 0.84", first(Xout_p={"w": 0.84})),
    ("out_p 1.03", first(Xout_p={"w": 1.03})),
    ("out_p L 0.18", first(Xout_p={"l": 0.18})),
    ("out_n 0.42", first(Xout_n={"w": 0.42})),
    ("out_n 0.655", first(Xout_n={"w": 0.655})),
    ("in_p 0.48, out_n 0.655", first(**FASTER)),
    ("in_p 0.48, out_n 0.655, up_q_b 0.5", first(**FASTER, Xup_q_b={"w": 0.5})),
    ("in_p 0.48, out_n 0.655, up_q_b 0.55", first(**FASTER, Xup_q_b={"w": 0.55})),
    ("in_p 0.48, out_n 0.655, down_q 1.5", first(**FASTER, Xdown_q={"w": 1.5})),
    ("in_p 0.48, out_n 0.655, up_q L 0.18", first(**FASTER, Xup_q={"l": 0.18})),
    ("in_p 0.48, out_n 0.655, out_p L 0.18", first(**FASTER, Xout_p={"l": 0.18})),
    ("drawn", DRAWN),
    ("drawn, down_q_b 5 x 0.655", drawn(Xdown_q_b={"w": 0.655})),
    ("drawn, down_q_b 4 x 0.73", drawn(Xdown_q_b={"copies": 4})),
    ("drawn, down_q_b 2.0", drawn(Xdown_q_b={"w": 2.0, "copies": 1})),
    ("drawn, up_q_b 0.42", drawn(Xup_q_b={"w": 0.42})),
    ("drawn, up_q_b 0.65", drawn(Xup_q_b={"w": 0.65})),
    ("drawn, up_q_b 0.84", drawn(Xup_q_b={"w": 0.84})),
    ("drawn, up_q L 0.18", drawn(Xup_q={"l": 0.18})),
    ("drawn, out_p 0.84", drawn(Xout_p={"w": 0.84})),
    ("drawn, out_p L 0.18", drawn(Xout_p={"l": 0.18})),
    ("drawn, down_q 1.5", drawn(Xdown_q={"w": 1.5})),
    ("drawn, up_q_b 0.6", drawn(Xup_q_b={"w": 0.6})),
    ("drawn, down_q_b 4 x 0.73, up_q_b 0.6", drawn(Xdown_q_b={"copies": 4}, Xup_q_b={"w": 0.6})),
    ("drawn, down_q_b 4 x 0.73, up_q_b 0.65", drawn(Xdown_q_b={"copies": 4}, Xup_q_b={"w": 0.65})),
    ("drawn, down_q_b 4 x 0.73, up_q L 0.18, out_p 0.84",
     drawn(Xdown_q_b={"copies": 4}, Xup_q={"l": 0.18}, Xout_p={"w": 0.84})),
]

PULL_DOWNS = [
    ("first choice", FIRST_CHOICE, "Xdown_q_b", [0.42, 0.5, 0.6, 0.7, 0.8, 0.84, 0.9, 1.0, 1.1, 1.2, 1.5, 2.0]),
    ("first choice", FIRST_CHOICE, "Xdown_q", [0.42, 0.5, 0.6, 0.8, 1.0]),
    ("drawn", DRAWN, "Xdown_q_b", [0.42, 0.45, 0.5, 0.55, 0.56, 0.57, 0.58, 0.59, 0.6, 0.65, 0.73]),
    ("drawn", DRAWN, "Xdown_q", [0.42, 0.5, 0.6, 0.8, 1.0]),
]

MISMATCH = [
    ("first choice", FIRST_CHOICE),
    ("drawn", DRAWN),
    ("drawn, up_q_b 0.6", drawn(Xup_q_b={"w": 0.6})),
    ("drawn, up_q_b 0.65", drawn(Xup_q_b={"w": 0.65})),
    ("drawn, down_q_b 4 x 0.73", drawn(Xdown_q_b={"copies": 4})),
    ("drawn, down_q_b 4 x 0.73, up_q_b 0.6", drawn(Xdown_q_b={"copies": 4}, Xup_q_b={"w": 0.6})),
    ("drawn, down_q_b 5 x 0.5 (fault)", drawn(Xdown_q_b={"w": 0.5})),
    ("drawn, down_q_b 5 x 0.45 (fault)", drawn(Xdown_q_b={"w": 0.45})),
    ("drawn, down_q_b 5 x 0.42 (fault)", drawn(Xdown_q_b={"w": 0.42})),
]

FAULTS = [("drawn", DRAWN, "Xdown_q_b", 0.42), ("drawn", DRAWN, "Xdown_q_b", 0.5),
          ("first choice", FIRST_CHOICE, "Xdown_q_b", 1.0)]

LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.40, 0.45]
LENGTH_CORNERS = [("ss_100", None), ("ff_100", None), ("sf_lo", -40), ("fs_lo", -40)]


def capacity(sizes):
    misses = []
    in_p = sizes["Xin_p"]
    if in_p.w / in_p.nf > 0.48:
        misses.append("Xin_p finger over 0.48 um")
    if in_p.nf > 1 or in_p.copies > 1:
        misses.append("Xin_p in 2 fingers, not shown to fit the island")
    for name in ("Xup_q_b", "Xup_q", "Xout_p"):
        if sizes[name].w / sizes[name].nf > 1.03:
            misses.append(f"{name} finger over 1.03 um")
    pull_down = sizes["Xdown_q_b"]
    if pull_down.copies == 1 and pull_down.nf == 1:
        if pull_down.w > 2.0:
            misses.append("Xdown_q_b over 2.0 um")
    elif pull_down.w / pull_down.nf > 0.73:
        misses.append(f"Xdown_q_b upper-row fingers of {pull_down.w / pull_down.nf:g} um, over 0.73 um")
    if sizes["Xdown_q"].nf > 1 or sizes["Xdown_q"].copies > 1 or sizes["Xdown_q"].w > 2.0:
        misses.append("Xdown_q over one finger of 2.0 um")
    if sizes["Xin_n"].w > 0.59:
        misses.append("Xin_n over 0.59 um")
    if sizes["Xout_n"].w / sizes["Xout_n"].nf > 0.655:
        misses.append("Xout_n finger over 0.655 um")
    for name in ("Xin_n", "Xout_n"):
        if sizes[name].model.endswith("_lvt"):
            misses.append(f"{name} lvt outside the lower row")
    for name in OFF_IN_SLEEP:
        model = sizes[name].model
        if model.startswith("pfet") and not model.endswith("_hvt"):
            misses.append(f"{name} is off in sleep and not hvt")
        if model.endswith("_lvt"):
            misses.append(f"{name} is off in sleep and lvt")
    for name, device in sizes.items():
        if device.model == "pfet_01v8_lvt" and device.l < 0.35:
            misses.append(f"{name} pfet_01v8_lvt under L 0.35 um")
        if device.model == "nfet_01v8_lvt" and device.w / device.nf < 0.42:
            misses.append(f"{name} nfet_01v8_lvt under W 0.42 um")
    return "; ".join(misses) or "yes"


def subcircuit(sizes, with_diffusion=False):
    return write_subcircuit(".subckt tu_lsup_1 A X VPWR VGND VPB VNB VDDL", NETS, sizes, with_diffusion)


def schematic_sizes():
    found = {}
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        values = dict(field.upper().split("=", 1) for field in fields[6:])
        device = Device(fields[5].removeprefix("sky130_fd_pr__"), float(values["W"]), float(values["L"]),
                        int(values.get("NF", 1)))
        name = re.sub(r"\d+$", "", fields[0])
        if name in found:
            if found[name]._replace(copies=1) != device:
                return None
            found[name] = found[name]._replace(copies=found[name].copies + 1)
        else:
            found[name] = device
    return found


FIGURES = {
    "lsup_1_flip": ("t_rise_ns", "t_fall_ns", "t_max_ns"),
    "lsup_1_delay": ("t_rise_ps", "t_fall_ps", "t_max_ps"),
    "lsup_1_sleep": ("x_v", "i_vpwr_pa", "i_vddl_pa", "i_max_pa"),
}


def parse(bench, output, path, entry):
    figures, missed, said_no_flip = bench_figures(output, path)

    wanted = FIGURES[bench]
    present = [key for key in wanted if key in figures]
    if said_no_flip and bench != "lsup_1_sleep":
        if present:
            raise SystemExit(f"{path}: {', '.join(present)} printed although X did not flip")
        if not missed:
            raise SystemExit(f"{path}: no flip reported without a failed measure")
        return {"flip": False, "missed": missed}
    require_figures(path, figures, missed, wanted)
    if bench == "lsup_1_sleep" and abs(figures["x_v"]) > 0.1 * entry["vdd"]:
        raise SystemExit(f"{path}: X is at {figures['x_v']:.3f} V with A parked at 0")
    return {"flip": True, **figures}


def candidates_table(sweep, rows):
    flip = sweep.specs["lsup_1_flip"]
    delay = sweep.specs["lsup_1_delay"]
    sleep = sweep.specs["lsup_1_sleep"]
    delay_corner, sleep_corner = delay["corners"][0], sleep["corners"][0]
    keys = [(skew_keys(sweep, "lsup_1_flip", sizes), sweep.key("lsup_1_delay", delay_corner, None, sizes),
             sweep.key("lsup_1_sleep", sleep_corner, None, sizes), capacity(sizes)) for _, sizes in rows]
    sweep.run_all()

    head = skew_head(flip["at"]["temp"]) + [f"fs_lo {min(flip['at']['temp'])} °C, A rise (ns)"]
    lines = ["| candidate | within capacity | " + " | ".join(head) +
             f" | {delay_corner} rise (ps) | {delay_corner} fall (ps) | {delay_corner} delay (ps) "
             f"| {sleep_corner} sleep (pA) | meets all three rows |",
             "|---" * (len(head) + 7) + "|"]
    for (label, _), (flips, delay_key, sleep_key, fits) in zip(rows, keys):
        flip_results = [sweep.results[key] for key in flips]
        fight = fight_text(flip_results, flip["at"]["temp"], flip["max"])
        delay_result = sweep.results[delay_key]
        sleep_result = sweep.results[sleep_key]
        if delay_result["flip"]:
            delay_cells = [f"{delay_result[k]:.1f}" for k in ("t_rise_ps", "t_fall_ps", "t_max_ps")]
            delay_met = delay_result["t_max_ps"] <= delay["max"]
        else:
            delay_cells = ["no flip"] * 3
            delay_met = False
        met = all(flip_met(r, flip["max"]) for r in flip_results) and delay_met and \
            sleep_result["i_max_pa"] <= sleep["max"]
        lines.append("| " + " | ".join([label, fits] + [flip_text(r, flip["max"]) for r in flip_results] +
                                       [fight] + delay_cells + [f"{sleep_result['i_max_pa']:.1f}",
                                                      "yes" if met else "no"]) + " |")
    return "\n".join(lines)


def pull_down_table(sweep, base, name, widths):
    flip = sweep.specs["lsup_1_flip"]
    rows = [(width, skew_keys(sweep, "lsup_1_flip", {**base, name: base[name]._replace(w=width)}))
            for width in widths]
    sweep.run_all()

    device = base[name]
    unit = f"W of each of {device.copies} fingers (um)" if device.copies > 1 else "W (um)"
    head = skew_head(flip["at"]["temp"])
    lines = [f"| {name} {unit} | " + " | ".join(head) + " |", "|---" * (len(head) + 1) + "|"]
    for width, keys in rows:
        lines.append(f"| {width:g} | " + " | ".join(flip_text(sweep.results[k], flip["max"]) for k in keys) + " |")
    return "\n".join(lines)


def every_corner_flip(sweep, sizes):
    temps = sweep.specs["lsup_1_flip"]["at"]["temp"]
    keys = {corner: [sweep.key("lsup_1_flip", corner, temp, sizes) for temp in temps] for corner in sweep.corners}
    return temps, keys


def fault_table(sweep, base, name, width):
    sizes = {**base, name: base[name]._replace(w=width)}
    flip = sweep.specs["lsup_1_flip"]
    temps, keys = every_corner_flip(sweep, sizes)
    sweep.run_all()
    lines = ["| corner | VPWR (V) | VDDL (V) | " + " | ".join(f"{t} °C (ns)" for t in temps) + " |",
             "|---" * (len(temps) + 3) + "|"]
    for corner, entry in sweep.corners.items():
        lines.append(f"| {corner} | {entry['vdd']:.2f} | {entry['params']['vddl']:.2f} | " +
                     " | ".join(flip_text(sweep.results[k], flip["max"]) for k in keys[corner]) + " |")
    return "\n".join(lines)


def corners_table(sweep, sizes):
    flip = sweep.specs["lsup_1_flip"]
    temps, flip_keys = every_corner_flip(sweep, sizes)
    delay_keys = {corner: sweep.key("lsup_1_delay", corner, None, sizes) for corner in sweep.corners}
    sleep_keys = {corner: sweep.key("lsup_1_sleep", corner, None, sizes) for corner in sweep.corners}
    sweep.run_all()

    lines = corners_head(temps, ["delay, rise / fall (ps)", "sleep, VPWR and VPB / VDDL (pA)", "sleep (pA)"])
    for corner, entry in sweep.corners.items():
        flips = [both_edges_text(sweep.results[key], flip["max"]) for key in flip_keys[corner]]
        delay = sweep.results[delay_keys[corner]]
        sleep = sweep.results[sleep_keys[corner]]
        delay_cell = f"{delay['t_rise_ps']:.1f} / {delay['t_fall_ps']:.1f}" if delay["flip"] else "no flip"
        lines.append(corners_row(corner, entry, flips, [delay_cell, f"{sleep['i_vpwr_pa']:.1f} / "
                                                        f"{sleep['i_vddl_pa']:.1f}", f"{sleep['i_max_pa']:.1f}"]))
    return "\n".join(lines)


def levels(name, corner):
    gate = corner["params"]["vddl"] if name in VDDL_GATE else corner["vdd"]
    drain = corner["params"]["vddl"] if name in VDDL_DRAIN else corner["vdd"]
    return gate, drain


def binned(device, length):
    return not (device.model == "pfet_01v8_lvt" and length < 0.35)


# each device of the cell alone, its gate and drain at the levels they reach in the cell
def lengths_table(sweep, sizes):
    points = []
    for corner, temp in LENGTH_CORNERS:
        entry = sweep.corners[corner]
        temp = entry["temp"] if temp is None else temp
        text = [f"* drain current against L at {corner} {temp} °C", f".lib {LIB} {entry['process']}", f".temp {temp}"]
        tags = []
        for name, device in sizes.items():
            gate, drain = levels(name, entry)
            for index, length in enumerate(LENGTHS):
                if not binned(device, length):
                    continue
                tag = f"{name.lower()}_{index}"
                text += bias_lines(tag, device, length, gate, drain)
                tags.append(tag)
        text += [".control", "op"] + [f"let i_{tag}_ua = abs(i(vs_{tag})) * 1e6" for tag in tags]
        text += [f"print i_{tag}_ua" for tag in tags] + [".endc", ".end"]
        deck = sweep.plain(f"lengths_{corner}_{str(temp).replace('-', 'm')}", "\n".join(text) + "\n")
        points.append((corner, entry, temp, deck))
    sweep.run_all()

    lines = ["| device | model | W (um) | corner | Vgs, Vds (V) | " +
             " | ".join(f"L {length:g}" for length in LENGTHS) + " | used L | falls from the used L to the next |",
             "|---" * (len(LENGTHS) + 7) + "|"]
    for corner, entry, temp, deck in points:
        where = f"{corner} {temp} °C"
        values = sweep.results[deck]
        for name, device in sizes.items():
            gate, drain = levels(name, entry)
            currents = length_currents(values, name, device, LENGTHS, binned, where, suffix="_ua")
            used = LENGTHS.index(device.l)
            start = next(i for i, value in enumerate(currents) if value is not None)
            run = currents[start:used + 2]
            falls = all(a > b for a, b in zip(run, run[1:]))
            cells = ["no model" if value is None else f"{value:.1f}" for value in currents]
            lines.append(f"| {name} | {device.model} | {device.w:g} | {where} | {gate:.2f}, {drain:.2f} | " +
                         " | ".join(cells) + f" | {device.l:g} | {'yes' if falls else 'no'} |")
    return "\n".join(lines)


def schematic_note():
    if schematic_sizes() != DRAWN:
        return f"note: {SCHEMATIC.relative_to(ROOT)} no longer holds the sizes of the row 'drawn'"
    return None


TABLES = {
    "candidates": [("Candidates", partial(candidates_table, rows=CANDIDATES))],
    "pulldown": [(f"{name} of the {label}", partial(pull_down_table, base=base, name=name, widths=widths))
                 for label, base, name, widths in PULL_DOWNS],
    "fault": [(f"Fault copy of the {label}, {name} at {width:g} um",
               partial(fault_table, base=base, name=name, width=width)) for label, base, name, width in FAULTS],
    "mismatch": [("Mismatch samples", partial(mismatch_table, rows=MISMATCH, bench="lsup_1_flip"))],
    "corners": [("The drawn sizes at every corner", partial(corners_table, sizes=DRAWN))],
    "lengths": [("Drain current against channel length, drawn sizes", partial(lengths_table, sizes=DRAWN))],
}

if __name__ == "__main__":
    sys.exit(main(TABLES, subcircuit, parse, schematic_note, out="/tmp/tumo_lsup_1_sizing", jobs=3))
