import argparse
import hashlib
import os
import pathlib
import re
import sys
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from functools import partial

from bench_output import NUMBER, BenchOutputError, read_figures, run_deck

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/tumo.limits.toml"
BENCHES = ROOT / "benches"
LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
    "libs.tech/combined/sky130.lib.spice"

# the settings of signoff's own runs, so that the figures can be compared digit for digit
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

SKEWS = ["sf_lo", "fs_lo"]

Device = namedtuple("Device", "model w l nf copies", defaults=(1, 1))

Deck = namedtuple("Deck", "text read reusable")


class DecksWritten(Exception):
    pass


# the xschem template for one finger
def diffusion(w):
    return f" ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


# a device of several copies is written as instances numbered from 1
def write_subcircuit(head, nets, sizes, with_diffusion):
    lines = [head]
    for name, pins in nets.items():
        device = sizes[name]
        extra = diffusion(device.w) if with_diffusion else ""
        names = [name] if device.copies == 1 else [f"{name}{i + 1}" for i in range(device.copies)]
        for instance in names:
            lines.append(f"{instance} {pins} sky130_fd_pr__{device.model} L={device.l:g} W={device.w:g} "
                         f"nf={device.nf} m=1{extra}")
    lines.append(".ends")
    return "\n".join(lines)


def corners():
    limits = tomllib.loads(LIMITS.read_text())
    table = {entry["name"]: entry for entry in limits["corner"]}
    specs = {entry["name"]: entry for entry in limits["spec"]}
    return table, specs


def bench_figures(output, path):
    try:
        return read_figures(output, path)
    except BenchOutputError as error:
        raise SystemExit(str(error))


def require_figures(path, figures, missed, wanted):
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise SystemExit(f"{path}: {', '.join(missing)} not printed")
    if missed:
        raise SystemExit(f"{path}: {', '.join(missed)} failed although the bench printed its figures")


def plain_values(output, path):
    if re.search(r"error", output, re.I):
        raise SystemExit(f"ngspice failed on {path}, see {path.parent / (path.stem + '.log')}")
    values = {}
    for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", output, re.M):
        if key in values or not NUMBER.fullmatch(value):
            raise SystemExit(f"{path}: {key} printed twice or as {value!r}")
        values[key] = float(value)
    return values


class Sweep:
    def __init__(self, folder, jobs, reuse, with_diffusion, subcircuit, parse, decks_only=False):
        self.folder = folder
        self.jobs = jobs
        self.reuse = reuse
        self.with_diffusion = with_diffusion
        self.subcircuit = subcircuit
        self.parse = parse
        self.decks_only = decks_only
        self.corners, self.specs = corners()
        self.wanted = {}
        self.results = {}

    def key(self, bench, corner, temp, sizes, seed=None):
        entry = self.corners[corner]
        temp = entry["temp"] if temp is None else temp
        body = (BENCHES / f"{bench}.sp").read_text().splitlines()[1:]
        if seed is None:
            head = [f"* {bench}, {corner} at {temp} C", f".lib {LIB} {entry['process']}"]
        else:
            head = [f"* {bench}, {corner} at {temp} C, mismatch sample {seed}", f".lib {LIB} {entry['process']}_mm",
                    f".option seed={seed}"]
        deck = "\n".join(head + [f".temp {temp}", f".param vdd={entry['vdd']} vddl={entry['params']['vddl']}",
                                 self.subcircuit(sizes, self.with_diffusion)] + body) + "\n"
        digest = hashlib.sha1(deck.encode()).hexdigest()[:10]
        name = f"{bench}_{corner}_{str(temp).replace('-', 'm')}_{digest}"
        self.wanted[name] = Deck(deck, partial(self.parse, bench, entry=entry), True)
        return name

    # a deck of its own, such as a device alone, whose printed values are read by name
    def plain(self, name, deck):
        self.wanted[name] = Deck(deck, plain_values, False)
        return name

    def run_all(self):
        pending = [name for name in self.wanted if name not in self.results]
        # With --decks-only every table stops here, before it reads a figure, and
        # the sweep goes on to the next table.
        if self.decks_only:
            for name in pending:
                (self.folder / f"{name}.sp").write_text(self.wanted[name].text)
                self.results[name] = None
            raise DecksWritten
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for name, figures in zip(pending, pool.map(self.simulate, pending)):
                self.results[name] = figures

    def simulate(self, name):
        deck = self.wanted[name]
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        if deck.reusable and self.reuse and path.exists() and path.read_text() == deck.text and log.exists():
            return deck.read(log.read_text(), path)
        try:
            output = run_deck(self.folder, name, deck.text, 600)
        except BenchOutputError as error:
            raise SystemExit(str(error))
        return deck.read(output, path)


def flip_text(result, limit):
    if not result["flip"]:
        return "no flip, rise" if "t_rise" in result["missed"] else "no flip, fall"
    edge = "rise" if result["t_rise_ns"] >= result["t_fall_ns"] else "fall"
    text = f"{result['t_max_ns']:.3f} {edge}"
    return text + ", over" if result["t_max_ns"] > limit else text


def flip_met(result, limit):
    return result["flip"] and result["t_max_ns"] <= limit


def both_edges_text(result, limit):
    if result["flip"]:
        return f"{result['t_rise_ns']:.3f} / {result['t_fall_ns']:.3f}"
    return flip_text(result, limit)


