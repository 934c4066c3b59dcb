import importlib.util
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from nuxio import cdl
from nuxio.draw import Box, Cell, DrawError
from nuxio.rules import table

from kitdrc import DrcRun, marker_box, read_report, run_drc, usable_cores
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

DRAWN = ["INV_X1", "LSUP_X1", "LSDN_X1", "ISOLO_X1", "TAP", "FILL1", "FILL2", "FILL4"]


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

PLACEMENT_RUNS = 4
# The deck runs take about a minute each, so conftest starts them as soon as the tests are collected.
PLACED = {}


def start_early():
    if PLACED:
        return
    spec = importlib.util.spec_from_file_location("placements", ROOT / "tests" / "cases" / "draw" / "placements.py")
    drawer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(drawer)
    build = ROOT / "build" / "tests"
    build.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix="placements_", dir=build))

    # The cases are split over several DRC runs at once, because one run of the deck takes one core.
    parts = max(1, min(PLACEMENT_RUNS, usable_cores()))
    outlines, runs = {}, []
    for part in range(parts):
        folder = run_dir / f"part{part}"
        folder.mkdir()
        outlines.update(drawer.draw(folder / "placements.gds", part, parts))
        runs.append(DrcRun(folder / "placements.gds", folder))
    PLACED.update(drawer=drawer, outlines=outlines, runs=runs)


@pytest.fixture(scope="module")
def placements():
    start_early()
    drawer, outlines = PLACED["drawer"], PLACED["outlines"]
    categories, markers = set(), []
    for run in PLACED["runs"]:
        names, found_markers = read_report(run.report()[0])
        categories |= names
        markers += found_markers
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


# CHAIN

CHAIN_EDGES = {"nmos": 0.5, "pmos": 4.4}  # Activ bottom of an NMOS chain, Activ top of a PMOS chain


def chain(kind, widths, contacted=None):
    """A chain of minimum-length gates of the given widths in a lone cell; returns the cell."""
    cell = Cell("NXCHAIN", 8)
    length = cell.minimum_length(kind)
    cell.chain(kind, 0.5, CHAIN_EDGES[kind], [(length, width) for width in widths], contacted)
    return cell


def dbu_region(cell, box):
    return db.Region(db.Box(cell.units(box.left), cell.units(box.bottom), cell.units(box.right),
                            cell.units(box.top)))


def poly_boxes(cell):
    """GatPoly pieces from left to right, in um."""
    return sorted((um_box(polygon.bbox()) for polygon in region(cell, "GatPoly").merged().each()),
                  key=lambda box: box.left)


@pytest.mark.parametrize("widths", [(1.0, 0.995), (0.995, 1.0)])
def test_series_join_of_unequal_widths_fails(widths):
    with pytest.raises(DrawError, match="series gates of widths"):
        chain("nmos", widths, [True, False, True])


@pytest.mark.parametrize("contacted", [[False, True, True], [True, True, False]], ids=["first", "last"])
def test_uncontacted_chain_end_fails(contacted):
    with pytest.raises(DrawError, match="contacted at both ends"):
        chain("nmos", (1.0, 1.0), contacted)


@pytest.mark.parametrize("contacted", [
    [True, True],
    [True, True, True, True],
    [],
], ids=["short", "long", "empty"])
def test_contacted_list_of_the_wrong_length_fails(contacted):
    with pytest.raises(DrawError, match="needs 3 diffusions"):
        chain("nmos", (1.0, 1.0), contacted)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_series_gates_stand_exactly_the_series_space_apart(kind):
    rules = table()
    cell = chain(kind, (0.8, 0.8), [True, False, True])
    first, second = poly_boxes(cell)
    assert round(second.left - first.right, 4) == max(rules["Gat.b1"], rules["Act.c"])
    assert region(cell, "Activ").merged().count() == 1


