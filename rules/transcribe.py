#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

KIT = "ihp-sg13g2"
DRC_DIR = "libs.tech/klayout/tech/drc"
VALUE_FILES = [
    "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
    "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
]
DOC_FILES = ["docs/main_rules.md", "docs/extra_rules.md"]
EXTRA_DECK = "rule_decks/sg13g2_maximal.drc"
GRID = 0.005

# RULES THE LAYOUT SCRIPTS USE: name, kind, layers
RULES = [
    ("NW.a", "width", ["NWell"]),
    ("NW.b", "space", ["NWell"]),
    ("NW.b1", "space", ["NWell"]),
    ("NW.c", "enclosure", ["NWell", "Activ", "pSD"]),
    ("NW.c1", "enclosure", ["NWell", "Activ", "pSD", "ThickGateOx"]),
    ("NW.d", "space", ["NWell", "Activ"]),
    ("NW.d1", "space", ["NWell", "Activ", "ThickGateOx"]),
    ("NW.e", "enclosure", ["NWell", "Activ"]),
    ("NW.e1", "enclosure", ["NWell", "Activ", "ThickGateOx"]),
    ("NW.f1", "space", ["NWell", "Activ", "pSD", "ThickGateOx"]),
    ("Act.a", "width", ["Activ"]),
    ("Act.b", "space", ["Activ"]),
    ("Act.c", "extension", ["Activ", "GatPoly"]),
    ("Act.d", "area", ["Activ"]),
    ("TGO.a", "extension", ["ThickGateOx", "Activ"]),
    ("TGO.b", "space", ["ThickGateOx", "Activ"]),
    ("TGO.c", "extension", ["ThickGateOx", "GatPoly", "Activ"]),
    ("TGO.d", "space", ["ThickGateOx", "GatPoly", "Activ"]),
    ("TGO.e", "space", ["ThickGateOx"]),
    ("TGO.f", "width", ["ThickGateOx"]),
    ("Gat.a1", "width", ["GatPoly", "Activ"]),
    ("Gat.a2", "width", ["GatPoly", "Activ", "pSD", "NWell"]),
    ("Gat.a3", "width", ["GatPoly", "Activ", "ThickGateOx"]),
    ("Gat.a4", "width", ["GatPoly", "Activ", "pSD", "NWell", "ThickGateOx"]),
    ("Gat.b", "space", ["GatPoly"]),
    ("Gat.b1", "space", ["GatPoly", "Activ", "ThickGateOx"]),
    ("Gat.c", "extension", ["GatPoly", "Activ"]),
    ("Gat.d", "space", ["GatPoly", "Activ"]),
    ("Gat.e", "area", ["GatPoly"]),
    ("pSD.a", "width", ["pSD"]),
    ("pSD.b", "space", ["pSD"]),
    ("pSD.c", "enclosure", ["pSD", "Activ", "NWell"]),
    ("pSD.c1", "enclosure", ["pSD", "Activ"]),
    ("pSD.d", "space", ["pSD", "Activ"]),
    ("pSD.d1", "space", ["pSD", "Activ", "NWell"]),
    ("pSD.i", "enclosure", ["pSD", "GatPoly", "Activ", "NWell"]),
    ("pSD.i1", "enclosure", ["pSD", "GatPoly", "Activ", "NWell", "ThickGateOx"]),
    ("pSD.j", "space", ["pSD", "GatPoly", "Activ"]),
    ("pSD.j1", "space", ["pSD", "GatPoly", "Activ", "ThickGateOx"]),
    ("pSD.k", "area", ["pSD"]),
    ("Cnt.a", "width", ["Cont"]),
    ("Cnt.b", "space", ["Cont"]),
    ("Cnt.c", "enclosure", ["Activ", "Cont"]),
    ("Cnt.d", "enclosure", ["GatPoly", "Cont"]),
    ("Cnt.e", "space", ["Cont", "GatPoly", "Activ"]),
    ("Cnt.f", "space", ["Cont", "Activ", "GatPoly"]),
    ("Cnt.g1", "space", ["pSD", "Cont", "Activ"]),
    ("Cnt.g2", "enclosure", ["pSD", "Cont", "Activ"]),
    ("M1.a", "width", ["Metal1"]),
    ("M1.b", "space", ["Metal1"]),
    ("M1.c", "enclosure", ["Metal1", "Cont"]),
    ("M1.c1", "enclosure", ["Metal1", "Cont"]),
    ("M1.d", "area", ["Metal1"]),
    ("M1.e", "space", ["Metal1"]),
    ("V1.a", "width", ["Via1"]),
    ("V1.b", "space", ["Via1"]),
    ("V1.c", "enclosure", ["Metal1", "Via1"]),
    ("V1.c1", "enclosure", ["Metal1", "Via1"]),
    ("M2.a", "width", ["Metal2"]),
    ("M2.b", "space", ["Metal2"]),
    ("M2.c", "enclosure", ["Metal2", "Via1"]),
    ("M2.c1", "enclosure", ["Metal2", "Via1"]),
    ("M2.d", "area", ["Metal2"]),
    ("V2.a", "width", ["Via2"]),
    ("V2.b", "space", ["Via2"]),
    ("V2.c", "enclosure", ["Metal2", "Via2"]),
    ("V2.c1", "enclosure", ["Metal2", "Via2"]),
    ("M3.a", "width", ["Metal3"]),
    ("M3.b", "space", ["Metal3"]),
    ("M3.c", "enclosure", ["Metal3", "Via2"]),
    ("M3.c1", "enclosure", ["Metal3", "Via2"]),
    ("M3.d", "area", ["Metal3"]),
    ("LU.a", "space", ["Activ", "pSD", "NWell"]),
    ("LU.b", "space", ["Activ", "pSD"]),
]

