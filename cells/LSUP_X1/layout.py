import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nuxio.draw import Box, Cell, DrawError  # noqa: E402

SITES = 16
PULL_DOWN_A_WIDTH = 1.25     # MN1, gate A, drain XB
PULL_DOWN_AN_WIDTH = 1.25    # MN2, gate AN, drain X
LOAD_WIDTH = 0.3             # MP1 and MP3
OUTPUT_NMOS_WIDTH = 1.0      # MN5
OUTPUT_PMOS_WIDTH = 0.8      # MP5
THIN_WIDTH = 0.3             # MN0 and MP0 of the input inverter

# Metal1 tracks and Metal2 columns of the wiring
AN_TRACK = 5
XB_TRACK = 7
X_TRACK = 9
A_COLUMN = 5


def build():
    cell = Cell("LSUP_X1", SITES)
    rules, template = cell.rules, cell.template
    cell.frame(nwell=False)
    height, width = template["height"], cell.width
    half_rail = template["rail_width"] / 2
    metal_gap = rules["M1.b"] + rules["M1.c1"] - rules["Cnt.c"]
    nmos_length, pmos_length = rules["Gat.a3"], rules["Gat.a4"]
    reach = cell.diffusion_reach()
    enclosure = rules["NW.c1"]

    nmos_bottom = max(rules.snap_up(half_rail + metal_gap), rules["TGO.c"])
    pmos_top = min(round(height - half_rail - metal_gap, 4), round(height - rules["TGO.c"], 4),
                   round(height - template["band_psd_top_margin"] - rules["pSD.i1"], 4))

    # LEFT: OUTPUT INVERTER BESIDE THE XB BRANCH
    # MP5 and the load MP1 share their VDD33 diffusion; MN5 and the pull-down MN1 share VSS.
    pmos_left = template["pactiv_margin"]
    (output_p, load_xb), pmos_pieces = cell.chain("pmos", pmos_left, pmos_top,
                                                  [(pmos_length, OUTPUT_PMOS_WIDTH), (pmos_length, LOAD_WIDTH)])
    output_x = output_p.gate.centre[0]
    nmos_left = round(output_x - nmos_length / 2 - reach, 4)
    (output_n, pull_a), nmos_pieces = cell.chain("nmos", nmos_left, nmos_bottom,
                                                 [(nmos_length, OUTPUT_NMOS_WIDTH), (nmos_length, PULL_DOWN_A_WIDTH)])

    # RIGHT: THE X BRANCH
    right_p = round(width - template["pactiv_margin"], 4)
    load_x = cell.mos("pmos", round(right_p - reach - pmos_length / 2, 4), round(pmos_top - LOAD_WIDTH, 4),
                      LOAD_WIDTH)
    # MN2's drain column lines up with MP3's, so one vertical strap carries X
    drain_x = load_x.drain.centre[0]
    pull_an_gate = round(drain_x - rules["Cnt.f"] - rules["Cnt.a"] / 2 - nmos_length / 2, 4)
    pull_an = cell.mos("nmos", pull_an_gate, nmos_bottom, PULL_DOWN_AN_WIDTH)

    # VDD33 NWELL
    # The band narrows to a strip along the top rail, with band-height stubs at the side edges that hold a
    # neighbour's overhang, so the VDD12 island can keep NW.b1 from every VDD33 well.
    side, extension = template["nwell_side"], template["nwell_extension"]
    band_top = round(height + extension, 4)
    wells = [Box(-side, round(height - extension, 4), round(width + side, 4), band_top),
             Box(-side, template["nwell_bottom"], side, band_top),
             Box(round(width - side, 4), template["nwell_bottom"], round(width + side, 4), band_top)]
    for piece in pmos_pieces + [load_x.activ]:
        wells.append(Box(piece.left - enclosure, piece.bottom - enclosure, piece.right + enclosure, band_top))
    for box in wells:
        cell.rect("NWell", box)
    # the neighbours' overhangs and the band of the row flipped above
    neighbours = [Box(0, template["nwell_bottom"], side, band_top),
                  Box(round(width - side, 4), template["nwell_bottom"], width, band_top)]

    # VDD12 ISLAND AND INPUT INVERTER
    nmos_right = max(piece.right for piece in nmos_pieces)
    load_right = max(piece.right for piece in pmos_pieces)
    # the first place clear of every VDD33 well whose VDD12 Metal1 holds a Via1 on a Metal2 column
    via_reach = rules["V1.a"] / 2 + rules["V1.c1"]

    def vdd12_columns(left):
        plan = cell.island_layout(left, THIN_WIDTH, THIN_WIDTH)
        first = plan["tie"].left + rules["Cnt.c"]
        last = plan["gate_x"] - plan["length"] / 2 - rules["Cnt.f"]
        return [index for index in range(SITES) if first + via_reach <= cell.column_x(index) <= last - via_reach]

    island_left = rules.snap_up(nmos_right + rules["NW.d1"])
    while any(cell.nwell_distance(cell.island_layout(island_left, THIN_WIDTH, THIN_WIDTH)["nwell"], box)
              < rules["NW.b1"] - 1e-9 for box in wells + neighbours) or not vdd12_columns(island_left):
        island_left = round(island_left + rules.grid, 4)
        if island_left > load_right + rules["NW.b1"] + rules["NW.c1"]:
            raise DrawError("LSUP_X1: no place for the VDD12 island between the VDD33 wells")
    island = cell.island(island_left, THIN_WIDTH, THIN_WIDTH, wells + neighbours)
    for device in (pull_a.activ, pull_an.activ):
        cell_gap = cell.nwell_distance(island.nwell, device)
        if cell_gap < rules["NW.d1"] - 1e-9:
            raise DrawError(f"LSUP_X1: pull-down {cell_gap:.3f} um from the VDD12 island, NW.d1 asks for more")
        if cell.nwell_distance(island.hole, device) < rules["TGO.a"] - 1e-9:
            raise DrawError("LSUP_X1: pull-down Activ within TGO.a of the oxide opening")

    # SUPPLY STRAPS
    for contacts in (output_p.drain, load_x.source):
        strap = cell.metal_over(contacts)
        cell.rect("Metal1", Box(strap.left, strap.bottom, strap.right, height))
    for contacts in (output_n.drain, pull_an.source):
        strap = cell.metal_over(contacts)
        cell.rect("Metal1", Box(strap.left, 0, strap.right, strap.top))

    # VDD12: tie and PMOS source, Via1 on a Metal2 column, the pin up to its Via2 on the VDD12 track
    vdd12 = cell.metal_over(island.tie).union(cell.metal_over(island.pmos.source))
    cell.rect("Metal1", vdd12)
    columns = vdd12_columns(island_left)
    via = cell.via("Via1", cell.column_x(columns[0]), rules.snap(vdd12.centre[1]))
    cell.vdd12_pin(columns[0], round(via.bottom - rules["M2.c1"], 4), template["vdd12_y"])

    # VSS of the thin NMOS: over to a strap left of the tie, down to the rail
    source_n = cell.metal_over(island.nmos.source)
    vss_right = round(cell.metal_over(island.tie).left - rules["M1.b"], 4)
    vss_strap = Box(round(vss_right - rules["M1.a"], 4), 0, vss_right, source_n.top)
    cell.rect("Metal1", vss_strap)
    cell.rect("Metal1", Box(vss_strap.left, source_n.bottom, source_n.right, source_n.top))

    # AN: thin drains, over to MN2's gate on its track
    an_y = cell.track_y(AN_TRACK)
    an_strap = Box(island.pmos.drain.left, island.pmos.drain.bottom, island.nmos.drain.right,
                   island.nmos.drain.top)
    an_strap = cell.metal_over(an_strap)
    cell.rect("Metal1", an_strap)
    an_contact = cell.poly_contact(pull_an_gate, an_y)
    cell.rect("GatPoly", Box(pull_an.gate.left, pull_an.gate.top, pull_an.gate.right, an_contact.top))
    an_pad = cell.metal_over(an_contact, endcap_vertical=False)
    cell.rect("Metal1", Box(an_strap.left, an_pad.bottom, an_pad.right, an_pad.top))

    # A: one poly run from MN1's gate under the XB and VSS straps to the thin gate, with the pin's contact
    # on the A column. The run keeps Gat.d from every Activ above and below it.
    low = max(pull_a.activ.top, island.tie.top, island.pmos.activ.top) + rules["Gat.d"]
    high = island.nmos.activ.bottom - rules["Gat.d"]
    pad_height = rules["Cnt.a"] + 2 * rules["Cnt.d"]
    if high - low < pad_height - 1e-9:
        raise DrawError("LSUP_X1: no room for the A poly run under the thin NMOS")
    a_y = rules.snap((low + high) / 2)
    a_x = cell.column_x(A_COLUMN)
    a_contact = cell.poly_contact(a_x, a_y)
    run = Box(pull_a.gate.left, round(a_y - pad_height / 2, 4), island.pmos.gate.right,
              round(a_y + pad_height / 2, 4))
    cell.rect("GatPoly", run)
    cell.rect("GatPoly", Box(pull_a.gate.left, pull_a.gate.top, pull_a.gate.right, run.top))
    landing_half = rules["V1.a"] / 2 + rules["V1.c"]
    tracks = [track for track in range(template["tracks"])
              if abs(cell.track_y(track) - a_y) < template["track_pitch"]]
    a_strap = Box(a_x - landing_half, min(cell.track_y(track) for track in tracks) - landing_half,
                  a_x + landing_half, max(cell.track_y(track) for track in tracks) + landing_half)
    a_strap = a_strap.union(cell.metal_over(a_contact))

    # XB: MN1 and MP1 drains, the output gate, and MP3's gate along its track
    xb_y = cell.track_y(XB_TRACK)
    drain_a, drain_p = cell.metal_over(pull_a.drain), cell.metal_over(load_xb.drain)
    xb_strap = Box(min(drain_a.left, drain_p.left), drain_a.bottom, max(drain_a.right, drain_p.right), drain_p.top)
    cell.rect("Metal1", xb_strap)
    out_contact = cell.poly_contact(output_x, xb_y)
    # the narrower PMOS gate carries the poly between the two, so no poly runs beside MP5's Activ
    cell.rect("GatPoly", Box(max(output_n.gate.left, output_p.gate.left), output_n.gate.top,
                             min(output_n.gate.right, output_p.gate.right), output_p.gate.bottom))
    xb_contact_x = round(load_x.gate.left + rules["Cnt.a"] / 2 + rules["Cnt.d"], 4)
    load_x_contact = cell.poly_contact(xb_contact_x, xb_y)
    cell.rect("GatPoly", Box(load_x.gate.left, load_x_contact.bottom - rules["Cnt.d"], load_x.gate.right,
                             load_x.gate.bottom))
    cell.rect("Metal1", cell.metal_over(out_contact, endcap_vertical=False).union(
        cell.metal_over(load_x_contact, endcap_vertical=False)))

    # X: MN2 and MP3 drains, and MP1's gate, which jogs right under the XB strap to its contact
    x_y = cell.track_y(X_TRACK)
    drain_an, drain_x = cell.metal_over(pull_an.drain), cell.metal_over(load_x.drain)
    x_strap = Box(min(drain_an.left, drain_x.left), drain_an.bottom, max(drain_an.right, drain_x.right),
                  drain_x.top)
    cell.rect("Metal1", x_strap)
    x_contact_x = rules.snap_up(xb_strap.right + rules["M1.b"] + rules["Cnt.a"] / 2 + rules["M1.c1"])
    x_contact = cell.poly_contact(x_contact_x, x_y)
    x_pad = x_contact.grown(rules["Cnt.d"])
    cell.rect("GatPoly", Box(load_xb.gate.left, x_pad.bottom, load_xb.gate.right, load_xb.gate.bottom))
    cell.rect("GatPoly", Box(load_xb.gate.left, x_pad.bottom, x_pad.right, x_pad.top))
    x_metal = cell.metal_over(x_contact, endcap_vertical=False)
    cell.rect("Metal1", Box(x_metal.left, x_metal.bottom, x_strap.right, x_metal.top))

    # OUTPUT
    output = cell.metal_over(output_n.source).union(cell.metal_over(output_p.source))
    for track in range(1, template["tracks"]):
        landing = cell.via_landing(cell.column_x(0), cell.track_y(track))
        if output.bottom <= landing.bottom and landing.top <= output.top:
            output = output.union(Box(landing.left, output.bottom, landing.right, output.top))

    cell.pin("Metal1", "A", a_strap)
    cell.pin("Metal1", "Y", output)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/LSUP_X1.gds")
