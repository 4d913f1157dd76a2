import argparse
import re
import shutil
import signal
import sys
from dataclasses import dataclass, field
from pathlib import Path

from attune import launch, tracks as routing
from attune.cli import SETS
from attune.tables import TableError, kit_root, load_template

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "pin_access.tcl"
# unflipped (N in DEF) and flipped about the x axis (FS in DEF)
ORIENTATIONS = ("R0", "MX")
# two abutted copies, so that each copy's access points also meet a neighbour's
COPIES = 2
# counted in CPU seconds of the OpenROAD run, so that a loaded machine does not trip it;
# the adder takes about 2 s
CPU_LIMIT_S = 120
# a run that sleeps or waits uses no CPU time, so it is also polled a fixed number of times
# and killed after the last poll
POLL_STEPS = 3000
POLL_STEP_S = 0.1

# warnings of the kit's technology LEF and of LEF files without a VERSION line
KNOWN_WARNINGS = {
    "DRT-0349": "LEF58_ENCLOSURE with no CUTCLASS is not supported",
    "ODB-0220": "LEFPARS-2001",
}
NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.$")
TAGGED = re.compile(r"\[(INFO|WARNING|ERROR|CRITICAL)\s+([A-Z]+-\d+)\]\s*(.*)$")
ERROR_LIKE = re.compile(r"error|fatal|abort|exception|segmentation|terminat|core dumped|stack trace|signal", re.IGNORECASE)


class PinAccessError(Exception):
    pass


@dataclass
class Pin:
    cell: str
    orientation: str
    name: str
    verdict: str
    detail: str = ""
    points: int = 0

    @property
    def passed(self):
        return self.verdict in ("pass", "off-grid")

    @property
    def off_grid(self):
        return self.verdict == "off-grid"


@dataclass
class Run:
    instances: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    preferred: dict = field(default_factory=dict)
    shapes: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    no_access: set = field(default_factory=set)
    stopped: str = ""
    dbu: int = 0
    height: int = 0
    done: bool = False
    complete: bool = False


def tech_lef():
    try:
        path = kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    except TableError as error:
        raise PinAccessError(str(error)) from None
    if not path.is_file():
        raise PinAccessError(f"{path}: file not found")
    return path


def _run_tcl(cell, orientation, lefs, tracks, layers, source):
    values = {
        "tech_lef": lefs["tech"],
        "site_lef": lefs["site"],
        "cell_lef": lefs["cell"],
        "cell": cell,
        "site": lefs["site_name"],
        "orientation": orientation,
        "copies": COPIES,
        "tracks_tcl": tracks,
        "layers": layers,
    }
    lines = [f"set {name} {{{value}}}" for name, value in values.items()]
    lines.append(f"source {{{source}}}")
    return "\n".join(lines) + "\n"


def parse(log, cell, path):
    """Read an OpenROAD log of scripts/pin_access.tcl; any line that is not understood and looks
    like an error stops the check."""
    run = Run()
    for number, line in enumerate(log.splitlines(), 1):
        text = line.strip()
        where = f"{path}:{number}"
        if text.startswith("attune-pa "):
            _parse_own(run, text.split()[1:], cell, where)
            continue
        matched = NO_ACCESS.match(text)
        if matched:
            instance, pin, master = matched.groups()
            if master != cell:
                raise PinAccessError(f"{where}: DRT-0073 names {master}, not {cell}")
            run.no_access.add((instance, pin))
            continue
        tagged = TAGGED.match(text)
        if tagged:
            level, code, message = tagged.groups()
            if level == "INFO":
                if code == "DRT-0166":
                    run.complete = True
                continue
            if level == "WARNING" and code in KNOWN_WARNINGS and KNOWN_WARNINGS[code] in message:
                continue
            raise PinAccessError(f"{where}: {text}")
        if ERROR_LIKE.search(text):
            raise PinAccessError(f"{where}: unparsed line that looks like an error: {text}")
    return run


