"""Routed DEF of a block, with our cell GDS in place of the LEF abstracts, to one GDS."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech/klayout/tech/sg13g2.map"


def merge(def_path, lefs, gds_paths, top):
    cells = db.Layout()
    for path in gds_paths:
        cells.read(str(path))

    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(LAYER_MAP)
    config.lef_files = [str(TECH_LEF)] + [str(path) for path in lefs]
    config.read_lef_with_def = False
    config.paths_relative_to_cwd = True
    # never LEF geometry, so every placed macro is its FOREIGN cell from our GDS
    config.macro_resolution_mode = 2
    config.macro_layouts = [cells]
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(str(def_path), options)
    block = layout.cell(top)
    if block is None:
        raise SystemExit(f"{def_path}: no design named {top}")

    # a macro missing from our GDS comes back as an empty ghost cell, not as an error
    for index in block.each_child_cell():
        cell = layout.cell(index)
        if cell.is_ghost_cell() or cell.is_empty():
            raise SystemExit(f"{def_path}: no GDS for {cell.name}")
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merge.py")
    parser.add_argument("def_path", metavar="DEF", type=Path)
    parser.add_argument("--lef", nargs="+", type=Path, required=True)
    parser.add_argument("--gds", nargs="+", type=Path, required=True)
    parser.add_argument("--top", default="decode")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    layout = merge(args.def_path, args.lef, args.gds, args.top)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.add_cell(layout.cell(args.top).cell_index())
    layout.write(str(args.out), options)
    return 0


if __name__ == "__main__":
    sys.exit(main())
