from pathlib import Path

import pytest

from nuxio import datasheet, liberty

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = {name: liberty.read(ROOT / "views" / "lib" / f"nuxio_{name}.lib") for name in datasheet.CORNERS}

FIGURES = {"vdd33_rise_fj": 140.0, "vdd33_fall_fj": -5.0, "vdd33_fj": 67.5, "driver_fj": 35.0,
           "kit_inv_vdd12_fj": 9.0, "kit_levelup_vdd33_fj": 390.0, "kit_levelup_vdd12_fj": 9.4,
           "delay_rise_ns": 0.105, "delay_fall_ns": 0.062, "kit_levelup_delay_rise_ns": 0.61,
           "kit_levelup_delay_fall_ns": 0.644}
ENERGIES = {("INV_X1", "typ"): FIGURES, ("INV_X1", "slow"): dict(FIGURES, vdd33_fj=56.1)}


def test_page_reads_the_liberty_at_the_stated_point():
    page = datasheet.cell_page("INV_X1", LIBRARIES, ENERGIES, {"INV_X1": 0.235}, {"INV_X1": 2}, "commit abc1234")
    timing = LIBRARIES["typ"].one("cell", "INV_X1").one("pin", "Y").one("timing")
    rise = liberty.lookup(timing.one("cell_rise"), 0.25, 0.01)
    assert f"| A to Y | typ | {rise:.3f} |" in page
    assert "| typ | VDD33 | 140.0 | -5.0 | 67.5 | 35.0 | 9.0 |" in page
    assert "| slow | VDD33 |" in page and "56.1" in page
    assert "on commit abc1234" in page
    assert "holds no device" not in page


def test_page_of_a_cell_with_no_device_says_so():
    page = datasheet.cell_page("TAP", LIBRARIES, {}, {"TAP": 0.0}, {"TAP": 0}, "commit abc1234")
    assert "## Timing" not in page and "## Energy" not in page
    assert "holds no device" in page


def test_missing_energy_figure_fails():
    broken = {key: {name: value for name, value in figures.items() if name != "driver_fj"}
              for key, figures in ENERGIES.items()}
    with pytest.raises(KeyError):
        datasheet.cell_page("INV_X1", LIBRARIES, broken, {"INV_X1": 0.235}, {"INV_X1": 2}, "commit abc1234")


def test_energy_report_lists_each_corner():
    page = datasheet.energy_page(["INV_X1", "TAP"], ENERGIES, LIBRARIES, "commit abc1234")
    assert "| INV_X1 | typ | 10 | 0.105 / 0.062 | 67.5 | none | 35.0 | 9.0 | 390.0 / 9.4 | 0.610 / 0.644 |" in page
    assert "| INV_X1 | slow |" in page and "| TAP |" not in page


def test_missing_lef_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no SIZE"):
        datasheet.size_of("INV_X1", tmp_path)


def test_commit_outside_git_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read the commit"):
        datasheet.run_name(tmp_path)


def test_flip_section_only_for_a_level_shifter():
    flips = {("LSUP_X1", "skew"): ({"delay_rise_ns": 0.761, "delay_fall_ns": 20.0, "delay_ns": 20.0}, []),
             ("LSUP_X1", "cold"): ({"delay_rise_ns": 0.835, "delay_fall_ns": 0.777, "delay_ns": 0.835}, [])}
    energies = {("LSUP_X1", corner): dict(FIGURES, vdd12_rise_fj=0.0, vdd12_fall_fj=8.8, vdd12_fj=4.4)
                for corner in datasheet.CORNERS}
    page = datasheet.cell_page("LSUP_X1", LIBRARIES, energies, {"LSUP_X1": 6.1}, {"LSUP_X1": 10}, "commit abc1234",
                               flips)
    assert "| cold | 0.835 | 0.777 |" in page and "| skew | 0.761 | 20.000 |" in page
    assert page.index("| cold |") < page.index("| skew |")
    inverter = datasheet.cell_page("INV_X1", LIBRARIES, ENERGIES, {"INV_X1": 0.235}, {"INV_X1": 2}, "commit abc1234",
                                   flips)
    assert "## Flip" not in inverter