def _parse_own(run, words, cell, where):
    kind, values = words[0], words[1:]
    try:
        if kind == "dbu":
            run.dbu = int(values[0])
        elif kind == "master":
            run.height = int(values[1])
        elif kind == "instance":
            name, orientation, x, y = values
            run.instances[name] = (orientation, int(x), int(y))
        elif kind == "pin":
            instance, pin = values
            run.pins.append((instance, pin))
        elif kind == "preferred":
            instance, pin, layer, x, y = values
            run.preferred.setdefault((instance, pin), []).append((layer, int(x), int(y)))
        elif kind == "shape":
            pin, layer, x0, y0, x1, y1 = values
            run.shapes.setdefault(pin, []).append((layer, int(x0), int(y0), int(x1), int(y1)))
        elif kind == "point":
            pin, layer, x, y, access = values
            if access not in ("0", "1"):
                raise ValueError(access)
            if access == "1":
                run.points.setdefault(pin, []).append((layer, int(x), int(y)))
        elif kind == "stopped":
            run.stopped = " ".join(values)
        elif kind == "done" and not values:
            run.done = True
        elif kind == "missing":
            raise PinAccessError(f"{where}: no {' '.join(values)} in the LEF files read")
        else:
            raise ValueError(kind)
    except (ValueError, IndexError):
        raise PinAccessError(f"{where}: unparsed line: attune-pa {' '.join(words)}") from None


def judge(run, cell, orientation, tracks, path):
    if not run.done:
        raise PinAccessError(f"{path}: the log ends before pin access was reported")
    if run.dbu <= 0 or run.height <= 0:
        raise PinAccessError(f"{path}: no database units or cell height reported")
    if len(run.instances) != COPIES or any(value[0] != orientation for value in run.instances.values()):
        raise PinAccessError(f"{path}: expected {COPIES} copies placed {orientation}, found {run.instances}")
    if not run.stopped and not run.complete:
        raise PinAccessError(f"{path}: pin access neither completed nor stopped")
    unknown = run.no_access - set(run.pins)
    if unknown:
        raise PinAccessError(f"{path}: DRT-0073 names pins that were not placed: {sorted(unknown)}")

    # every copy is placed on the grid, so the first one stands for all
    first = sorted(run.instances)[0]
    _, left, bottom = run.instances[first]

    def um(value):
        return f"{value / run.dbu:.3f}"

    def own(layer, x, y):
        # points are relative to the lower left of the placed copy; print them in the cell's own frame
        return f"{layer} {um(x)} {um(y if orientation == 'R0' else run.height - y)}"

    results = []
    for name in sorted({pin for _, pin in run.pins}):
        shapes = "; ".join(f"{layer} {um(x0)} {um(y0)} {um(x1)} {um(y1)}" for layer, x0, y0, x1, y1 in run.shapes.get(name, []))
        copies = sorted(instance for instance, pin in run.no_access if pin == name)
        if copies:
            results.append(Pin(cell, orientation, name, "no access point", f"DRT-0073 on {', '.join(copies)}; pin {shapes}"))
            continue
        if run.stopped:
            results.append(Pin(cell, orientation, name, "not judged", f"pin access stopped ({run.stopped})"))
            continue
        points = run.points.get(name, [])
        if not points:
            results.append(Pin(cell, orientation, name, "no access point", f"pin {shapes}"))
            continue
        unchosen = sorted(instance for instance in run.instances if not run.preferred.get((instance, name)))
        if unchosen:
            results.append(Pin(cell, orientation, name, "no access point", f"none chosen on {', '.join(unchosen)}; pin {shapes}"))
            continue
        on_grid = [
            (layer, x, y) for layer, x, y in points
            if routing.on_crossing(tracks, layer, (left + x) / run.dbu, (bottom + y) / run.dbu)
        ]
        if not on_grid:
            offered = ", ".join(own(*point) for point in points[:4])
            more = f" and {len(points) - 4} more" if len(points) > 4 else ""
            results.append(Pin(cell, orientation, name, "off-grid", f"pin {shapes}; access points at {offered}{more}", len(points)))
            continue
        results.append(Pin(cell, orientation, name, "pass", f"{len(on_grid)} of {len(points)} access points on crossings, first at {own(*on_grid[0])}", len(points)))
    return results


