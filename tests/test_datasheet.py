import re
import subprocess
import sys
import tomllib
import types
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

import nuxio
from nuxio import characterize, datasheet, liberty, pictures, spice
from nuxio.layers import LAYERS
from schematic_views import made_up_result

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
LIBRARIES = {name: liberty.read(ROOT / "views" / "lib" / f"nuxio_{name}.lib") for name in datasheet.CORNERS}
TABLE = spice.corners()
SVG = "{http://www.w3.org/2000/svg}"

FIGURES = {"vdd33_rise_fj": 140.0, "vdd33_fall_fj": -5.0, "vdd33_fj": 67.5, "driver_fj": 35.0,
           "kit_inv_vdd12_fj": 9.0, "kit_levelup_vdd33_fj": 390.0, "kit_levelup_vdd12_fj": 9.4,
           "delay_rise_ns": 0.105, "delay_fall_ns": 0.062, "kit_levelup_delay_rise_ns": 0.61,
           "kit_levelup_delay_fall_ns": 0.644, "input_rise_ns": 0.058, "input_fall_ns": 0.032,
           "kit_inv_delay_rise_ns": 0.047, "kit_inv_delay_fall_ns": 0.044, "kit_inv_input_rise_ns": 0.026,
           "kit_inv_input_fall_ns": 0.021}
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
    assert "| INV_X1 | typ | 67.5 | none | 35.0 | 9.0 | 390.0 / 9.4 |" in page
    assert "| INV_X1 | slow |" in page and "| TAP |" not in page


def test_energy_report_puts_the_kit_inverter_delay_beside_each_row():
    page = datasheet.energy_page(["INV_X1"], ENERGIES, LIBRARIES, "commit abc1234")
    header = next(line for line in page.splitlines() if line.startswith("| cell | corner | load (fF) |"))
    columns = [cell.strip() for cell in header.strip("|").split("|")]
    assert "sg13g2_inv_1, delay rise / fall (ns)" in columns and "input slew rise / fall (ns)" in columns
    row = next(line for line in page.splitlines() if line.startswith("| INV_X1 | typ | 10 |"))
    values = [cell.strip() for cell in row.strip("|").split("|")]
    assert values[columns.index("sg13g2_inv_1, delay rise / fall (ns)")] == "0.047 / 0.044"
    assert values[columns.index("input slew rise / fall (ns)")] == "0.058 / 0.032"
    assert values[columns.index("delay rise / fall (ns)")] == "0.105 / 0.062"
    assert "ideal ramp of 100 ps" in page


def test_energy_report_without_the_kit_inverter_delay_fails():
    broken = {key: {name: value for name, value in figures.items() if name != "kit_inv_delay_fall_ns"}
              for key, figures in ENERGIES.items()}
    with pytest.raises(KeyError):
        datasheet.energy_page(["INV_X1"], broken, LIBRARIES, "commit abc1234")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no SIZE"):
        datasheet.size_of("INV_X1", tmp_path)


def test_commit_outside_git_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read the commit"):
        datasheet.run_name(tmp_path)


def test_commit_leaves_out_changes_to_the_generated_files_only(tmp_path):
    def git(*words):
        subprocess.run(["git", "-c", "user.name=nuxio test", "-c", "user.email=test@nuxio.invalid", *words],
                       cwd=tmp_path, check=True, capture_output=True)

    (tmp_path / "doc" / "datasheets").mkdir(parents=True)
    (tmp_path / "doc" / "datasheets" / "INV_X1.md").write_text("old\n")
    (tmp_path / "cell.py").write_text("old\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-qm", "first")
    (tmp_path / "doc" / "datasheets" / "INV_X1.md").write_text("new\n")
    assert "uncommitted" not in datasheet.run_name(tmp_path, datasheet.GENERATED)
    assert "uncommitted" in datasheet.run_name(tmp_path)
    (tmp_path / "cell.py").write_text("new\n")
    assert "uncommitted" in datasheet.run_name(tmp_path, datasheet.GENERATED)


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


# CORNERS

def corner_table(page):
    start = page.index("| corner | process |")
    rows = page[start:].split("\n\n")[0].splitlines()[2:]
    return [[cell.strip() for cell in row.strip("|").split("|")] for row in rows]