# The part of the Activ that only the taller gate reaches must keep Gat.d from the shorter gate's poly.
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("widths", [(1.0, 0.5), (0.5, 1.0)], ids=["taller_first", "shorter_first"])
def test_stepped_join_keeps_Gat_d_from_the_shorter_gate(kind, widths):
    rules = table()
    cell = chain(kind, widths)
    tall, short = max(widths), min(widths)
    edge = CHAIN_EDGES[kind]
    if kind == "nmos":
        rows = Box(0, round(edge + short, 4), cell.width, round(edge + tall, 4))
    else:
        rows = Box(0, round(edge - tall, 4), cell.width, round(edge - short, 4))
    step = um_box((region(cell, "Activ") & dbu_region(cell, rows)).bbox())
    gates = poly_boxes(cell)
    shorter = gates[widths.index(short)]
    gap = shorter.left - step.right if widths[0] > widths[1] else step.left - shorter.right
    assert round(gap, 4) == rules["Gat.d"]
    diffusion = rules["Cnt.f"] + rules["Cnt.a"] + max(rules["Cnt.f"], rules["Cnt.c"] + rules["Gat.d"])
    assert round(gates[1].left - gates[0].right, 4) == round(diffusion, 4)
    assert region(cell, "Activ").merged().count() == 1


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("widths, contacted", [
    ((0.8, 0.8), [True, False, True]),
    ((0.8, 0.8), [True, True, True]),
    ((1.0, 0.5), [True, True, True]),
    ((0.5, 1.0), [True, True, True]),
], ids=["series", "shared", "taller_first", "shorter_first"])
def test_chain_length_is_the_drawn_activ(kind, widths, contacted):
    cell = Cell("NXCHAIN", 8)
    gates = [(cell.minimum_length(kind), width) for width in widths]
    cell.chain(kind, 0.5, CHAIN_EDGES[kind], gates, contacted)
    activ = um_box(region(cell, "Activ").bbox())
    assert round(activ.left, 4) == 0.5
    assert activ.width == cell.chain_length(kind, gates, contacted)


@pytest.mark.parametrize("widths", [(1.0, 0.5), (0.5, 1.0)], ids=["taller_first", "shorter_first"])
def test_top_aligned_nmos_chain_hangs_from_its_edge_and_steps_below(widths):
    rules = table()
    edge = 2.0
    cell = Cell("NXCHAIN", 8)
    cell.chain("nmos", 0.5, edge, [(cell.minimum_length("nmos"), width) for width in widths], top_aligned=True)
    gates = [um_box(polygon.bbox()) for polygon in (region(cell, "Activ") & region(cell, "GatPoly")).each()]
    assert {gate.top for gate in gates} == {edge}
    assert sorted(gate.height for gate in gates) == sorted(widths)
    tall, short = max(widths), min(widths)
    rows = Box(0, round(edge - tall, 4), cell.width, round(edge - short, 4))
    step = um_box((region(cell, "Activ") & dbu_region(cell, rows)).bbox())
    poly = poly_boxes(cell)
    shorter = poly[widths.index(short)]
    gap = shorter.left - step.right if widths[0] > widths[1] else step.left - shorter.right
    assert round(gap, 4) == rules["Gat.d"]
    assert region(cell, "Activ").merged().count() == 1


# THIN DEVICES

@pytest.mark.parametrize("kind, rule", [("nmos", "Gat.a1"), ("pmos", "Gat.a2")])
def test_thin_device_at_and_below_its_minimum_length(kind, rule):
    rules = table()
    Cell("NXTEST", 4).mos(kind, 0.96, 1.0, 0.5, length=rules[rule], thin=True)
    with pytest.raises(DrawError, match="below the kit minimum"):
        Cell("NXTEST", 4).mos(kind, 0.96, 1.0, 0.5, length=round(rules[rule] - rules.grid, 4), thin=True)


# VDD12 ISLAND

ISLAND_LEFT = 2.0
ISLAND_WIDTHS = (0.3, 0.6)  # thin PMOS and thin NMOS


def island_cell(keep_from=(), pmos_width=ISLAND_WIDTHS[0], rules=None):
    cell = Cell("NXISLAND", 16)
    if rules is not None:
        cell.rules = rules
    cell.frame(nwell=False)
    island = cell.island(ISLAND_LEFT, pmos_width, ISLAND_WIDTHS[1], list(keep_from))
    return cell, island


