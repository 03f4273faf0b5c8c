import argparse
import tempfile
from pathlib import Path

import layouts
from layouts import Failure, db, region

# the stack of routing layers and the cut above each, with the cut's size in nm
STACK = ["li1", "met1", "met2", "met3", "met4"]
CUTS = {"li1": ("mcon", 170), "met1": ("via", 150), "met2": ("via2", 200), "met3": ("via3", 200)}

# tap rules in nm: licon.1 cuts at licon.2 spacing, enclosed by the tap by licon.7 along x and licon.5a
# along y, under an implant by nsd.5b or psd.5b and nsd.1 wide, and for an n tap in an n-well by
# difftap.10 and nwell.1 wide
LICON, LICON_SPACE = 170, 170
TAP_OVER_LICON_END, TAP_OVER_LICON = 120, 40
IMPLANT_OVER_TAP, IMPLANT_WIDTH = 125, 380
NWELL_OVER_NTAP, NWELL_WIDTH = 180, 840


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


# a layer's one rectangle, its least enclosure of the tap on any side and its lesser side
def enclosure(path, regions, name, tap):
    shapes = region(regions, name)
    if shapes.count() != 1 or not next(iter(shapes.each())).is_box():
        raise Failure(f"{path}: {name} is {shapes.count()} polygons, not one rectangle")
    outer = shapes.bbox()
    sides = (tap.left - outer.left, tap.bottom - outer.bottom, outer.right - tap.right, outer.top - tap.top)
    return min(sides), min(outer.width(), outer.height())


# type, size and cut array of the one tap in a GDS, with its implant and well, from its geometry alone
def recover_tap(path):
    name, _ = layouts.gds_shapes(path)
    regions, _ = layouts.gds_geometry(path)
    taps = region(regions, "tap")
    if taps.count() != 1 or not next(iter(taps.each())).is_box():
        raise Failure(f"{path}: the tap layer holds {taps.count()} polygons, not one rectangle")
    tap = taps.bbox()

    cuts = region(regions, "licon1")
    if cuts.is_empty():
        raise Failure(f"{path}: no licon1 cut")
    if any(not c.is_box() or c.bbox().width() != LICON or c.bbox().height() != LICON for c in cuts.each()):
        raise Failure(f"{path}: a licon1 cut is not a {LICON} nm square")
    if not covers(taps, cuts):
        raise Failure(f"{path}: a licon1 cut lies outside the tap")
    if not covers(region(regions, "li1"), cuts):
        raise Failure(f"{path}: li1 does not cover every licon1 cut")
    boxes = [c.bbox() for c in cuts.each()]
    rows, columns = len({b.center().y for b in boxes}), len({b.center().x for b in boxes})

    n_implant, p_implant = covers(region(regions, "nsdm"), taps), covers(region(regions, "psdm"), taps)
    if n_implant == p_implant:
        raise Failure(f"{path}: the tap lies under {'both' if n_implant else 'neither'} nsdm and psdm")
    tap_type = "n" if n_implant else "p"
    implant = enclosure(path, regions, "nsdm" if n_implant else "psdm", tap)
    well = enclosure(path, regions, "nwell", tap) if not region(regions, "nwell").is_empty() else None
    return name, tap_type, tap.width(), tap.height(), rows, columns, len(boxes), implant, well


def tap_problems(path, expected):
    tap_type, rows, columns = expected
    name, found_type, width, height, found_rows, found_columns, count, implant, well = recover_tap(path)
    summary = f"{found_type} tap {width} x {height} nm, licon1 {found_rows}x{found_columns}"
    problems = []
    if name != f"{tap_type}tap_r{rows}_c{columns}":
        problems.append(f"the top cell is {name}")
    if found_type != tap_type:
        problems.append(f"type is {found_type}, not {tap_type}")
    want = (
        columns * LICON + (columns - 1) * LICON_SPACE + 2 * TAP_OVER_LICON_END,
        rows * LICON + (rows - 1) * LICON_SPACE + 2 * TAP_OVER_LICON,
    )
    if (width, height) != want:
        problems.append(f"tap is {width} x {height} nm, not {want[0]} x {want[1]}")
    if (found_rows, found_columns) != (rows, columns) or count != rows * columns:
        problems.append(
            f"licon1 has {count} cuts in {found_rows}x{found_columns}, not {rows * columns} in {rows}x{columns}"
        )
    if implant[0] < IMPLANT_OVER_TAP or implant[1] < IMPLANT_WIDTH:
        problems.append(f"the implant encloses the tap by {implant[0]} nm and is {implant[1]} nm wide")
    if tap_type == "p" and well is not None:
        problems.append("a p tap has an n-well")
    if tap_type == "n" and well is None:
        problems.append("an n tap has no n-well")
    if tap_type == "n" and well is not None and (well[0] < NWELL_OVER_NTAP or well[1] < NWELL_WIDTH):
        problems.append(f"the n-well encloses the tap by {well[0]} nm and is {well[1]} nm wide")
    if well is not None:
        summary += f", well over {well[0]} nm"
    return summary + f", implant over {implant[0]} nm", problems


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
    checks = {"fet": fet_problems, "via": via_problems, "tap": tap_problems}
    return checks[sample.kind](path, expected)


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