def lsup_page(flips=None, missed=None):
    energies = {("LSUP_X1", corner): dict(FIGURES, vdd12_rise_fj=-0.1, vdd12_fall_fj=8.8, vdd12_fj=4.4)
                for corner in datasheet.CORNERS}
    return datasheet.cell_page("LSUP_X1", LIBRARIES, energies, {"LSUP_X1": 6.1}, {"LSUP_X1": 10},
                               "commit abc1234", flips, TABLE, missed)


FLIPS = {("LSUP_X1", corner): ({"delay_rise_ns": 0.38, "delay_fall_ns": 0.61, "delay_ns": 0.61}, [])
         for corner in datasheet.FLIP_CORNERS}


@pytest.mark.parametrize("cell, names", [("INV_X1", ["typ", "slow", "fast"]),
                                         ("LSUP_X1", ["typ", "slow", "cold", "skew", "fast"])])
def test_corner_table_follows_the_limits_file(cell, names):
    with open(ROOT / "signoff" / "nuxio.limits.toml", "rb") as handle:
        limits = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if cell == "LSUP_X1":
        page = lsup_page(FLIPS)
    else:
        page = datasheet.cell_page(cell, LIBRARIES, ENERGIES, {cell: 0.2}, {cell: 2}, "commit abc1234", None, TABLE)
    rows = corner_table(page)
    assert [row[0] for row in rows] == names
    for name, process, vdd33, vdd12, temperature in rows:
        entry = limits[name]
        assert process == entry["process"]
        assert float(vdd33) == entry["vdd"] and float(vdd12) == entry["params"]["vdd12"]
        assert float(temperature) == entry["temp"]


def test_corner_missing_from_the_limits_fails():
    table = {name: corner for name, corner in TABLE.items() if name != "fast"}
    with pytest.raises(datasheet.DatasheetError, match="no corner fast"):
        datasheet.sheet_corners("INV_X1", None, table)


# LEAKAGE UNIT

def test_leakage_power_of_1_2_nw_at_1_2_v_is_1_na():
    library = LIBRARIES["typ"]
    assert datasheet.leakage_na(1.2, "VDD12", library, TABLE["typ"]) == pytest.approx(1.0)
    assert datasheet.leakage_na(1.2, "VDD33", library, TABLE["typ"]) == pytest.approx(1.2 / 3.3)


def test_liberty_row_in_na_by_its_own_supply():
    page = lsup_page(FLIPS)
    assert "| corner | input state | supply | leakage (nA) |" in page and "(pW)" not in page
    for corner, supply, volts in [("typ", "VDD12", 1.2), ("slow", "VDD12", 1.08), ("slow", "VDD33", 3.0)]:
        groups = LIBRARIES[corner].one("cell", "LSUP_X1").all("leakage_power")
        power = next(group.number("value") for group in groups
                     if group.attributes["when"] == "!A" and group.attributes["related_pg_pin"] == supply)
        assert f"| {corner} | !A | {supply} | {power / volts:.3g} |" in page


def test_swapped_supply_voltage_in_the_liberty_fails():
    text = (ROOT / "views" / "lib" / "nuxio_typ.lib").read_text()
    swapped = text.replace("voltage_map (VDD33, 3.3);", "voltage_map (VDD33, 1.2);").replace(
        "voltage_map (VDD12, 1.2);", "voltage_map (VDD12, 3.3);")
    assert swapped != text
    with pytest.raises(datasheet.DatasheetError, match="maps VDD12 to 3.3 V, the corner gives it 1.2 V"):
        datasheet.leakage_na(1.2, "VDD12", liberty.parse(swapped), TABLE["typ"])


def test_leakage_in_picowatts_is_converted():
    text = (ROOT / "views" / "lib" / "nuxio_typ.lib").read_text().replace('"1nW"', '"1pW"')
    assert datasheet.leakage_na(1200, "VDD12", liberty.parse(text), TABLE["typ"]) == pytest.approx(1.0)


