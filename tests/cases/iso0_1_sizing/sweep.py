import argparse
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
    "libs.tech/combined/sky130.lib.spice"

DEVICES = [
    ("Xpass_p", "pass ISO VPWR VPB", "sky130_fd_pr__pfet_01v8_hvt"),
    ("Xpass_n", "pass ISO VGND VNB", "sky130_fd_pr__nfet_01v8"),
    ("Xnand_a_p", "x_b A VPWR VPB", "sky130_fd_pr__pfet_01v8"),
    ("Xnand_pass_p", "x_b pass VPWR VPB", "sky130_fd_pr__pfet_01v8"),
    ("Xnand_pass_n", "x_b pass stack VNB", "sky130_fd_pr__nfet_01v8"),
    ("Xnand_a_n", "stack A VGND VNB", "sky130_fd_pr__nfet_01v8"),
    ("Xout_p", "X x_b VPWR VPB", "sky130_fd_pr__pfet_01v8_hvt"),
    ("Xout_n", "X x_b VGND VNB", "sky130_fd_pr__nfet_01v8"),
]

BASE = {"Xout_p": (1.0, 0.15), "Xout_n": (0.65, 0.15)}
HVT_TO_SVT = {"sky130_fd_pr__pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8"}

STACK_055 = {"Xnand_pass_n": (0.55, 0.15), "Xnand_a_n": (0.55, 0.15)}
STACK_065 = {"Xnand_pass_n": (0.65, 0.15), "Xnand_a_n": (0.65, 0.15)}
STACK_050 = {"Xnand_pass_n": (0.50, 0.15), "Xnand_a_n": (0.50, 0.15)}

# changes from the draft, which has W = 0.42 and L = 0.15 apart from the output inverter
CANDIDATES = [
    ("draft", {}),
    ("out_n 0.42", {"Xout_n": (0.42, 0.15)}),
    ("out_n 0.50", {"Xout_n": (0.50, 0.15)}),
    ("nand_pass_n L 0.18", {"Xnand_pass_n": (0.42, 0.18)}),
    ("nand_pass_n L 0.25", {"Xnand_pass_n": (0.42, 0.25)}),
    ("pass_p 0.55", {"Xpass_p": (0.55, 0.15)}),
    ("nand stack 0.55", STACK_055),
    ("out_p 0.84", {"Xout_p": (0.84, 0.15)}),
    ("out_p L 0.18", {"Xout_p": (1.0, 0.18)}),
    ("out_n 0.50, nand stack 0.55 (first choice)", {"Xout_n": (0.50, 0.15), **STACK_055}),
    ("out_n 0.42, nand stack 0.55", {"Xout_n": (0.42, 0.15), **STACK_055}),
    ("out_n 0.50, nand stack 0.65", {"Xout_n": (0.50, 0.15), **STACK_065}),
    ("out_n 0.42, nand stack 0.65", {"Xout_n": (0.42, 0.15), **STACK_065}),
    ("out_n 0.50, pass_p 0.55", {"Xout_n": (0.50, 0.15), "Xpass_p": (0.55, 0.15)}),
    ("out_n 0.50, pass_p 0.84 L 0.18", {"Xout_n": (0.50, 0.15), "Xpass_p": (0.84, 0.18)}),
    ("out_n 0.50, nand stack 0.50", {"Xout_n": (0.50, 0.15), **STACK_050}),
    ("out_n 0.50, nand stack 0.50, pass_p 0.84 L 0.18 (layout)",
     {"Xout_n": (0.50, 0.15), "Xpass_p": (0.84, 0.18), **STACK_050}),
    ("out_p svt, for contrast", {"Xout_p": (1.0, 0.15, HVT_TO_SVT)}),
]


# the xschem template for one finger
def diffusion(w):
    return f" ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def subcircuit(changes, with_diffusion):
    lines = [".subckt tu_iso0_1 A ISO X VPWR VGND VPB VNB"]
    for name, nets, model in DEVICES:
        w, l, *swap = changes.get(name, BASE.get(name, (0.42, 0.15)))
        if swap:
            model = swap[0].get(model, model)
        extra = diffusion(w) if with_diffusion else ""
        lines.append(f"{name} {nets} {model} L={l} W={w} nf=1 m=1{extra}")
    lines.append(".ends")
    return "\n".join(lines)


