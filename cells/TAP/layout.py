import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nuxio.draw import Box, Cell, DrawError  # noqa: E402

SITES = 2
TIE_HEIGHT = 0.70


def build():
    cell = Cell("TAP", SITES)
    rules, template = cell.rules, cell.template
    cell.frame()
    height = template["height"]

    # WELL TIE
    left = template["ntap_margin"]
    right = round(cell.width - left, 4)
    ntap_top = round(height - rules["TGO.a"], 4)
    ntap = Box(left, round(ntap_top - TIE_HEIGHT, 4), right, ntap_top)
    if ntap.bottom < template["nwell_bottom"] + rules["NW.e1"]:
        raise DrawError("TAP: well tie reaches below the NWell enclosure")
    contacts = cell.ntap(ntap)
    strap = cell.metal_over(contacts)
    cell.rect("Metal1", Box(strap.left, strap.bottom, strap.right, height))

    # SUBSTRATE TIE
    # the tie's pSD, not its Activ, sets the side margin
    left = round(template["psd_margin"] + cell.ptap_enclosure(), 4)
    right = round(cell.width - left, 4)
    ptap_bottom = rules["TGO.a"]
    ptap = Box(left, ptap_bottom, right, round(ptap_bottom + TIE_HEIGHT, 4))
    if ptap.top > template["nwell_bottom"] - rules["NW.f1"]:
        raise DrawError("TAP: substrate tie reaches into the NWell spacing")
    contacts = cell.ptap(ptap)
    strap = cell.metal_over(contacts)
    cell.rect("Metal1", Box(strap.left, 0, strap.right, strap.top))
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/TAP.gds")