@pytest.mark.parametrize("unit", ['"1 nJ"', '"3nW"', '""'])
def test_garbled_leakage_unit_fails(unit):
    text = (ROOT / "views" / "lib" / "nuxio_typ.lib").read_text().replace('"1nW"', unit)
    with pytest.raises(datasheet.DatasheetError, match="not a power unit"):
        datasheet.leakage_na(1.2, "VDD12", liberty.parse(text), TABLE["typ"])


def test_supply_without_a_voltage_map_fails():
    text = (ROOT / "views" / "lib" / "nuxio_typ.lib").read_text().replace("voltage_map (VDD12, 1.2);", "")
    with pytest.raises(datasheet.DatasheetError, match="no voltage_map for VDD12"):
        datasheet.leakage_na(1.2, "VDD12", liberty.parse(text), TABLE["typ"])


# NEGATIVE ENERGY

def test_negative_energy_is_explained():
    assert "charge returned to the supply through coupling" in lsup_page(FLIPS)
    positive = {key: dict(figures, vdd33_fall_fj=0.04) for key, figures in ENERGIES.items()}
    page = datasheet.cell_page("INV_X1", LIBRARIES, positive, {"INV_X1": 0.2}, {"INV_X1": 2}, "commit abc1234")
    assert "charge returned" not in page and "| -0.0 |" not in page


# SPECIFICATION ROWS MISSED

def missed(pending, flips=FLIPS, energies=None, config=datasheet.CONFIG):
    energies = energies or {("LSUP_X1", corner): dict(FIGURES, vdd12_fj=4.4) for corner in datasheet.CORNERS}
    return datasheet.missed_rows(["INV_X1", "LSUP_X1", "TAP"], energies, flips, {"LSUP_X1": 6.1}, pending, config)


def test_missed_row_is_named_with_its_limit_and_the_sheet_figure():
    rows = missed(CASES / "pending_missed")
    assert rows["INV_X1"] == [] and rows["TAP"] == []
    by_name = {row.name: row for row in rows["LSUP_X1"]}
    assert list(by_name) == ["lsup_x1_delay_typ", "lsup_x1_delay_slow", "lsup_x1_area"]
    typical = by_name["lsup_x1_delay_typ"]
    assert typical.limit == "at most 0.5 ns" and typical.corners == ["typ"]
    assert typical.measured == "0.610 ns at typ, past the limit (lsup_x1_timing bench)"
    area = by_name["lsup_x1_area"]
    assert area.limit == "at most 40 um2"
    assert area.measured == "from the pending list: LSUP_X1 takes 19 sites against 40 um2"
    page = lsup_page(FLIPS, rows)
    assert "| lsup_x1_delay_typ | lsup_x1_timing.delay_ns | at most 0.5 ns | typ | 0.610 ns at typ" in page
    assert "| lsup_x1_area | LSUP_X1.area_um2 | at most 40 um2 |" in page


@pytest.mark.parametrize("delay, past", [(0.501, True), (0.5, False)])
def test_sheet_figure_just_past_the_limit(delay, past):
    flips = {("LSUP_X1", "typ"): ({"delay_rise_ns": 0.3, "delay_fall_ns": delay, "delay_ns": delay}, [])}
    row = next(row for row in missed(CASES / "pending_missed", flips)["LSUP_X1"] if row.name == "lsup_x1_delay_typ")
    assert ("past the limit" in row.measured) == past


@pytest.mark.parametrize("cold, skew, expected", [(1.3, 0.9, "greatest 1.300 ns at cold"),
                                                   (0.9, 1.3, "greatest 1.300 ns at skew")])
def test_greatest_figure_over_the_row_corners(cold, skew, expected):
    flips = dict(FLIPS)
    flips[("LSUP_X1", "cold")] = ({"delay_rise_ns": cold, "delay_fall_ns": 0.5, "delay_ns": cold}, [])
    flips[("LSUP_X1", "skew")] = ({"delay_rise_ns": skew, "delay_fall_ns": 0.5, "delay_ns": skew}, [])
    row = next(row for row in missed(CASES / "pending_missed", flips)["LSUP_X1"] if row.name == "lsup_x1_delay_slow")
    assert row.measured == f"{expected}, past the limit (lsup_x1_timing bench)"


