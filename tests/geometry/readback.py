import argparse
import subprocess
import tempfile
from pathlib import Path

import layouts
from layouts import Failure, db


def micrometres(nm):
    return f"{nm / 1000:.3f}"


def tool_arguments(sample):
    if sample.kind == "fet":
        fet_type, w, l, nf = sample.parameters
        return ["pcell", "fet", "--type", fet_type, "--w", micrometres(w), "--l", micrometres(l), "--nf", str(nf)]
    if sample.kind == "via":
        lower, upper, rows, columns = sample.parameters
        return ["pcell", "via", "--from", lower, "--to", upper, "--cuts", f"{rows}x{columns}"]
    return None


# every difference between what tumo meant and what KLayout reads
def differences(expected, name, path):
    found_name, found = layouts.gds_shapes(path)
    problems = []
    if found_name != name:
        problems.append(f"the top cell is {found_name}, not {name}")
    for key, count in (expected - found).items():
        problems.append(f"missing {count} x {layouts.describe_key(key)}")
    for key, count in (found - expected).items():
        problems.append(f"extra {count} x {layouts.describe_key(key)}")
    return problems


# the same layout through the command line must give the same bytes
def tool_differences(build, sample, samples_folder, folder):
    arguments = tool_arguments(sample)
    if arguments is None:
        return []
    problems = []
    for ending in ("gds", "mag"):
        out = folder / f"{sample.name}.{ending}"
        command = [str(layouts.tool(build)), *arguments, "--out", str(out)]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            problems.append(f"tumo {' '.join(arguments)} failed: {result.stderr.strip()}")
        elif out.read_bytes() != (samples_folder / out.name).read_bytes():
            problems.append(f"tumo {' '.join(arguments)} wrote a .{ending} unlike the sample program's")
    return problems


def altered_copy(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))


def drop_one_box(layout, top):
    index = layout.find_layer(65, 20)
    shape = next(iter(top.shapes(index).each()))
    top.shapes(index).erase(shape)


def add_one_box(layout, top):
    top.shapes(layout.layer(67, 20)).insert(db.Box(0, 0, 170, 170))


# each way a GDS can be wrong must show
def self_check(sample, samples_folder, folder):
    source = samples_folder / f"{sample.name}.gds"
    cases = []
    for label, change in (("a dropped diffusion box", drop_one_box), ("an added li1 box", add_one_box)):
        target = folder / f"{label.replace(' ', '_')}.gds"
        altered_copy(source, target, change)
        cases.append((label, target))
    truncated = folder / "truncated.gds"
    truncated.write_bytes(source.read_bytes()[: source.stat().st_size // 2])
    cases.append(("a truncated GDS", truncated))
    cases.append(("a missing GDS", folder / "missing.gds"))

    unnoticed = []
    for label, path in cases:
        try:
            if not differences(sample.shapes, sample.name, path):
                unnoticed.append(label)
        except Failure:
            pass
    return unnoticed


def main():
    parser = argparse.ArgumentParser(description="read tumo's GDS back with KLayout and compare every shape")
    parser.add_argument("build", help="the tool's build folder, such as build/tool")
    build = Path(parser.parse_args().build)
    layouts.tool(build)

    with tempfile.TemporaryDirectory(prefix="tumo-readback-") as work:
        work = Path(work)
        samples_folder, tool_folder, check_folder = work / "samples", work / "tool", work / "check"
        tool_folder.mkdir()
        check_folder.mkdir()
        samples = layouts.build_samples(build, samples_folder)
        layouts.check_coverage(samples)

        failed = 0
        for sample in samples:
            problems = differences(sample.shapes, sample.name, samples_folder / f"{sample.name}.gds")
            problems += tool_differences(build, sample, samples_folder, tool_folder)
            if problems:
                failed += 1
                print(f"FAIL {sample.name} ({sample.describe()})")
                for problem in problems[:20]:
                    print(f"     {problem}")
            else:
                print(f"ok   {sample.name}: {sum(sample.shapes.values())} shapes and texts")

        fet = next(s for s in samples if s.kind == "fet")
        unnoticed = self_check(fet, samples_folder, check_folder)
        for label in unnoticed:
            print(f"FAIL self-check: {label} went unnoticed")

    print(f"readback: {len(samples)} layouts, {failed} differ, {len(unnoticed)} self-check cases unnoticed")
    return layouts.DIFFERENT if failed or unnoticed else 0


if __name__ == "__main__":
    layouts.run(main)