def island_outline():
    return Cell("NXISLAND", 16).island_layout(ISLAND_LEFT, ISLAND_WIDTHS[0])["nwell"]


def clear_of(outline, direction, dx, dy):
    """A 1 um square dx and dy clear of outline; direction is (-1, 0 or 1) across and up, 0 keeps it level."""
    def span(low, high, step, gap):
        if step > 0:
            return round(high + gap, 4), round(high + gap + 1, 4)
        if step < 0:
            return round(low - gap - 1, 4), round(low - gap, 4)
        return low, high

    left, right = span(outline.left, outline.right, direction[0], dx)
    bottom, top = span(outline.bottom, outline.top, direction[1], dy)
    return Box(left, bottom, right, top)


@pytest.mark.parametrize("direction", [(-1, 0), (1, 0), (0, -1), (0, 1)], ids=["left", "right", "below", "above"])
def test_island_at_and_one_step_inside_NW_b1_from_a_VDD33_well(direction):
    rules = table()
    gap = rules["NW.b1"]
    island_cell([clear_of(island_outline(), direction, gap, gap)])
    nearer = round(gap - rules.grid, 4)
    with pytest.raises(DrawError, match="NW.b1 asks"):
        island_cell([clear_of(island_outline(), direction, nearer, nearer)])


# At a corner 1.275 um across and up lies 1.803 um away and 1.27 um lies 1.796 um away, while either
# offset alone is well inside NW.b1.
@pytest.mark.parametrize("direction", [(-1, -1), (-1, 1), (1, -1), (1, 1)])
def test_island_measures_NW_b1_diagonally_at_a_corner(direction):
    rules = table()
    outside = rules.snap_up(rules["NW.b1"] / 2 ** 0.5)
    inside = round(outside - rules.grid, 4)
    assert (2 * outside ** 2) ** 0.5 >= rules["NW.b1"] > (2 * inside ** 2) ** 0.5
    island_cell([clear_of(island_outline(), direction, outside, outside)])
    with pytest.raises(DrawError, match="NW.b1 asks"):
        island_cell([clear_of(island_outline(), direction, inside, inside)])


def test_island_bottom_keeps_half_NW_b1_from_VSS():
    rules = table()
    cell, island = island_cell()
    well = um_box(region(cell, "NWell").bbox())
    assert round(well.bottom, 4) == rules["NW.b1"] / 2
    flipped = Box(well.left, -well.top, well.right, -well.bottom)
    assert cell.nwell_distance(well, flipped) == pytest.approx(rules["NW.b1"])
    assert round(island.nmos.activ.bottom - well.top, 4) == rules["NW.d"]


def test_island_top_at_and_past_NW_b1_from_the_flipped_band():
    rules = table()
    template = rules.template
    limit = round(template["height"] - template["nwell_extension"] - rules["NW.b1"], 4)
    width = round(ISLAND_WIDTHS[0] + limit - island_outline().top, 4)
    assert island_cell(pmos_width=width)[1].nwell.top == limit
    with pytest.raises(DrawError, match="flipped row's band"):
        island_cell(pmos_width=round(width + rules.grid, 4))


def test_oxide_opening_keeps_TGO_b_and_TGO_d_from_the_thin_devices():
    rules = table()
    cell, _ = island_cell()
    oxide = region(cell, "ThickGateOx")
    opening = um_box((db.Region(oxide.bbox()) - oxide).bbox())
    activ = um_box(region(cell, "Activ").bbox())
    gates = um_box((region(cell, "GatPoly") & region(cell, "Activ")).bbox())
    assert round(activ.left - opening.left, 4) == rules["TGO.b"]
    assert round(opening.right - activ.right, 4) == rules["TGO.b"]
    assert round(activ.bottom - opening.bottom, 4) == rules["TGO.b"]
    # above the thin NMOS the gate binds
    assert round(opening.top - gates.top, 4) == rules["TGO.d"]
    assert round(opening.top - activ.top, 4) >= rules["TGO.b"]
    assert round(gates.bottom - opening.bottom, 4) >= rules["TGO.d"]
    assert round(opening.bottom, 4) >= rules["TGO.f"]


