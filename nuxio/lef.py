import argparse
import sys
from pathlib import Path

import klayout.db as db

from nuxio import cdl
from nuxio.layers import LAYERS
from nuxio.rules import table

ROOT = Path(__file__).resolve().parent.parent
SITE_FILE = "nuxio_site.lef"

METALS = ("Metal1", "Metal2", "Metal3")
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
USES = {"VDD33": "POWER", "VDD12": "POWER", "VSS": "GROUND"}
RAILS = ("VDD33", "VSS")
LINKS = (
    ("Metal1", "Cont"), ("Cont", "GatPoly"), ("Cont", "Diffusion"),
    ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"),
)

HEADER = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']


class LefError(Exception):
    def __init__(self, cell, problems):
        self.cell = cell
        self.problems = list(problems)
        super().__init__("\n".join(f"{cell}: {problem}" for problem in self.problems))


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def um(value, dbu=0.001):
    text = f"{value * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def macro_class(cell):
    if cell == "TAP":
        return "CORE WELLTAP"
    if cell.startswith("FILL"):
        return "CORE SPACER"
    return "CORE"


# SCHEMATIC

def read_cdl(path, cell):
    """Return the ports of CELL in order and their PININFO directions."""
    path = Path(path)
    if not path.is_file():
        raise LefError(cell, [f"schematic {shown(path)} does not exist"])
    try:
        _, ports, heads = cdl.header(cell, path)
    except cdl.CdlError as error:
        raise LefError(cell, [str(error).removeprefix(f"{cell}: ")])

    problems = []
    if not ports:
        problems.append(f".SUBCKT {cell} in {shown(path)} has no ports")
    if "PININFO" not in heads:
        raise LefError(cell, problems + [f"{shown(path)} has no *.PININFO line for {cell}"])
    pininfo = {}
    for name, letter in heads["PININFO"].items():
        if letter.upper() not in DIRECTIONS:
            problems.append(f"{shown(path)}: PININFO entry '{name}:{letter}' is not NAME:I, NAME:O or NAME:B")
        else:
            pininfo[name] = DIRECTIONS[letter.upper()]
    for port in ports:
        if port not in heads["PININFO"]:
            problems.append(f"PININFO in {shown(path)} gives no direction for port {port}")
    for name in pininfo:
        if name not in ports:
            problems.append(f"PININFO in {shown(path)} names {name}, which is not a port of {cell}")
    if problems:
        raise LefError(cell, problems)
    return ports, pininfo


# LAYOUT

class Layout:
    def __init__(self, path, cell):
        path = Path(path)
        if not path.is_file():
            raise LefError(cell, [f"layout {shown(path)} does not exist"])
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LefError(cell, [f"cannot read {shown(path)}: {error}"]) from None
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise LefError(cell, [f"{shown(path)} has no cell {cell}"])
        if not self.top.is_top():
            raise LefError(cell, [f"cell {cell} in {shown(path)} is placed inside another cell"])
        self.dbu = self.layout.dbu

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def labels(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return []
        found = []
        shapes = self.top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, db.Point(text.x, text.y)))
            shapes.next()
        return found

    def off_grid(self, grid):
        """Yield (layer, x, y) for the first off-grid coordinate on every layer."""
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                points = []
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    points = [db.Point(text.x, text.y)]
                elif shape.polygon is not None:
                    points = [edge.p1 for edge in shape.polygon.transformed(shapes.trans()).each_edge()]
                bad = next((point for point in points if point.x % grid or point.y % grid), None)
                if bad is not None:
                    yield f"{info.layer}/{info.datatype}", bad.x, bad.y
                    break
                shapes.next()


def rectangles(region, what, problems):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_convex(db.Polygon.PO_any):
            if piece.is_box():
                boxes.append(piece.bbox())
            else:
                problems.append(f"{what} has a non-Manhattan shape near ({um(piece.bbox().left)}, {um(piece.bbox().bottom)})")
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


# ANTENNA AREAS

def conductors(layout):
    """Return the conducting regions by layer, with Activ split into gates and diffusion."""
    active, poly = layout.region("Activ"), layout.region("GatPoly")
    found = {name: layout.region(name) for name in ("Metal1", "Cont", "Via1", "Metal2", "Via2", "Metal3")}
    found["GatPoly"] = poly
    found["Diffusion"] = active - poly
    return found, active & poly


def reach(found, seeds):
    """Return the conductors connected to the seed shapes, by layer."""
    net = {name: found[name].interacting(seeds[name]) if name in seeds else db.Region() for name in found}
    grown = True
    while grown:
        grown = False
        for first, second in LINKS:
            for source, target in ((first, second), (second, first)):
                joined = found[target].interacting(net[target] + net[source])
                if joined.count() > net[target].count():
                    net[target] = joined
                    grown = True
    return net


