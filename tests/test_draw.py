import importlib.util
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from nuxio.draw import Box, Cell, DrawError
from nuxio.rules import table

from kitdrc import marker_box, read_report, run_drc
from layouts import load_layout, vdd12_cell

ROOT = Path(__file__).resolve().parents[1]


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

DRAWN = ["INV_X1", "LSUP_X1", "TAP", "FILL1", "FILL2", "FILL4"]


@pytest.mark.parametrize("name", DRAWN)
def test_frame_follows_the_template(name):
    cell = load_layout(name)
    template = table().template
    assert cell.width == pytest.approx(cell.sites * template["site_width"])
    assert um_box(region(cell, "Boundary").bbox()) == Box(0, 0, cell.width, template["height"])
    oxide = template["thick_oxide_side"]
    assert um_box(region(cell, "ThickGateOx").bbox()) == Box(-oxide, 0, round(cell.width + oxide, 4),
                                                             template["height"])
    # the VDD33 well is the piece that reaches the top edge; a VDD12 island lies apart from it
    side = template["nwell_side"]
    band = [polygon for polygon in region(cell, "NWell").merged().each()
            if um_box(polygon.bbox()).top > template["height"]]
    assert len(band) == 1
    assert um_box(band[0].bbox()) == Box(
        -side, template["nwell_bottom"], round(cell.width + side, 4),
        round(template["height"] + template["nwell_extension"], 4))
    rails = {name: cell.pins[name][0][1] for name in ("VSS", "VDD33")}
    half = template["rail_width"] / 2
    assert rails["VSS"] == Box(0, -half, cell.width, half)
    assert rails["VDD33"] == Box(0, template["height"] - half, cell.width, template["height"] + half)


@pytest.mark.parametrize("name", DRAWN)
def test_metal2_and_metal3_only_in_the_vdd12_pin(name):
    cell = load_layout(name)
    for layer in ("Metal2", "Metal3"):
        pin = db.Region()
        for shape_layer, box in cell.pins.get("VDD12", []):
            if shape_layer == layer:
                pin.insert(db.Box(cell.units(box.left), cell.units(box.bottom), cell.units(box.right),
                                  cell.units(box.top)))
        assert (region(cell, layer) - pin).is_empty(), f"{name}: {layer} outside the VDD12 pin"


@pytest.mark.parametrize("name", ["FILL1", "FILL2", "FILL4"])
def test_filler_holds_only_the_template(name):
    cell = load_layout(name)
    for layer in ("Activ", "GatPoly", "Cont", "pSD", "Via1"):
        assert region(cell, layer).is_empty(), f"{name} draws {layer}"


def side_gaps(cell, shapes):
    """(left gap, right gap) of every merged piece, in um."""
    gaps = []
    for polygon in shapes.merged().each():
        box = um_box(polygon.bbox())
        gaps.append((round(box.left, 4), round(cell.width - box.right, 4)))
    return gaps


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_cell_keeps_the_side_margins(name):
    cell = load_layout(name)
    template = table().template
    activ, implant, well = region(cell, "Activ"), region(cell, "pSD"), region(cell, "NWell")
    kinds = {
        "P+ Activ in the band": (activ & implant & well, template["pactiv_margin"]),
        "N+ Activ in PWell": (activ - implant - well, template["nactiv_margin"]),
        "well tie Activ": ((activ & well) - implant, template["ntap_margin"]),
        "pSD in PWell": (implant - well, template["psd_margin"]),
    }
    for what, (shapes, margin) in kinds.items():
        for left, right in side_gaps(cell, shapes):
            assert min(left, right) >= margin - 1e-9, f"{name}: {what} {min(left, right)} um from a side edge"
    for left, right in side_gaps(cell, implant & well):
        for gap in (left, right):
            assert gap == 0 or gap >= template["band_psd_reach"] - 1e-9, f"{name}: band pSD {gap} um from a side edge"
    for left, right in side_gaps(cell, region(cell, "GatPoly")):
        assert min(left, right) >= template["gatpoly_margin"] - 1e-9, f"{name}: GatPoly {min(left, right)} um from a side edge"


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_cell_keeps_clear_of_the_rails(name):
    cell = load_layout(name)
    rules = table()
    height = rules.template["height"]
    activ, poly, implant = region(cell, "Activ"), region(cell, "GatPoly"), region(cell, "pSD")
    for what, shapes, margin in (("Activ", activ, rules["TGO.a"]), ("gate", activ & poly, rules["TGO.c"])):
        for polygon in shapes.merged().each():
            box = um_box(polygon.bbox())
            assert round(box.bottom, 4) >= margin - 1e-9 and round(height - box.top, 4) >= margin - 1e-9, \
                f"{name}: {what} {box} nearer than {margin} um to a rail edge"
    band = implant & region(cell, "NWell")
    if not band.is_empty():
        assert round(height - um_box(band.bbox()).top, 4) >= rules.template["band_psd_top_margin"] - 1e-9