def changed_rules(name, value):
    """A fresh rule table with one value changed."""
    rules = type(table())(table().path)
    rules.entries = dict(rules.entries, **{name: dict(rules.entries[name], value=value)})
    return rules


# The kit values leave slack here (0.87 um of oxide below the opening, 0.132 um2 of tie), so the checks
# are reached through a table moved to the drawn value.
@pytest.mark.parametrize("rule, past, message", [("TGO.f", 0.005, "TGO.f asks"), ("Act.d", 0.0005, "Act.d")])
def test_island_at_and_past_the_oxide_width_and_tie_area(rule, past, message):
    _, island = island_cell()
    tie = Cell("NXISLAND", 16).island_layout(ISLAND_LEFT, ISLAND_WIDTHS[0])["tie"]
    drawn = island.hole.bottom if rule == "TGO.f" else round(tie.width * tie.height, 6)
    island_cell(rules=changed_rules(rule, drawn))
    with pytest.raises(DrawError, match=message):
        island_cell(rules=changed_rules(rule, round(drawn + past, 6)))


def island_pieces(cell, near=None, nearer=0):
    """A stack piece as tall as an island may be and a lower piece right of it; near moves one piece down
    (bottom), up (top) or leaves both in place, nearer grid steps past the limit."""
    step = round(nearer * table().grid, 4)
    bottom, top = cell.island_bottom(), cell.island_top()
    pieces = [[2.0, bottom, 4.0, top], [2.0, bottom, 5.0, round(top - 0.25, 4)]]
    if near is not None:
        index, edge = near
        if edge == "bottom":
            pieces[index][1] = round(pieces[index][1] - step, 4)
        else:
            pieces[index][3] = round(cell.island_top() + step, 4)
    return [Box(*piece) for piece in pieces]


def test_island_well_holds_every_piece_at_the_row_limits():
    rules = table()
    cell = Cell("NXISLAND", 16)
    cell.island_well(island_pieces(cell), [])
    well = um_box(region(cell, "NWell").bbox())
    assert well == Box(2.0, cell.island_bottom(), 5.0, cell.island_top())
    assert cell.island_bottom() == rules["NW.b1"] / 2
    assert cell.island_top() == round(rules.template["height"] - rules.template["nwell_extension"] - rules["NW.b1"], 4)
    assert region(cell, "NWell").merged().count() == 1


@pytest.mark.parametrize("index", [0, 1], ids=["stack", "thin_part"])
@pytest.mark.parametrize("edge, message", [("bottom", "island of the row flipped across VSS"),
                                           ("top", "flipped row's band")])
def test_island_well_piece_one_step_past_a_row_limit_fails(index, edge, message):
    cell = Cell("NXISLAND", 16)
    with pytest.raises(DrawError, match=message):
        cell.island_well(island_pieces(cell, (index, edge), 1), [])


@pytest.mark.parametrize("index", [0, 1], ids=["stack", "thin_part"])
def test_island_well_at_and_one_step_inside_NW_b1_from_a_VDD33_well(index):
    rules = table()
    pieces = island_pieces(Cell("NXISLAND", 16))
    # a well right of the lower piece, or above the stack, NW.b1 clear of the piece it faces
    if index == 1:
        def well(gap):
            return Box(round(pieces[1].right + gap, 4), 0.9, round(pieces[1].right + gap + 1, 4), pieces[1].top)
    else:
        def well(gap):
            return Box(2.0, round(pieces[0].top + gap, 4), 3.0, round(pieces[0].top + gap + 1, 4))
    Cell("NXISLAND", 16).island_well(pieces, [well(rules["NW.b1"])])
    with pytest.raises(DrawError, match="NW.b1 asks"):
        Cell("NXISLAND", 16).island_well(pieces, [well(round(rules["NW.b1"] - rules.grid, 4))])


# THIN-OXIDE OPENING

THIN_GATE_X = 4.0