@pytest.mark.parametrize("typical, slow, expected", [(40.0, 50.0, "least 40.0 fJ at typ"),
                                                      (50.0, 40.0, "least 40.0 fJ at slow")])
def test_least_figure_against_a_lower_limit(typical, slow, expected):
    energies = {("INV_X1", "typ"): dict(FIGURES, vdd33_fj=typical), ("INV_X1", "slow"): dict(FIGURES, vdd33_fj=slow)}
    rows = missed(CASES / "pending_floor", energies=energies, config=CASES / "floor.toml")
    assert rows["INV_X1"][0].limit == "at least 45 fJ"
    assert rows["INV_X1"][0].measured == f"{expected}, past the limit (inv_x1_energy bench)"


def test_row_at_a_corner_the_sheet_does_not_run_quotes_the_reason():
    flips = {key: value for key, value in FLIPS.items() if key[1] != "skew"}
    row = next(row for row in missed(CASES / "pending_missed", flips)["LSUP_X1"] if row.name == "lsup_x1_delay_slow")
    assert row.measured.startswith("from the pending list: the slowest edge")


def test_bench_without_the_row_figure_fails():
    flips = {key: ({"delay_rise_ns": 0.3, "delay_fall_ns": 0.6}, []) for key in FLIPS}
    with pytest.raises(datasheet.DatasheetError, match="gave no delay_ns at typ"):
        missed(CASES / "pending_missed", flips)


def test_pending_row_naming_an_unknown_spec_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="nuxio:spec:lsup_x1_delay_never names no specification row"):
        missed(CASES / "pending_unknown")


def test_pending_row_without_a_reason_fails():
    with pytest.raises(datasheet.DatasheetError, match="line 1: a pending row needs"):
        missed(CASES / "pending_no_reason")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no pending list"):
        missed(tmp_path / "pending")


def test_pending_list_is_read_at_each_call(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("nuxio:spec:lsup_x1_delay_typ  the fall delay is past the limit\n")
    assert [row.name for row in missed(pending)["LSUP_X1"]] == ["lsup_x1_delay_typ"]
    pending.write_text("# every row closed\n")
    assert missed(pending)["LSUP_X1"] == []


def test_sheet_without_a_missed_row_says_so():
    page = datasheet.cell_page("INV_X1", LIBRARIES, ENERGIES, {"INV_X1": 0.2}, {"INV_X1": 2}, "commit abc1234",
                               None, TABLE, {"INV_X1": []})
    assert "holds no row of the specification against INV_X1" in page


# PICTURES

def kit_colours():
    """Fill colour of each layer in the kit's layer properties, read here apart from nuxio.pictures."""
    path = spice.pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    found = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        found.setdefault(entry.findtext("source"), entry.findtext("fill-color"))
    return found


def gds_file(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"build/gds/{cell}.gds is missing; make gds builds it")
    return path


@pytest.mark.parametrize("cell", ["INV_X1", "LSUP_X1", "FILL1"])
def test_layout_picture_holds_every_pin_and_drawn_layer(cell):
    layout = db.Layout()
    layout.read(str(gds_file(cell)))
    drawn = {f"{layout.get_info(index).layer}/0" for index in layout.layer_indexes()
             if layout.get_info(index).datatype == 0 and not layout.top_cell().bbox_per_layer(index).empty()}
    text = pictures.layout_svg(cell, "commit abc1234")
    assert text.splitlines()[0].startswith("<!-- Generated by nuxio/pictures.py")
    assert len(text) < 20000
    root = ElementTree.fromstring(text)
    labels = {element.text for element in root.iter(f"{SVG}text")}
    assert set(datasheet.cdl.read(cell).ports) <= labels
    colours = kit_colours()
    groups = {group.get("fill"): len(group.findall(f"{SVG}path"))
              for group in root.iter(f"{SVG}g") if group.get("fill")}
    for source in drawn:
        assert groups.get(colours[source], 0) >= 1, f"no polygon in the colour of {source}"
    for group in root.iter(f"{SVG}g"):
        for path in group.findall(f"{SVG}path"):
            for number in re.findall(r"-?\d+(?:\.\d+)?", path.get("d")):
                assert round(float(number) * 1000) % 5 == 0


def test_layout_picture_merges_each_layer():
    root = ElementTree.fromstring(pictures.layout_svg("INV_X1", "commit abc1234"))
    metal = next(group for group in root.iter(f"{SVG}g") if group.get("id") == "Metal1")
    # The rails, A and Y are four separate Metal1 polygons, each pin shape merged into its metal.
    assert len(metal.findall(f"{SVG}path")) == 4


def test_missing_gds_fails(tmp_path):
    with pytest.raises(pictures.PictureError, match="does not exist"):
        pictures.layout_svg("INV_X1", "commit abc1234", tmp_path)


def test_layout_without_a_pin_label_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(gds_file("INV_X1")))
    index = layout.find_layer(*LAYERS["Metal1.text"])
    for shape in list(layout.top_cell().shapes(index).each()):
        if shape.is_text() and shape.text_string == "Y":
            layout.top_cell().shapes(index).erase(shape)
    layout.write(str(tmp_path / "INV_X1.gds"))
    with pytest.raises(pictures.PictureError, match="no label for pin Y"):
        pictures.layout_svg("INV_X1", "commit abc1234", tmp_path)


