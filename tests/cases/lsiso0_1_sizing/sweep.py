import pathlib
import re
import sys
from functools import partial

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "tests/cases"))

from sweep_support import (LIB, SKEWS, Device, bench_figures, bias_lines, both_edges_text, corners_head,  # noqa: E402
                           corners_row, fight_text, flip_met, flip_text, length_currents, main, mismatch_table,
                           require_figures, skew_head, skew_keys, write_subcircuit)

SCHEMATIC = ROOT / "cells/tu_lsiso0_1.spice"

DELAY_MISSED = "X did not follow A and ISO on every edge"
FLOAT_SHORT = "the sweep of A ended below 1.32 V"

# in the order of cells/tu_lsiso0_1.spice, so that a mismatch sample draws as signoff's does
NETS = {
    "Xin_p": "a_b A VDDL VDDL",
    "Xin_n": "a_b A VGND VNB",
    "Xiso_p": "iso_b ISO VPWR VPB",
    "Xiso_n": "iso_b ISO VGND VNB",
    "Xdown_q": "q a_b VGND VNB",
    "Xclamp_q": "q ISO VGND VNB",
    "Xcut": "q_b iso_b mid VNB",
    "Xdown_q_b": "mid A VGND VNB",
    "Xup_q": "q q_b VPWR VPB",
    "Xup_q_b": "q_b q VPWR VPB",
    "Xout_p": "X q_b VPWR VPB",
    "Xout_n": "X q_b VGND VNB",
}

DRAWN = {
    "Xin_p": Device("pfet_01v8_lvt", 0.48, 0.35),
    "Xin_n": Device("nfet_01v8", 0.42, 0.15),
    "Xiso_p": Device("pfet_01v8_hvt", 0.42, 0.15),
    "Xiso_n": Device("nfet_01v8", 0.42, 0.15),
    "Xdown_q": Device("nfet_01v8_lvt", 1.3, 0.15),
    "Xclamp_q": Device("nfet_01v8", 0.42, 0.15),
    "Xcut": Device("nfet_01v8_lvt", 1.565, 0.25),
    "Xdown_q_b": Device("nfet_01v8_lvt", 1.565, 0.15),
    "Xup_q": Device("pfet_01v8_hvt", 0.42, 0.18),
    "Xup_q_b": Device("pfet_01v8", 0.6, 0.15),
    "Xout_p": Device("pfet_01v8_hvt", 0.9, 0.18),
    "Xout_n": Device("nfet_01v8", 0.655, 0.15),
}


def drawn(**changes):
    return {**DRAWN, **{name: DRAWN[name]._replace(**fields) for name, fields in changes.items()}}


SVT = "nfet_01v8"


def pair(w):
    return {"Xcut": {"w": w}, "Xdown_q_b": {"w": w}}


# the sizes first chosen on the schematic, before the layout showed that a
# standard-threshold Xcut can't stand beside the lvt Xdown_q_b
FIRST_SIZING = drawn(Xdown_q={"w": 1.0}, Xcut={"model": SVT, "w": 1.2, "l": 0.18}, Xdown_q_b={"w": 1.66},
                     Xup_q={"l": 0.15}, Xup_q_b={"w": 0.55}, Xout_p={"w": 1.0})

FLAVOURS = [
    ("drawn", DRAWN),
    ("down_q svt 1.3", drawn(Xdown_q={"model": SVT})),
    ("down_q svt 1.6", drawn(Xdown_q={"model": SVT, "w": 1.6})),
    ("down_q svt 2.0", drawn(Xdown_q={"model": SVT, "w": 2.0})),
    ("cut svt", drawn(Xcut={"model": SVT})),
    ("cut svt L 0.15", drawn(Xcut={"model": SVT, "l": 0.15})),
    ("down_q svt 2.0, cut svt", drawn(Xdown_q={"model": SVT, "w": 2.0}, Xcut={"model": SVT})),
]