def thin_device(cell, bottom, gate_x=THIN_GATE_X):
    """Activ and gate of a thin NMOS, 0.5 um wide, from bottom up, without drawing it."""
    length, reach = cell.minimum_length("nmos", thin=True), cell.diffusion_reach()
    gate = Box(round(gate_x - length / 2, 4), bottom, round(gate_x + length / 2, 4), round(bottom + 0.5, 4))
    return Box(round(gate.left - reach, 4), gate.bottom, round(gate.right + reach, 4), gate.top), gate


def opening_cell():
    cell = Cell("NXOPEN", 16)
    cell.frame(nwell=False)
    return cell


def test_opening_takes_TGO_b_beside_the_activ_and_TGO_d_past_the_gate():
    rules = table()
    cell = opening_cell()
    activ, gate = thin_device(cell, 2.0)
    hole = cell.thin_opening([activ], [gate])
    assert hole == Box(round(activ.left - rules["TGO.b"], 4), round(gate.bottom - rules["TGO.d"], 4),
                       round(activ.right + rules["TGO.b"], 4), round(gate.top + rules["TGO.d"], 4))
    oxide = region(cell, "ThickGateOx")
    assert um_box((db.Region(oxide.bbox()) - oxide).bbox()) == hole


def test_opening_without_thin_activ_fails():
    cell = opening_cell()
    _, gate = thin_device(cell, 2.0)
    with pytest.raises(DrawError, match="no thin Activ"):
        cell.thin_opening([], [gate])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["low_first", "high_first"])
def test_opening_covers_every_device_in_either_order(order):
    cell = opening_cell()
    devices = [thin_device(cell, 1.5), thin_device(cell, 2.5, gate_x=6.0)]
    hole = cell.thin_opening([devices[index][0] for index in order], [devices[index][1] for index in order])
    assert hole.left < devices[0][0].left and hole.right > devices[1][0].right
    assert hole.bottom < devices[0][1].bottom and hole.top > devices[1][1].top


@pytest.mark.parametrize("edge, message", [("bottom", "oxide below the opening"), ("top", "oxide above the opening")])
def test_opening_at_and_one_step_past_TGO_f_from_a_row_edge(edge, message):
    rules = table()
    height = rules.template["height"]
    oxide = round(rules["TGO.f"] + rules["TGO.d"], 4)

    def device(steps):
        cell = opening_cell()
        past = round(steps * rules.grid, 4)
        bottom = round(oxide - past, 4) if edge == "bottom" else round(height - oxide - 0.5 + past, 4)
        activ, gate = thin_device(cell, bottom)
        return cell, cell.thin_opening([activ], [gate])

    _, hole = device(0)
    assert round(hole.bottom if edge == "bottom" else height - hole.top, 4) == rules["TGO.f"]
    with pytest.raises(DrawError, match=message):
        device(1)


@pytest.mark.parametrize("side", ["left", "right"])
def test_opening_at_and_one_step_inside_its_side_margin(side):
    rules = table()
    margin = max(rules["TGO.f"] - rules.template["thick_oxide_side"], rules["TGO.e"] / 2)

    def device(gap):
        cell = opening_cell()
        activ, _ = thin_device(cell, 2.0)
        offset = round(gap + rules["TGO.b"] + activ.width / 2, 4)
        x = offset if side == "left" else round(cell.width - offset, 4)
        activ, gate = thin_device(cell, 2.0, gate_x=x)
        return cell.thin_opening([activ], [gate])

    device(margin)
    with pytest.raises(DrawError, match=f"oxide opening {round(margin - rules.grid, 4)} um from the {side} side edge"):
        device(round(margin - rules.grid, 4))


@pytest.mark.parametrize("side", ["left", "right"])
def test_thick_activ_at_and_one_step_inside_TGO_a_of_the_opening(side):
    rules = table()
    cell = opening_cell()
    activ, gate = thin_device(cell, 2.0)
    hole = Box(round(activ.left - rules["TGO.b"], 4), 0, round(activ.right + rules["TGO.b"], 4), 0)

    def thick(gap):
        if side == "left":
            return Box(round(hole.left - gap - 1, 4), 2.0, round(hole.left - gap, 4), 2.5)
        return Box(round(hole.right + gap, 4), 2.0, round(hole.right + gap + 1, 4), 2.5)

    opening_cell().thin_opening([activ], [gate], thick=[thick(rules["TGO.a"])])
    with pytest.raises(DrawError, match="TGO.a asks"):
        opening_cell().thin_opening([activ], [gate], thick=[thick(round(rules["TGO.a"] - rules.grid, 4))])


