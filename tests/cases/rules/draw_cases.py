#!/usr/bin/env python3
import argparse
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from nuxio.layers import LAYERS  # noqa: E402

TABLE = ROOT / "rules" / "sg13g2.toml"
OUTPUT = ROOT / "build" / "rules" / "rule_cases.gds"
TOP = "rule_cases"
VARIANTS = ("inside", "past")
GRID = 5  # nm

# PLACEMENT
# Cases stay further apart than the 20 um latch-up reach, so no tie serves a neighbour.
GAP = 25000
ROW_LENGTH = 300000

# CONTEXT DIMENSIONS (nm)
TIE = 600  # tie Activ side
TIE_PSD = 150  # pSD margin around a substrate tie
METAL_MARGIN = 100  # metal around a contact or via
WELL_MARGIN = 1000  # NWell around Activ
OXIDE_MARGIN = 1000  # ThickGateOx around Activ and GatPoly
TIE_GAP = 1500  # device Activ to its substrate tie
WELL_TIE_GAP = 1000  # pSD to the NWell tie
DIFFUSION = 600  # source or drain beyond the gate
ENDCAP = 300  # GatPoly beyond Activ
LENGTH_LV = 500
LENGTH_HV = 600
WIDTH_N = 1000
WIDTH_P = 600
PSD_MARGIN = 300  # pSD around P+ Activ in NWell
PSD_GATE = 500  # pSD beyond a PFET gate
STRIP = 2000  # length of plain strips
LINE = 1000  # length of metal lines with an endcap


class CaseError(Exception):
    pass


def case_name(rule, variant):
    return "case_" + rule.replace(".", "_") + "_" + variant


def nm(value):
    return int(round(value * 1000))