def test_layer_outside_the_stack_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(gds_file("INV_X1")))
    layout.top_cell().shapes(layout.layer(126, 0)).insert(db.Box(0, 0, 480, 480))
    layout.write(str(tmp_path / "INV_X1.gds"))
    with pytest.raises(pictures.PictureError, match="layer 126/0 holds shapes but has no place"):
        pictures.layout_svg("INV_X1", "commit abc1234", tmp_path)


def test_layer_without_a_kit_colour_fails():
    colours = {key: value for key, value in pictures.layer_colours().items() if key != LAYERS["NWell"]}
    with pytest.raises(pictures.PictureError, match="give NWell .31/0. no colour"):
        pictures.layout_svg("INV_X1", "commit abc1234", colours=colours)


def test_missing_layer_properties_fail(tmp_path):
    with pytest.raises(pictures.PictureError, match="no layer properties file"):
        pictures.layer_colours(tmp_path / "sg13g2.lyp")


def test_delay_picture_reads_the_liberty_at_the_datasheet_slew():
    series = pictures.arc_series("LSUP_X1", LIBRARIES, 0.25)
    assert list(series) == ["A to Y"]
    timing = LIBRARIES["slow"].one("cell", "LSUP_X1").one("pin", "Y").one("timing")
    points = dict(series["A to Y"][("slow", "fall")])
    assert points[10.0] == pytest.approx(liberty.lookup(timing.one("cell_fall"), 0.25, 0.01))
    assert sorted(series["A to Y"]) == sorted((corner, edge) for corner in ("typ", "slow") for edge in ("rise", "fall"))
    text = pictures.delay_svg("LSUP_X1", LIBRARIES, "commit abc1234")
    assert text.splitlines()[0].startswith("<!-- Generated by nuxio/pictures.py")
    root = ElementTree.fromstring(text)
    assert len([line for line in root.iter(f"{SVG}polyline")]) == 4


def test_cell_without_arcs_has_no_delay_picture():
    assert pictures.delay_svg("TAP", LIBRARIES, "commit abc1234") is None


def test_liberty_without_the_cell_fails():
    text = (ROOT / "views" / "lib" / "nuxio_slow.lib").read_text().replace("cell (LSUP_X1)", "cell (LSUP_X9)")
    libraries = dict(LIBRARIES, slow=liberty.parse(text))
    with pytest.raises(pictures.PictureError, match="the slow Liberty holds no cell LSUP_X1"):
        pictures.delay_svg("LSUP_X1", libraries, "commit abc1234")


@pytest.mark.parametrize("span, step", [(60, 20), (0.8, 0.2), (1.8, 0.5), (0.09, 0.02)])
def test_axis_step(span, step):
    assert pictures.nice_step(span) == pytest.approx(step)


