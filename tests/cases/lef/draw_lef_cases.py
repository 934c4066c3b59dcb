import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from nuxio.layers import LAYERS  # noqa: E402

HEIGHT = 5040
EDGES = ("left", "right", "bottom", "top")
GATE_X = 700


class Sketch:
    def __init__(self, name, width, height=HEIGHT):
        self.name = name
        self.width = width
        self.height = height
        self.shapes = []  # (layer name, db.Box or db.Polygon)
        self.labels = []  # (layer name, text, x, y)
        self.parent = None
        self.boundary = True

    def box(self, layer, left, bottom, right, top):
        self.shapes.append((layer, db.Box(left, bottom, right, top)))

    def pin(self, metal, box, name, at):
        self.box(metal, *box)
        self.box(f"{metal}.pin", *box)
        self.labels.append((f"{metal}.text", name, *at))

    def transistor(self, gate_at, drain_at, poly_gap=None, drain_gap=None):
        """One gate under a contact at gate_at and its drain under a contact at drain_at.

        With poly_gap the poly pad stops that far right of the gate contact, and with drain_gap
        the Activ stops that far left of the drain contact.
        """
        x, y = gate_at
        self.box("Cont", x - 80, y - 80, x + 80, y + 80)
        pad_left = min(x, GATE_X) - 100 if poly_gap is None else x + 80 + poly_gap
        self.box("GatPoly", pad_left, y - 100, max(x, GATE_X) + 100, y + 100)
        self.box("GatPoly", GATE_X - 100, y - 100, GATE_X + 100, 3900)
        x, y = drain_at
        self.box("Cont", x - 80, y - 80, x + 80, y + 80)
        self.box("Activ", GATE_X - 250, 3000, x + 130 if drain_gap is None else x - 80 - drain_gap, 3700)

    def rails(self):
        self.pin("Metal1", (0, -220, self.width, 220), "VSS", (240, 0))
        self.pin("Metal1", (0, self.height - 220, self.width, self.height + 220), "VDD33", (240, self.height))

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        if self.boundary:
            cell.shapes(layout.layer(*LAYERS["Boundary"])).insert(db.Box(0, 0, self.width, self.height))
        for layer, shape in self.shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
        for layer, text, x, y in self.labels:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))
        if self.parent:
            wrapper = layout.create_cell(self.parent)
            wrapper.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0)))
        layout.write(str(path))


# CLEAN CELLS

def inverter(width=1440, height=HEIGHT, a=(135, 735, 345, 1365), a_at=(240, 1050), name="NXINV", gate_at=(240, 1050), **gaps):
    sketch = Sketch(name, width, height)
    sketch.rails()
    sketch.pin("Metal1", a, "A", a_at)
    sketch.pin("Metal1", (1095, 735, 1305, 4305), "Y", (1200, 2520))
    sketch.pin("Metal1", (900, 2400, 1305, 2640), "Y", (1000, 2520))
    sketch.box("Metal1", 1095, 4305, 1305, 4600)
    sketch.box("Metal1", 600, 1600, 800, 2200)
    sketch.box("Metal2", 620, 2000, 820, 3000)
    sketch.transistor(gate_at, (1200, 3300), **gaps)
    return sketch


def inverter12(a=(135, 735, 345, 1365), a_at=(240, 1050), metal2=True):
    sketch = Sketch("NXINV12", 1920)
    sketch.rails()
    if metal2:
        sketch.pin("Metal2", (620, 0, 820, HEIGHT), "VDD12", (720, 1000))
    sketch.box("Via2", 625, 2425, 815, 2615)
    sketch.pin("Metal3", (570, 2370, 870, 2670), "VDD12", (720, 2520))
    sketch.pin("Metal1", a, "A", a_at)
    sketch.pin("Metal1", (1575, 735, 1785, 4305), "Y", (1680, 2520))
    sketch.transistor(a_at, (1680, 3300))
    return sketch


def filler(name, width):
    sketch = Sketch(name, width)
    sketch.rails()
    return sketch


def track_ends():
    sketch = inverter(a=(135, 315, 345, 525), a_at=(240, 420), gate_at=(240, 420))
    sketch.pin("Metal1", (135, 4515, 345, 4725), "A", (240, 4620))
    return sketch


def gate_over_metal2():
    """A reaches its gate up through Via1, along Metal2 and down to a Metal1 island over the poly contact."""
    sketch = inverter(gate_at=(240, 2500))
    sketch.box("Metal1", 135, 2395, 345, 2605)
    sketch.box("Via1", 145, 960, 335, 1150)
    sketch.box("Metal2", 140, 955, 340, 2605)
    sketch.box("Via1", 145, 2405, 335, 2595)
    return sketch


def no_active():
    sketch = inverter()
    sketch.shapes = [shape for shape in sketch.shapes if shape[0] != "Activ"]
    return sketch


# FAULTS

def stray_pin():
    sketch = inverter()
    sketch.box("Metal1.pin", 600, 4000, 800, 4200)
    return sketch