# SIDE MARGINS OF THE PRIMITIVES

def margin_cell():
    cell = Cell("NXTEST", 4)
    cell.frame()
    return cell


def gate_for_margin(kind, gap, side):
    """Gate x that puts the device's Activ gap um from the given side edge."""
    rules = table()
    length = rules["Gat.a3"] if kind == "nmos" else rules["Gat.a4"]
    cell = margin_cell()
    offset = round(gap + cell.diffusion_reach() + length / 2, 4)
    return offset if side == "left" else round(cell.width - offset, 4)


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("kind, margin, label", [
    ("nmos", "nactiv_margin", "N\\+ Activ"), ("pmos", "pactiv_margin", "P\\+ Activ")])
def test_device_activ_at_and_past_its_margin(kind, margin, label, side):
    rules = table()
    gap = rules.template[margin]
    bottom = 0.8 if kind == "nmos" else 3.6
    margin_cell().mos(kind, gate_for_margin(kind, gap, side), bottom, 0.8)
    with pytest.raises(DrawError, match=f"{label} {round(gap - rules.grid, 4)} um from the {side} side edge"):
        margin_cell().mos(kind, gate_for_margin(kind, round(gap - rules.grid, 4), side), bottom, 0.8)


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("kind, margin, label", [
    ("ntap", "ntap_margin", "well tie Activ"), ("ptap", "psd_margin", "substrate tie pSD")])
def test_tie_at_and_past_its_margin(kind, margin, label, side):
    rules = table()
    gap = rules.template[margin]

    def tie(gap):
        cell = margin_cell()
        # the substrate tie's margin is measured on its pSD
        offset = round(gap + cell.ptap_enclosure(), 4) if kind == "ptap" else gap
        left = offset if side == "left" else round(cell.width - offset - 0.6, 4)
        bottom = 0.3 if kind == "ptap" else 3.7
        getattr(cell, kind)(Box(left, bottom, round(left + 0.6, 4), round(bottom + 0.7, 4)))
        return cell

    shape = "pSD" if kind == "ptap" else "Activ"
    drawn = um_box(region(tie(gap), shape).bbox())
    assert round(drawn.left if side == "left" else margin_cell().width - drawn.right, 4) == gap
    with pytest.raises(DrawError, match=f"{label} {round(gap - rules.grid, 4)} um from the {side}"):
        tie(round(gap - rules.grid, 4))


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("extra, drawn_gap", [
    (0, 0),  # Activ at its margin: pSD ends on the edge
    ("reach - grid", 0),  # pSD one step short of pSD.b from the edge: drawn to the edge
    ("reach", "reach"),  # pSD exactly pSD.b from the edge: kept
])
def test_band_pSD_meets_the_edge_or_keeps_pSD_b(extra, drawn_gap, side):
    rules = table()
    template = rules.template
    reach = template["band_psd_reach"]
    steps = {0: 0, "reach": reach, "reach - grid": round(reach - rules.grid, 4)}
    cell = margin_cell()
    cell.mos("pmos", gate_for_margin("pmos", round(template["pactiv_margin"] + steps[extra], 4), side), 3.6, 0.8)
    implant = um_box(region(cell, "pSD").bbox())
    gap = implant.left if side == "left" else round(cell.width - implant.right, 4)
    assert gap == pytest.approx(steps[drawn_gap])


# TOP AND BOTTOM EDGES OF THE PRIMITIVES

