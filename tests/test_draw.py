import importlib.util
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

from nuxio.draw import Box, Cell, DrawError
from nuxio.layers import LAYERS
from nuxio.rules import table

ROOT = Path(__file__).resolve().parents[1]
RUN_DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


def load_layout(cell):
    spec = importlib.util.spec_from_file_location(f"layout_{cell}", ROOT / "cells" / cell / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build()


def region(cell, layer):
    return db.Region(cell.top.shapes(cell.layer(layer)))


def um_box(box):
    return Box(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


# CUT ARRAYS

def test_cut_count_at_an_exact_fit_and_one_step_short():
    cell = Cell("NXTEST", 4)
    rules = table()
    span = 3 * rules["Cnt.a"] + 2 * rules["Cnt.b"]
    assert cell.cut_count("Cont", span) == 3
    assert cell.cut_count("Cont", round(span - rules.grid, 4)) == 2


def test_no_room_for_a_cut_fails():
    cell = Cell("NXTEST", 4)
    with pytest.raises(DrawError, match="no room"):
        cell.cut_count("Via1", round(table()["V1.a"] - table().grid, 4))


def test_off_grid_coordinate_fails():
    cell = Cell("NXTEST", 4)
    with pytest.raises(DrawError, match="off the"):
        cell.rect("Metal1", Box(0, 0, 0.161, 0.5))


def test_short_channel_fails():
    cell = Cell("NXTEST", 4)
    with pytest.raises(DrawError, match="below the kit minimum"):
        cell.mos("nmos", 0.96, 0.5, 1.0, length=round(table()["Gat.a3"] - table().grid, 4))


# ROW FRAME OF THE DRAWN CELLS

@pytest.mark.parametrize("name", ["INV_X1", "TAP"])
def test_frame_follows_the_template(name):
    cell = load_layout(name)
    template = table().template
    assert cell.width == pytest.approx(cell.sites * template["site_width"])
    assert um_box(region(cell, "Boundary").bbox()) == Box(0, 0, cell.width, template["height"])
    assert um_box(region(cell, "ThickGateOx").bbox()) == Box(0, 0, cell.width, template["height"])
    assert um_box(region(cell, "NWell").bbox()) == Box(
        0, template["nwell_bottom"], cell.width, round(template["height"] + template["nwell_extension"], 4))
    rails = {name: cell.pins[name][0][1] for name in ("VSS", "VDD33")}
    half = template["rail_width"] / 2
    assert rails["VSS"] == Box(0, -half, cell.width, half)
    assert rails["VDD33"] == Box(0, template["height"] - half, cell.width, template["height"] + half)


@pytest.mark.parametrize("name", ["INV_X1", "TAP"])
def test_no_metal2_or_metal3_without_a_vdd12_pin(name):
    cell = load_layout(name)
    assert region(cell, "Metal2").is_empty() and region(cell, "Metal3").is_empty()


@pytest.mark.parametrize("name", ["INV_X1", "TAP"])
def test_activ_in_the_nwell_keeps_its_margin_from_the_side_edges(name):
    cell = load_layout(name)
    rules = table()
    activ = region(cell, "Activ") & region(cell, "NWell")
    box = um_box(activ.bbox())
    assert box.left >= rules["NW.c1"] - 1e-9 and cell.width - box.right >= rules["NW.c1"] - 1e-9


# VDD12 PIN

def vdd12_cell(column):
    cell = Cell("NXVDD12", 6)
    cell.frame()
    cell.vdd12_pin(column, 1.26, 3.78)
    return cell


def test_vdd12_pin_encloses_its_via():
    rules = table()
    cell = vdd12_cell(1)
    via = um_box(region(cell, "Via2").bbox())
    strip = um_box(region(cell, "Metal2").bbox())
    landing = um_box(region(cell, "Metal3").bbox())
    assert via.centre == pytest.approx((cell.column_x(1), rules.template["vdd12_y"]))
    assert via.left - strip.left >= rules["V2.c"] - 1e-9 and strip.right - via.right >= rules["V2.c"] - 1e-9
    assert via.bottom - landing.bottom >= rules["M3.c"] - 1e-9
    assert via.left - landing.left >= rules["M3.c1"] - 1e-9
    assert landing.width * landing.height >= rules["M3.d"] - 1e-9
    assert set(cell.pins["VDD12"][index][0] for index in range(2)) == {"Metal2", "Metal3"}


def test_vdd12_landing_past_the_side_edge_fails():
    with pytest.raises(DrawError, match="landing leaves the cell"):
        vdd12_cell(0)


def test_vdd12_pin_too_short_for_its_area_fails():
    cell = Cell("NXVDD12", 6)
    y = table().template["vdd12_y"]
    with pytest.raises(DrawError, match="M2.d"):
        cell.vdd12_pin(1, y, y)


def test_vdd12_pin_is_clean_in_the_kit_deck(tmp_path):
    gds = vdd12_cell(1).write(tmp_path / "NXVDD12.gds")
    done = subprocess.run([sys.executable, str(RUN_DRC), f"--path={gds}", f"--run_dir={tmp_path}",
                           "--no_density", "--run_mode=deep", "--density_thr=1"],
                          capture_output=True, text=True, timeout=180)
    reports = list(tmp_path.glob("*.lyrdb"))
    assert reports, done.stdout[-2000:] + done.stderr[-2000:]
    markers = [item.findtext("category") for item in ET.parse(reports[0]).getroot().iter("item")]
    assert markers == []
