"""Cells that must stand alone in the kit's deck, side by side in one flat GDS."""

import importlib.util
from pathlib import Path

import klayout.db as db

from nuxio.draw import Box, Cell

ROOT = Path(__file__).resolve().parents[3]
TOP = "NXLONE"
PITCH = 20.0  # um between cases, beyond every spacing rule of the deck


def cell_script(name):
    spec = importlib.util.spec_from_file_location(f"layout_{name}", ROOT / "cells" / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build()


def vdd12_pin():
    cell = Cell("NXVDD12", 6)
    cell.frame()
    cell.vdd12_pin(1, 1.26, 3.78)
    return cell


def fill1_oxide_at_edges():
    """FILL1 with its ThickGateOx cut back to the side edges, 0.48 um wide."""
    cell = cell_script("FILL1")
    oxide = cell.top.shapes(cell.layer("ThickGateOx"))
    oxide.clear()
    cell.rect("ThickGateOx", Box(0, 0, cell.width, cell.height))
    return cell


# case name -> (drawing, rules it must trip)
CASES = {
    "vdd12_pin": (vdd12_pin, set()),
    "fill1": (lambda: cell_script("FILL1"), set()),
    "fill1_oxide_at_edges": (fill1_oxide_at_edges, {"TGO.f"}),
}


def draw(path):
    """Write the flat GDS; return case name -> outline in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    outlines = {}
    for index, (name, (drawing, _)) in enumerate(CASES.items()):
        source = drawing()
        target = layout.create_cell(name)
        target.copy_tree(source.top)
        shift = db.DCplxTrans(1, 0, False, index * PITCH, 0)
        instance = top.insert(db.DCellInstArray(target.cell_index(), shift))
        outlines[name] = instance.dbbox()
    top.flatten(True)
    layout.write(str(path))
    return outlines