# one change at a time from the drawn sizes, then the earlier sizings
CANDIDATES = FLAVOURS + [
    ("down_q 1.0", drawn(Xdown_q={"w": 1.0})),
    ("down_q_b and cut 1.2", drawn(**pair(1.2))),
    ("down_q_b and cut 1.4", drawn(**pair(1.4))),
    ("cut L 0.15", drawn(Xcut={"l": 0.15})),
    ("cut L 0.35", drawn(Xcut={"l": 0.35})),
    ("cut L 0.5", drawn(Xcut={"l": 0.5})),
    ("up_q L 0.15", drawn(Xup_q={"l": 0.15})),
    ("up_q L 0.25", drawn(Xup_q={"l": 0.25})),
    ("up_q_b 0.5", drawn(Xup_q_b={"w": 0.5})),
    ("up_q_b 0.55", drawn(Xup_q_b={"w": 0.55})),
    ("up_q_b 0.65", drawn(Xup_q_b={"w": 0.65})),
    ("out_p 0.7", drawn(Xout_p={"w": 0.7})),
    ("out_p 1.0", drawn(Xout_p={"w": 1.0})),
    ("out_p L 0.15", drawn(Xout_p={"l": 0.15})),
    ("out_p L 0.25", drawn(Xout_p={"l": 0.25})),
    ("down_q 1.0, up_q L 0.15, up_q_b 0.55, out_p 1.0",
     drawn(Xdown_q={"w": 1.0}, Xup_q={"l": 0.15}, Xup_q_b={"w": 0.55}, Xout_p={"w": 1.0})),
    ("first sizing", FIRST_SIZING),
]

MISMATCH = [
    ("drawn", DRAWN),
    ("down_q_b and cut 1.4", drawn(**pair(1.4))),
    ("down_q 1.0", drawn(Xdown_q={"w": 1.0})),
    ("down_q svt 2.0, cut svt", drawn(Xdown_q={"model": SVT, "w": 2.0}, Xcut={"model": SVT})),
]

LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.40, 0.45, 0.50]


# ngspice stops on a BSIM4 parameter error for pfet_01v8_hvt at L = 0.5 um
def binned(device, length):
    if device.model == "pfet_01v8_lvt":
        return length >= 0.35
    if device.model == "pfet_01v8_hvt":
        return length < 0.5
    return True


WIDTHS = {"Xup_q": 0.6, "Xup_q_b": 0.6, "Xout_p": 1.0, "Xout_n": 0.655, "Xin_n": 0.42, "Xclamp_q": 0.42,
          "Xiso_n": 0.42, "Xiso_p": 1.0}

# devices that the switch-level evaluation of the sleep state finds off in every case
OFF_IN_SLEEP = ("Xin_p", "Xiso_p", "Xdown_q", "Xcut", "Xup_q", "Xout_p")


def capacity(sizes):
    misses = []
    cut, down = sizes["Xcut"], sizes["Xdown_q_b"]
    if down.model != "nfet_01v8_lvt":
        misses.append("Xdown_q_b not lvt")
    if cut.model != "nfet_01v8_lvt":
        misses.append("Xcut standard-threshold beside the lvt Xdown_q_b (lvtn.3b)")
    if cut.w != down.w:
        misses.append("Xcut and Xdown_q_b unequal")
    if max(cut.w, down.w) > 1.565:
        misses.append("Xcut or Xdown_q_b over 1.565 um")
    if cut.l < 0.25:
        misses.append("Xcut L under 0.25 um")
    if sizes["Xdown_q"].model != "nfet_01v8_lvt":
        misses.append("Xdown_q not lvt")
    if sizes["Xdown_q"].w > 1.3:
        misses.append("Xdown_q over 1.3 um")
    for name, limit in WIDTHS.items():
        if sizes[name].w > limit:
            misses.append(f"{name} over {limit:g} um")
    in_p = sizes["Xin_p"]
    if in_p.model != "pfet_01v8_lvt" or in_p.w > 0.48 or in_p.l < 0.35:
        misses.append("Xin_p not pfet_01v8_lvt of at most 0.48 um at L of at least 0.35 um")
    return "; ".join(misses) or "yes"


