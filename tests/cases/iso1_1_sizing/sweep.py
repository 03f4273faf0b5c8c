import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff/tumo.limits.toml"
BENCHES = ROOT / "benches"
LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
    "libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

NETS = {
    "Xnor_iso_p": "stack ISO VPWR VPB",
    "Xnor_a_p": "x_b A stack VPB",
    "Xnor_a_n": "x_b A VGND VNB",
    "Xnor_iso_n": "x_b ISO VGND VNB",
    "Xout_p": "X x_b VPWR VPB",
    "Xout_n": "X x_b VGND VNB",
}

# the series PMOS the other way round, with the device gated by A on VPWR
A_ON_VPWR = {**NETS, "Xnor_iso_p": "x_b ISO stack VPB", "Xnor_a_p": "stack A VPWR VPB"}

DRAFT = {
    "Xnor_iso_p": ("pfet_01v8_hvt", 0.42, 0.15),
    "Xnor_a_p": ("pfet_01v8", 0.42, 0.15),
    "Xnor_a_n": ("nfet_01v8", 0.42, 0.15),
    "Xnor_iso_n": ("nfet_01v8", 0.42, 0.15),
    "Xout_p": ("pfet_01v8", 0.42, 0.15),
    "Xout_n": ("nfet_01v8", 0.42, 0.15),
}


def vary(base, **changes):
    sizes = dict(base)
    for name, change in changes.items():
        model, w, l = sizes[name]
        sizes[name] = (change.get("model", model), change.get("w", w), change.get("l", l))
    return sizes


OUTPUT = {"Xout_p": {"w": 0.55}, "Xout_n": {"w": 0.50}}
FIRST_DRAWN = vary(DRAFT, **OUTPUT, Xnor_iso_p={"w": 0.84}, Xnor_a_p={"w": 0.55})
LAYOUT = vary(FIRST_DRAWN, Xnor_iso_p={"l": 0.18})

# changes from the draft, which has W = 0.42 and L = 0.15 everywhere
CANDIDATES = [
    ("draft", DRAFT),
    ("out_p 0.55", vary(DRAFT, Xout_p={"w": 0.55})),
    ("out_n 0.50", vary(DRAFT, Xout_n={"w": 0.50})),
    ("nor_a_p 0.55", vary(DRAFT, Xnor_a_p={"w": 0.55})),
    ("nor_iso_p 0.64", vary(DRAFT, Xnor_iso_p={"w": 0.64})),
    ("nor_iso_p 0.84", vary(DRAFT, Xnor_iso_p={"w": 0.84})),
    ("nor_iso_p 1.0", vary(DRAFT, Xnor_iso_p={"w": 1.0})),
    ("nor_iso_p L 0.18", vary(DRAFT, Xnor_iso_p={"l": 0.18})),
    ("nor n 0.50", vary(DRAFT, Xnor_a_n={"w": 0.50}, Xnor_iso_n={"w": 0.50})),
    ("output 0.55/0.50", vary(DRAFT, **OUTPUT)),
    ("output 0.55/0.50, nor_iso_p 0.84", vary(DRAFT, **OUTPUT, Xnor_iso_p={"w": 0.84})),
    ("output 0.55/0.50, nor_iso_p 0.84, nor_a_p 0.55 (first drawn)", FIRST_DRAWN),
    ("first drawn, A on VPWR", FIRST_DRAWN, A_ON_VPWR),
    ("first drawn, nor_iso_p L 0.18 (layout)", LAYOUT),
    ("layout, out_n 0.65", vary(LAYOUT, Xout_n={"w": 0.65})),
    ("layout, nor_iso_p svt L 0.15, for contrast", vary(FIRST_DRAWN, Xnor_iso_p={"model": "pfet_01v8"})),
]


# the xschem template for one finger
def diffusion(w):
    return f" ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def subcircuit(sizes, nets, with_diffusion):
    lines = [".subckt tu_iso1_1 A ISO X VPWR VGND VPB VNB"]
    for name, terminals in nets.items():
        model, w, l = sizes[name]
        extra = diffusion(w) if with_diffusion else ""
        lines.append(f"{name} {terminals} sky130_fd_pr__{model} L={l:g} W={w:g} nf=1 m=1{extra}")
    lines.append(".ends")
    return "\n".join(lines)


def deck(bench, corner, sizes, nets, with_diffusion):
    body = (BENCHES / f"{bench}.sp").read_text().splitlines()
    head = [body[0], f".lib {LIB} {corner['process']}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
            subcircuit(sizes, nets, with_diffusion)]
    return "\n".join(head + body[1:]) + "\n"


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"error", output, re.I):
        raise SystemExit(f"ngspice failed on {path}, see {folder / (name + '.log')}")
    figures = {}
    for key, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        if key in figures:
            raise SystemExit(f"{path}: {key} printed twice")
        figures[key] = float(value)
    return figures