def unknown_label():
    sketch = inverter()
    sketch.pin("Metal1", (600, 4000, 800, 4200), "B", (700, 4100))
    return sketch


def unlabelled_port():
    sketch = inverter()
    sketch.labels = [label for label in sketch.labels if label[1] != "A"]
    return sketch


def shorted_labels():
    sketch = inverter()
    sketch.labels.append(("Metal1.text", "Y", 240, 900))
    return sketch


def signal_past(edge):
    pins = {
        "left": ((-5, 1000, 200, 1400), (100, 1200)),
        "right": ((1240, 1000, 1445, 1400), (1340, 1200)),
        "bottom": ((1100, -5, 1300, 1000), (1200, 500)),
        "top": ((1100, 4000, 1300, HEIGHT + 5), (1200, 4500)),
    }
    box, at = pins[edge]
    sketch = inverter()
    sketch.pin("Metal2", box, "Y", at)
    return sketch


def rail_past(edge):
    boxes = {
        "left": (-5, -220, 0, 220),
        "right": (1440, HEIGHT - 220, 1445, HEIGHT + 220),
        "bottom": (0, -225, 1440, 0),
        "top": (0, HEIGHT, 1440, HEIGHT + 225),
    }
    sketch = inverter()
    sketch.box("Metal1.pin", *boxes[edge])
    return sketch


def off_grid_shape():
    sketch = inverter()
    sketch.box("Metal1", 601, 3000, 800, 3400)
    return sketch


def off_grid_label():
    return inverter(a_at=(240, 1051))


def slanted_metal():
    sketch = inverter()
    sketch.shapes.append(("Metal1", db.Polygon([db.Point(600, 3600), db.Point(800, 3600), db.Point(800, 3800)])))
    return sketch


def no_boundary():
    sketch = inverter()
    sketch.boundary = False
    return sketch


def boundary_offset():
    sketch = inverter()
    sketch.boundary = False
    sketch.box("Boundary", 0, 5, 1440, HEIGHT + 5)
    return sketch


def placed_inside():
    sketch = inverter()
    sketch.parent = "WRAP"
    return sketch


CASES = {
    "clean": inverter,
    "clean12": inverter12,
    "clean12_row": lambda: inverter12(a=(135, 735, 1305, 945), a_at=(240, 840)),
    "track_ends": track_ends,
    "gate_over_metal2": gate_over_metal2,
    "gate_apart": lambda: inverter(poly_gap=5),
    "gate_touching": lambda: inverter(poly_gap=0),
    "drain_apart": lambda: inverter(drain_gap=5),
    "drain_touching": lambda: inverter(drain_gap=0),
    "no_active": no_active,
    "tap": lambda: filler("TAP", 480),
    "fill2": lambda: filler("FILL2", 960),
    "width_wide": lambda: inverter(width=1445),
    "width_narrow": lambda: inverter(width=1435),
    "height_short": lambda: inverter(height=HEIGHT - 5),
    "height_tall": lambda: inverter(height=HEIGHT + 5),
    "off_grid_shape": off_grid_shape,
    "off_grid_label": off_grid_label,
    "pin_past_left_metal1": lambda: inverter(a=(-5, 735, 345, 1365)),
    **{f"signal_past_{edge}": (lambda edge=edge: signal_past(edge)) for edge in EDGES},
    **{f"rail_past_{edge}": (lambda edge=edge: rail_past(edge)) for edge in EDGES},
    "label_outside": lambda: inverter(a_at=(240, 1370)),
    "unlabelled_port": unlabelled_port,
    "unknown_label": unknown_label,
    "stray_pin": stray_pin,
    "shorted_labels": shorted_labels,
    "one_access": lambda: inverter(a=(135, 735, 345, 1000), a_at=(240, 840)),
    "enclosure_bottom": lambda: inverter(a=(135, 740, 345, 1365)),
    "enclosure_top": lambda: inverter(a=(135, 735, 345, 1360)),
    "enclosure_left": lambda: inverter(a=(140, 735, 345, 1365)),
    "enclosure_right": lambda: inverter(a=(135, 735, 340, 1365)),
    "vdd12_column_right": lambda: inverter12(a=(135, 735, 825, 945), a_at=(240, 840)),
    "vdd12_column_left": lambda: inverter12(a=(615, 735, 1305, 945), a_at=(1200, 840)),
    "vdd12_column_only": lambda: inverter12(a=(615, 735, 825, 1365), a_at=(720, 1050)),
    "vdd12_no_metal2": lambda: inverter12(metal2=False),
    "slanted_metal": slanted_metal,
    "no_boundary": no_boundary,
    "boundary_offset": boundary_offset,
    "placed_inside": placed_inside,
    "other_name": lambda: inverter(name="OTHER"),
}


def draw_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for case, build in CASES.items():
        paths[case] = folder / f"{case}.gds"
        build().write(paths[case])
    paths["garbled"] = folder / "garbled.gds"
    paths["garbled"].write_text("this is not a GDS stream\n")
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: draw_lef_cases.py FOLDER")
    for case, path in draw_all(sys.argv[1]).items():
        print(f"{case}: {path}")