# the threshold-flavour method's table, for the sleep state ISO = 1, VDDL at 0 V and A at any level
def flavour_departures(sizes):
    lvt = [name for name in OFF_IN_SLEEP if sizes[name].model.endswith("_lvt")]
    departures = [f"{', '.join(lvt[:-1])} and {lvt[-1]} lvt" if len(lvt) > 1 else f"{lvt[0]} lvt"] if lvt else []
    departures += [f"{name} not hvt" for name in OFF_IN_SLEEP
                   if sizes[name].model.startswith("pfet") and sizes[name].model.endswith("01v8")]
    return "; ".join(departures) or "yes"


def subcircuit(sizes, with_diffusion=False):
    return write_subcircuit(".subckt tu_lsiso0_1 A ISO X VPWR VGND VPB VNB VDDL", NETS, sizes, with_diffusion)


def schematic_text():
    return SCHEMATIC.read_text().strip() if SCHEMATIC.exists() else None


FIGURES = {
    "lsiso0_1_flip": ("t_rise_ns", "t_fall_ns", "t_max_ns"),
    "lsiso0_1_delay": ("t_a_rise_ps", "t_a_fall_ps", "t_iso_rise_ps", "t_iso_fall_ps", "t_max_ps"),
    "lsiso0_1_sleep": ("x_low_v", "x_high_v", "i_low_pa", "i_high_pa", "i_max_pa"),
    "lsiso0_1_float": ("a_last_v", "a_points", "x_max_v", "i_low_pa", "i_high_pa", "i_max_pa"),
}


# a measure's own line, such as "t_iso_fall = 1.58e-10 targ= ... trig= ..."
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s+targ=", re.M)


def parse(bench, output, path, entry):
    figures, missed, said_no_flip = bench_figures(output, path)
    lines = {line.strip() for line in output.splitlines()}
    if bench == "lsiso0_1_delay":
        said_no_flip = DELAY_MISSED in lines
    if bench == "lsiso0_1_float" and FLOAT_SHORT in lines:
        raise SystemExit(f"{path}: {FLOAT_SHORT}")

    wanted = FIGURES[bench]
    present = [key for key in wanted if key in figures]
    if said_no_flip and bench in ("lsiso0_1_flip", "lsiso0_1_delay"):
        if present:
            raise SystemExit(f"{path}: {', '.join(present)} printed although X did not follow")
        measured = {f"{key}_meas": float(value) for key, value in MEASURE.findall(output)}
        return {"flip": False, "missed": missed or ["late"], **figures, **measured}
    require_figures(path, figures, missed, wanted)
    for key in ("x_low_v", "x_high_v", "x_max_v"):
        if key in figures and abs(figures[key]) > 0.1 * entry["vdd"]:
            raise SystemExit(f"{path}: {key} is {figures[key]:.3f} V with ISO asserted")
    return {"flip": True, **figures}


DELAY_EDGES = [("t_a_rise_ps", "A rise"), ("t_a_fall_ps", "A fall"), ("t_iso_rise_ps", "ISO rise"),
               ("t_iso_fall_ps", "ISO fall")]


def slowest_edge(result):
    return max(DELAY_EDGES, key=lambda edge: result[edge[0]])[1]


def reference_keys(sweep, sizes):
    delay = sweep.specs["lsiso0_1_delay"]
    floating = sweep.specs["lsiso0_1_float"]
    return sweep.key("lsiso0_1_delay", delay["corners"][0], None, sizes), \
        sweep.key("lsiso0_1_float", floating["corners"][0], None, sizes)