def skew_keys(sweep, bench, sizes):
    temps = sweep.specs[bench]["at"]["temp"]
    return [sweep.key(bench, corner, temp, sizes) for corner in SKEWS for temp in temps]


def skew_head(temps):
    return [f"{corner} {temp} °C (ns)" for corner in SKEWS for temp in temps]


# the A-rise edge alone at fs_lo and the coldest flip temperature
def fight_text(flips, temps, limit):
    coldest = flips[SKEWS.index("fs_lo") * len(temps) + temps.index(min(temps))]
    return f"{coldest['t_rise_ns']:.3f}" if coldest["flip"] else flip_text(coldest, limit)


def mismatch_table(sweep, rows, bench, name_samples=False):
    spec = sweep.specs[f"{bench}_mc"]
    seeds = range(1, spec["samples"] + 1)
    keys = [{corner: [sweep.key(bench, corner, None, sizes, seed) for seed in seeds]
             for corner in spec["corners"]} for _, sizes in rows]
    sweep.run_all()

    temps = {corner: sweep.corners[corner]["temp"] for corner in spec["corners"]}
    lines = ["| candidate | " + " | ".join(f"{corner} {temps[corner]} °C, least to worst (ns) | {corner} misses"
                                         for corner in spec["corners"]) + " |",
             "|---" * (2 * len(spec["corners"]) + 1) + "|"]
    for (label, _), by_corner in zip(rows, keys):
        cells = []
        for corner in spec["corners"]:
            results = [sweep.results[key] for key in by_corner[corner]]
            times = [r["t_max_ns"] for r in results if r["flip"]]
            misses = [seed for seed, r in zip(seeds, results) if not flip_met(r, spec["max"])]
            cells.append(f"{min(times):.3f} to {max(times):.3f}" if times else "none flips")
            samples = f" (sample {', '.join(map(str, misses))})" if name_samples and misses else ""
            cells.append(f"{len(misses)} of {len(results)}{samples}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def corners_head(temps, columns):
    return ["| corner | VPWR (V) | VDDL (V) | temp (°C) | " +
            " | ".join(f"flip {t} °C, rise / fall (ns)" for t in temps) + "".join(f" | {c}" for c in columns) + " |",
            "|---" * (len(temps) + len(columns) + 4) + "|"]


def corners_row(corner, entry, flips, cells):
    return f"| {corner} | {entry['vdd']:.2f} | {entry['params']['vddl']:.2f} | {entry['temp']} | " + \
        " | ".join(flips + cells) + " |"


# one device alone, driven at the given gate and drain levels
def bias_lines(tag, device, length, gate, drain):
    model = f"sky130_fd_pr__{device.model} L={length} W={device.w:g} nf=1"
    if device.model.startswith("pfet"):
        return [f"vs_{tag} s_{tag} 0 {drain}", f"vg_{tag} g_{tag} 0 {drain - gate}",
                f"x_{tag} 0 g_{tag} s_{tag} s_{tag} {model}"]
    return [f"vs_{tag} s_{tag} 0 {drain}", f"vg_{tag} g_{tag} 0 {gate}", f"x_{tag} s_{tag} g_{tag} 0 0 {model}"]


# one device's currents in the order of the lengths, None where its model has no bin
def length_currents(values, name, device, lengths, binned, where, suffix=""):
    currents = []
    for index, length in enumerate(lengths):
        key = f"i_{name.lower()}_{index}{suffix}"
        if not binned(device, length):
            currents.append(None)
        elif key not in values:
            raise SystemExit(f"lengths at {where}: {key} not printed")
        else:
            currents.append(values[key])
    return currents


def main(tables, subcircuit, parse, schematic_note, out, jobs):
    parser = argparse.ArgumentParser()
    parser.add_argument("tables", nargs="*", help=f"any of {', '.join(tables)}; all of them when none is named")
    parser.add_argument("--out", default=out, help="folder for the decks and logs")
    parser.add_argument("--jobs", type=int, default=jobs, help="ngspice processes at once")
    parser.add_argument("--diffusion", action="store_true",
                        help="give every device the drain and source areas of the xschem template")
    parser.add_argument("--reuse", action="store_true",
                        help="read the log of an identical deck from an earlier run instead of running it again")
    parser.add_argument("--markdown", help="write the tables to this file as well as to stdout")
    parser.add_argument("--decks-only", action="store_true",
                        help="write the decks that the tables need and stop without running ngspice")
    args = parser.parse_args()
    unknown = [table for table in args.tables if table not in tables]
    if unknown:
        parser.error(f"no table named {', '.join(unknown)}")

    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    note = schematic_note()
    if note:
        print(note, file=sys.stderr)

    sweep = Sweep(folder, args.jobs, args.reuse, args.diffusion, subcircuit, parse, args.decks_only)
    parts = []
    for table in args.tables or tables:
        for title, make in tables[table]:
            try:
                text = make(sweep)
            except DecksWritten:
                continue
            parts.append(f"## {title}\n\n{text}")
            print(parts[-1] + "\n", flush=True)
    if args.decks_only:
        print(f"{len(sweep.wanted)} decks written to {folder}")
    elif args.markdown:
        pathlib.Path(args.markdown).write_text("\n\n".join(parts) + "\n")