KINDS = {"width", "space", "enclosure", "extension", "area"}

# ROW TEMPLATE: plain numbers of the plan, in um
TRACK_PITCH = 0.42
TRACKS = 12
SITE_WIDTH = 0.48
RAIL_WIDTH = 0.44
NWELL_ABOVE_MID = 0.38
VDD12_TRACK = 6
M2_OFFSET = 0.24


class TranscribeError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def read_values(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TranscribeError(f"cannot read value file {path}: {error}")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise TranscribeError(f"value file {path} is not JSON: {error}")
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise TranscribeError(f"value file {path} has no drc_rules table")
    return rules


def read_docs(paths):
    """Rule name -> (section or None, description, value text) from the rule documents."""
    docs = {}
    for path in paths:
        try:
            lines = Path(path).read_text().splitlines()
        except OSError as error:
            raise TranscribeError(f"cannot read rule document {path}: {error}")
        for line in lines:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != 3 or not re.match(r"^[A-Za-z][A-Za-z0-9_.]*$", cells[0]) or cells[0] == "Rule":
                continue
            name, text, value = cells
            section = None
            numbered = re.match(r"^(\d+\.\d+)\.\s+(\S+)\s+(.*)$", text)
            if numbered:
                section, text = numbered.group(1), numbered.group(3)
            docs.setdefault(name, (section, text, value))
    if not docs:
        raise TranscribeError("rule documents hold no rule rows")
    return docs


def read_deck(path):
    """Rule name -> (description, value) from the output lines of the extra-rules deck."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TranscribeError(f"cannot read deck {path}: {error}")
    found = {}
    for name, message in re.findall(r'output\("([^"]+)",\s*"([^"]*)"\)', text):
        described = re.match(r"^(.*?)\s*=\s*([0-9.]+)\s*$", message)
        if described:
            found.setdefault(name, (described.group(1), described.group(2)))
    if not found:
        raise TranscribeError(f"deck {path} has no rule output lines")
    return found


def prefix(name):
    return name.split(".")[0]


def json_keys(name):
    key = name.replace(".", "_")
    keys = [key]
    generic = re.match(r"^(M|V)([2-5])_(.*)$", key)
    if generic:
        keys.append(f"{generic.group(1)}n_{generic.group(3)}")
    return keys


def parse_number(text, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise TranscribeError(f"{where}: value {text!r} is not a number")


def transcribe(values, docs, deck=None):
    sections = {}
    for name, (section, _, _) in docs.items():
        if section:
            sections.setdefault(prefix(name), section)

    deck = deck or {}
    entries = []
    for name, kind, layers in RULES:
        if kind not in KINDS:
            raise TranscribeError(f"{name}: unknown kind {kind}")
        if name in docs:
            section, description, doc_value = docs[name]
            stated = "documents give"
        elif name in deck:
            section, (description, doc_value) = None, deck[name]
            stated = "the extra-rules deck checks"
        else:
            raise TranscribeError(f"{name}: not in the kit's rule documents or deck")
        section = section or sections.get(prefix(name))
        if not section:
            raise TranscribeError(f"{name}: no section for prefix {prefix(name)}")

        value, source = None, None
        for key in json_keys(name):
            if key in values:
                raw = values[key]
                if isinstance(raw, bool) or not isinstance(raw, (int, float)):
                    raise TranscribeError(f"{name} ({key}): value {raw!r} is not a number")
                value, source = float(raw), "values"
                break
        if value is None:
            value, source = parse_number(doc_value, f"{name} in the rule documents"), "documents"
        elif doc_value not in ("", "-"):
            documented = parse_number(doc_value, f"{name} in the rule documents")
            if abs(documented - value) > 1e-9:
                raise TranscribeError(f"{name}: value file gives {value}, {stated} {documented}")
        if value < 0:
            raise TranscribeError(f"{name}: negative value {value}")
        if kind != "area" and abs(snap(value) - value) > 1e-9:
            raise TranscribeError(f"{name}: value {value} is off the {GRID} um grid")
        if name in deck and source == "values":
            typed = parse_number(deck[name][1], f"{name} in the extra-rules deck")
            if abs(typed - value) > 1e-9:
                raise TranscribeError(f"{name}: value file gives {value}, the extra-rules deck checks {typed}")

        opening = description.lower()
        bound = "exact" if opening.startswith("min. and max.") else "max" if opening.startswith("max") else "min"
        entries.append({
            "name": name, "section": section, "kind": kind, "bound": bound,
            "layers": layers, "value": value, "source": source, "description": description,
        })
    return entries


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 4)


def side_edges(value):
    """Overhangs past the side edges and margins from them, each with its derivation."""
    nwell = snap(value["NW.c1"] - value["pSD.c"])
    thick_oxide = snap_up((value["TGO.f"] - SITE_WIDTH) / 2)
    derived = {
        "nwell_side": (nwell, "NW.c1 - pSD.c: the band encloses a P+ Activ whose pSD ends on the side edge"),
        "thick_oxide_side": (thick_oxide, "(TGO.f - site_width) / 2, rounded up: a lone one-site cell meets TGO.f"),
        "pactiv_margin": (snap(value["NW.c1"] - nwell), "NW.c1 - nwell_side: P+ Activ in the band"),
        "nactiv_margin": (snap_up(value["Act.b"] / 2), "Act.b / 2, rounded up: N+ Activ in PWell, Act.b across the abutment"),
        "ntap_margin": (snap(value["NW.e1"] - nwell), "NW.e1 - nwell_side: N+ well tie in the band"),
        "psd_margin": (value["pSD.d"], "pSD.d: pSD in PWell against a neighbour's N+ Activ"),
        "band_psd_reach": (value["pSD.b"], "pSD.b: band pSD closer than this to a side edge is drawn to the edge"),
        "band_psd_top_margin": (snap_up(value["pSD.b"] / 2),
                                "pSD.b / 2, rounded up: band pSD below the top edge, so flipped rows keep pSD.b"),
        "gatpoly_margin": (snap_up(value["Gat.b"] / 2), "Gat.b / 2, rounded up: GatPoly across the abutment"),
    }
    for name, (amount, _) in derived.items():
        if amount < 0:
            raise TranscribeError(f"template {name}: derived value {amount} is negative")
    for name in ("pactiv_margin", "nactiv_margin", "ntap_margin"):
        if thick_oxide + derived[name][0] < value["TGO.a"] - 1e-9:
            raise TranscribeError(f"template {name}: {derived[name][0]} um from the side edge leaves less than "
                                  f"TGO.a ({value['TGO.a']}) inside a ThickGateOx {thick_oxide} um past it")
    if SITE_WIDTH + 2 * nwell < value["NW.a"] - 1e-9:
        raise TranscribeError(f"template nwell_side: a one-site band of {round(SITE_WIDTH + 2 * nwell, 4)} um "
                              f"is below NW.a")
    return derived


def template(entries):
    value = {entry["name"]: entry["value"] for entry in entries}
    height = snap(TRACKS * TRACK_PITCH)
    nwell_bottom = snap(height / 2 + NWELL_ABOVE_MID)
    # the band reaches past the top edge far enough to enclose a tie kept TGO.a inside the cell
    nwell_extension = snap(value["NW.e1"] - value["TGO.a"])
    reach = min(value["LU.a"], value["LU.b"])
    # a device halfway between two ties stays within reach, with a row height spent on its offset across the row
    tap_pitch = snap(int((2 * reach - height) / SITE_WIDTH + 1e-9) * SITE_WIDTH)
    plain = {
        "grid": GRID,
        "height": height,
        "track_pitch": TRACK_PITCH,
        "tracks": TRACKS,
        "site": "NxSite33",
        "site_width": SITE_WIDTH,
        "rail_width": RAIL_WIDTH,
        "nwell_bottom": nwell_bottom,
        "nwell_extension": nwell_extension,
        "m2_offset": M2_OFFSET,
        "m2_pitch": SITE_WIDTH,
        "vdd12_track": VDD12_TRACK,
        "vdd12_y": snap(VDD12_TRACK * TRACK_PITCH),
        "tap_pitch": tap_pitch,
    }
    return {key: (item, None) for key, item in plain.items()} | side_edges(value)


def toml_value(item):
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[" + ", ".join(toml_value(part) for part in item) + "]"
    if isinstance(item, float):
        return repr(round(item, 6))
    return str(item)


def render(entries, values_path, pdk_root):
    shown = os.path.relpath(values_path, Path(pdk_root) / KIT)
    lines = [
        "# Generated by rules/transcribe.py from the kit's DRC rule values; edit the generator, not this file.",
        "",
        "[source]",
        f"kit = {toml_value(KIT)}",
        f"values = {toml_value(shown)}",
        "",
        "[template]",
    ]
    for key, (item, derivation) in template(entries).items():
        line = f"{key} = {toml_value(item)}"
        lines.append(f"{line}  # {derivation}" if derivation else line)
    for entry in entries:
        lines += ["", f"[rule.{toml_value(entry['name'])}]"]
        for key in ("section", "kind", "bound", "layers", "value", "source", "description"):
            lines.append(f"{key} = {toml_value(entry[key])}")
    return "\n".join(lines) + "\n"


def find_values(kit_dir):
    for relative in VALUE_FILES:
        path = kit_dir / relative
        if path.is_file():
            return path
    raise TranscribeError(f"no rule value file under {kit_dir}")


def main(argv=None):
    # values come from the JSON file that run_drc.py loads, else from the rule documents
    parser = argparse.ArgumentParser(description="Write rules/sg13g2.toml from the rule values of the kit's KLayout DRC deck.")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--values", help="rule value file (default: the one run_drc.py loads)")
    parser.add_argument("--docs", nargs="*", help="rule documents (default: the deck's)")
    parser.add_argument("--deck", help="extra-rules deck (default: the kit's)")
    parser.add_argument("--out", default=str(Path(__file__).with_name("sg13g2.toml")))
    args = parser.parse_args(argv)

    kit_dir = Path(args.pdk_root) / KIT
    try:
        values_path = Path(args.values) if args.values else find_values(kit_dir)
        doc_paths = args.docs or [kit_dir / DRC_DIR / name for name in DOC_FILES]
        deck = read_deck(args.deck or kit_dir / DRC_DIR / EXTRA_DECK)
        entries = transcribe(read_values(values_path), read_docs(doc_paths), deck)
        text = render(entries, values_path, args.pdk_root)
    except TranscribeError as error:
        print(f"transcribe: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
