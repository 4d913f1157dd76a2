import argparse
import sys
from pathlib import Path

import klayout.db as db


def merge(def_path, tech_lef, cell_lefs, cell_gds, layer_map, out):
    """The routed DEF with each cell's own GDS in place of its LEF abstract."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(Path(layer_map).resolve())
    config.read_lef_with_def = False
    config.lef_files = [str(Path(path).resolve()) for path in [tech_lef, *cell_lefs]]
    config.macro_layout_files = [str(Path(path).resolve()) for path in cell_gds]
    # every macro body comes from its GDS, never from the LEF
    config.macro_resolution_mode = 2
    layout = db.Layout()
    layout.read(str(def_path), options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{def_path}: {len(tops)} top cells after the merge, where one is expected")
    missing = [cell.name for cell in layout.each_cell() if cell.is_ghost_cell()]
    if missing:
        raise SystemExit(f"{def_path}: no GDS for {', '.join(sorted(missing))}")
    layout.write(str(out))
    return tops[0].name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the cell GDS into a routed DEF.")
    parser.add_argument("def_path", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--tech-lef", type=Path, required=True)
    parser.add_argument("--map", type=Path, required=True)
    parser.add_argument("--lef", type=Path, nargs="+", required=True)
    parser.add_argument("--gds", type=Path, nargs="+", required=True)
    args = parser.parse_args(argv)
    top = merge(args.def_path, args.tech_lef, args.lef, args.gds, args.map, args.out)
    print(f"{args.out}: {top}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
