import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from attune.tables import write_atomic

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block" / "timing.tcl"
BLOCK = ROOT / "build" / "block"
OUT = ROOT / "build" / "timing"
LIB = ROOT / "lib"
TOP = "csa4"

# the slow sign-off corners time the slice late, and the fast one gives the early derate
SLOW = ("ss_1p08V_125C", "ss_1p08V_m40C", "sf_1p08V_m40C")
FAST = "ff_1p32V_m40C"
SRPL = ("attune_srpl_in_x1", "attune_srpl_xor2_x1", "attune_srpl_fa_x1")

# the constraints of the report: every port against one virtual clock
PERIOD_NS = 5.0
INPUT_DELAY_NS = 0.0
OUTPUT_DELAY_NS = 0.0
INPUT_SLEW_NS = 0.1
LOAD_PF = 0.005

POINT = re.compile(r"^\s*((?:-?[0-9.]+\s+){3,4})([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$")


class TimingError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    pin: str
    cell: str
    edge: str
    slew_ns: float
    delay_ns: float
    time_ns: float
    cap_pf: float = None

    @property
    def instance(self):
        return self.pin.split("/")[0] if "/" in self.pin else ""


@dataclass(frozen=True)
class Path_:
    corner: str
    start: str
    end: str
    points: tuple
    arrival_ns: float

    def stages(self):
        """Cell arcs of the path: (instance, cell, input point, output point)."""
        found = []
        for first, second in zip(self.points, self.points[1:]):
            if first.instance and first.instance == second.instance:
                found.append((first.instance, first.cell, first, second))
        return found


def parse_report(text, path, corner=""):
    """The worst path of report_checks -format full -fields {slew cap input_pins}; anything else is an error."""
    start = end = None
    points = []
    arrival = None
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        stripped = line.strip()
        if stripped.startswith("Startpoint:"):
            if start is not None:
                raise TimingError(f"{where}: a second path; one worst path is expected")
            start = stripped.split()[1]
            section = "head"
            continue
        if stripped.startswith("Endpoint:"):
            end = stripped.split()[1]
            continue
        if section is None:
            continue
        matched = POINT.match(line)
        if matched and section in ("head", "data"):
            section = "data"
            numbers = [float(value) for value in matched.group(1).split()]
            cap = numbers.pop(0) if len(numbers) == 4 else None
            slew, delay, at = numbers
            points.append(Point(matched.group(3), matched.group(4), "rise" if matched.group(2) == "^" else "fall",
                                slew, delay, at, cap))
            continue
        matched = ARRIVAL.match(line)
        if matched and section == "data":
            arrival = float(matched.group(1))
            section = "required"
        elif section == "data" and not stripped:
            # the arrival time closes the path's points; a blank line first means it is missing
            section = "required"
    if start is None or end is None:
        raise TimingError(f"{path}: no path in the report")
    if arrival is None or len(points) < 2:
        raise TimingError(f"{path}: the report's path has no data arrival time or no pins")
    if points[0].pin != start or points[-1].pin != end:
        raise TimingError(f"{path}: the path runs from {points[0].pin} to {points[-1].pin}, not {start} to {end}")
    if not math.isclose(points[-1].time_ns, arrival, abs_tol=1e-4):
        raise TimingError(f"{path}: the last pin arrives at {points[-1].time_ns} ns, not at the arrival time {arrival} ns")
    return Path_(corner, start, end, tuple(points), arrival)


# derates

def late_derate(ratios):
    """The worst ratio of bench over OpenSTA above 1, else none (1)."""
    if not ratios:
        raise TimingError("no ratio to derate from")
    return max(1.0, max(ratios))


def early_derate(ratios):
    """The least ratio at the fast corner below 1, else none (1)."""
    if not ratios:
        raise TimingError("no ratio to derate from")
    return min(1.0, min(ratios))


def check_derates(derates):
    for cell, (late, early) in derates.items():
        if late < 1:
            raise TimingError(f"{cell}: a late derate of {late:.4f} would shorten the path")
        if early > 1:
            raise TimingError(f"{cell}: an early derate of {early:.4f} would lengthen the early path (finding 22)")
    return derates


# OpenSTA

