import argparse
import tempfile
from pathlib import Path

import layouts
from layouts import Failure, db, region

# the stack of routing layers and the cut above each, with the cut's size in nm
STACK = ["li1", "met1", "met2", "met3", "met4"]
CUTS = {"li1": ("mcon", 170), "met1": ("via", 150), "met2": ("via2", 200), "met3": ("via3", 200)}


def covers(outer, inner):
    return (inner - outer).is_empty()


def touches(diffusion, box):
    return not (diffusion & db.Region(box)).is_empty()


# type, W, L and finger count of the one device in a GDS, from its geometry alone
def recover_fet(path):
    regions, _ = layouts.gds_geometry(path)
    diff, poly = region(regions, "diff"), region(regions, "poly")
    gates = (poly & diff).merged()
    if gates.is_empty():
        raise Failure(f"{path}: no poly crosses the diffusion")
    source_drain = diff - poly

    widths, lengths = set(), set()
    for gate in gates.each():
        if not gate.is_box():
            raise Failure(f"{path}: the gate at {gate.bbox()} is not a rectangle")
        b = gate.bbox()
        # source and drain lie on the two sides along the channel
        if touches(source_drain, db.Box(b.left - 1, b.bottom, b.left, b.top)) and touches(
            source_drain, db.Box(b.right, b.bottom, b.right + 1, b.top)
        ):
            lengths.add(b.width())
            widths.add(b.height())
        elif touches(source_drain, db.Box(b.left, b.bottom - 1, b.right, b.bottom)) and touches(
            source_drain, db.Box(b.left, b.top, b.right, b.top + 1)
        ):
            lengths.add(b.height())
            widths.add(b.width())
        else:
            raise Failure(f"{path}: the gate at {b} has no source and drain on opposite sides")
    if len(widths) != 1 or len(lengths) != 1:
        raise Failure(f"{path}: the fingers differ, W {sorted(widths)} and L {sorted(lengths)}")

    n_implant, p_implant = covers(region(regions, "nsdm"), gates), covers(region(regions, "psdm"), gates)
    if n_implant == p_implant:
        raise Failure(f"{path}: the gates lie under {'both' if n_implant else 'neither'} nsdm and psdm")
    in_well = covers(region(regions, "nwell"), gates)
    if in_well != p_implant:
        side = "outside" if p_implant else "inside"
        raise Failure(f"{path}: {'p' if p_implant else 'n'}-type gates {side} the n-well")
    lvt, hvt = covers(region(regions, "lvtn"), gates), covers(region(regions, "hvtp"), gates)
    for marker in ("lvtn", "hvtp"):
        if not covers(region(regions, marker), gates) and not (region(regions, marker) & gates).is_empty():
            raise Failure(f"{path}: {marker} covers some gates and not others")
    if lvt and hvt or hvt and not p_implant:
        raise Failure(f"{path}: no fet of the kit has these threshold markers")
    fet_type = ("pfet_01v8" if p_implant else "nfet_01v8") + ("_lvt" if lvt else "_hvt" if hvt else "")
    return fet_type, widths.pop(), lengths.pop(), gates.count()


# the lowest and highest routing layer and the rows and columns of every cut array
def recover_via(path):
    regions, _ = layouts.gds_geometry(path)
    arrays = {}
    for lower, (cut, size) in CUTS.items():
        cuts = region(regions, cut)
        if cuts.is_empty():
            continue
        boxes = [c.bbox() for c in cuts.each()]
        if any(not c.is_box() or c.bbox().width() != size or c.bbox().height() != size for c in cuts.each()):
            raise Failure(f"{path}: a {cut} cut is not a {size} nm square")
        upper = STACK[STACK.index(lower) + 1]
        for metal in (lower, upper):
            if not covers(region(regions, metal), cuts):
                raise Failure(f"{path}: {metal} does not cover every {cut} cut")
        arrays[lower] = (len({b.center().y for b in boxes}), len({b.center().x for b in boxes}), len(boxes))
    if not arrays:
        raise Failure(f"{path}: no cut on any via layer")
    levels = sorted(STACK.index(name) for name in arrays)
    if levels != list(range(levels[0], levels[-1] + 1)):
        raise Failure(f"{path}: the cut layers have a gap")
    return STACK[levels[0]], STACK[levels[-1] + 1], arrays


