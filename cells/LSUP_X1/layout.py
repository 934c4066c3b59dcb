import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nuxio.draw import Box, Cell, DrawError  # noqa: E402

SITES = 19
# channel widths in um by the schematic's device names; a sizing study passes its own to build()
WIDTHS = {
    "MN1": 1.8,      # pull-down, gate A, drain XB
    "MN2": 1.9,      # pull-down, gate AN, drain X
    "MP2": 0.4,      # gate A, in series with the load MP1 (gate X) on XB
    "MP4": 0.3,      # gate AN, in series with the load MP3 (gate XB) on X
    "MN5": 0.5,      # output inverter
    "MP5": 0.6,
    "MP0": 0.3,      # input inverter in the VDD12 island
    "MN0": 0.6,
}
LOAD_LENGTH = 0.4    # MP1 and MP3

# Metal1 tracks of the wiring
A_TRACKS = (4, 5)
AN_TRACK = 6
XB_TRACK = 7


def build(widths=None):
    widths = dict(WIDTHS, **(widths or {}))
    unknown = set(widths) - set(WIDTHS)
    if unknown:
        raise DrawError(f"LSUP_X1: no device {', '.join(sorted(unknown))} to size")
    cell = Cell("LSUP_X1", SITES)
    rules, template = cell.rules, cell.template
    cell.frame(nwell=False)
    height, width = template["height"], cell.width
    half_rail = template["rail_width"] / 2
    metal_gap = rules["M1.b"] + rules["M1.c1"] - rules["Cnt.c"]
    nmos_length, pmos_length = rules["Gat.a3"], rules["Gat.a4"]
    reach = cell.diffusion_reach()
    contact_half = rules["Cnt.a"] / 2
    pad_half = contact_half + rules["Cnt.d"]
    metal_half = contact_half + rules["M1.c1"]
    landing_half = rules["V1.a"] / 2 + rules["V1.c"]

    nmos_bottom = max(rules.snap_up(half_rail + metal_gap), rules["TGO.c"])
    pmos_top = min(round(height - half_rail - metal_gap, 4), round(height - rules["TGO.c"], 4),
                   round(height - template["band_psd_top_margin"] - rules["pSD.i1"], 4))

    # LEFT: OUTPUT INVERTER AND THE XB BRANCH
    # MP5 shares VDD33 with the series pair MP2, MP1; MN5 shares VSS with the pull-down MN1.
    (output_p, series_a, load_xb), pmos_left = cell.chain(
        "pmos", template["pactiv_margin"], pmos_top,
        [(pmos_length, widths["MP5"]), (pmos_length, widths["MP2"]), (LOAD_LENGTH, widths["MP2"])],
        [True, True, False, True])
    output_x = output_p.gate.centre[0]
    (output_n, pull_a), nmos_left = cell.chain(
        "nmos", round(output_x - nmos_length / 2 - reach, 4), nmos_bottom,
        [(nmos_length, widths["MN5"]), (nmos_length, widths["MN1"])])

    # RIGHT: THE X BRANCH, ITS DRAIN ON THE SIDE EDGE OVER MN2'S
    series_space = max(rules["Gat.b1"], rules["Act.c"])
    chain_length = round(2 * reach + LOAD_LENGTH + series_space + pmos_length, 4)
    (load_x, series_an), pmos_right = cell.chain(
        "pmos", round(width - template["pactiv_margin"] - chain_length, 4), pmos_top,
        [(LOAD_LENGTH, widths["MP4"]), (pmos_length, widths["MP4"])], [True, False, True])
    drain_x = series_an.drain.centre[0]
    pull_an_gate = round(drain_x - rules["Cnt.f"] - contact_half - nmos_length / 2, 4)
    pull_an = cell.mos("nmos", pull_an_gate, nmos_bottom, widths["MN2"])

    # VDD33 NWELL
    # The band narrows to a strip along the top rail, with band-height stubs at the side edges that hold a
    # neighbour's overhang, so the VDD12 island can keep NW.b1 from every VDD33 well.
    side, extension, enclosure = template["nwell_side"], template["nwell_extension"], rules["NW.c1"]
    band_top = round(height + extension, 4)
    wells = [Box(-side, round(height - extension, 4), round(width + side, 4), band_top),
             Box(-side, template["nwell_bottom"], side, band_top),
             Box(round(width - side, 4), template["nwell_bottom"], round(width + side, 4), band_top)]
    for piece in pmos_left + pmos_right:
        wells.append(Box(round(piece.left - enclosure, 4), round(piece.bottom - enclosure, 4),
                         round(piece.right + enclosure, 4), band_top))
    for box in wells:
        cell.rect("NWell", box)
    neighbours = [Box(0, template["nwell_bottom"], side, band_top),
                  Box(round(width - side, 4), template["nwell_bottom"], width, band_top)]

    # VDD12 ISLAND AND INPUT INVERTER
    # the first place clear of every VDD33 well whose VDD12 Metal1 holds a Via1 on a Metal2 column
    via_reach = rules["V1.a"] / 2 + rules["V1.c1"]

    def vdd12_columns(left):
        plan = cell.island_layout(left, widths["MP0"])
        first = plan["tie"].left + rules["Cnt.c"]
        last = plan["gate_x"] - plan["length"] / 2 - rules["Cnt.f"]
        return [index for index in range(SITES) if first + via_reach <= cell.column_x(index) <= last - via_reach]

    def clear(left):
        outline = cell.island_layout(left, widths["MP0"])["nwell"]
        return all(cell.nwell_distance(outline, box) >= rules["NW.b1"] - 1e-9 for box in wells + neighbours)

    nmos_right = max(piece.right for piece in nmos_left)
    island_left = rules.snap_up(nmos_right + rules["NW.d1"])
    while not (clear(island_left) and vdd12_columns(island_left)):
        island_left = round(island_left + rules.grid, 4)
        if island_left > width:
            raise DrawError("LSUP_X1: no place for the VDD12 island between the VDD33 wells")
    island = cell.island(island_left, widths["MP0"], widths["MN0"], wells + neighbours)

    # every thick NMOS keeps NW.d1 from each well and TGO.a from the oxide opening
    def keep(what, box, others, gap, rule):
        for other in others:
            if cell.nwell_distance(box, other) < gap - 1e-9:
                raise DrawError(f"LSUP_X1: {what} within {rule} of {other}")

    for piece in nmos_left + [pull_an.activ]:
        keep("NMOS Activ", piece, wells + neighbours + [island.nwell], rules["NW.d1"], "NW.d1")
        keep("NMOS Activ", piece, [island.hole], rules["TGO.a"], "TGO.a")

    # SUPPLY STRAPS
    for contacts in (output_p.drain, load_x.source):
        strap = cell.metal_over(contacts)
        cell.rect("Metal1", Box(strap.left, strap.bottom, strap.right, height))
    for contacts in (output_n.drain, pull_an.source):
        strap = cell.metal_over(contacts)
        cell.rect("Metal1", Box(strap.left, 0, strap.right, strap.top))

    # VDD12: tie and PMOS source, Via1 on a Metal2 column, the pin up to its Via2 on the VDD12 track
    tie_metal = cell.metal_over(island.tie)
    vdd12 = tie_metal.union(cell.metal_over(island.pmos.source))
    cell.rect("Metal1", vdd12)
    column = vdd12_columns(island_left)[0]
    via = cell.via("Via1", cell.column_x(column), rules.snap(vdd12.centre[1]))
    cell.vdd12_pin(column, round(via.bottom - rules["M2.c1"], 4), template["vdd12_y"])

    # VSS of the thin NMOS: over to a strap left of the tie, down to the rail
    source_n = cell.metal_over(island.nmos.source)
    vss_right = round(tie_metal.left - rules["M1.b"], 4)
    vss_strap = Box(round(vss_right - rules["M1.a"], 4), 0, vss_right, source_n.top)
    cell.rect("Metal1", vss_strap)
    cell.rect("Metal1", Box(vss_strap.left, source_n.bottom, source_n.right, source_n.top))

    # AN: thin drains, over on its track to the poly that MN2 and MP4 share
    an_y = cell.track_y(AN_TRACK)
    an_strap = cell.metal_over(Box(island.pmos.drain.left, island.pmos.drain.bottom, island.nmos.drain.right,
                                   island.nmos.drain.top))
    cell.rect("Metal1", an_strap)
    an_left = max(pull_an.gate.left, series_an.gate.left)
    an_right = min(pull_an.gate.right, series_an.gate.right)
    cell.rect("GatPoly", Box(an_left, pull_an.gate.top, an_right, series_an.gate.bottom))
    an_contact = cell.poly_contact(rules.snap((an_left + an_right) / 2), an_y)
    keep("AN contact", an_contact, [pull_an.activ], rules["Cnt.e"], "Cnt.e")
    an_pad = cell.metal_over(an_contact, endcap_vertical=False)
    cell.rect("Metal1", Box(an_strap.left, an_pad.bottom, an_pad.right, an_pad.top))
    cell.rect("Metal1", Box(an_strap.left, an_strap.bottom, an_strap.right, an_pad.top))

    # A: the poly that MN1 and MP2 share, one run over to the thin gate above the thin NMOS, and a stub
    # down to the pin's contact between MN1 and the island
    a_left = max(pull_a.gate.left, series_a.gate.left)
    a_right = min(pull_a.gate.right, series_a.gate.right)
    cell.rect("GatPoly", Box(a_left, pull_a.gate.top, a_right, series_a.gate.bottom))
    run_bottom = round(max(pull_a.activ.top, island.nmos.activ.top) + rules["Gat.d"], 4)
    run_top = round(run_bottom + 2 * pad_half, 4)
    thin_gate = island.nmos.gate
    cell.rect("GatPoly", Box(a_left, run_bottom, thin_gate.right, run_top))
    cell.rect("GatPoly", Box(thin_gate.left, thin_gate.top, thin_gate.right, run_top))
    xb_drain_n = cell.metal_over(pull_a.drain)
    a_floor = max(xb_drain_n.right + rules["M1.b"] + landing_half,
                  pull_a.activ.right + rules["Cnt.e"] + contact_half)
    a_ceiling = vss_strap.left - rules["M1.b"] - landing_half
    a_columns = [index for index in range(SITES) if a_floor <= cell.column_x(index) <= a_ceiling]
    if not a_columns:
        raise DrawError("LSUP_X1: no Metal2 column for the A pin between MN1 and the island")
    a_x = cell.column_x(a_columns[0])
    a_y = cell.track_y(A_TRACKS[-1])
    a_contact = cell.poly_contact(a_x, a_y)
    cell.rect("GatPoly", Box(a_x - pad_half, a_y, a_x + pad_half, run_top))
    a_strap = Box(a_x - landing_half, round(cell.track_y(A_TRACKS[0]) - landing_half, 4), a_x + landing_half,
                  round(max(a_y + landing_half, a_contact.top + rules["M1.c1"]), 4))

    # XB: MN1 and MP1 drains meet the run on its track from the output gate to MP3's gate
    xb_y = cell.track_y(XB_TRACK)
    xb_drain_p = cell.metal_over(load_xb.drain)
    out_contact = cell.poly_contact(output_x, xb_y)
    keep("output gate contact", out_contact, [output_n.activ, output_p.activ] + pmos_left + nmos_left,
         rules["Cnt.e"], "Cnt.e")
    # the narrower PMOS gate carries the poly between the two, so no poly runs beside MP5's Activ
    cell.rect("GatPoly", Box(max(output_n.gate.left, output_p.gate.left), output_n.gate.top,
                             min(output_n.gate.right, output_p.gate.right), output_p.gate.bottom))
    xb_contact = cell.poly_contact(round(load_x.gate.left + pad_half, 4), xb_y)
    keep("MP3 gate contact", xb_contact, [pull_an.activ] + pmos_right, rules["Cnt.e"], "Cnt.e")
    cell.rect("GatPoly", Box(load_x.gate.left, xb_contact.bottom - rules["Cnt.d"], load_x.gate.right,
                             load_x.gate.bottom))
    xb_run = cell.metal_over(out_contact, endcap_vertical=False).union(
        cell.metal_over(xb_contact, endcap_vertical=False))
    cell.rect("Metal1", xb_run)
    cell.rect("Metal1", Box(xb_drain_n.left, xb_drain_n.bottom, xb_drain_n.right, xb_run.top))
    cell.rect("Metal1", Box(xb_drain_p.left, xb_run.bottom, xb_drain_p.right, xb_drain_p.top))

    # X: MN2 and MP4 drains, and MP1's gate, which jogs right under the XB strap to its contact
    drain_an, drain_xp = cell.metal_over(pull_an.drain), cell.metal_over(series_an.drain)
    x_strap = Box(min(drain_an.left, drain_xp.left), drain_an.bottom, max(drain_an.right, drain_xp.right),
                  drain_xp.top)
    cell.rect("Metal1", x_strap)
    x_contact_x = rules.snap_up(xb_drain_p.right + rules["M1.b"] + metal_half)
    x_y = rules.snap_up(max(run_top + rules["Gat.b"] + pad_half, xb_run.top + rules["M1.b"] + contact_half))
    if x_y + contact_half > load_xb.gate.bottom - rules["Cnt.e"] + 1e-9:
        raise DrawError("LSUP_X1: no room for MP1's gate contact under its Activ")
    x_contact = cell.poly_contact(x_contact_x, x_y)
    cell.rect("GatPoly", Box(load_xb.gate.left, x_y - pad_half, load_xb.gate.right, load_xb.gate.bottom))
    cell.rect("GatPoly", Box(load_xb.gate.left, x_y - pad_half, x_contact_x + pad_half, x_y + pad_half))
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


def main(argv):
    parser = argparse.ArgumentParser(description="draw LSUP_X1")
    parser.add_argument("out", nargs="?", default="build/gds/LSUP_X1.gds")
    parser.add_argument("--width", action="append", default=[], metavar="DEVICE=UM",
                        help="channel width of one device, for a sizing study")
    args = parser.parse_args(argv)
    widths = {}
    for item in args.width:
        name, _, value = item.partition("=")
        try:
            widths[name] = float(value)
        except ValueError:
            parser.error(f"--width {item}: not DEVICE=UM")
    build(widths).write(args.out)


if __name__ == "__main__":
    main(sys.argv[1:])