def test_sheet_refers_to_its_pictures():
    page = lsup_page(FLIPS)
    assert "(pictures/LSUP_X1_layout.svg)" in page and "(pictures/LSUP_X1_delay.svg)" in page
    tap = datasheet.cell_page("TAP", LIBRARIES, {}, {"TAP": 0.0}, {"TAP": 0}, "commit abc1234")
    assert "(pictures/TAP_layout.svg)" in tap and "_delay.svg" not in tap


def test_datasheet_without_its_pictures_fails(tmp_path, capsys):
    assert datasheet.main(["INV_X1", "--out", str(tmp_path)]) == 1
    assert "no picture INV_X1_layout.svg, INV_X1_delay.svg" in capsys.readouterr().err


# LSDN_X1 AND ISOLO_X1

def new_cell_libraries():
    """The committed Liberty of each corner with LSDN_X1 and ISOLO_X1 of made-up tables written into it."""
    found = {}
    for name in datasheet.CORNERS:
        corner = TABLE[name]
        results = [made_up_result(datasheet.cdl.read(cell), corner) for cell in ("LSDN_X1", "ISOLO_X1")]
        previous = (ROOT / "views" / "lib" / f"nuxio_{name}.lib").read_text()
        found[name] = liberty.parse(characterize.liberty_text(results, corner, "tests/test_datasheet.py", previous))
    return found


NEW_LIBRARIES = new_cell_libraries()


def receiver_of(corner_name, **changed):
    step = list(TABLE).index(corner_name) / 100
    figures = {"threshold33_v": 1.5 + step, "threshold33_ratio": 0.45 + step, "threshold12_v": 0.55 + step,
               "threshold12_ratio": 0.46 + step, "delay33_rise_ns": 0.2, "delay33_fall_ns": 0.3, "delay33_ns": 0.3,
               "delay12_rise_ns": 0.5, "delay12_fall_ns": 0.4, "delay12_ns": 0.5}
    return figures | changed


RECEIVERS = {("LSDN_X1", corner_name): receiver_of(corner_name) for corner_name in TABLE}
COREOFFS = {("ISOLO_X1", corner_name): {"held_error_ratio": 0.001, "held_error_v": 0.0033, "static_na": 0.02}
            for corner_name in TABLE}


@pytest.fixture
def new_cell_page(monkeypatch):
    monkeypatch.setattr(datasheet, "size_of", lambda name, lef_dir=None: (4.8, 5.04))

    def page(name, receivers=RECEIVERS, coreoffs=COREOFFS):
        energies = {(name, corner): dict(FIGURES, vdd12_rise_fj=1.0, vdd12_fall_fj=2.0, vdd12_fj=1.5)
                    for corner in datasheet.CORNERS}
        return datasheet.cell_page(name, NEW_LIBRARIES, energies, {name: 0.1}, {name: 20}, "commit abc1234",
                                   None, TABLE, {name: []}, receivers, coreoffs)
    return page


def test_lsdn_page_says_its_liberty_is_the_3_3_v_mode(new_cell_page):
    page = new_cell_page("LSDN_X1")
    assert "The Liberty of LSDN_X1 is its 3.3 V mode." in page
    assert "taken with SEL33 held high" in page and "The 1.2 V mode is timed by the receiver bench alone" in page
    assert "SEL33 is held high in every Liberty figure and has no timing arc of its own." in page
    timing = NEW_LIBRARIES["typ"].one("cell", "LSDN_X1").one("pin", "Y").one("timing")
    rise = liberty.lookup(timing.one("cell_rise"), 0.25, 0.01)
    assert f"| A to Y, when SEL33 | typ | {rise:.3f} |" in page
    assert "The other inputs are held at SEL33 = 1." in page
    assert "the leakage bench and the receiver bench; do not edit." in page


def test_lsdn_page_gives_the_receiver_bench_at_every_corner(new_cell_page):
    page = new_cell_page("LSDN_X1")
    assert [row[0] for row in corner_table(page)] == list(TABLE)
    section = page[page.index("## Receiver"):page.index("## Energy")]
    rows = [line for line in section.splitlines() if line.startswith("| ") and not line.startswith("| corner")]
    assert [row.split("|")[1].strip() for row in rows] == list(TABLE)
    assert "| fs_hot | 1.570 | 0.520 | 0.620 | 0.530 | 0.200 / 0.300 | 0.500 / 0.400 |" in rows
    assert ("A is driven by INV_X1 on VDD33 in the 3.3 V mode and by sg13g2_inv_1 on VDD12 in the 1.2 V mode, "
            "and a slower edge on A lengthens the 1.2 V-mode delay.") in section
    assert "## Core off" not in page and "## Flip" not in page


