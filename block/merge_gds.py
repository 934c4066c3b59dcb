import os
import sys
from pathlib import Path

import klayout.db as db

CELL_LEF = ["INV_X1", "LSUP_X1", "LSDN_X1", "ISOLO_X1", "TAP", "FILL1", "FILL2", "FILL4"]


def kit_file(*parts):
    return str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", *parts))


def merge(def_path, gds_dir, out):
    """Read the routed DEF with the kit's layer map, each macro taking its layout from GDS_DIR/CELL.gds."""
    gds_dir = Path(gds_dir)
    macros = []
    for cell in CELL_LEF:
        path = gds_dir / f"{cell}.gds"
        if not path.is_file():
            raise SystemExit(f"merge_gds: no layout {path}")
        layout = db.Layout()
        layout.read(str(path))
        tops = [top.name for top in layout.top_cells()]
        if tops != [cell]:
            raise SystemExit(f"merge_gds: {path} has top cells {tops}, not {cell}")
        macros.append(layout)

    config = db.LEFDEFReaderConfiguration()
    config.map_file = kit_file("libs.tech", "klayout", "tech", "sg13g2.map")
    # KLayout takes a relative LEF path from the DEF's folder, so the paths are made absolute.
    lefs = [kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef"), "views/lef/nuxio_site.lef"]
    lefs += [f"views/lef/{cell}.lef" for cell in CELL_LEF]
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.macro_layouts = macros
    # 2: a macro's geometry comes from its layout in macro_layouts, never from the LEF.
    config.macro_resolution_mode = 2
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(def_path, options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"merge_gds: {def_path} gives {len(tops)} top cells")
    # The router's vias come as cells named VIA_*; every other cell must be one of ours, with shapes.
    used = {layout.cell(index).name: layout.cell(index) for index in tops[0].called_cells()}
    strangers = sorted(name for name in used if name not in CELL_LEF and not name.startswith("VIA_"))
    if strangers:
        raise SystemExit(f"merge_gds: cells without a layout: {strangers}")
    empty = sorted(name for name, cell in used.items() if cell.bbox().empty())
    if empty:
        raise SystemExit(f"merge_gds: empty cells: {empty}")
    layout.write(out)
    print(f"merge_gds: wrote {out}, top cell {tops[0].name}, {len(used)} cells")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python block/merge_gds.py DEF GDS_DIR OUT.gds")
    merge(*sys.argv[1:])