def row_keys(sweep, sizes):
    temps = sweep.specs["lsiso0_1_flip"]["at"]["temp"]
    delay_key, float_key = reference_keys(sweep, sizes)
    return {"flips": skew_keys(sweep, "lsiso0_1_flip", sizes),
            "delay": delay_key,
            "release": sweep.key("lsiso0_1_delay", "fs_lo", min(temps), sizes),
            "sleep": sweep.key("lsiso0_1_sleep", sweep.specs["lsiso0_1_sleep"]["corners"][0], None, sizes),
            "float": float_key}


def meets_every_row(sweep, results, fits):
    flip = sweep.specs["lsiso0_1_flip"]
    delay = results["delay"]
    return all(flip_met(r, flip["max"]) for r in results["flips"]) and delay["flip"] and \
        delay["t_max_ps"] <= sweep.specs["lsiso0_1_delay"]["max"] and \
        results["sleep"]["i_max_pa"] <= sweep.specs["lsiso0_1_sleep"]["max"] and \
        results["float"]["i_max_pa"] <= sweep.specs["lsiso0_1_float"]["max"] and fits == "yes"


# The ISO-fall edge at fs_lo is the release fight of Xdown_q_b and Xcut against
# Xup_q_b. No row times it there, so the delay bench's own measure is read even
# past the bench's 4 ns window.
def release_text(result):
    if result["flip"]:
        return f"{result['t_iso_fall_ps'] / 1000:.3f}"
    if "t_iso_fall" in result["missed"]:
        return "no flip"
    if "t_iso_fall_meas" not in result:
        raise SystemExit("the ISO-fall measure at fs_lo neither failed nor printed a time")
    return f"{result['t_iso_fall_meas'] * 1e9:.3f}, past the window"


def change(value):
    text = f"{value:+.1f}"
    return "0.0" if text in ("+0.0", "-0.0") else text


def delay_change(result, reference):
    if not (result["flip"] and reference["flip"]):
        return "missed"
    return change(result["t_max_ps"] - reference["t_max_ps"])


