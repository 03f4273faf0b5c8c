import subprocess
import sys
from collections import Counter
from pathlib import Path

# exit status of every geometry test
DIFFERENT = 1
BROKEN = 2

try:
    import klayout.db as db
except ImportError:
    print("BROKEN the klayout module is missing: run this with $PYTHON_EXE, which has it")
    sys.exit(BROKEN)


class Failure(Exception):
    pass


FET_TYPES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt"]

# (layer, datatype) by the kit's name, for the layers that the checks read
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "lvtn": (125, 44),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
}


class Sample:
    def __init__(self, name):
        self.name = name
        self.kind = None
        self.parameters = []
        self.shapes = Counter()

    def describe(self):
        return " ".join([self.kind] + [str(p) for p in self.parameters])


def repository():
    return Path(__file__).resolve().parents[2]


def tool(build):
    path = Path(build) / "tumo"
    if not path.is_file():
        raise Failure(f"{path} is missing: build the tool first")
    return path


def box_key(layer, datatype, box):
    return ("box", layer, datatype, box.left, box.bottom, box.right, box.top)


def polygon_key(layer, datatype, polygon):
    if polygon.holes() > 0:
        return ("polygon with holes", layer, datatype, str(polygon))
    if polygon.is_box():
        return box_key(layer, datatype, polygon.bbox())
    return ("polygon", layer, datatype, tuple((p.x, p.y) for p in polygon.each_point_hull()))


def text_key(layer, datatype, text):
    if text.trans.rot != 0 or text.trans.is_mirror():
        return ("turned text", layer, datatype, str(text))
    return ("text", layer, datatype, text.x, text.y, text.string)


def read_samples(folder):
    manifest = Path(folder) / "samples.txt"
    if not manifest.is_file():
        raise Failure(f"{manifest} is missing")
    names = manifest.read_text().split()
    if not names:
        raise Failure(f"{manifest} names no layout")
    samples = []
    for name in names:
        path = Path(folder) / f"{name}.shapes"
        if not path.is_file():
            raise Failure(f"{path} is missing")
        samples.append(read_shape_list(path, name))
    return samples


def read_shape_list(path, name):
    sample = Sample(name)
    lines = path.read_text().splitlines()
    if not lines or lines[0] != f"layout {name}" or lines[-1] != "end":
        raise Failure(f"{path} does not hold one whole layout {name}")
    for number, line in enumerate(lines[1:-1], start=2):
        words = line.split()
        where = f"{path}:{number}"
        try:
            if words[0] in ("fet", "via", "ports"):
                sample.kind = words[0]
                sample.parameters = [int(w) if w.lstrip("-").isdigit() else w for w in words[1:]]
            elif words[0] == "box" and len(words) == 7:
                n = [int(w) for w in words[1:]]
                sample.shapes[box_key(n[0], n[1], db.Box(n[2], n[3], n[4], n[5]))] += 1
            elif words[0] == "polygon" and len(words) >= 11 and len(words) % 2 == 1:
                n = [int(w) for w in words[1:]]
                points = [db.Point(n[i], n[i + 1]) for i in range(2, len(n), 2)]
                sample.shapes[polygon_key(n[0], n[1], db.Polygon(points))] += 1
            elif words[0] == "text" and len(words) == 6:
                n = [int(w) for w in words[1:5]]
                sample.shapes[("text", n[0], n[1], n[2], n[3], words[5])] += 1
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise Failure(f"{where}: cannot read '{line}'")
    if sample.kind is None:
        raise Failure(f"{path} does not say what the layout is")
    return sample


# taps go through the command line, not the sample program
TAPS = [("n", 1, 1), ("p", 1, 1), ("n", 2, 3)]