def liberty_of(corner, lib=LIB):
    path = Path(lib) / f"attune_{corner}.lib"
    if not path.is_file():
        raise TimingError(f"{path}: no Liberty for the timing corner {corner}; run make lib")
    return path


def run_sta(corner, work, derates=None, block=BLOCK, lib=LIB):
    if shutil.which("sta") is None:
        raise TimingError("sta (OpenSTA) is not on PATH")
    netlist, spef = Path(block) / f"{TOP}.routed.v", Path(block) / f"{TOP}.spef"
    for path in (netlist, spef):
        if not path.is_file():
            raise TimingError(f"{path}: file not found; run make block")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    flat = " ".join(f"{cell} {late:.6f} {early:.6f}" for cell, (late, early) in sorted((derates or {}).items()))
    values = {"liberty": liberty_of(corner, lib).resolve(), "netlist": netlist.resolve(), "top": TOP,
              "spef": spef.resolve(), "period": PERIOD_NS, "input_delay": INPUT_DELAY_NS,
              "output_delay": OUTPUT_DELAY_NS, "input_slew": INPUT_SLEW_NS, "load": LOAD_PF, "derates": flat}
    script = "".join(f"set {name} {{{value}}}\n" for name, value in values.items()) + f"source {{{SCRIPT}}}\n"
    name = "derated" if derates else "plain"
    write_atomic(work / f"{name}.tcl", script)
    log = work / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(["sta", "-no_init", "-exit", f"{name}.tcl"], cwd=work, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "attune-timing done" not in text:
        raise TimingError(f"{log}: OpenSTA exited with {status} before its report ended")
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(("Error", "Warning")):
            raise TimingError(f"{log}:{number}: {line.strip()}")
    return parse_report(text, log, corner)


def slow_corners(lib=LIB, count=len(SLOW)):
    """The slowest sign-off corners, in order, by the corner-choice function on their Liberty."""
    from attune.corners import CORNERS, choose

    left = {Path(liberty_of(corner, lib)).resolve(): corner for corner in CORNERS}
    chosen = []
    while len(chosen) < count:
        slowest = Path(choose(sorted(left), "slow")).resolve()
        chosen.append(left.pop(slowest))
    return tuple(chosen)


def ratios_of(path, bench):
    """Bench over OpenSTA for each SRPL stage of a path: (instance, cell, OpenSTA ns, bench ns, ratio)."""
    found = []
    for instance, cell, _, output in path.stages():
        if cell not in SRPL:
            continue
        if instance not in bench:
            raise TimingError(f"{path.corner}: the path bench gives no delay for {instance}")
        found.append((instance, cell, output.delay_ns, bench[instance], bench[instance] / output.delay_ns))
    return found


def fmt(value, digits=1):
    return f"{value:.{digits}f}"


# a late derate above this is a listed miss: the bench runs more than 5% slower than OpenSTA's arc
DERATE_MISS = 1.05


def previous_derates(path):
    """{cell: (late, early)} of the derate table of an earlier report, or {} where there is no report."""
    path = Path(path)
    if not path.is_file():
        return {}
    text = path.read_text()
    if "Derates, applied" not in text:
        raise TimingError(f"{path}: no derate table")
    table = text.split("Derates, applied", 1)[1].split("The derates of the report", 1)[0]
    rows = re.findall(r"^   \* - (attune_\w+)\n     - ([0-9.]+)\n     - ([0-9.]+)$", table, re.MULTILINE)
    if not rows:
        raise TimingError(f"{path}: the derate table has no row that reads as cell, late and early")
    return {cell: (float(late), float(early)) for cell, late, early in rows}


def write_rst(path, results, derates, times, skew, before=None):
    """doc/timing.rst from one run of python -m attune.timing."""
    lines = [
        ".. generated by python -m attune.timing from make block, lib/ and the path bench",
        "",
        "Block timing",
        "============",
        "",
        f"OpenSTA times the routed slice csa4 with the Liberty of lib/, the routed netlist of ``make block`` and its "
        f"OpenRCX parasitics (csa4.spef). Every port is timed against a virtual clock of {PERIOD_NS:g} ns with input and "
        f"output delays of {INPUT_DELAY_NS:g} ns, an input transition of {INPUT_SLEW_NS * 1000:g} ps and {LOAD_PF * 1000:g} fF "
        "on each output. The corner-choice function ranks the slow corners by the largest arc delay of their Liberty. The "
        "path bench simulates the whole routed slice in ngspice, every cell as its extracted netlist and every net as its "
        "SPEF network, with the worst path's start port driven by a straight ramp of the same transition and the other "
        "ports held where they sensitize that path with OpenSTA's edges. A stage delay runs between the 50% crossings at "
        "its input and output pins.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Worst path",
        "     - OpenSTA (ps)",
        "     - Derated OpenSTA (ps)",
        "     - Path bench (ps)",
    ]
    for corner, result in results.items():
        if corner == FAST:
            continue
        lines += [f"   * - {corner}", f"     - {result['path'].start} to {result['path'].end}",
                  f"     - {fmt(result['path'].arrival_ns * 1000)}", f"     - {fmt(result['derated'].arrival_ns * 1000)}",
                  f"     - {fmt(result['bench_arrival_ns'] * 1000)}"]
    lines += ["", "Stages of each worst path, OpenSTA's cell arc against the bench:", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Instance", "     - Cell",
              "     - OpenSTA (ps)", "     - Bench (ps)", "     - Ratio"]
    for corner, result in results.items():
        for instance, cell, sta, bench, ratio in result["ratios"]:
            lines += [f"   * - {corner}", f"     - {instance}", f"     - {cell}", f"     - {fmt(sta * 1000)}",
                      f"     - {fmt(bench * 1000)}", f"     - {ratio:.3f}"]
    lines += ["", "Derates, applied to each cell's delays in block timing (late from the slow corners, early from "
              f"{FAST}):", "", ".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Late", "     - Early"]
    for cell, (late, early) in sorted(derates.items()):
        lines += [f"   * - {cell}", f"     - {late:.3f}", f"     - {early:.3f}"]
    if before:
        lines += ["", "The derates of the report that this run replaced, from the Liberty of lib/ as it stood then:", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Late before", "     - Early before"]
        for cell, (late, early) in sorted(before.items()):
            lines += [f"   * - {cell}", f"     - {late:.3f}", f"     - {early:.3f}"]
    misses = [f"{cell} ({late:.3f})" for cell, (late, _) in sorted(derates.items()) if late > DERATE_MISS]
    lines += ["", f"Late derates above {DERATE_MISS:.2f}, which are listed misses: {', '.join(misses) or 'none'}."]
    if skew:
        lines += ["", skew]
    lines += ["", "Times of this run: " + ", ".join(f"{name} {value:.0f} s" for name, value in times.items()) + "."]
    write_atomic(path, "\n".join(lines) + "\n")


def corner_of(name):
    """The process and temperature of a sign-off corner's name, as attune.char reads spec.toml."""
    from attune.char import CharError, corner

    process, _, celsius = name.split("_")
    try:
        return corner(process, float(celsius[:-1].replace("m", "-")))
    except (CharError, ValueError) as error:
        raise TimingError(f"corner {name}: {error}") from None


def bench_of(corner, work, skew=False, stage=None, echo=print):
    """OpenSTA's worst path at a corner and the path bench of it: (path, report log, bench result)."""
    from attune import pathbench

    path = run_sta(corner, work / corner)
    log = work / corner / "plain.log"
    try:
        points, _ = pathbench.points_from_report(log, pathbench.read_block(BLOCK / f"{TOP}.routed.v"))
        result = pathbench.run(points, corner_of(corner), work / corner / "bench", skew=skew, stage=stage, echo=echo)
    except pathbench.PathBenchError as error:
        raise TimingError(f"{corner}: {error}") from None
    edge = path.points[0].edge
    bench = {record["instance"]: record["delay_ns"] for record in result["stages"] if record["start_edge"] == edge}
    return path, bench, result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="attune timing", description="Time the routed slice with its path bench and derates.")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--rst", type=Path, help="also write the report as reStructuredText here, for doc/")
    parser.add_argument("--before", type=Path, default=ROOT / "doc" / "timing.rst",
                        help="an earlier report whose derates are printed beside the new ones (default doc/timing.rst)")
    args = parser.parse_args(argv)
    times = {}
    try:
        started = time.monotonic()
        slow = slow_corners()
        print(f"slow corners by the largest arc delay: {', '.join(slow)}")
        results = {}
        for index, corner in enumerate(slow + (FAST,)):
            # the slowest corner also runs the skew study of the adder's pairs and the adder alone
            first = index == 0
            path, bench, result = bench_of(corner, args.out, skew=first, stage=None, echo=print)
            if first:
                adder = next(instance for instance, cell, _, _ in path.stages() if cell == "attune_srpl_fa_x1")
                _, _, checked = bench_of(corner, args.out, stage=adder, echo=print)
                result["stage"] = checked["stage"]
            edge = path.points[0].edge
            results[corner] = {"path": path, "ratios": ratios_of(path, bench), "bench": result,
                               "bench_arrival_ns": result["path_ns"][edge]}
            print(f"{corner}: OpenSTA {path.arrival_ns * 1000:.1f} ps, bench {results[corner]['bench_arrival_ns'] * 1000:.1f} ps "
                  f"from {path.start} to {path.end}")
        times["OpenSTA and path bench"] = time.monotonic() - started

        derates = {}
        for cell in SRPL:
            late = [ratio for corner in slow for _, name, _, _, ratio in results[corner]["ratios"] if name == cell]
            early = [ratio for _, name, _, _, ratio in results[FAST]["ratios"] if name == cell]
            derates[cell] = (late_derate(late) if late else 1.0, early_derate(early) if early else 1.0)
        check_derates(derates)

        started = time.monotonic()
        shorter = []
        for corner in slow:
            derated = run_sta(corner, args.out / corner, derates)
            results[corner]["derated"] = derated
            if derated.arrival_ns < results[corner]["bench_arrival_ns"]:
                shorter.append(f"{corner}: derated {derated.arrival_ns * 1000:.1f} ps against the bench's "
                               f"{results[corner]['bench_arrival_ns'] * 1000:.1f} ps")
        times["derated OpenSTA"] = time.monotonic() - started
        skew = skew_text(results[slow[0]]["bench"], slow[0])
        before = previous_derates(args.rst or args.before)
        for path in [args.out / "timing.rst"] + ([args.rst] if args.rst else []):
            write_rst(path, results, derates, times, skew, before)
        for cell, (late, early) in sorted(derates.items()):
            was = f" (before: late {before[cell][0]:.3f}, early {before[cell][1]:.3f})" if cell in before else ""
            miss = ", a listed miss" if late > DERATE_MISS else ""
            print(f"{cell}: late derate {late:.3f}, early {early:.3f}{was}{miss}")
        if shorter:
            raise TimingError("the derated path is shorter than the path bench: " + "; ".join(shorter))
    except TimingError as error:
        print(f"attune timing: {error}", file=sys.stderr)
        return 1
    return 0


def skew_text(result, corner):
    lines = []
    for study in result.get("skew") or []:
        for edge, entry in study["edges"].items():
            lines.append(f"{study['adder']}/{study['pins'][0]} and {study['pins'][1]} from {study['driver']}, start {edge}: "
                         f"skew {entry['skew_ns'] * 1000:.1f} ps, the late rail adds {entry['late_rail_adds_ns'] * 1000:.1f} ps "
                         f"and the rails' shape {entry['waveform_adds_ns'] * 1000:.1f} ps")
    stage = result.get("stage")
    text = ""
    if lines:
        text += (f"At {corner}, the skew at the adder's pass-input pairs that input cells drive, and what it adds to the "
                 "adder's output against ideal ramps of the same slews centred on their own 50% times (the late rail) and "
                 "against the recorded waveforms (the rails' shape). The input cell's own skew bench (in_skew), "
                 "loaded by two adders, stands in the build report for comparison:\n\n" + "\n".join(f"- {line}" for line in lines) + "\n")
    if stage:
        for edge, entry in stage["edges"].items():
            text += (f"\nThe stage {stage['instance']} {stage['from_pin']} to {stage['to_pin']}, start {edge}, takes "
                     f"{entry['bench_ns'] * 1000:.1f} ps in the bench and {entry['alone_ns'] * 1000:.1f} ps simulated "
                     "alone with the recorded input waveforms.")
    return text.strip()


if __name__ == "__main__":
    sys.exit(main())