def fet_problems(path, expected):
    fet_type, w, l, nf = expected
    found = recover_fet(path)
    problems = []
    for name, want, got in zip(("type", "W", "L", "nf"), (fet_type, w, l, nf), found):
        if want != got:
            problems.append(f"{name} is {got}, not {want}")
    return "{} W {} L {} nf {}".format(*found), problems


def via_problems(path, expected):
    lower, upper, rows, columns = expected
    found_lower, found_upper, arrays = recover_via(path)
    summary = f"{found_lower} to {found_upper}, " + ", ".join(
        f"{CUTS[name][0]} {r}x{c}" for name, (r, c, _) in sorted(arrays.items(), key=lambda a: STACK.index(a[0]))
    )
    problems = []
    if (found_lower, found_upper) != (lower, upper):
        problems.append(f"the cuts join {found_lower} to {found_upper}, not {lower} to {upper}")
    for name, (found_rows, found_columns, count) in arrays.items():
        if (found_rows, found_columns) != (rows, columns) or count != rows * columns:
            problems.append(
                f"{CUTS[name][0]} has {count} cuts in {found_rows}x{found_columns}, "
                f"not {rows * columns} in {rows}x{columns}"
            )
    return summary, problems


def problems_of(sample, path, expected=None):
    expected = expected if expected is not None else sample.parameters
    return fet_problems(path, expected) if sample.kind == "fet" else via_problems(path, expected)


def wider_diffusion(source, target, step=5):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    index = layout.find_layer(*layouts.LAYERS["diff"])
    diff = db.Region(top.shapes(index))
    grown = (diff + diff.moved(0, step)).merged()
    top.shapes(index).clear()
    top.shapes(index).insert(grown)
    layout.write(str(target))


# Each comparison must fail on a layout one step off, or it proves nothing.
def self_check(samples, folder, work):
    cases = []
    for sample in samples:
        path = folder / f"{sample.name}.gds"
        if sample.kind == "fet" and sample.parameters[3] == 2:
            fet_type, w, l, nf = sample.parameters
            altered = work / f"{sample.name}.wider.gds"
            wider_diffusion(path, altered)
            cases.append((f"{sample.name} with W drawn 5 nm wider", sample, altered, None, "W is"))
            cases.append((f"{sample.name} against W - 5 nm", sample, path, [fet_type, w - 5, l, nf], "W is"))
            cases.append((f"{sample.name} against L + 5 nm", sample, path, [fet_type, w, l + 5, nf], "L is"))
            cases.append((f"{sample.name} against nf = 3", sample, path, [fet_type, w, l, 3], "nf is"))
        if sample.kind == "via" and sample.parameters[2:] == [2, 1]:
            lower, upper, rows, columns = sample.parameters
            cases.append((f"{sample.name} against 1x1", sample, path, [lower, upper, 1, 1], "cuts in"))
    unnoticed = []
    for label, sample, path, expected, reason in cases:
        try:
            _, problems = problems_of(sample, path, expected)
        except Failure as failure:
            problems = [str(failure)]
        if not any(reason in p for p in problems):
            unnoticed.append(label)
    return len(cases), unnoticed


def main():
    parser = argparse.ArgumentParser(description="recover each PCell's parameters from its GDS alone")
    parser.add_argument("build", help="the tool's build folder, such as build/tool")
    build = Path(parser.parse_args().build)

    with tempfile.TemporaryDirectory(prefix="tumo-pcell-readback-") as work:
        work = Path(work)
        folder = work / "samples"
        samples = layouts.build_samples(build, folder)
        layouts.check_coverage(samples)
        pcells = [s for s in samples if s.kind in ("fet", "via")]

        failed = 0
        for sample in pcells:
            try:
                found, problems = problems_of(sample, folder / f"{sample.name}.gds")
            except Failure as failure:
                problems = [str(failure)]
            if problems:
                failed += 1
                print(f"FAIL {sample.name} ({sample.describe()}): {'; '.join(problems)}")
            else:
                print(f"ok   {sample.name}: {found}")

        checked, unnoticed = self_check(pcells, folder, work)
        for label in unnoticed:
            print(f"FAIL self-check: {label} went unnoticed")

    caught = checked - len(unnoticed)
    print(f"pcell readback: {len(pcells)} PCells, {failed} differ, {caught} of {checked} wrong cases caught")
    return layouts.DIFFERENT if failed or unnoticed else 0


if __name__ == "__main__":
    layouts.run(main)
