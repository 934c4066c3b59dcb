import importlib.util
from pathlib import Path

from nuxio.draw import Cell

ROOT = Path(__file__).resolve().parents[1]


def load_layout(name):
    """The cell that cells/NAME/layout.py builds, not yet written to GDS."""
    spec = importlib.util.spec_from_file_location(f"layout_{name}", ROOT / "cells" / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build()


def vdd12_cell(column):
    cell = Cell("NXVDD12", 6)
    cell.frame()
    cell.vdd12_pin(column, 1.26, 3.78)
    return cell
