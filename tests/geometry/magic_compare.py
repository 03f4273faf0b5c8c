import argparse
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import layouts
from layouts import Failure, db

# Magic 8.3.629 prints this after every whole group of four values of a string
# MASKHINTS_ property, in its own saved files as much as in tumo's, and says
# nothing of a group left short. So a layout must show it exactly once for each
# hint rectangle of its .mag, and the .mag itself is read for short groups.
HINT_WARNING = "Mask-hint property number of values is not divisible by four"
# Magic carries on after most errors, so its log is read for them as well.
MAGIC_TROUBLE = re.compile(
    r"error|warning|unknown|unrecognized|skipping|cannot|could not|not found|format", re.IGNORECASE
)


def magic_command():
    magic = shutil.which("magic")
    if magic is None:
        raise Failure("magic is not on the PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Failure("PDK_ROOT is not set")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise Failure(f"{rcfile} is missing")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile)]


# drawn cells as pairs of .mag and .gds, with a failure for either one alone
def drawn_cells(folder):
    mags = {p.stem: p for p in (folder / "mag").glob("*.mag")}
    gdss = {p.stem: p for p in (folder / "gds").glob("*.gds")}
    problems = [f"{mags[n]} has no {folder / 'gds' / (n + '.gds')}" for n in sorted(set(mags) - set(gdss))]
    problems += [f"{gdss[n]} has no {folder / 'mag' / (n + '.mag')}" for n in sorted(set(gdss) - set(mags))]
    return {n: (mags[n], gdss[n]) for n in sorted(set(mags) & set(gdss))}, problems


# the hint rectangles of a .mag, and each hint line that is not whole groups of four integers
def hint_rectangles(text):
    count = 0
    problems = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "string" or not words[1].startswith("MASKHINTS_"):
            continue
        values = words[2:]
        numbers = all(v.lstrip("-").isdigit() for v in values)
        if not values or len(values) % 4 or not numbers:
            problems.append(f"{words[1]} does not hold whole rectangles: {' '.join(values)}")
        if numbers:
            count += len(values) // 4
    return count, problems


# Magic's GDS of each .mag in a folder of its own, and its log lines by cell
def magic_gds(cells, folder):
    folder.mkdir()
    script = []
    for name, (mag, _) in cells.items():
        shutil.copyfile(mag, folder / f"{name}.mag")
        script += [f'puts "tumo-cell {name}"', "flush stdout", f"load {name}", f"gds write {name}.magic.gds"]
    script.append("quit -noprompt")
    (folder / "write.tcl").write_text("\n".join(script) + "\n")
    try:
        result = subprocess.run(
            magic_command() + ["write.tcl"],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=300,
        )
    except subprocess.TimeoutExpired:
        raise Failure("Magic did not finish within 300 s")
    if result.returncode != 0:
        raise Failure(f"Magic exited with {result.returncode}: {result.stdout[-2000:]}")

    logs = {}
    current = None
    for line in result.stdout.splitlines():
        if line.startswith("tumo-cell "):
            current = line.split()[1]
            logs[current] = []
        elif current is not None:
            logs[current].append(line)
    missing = [name for name in cells if name not in logs]
    if missing:
        raise Failure(f"Magic stopped before {', '.join(missing)}: {result.stdout[-2000:]}")
    return logs


def layer_name(key):
    return f"{key[0]}/{key[1]}"


# every difference between tumo's GDS and Magic's GDS of the same cell
def differences(tumo_gds, magic_gds):
    tumo_regions, tumo_texts = layouts.gds_geometry(tumo_gds)
    magic_regions, magic_texts = layouts.gds_geometry(magic_gds)
    problems = []
    for key in sorted(set(tumo_regions) | set(magic_regions)):
        a = tumo_regions.get(key, db.Region())
        b = magic_regions.get(key, db.Region())
        only_tumo, only_magic = (a - b).merged(), (b - a).merged()
        for side, extra in (("tumo", only_tumo), ("Magic", only_magic)):
            if not extra.is_empty():
                boxes = ", ".join(str(p.bbox()) for p in list(extra.each())[:3])
                problems.append(f"{layer_name(key)}: {extra.area()} nm2 only in {side}'s GDS, at {boxes}")
    for key, count in (tumo_texts - magic_texts).items():
        problems.append(f"text only in tumo's GDS: {layouts.describe_key(key)}")
    for key, count in (magic_texts - tumo_texts).items():
        problems.append(f"text only in Magic's GDS: {layouts.describe_key(key)}")
    return problems, len(set(tumo_regions) | set(magic_regions)), sum(tumo_texts.values())


def shifted_copy(source, target):
    layout = db.Layout()
    layout.read(str(source))
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            shapes = list(cell.shapes(index).each())
            if (info.layer, info.datatype) == (67, 20) and shapes:
                shapes[0].transform(db.Trans(5, 0))
            texts = [s for s in shapes if s.is_text()]
            if texts:
                texts[0].transform(db.Trans(0, 5))
    layout.write(str(target))


def garbled_hints(text):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("string MASKHINTS_"):
            short = lines[:index] + [line.rsplit(" ", 1)[0]] + lines[index + 1 :]
            worded = lines[:index] + [line.rsplit(" ", 1)[0] + " x"] + lines[index + 1 :]
            return "\n".join(short), "\n".join(worded)
    raise Failure("the port sample's .mag has no mask hint to garble")


# A shape or a text moved by 5 nm, and a hint short of a value or with a word
# among its values, must show, or the comparison proves nothing.
def self_check(tumo_gds, magic_gds, tumo_mag, folder):
    shifted = folder / "shifted.gds"
    shifted_copy(magic_gds, shifted)
    problems, _, _ = differences(tumo_gds, shifted)
    unnoticed = []
    if not any(p.startswith("67/20:") for p in problems):
        unnoticed.append("an li1 shape moved by 5 nm")
    if not any(p.startswith("text only") for p in problems):
        unnoticed.append("a text moved by 5 nm")
    short, worded = garbled_hints(tumo_mag.read_text())
    if not hint_rectangles(short)[1]:
        unnoticed.append("a mask hint short of one value")
    if not hint_rectangles(worded)[1]:
        unnoticed.append("a mask hint with a word among its values")
    return unnoticed


def main():
    parser = argparse.ArgumentParser(description="compare Magic's GDS of each .mag with tumo's GDS")
    parser.add_argument("build", help="the tool's build folder, such as build/tool")
    parser.add_argument("--cells", help="the folder holding mag/ and gds/ of drawn cells (default: build)")
    arguments = parser.parse_args()
    build = Path(arguments.build)
    cells_folder = Path(arguments.cells) if arguments.cells else layouts.repository() / "build"

    with tempfile.TemporaryDirectory(prefix="tumo-magic-compare-") as work:
        work = Path(work)
        samples = layouts.build_samples(build, work / "samples")
        layouts.check_coverage(samples)
        pairs = {s.name: (work / "samples" / f"{s.name}.mag", work / "samples" / f"{s.name}.gds") for s in samples}

        # taps through the command line, as .mag and .gds
        taps, refusals = layouts.draw_taps(build, work / "taps", ("mag", "gds"))
        tap_names = {tap.name for tap in taps}
        tap_problems = []
        for tap in taps:
            mag, gds = work / "taps" / f"{tap.name}.mag", work / "taps" / f"{tap.name}.gds"
            missing = [f"{path} is missing" for path in (mag, gds) if not path.is_file()]
            if tap.name in refusals or missing:
                tap_problems.append(f"{tap.name} (tap): {'; '.join(refusals.get(tap.name, []) + missing)}")
            else:
                pairs[tap.name] = (mag, gds)

        cells, pairing_problems = drawn_cells(cells_folder)
        for name in cells:
            if name in pairs or name in tap_names:
                raise Failure(f"the drawn cell {name} has the name of a sample")
        pairs.update(cells)

        logs = magic_gds(pairs, work / "magic")
        failed = 0
        warnings = rectangles = 0
        for name, (mag, gds) in pairs.items():
            magic_gds_path = work / "magic" / f"{name}.magic.gds"
            trouble = [line for line in logs[name] if MAGIC_TROUBLE.search(line) and HINT_WARNING not in line]
            try:
                problems, layers, texts = differences(gds, magic_gds_path)
            except Failure as failure:
                problems, layers, texts = [str(failure)], 0, 0
            problems += [f"Magic: {line.strip()}" for line in trouble]
            hints, hint_problems = hint_rectangles(mag.read_text())
            problems += hint_problems
            printed = sum(HINT_WARNING in line for line in logs[name])
            if printed != hints:
                problems.append(f"Magic printed the mask-hint warning {printed} times for {hints} hint rectangles")
            warnings += printed
            rectangles += hints
            kind = "cell" if name in cells else "tap" if name in tap_names else "sample"
            if problems:
                failed += 1
                print(f"FAIL {name} ({kind})")
                for problem in problems[:20]:
                    print(f"     {problem}")
            else:
                print(f"ok   {name} ({kind}): {layers} layers and {texts} texts equal")
        for problem in pairing_problems + tap_problems:
            failed += 1
            print(f"FAIL {problem}")

        unnoticed = self_check(
            work / "samples" / "port_sample.gds",
            work / "magic" / "port_sample.magic.gds",
            work / "samples" / "port_sample.mag",
            work,
        )
        for label in unnoticed:
            print(f"FAIL self-check: {label} went unnoticed")

    if not cells and not pairing_problems:
        print(f"no drawn cells in {cells_folder}/mag, so only the samples and taps were compared")
    print(f"Magic printed '{HINT_WARNING}' {warnings} times for {rectangles} mask-hint rectangles")
    print(
        f"magic compare: {len(samples)} samples, {len(taps)} taps and {len(cells)} cells, {failed} differ, "
        f"{4 - len(unnoticed)} of 4 wrong cases caught"
    )
    return layouts.DIFFERENT if failed or unnoticed else 0


if __name__ == "__main__":
    layouts.run(main)