def check(cell, cell_lef, orientation, work, template="template.toml", site_lef=None, script=SCRIPT):
    """Run OpenROAD's pin access on two abutted copies of cell in orientation, and judge every signal pin.
    A pin without an access point fails. A pin whose access points all lie off the track crossings
    passes and is reported as off-grid."""
    if shutil.which("openroad") is None:
        raise PinAccessError("openroad is not on PATH")
    if orientation not in ORIENTATIONS:
        raise PinAccessError(f"orientation {orientation!r} is not one of {list(ORIENTATIONS)}")
    cell_lef = Path(cell_lef)
    site_lef = Path(site_lef) if site_lef else cell_lef.parent / "attune_site.lef"
    for path in (cell_lef, site_lef, Path(script)):
        if not path.is_file():
            raise PinAccessError(f"{path}: file not found")
    try:
        row = load_template(template)["row"]
        tracks = routing.load(template)
    except TableError as error:
        raise PinAccessError(str(error)) from None

    work = Path(work) / f"{cell}-{orientation}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "tracks.tcl").write_text(routing.tcl(tracks, str(template)))
    lefs = {"tech": tech_lef(), "site": site_lef.resolve(), "cell": cell_lef.resolve(), "site_name": row["site"]}
    layers = f"{tracks[0].layer}-{tracks[-1].layer}"
    (work / "run.tcl").write_text(_run_tcl(cell, orientation, lefs, (work / "tracks.tcl").resolve(), layers, Path(script).resolve()))

    log_path = work / "openroad.log"
    with open(log_path, "w") as log:
        returncode = _run_openroad(work, log)
    log = log_path.read_text(errors="replace")
    if returncode is None:
        raise PinAccessError(f"{log_path}: openroad did not finish within {POLL_STEPS} polls of {POLL_STEP_S} s and was killed ({cell} {orientation})")
    if returncode == -signal.SIGXCPU:
        raise PinAccessError(f"{log_path}: openroad used up its {CPU_LIMIT_S} s of CPU time ({cell} {orientation})")
    if returncode == -signal.SIGKILL:
        raise PinAccessError(f"{log_path}: openroad was killed, at its hard limit of {CPU_LIMIT_S + 5} s of CPU time or from outside ({cell} {orientation})")
    if returncode < 0:
        raise PinAccessError(f"{log_path}: openroad crashed with {signal.Signals(-returncode).name} ({cell} {orientation})")
    run = parse(log, cell, log_path)
    if returncode != 0:
        raise PinAccessError(f"{log_path}: openroad exited with {returncode} ({cell} {orientation})")
    return judge(run, cell, orientation, tracks, log_path)


def _run_openroad(work, log):
    """Exit status of the OpenROAD run, or None when it was still running after the last poll."""
    return launch.openroad(work, log, CPU_LIMIT_S, POLL_STEPS, POLL_STEP_S)


def check_cells(cells, lef_dir="lef", work="build/pin_access", template="template.toml"):
    results = []
    for cell in cells:
        for orientation in ORIENTATIONS:
            results += check(cell, Path(lef_dir) / f"{cell}.lef", orientation, work, template)
    return results


def table(results, cells):
    lines = ["| cell | orientation | pin | result | detail |", "|---|---|---|---|---|"]
    for cell in cells:
        pins = [result for result in results if result.cell == cell]
        if not pins:
            lines.append(f"| {cell} | R0, MX | | no signal pins | |")
        for result in pins:
            lines.append(f"| {cell} | {result.orientation} | {result.name} | {result.verdict} | {result.detail} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m attune.pin_access")
    parser.add_argument("cells", nargs="+", help="cell names or core")
    parser.add_argument("--lef-dir", default="lef", help="folder of CELL.lef and attune_site.lef")
    parser.add_argument("--work", default="build/pin_access", help="run folders")
    parser.add_argument("--template", default="template.toml")
    arguments = parser.parse_args(argv)

    cells = [cell for name in arguments.cells for cell in SETS.get(name, [name])]
    try:
        results = check_cells(cells, arguments.lef_dir, arguments.work, arguments.template)
    except PinAccessError as error:
        print(f"pin_access: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(table(results, cells))
    print()
    off_grid = [result for result in results if result.off_grid]
    for result in off_grid:
        print(f"off-grid: {result.cell} {result.orientation} {result.name} ({result.points} access points, none on a crossing)")
    print(f"{len(off_grid)} of {len(results)} pins off-grid, with every access point off the track crossings")
    failed = [result for result in results if not result.passed]
    for result in failed:
        print(f"fail: {result.cell} {result.orientation} {result.name} ({result.verdict})")
    print(f"{len(results) - len(failed)} of {len(results)} pins pass in {len(cells)} cells, placed {' and '.join(ORIENTATIONS)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
