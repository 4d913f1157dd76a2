import argparse
import shutil
import sys
import time
from pathlib import Path

from attune.cdl import write_cdl
from attune.corners import LibertyError
from attune.plan import PlanError
from attune.tables import TableError, kit_root, load_sizes, load_template, write_atomic
from attune.topology import TOPOLOGIES, size_keys

CORE = ["attune_inv_x1", "attune_tap", "attune_srpl_xor2_x1", "attune_srpl_fa_x1", "attune_srpl_in_x1"]
SETS = {"core": CORE}
BUILD = Path("build")
LIBERTY = Path("lib")
VIEWS = ("cdl", "lef", "verilog")
TABLE_BEGIN = "<!-- writer table: written by attune views -->"
TABLE_END = "<!-- end of writer table -->"


class BuildError(Exception):
    pass


def _cells(names):
    cells = []
    for name in names:
        cells.extend(SETS.get(name, [name]))
    return cells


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


def choose_writer(cell, sizes):
    from attune import klayout_writer, pdkmaster_writer

    if sizes["writer"] == "klayout":
        reason = sizes.get("writer_reason", "").strip()
        if not reason:
            raise TableError(f"sizes/{cell}.toml: writer_reason is missing for writer klayout")
        return "klayout", klayout_writer.draw, reason
    if pdkmaster_writer.available():
        return "pdkmaster", pdkmaster_writer.draw, ""
    # the fallback needs an empty XOR of both drawings, which cannot be shown without PDKMaster
    raise BuildError(f"{cell}: PDKMaster is not installed, so klayout.db may not stand in for it")


def verilog_texts(tables, folder):
    from attune.verilog import timing_corners, write_verilog

    corners = timing_corners(folder)
    texts = {}
    for cell, sizes in tables.items():
        topology = TOPOLOGIES[sizes["topology"]]()
        # a new cell is drawn and extracted before it can be characterised
        if cell not in corners.typical.cells and (topology.inputs or topology.outputs):
            print(f"{cell}: not in the Liberty of {folder}/, so its Verilog carries no delays")
        texts[cell] = write_verilog(cell, topology, corners)
    return texts


def build(cells, template):
    from attune.lef import write_lef
    from attune.verilog import write_verilog
    from attune.floorplan import plan_cell

    # read every table before writing anything, so a bad one leaves no view behind
    tables = {cell: load_sizes(Path("sizes") / f"{cell}.toml", size_keys()) for cell in cells}
    plans = {cell: plan_cell(cell, template, sizes) for cell, sizes in tables.items()}
    writers = {cell: choose_writer(cell, sizes) for cell, sizes in tables.items()}

    # the Verilog takes its delays from the committed Liberty, so that it equals verilog/ exactly
    if LIBERTY.is_dir():
        verilog = verilog_texts(tables, LIBERTY)
    else:
        print(f"{LIBERTY}/ does not exist, so the Verilog models carry no delays")
        verilog = {cell: write_verilog(cell, TOPOLOGIES[sizes["topology"]]()) for cell, sizes in tables.items()}

    write_atomic(BUILD / "lef" / "attune_site.lef", site_lef(template))
    rows = []
    for cell, sizes in tables.items():
        start = time.monotonic()
        topology = TOPOLOGIES[sizes["topology"]]()
        name, draw, reason = writers[cell]
        gds = BUILD / "gds" / f"{cell}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        partial = gds.parent / f"{cell}.partial.gds"
        draw(plans[cell], partial)
        partial.replace(gds)
        directions = {pin: "INPUT" for pin in topology.inputs}
        directions.update({pin: "OUTPUT" for pin in topology.outputs})
        write_atomic(BUILD / "cdl" / f"{cell}.cdl", write_cdl(cell, sizes))
        write_atomic(BUILD / "lef" / f"{cell}.lef", write_lef(gds, cell, template["row"]["site"], directions))
        write_atomic(BUILD / "verilog" / f"{cell}.v", verilog[cell])
        area = plans[cell].width * plans[cell].height
        print(f"{cell}: drawn by {name} in {time.monotonic() - start:.1f} s, {area:.2f} um2" + (f" ({reason})" if reason else ""))
        rows.append((cell, name, reason, area))

    table = ["| cell | layout writer | why | area (um2) |", "|---|---|---|---|"]
    table += [f"| {cell} | {name} | {reason or 'PDKMaster drew every device of the cell'} | {area:.2f} |" for cell, name, reason, area in rows]
    write_atomic(BUILD / "writers.md", "\n".join(table) + "\n")