DELAY = """* delay at {corner}
.lib {lib} {process}
.temp {temp}
.param vdd={vdd}
{cell}
xdut a iso x vpwr 0 vpb 0 tu_iso0_1
vpwr vpwr 0 {{vdd}}
vpb vpb 0 {{vdd}}
va a 0 pwl(0 0 1n 0 1.05n {{vdd}} 3n {{vdd}} 3.05n 0 5n 0 5.05n {{vdd}})
viso iso 0 pwl(0 0 7n 0 7.05n {{vdd}} 9n {{vdd}} 9.05n 0)
cload x 0 10f
.meas tran t_a_rise trig v(a) val={{vdd/2}} td=0.5n rise=1 targ v(x) val={{vdd/2}} td=0.5n rise=1
.meas tran t_a_fall trig v(a) val={{vdd/2}} td=2.5n fall=1 targ v(x) val={{vdd/2}} td=2.5n fall=1
.meas tran t_iso_fall trig v(iso) val={{vdd/2}} td=6.5n rise=1 targ v(x) val={{vdd/2}} td=6.5n fall=1
.meas tran t_iso_rise trig v(iso) val={{vdd/2}} td=8.5n fall=1 targ v(x) val={{vdd/2}} td=8.5n rise=1
.tran 1p 11n 0 1p
.end
"""

LEAKAGE = """* leakage at {corner}
.lib {lib} {process}
.temp {temp}
.param vdd={vdd}
{cell}
xdut a iso x vpwr 0 vpb 0 tu_iso0_1
vpwr vpwr 0 {{vdd}}
vpb vpb 0 {{vdd}}
viso iso 0 {{vdd}}
va a 0 0
.option gmin=1e-18
.dc va 0 {{vdd}} 0.01
.control
run
let supply = -i(vpwr) - i(vpb)
let n = length(supply)
let sleep_a0 = supply[0]
let sleep_a1 = supply[n - 1]
let float_max = vecmax(supply)
let a_end = v(a)[n - 1]
print sleep_a0 sleep_a1 float_max a_end
.endc
.end
"""

CORNERS = {
    "ss_100": ("ss", 1.60, 100),
    "ff_100": ("ff", 1.95, 100),
}


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}")
    values = {}
    for key, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        values[key] = float(value)
    return values


def evaluate(folder, index, label, changes, with_diffusion):
    cell = subcircuit(changes, with_diffusion)
    stem = f"c{index:02d}{'_diff' if with_diffusion else ''}"
    process, vdd, temp = CORNERS["ss_100"]
    delay = run(folder, stem + "_ss_100", DELAY.format(corner="ss_100", lib=LIB, process=process,
                                                        temp=temp, vdd=vdd, cell=cell))
    process, vdd, temp = CORNERS["ff_100"]
    leakage = run(folder, stem + "_ff_100", LEAKAGE.format(corner="ff_100", lib=LIB, process=process,
                                                            temp=temp, vdd=vdd, cell=cell))
    arcs = [delay[k] for k in ("t_a_rise", "t_a_fall", "t_iso_fall", "t_iso_rise")]
    if abs(leakage["a_end"] - vdd) > 1e-6:
        raise RuntimeError(f"{stem}: the sweep stopped at {leakage['a_end']} V")
    return [f"{a * 1e12:.1f}" for a in arcs] + [
        f"{max(arcs) * 1e12:.1f}",
        f"{leakage['sleep_a0'] * 1e12:.1f}",
        f"{leakage['sleep_a1'] * 1e12:.1f}",
        f"{leakage['float_max'] * 1e12:.1f}",
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="/tmp/tumo_iso0_1_sizing")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--diffusion", action="store_true",
                        help="give every device the drain and source areas of the xschem template")
    args = parser.parse_args()

    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda item: evaluate(folder, item[0], *item[1], args.diffusion),
                             enumerate(CANDIDATES)))

    print("| candidate | A rise, X rise (ps) | A fall, X fall (ps) | ISO rise, X fall (ps) "
          "| ISO fall, X rise (ps) | slowest (ps) | sleep, A = 0 (pA) | sleep, A = VPWR (pA) | float (pA) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for (label, _), row in zip(CANDIDATES, rows):
        print("| " + " | ".join([label] + row) + " |")


if __name__ == "__main__":
    sys.exit(main())
