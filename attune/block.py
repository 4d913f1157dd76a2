import argparse
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from attune import launch, tracks
from attune.tables import TableError, kit_root, write_atomic

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "block" / "csa4.v"
FLOW = ROOT / "block" / "flow.tcl"
MERGE = ROOT / "block" / "def2gds.py"
OUT = ROOT / "build" / "block"
SITE = "attune_site"
TAP = "attune_tap"

# the cells fill about half the core, and attune_tap every gap
UTILISATION = 45
CORE_MARGIN_UM = 4.0
# LU.a: no P+ Activ in NWell farther than 20 um from an NWell tie; taps at most 30 um apart keep
# every point within 15 um of one
TAP_DISTANCE_UM = 30
LAYERS = "Metal2-Metal5"
CPU_LIMIT_S = 600
POLL_STEPS = 6000
POLL_STEP_S = 0.1

TAGGED = re.compile(r"\[(INFO|WARNING|ERROR|CRITICAL)\s+([A-Z]+-\d+)\]\s*(.*)$")
ERROR_LIKE = re.compile(r"error|fatal|abort|exception|segmentation|core dumped|stack trace", re.IGNORECASE)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
WIRE = re.compile(r"^Total wire length = ([0-9.]+) um\.$")
ROUTE_TIME = re.compile(r"\[INFO DRT-0267\] cpu time = (\d+):(\d+):(\d+), elapsed time = (\d+):(\d+):(\d+)")
ROUTE_START = "[INFO DRT-0194]"
ROUTE_END = "[INFO DRT-0198]"
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(")


class BlockError(Exception):
    pass


# inputs

def netlist_cells(path):
    """Masters instantiated in a structural Verilog netlist, by instance."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: file not found")
    cells = {}
    body = re.sub(r"//.*", "", path.read_text())
    for number, statement in enumerate(body.split(";"), 1):
        text = " ".join(statement.split())
        if not text or text.startswith(("module", "input", "output", "wire", "endmodule")):
            continue
        matched = INSTANCE.match(text)
        if not matched:
            raise BlockError(f"{path}: statement {number} is not an instance: {text[:60]}")
        master, name = matched.groups()
        cells[name] = master
    if not cells:
        raise BlockError(f"{path}: no instance")
    return cells


def lef_site(path, cell):
    inside = False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["MACRO", cell]:
            inside = True
        elif inside and fields[:1] == ["SITE"]:
            return fields[1].rstrip(";") if len(fields) > 1 else ""
        elif inside and fields[:2] == ["END", cell]:
            break
    if not inside:
        raise BlockError(f"{path}: no MACRO {cell}")
    raise BlockError(f"{path}: MACRO {cell} names no SITE")


def cell_lefs(netlist, lef_dir):
    masters = sorted(set(netlist_cells(netlist).values()) | {TAP})
    lefs = []
    for master in masters:
        path = Path(lef_dir) / f"{master}.lef"
        if not path.is_file():
            raise BlockError(f"{netlist}: cell {master} has no LEF ({path} not found)")
        site = lef_site(path, master)
        if site != SITE:
            raise BlockError(f"{path}: {master} stands on site {site}, not {SITE}")
        lefs.append(path)
    return lefs


def tech_lef():
    try:
        path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    except TableError as error:
        raise BlockError(str(error)) from None
    if not path.is_file():
        raise BlockError(f"{path}: file not found")
    return path


def rcx_rules():
    # the kit's extraction patterns as the flow scripts of OpenROAD ship them, read where they lie
    path = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "IHP_rcx_patterns.rules"
    if not path.is_file():
        raise BlockError(f"{path}: no extraction rules for OpenRCX; set FLOW_HOME")
    return path


# the OpenROAD run

def run_tcl(values, source):
    lines = [f"set {name} {{{value}}}" for name, value in values.items()]
    return "\n".join(lines) + f"\nsource {{{source}}}\n"


def run_openroad(work, log):
    if shutil.which("openroad") is None:
        raise BlockError("openroad is not on PATH")
    return launch.openroad(work, log, CPU_LIMIT_S, POLL_STEPS, POLL_STEP_S)


@dataclass
class Result:
    violations: int = None
    wire_um: float = None
    route_wall_s: int = 0
    route_cpu_s: int = 0
    die: tuple = None
    core: tuple = None
    instances: dict = field(default_factory=dict)
    warnings: Counter = field(default_factory=Counter)
    done: bool = False


def parse(text, path):
    """Read the OpenROAD log of block/flow.tcl; an error, or a line that looks like one, stops the flow."""
    result = Result()
    iterating = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        stripped = line.strip()
        if stripped.startswith("attune-block "):
            _own(result, stripped.split()[1:], where)
            continue
        matched = VIOLATIONS.match(stripped)
        if matched:
            # each iteration prints its count; the last one stands
            result.violations = int(matched.group(1))
            continue
        matched = WIRE.match(stripped)
        if matched:
            result.wire_um = float(matched.group(1))
            continue
        if stripped.startswith(ROUTE_START):
            iterating = True
        elif stripped.startswith(ROUTE_END):
            iterating = False
        matched = ROUTE_TIME.search(stripped)
        if matched:
            # the time after DRT-0198 covers every iteration of detail routing, so their own lines are not added
            if not iterating:
                result.route_cpu_s += seconds(matched.groups()[:3])
                result.route_wall_s += seconds(matched.groups()[3:])
            continue
        tagged = TAGGED.match(stripped)
        if tagged:
            level, code, _ = tagged.groups()
            if level in ("ERROR", "CRITICAL"):
                raise BlockError(f"{where}: {stripped}")
            if level == "WARNING":
                result.warnings[code] += 1
            continue
        if ERROR_LIKE.search(stripped) and not stripped.startswith(("Total wire length on LAYER", "Completing")):
            raise BlockError(f"{where}: a line that looks like an error: {stripped}")
    if not result.done:
        raise BlockError(f"{path}: the flow did not reach its end")
    if result.violations is None:
        raise BlockError(f"{path}: the detailed router reported no violation count")
    if result.wire_um is None or result.die is None or result.core is None or not result.instances:
        raise BlockError(f"{path}: the log lacks the wire length, die, core or instances")
    return result


def seconds(fields):
    hours, minutes, rest = (int(value) for value in fields)
    return 3600 * hours + 60 * minutes + rest


def _own(result, words, where):
    kind, values = words[0], words[1:]
    try:
        if kind == "die":
            result.die = (float(values[0]), float(values[1]))
        elif kind == "core":
            result.core = (float(values[0]), float(values[1]))
        elif kind == "instance":
            result.instances[values[0]] = (values[1], float(values[2]))
        elif kind == "violations":
            int(values[0])
        elif kind == "done":
            result.done = True
        else:
            raise ValueError
    except (ValueError, IndexError):
        raise BlockError(f"{where}: unparsed line: attune-block {' '.join(words)}") from None


def report(result, netlist, elapsed, cpu):
    logic = {name: entry for name, entry in result.instances.items() if entry[0] != TAP}
    logic_area = sum(area for _, area in logic.values())
    core_area = result.core[0] * result.core[1]
    masters = Counter(master for master, _ in result.instances.values())
    lines = [
        f"# csa4, written by python -m attune.block from {Path(netlist).name}",
        "",
        "| figure | value |",
        "|---|---|",
        f"| die | {result.die[0]:.2f} um x {result.die[1]:.2f} um |",
        f"| core | {result.core[0]:.2f} um x {result.core[1]:.2f} um |",
        f"| logic cells | {len(logic)}, {logic_area:.1f} um2 |",
        f"| utilisation (logic over core) | {100 * logic_area / core_area:.1f}% |",
        f"| attune_tap | {masters[TAP]} |",
        f"| wire length | {result.wire_um:.0f} um |",
        f"| detailed router (DRT) | {result.route_wall_s} s of wall time, {result.route_cpu_s} s of CPU |",
        f"| router violations | {result.violations} |",
        f"| flow | {elapsed:.0f} s of wall time, {cpu:.0f} s of CPU |",
        "",
        "| cell | instances |",
        "|---|---|",
    ]
    lines += [f"| {master} | {count} |" for master, count in sorted(masters.items())]
    if result.warnings:
        lines += ["", "Warnings of OpenROAD: " + ", ".join(f"{code} x{count}" for code, count in sorted(result.warnings.items()))]
    return "\n".join(lines) + "\n"


def flow(netlist=NETLIST, lef_dir=ROOT / "lef", gds_dir=ROOT / "build" / "gds", out=OUT, echo=print):
    out = Path(out).resolve()
    netlist = Path(netlist).resolve()
    lefs = cell_lefs(netlist, lef_dir)
    site = Path(lef_dir) / f"{SITE}.lef"
    if not site.is_file():
        raise BlockError(f"{site}: file not found")
    gds = [Path(gds_dir) / f"{path.stem}.gds" for path in lefs]
    for path in gds:
        if not path.is_file():
            raise BlockError(f"{path}: no GDS of {path.stem}; run make")
    out.mkdir(parents=True, exist_ok=True)
    for stale in ("csa4.odb", "csa4.def", "csa4.gds", "csa4.spef", "report.md"):
        (out / stale).unlink(missing_ok=True)

    layers = tracks.load(ROOT / "template.toml")
    write_atomic(out / "tracks.tcl", tracks.tcl(layers))
    top = "csa4"
    values = {"tech_lef": tech_lef(), "site_lef": site.resolve(), "cell_lefs": " ".join(str(path.resolve()) for path in lefs),
              "netlist": netlist, "top": top, "tracks_tcl": out / "tracks.tcl", "out": out,
              "utilisation": UTILISATION, "core_margin": CORE_MARGIN_UM, "tap_distance": TAP_DISTANCE_UM,
              "layers": LAYERS, "rcx_rules": rcx_rules()}
    write_atomic(out / "run.tcl", run_tcl(values, FLOW))
    log_path = out / "openroad.log"
    echo(f"openroad: placing and routing {netlist.name} in {out}")
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        status = run_openroad(out, log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    elapsed = time.monotonic() - started
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if status is None:
        raise BlockError(f"{log_path}: OpenROAD did not finish within {POLL_STEPS} polls of {POLL_STEP_S} s and was killed")
    if status < 0:
        name = signal.Signals(-status).name
        if name == "SIGXCPU":
            raise BlockError(f"{log_path}: OpenROAD used up its {CPU_LIMIT_S} s of CPU time")
        raise BlockError(f"{log_path}: OpenROAD crashed with {name}")
    if status != 0:
        raise BlockError(f"{log_path}: OpenROAD exited with {status}")
    result = parse(log_path.read_text(errors="replace"), log_path)
    if result.violations:
        raise BlockError(f"{log_path}: the detailed router ended with {result.violations} violations, "
                         f"listed in {out / 'route_drc.rpt'}")

    echo(f"merging the cell GDS into {top}.def")
    kit = kit_root()
    merged = subprocess.run([sys.executable, str(MERGE), str(out / f"{top}.def"), str(out / f"{top}.gds"),
                             "--tech-lef", str(tech_lef()), "--map", str(kit / "libs.tech" / "klayout" / "tech" / "sg13g2.map"),
                             "--lef", str(site), *map(str, lefs), "--gds", *map(str, gds)],
                            capture_output=True, text=True)
    if merged.returncode != 0:
        raise BlockError(f"{out / (top + '.def')}: the GDS merge failed: {(merged.stderr or merged.stdout).strip()}")
    text = report(result, netlist, elapsed, cpu)
    write_atomic(out / "report.md", text)
    return result, text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="attune block", description="Place and route the carry-save slice.")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--lef-dir", type=Path, default=ROOT / "lef")
    parser.add_argument("--gds-dir", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        _, text = flow(args.netlist, args.lef_dir, args.gds_dir, args.out)
    except BlockError as error:
        print(f"attune block: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
