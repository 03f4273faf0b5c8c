import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[3]
SCHEMATIC = ROOT / "cells/tu_iso0_1.spice"
LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
    "libs.tech/combined/sky130.lib.spice"


def sizes():
    found = {}
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        values = dict(field.upper().split("=", 1) for field in fields[6:])
        found[fields[0]] = (fields[5], float(values["W"]), float(values["L"]))
    expected = {"Xpass_p", "Xpass_n", "Xnand_a_p", "Xnand_pass_p", "Xnand_pass_n", "Xnand_a_n",
                "Xout_p", "Xout_n"}
    if set(found) != expected:
        raise SystemExit(f"{SCHEMATIC}: devices {sorted(found)} are not those of the NAND2 and inverter")
    return found


def device(name, nets, size):
    model, w, l = size
    return f"{name} {nets} {model} L={l} W={w} nf=1 m=1"


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise SystemExit(f"ngspice failed on {deck}, see {folder / (name + '.log')}")
    return dict((key, float(value)) for key, value in
                re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M))


def columns(path):
    rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise SystemExit(f"{path} is empty")
    return rows


def crossing(times, values, level, rising, after):
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        low, high = values[i - 1], values[i]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[i - 1] + (level - low) * (times[i] - times[i - 1]) / (high - low)
    raise SystemExit(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after} s")


# ISO edges alone at ss_100, crossings read from the written waveform
def delay(folder):
    vdd = 1.60
    text = f"""* single ISO edges, A held at VPWR
.lib {LIB} ss
.temp 100
.include {SCHEMATIC}
xdut vpwr iso x vpwr 0 vpwr 0 tu_iso0_1
vpwr vpwr 0 {vdd}
viso iso 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 4n 0 4.05n {vdd})
cload x 0 10f
.control
tran 0.5p 7n 0 0.5p
wrdata delay.txt v(iso) v(x)
.endc
.end
"""
    ngspice(folder, "delay", text)
    rows = columns(folder / "delay.txt")
    times = [row[0] for row in rows]
    iso = [row[1] for row in rows]
    x = [row[3] for row in rows]
    half = vdd / 2
    iso_fall = crossing(times, iso, half, False, 0.5e-9)
    x_rise = crossing(times, x, half, True, 0.5e-9)
    iso_rise = crossing(times, iso, half, True, 3.5e-9)
    x_fall = crossing(times, x, half, False, 3.5e-9)
    return {"ISO fall to X rise (ps)": (x_rise - iso_fall) * 1e12,
            "ISO rise to X fall (ps)": (x_fall - iso_rise) * 1e12}


# the off devices alone, each biased as in the cell with ISO = 1
def sleep(folder, found):
    vdd = 1.95
    text = f"""* off devices of the sleep state
.lib {LIB} ff
.temp 100
.option gmin=1e-18
vhigh high 0 {vdd}
vpass_p s1 0 {vdd}
{device("Xpass_p", "0 high s1 s1", found["Xpass_p"])}
vout_p s2 0 {vdd}
{device("Xout_p", "0 high s2 s2", found["Xout_p"])}
vnand_high d3 0 {vdd}
{device("Xnand_pass_n", "d3 0 0 0", found["Xnand_pass_n"])}
vnand_low d4 0 {vdd}
{device("Xnand_pass_n_stacked", "d4 0 mid 0", found["Xnand_pass_n"])}
{device("Xnand_a_n", "mid 0 0 0", found["Xnand_a_n"])}
.control
op
let pass_p_pa = -i(vpass_p) * 1e12
let out_p_pa = -i(vout_p) * 1e12
let stack_a1_pa = -i(vnand_high) * 1e12
let stack_a0_pa = -i(vnand_low) * 1e12
print pass_p_pa out_p_pa stack_a1_pa stack_a0_pa
.endc
.end
"""
    parts = ngspice(folder, "sleep", text)
    return parts, {"A = 0 (pA)": parts["pass_p_pa"] + parts["out_p_pa"] + parts["stack_a0_pa"],
                   "A = VPWR (pA)": parts["pass_p_pa"] + parts["out_p_pa"] + parts["stack_a1_pa"]}


# A ramped slowly in a transient instead of the DC sweep
def floating(folder):
    vdd = 1.95
    text = f"""* A ramped from 0 to VPWR in 100 us
.lib {LIB} ff
.temp 100
.option gmin=1e-18
.include {SCHEMATIC}
xdut a iso x vpwr 0 vpb 0 tu_iso0_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
viso iso 0 {vdd}
va a 0 pwl(0 0 10u 0 110u {vdd} 120u {vdd})
.control
tran 0.2u 120u 0 0.2u
let supply = -i(vpwr) - i(vpb)
wrdata float.txt v(a) supply
.endc
.end
"""
    ngspice(folder, "float", text)
    rows = columns(folder / "float.txt")
    peak = max(rows, key=lambda row: row[3])
    return {"largest supply current (pA)": peak[3] * 1e12, "A at the largest (V)": peak[1]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="/tmp/tumo_iso0_1_check")
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    found = sizes()
    for key, value in delay(folder).items():
        print(f"delay, ss_100, {key}: {value:.1f}")
    parts, totals = sleep(folder, found)
    for key, value in parts.items():
        print(f"sleep, ff_100, {key}: {value:.1f}")
    for key, value in totals.items():
        print(f"sleep, ff_100, sum of off devices, {key}: {value:.1f}")
    for key, value in floating(folder).items():
        print(f"float, ff_100, {key}: {value:.2f}")


if __name__ == "__main__":
    sys.exit(main())