@pytest.mark.parametrize("receivers, message", [
    ({key: value for key, value in RECEIVERS.items() if key[1] != "fs_hot"},
     "no receiver bench figures of LSDN_X1 at fs_hot"),
    (RECEIVERS | {("LSDN_X1", "cold"): {key: value for key, value in receiver_of("cold").items()
                                        if key != "threshold12_ratio"}},
     "the receiver bench gave no threshold12_ratio for LSDN_X1 at cold"),
    (None, "no receiver bench figures of LSDN_X1 at typ"),
], ids=["missing_corner", "missing_figure", "no_bench"])
def test_lsdn_page_without_a_receiver_figure_fails(new_cell_page, receivers, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        new_cell_page("LSDN_X1", receivers=receivers)


def test_isolo_page_gives_the_core_off_bench(new_cell_page):
    page = new_cell_page("ISOLO_X1")
    assert "ISO is the isolation enable. Asserted high, it holds Y at 0 whatever the other inputs do." in page
    assert "holds VDD12 at 0 V with ISO asserted high" in page
    section = page[page.index("## Core off"):page.index("## Energy")]
    assert section.count("| 0.003 | 0.001 | 0.020 |") == len(TABLE)
    assert "## Receiver" not in page and "the core-off bench; do not edit." in page
    assert "| A to Y | typ |" in page and "| ISO to Y | typ |" in page


def test_isolo_page_without_core_off_figures_fails(new_cell_page):
    coreoffs = {key: {"held_error_ratio": 0.001, "static_na": 0.02} for key in COREOFFS}
    with pytest.raises(datasheet.DatasheetError, match="the core-off bench gave no held_error_v for ISOLO_X1 at typ"):
        new_cell_page("ISOLO_X1", coreoffs=coreoffs)


# BENCH RUNS OF THE SHEET

@pytest.mark.parametrize("cell, flips", [("LSUP_X1", True), ("LSDN_X1", False), ("ISOLO_X1", False),
                                         ("INV_X1", False)])
def test_flip_bench_runs_on_level_up_shifters_alone(cell, flips):
    assert datasheet.level_up(datasheet.cdl.read(cell), TABLE["typ"]) == flips


def fake_bench(monkeypatch, module, functions):
    """A stand-in for a bench module of another branch, which records each call."""
    calls = []
    fake = types.ModuleType(f"nuxio.{module}")
    for function_name, figures in functions.items():
        def call(cell, corner, netlists, folder, header=None, spiceinit=None, load_ff=None, name=function_name,
                 figures=figures):
            calls.append((name, cell, corner.name, Path(folder), [Path(path).name for path in netlists], load_ff))
            return dict(figures)
        setattr(fake, function_name, call)
    monkeypatch.setitem(sys.modules, f"nuxio.{module}", fake)
    monkeypatch.setattr(nuxio, module, fake, raising=False)
    return calls


def test_receiver_bench_runs_on_lsdn_at_each_corner(monkeypatch, tmp_path):
    thresholds = {key: value for key, value in receiver_of("typ").items() if key.startswith("threshold")}
    delays = {key: value for key, value in receiver_of("typ").items() if key.startswith("delay")}
    calls = fake_bench(monkeypatch, "receiver", {"thresholds": thresholds, "delays": delays})
    corners = [TABLE["typ"], TABLE["fs_cold"]]
    found = datasheet.receiver_figures(["INV_X1", "LSDN_X1", "ISOLO_X1"], corners, 2, tmp_path / "x", tmp_path)
    assert found == {("LSDN_X1", "typ"): receiver_of("typ"), ("LSDN_X1", "fs_cold"): receiver_of("typ")}
    assert sorted((name, cell, corner, folder.relative_to(tmp_path).as_posix(), load) for
                  name, cell, corner, folder, _, load in calls) == [
        ("delays", "LSDN_X1", "fs_cold", "LSDN_X1/fs_cold/delays", 10),
        ("delays", "LSDN_X1", "typ", "LSDN_X1/typ/delays", 10),
        ("thresholds", "LSDN_X1", "fs_cold", "LSDN_X1/fs_cold/thresholds", None),
        ("thresholds", "LSDN_X1", "typ", "LSDN_X1/typ/thresholds", None)]
    assert {tuple(netlists) for *_, netlists, _ in calls} == {("LSDN_X1.spice", "INV_X1.spice", "sg13g2_inv_1.spice")}


def test_core_off_bench_runs_on_cells_with_an_enable(monkeypatch, tmp_path):
    calls = fake_bench(monkeypatch, "coreoff", {"measure": COREOFFS[("ISOLO_X1", "typ")]})
    found = datasheet.coreoff_figures(["LSDN_X1", "ISOLO_X1"], [TABLE["typ"]], 2, tmp_path / "x", tmp_path)
    assert found == {("ISOLO_X1", "typ"): COREOFFS[("ISOLO_X1", "typ")]}
    assert [(cell, corner) for _, cell, corner, *_ in calls] == [("ISOLO_X1", "typ")]


# The bench modules are not in this branch, so a sheet of cells without them must not import them.
def test_sheet_without_a_receiver_or_enable_imports_neither_bench(tmp_path):
    cells = ["INV_X1", "LSUP_X1", "TAP"]
    assert datasheet.receiver_figures(cells, [TABLE["typ"]], 2, tmp_path, tmp_path) == {}
    assert datasheet.coreoff_figures(cells, [TABLE["typ"]], 2, tmp_path, tmp_path) == {}


@pytest.mark.parametrize("cold, fs_cold, expected", [(0.9, 0.7, "greatest 0.900 ns at cold"),
                                                      (0.7, 0.9, "greatest 0.900 ns at fs_cold")])
def test_missed_receiver_row_takes_the_sheet_figure(cold, fs_cold, expected):
    receivers = dict(RECEIVERS)
    receivers[("LSDN_X1", "cold")] = receiver_of("cold", delay12_ns=cold)
    receivers[("LSDN_X1", "fs_cold")] = receiver_of("fs_cold", delay12_ns=fs_cold)
    rows = datasheet.missed_rows(["LSDN_X1", "ISOLO_X1"], {}, None, {}, CASES / "pending_receiver",
                                 CASES / "receiver.toml", receivers=receivers, coreoffs=COREOFFS, corners=list(TABLE))
    by_name = {row.name: row for row in rows["LSDN_X1"]}
    assert by_name["lsdn_x1_delay_12"].measured == f"{expected}, past the limit (lsdn_x1_timing bench)"


# A row without corners holds at every corner, so its least and greatest come from all of them.
def test_missed_row_without_corners_takes_every_corner():
    rows = datasheet.missed_rows(["LSDN_X1", "ISOLO_X1"], {}, None, {}, CASES / "pending_receiver",
                                 CASES / "receiver.toml", receivers=RECEIVERS, coreoffs=COREOFFS, corners=list(TABLE))
    threshold = next(row for row in rows["LSDN_X1"] if row.name == "lsdn_x1_threshold_33")
    assert threshold.corners == []
    assert threshold.measured == "least 0.45 of VDD33 at typ, greatest 0.52 of VDD33 at fs_hot (lsdn_x1_receiver bench)"
    (current,) = rows["ISOLO_X1"]
    assert current.measured == "greatest 0.020 nA at typ (isolo_x1_coreoff bench)"


def test_missed_row_without_corners_quotes_the_reason_when_a_corner_is_not_run():
    receivers = {key: value for key, value in RECEIVERS.items() if key[1] != "fast_cold"}
    rows = datasheet.missed_rows(["LSDN_X1"], {}, None, {}, CASES / "pending_receiver", CASES / "receiver.toml",
                                 receivers=receivers, corners=list(TABLE))
    threshold = next(row for row in rows["LSDN_X1"] if row.name == "lsdn_x1_threshold_33")
    assert threshold.measured.startswith("from the pending list: the 3.3 V threshold")