# the taps, and the tool's refusals by name
def draw_taps(build, folder, endings=("gds",)):
    program = tool(build)
    Path(folder).mkdir(parents=True, exist_ok=True)
    samples, refusals = [], {}
    for tap_type, rows, columns in TAPS:
        sample = Sample(f"{tap_type}tap_r{rows}_c{columns}")
        sample.kind = "tap"
        sample.parameters = [tap_type, rows, columns]
        arguments = ["pcell", "tap", "--type", tap_type, "--cuts", f"{rows}x{columns}"]
        for ending in endings:
            out = Path(folder) / f"{sample.name}.{ending}"
            result = subprocess.run([str(program), *arguments, "--out", str(out)], capture_output=True, text=True)
            if result.returncode != 0:
                refusals.setdefault(sample.name, []).append(
                    f"tumo {' '.join(arguments)} --out {out.name} failed: {result.stderr.strip()}"
                )
        samples.append(sample)
    return samples, refusals


def build_samples(build, folder):
    program = Path(build) / "tests" / "geometry" / "geometry_samples"
    if not program.is_file():
        raise Failure(f"{program} is missing: build the tool with its tests")
    result = subprocess.run([str(program), str(folder)], capture_output=True, text=True)
    if result.returncode != 0:
        raise Failure(f"{program} failed: {result.stderr.strip()}")
    return read_samples(folder)


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Failure(f"KLayout cannot read {path}: {error}")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise Failure(f"{path} has {len(tops)} top cells, not one")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise Failure(f"{path} has a database unit of {layout.dbu} um, not 0.001")
    return layout, tops[0]


# every shape of a flat GDS, as a count of keys
def gds_shapes(path):
    layout, top = read_gds(path)
    if top.child_instances() != 0:
        raise Failure(f"{path} places other cells, and tumo writes flat layouts")
    shapes = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_box():
                key = box_key(info.layer, info.datatype, shape.box)
            elif shape.is_polygon() or shape.is_simple_polygon():
                key = polygon_key(info.layer, info.datatype, shape.polygon)
            elif shape.is_text():
                key = text_key(info.layer, info.datatype, shape.text)
            else:
                key = ("other shape", info.layer, info.datatype, str(shape))
            shapes[key] += 1
    return top.name, shapes


# merged regions and texts by (layer, datatype), through any hierarchy
def gds_geometry(path):
    layout, top = read_gds(path)
    regions = {}
    texts = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        region = db.Region(shapes)
        region.merge()
        if not region.is_empty():
            regions[key] = region
        labels = top.begin_shapes_rec(index)
        labels.shape_flags = db.Shapes.STexts
        while not labels.at_end():
            text = labels.shape().text.transformed(labels.trans())
            texts[text_key(info.layer, info.datatype, text)] += 1
            labels.next()
    return regions, texts


def region(regions, name):
    return regions.get(LAYERS[name], db.Region())


def describe_key(key):
    kind, layer, datatype = key[0], key[1], key[2]
    return f"{kind} {layer}/{datatype} " + " ".join(str(v) for v in key[3:])


def run(main):
    try:
        sys.exit(main())
    except Failure as failure:
        print(f"BROKEN {failure}")
        sys.exit(BROKEN)


# the layouts that every geometry test must see, whatever else the sample program adds
def check_coverage(samples):
    seen = {(s.kind, *s.parameters) for s in samples}
    fets = [s.parameters for s in samples if s.kind == "fet"]
    for fet_type in FET_TYPES:
        for nf in (1, 2):
            widths = [w for t, w, l, n in fets if t == fet_type and n == nf]
            if 420 not in widths or not any(w > 420 for w in widths):
                raise Failure(f"the samples lack {fet_type} with nf = {nf} at the least and a wide W")
    for via in [("li1", "met1", 1, 1), ("li1", "met1", 2, 1), ("met1", "met4", 1, 1)]:
        if ("via", *via) not in seen:
            raise Failure(f"the samples lack the via {via[0]} to {via[1]} {via[2]}x{via[3]}")
    if ("ports",) not in seen:
        raise Failure("the samples lack the port sample")
