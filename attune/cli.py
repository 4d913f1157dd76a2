import argparse
import sys
from pathlib import Path

from attune.cdl import write_cdl
from attune.tables import TableError, kit_root, load_sizes, load_template
from attune.topology import size_keys

CORE = ["attune_inv_x1", "attune_tap", "attune_srpl_xor2_x1"]
SETS = {"core": CORE}


def _cells(names):
    cells = []
    for name in names:
        cells.extend(SETS.get(name, [name]))
    return cells


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + ".partial")
    partial.write_text(text)
    partial.replace(path)


def site_lef(template):
    row = template["row"]
    return (
        "# written by attune site from template.toml\n"
        f"SITE {row['site']}\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        f"  SIZE {row['site_width']:.3f} BY {row['height']:.3f} ;\n"
        f"END {row['site']}\n"
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="attune")
    commands = parser.add_subparsers(dest="command", required=True)
    cdl = commands.add_parser("cdl", help="write cdl/CELL.cdl from topology and size table")
    cdl.add_argument("cells", nargs="+")
    commands.add_parser("site", help="write lef/attune_site.lef from template.toml")
    arguments = parser.parse_args(argv)

    try:
        kit_root()
        template = load_template("template.toml")
        if arguments.command == "site":
            _write(Path("lef/attune_site.lef"), site_lef(template))
            return 0

        # read every table before writing anything, so a bad one leaves no view behind
        tables = {cell: load_sizes(Path("sizes") / f"{cell}.toml", size_keys()) for cell in _cells(arguments.cells)}
        for cell, sizes in tables.items():
            _write(Path("cdl") / f"{cell}.cdl", write_cdl(cell, sizes))
            print(f"{cell}: cdl/{cell}.cdl")
    except TableError as error:
        print(f"attune: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