# WELL LABEL

def test_well_label_lands_on_the_NWell_pin_layer():
    cell = Cell("NXLABEL", 4)
    cell.frame()
    cell.well_label("VDD33", 0.96, 4.86)
    texts = [shape.text for shape in cell.top.shapes(cell.layer("NWell.pin")).each() if shape.is_text()]
    assert [(text.string, text.x, text.y) for text in texts] == [("VDD33", 960, 4860)]


def test_well_label_one_step_outside_the_NWell_fails():
    rules = table()
    cell = Cell("NXLABEL", 4)
    cell.frame()
    cell.well_label("VDD33", 0.96, rules.template["nwell_bottom"])
    with pytest.raises(DrawError, match="outside every NWell"):
        cell.well_label("VDD33", 0.96, round(rules.template["nwell_bottom"] - rules.grid, 4))


def placed_copy(cell):
    """cell copied into another layout and placed flipped, as the placement cases do, before write()."""
    layout = db.Layout()
    layout.dbu = cell.layout.dbu
    top = layout.create_cell("NXPLACED")
    target = layout.create_cell(cell.name)
    target.copy_tree(cell.top)
    top.insert(db.DCellInstArray(target.cell_index(), db.DCplxTrans(1, 0, True, 0, cell.height)))
    top.flatten(True)

    def placed(name):
        return db.Region(top.shapes(layout.layer(cell.layout.get_info(cell.layer(name)))))

    return placed


def frame_after_island():
    cell = Cell("NXISLAND", 16)
    cell.island(ISLAND_LEFT, *ISLAND_WIDTHS, [])
    cell.frame(nwell=False)
    return cell


@pytest.mark.parametrize("build", [
    lambda: island_cell()[0],
    frame_after_island,
    lambda: load_layout("LSUP_X1"),
    lambda: load_layout("LSDN_X1"),
], ids=["frame_first", "frame_last", "LSUP_X1", "LSDN_X1"])
def test_placed_copy_holds_no_oxide_over_the_thin_gates(build):
    cell = build()
    placed = placed_copy(cell)
    gates = placed("GatPoly") & placed("Activ")
    thin = db.Region([polygon for polygon in gates.merged().each()
                      if polygon.bbox().width() < cell.units(min(table()["Gat.a3"], table()["Gat.a4"]))])
    assert thin.count() == 2
    oxide = placed("ThickGateOx")
    assert not oxide.is_empty()
    assert (oxide & thin).is_empty()
    assert (gates - thin - oxide).is_empty(), "a thick gate lies outside ThickGateOx"


# LSUP_X1 SIZING