class Case:
    def __init__(self, rules):
        self.rules = rules
        self.shapes = []

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise CaseError(f"empty {layer} box ({left}, {bottom}, {right}, {top})")
        shape = db.Box(left, bottom, right, top)
        self.shapes.append((layer, shape))
        return shape

    def around(self, layer, shape, margin):
        return self.box(layer, shape.left - margin, shape.bottom - margin,
                        shape.right + margin, shape.top + margin)

    def extent(self, *layers):
        result = db.Box()
        for layer, shape in self.shapes:
            if not layers or layer in layers:
                result += shape
        return result

    def contact(self, left, bottom, size=None, metal=True):
        size = size or self.rules["Cnt.a"]
        cut = self.box("Cont", left, bottom, left + size, bottom + size)
        if metal:
            self.around("Metal1", cut, METAL_MARGIN)
        return cut

    def tie(self, left, bottom, kind, psd_left=TIE_PSD):
        activ = self.box("Activ", left, bottom, left + TIE, bottom + TIE)
        if kind == "p":
            self.box("pSD", activ.left - psd_left, activ.bottom - TIE_PSD, activ.right + TIE_PSD, activ.top + TIE_PSD)
        self.contact(*centred(activ, self.rules["Cnt.a"]))
        return activ

    def ptap_right(self, device=None):
        """Substrate tie right of the device (default: all Activ and GatPoly drawn so far), for LU.b."""
        if device is None:
            device = self.extent("Activ", "GatPoly")
        middle = snap((device.bottom + device.top - TIE) // 2)
        return self.tie(device.right + TIE_GAP, middle, "p")

    def mos(self, left, bottom, length, width, kind="n", top_endcap=ENDCAP, bottom_endcap=ENDCAP,
            psd_bottom=PSD_GATE, source=DIFFUSION):
        gate_left = left + source
        activ = self.box("Activ", left, bottom, gate_left + length + DIFFUSION, bottom + width)
        poly = self.box("GatPoly", gate_left, bottom - bottom_endcap, gate_left + length, bottom + width + top_endcap)
        if kind == "p":
            self.box("pSD", activ.left - PSD_MARGIN, activ.bottom - psd_bottom,
                     activ.right + PSD_MARGIN, activ.top + PSD_GATE)
        return activ, poly

    def well(self, margin=WELL_MARGIN):
        return self.around("NWell", self.extent("Activ", "pSD", "GatPoly"), margin)

    def oxide(self):
        return self.around("ThickGateOx", self.extent(), OXIDE_MARGIN)

    def ntap_right(self):
        """NWell tie right of all Activ, pSD and GatPoly drawn so far, for LU.a."""
        device = self.extent("Activ", "pSD", "GatPoly")
        middle = snap((device.bottom + device.top - TIE) // 2)
        return self.tie(device.right + WELL_TIE_GAP, middle, "n")

    def stack(self, lower, cut, upper, left, bottom, size, lower_margin=None, upper_margin=None):
        """Cut between two metals, each METAL_MARGIN around it unless margins (left, bottom, right, top) are given."""
        via = self.box(cut, left, bottom, left + size, bottom + size)
        for layer, margin in ((lower, lower_margin), (upper, upper_margin)):
            if margin is None:
                self.around(layer, via, METAL_MARGIN)
            else:
                self.box(layer, via.left - margin[0], via.bottom - margin[1],
                         via.right + margin[2], via.top + margin[3])
        return via


def snap(value):
    return int(GRID * math.floor(value / GRID))


def centred(shape, size):
    return snap(shape.left + (shape.width() - size) // 2), snap(shape.bottom + (shape.height() - size) // 2)


def area_sides(area, below, least):
    """Rectangle on the grid with the largest area under `area` or the smallest area from it, squarest first."""
    best = None
    side = snap(math.isqrt(area))
    while side >= least:
        if below:
            long_side = snap((area - 1) // side)
        else:
            long_side = GRID * -(-area // (side * GRID))
        if long_side >= side:
            candidate = side * long_side
            if best is None or (candidate > best[0] if below else candidate < best[0]):
                best = (candidate, side, long_side)
        side -= GRID
    if best is None:
        raise CaseError(f"no rectangle for area {area} nm2")
    return best[1], best[2]


# NWELL
def nw_a(case, d):
    case.box("NWell", 0, 0, d, 3000)


def nw_b(case, d):
    arm = 1000
    case.box("NWell", 0, 0, arm, 3000)
    case.box("NWell", arm + d, 0, 2 * arm + d, 3000)
    case.box("NWell", 0, 0, 2 * arm + d, arm)


def nw_b1(case, d):
    case.box("NWell", 0, 0, 1000, 3000)
    case.box("NWell", 1000 + d, 0, 2000 + d, 3000)


def nw_c(case, d):
    activ = case.box("Activ", 0, 0, 1000, TIE)
    case.around("pSD", activ, PSD_MARGIN)
    tap = case.ntap_right()
    case.box("NWell", -d, -WELL_MARGIN, tap.right + WELL_MARGIN, tap.top + WELL_MARGIN)


def nw_c1(case, d):
    nw_c(case, d)
    case.oxide()


def nw_d(case, d):
    well = case.box("NWell", 0, 0, 2000, 2600)
    activ = case.box("Activ", well.right + d, 1000, well.right + d + 1000, 1000 + TIE)
    case.ptap_right(activ)


def nw_d1(case, d):
    nw_d(case, d)
    case.oxide()


def nw_e(case, d):
    tap = case.tie(0, 0, "n")
    case.box("NWell", -d, -WELL_MARGIN, tap.right + WELL_MARGIN, tap.top + WELL_MARGIN)


def nw_e1(case, d):
    nw_e(case, d)
    case.oxide()


def nw_f1(case, d):
    well = case.box("NWell", 0, 0, 2000, 2600)
    case.tie(well.right + d, 1000, "p")
    case.oxide()


# ACTIV
def act_a(case, d):
    case.box("Activ", 0, 0, d, STRIP)
    case.ptap_right()


def act_b(case, d):
    case.box("Activ", 0, 0, 500, STRIP)
    case.box("Activ", 500 + d, 0, 1000 + d, STRIP)
    case.ptap_right()


def act_c(case, d):
    case.mos(0, 0, LENGTH_LV, WIDTH_N, source=d)
    case.ptap_right()


def act_d(case, sides):
    case.box("Activ", 0, 0, *sides)
    case.ptap_right()


# THICKGATEOX
def tgo_a(case, d):
    tap = case.tie(0, 0, "p")
    case.box("ThickGateOx", -d, -OXIDE_MARGIN, tap.right + OXIDE_MARGIN, tap.top + OXIDE_MARGIN)


def tgo_b(case, d):
    oxide = case.box("ThickGateOx", 0, 0, 2000, 2000)
    activ = case.box("Activ", oxide.right + d, 0, oxide.right + d + 1000, TIE)
    case.ptap_right(activ)


def tgo_c(case, d):
    # the gate edge on Activ faces the ThickGateOx edge, so TGO.a sees the same distance
    activ, _ = case.mos(0, 0, LENGTH_HV, WIDTH_N, bottom_endcap=200)
    tap = case.ptap_right()
    case.box("ThickGateOx", activ.left - OXIDE_MARGIN, activ.bottom - d,
             tap.right + OXIDE_MARGIN, activ.top + ENDCAP + OXIDE_MARGIN)


def tgo_d(case, d):
    # the oxide faces a gate edge that lies on the Activ edge, so the Activ is never closer than the gate
    activ, _ = case.mos(0, 0, LENGTH_LV, WIDTH_N)
    case.ptap_right()
    case.box("ThickGateOx", activ.left, activ.top + d, activ.right, activ.top + d + 1000)


def tgo_e(case, d):
    case.box("ThickGateOx", 0, 0, 2000, 2000)
    case.box("ThickGateOx", 2000 + d, 0, 4000 + d, 2000)


def tgo_f(case, d):
    case.box("ThickGateOx", 0, 0, d, 3000)


# GATPOLY
def gat_a1(case, d):
    case.mos(0, 0, d, WIDTH_N)
    case.ptap_right()


def gat_a2(case, d):
    case.mos(0, 0, d, WIDTH_P, kind="p")
    case.ntap_right()
    case.well()


def gat_a3(case, d):
    gat_a1(case, d)
    case.oxide()


def gat_a4(case, d):
    gat_a2(case, d)
    case.oxide()


def gat_b(case, d):
    case.box("GatPoly", 0, 0, 500, STRIP)
    case.box("GatPoly", 500 + d, 0, 1000 + d, STRIP)


def gat_b1(case, d):
    length = LENGTH_HV
    first = DIFFUSION
    second = first + length + d
    case.box("Activ", 0, 0, second + length + DIFFUSION, WIDTH_N)
    for left in (first, second):
        case.box("GatPoly", left, -ENDCAP, left + length, WIDTH_N + ENDCAP)
    case.ptap_right()
    case.oxide()


def gat_c(case, d):
    case.mos(0, 0, LENGTH_LV, WIDTH_N, top_endcap=d)
    case.ptap_right()


def gat_d(case, d):
    activ = case.box("Activ", 0, 0, 1000, STRIP)
    case.box("GatPoly", activ.right + d, 0, activ.right + d + 500, STRIP)
    case.ptap_right(activ)


def gat_e(case, sides):
    case.box("GatPoly", 0, 0, *sides)


# PSD
def psd_a(case, d):
    case.box("pSD", 0, 0, d, STRIP)


def psd_b(case, d):
    case.box("pSD", 0, 0, 600, STRIP)
    case.box("pSD", 600 + d, 0, 1200 + d, STRIP)


def psd_c(case, d):
    activ = case.box("Activ", 0, 0, 1000, TIE)
    case.box("pSD", -d, -PSD_MARGIN, activ.right + PSD_MARGIN, activ.top + PSD_MARGIN)
    case.ntap_right()
    case.well()


def psd_c1(case, d):
    case.tie(0, 0, "p", psd_left=d)


def psd_d(case, d):
    tap = case.tie(0, 0, "p")
    left = tap.right + TIE_PSD + d
    case.box("Activ", left, 0, left + TIE, TIE)


def psd_d1(case, d):
    tap = case.tie(0, 0, "n")
    case.box("pSD", tap.right + d, -200, tap.right + d + 600, TIE + 200)
    case.well()


def psd_i(case, d, length=LENGTH_LV):
    case.mos(0, 0, length, WIDTH_P, kind="p", psd_bottom=d)
    case.ntap_right()
    case.well()


def psd_i1(case, d):
    psd_i(case, d, LENGTH_HV)
    case.oxide()


def psd_j(case, d, length=LENGTH_LV):
    activ, _ = case.mos(0, 0, length, WIDTH_N)
    gate_left = activ.left + DIFFUSION
    case.tie(gate_left, activ.top + d + TIE_PSD, "p")


def psd_j1(case, d):
    psd_j(case, d, LENGTH_HV)
    case.oxide()


def psd_k(case, sides):
    case.box("pSD", 0, 0, *sides)


# CONT
def cnt_a(case, d):
    activ = case.box("Activ", 0, 0, TIE, TIE)
    case.around("pSD", activ, TIE_PSD)
    case.contact(*centred(activ, d), size=d)


def cnt_b(case, d):
    size = case.rules["Cnt.a"]
    margin = 200
    activ = case.box("Activ", 0, 0, 2 * margin + 2 * size + d, TIE)
    case.around("pSD", activ, TIE_PSD)
    bottom = centred(activ, size)[1]
    first = case.contact(margin, bottom, metal=False)
    second = case.contact(margin + size + d, bottom, metal=False)
    case.around("Metal1", first + second, METAL_MARGIN)


def cnt_c(case, d):
    activ = case.box("Activ", 0, 0, TIE, TIE)
    case.around("pSD", activ, TIE_PSD)
    case.contact(d, centred(activ, case.rules["Cnt.a"])[1])


def cnt_d(case, d):
    pad = case.box("GatPoly", 0, 0, TIE, TIE)
    case.contact(d, centred(pad, case.rules["Cnt.a"])[1])


def cnt_e(case, d):
    size = case.rules["Cnt.a"]
    activ, _ = case.mos(0, 0, LENGTH_HV, WIDTH_N, top_endcap=d + size + 200)
    gate_left = activ.left + DIFFUSION
    case.contact(gate_left + (LENGTH_HV - size) // 2, activ.top + d)
    case.ptap_right(activ)


def cnt_f(case, d):
    size = case.rules["Cnt.a"]
    margin = 200
    gate_left = margin + size + d
    activ = case.box("Activ", 0, 0, gate_left + LENGTH_LV + DIFFUSION, WIDTH_N)
    case.box("GatPoly", gate_left, -ENDCAP, gate_left + LENGTH_LV, WIDTH_N + ENDCAP)
    case.contact(margin, centred(activ, size)[1])
    case.ptap_right(activ)


def abutted_tie(case, p_width, n_width, p_contact, n_contact):
    """Activ with a P+ part from x = 0 and an N+ part, each with a contact at the given offset from the pSD edge."""
    size = case.rules["Cnt.a"]
    activ = case.box("Activ", 0, 0, p_width + n_width, TIE)
    case.box("pSD", -TIE_PSD, -TIE_PSD, p_width, TIE + TIE_PSD)
    bottom = centred(activ, size)[1]
    first = case.contact(p_width - p_contact - size, bottom, metal=False)
    second = case.contact(p_width + n_contact, bottom, metal=False)
    case.around("Metal1", first + second, METAL_MARGIN)


def cnt_g1(case, d):
    size = case.rules["Cnt.a"]
    abutted_tie(case, TIE, d + size + 200, (TIE - size) // 2, d)


def cnt_g2(case, d):
    size = case.rules["Cnt.a"]
    abutted_tie(case, 200 + size + d, TIE, d, (TIE - size) // 2)


# METAL1
def m1_a(case, d):
    case.box("Metal1", 0, 0, d, STRIP)


def m1_b(case, d):
    case.box("Metal1", 0, 0, 200, STRIP)
    case.box("Metal1", 200 + d, 0, 400 + d, STRIP)


def m1_c(case, d):
    activ = case.box("Activ", 0, 0, TIE, TIE)
    case.around("pSD", activ, TIE_PSD)
    cut = case.contact(*centred(activ, case.rules["Cnt.a"]), metal=False)
    case.box("Metal1", cut.left - d, cut.bottom - METAL_MARGIN, cut.right + METAL_MARGIN, cut.top + METAL_MARGIN)


def m1_c1(case, d):
    activ = case.box("Activ", 0, 0, TIE, TIE)
    case.around("pSD", activ, TIE_PSD)
    cut = case.contact(*centred(activ, case.rules["Cnt.a"]), metal=False)
    case.box("Metal1", cut.left, cut.top + d - LINE, cut.right, cut.top + d)


def m1_d(case, sides):
    case.box("Metal1", 0, 0, *sides)


def m1_e(case, d):
    case.box("Metal1", 0, 0, 500, STRIP)
    case.box("Metal1", 500 + d, 0, 700 + d, STRIP)


# VIA1 AND VIA2
def via_width(lower, cut, upper):
    def draw(case, d):
        case.stack(lower, cut, upper, 0, 0, d)
    return draw


def via_space(lower, cut, upper, rule):
    def draw(case, d):
        size = case.rules[rule]
        first = case.box(cut, 0, 0, size, size)
        second = case.box(cut, size + d, 0, 2 * size + d, size)
        for layer in (lower, upper):
            case.around(layer, first + second, METAL_MARGIN)
    return draw


def via_enclosure(lower, cut, upper, rule, metal):
    """Metal `metal` of the stack encloses the cut by d on the left side."""
    def draw(case, d):
        size = case.rules[rule]
        # the far side grows to keep the metal area clear of M2.d and M3.d
        margin = (d, METAL_MARGIN, 3 * METAL_MARGIN, METAL_MARGIN)
        if metal == lower:
            case.stack(lower, cut, upper, 0, 0, size, lower_margin=margin)
        else:
            case.stack(lower, cut, upper, 0, 0, size, upper_margin=margin)
    return draw


def via_endcap(lower, cut, upper, rule, metal, side_rule):
    """Metal `metal` runs as a line as wide as the cut plus its side enclosure, with endcap d."""
    def draw(case, d):
        size = case.rules[rule]
        side = case.rules[side_rule]
        margin = (side, LINE - size - d, side, d)
        if metal == lower:
            case.stack(lower, cut, upper, 0, 0, size, lower_margin=margin)
        else:
            case.stack(lower, cut, upper, 0, 0, size, upper_margin=margin)
    return draw


def metal_width(layer):
    def draw(case, d):
        case.box(layer, 0, 0, d, STRIP)
    return draw


def metal_space(layer, width):
    def draw(case, d):
        case.box(layer, 0, 0, width, STRIP)
        case.box(layer, width + d, 0, 2 * width + d, STRIP)
    return draw


def metal_area(layer):
    def draw(case, sides):
        case.box(layer, 0, 0, *sides)
    return draw


# LATCH-UP
def lu_a(case, d):
    tap = case.tie(0, 0, "n")
    activ = case.box("Activ", tap.right + d - TIE, 0, tap.right + d, TIE)
    case.around("pSD", activ, PSD_MARGIN)
    case.well()


def lu_b(case, d):
    tap = case.tie(0, 0, "p")
    case.box("Activ", tap.right + d - TIE, 0, tap.right + d, TIE)


DRAW = {
    "NW.a": nw_a,
    "NW.b": nw_b,
    "NW.b1": nw_b1,
    "NW.c": nw_c,
    "NW.c1": nw_c1,
    "NW.d": nw_d,
    "NW.d1": nw_d1,
    "NW.e": nw_e,
    "NW.e1": nw_e1,
    "NW.f1": nw_f1,
    "Act.a": act_a,
    "Act.b": act_b,
    "Act.c": act_c,
    "Act.d": act_d,
    "TGO.a": tgo_a,
    "TGO.b": tgo_b,
    "TGO.c": tgo_c,
    "TGO.d": tgo_d,
    "TGO.e": tgo_e,
    "TGO.f": tgo_f,
    "Gat.a1": gat_a1,
    "Gat.a2": gat_a2,
    "Gat.a3": gat_a3,
    "Gat.a4": gat_a4,
    "Gat.b": gat_b,
    "Gat.b1": gat_b1,
    "Gat.c": gat_c,
    "Gat.d": gat_d,
    "Gat.e": gat_e,
    "pSD.a": psd_a,
    "pSD.b": psd_b,
    "pSD.c": psd_c,
    "pSD.c1": psd_c1,
    "pSD.d": psd_d,
    "pSD.d1": psd_d1,
    "pSD.i": psd_i,
    "pSD.i1": psd_i1,
    "pSD.j": psd_j,
    "pSD.j1": psd_j1,
    "pSD.k": psd_k,
    "Cnt.a": cnt_a,
    "Cnt.b": cnt_b,
    "Cnt.c": cnt_c,
    "Cnt.d": cnt_d,
    "Cnt.e": cnt_e,
    "Cnt.f": cnt_f,
    "Cnt.g1": cnt_g1,
    "Cnt.g2": cnt_g2,
    "M1.a": m1_a,
    "M1.b": m1_b,
    "M1.c": m1_c,
    "M1.c1": m1_c1,
    "M1.d": m1_d,
    "M1.e": m1_e,
    "V1.a": via_width("Metal1", "Via1", "Metal2"),
    "V1.b": via_space("Metal1", "Via1", "Metal2", "V1.a"),
    "V1.c": via_enclosure("Metal1", "Via1", "Metal2", "V1.a", "Metal1"),
    "V1.c1": via_endcap("Metal1", "Via1", "Metal2", "V1.a", "Metal1", "V1.c"),
    "M2.a": metal_width("Metal2"),
    "M2.b": metal_space("Metal2", 250),
    "M2.c": via_enclosure("Metal1", "Via1", "Metal2", "V1.a", "Metal2"),
    "M2.c1": via_endcap("Metal1", "Via1", "Metal2", "V1.a", "Metal2", "M2.c"),
    "M2.d": metal_area("Metal2"),
    "V2.a": via_width("Metal2", "Via2", "Metal3"),
    "V2.b": via_space("Metal2", "Via2", "Metal3", "V2.a"),
    "V2.c": via_enclosure("Metal2", "Via2", "Metal3", "V2.a", "Metal2"),
    "V2.c1": via_endcap("Metal2", "Via2", "Metal3", "V2.a", "Metal2", "V2.c"),
    "M3.a": metal_width("Metal3"),
    "M3.b": metal_space("Metal3", 250),
    "M3.c": via_enclosure("Metal2", "Via2", "Metal3", "V2.a", "Metal3"),
    "M3.c1": via_endcap("Metal2", "Via2", "Metal3", "V2.a", "Metal3", "M3.c"),
    "M3.d": metal_area("Metal3"),
    "LU.a": lu_a,
    "LU.b": lu_b,
}

# smallest side of an area case
AREA_WIDTH = {"Activ": "Act.a", "pSD": "pSD.a", "Metal1": "M1.a", "Metal2": "M2.a", "Metal3": "M3.a"}


def dimension(entry, rules, variant):
    if entry["kind"] == "area":
        layer = entry["layers"][0]
        area = int(round(entry["value"] * 1e6))
        least = max(rules.get(AREA_WIDTH.get(layer), 0), snap(math.isqrt(area) // 2))
        return area_sides(area, variant == "past", least)
    value = nm(entry["value"])
    if variant == "inside":
        return value
    if variant == "over":
        return value + GRID
    return value + GRID if entry["bound"] == "max" else value - GRID


def variants(entry):
    """An exact size ("Min. and max.") is also drawn one step over it."""
    return VARIANTS + (("over",) if entry["bound"] == "exact" else ())


def read_table(path):
    with open(path, "rb") as handle:
        entries = tomllib.load(handle)["rule"]
    if not entries:
        raise CaseError(f"{path} holds no rules")
    return entries


def draw(entries):
    rules = {name: nm(entry["value"]) for name, entry in entries.items()}
    missing = sorted(set(entries) - set(DRAW))
    if missing:
        raise CaseError("no case drawing for " + ", ".join(missing))

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    x = y = row_height = 0
    for name, entry in entries.items():
        for variant in variants(entry):
            case = Case(rules)
            DRAW[name](case, dimension(entry, rules, variant))
            cell_name = case_name(name, variant)
            if layout.has_cell(cell_name):
                raise CaseError(f"two cases named {cell_name}")
            cell = layout.create_cell(cell_name)
            for layer, shape in case.shapes:
                if any(coordinate % GRID for coordinate in (shape.left, shape.bottom, shape.right, shape.top)):
                    raise CaseError(f"{cell_name}: {layer} box {shape} is off the {GRID} nm grid")
                cell.shapes(layers[layer]).insert(shape)

            # shelf placement
            outline = cell.bbox()
            if x > ROW_LENGTH:
                x, y, row_height = 0, y + row_height + GAP, 0
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - outline.left, y - outline.bottom)))
            x += outline.width() + GAP
            row_height = max(row_height, outline.height())
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw an inside and a past case for every rule of the rule table.")
    parser.add_argument("gds", nargs="?", default=str(OUTPUT))
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        layout = draw(read_table(args.table))
    except CaseError as error:
        print(f"draw_cases: {error}", file=sys.stderr)
        return 1
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