def views():
    """Copy the built views over the committed ones, and the writer table into the README."""
    for view in VIEWS:
        source = BUILD / view
        if not source.is_dir():
            raise BuildError(f"{source}: not built; run attune build first")
        for path in sorted(source.iterdir()):
            if path.suffix == ".partial":
                continue
            Path(view).mkdir(exist_ok=True)
            shutil.copyfile(path, Path(view) / path.name)
    readme = Path("README.md")
    text = readme.read_text()
    if TABLE_BEGIN not in text or TABLE_END not in text:
        raise BuildError("README.md: writer table markers are missing")
    head, rest = text.split(TABLE_BEGIN, 1)
    _, tail = rest.split(TABLE_END, 1)
    table = (BUILD / "writers.md").read_text()
    write_atomic(readme, head + TABLE_BEGIN + "\n" + table + TABLE_END + tail)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    # characterisation keeps its own options in attune.char
    if argv[:1] == ["char"]:
        from attune import char
        return char.main(argv[1:])
    if argv[:1] == ["sweep"]:
        from attune import sweep
        return sweep.main(argv[1:])
    parser = argparse.ArgumentParser(prog="attune")
    commands = parser.add_subparsers(dest="command", required=True)
    cdl = commands.add_parser("cdl", help="write cdl/CELL.cdl from topology and size table")
    cdl.add_argument("cells", nargs="+")
    draw = commands.add_parser("build", help="draw cells into build/ with their CDL, LEF and Verilog")
    draw.add_argument("cells", nargs="+")
    commands.add_parser("views", help="copy built views over the committed ones")
    commands.add_parser("site", help="write lef/attune_site.lef from template.toml")
    commands.add_parser("char", help="characterise cells into Liberty (attune char --help)")
    commands.add_parser("sweep", help="sweep the latch ratios of an SRPL cell (attune sweep --help)")
    verilog = commands.add_parser("verilog", help="write verilog/CELL.v with the delays of the fast, typical and slow Liberty")
    verilog.add_argument("cells", nargs="+")
    verilog.add_argument("--lib", type=Path, default=LIBERTY, help="folder of the sign-off corners' Liberty (default lib)")
    verilog.add_argument("--out", type=Path, default=Path("verilog"), help="folder written (default verilog)")
    parser.add_argument("--kit", default="ihp-sg13g2", help="process kit under PDK_ROOT")
    arguments = parser.parse_args(argv)

    try:
        kit_root(arguments.kit)
        template = load_template("template.toml")
        if arguments.command == "site":
            write_atomic(Path("lef/attune_site.lef"), site_lef(template))
        elif arguments.command == "views":
            views()
        elif arguments.command == "build":
            build(_cells(arguments.cells), template)
        elif arguments.command == "verilog":
            tables = {cell: load_sizes(Path("sizes") / f"{cell}.toml", size_keys()) for cell in _cells(arguments.cells)}
            for cell, text in verilog_texts(tables, arguments.lib).items():
                write_atomic(arguments.out / f"{cell}.v", text)
                print(f"{cell}: {arguments.out / cell}.v")
        else:
            tables = {cell: load_sizes(Path("sizes") / f"{cell}.toml", size_keys()) for cell in _cells(arguments.cells)}
            for cell, sizes in tables.items():
                write_atomic(Path("cdl") / f"{cell}.cdl", write_cdl(cell, sizes))
                print(f"{cell}: cdl/{cell}.cdl")
    except (TableError, PlanError, BuildError, LibertyError) as error:
        print(f"attune: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # writer errors name the cell and the device
        if type(error).__name__ in ("WriterError", "LefError", "VerilogError"):
            print(f"attune: {error}", file=sys.stderr)
            return 2
        raise
    return 0


if __name__ == "__main__":
    sys.exit(main())
