import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nuxio.draw import Box, Cell, DrawError  # noqa: E402

NMOS_WIDTH = 1.0
PMOS_WIDTH = 0.96
SITES = 3
INPUT_TRACK = 7
OUTPUT_COLUMN = 2


def build():
    cell = Cell("INV_X1", SITES)
    rules, template = cell.rules, cell.template
    cell.frame()
    half_rail = template["rail_width"] / 2
    length_p = rules["Gat.a4"]

    # the PMOS fills the cell between its side margins, so its pSD meets both side edges
    gate_x = rules.snap(cell.width / 2)

    # DEVICES
    metal_gap = rules["M1.b"] + rules["M1.c1"] - rules["Cnt.c"]
    nmos_bottom = max(rules.snap_up(half_rail + metal_gap), rules["TGO.c"])
    pmos_top = min(round(template["height"] - half_rail - metal_gap, 4),
                   round(template["height"] - rules["TGO.c"], 4),
                   round(template["height"] - template["band_psd_top_margin"] - rules["pSD.i1"], 4))
    pmos_bottom = round(pmos_top - PMOS_WIDTH, 4)
    if pmos_bottom < template["nwell_bottom"] + rules["NW.c1"]:
        raise DrawError("INV_X1: PMOS reaches below the NWell enclosure")
    if nmos_bottom + NMOS_WIDTH > template["nwell_bottom"] - rules["NW.d1"]:
        raise DrawError("INV_X1: NMOS reaches into the NWell spacing")
    nmos = cell.mos("nmos", gate_x, nmos_bottom, NMOS_WIDTH)
    pmos = cell.mos("pmos", gate_x, pmos_bottom, PMOS_WIDTH)

    # GATE AND INPUT
    input_y = cell.track_y(INPUT_TRACK)
    poly_top = round(nmos.gate.top + rules["Gat.c"], 4)
    poly_bottom = round(pmos.gate.bottom - rules["Gat.c"], 4)
    cell.rect("GatPoly", Box(gate_x - length_p / 2, poly_top, gate_x + length_p / 2, poly_bottom))
    contact = cell.poly_contact(gate_x, input_y)
    input_metal = cell.metal_over(contact, endcap_vertical=False)
    for column in range(OUTPUT_COLUMN):
        x = cell.column_x(column)
        if x < contact.left:
            input_metal = input_metal.union(cell.via_landing(x, input_y))

    # SUPPLY STRAPS
    source_n = cell.metal_over(nmos.source)
    cell.rect("Metal1", Box(source_n.left, 0, source_n.right, source_n.top))
    source_p = cell.metal_over(pmos.source)
    cell.rect("Metal1", Box(source_p.left, source_p.bottom, source_p.right, template["height"]))

    # OUTPUT
    drain_n = cell.metal_over(nmos.drain)
    drain_p = cell.metal_over(pmos.drain)
    output = drain_n.union(drain_p)
    for track in range(1, template["tracks"]):
        landing = cell.via_landing(cell.column_x(OUTPUT_COLUMN), cell.track_y(track))
        if output.bottom <= landing.bottom and landing.top <= output.top:
            output = output.union(Box(landing.left, output.bottom, landing.right, output.top))

    cell.pin("Metal1", "A", input_metal)
    cell.pin("Metal1", "Y", output)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/INV_X1.gds")