def test_band_pSD_at_and_past_its_top_margin():
    rules = table()
    template = rules.template
    top = round(template["height"] - template["band_psd_top_margin"] - rules["pSD.i1"], 4)
    margin_cell().mos("pmos", 0.96, round(top - 0.6, 4), 0.6)
    with pytest.raises(DrawError, match=f"pSD {round(template['band_psd_top_margin'] - rules.grid, 4)} um below the top edge"):
        margin_cell().mos("pmos", 0.96, round(top - 0.6 + rules.grid, 4), 0.6)


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_gate_at_and_past_TGO_c_from_a_rail_edge(edge):
    rules = table()
    height = rules.template["height"]

    def device(gap):
        bottom = gap if edge == "bottom" else round(height - gap - 0.5, 4)
        margin_cell().mos("nmos", 0.96, bottom, 0.5)

    device(rules["TGO.c"])
    with pytest.raises(DrawError, match=f"gate {round(rules['TGO.c'] - rules.grid, 4)} um from the {edge} edge"):
        device(round(rules["TGO.c"] - rules.grid, 4))


@pytest.mark.parametrize("kind, edge", [("ptap", "bottom"), ("ntap", "top")])
def test_tie_at_and_past_TGO_a_from_a_rail_edge(kind, edge):
    rules = table()
    height = rules.template["height"]

    def tie(gap):
        cell = margin_cell()
        if kind == "ptap":
            cell.ptap(Box(0.6, gap, 1.2, round(gap + 0.6, 4)))
        else:
            cell.ntap(Box(0.6, round(height - gap - 0.6, 4), 1.2, round(height - gap, 4)))

    tie(rules["TGO.a"])
    with pytest.raises(DrawError, match=f"tie Activ {round(rules['TGO.a'] - rules.grid, 4)} um from the {edge} edge"):
        tie(round(rules["TGO.a"] - rules.grid, 4))


@pytest.mark.parametrize("side", ["left", "right"])
def test_poly_contact_at_and_past_its_side_margin(side):
    rules = table()
    margin = rules.template["gatpoly_margin"]
    offset = rules["Cnt.d"] + rules["Cnt.a"] / 2

    def contact(gap):
        cell = margin_cell()
        x = round(gap + offset, 4) if side == "left" else round(cell.width - gap - offset, 4)
        cell.poly_contact(x, 2.52)

    contact(margin)
    with pytest.raises(DrawError, match=f"GatPoly {round(margin - rules.grid, 4)} um from the {side} side edge"):
        contact(round(margin - rules.grid, 4))


# VDD12 PIN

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


# PLACEMENTS IN THE KIT'S DECK

@pytest.fixture(scope="module")
def placements():
    spec = importlib.util.spec_from_file_location("placements", ROOT / "tests" / "cases" / "draw" / "placements.py")
    drawer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(drawer)
    build = ROOT / "build" / "tests"
    build.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix="placements_", dir=build))
    outlines = drawer.draw(run_dir / "placements.gds")
    report, _ = run_drc(run_dir / "placements.gds", run_dir)
    categories, markers = read_report(report)
    found = {name: set() for name in outlines}
    for category, cell, values in markers:
        box = marker_box(values)
        owners = [name for name, (outline, _) in outlines.items()
                  if cell == drawer.TOP and outline.enlarged(0.5, 0.5).contains(box.p1)
                  and outline.enlarged(0.5, 0.5).contains(box.p2)]
        if len(owners) != 1:
            pytest.fail(f"marker {category} in {cell} at {box} lies in no single case")
        found[owners[0]].add(category)
    return outlines, categories, found


@pytest.mark.parametrize("case", ["vdd12_pin", "fill1", "fill1_oxide_at_edges", "inv_x1_stacked",
                                  "inv_x1_pSD_high_stacked", "inv_x1_pSD_over_top_diagonal"])
def test_placement_in_the_kit_deck(placements, case):
    outlines, categories, found = placements
    expected = outlines[case][1]
    assert expected <= categories, f"the report has no category for {expected - categories}"
    assert found[case] == expected


def test_diagonal_neighbours_across_both_flips(placements):
    outlines, _, found = placements
    diagonal = [name for name in outlines if name.startswith("diagonal_")]
    assert len(diagonal) == 8 * len(DRAWN) ** 2
    dirty = {name: sorted(found[name]) for name in diagonal if found[name]}
    assert not dirty, "\n".join(f"{name}: {', '.join(rules)}" for name, rules in sorted(dirty.items()))