def antenna_areas(found, gates, pins):
    """Return the gate area and the diffusion area, in dbu squared, that the pin shapes reach."""
    net = reach(found, {metal: db.Region(polygons) for metal, polygons in pins.items() if polygons})
    return (net["GatPoly"] & gates).area(), net["Diffusion"].area()


def area_text(value, dbu):
    text = f"{value * dbu * dbu:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


# CHECKS AND MACRO

def build_macro(cell, gds_path, cdl_path):
    """Check the cell and return its LEF text, or raise LefError."""
    rules = table()
    template = rules.template
    ports, directions = read_cdl(cdl_path, cell)
    layout = Layout(gds_path, cell)
    dbu = layout.dbu

    def dbu_of(value):
        return round(value / dbu)

    def point(where):
        return f"({um(where.x, dbu)}, {um(where.y, dbu)})"

    def box_text(box):
        return f"({um(box.left, dbu)} {um(box.bottom, dbu)} {um(box.right, dbu)} {um(box.top, dbu)})"

    # boundary
    boundary = layout.region("Boundary")
    if boundary.is_empty():
        raise LefError(cell, [f"{shown(gds_path)} has no boundary on {'/'.join(map(str, LAYERS['Boundary']))}"])
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(cell, ["the boundary is not a single box"])
    outline = boundary.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(cell, [f"the boundary starts at ({um(outline.left, dbu)}, {um(outline.bottom, dbu)}), not at (0, 0)"])
    width, height = outline.width(), outline.height()

    problems = []
    if height != dbu_of(template["height"]):
        problems.append(f"height {um(height, dbu)} differs from the row height {template['height']}")
    if width % dbu_of(template["site_width"]):
        problems.append(f"width {um(width, dbu)} is not a whole number of {template['site_width']} sites")

    # grid
    for layer, x, y in layout.off_grid(dbu_of(template["grid"])):
        problems.append(f"coordinate ({um(x, dbu)}, {um(y, dbu)}) on {layer} is off the {template['grid']} grid")

    # labels and pin shapes
    owners = {}
    pieces = {}
    labelled = set()
    for metal in METALS:
        pieces[metal] = list(layout.region(f"{metal}.pin").each())
        owners[metal] = [set() for _ in pieces[metal]]
        for name, where in layout.labels(f"{metal}.text"):
            if name not in ports:
                problems.append(f"label {name} on {metal}.text names no port of the schematic")
                continue
            labelled.add(name)
            hits = [number for number, polygon in enumerate(pieces[metal]) if polygon.inside(where)]
            if not hits:
                problems.append(f"label {name} at {point(where)} lies outside every {metal}.pin shape")
            for number in hits:
                owners[metal][number].add(name)

    shapes = {port: {metal: [] for metal in METALS} for port in ports}
    for metal in METALS:
        for polygon, names in zip(pieces[metal], owners[metal]):
            if not names:
                problems.append(f"{metal}.pin shape {box_text(polygon.bbox())} carries no label")
            elif len(names) > 1:
                problems.append(f"{metal}.pin shape {box_text(polygon.bbox())} carries labels of several ports: {', '.join(sorted(names))}")
            for name in names:
                shapes[name][metal].append(polygon)

    for port in ports:
        if port not in labelled:
            problems.append(f"port {port} has no label")
        elif not any(shapes[port].values()):
            problems.append(f"port {port} has no pin shape")

    # pin extent
    overhang = dbu_of(template["rail_width"] / 2)
    for port in ports:
        reach = overhang if port in RAILS else 0
        for metal in METALS:
            for polygon in shapes[port][metal]:
                box = polygon.bbox()
                edges = []
                if box.left < 0:
                    edges.append("left")
                if box.right > width:
                    edges.append("right")
                if box.bottom < -reach:
                    edges.append("bottom")
                if box.top > height + reach:
                    edges.append("top")
                for edge in edges:
                    problems.append(f"pin {port} shape {box_text(box)} on {metal}.pin reaches past the {edge} edge of the boundary")

    # access points
    if "VDD12" in ports and "VDD12" in labelled and not shapes["VDD12"]["Metal2"]:
        problems.append("pin VDD12 has no Metal2.pin shape")
    columns = []
    track_x = dbu_of(template["m2_offset"])
    while track_x < width:
        columns.append(track_x)
        track_x += dbu_of(template["m2_pitch"])
    rows = [dbu_of(k * template["track_pitch"]) for k in range(1, template["tracks"])]
    blocked = set()
    if "VDD12" in ports:
        for polygon in shapes["VDD12"]["Metal2"]:
            box = polygon.bbox()
            blocked.update(x for x in columns if box.left <= x <= box.right)
    half = dbu_of(rules["V1.a"] / 2 + rules["V1.c"])
    for port in ports:
        if USES.get(port, "SIGNAL") != "SIGNAL" or not shapes[port]["Metal1"]:
            continue
        metal = db.Region(shapes[port]["Metal1"])
        access = [
            (x, y) for y in rows for x in columns
            if x not in blocked and (db.Region(db.Box(x - half, y - half, x + half, y + half)) - metal).is_empty()
        ]
        if len(access) < 2:
            where = " off the VDD12 column" if blocked else ""
            found = ", ".join(f"({um(x, dbu)}, {um(y, dbu)})" for x, y in access) or "none"
            problems.append(f"pin {port} has {len(access)} Metal1 access point{'' if len(access) == 1 else 's'}{where}, 2 are needed (found: {found})")

    # antenna areas
    antenna = {}
    found, gates = conductors(layout)
    for port in ports:
        if USES.get(port, "SIGNAL") != "SIGNAL" or not any(shapes[port].values()):
            continue
        gate_area, diffusion_area = antenna_areas(found, gates, shapes[port])
        direction = directions[port]
        if direction == "INPUT" and not gate_area:
            problems.append(f"input {port} reaches no gate (GatPoly over Activ)")
        elif direction == "OUTPUT" and not diffusion_area:
            problems.append(f"output {port} reaches no drain diffusion (Activ outside the gates)")
        elif not gate_area and not diffusion_area:
            problems.append(f"pin {port} reaches neither a gate nor a diffusion")
        layers = [metal for metal in METALS if shapes[port][metal]]
        lines = [f"    ANTENNADIFFAREA {area_text(diffusion_area, dbu)} LAYER {metal} ;" for metal in layers if diffusion_area]
        if gate_area:
            lines.append("    ANTENNAMODEL OXIDE1 ;")
            lines += [f"      ANTENNAGATEAREA {area_text(gate_area, dbu)} LAYER {metal} ;" for metal in layers]
        antenna[port] = lines

    # rectangles
    ports_text = []
    for port in ports:
        use = USES.get(port, "SIGNAL")
        lines = [f"  PIN {port}", f"    DIRECTION {directions[port]} ;", f"    USE {use} ;"]
        if port in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        lines += antenna.get(port, [])
        lines.append("    PORT")
        for metal in METALS:
            if shapes[port][metal]:
                lines.append(f"      LAYER {metal} ;")
                for box in rectangles(db.Region(shapes[port][metal]), f"pin {port} on {metal}.pin", problems):
                    lines.append(f"        RECT {um(box.left, dbu)} {um(box.bottom, dbu)} {um(box.right, dbu)} {um(box.top, dbu)} ;")
        lines += ["    END", f"  END {port}"]
        ports_text += lines

    obstruction = []
    for metal in METALS:
        free = layout.region(metal) - layout.region(f"{metal}.pin")
        boxes = rectangles(free, f"drawn {metal}", problems)
        if boxes:
            obstruction.append(f"    LAYER {metal} ;")
            for box in boxes:
                obstruction.append(f"      RECT {um(box.left, dbu)} {um(box.bottom, dbu)} {um(box.right, dbu)} {um(box.top, dbu)} ;")

    if problems:
        raise LefError(cell, problems)

    lines = [
        f"# Generated by nuxio/lef.py from {shown(gds_path)} and {shown(cdl_path)}.",
        *HEADER,
        "",
        f"MACRO {cell}",
        f"  CLASS {macro_class(cell)} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {um(width, dbu)} BY {um(height, dbu)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template['site']} ;",
        *ports_text,
    ]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_text():
    template = table().template
    return "\n".join([
        "# Generated by nuxio/lef.py from the row template in rules/sg13g2.toml.",
        *HEADER,
        "",
        f"SITE {template['site']}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {template['site_width']:g} BY {template['height']:g} ;",
        f"END {template['site']}",
        "",
        "END LIBRARY",
        "",
    ])


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nuxio.lef", description="Write LEF abstracts of Nuxio cells.")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    parser.add_argument("--site", action="store_true", help=f"also write {SITE_FILE}")
    parser.add_argument("--gds-dir", default="build/gds", type=Path)
    parser.add_argument("--cdl-dir", default="cells", type=Path)
    parser.add_argument("--out", default="views/lef", type=Path)
    options = parser.parse_args(argv)
    if not options.cells and not options.site:
        parser.error("name at least one cell or give --site")

    options.out.mkdir(parents=True, exist_ok=True)
    if options.site:
        target = options.out / SITE_FILE
        target.write_text(site_text())
        print(f"wrote {shown(target)}")

    failed = 0
    for cell in options.cells:
        try:
            text = build_macro(cell, options.gds_dir / f"{cell}.gds", options.cdl_dir / cell / f"{cell}.cdl")
        except LefError as error:
            print(error, file=sys.stderr)
            failed += 1
            continue
        target = options.out / f"{cell}.lef"
        target.write_text(text)
        print(f"wrote {shown(target)}")

    if failed:
        print(f"{failed} of {len(options.cells)} cells failed, their LEF was not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