# a copy of a tap's GDS with one edge of a layer's shapes moved out (a positive step) or in
def moved_edge(source, target, name, step):
    layout, top = layouts.read_gds(source)
    index = layout.layer(*layouts.LAYERS[name])
    shapes = db.Region(top.shapes(index))
    changed = (shapes + shapes.moved(step, 0)).merged() if step > 0 else shapes & shapes.moved(step, 0)
    top.shapes(index).clear()
    top.shapes(index).insert(changed)
    layout.write(str(target))


def with_nwell(source, target):
    layout, top = layouts.read_gds(source)
    top.shapes(layout.layer(*layouts.LAYERS["nwell"])).insert(db.Box(-500, -500, 1000, 1000))
    layout.write(str(target))


def tap_cases(sample, path, work):
    cases = []
    if sample.parameters == ["n", 1, 1]:
        wider, narrower = work / f"{sample.name}.wider.gds", work / f"{sample.name}.narrower.gds"
        moved_edge(path, wider, "tap", 5)
        moved_edge(path, narrower, "nsdm", -5)
        truncated = work / f"{sample.name}.truncated.gds"
        truncated.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
        cases.append((f"{sample.name} with the tap drawn 5 nm wider", sample, wider, None, "tap is"))
        cases.append((f"{sample.name} with nsdm 5 nm short of a side", sample, narrower, None, "implant encloses"))
        cases.append((f"{sample.name} against a p tap", sample, path, ["p", 1, 1], "type is"))
        cases.append((f"{sample.name} cut to half its bytes", sample, truncated, None, "cannot read"))
        cases.append((f"{sample.name} missing", sample, work / "missing.gds", None, "is missing"))
    if sample.parameters == ["n", 2, 3]:
        narrower = work / f"{sample.name}.narrower.gds"
        moved_edge(path, narrower, "nwell", -5)
        cases.append((f"{sample.name} with the n-well 5 nm short of a side", sample, narrower, None, "n-well encloses"))
        cases.append((f"{sample.name} against 2x2", sample, path, ["n", 2, 2], "cuts in"))
    if sample.parameters[0] == "p":
        welled = work / f"{sample.name}.welled.gds"
        with_nwell(path, welled)
        cases.append((f"{sample.name} in an n-well", sample, welled, None, "p tap has an n-well"))
    return cases


# Each comparison must fail on a layout one step off, or it proves nothing.
# A sample whose wrong copies cannot be made counts among the unnoticed.
def self_check(samples, folder, work):
    cases = []
    unnoticed = []
    unmade = 0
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
        if sample.kind == "tap":
            try:
                cases += tap_cases(sample, path, work)
            except Failure as failure:
                unmade += 1
                unnoticed.append(f"every wrong copy of {sample.name}, which cannot be made ({failure})")
    for label, sample, path, expected, reason in cases:
        try:
            _, problems = problems_of(sample, path, expected)
        except Failure as failure:
            problems = [str(failure)]
        if not any(reason in p for p in problems):
            unnoticed.append(label)
    return len(cases) + unmade, unnoticed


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
        taps, refusals = layouts.draw_taps(build, work / "taps")
        pcells += taps

        failed = 0
        for sample in pcells:
            path = (work / "taps" if sample.kind == "tap" else folder) / f"{sample.name}.gds"
            try:
                found, problems = problems_of(sample, path)
            except Failure as failure:
                problems = [str(failure)]
            problems = refusals.get(sample.name, []) + problems
            if problems:
                failed += 1
                print(f"FAIL {sample.name} ({sample.describe()}): {'; '.join(problems)}")
            else:
                print(f"ok   {sample.name}: {found}")

        checked, unnoticed = self_check([s for s in pcells if s.kind != "tap"], folder, work)
        tap_checked, tap_unnoticed = self_check(taps, work / "taps", work)
        checked += tap_checked
        unnoticed += tap_unnoticed
        for label in unnoticed:
            print(f"FAIL self-check: {label} went unnoticed")

    caught = checked - len(unnoticed)
    print(f"pcell readback: {len(pcells)} PCells, {failed} differ, {caught} of {checked} wrong cases caught")
    return layouts.DIFFERENT if failed or unnoticed else 0


if __name__ == "__main__":
    layouts.run(main)