def lsup():
    spec = importlib.util.spec_from_file_location("layout_LSUP_X1", ROOT / "cells" / "LSUP_X1" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_lsup_unknown_device_fails():
    with pytest.raises(DrawError, match="no device MN9 to size"):
        lsup().build({"MN9": 1.0})


# 3.0 um of channel fits no device of LSUP_X1 in its row.
@pytest.mark.parametrize("device", [
    "MN1", "MN2", "MP2", "MP4", "MN5", "MP5", "MP0", "MN0",
])
def test_lsup_device_too_wide_to_fit_fails(device):
    with pytest.raises(DrawError):
        lsup().build({device: 3.0})


def widest(module, device, low, high):
    """The widest width on the grid between low (builds) and high (raises) at which device builds."""
    grid = table().grid
    low_steps, high_steps = round(low / grid), round(high / grid)
    while high_steps - low_steps > 1:
        middle = (low_steps + high_steps) // 2
        try:
            module.build({device: round(middle * grid, 4)})
            low_steps = middle
        except DrawError:
            high_steps = middle
    return round(low_steps * grid, 4)


@pytest.fixture(scope="module")
def lsup_sizes():
    """Kit deck categories of LSUP_X1 as drawn and at the widest MN1 that builds, each beside a TAP."""
    module = lsup()
    width = widest(module, "MN1", module.WIDTHS["MN1"], 3.0)
    cases = {"drawn": module.build(), "widest_MN1": module.build({"MN1": width})}
    tap = load_layout("TAP")

    layout = db.Layout()
    layout.dbu = tap.layout.dbu
    top = layout.create_cell("NXSIZES")
    tap_copy = layout.create_cell(tap.name)
    tap_copy.copy_tree(tap.top)
    outlines = {}
    for index, (name, cell) in enumerate(cases.items()):
        shifter = layout.create_cell(f"LSUP_X1_{name}")
        shifter.copy_tree(cell.top)
        left = index * 30.0
        top.insert(db.DCellInstArray(tap_copy.cell_index(), db.DCplxTrans(1, 0, False, left - tap.width, 0)))
        top.insert(db.DCellInstArray(shifter.cell_index(), db.DCplxTrans(1, 0, False, left, 0)))
        outlines[name] = db.DBox(left - tap.width, 0, left + cell.width, cell.height).enlarged(0.5, 0.5)
    top.flatten(True)

    folder = ROOT / "build" / "tests"
    folder.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix="lsup_sizes_", dir=folder))
    layout.write(str(run_dir / "sizes.gds"))
    report, _ = run_drc(run_dir / "sizes.gds", run_dir)
    _, markers = read_report(report)
    found = {name: set() for name in cases}
    for category, _, values in markers:
        box = marker_box(values)
        owners = [name for name, outline in outlines.items() if outline.contains(box.p1) and outline.contains(box.p2)]
        if len(owners) != 1:
            pytest.fail(f"marker {category} at {box} lies in no single case")
        found[owners[0]].add(category)
    return width, found


def test_lsup_as_drawn_is_clean_beside_a_tap(lsup_sizes):
    assert lsup_sizes[1]["drawn"] == set()


def test_widest_MN1_that_builds_is_clean_beside_a_tap(lsup_sizes):
    width, found = lsup_sizes
    assert found["widest_MN1"] == set(), f"MN1 at {width} um: {', '.join(sorted(found['widest_MN1']))}"


# LSDN_X1

def lsdn():
    spec = importlib.util.spec_from_file_location("layout_LSDN_X1", ROOT / "cells" / "LSDN_X1" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_lsdn_widths_are_the_schematic_widths():
    widths = lsdn().WIDTHS
    devices = cdl.read("LSDN_X1").devices
    assert {device.name for device in devices} == {name for name in widths if name not in ("MP3", "MP4")} | {
        f"{name}{pair}" for name in ("MP3", "MP4") for pair in "ABCDEF"[:lsdn().STACK_PAIRS]}
    for device in devices:
        assert device.w == widths[device.name[:3]], device.name


def test_lsdn_stack_is_the_widest_the_island_holds():
    rules = table()
    cell = load_layout("LSDN_X1")
    islands = [um_box(polygon.bbox()) for polygon in region(cell, "NWell").merged().each()
               if um_box(polygon.bbox()).top < cell.height]
    assert len(islands) == 1
    assert islands[0].bottom == cell.island_bottom() and islands[0].top == cell.island_top()
    assert lsdn().WIDTHS["MP3"] == round(cell.island_top() - cell.island_bottom() - 2 * rules["NW.c1"], 4)


def test_lsdn_labels_its_VDD33_well():
    cell = load_layout("LSDN_X1")
    texts = [shape.text for shape in cell.top.shapes(cell.layer("NWell.pin")).each() if shape.is_text()]
    assert [text.string for text in texts] == ["VDD33"]
    point = db.Region(db.Box(texts[0].x, texts[0].y, texts[0].x + 1, texts[0].y + 1))
    band = [polygon for polygon in region(cell, "NWell").merged().each() if um_box(polygon.bbox()).top > cell.height]
    assert (point - db.Region(band)).is_empty()