def candidates_table(sweep, rows):
    flip = sweep.specs["lsiso0_1_flip"]
    temps = flip["at"]["temp"]
    delay_corner = sweep.specs["lsiso0_1_delay"]["corners"][0]
    sleep_corner = sweep.specs["lsiso0_1_sleep"]["corners"][0]
    reference = reference_keys(sweep, DRAWN)
    keys = [row_keys(sweep, sizes) for _, sizes in rows]
    sweep.run_all()

    head = skew_head(temps)
    head += [f"fs_lo {min(temps)} °C, A rise (ns)", f"fs_lo {min(temps)} °C, ISO fall (ns)"]
    head += [f"{delay_corner} {label} (ps)" for _, label in DELAY_EDGES]
    head += [f"{delay_corner} delay (ps)", "change from drawn (ps)", f"{sleep_corner} sleep (pA)",
             f"{sleep_corner} float (pA)"]
    lines = ["| candidate | within capacity | flavours as the method | " + " | ".join(head) + " | meets every row |",
             "|---" * (len(head) + 4) + "|"]
    drawn_delay = sweep.results[reference[0]]
    for (label, sizes), key in zip(rows, keys):
        results = {name: ([sweep.results[k] for k in value] if name == "flips" else sweep.results[value])
                   for name, value in key.items()}
        fits = capacity(sizes)
        fight = fight_text(results["flips"], temps, flip["max"])
        delay = results["delay"]
        if delay["flip"]:
            delay_cells = [f"{delay[name]:.1f}" for name, _ in DELAY_EDGES]
            delay_cells.append(f"{delay['t_max_ps']:.1f} {slowest_edge(delay)}")
        else:
            delay_cells = ["missed"] * 5
        delay_cells.append(delay_change(delay, drawn_delay))
        cells = [label, fits, flavour_departures(sizes)] + [flip_text(r, flip["max"]) for r in results["flips"]]
        cells += [fight, release_text(results["release"])] + delay_cells
        cells += [f"{results['sleep']['i_max_pa']:.1f}", f"{results['float']['i_max_pa']:.1f}",
                  "yes" if meets_every_row(sweep, results, fits) else "no"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def flavours_table(sweep, rows):
    flip = sweep.specs["lsiso0_1_flip"]
    temps = flip["at"]["temp"]
    places = [f"{corner} {temp} °C" for corner in SKEWS for temp in temps]
    reference = reference_keys(sweep, DRAWN)
    keys = [row_keys(sweep, sizes) for _, sizes in rows]
    sweep.run_all()

    drawn_delay, drawn_float = (sweep.results[key] for key in reference)
    lines = ["| candidate | Xdown_q | Xcut | slowest flip (ns) | ss_100 delay (ps) | change (ps) | ff_100 float (pA) "
             "| change (pA) | meets every row |", "|---" * 9 + "|"]
    for (label, sizes), key in zip(rows, keys):
        results = {name: ([sweep.results[k] for k in value] if name == "flips" else sweep.results[value])
                   for name, value in key.items()}
        flips = results["flips"]
        missed = [place for place, r in zip(places, flips) if not r["flip"]]
        if missed:
            slowest = f"no flip at {', '.join(missed)}"
        else:
            index = max(range(len(flips)), key=lambda i: flips[i]["t_max_ns"])
            slowest = f"{flip_text(flips[index], flip['max'])}, {places[index]}"
        delay = results["delay"]
        delay_cell = f"{delay['t_max_ps']:.1f} {slowest_edge(delay)}" if delay["flip"] else "missed"
        current = results["float"]["i_max_pa"]
        devices = [f"{sizes[name].model} {sizes[name].w:g}/{sizes[name].l:g}" for name in ("Xdown_q", "Xcut")]
        cells = [label] + devices + [slowest, delay_cell, delay_change(delay, drawn_delay), f"{current:.1f}",
                                     change(current - drawn_float["i_max_pa"]),
                                     "yes" if meets_every_row(sweep, results, capacity(sizes)) else "no"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def corners_table(sweep, sizes):
    flip = sweep.specs["lsiso0_1_flip"]
    temps = flip["at"]["temp"]
    keys = {corner: ([sweep.key("lsiso0_1_flip", corner, temp, sizes) for temp in temps],
                     sweep.key("lsiso0_1_delay", corner, None, sizes),
                     sweep.key("lsiso0_1_sleep", corner, None, sizes),
                     sweep.key("lsiso0_1_float", corner, None, sizes)) for corner in sweep.corners}
    sweep.run_all()

    lines = corners_head(temps, ["delay, A rise / A fall / ISO rise / ISO fall (ps)", "sleep (pA)", "float (pA)"])
    for corner, entry in sweep.corners.items():
        flip_keys, delay_key, sleep_key, float_key = keys[corner]
        flips = [both_edges_text(sweep.results[key], flip["max"]) for key in flip_keys]
        delay = sweep.results[delay_key]
        delay_cell = " / ".join(f"{delay[key]:.1f}" for key, _ in DELAY_EDGES) if delay["flip"] else "missed"
        lines.append(corners_row(corner, entry, flips, [delay_cell, f"{sweep.results[sleep_key]['i_max_pa']:.1f}",
                                                        f"{sweep.results[float_key]['i_max_pa']:.1f}"]))
    return "\n".join(lines)


# The on-current is read at the corners of the flip, delay and leakage rows,
# the off-current at the leakage rows' corner, where the length holds it down.
ON_CORNERS = [("ss_100", None), ("ff_100", None), ("sf_lo", -40), ("sf_lo", 100), ("fs_lo", -40), ("fs_lo", 100)]
OFF_CORNER = "ff_100"
VDDL_SIDE = {"Xin_p", "Xin_n"}


def levels(name, entry, state):
    supply = entry["params"]["vddl"] if name in VDDL_SIDE else entry["vdd"]
    return (supply if state == "on" else 0.0), supply


def lengths_table(sweep, sizes):
    longer = {name: device for name, device in sizes.items() if device.l > 0.15}
    points = []
    for corner, temp, state in [(corner, temp, "on") for corner, temp in ON_CORNERS] + [(OFF_CORNER, None, "off")]:
        entry = sweep.corners[corner]
        temp = entry["temp"] if temp is None else temp
        # the VDDL inverter has no supply in sleep, so only its on-current is read
        devices = {name: device for name, device in longer.items() if state == "on" or name not in VDDL_SIDE}
        text = [f"* {state}-current against L at {corner} {temp} °C", f".lib {LIB} {entry['process']}",
                f".temp {temp}", ".option gmin=1e-18"]
        for name, device in devices.items():
            gate, drain = levels(name, entry, state)
            for index, length in enumerate(LENGTHS):
                if binned(device, length):
                    text += bias_lines(f"{name.lower()}_{index}", device, length, gate, drain)
        scale = 1e6 if state == "on" else 1e12
        tags = [f"{name.lower()}_{index}" for name, device in devices.items()
                for index, length in enumerate(LENGTHS) if binned(device, length)]
        text += [".control", "op"] + [f"let i_{tag} = abs(i(vs_{tag})) * {scale:g}" for tag in tags]
        text += [f"print i_{tag}" for tag in tags] + [".endc", ".end"]
        deck = sweep.plain(f"lengths_{state}_{corner}_{str(temp).replace('-', 'm')}", "\n".join(text) + "\n")
        points.append((corner, entry, temp, state, devices, deck))
    sweep.run_all()

    lines = ["| device | model | W (um) | corner | state, gate and drain drive (V) | " +
             " | ".join(f"L {length:g}" for length in LENGTHS) +
             " | used L | falls from the shortest L to the next above the used | first rise |",
             "|---" * (len(LENGTHS) + 8) + "|"]
    for corner, entry, temp, state, devices, deck in points:
        where = f"{corner} {temp} °C"
        unit = "uA" if state == "on" else "pA"
        values = sweep.results[deck]
        for name, device in devices.items():
            gate, drain = levels(name, entry, state)
            currents = length_currents(values, name, device, LENGTHS, binned, where)
            used = LENGTHS.index(device.l)
            present = [(length, value) for length, value in zip(LENGTHS, currents) if value is not None]
            run = [value for length, value in present if length <= LENGTHS[min(used + 1, len(LENGTHS) - 1)]]
            falls = all(a > b for a, b in zip(run, run[1:]))
            rises = [later for (_, a), (later, b) in zip(present, present[1:]) if b >= a]
            cells = ["not run" if value is None else f"{value:.1f}" for value in currents]
            lines.append(f"| {name} | {device.model} | {device.w:g} | {where} | {state} in {unit}, {gate:.2f} and "
                         f"{drain:.2f} | " + " | ".join(cells) + f" | {device.l:g} | {'yes' if falls else 'no'} | "
                         f"{f'L {rises[0]:g}' if rises else 'none'} |")
    return "\n".join(lines)


def schematic_note():
    if schematic_text() != subcircuit(DRAWN):
        return f"note: {SCHEMATIC.relative_to(ROOT)} does not hold the sizes of the row 'drawn'"
    return None


TABLES = {
    "candidates": [("Candidates", partial(candidates_table, rows=CANDIDATES))],
    "flavours": [("Threshold flavours", partial(flavours_table, rows=FLAVOURS))],
    "mismatch": [("Mismatch samples", partial(mismatch_table, rows=MISMATCH, bench="lsiso0_1_flip",
                                              name_samples=True))],
    "corners": [("The drawn sizes at every corner", partial(corners_table, sizes=DRAWN))],
    "lengths": [("Drain current against channel length, drawn sizes", partial(lengths_table, sizes=DRAWN))],
}

if __name__ == "__main__":
    sys.exit(main(TABLES, subcircuit, parse, schematic_note, out="/tmp/tumo_lsiso0_1_sizing", jobs=3))