WANTED = {
    "iso1_1_delay": ("t_a_rise", "t_a_fall", "t_iso_rise", "t_iso_fall", "t_max_ps"),
    "iso1_1_sleep": ("i_a0_pa", "i_a1_pa", "i_max_pa"),
    "iso1_1_float": ("i_max_pa",),
}


def evaluate(folder, corners, index, sizes, nets, with_diffusion):
    row = {}
    for bench, corner in (("iso1_1_delay", "ss_100"), ("iso1_1_sleep", "ff_100"), ("iso1_1_float", "ff_100")):
        name = f"c{index:02d}{'_diff' if with_diffusion else ''}_{bench}"
        figures = run(folder, name, deck(bench, corners[corner], sizes, nets, with_diffusion))
        missing = [key for key in WANTED[bench] if key not in figures]
        if missing:
            raise SystemExit(f"{folder / name}.log: {', '.join(missing)} not printed")
        row[bench] = figures
    delay = row["iso1_1_delay"]
    return [f"{delay[k] * 1e12:.1f}" for k in WANTED["iso1_1_delay"][:4]] + [
        f"{delay['t_max_ps']:.1f}",
        f"{row['iso1_1_sleep']['i_a0_pa']:.1f}",
        f"{row['iso1_1_sleep']['i_a1_pa']:.1f}",
        f"{row['iso1_1_float']['i_max_pa']:.1f}",
    ]


LENGTHS = [0.15, 0.18, 0.25, 0.35]


# Xnor_iso_p alone, on at ss_100 as on its timed edge and off at ff_100 as in sleep
def lengths(folder, corners):
    name, w = "Xnor_iso_p", LAYOUT["Xnor_iso_p"][1]
    model = LAYOUT["Xnor_iso_p"][0]
    lines = [f"| {name} {model}, W = {w:g} um | " + " | ".join(f"L {length:g}" for length in LENGTHS) + " |",
             "|---" * (len(LENGTHS) + 1) + "|"]
    for corner, state in (("ss_100", "on"), ("ff_100", "off")):
        entry = corners[corner]
        vdd = entry["vdd"]
        gate = 0 if state == "on" else vdd
        text = [f"* {name} {state} at {corner}", f".lib {LIB} {entry['process']}", f".temp {entry['temp']}",
                ".option gmin=1e-18", f"vg g 0 {gate}"]
        for index in range(len(LENGTHS)):
            text += [f"vs{index} s{index} 0 {vdd}",
                     f"x{index} 0 g s{index} s{index} sky130_fd_pr__{model} L={LENGTHS[index]} W={w:g} nf=1"]
        text += [".control", "op"] + [f"let current{index} = abs(i(vs{index}))" for index in range(len(LENGTHS))]
        text += [f"print current{index}" for index in range(len(LENGTHS))]
        text += [".endc", ".end"]
        path = folder / f"lengths_{corner}.sp"
        path.write_text("\n".join(text) + "\n")
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=600)
        output = result.stdout + result.stderr
        (folder / f"lengths_{corner}.log").write_text(output)
        values = [float(v) for v in re.findall(r"^current\d\s*=\s*([-+0-9.eE]+)", output, re.M)]
        if result.returncode != 0 or re.search(r"error", output, re.I) or len(values) != len(LENGTHS):
            raise SystemExit(f"ngspice failed on {path}, see {folder / f'lengths_{corner}.log'}")
        unit, scale = ("uA", 1e6) if state == "on" else ("pA", 1e12)
        lines.append(f"| {state} at {corner}, {vdd:.2f} V across ({unit}) | " +
                     " | ".join(f"{value * scale:.1f}" for value in values) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="/tmp/tumo_iso1_1_sizing")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--diffusion", action="store_true",
                        help="give every device the drain and source areas of the xschem template")
    parser.add_argument("--lengths", action="store_true",
                        help="print the drain current of Xnor_iso_p against L instead of the candidates")
    args = parser.parse_args()

    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if args.lengths:
        print(lengths(folder, corners))
        return 0

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda item: evaluate(folder, corners, item[0], item[1][1],
                                                   item[1][2] if len(item[1]) > 2 else NETS, args.diffusion),
                             enumerate(CANDIDATES)))

    print("| candidate | A rise, X rise (ps) | A fall, X fall (ps) | ISO rise, X rise (ps) "
          "| ISO fall, X fall (ps) | slowest (ps) | sleep, A = 0 (pA) | sleep, A = VPWR (pA) | float (pA) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for candidate, row in zip(CANDIDATES, rows):
        print("| " + " | ".join([candidate[0]] + row) + " |")


if __name__ == "__main__":
    sys.exit(main())
