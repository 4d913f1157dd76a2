import argparse
import copy
import csv
import hashlib
import io
import json
import math
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from attune import bench, launch
from attune.bench import BENCHES, ROOT, BenchError, kit_header, read_table, spec
from attune.plan import PlanError
from attune.tables import MIN_WIDTH_UM, TableError, load_sizes, load_template, multiple, write_atomic
from attune.topology import TOPOLOGIES, size_keys

FAMILIES = {"fa": ("attune_srpl_fa_x1", "srpl_fa")}
OUT = ROOT / "build" / "sweep"
BENCH = "fa_cascade"
STATUSES = ("ok", "noflip", "drc", "lvs", "error")
COLUMNS = ("point", "topology", "pratio", "nratio", "process", "temp", "vdd", "hold_ns", "delay_ps", "energy_fj",
           "area_um2", "status", "reason")
GRID_UM = 0.005


class SweepError(Exception):
    pass


# the grid

def parse_range(text, option):
    """START:STOP:COUNT, both ends included, as the ratios of the grid."""
    parts = text.split(":")
    try:
        if len(parts) != 3:
            raise ValueError
        start, stop, count = float(parts[0]), float(parts[1]), int(parts[2])
    except ValueError:
        raise SweepError(f"{option} {text!r}: give START:STOP:COUNT, for example 0.5:3:6") from None
    if count < 1:
        raise SweepError(f"{option} {text!r}: the count must be at least 1")
    if start <= 0 or stop < start:
        raise SweepError(f"{option} {text!r}: the ratios must be positive and rise from START to STOP")
    if count == 1:
        if stop != start:
            raise SweepError(f"{option} {text!r}: one point needs START equal to STOP")
        return [round(start, 6)]
    step = (stop - start) / (count - 1)
    return [round(start + index * step, 6) for index in range(count)]


@dataclass(frozen=True)
class Point:
    family: str
    topology: str
    pratio: float
    nratio: float

    @property
    def name(self):
        base = FAMILIES[self.family][0]
        return f"{base}_p{round(self.pratio * 100):03d}_n{round(self.nratio * 100):03d}"


def least_fingers(width, limit):
    """The fewest fingers of at most limit um each, with every finger on the 5 nm grid."""
    fingers = max(1, math.ceil(round(width / limit, 6)))
    while not multiple(width / fingers, GRID_UM):
        fingers += 1
    return fingers


def sizes_of(point, base, limits=None):
    """The size table of a point: latch widths are the ratios times the pass device next to the output.

    With limits (the widest finger of each band, as {"nmos": um, "pmos": um}) each latch device
    takes the least finger count that fits its band."""
    sizes = copy.deepcopy(base)
    sizes["topology"] = point.topology
    pass_width = sizes["devices"]["pass"]["width"]
    for key, ratio, kind in (("latch_p", point.pratio, "pmos"), ("latch_n", point.nratio, "nmos")):
        width = round(round(ratio * pass_width / GRID_UM) * GRID_UM, 3)
        if width < MIN_WIDTH_UM:
            raise SweepError(f"{point.name}: {key} of {ratio:g} x {pass_width:g} um is {width:g} um, under the "
                             f"minimum device width of {MIN_WIDTH_UM:g} um")
        fingers = sizes["devices"][key].get("fingers", 1)
        if limits:
            fingers = least_fingers(width, limits[kind])
        sizes["devices"][key] = {"width": width, "fingers": fingers}
    return sizes


def sizes_text(point, sizes):
    lines = [f"# size table of sweep point {point.name}, written by attune sweep",
             f'topology = "{sizes["topology"]}"', f'writer = "{sizes["writer"]}"', "", "[devices]"]
    for key, size in sizes["devices"].items():
        lines.append(f"{key} = {{width = {size['width']:g}, fingers = {size.get('fingers', 1)}}}")
    return "\n".join(lines) + "\n"


def check_points(pratios, nratios, base, family, topology):
    points = [Point(family, topology, p, n) for p in pratios for n in nratios]
    for point in points:
        sizes_of(point, base)
    return points


# manifest and results

def manifest(args, points, processes, temps, hold):
    return {
        "command": "attune sweep " + " ".join(args),
        "family": points[0].family,
        "topology": points[0].topology,
        "pratio": sorted({point.pratio for point in points}),
        "nratio": sorted({point.nratio for point in points}),
        "points": [point.name for point in points],
        "processes": processes,
        "temperatures": temps,
        "hold_ns": {BENCH: hold},
    }


def read_manifest(folder):
    path = Path(folder) / "manifest.json"
    if not path.is_file():
        raise SweepError(f"{path}: no manifest; run attune sweep first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: not JSON ({error})") from None
    for key in ("points", "processes", "temperatures", "hold_ns"):
        if key not in data:
            raise SweepError(f"{path}: no {key}")
    return data


def write_points(path, rows):
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: row.get(key, "") for key in COLUMNS})
    write_atomic(path, buffer.getvalue())


def read_points(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: file not found")
    rows = list(csv.DictReader(io.StringIO(path.read_text())))
    if not rows or list(rows[0].keys()) != list(COLUMNS):
        raise SweepError(f"{path}: the header is not {','.join(COLUMNS)}")
    for number, row in enumerate(rows, 2):
        if None in row or any(value is None for value in row.values()):
            raise SweepError(f"{path}:{number}: the row has another number of fields than the header")
        if row["status"] not in STATUSES:
            raise SweepError(f"{path}:{number}: status {row['status']!r} is none of {', '.join(STATUSES)}")
        if row["status"] == "ok" and not row["delay_ps"]:
            raise SweepError(f"{path}:{number}: status ok without a delay")
        if row["status"] != "ok" and row["delay_ps"]:
            raise SweepError(f"{path}:{number}: status {row['status']} with a delay")
        try:
            for key in ("pratio", "nratio", "vdd", "hold_ns"):
                float(row[key])
            for key in ("delay_ps", "energy_fj", "area_um2"):
                if row[key]:
                    float(row[key])
        except ValueError:
            raise SweepError(f"{path}:{number}: a number field is not a number") from None
    return rows


# drawing

def plan_point(name, template, sizes):
    from attune.floorplan import plan_cell

    started = time.monotonic()
    try:
        return name, plan_cell(name, template, sizes), time.monotonic() - started
    except PlanError as error:
        return name, str(error), time.monotonic() - started


def plan_points(points, template, tables):
    """Plan the points on every core at once, since an adder takes minutes; {name: plan or reason}."""
    from concurrent.futures import ProcessPoolExecutor, as_completed

    workers = max(1, min(len(points), len(os.sched_getaffinity(0))))
    plans = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(plan_point, point.name, template, tables[point.name]) for point in points]
        for future in as_completed(futures):
            name, plan, seconds = future.result()
            plans[name] = plan
            print(f"{name}: {'planned' if not isinstance(plan, str) else 'not planned'} in {seconds:.0f} s", flush=True)
    return plans


def draw(points, folder, template, base_path):
    """Draw each point into folder; returns {point name: (area um2, None)} or (None, reason) where it cannot be drawn."""
    from attune.cdl import write_cdl
    from attune.cli import choose_writer
    from attune.lef import write_lef
    from attune.planner import Geometry

    base = load_sizes(base_path, size_keys())
    geometry = Geometry(template)
    limits = {"nmos": geometry.n_max, "pmos": geometry.p_max}
    drawn = {}
    tables = {point.name: sizes_of(point, base, limits) for point in points}
    plans = plan_points(points, template, tables)
    for point in points:
        sizes = tables[point.name]
        plan = plans[point.name]
        if isinstance(plan, str):
            drawn[point.name] = (None, plan)
            continue
        write_atomic(folder / "sizes" / f"{point.name}.toml", sizes_text(point, sizes))
        _, writer, _ = choose_writer(point.name, sizes)
        gds = folder / "gds" / f"{point.name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        partial = gds.with_suffix(".partial.gds")
        writer(plan, partial)
        partial.replace(gds)
        topology = TOPOLOGIES[point.topology]()
        directions = {pin: "INPUT" for pin in topology.inputs} | {pin: "OUTPUT" for pin in topology.outputs}
        write_atomic(folder / "cdl" / f"{point.name}.cdl", write_cdl(point.name, sizes))
        write_atomic(folder / "lef" / f"{point.name}.lef", write_lef(gds, point.name, template["row"]["site"], directions))
        drawn[point.name] = (plan.width * plan.height, None)
    # the tap stands between the points in signoff's DRC of row cells
    for kind, source in (("gds", ROOT / "build" / "gds"), ("cdl", ROOT / "cdl"), ("lef", ROOT / "lef")):
        name = f"attune_tap.{kind}"
        if not (source / name).is_file():
            raise SweepError(f"{source / name}: file not found; run make")
        (folder / kind).mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / name, folder / kind / name)
    return drawn


def configuration(folder, names):
    folder = Path(folder).relative_to(ROOT)
    cells = ", ".join(f'"{name}"' for name in names + ["attune_tap"])
    return (f"# sweep points, written by attune sweep\n"
            'kind = "cells"\nkit = "ihp-sg13g2"\n\n'
            '[[corner]]\nname = "tt_1p20V_27C"\nprocess = "tt"\nvdd = 1.20\ntemp = 27\n\n'
            '[[corner]]\nname = "ss_1p08V_125C"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n\n'
            f"[library]\ncells = [{cells}]\n"
            f'layout = "{folder}/gds/{{cell}}.gds"\nschematic = "{folder}/cdl/{{cell}}.cdl"\n'
            f'lef = ["{folder}/lef/{{cell}}.lef", "lef/attune_site.lef"]\ntap = "attune_tap"\n')


def layout_checks(config, names, echo=print):
    """signoff's drc, lvs and pex on every drawn point at once, then its extraction; {point: (status, reason)}."""
    name = Path(config).stem
    echo(f"signoff: drc, lvs and pex of {len(names)} points")
    run = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs,pex"], cwd=ROOT, capture_output=True, text=True)
    report = ROOT / "build" / "signoff" / name / "report.json"
    if not report.is_file():
        raise SweepError(f"{config}: signoff wrote no report ({(run.stderr or run.stdout).strip()[-300:]})")
    checks = json.loads(report.read_text())["checks"]
    found = {}
    for check in ("drc", "lvs"):
        if check not in checks:
            raise SweepError(f"{report}: no {check} section")
        for item in checks[check]["items"]:
            cell = item["name"].split("/")[0].split(":")[-1]
            if cell in names and item["status"] != "pass" and cell not in found:
                found[cell] = (check, item.get("text", "")[:200])
    passed = [cell for cell in names if cell not in found]
    if passed:
        extract = subprocess.run(["signoff", "extract", str(config), *passed], cwd=ROOT, capture_output=True, text=True)
        if extract.returncode != 0:
            raise SweepError(f"{config}: signoff extract failed: {(extract.stderr or extract.stdout).strip()[-300:]}")
    return found


# cascade runs

@dataclass(frozen=True)
class Run:
    point: str
    process: str
    temp: float
    vdd: float
    hold: float
    folder: Path
    deck: str
    netlist: Path
    inputs: str

    @property
    def label(self):
        return f"{self.point} {self.process} {self.vdd:.2f} V {self.temp:g} C"


def plan_runs(names, processes, temps, hold, folder, init_text):
    supply = spec()["supply"]
    runs = []
    for name in names:
        netlist = ROOT / "build" / "extracted" / f"{name}.spice"
        if not netlist.is_file():
            raise SweepError(f"{netlist}: no extracted netlist of {name}")
        cascade = BENCHES[BENCH](cell=name, hold_ns=hold)
        _, body = cascade.deck().split("\n", 1)
        for process in processes:
            for temp in temps:
                deck = (f"{BENCH} bench of sweep point {name}, {process} {supply[process]:.2f} V {temp:g} C, written by "
                        "attune sweep\n" + kit_header(process, temp, supply[process]) + f".include {name}.spice\n" + body)
                digest = hashlib.sha256((deck + netlist.read_text() + init_text).encode()).hexdigest()
                where = folder / "runs" / name / f"{process}_{temp:g}C".replace("-", "m")
                runs.append(Run(name, process, temp, supply[process], hold, where, deck, netlist, digest))
    return runs


def simulate(run, init):
    folder = launch.prepare(run.folder, run.deck, (run.netlist,), init, (f"{BENCH}.txt",))
    cpu = launch.ngspice(folder, run.label, SweepError)
    cascade = BENCHES[BENCH](cell=run.point, hold_ns=run.hold)
    try:
        figures = cascade.figures(read_table(folder / f"{BENCH}.txt", cascade.stop))
    except BenchError as error:
        raise SweepError(f"{run.label}: {error}") from None
    return launch.record(folder, run.inputs, cpu, figures)


def kept(run):
    return launch.kept(run.folder, run.inputs)


def run_all(runs, jobs, init, echo=print):
    def progress(index, count, run, result):
        return f"[{index}/{count}] {run.label}: " + ("kept" if result["kept"] else f"{result['cpu_s']:.1f} s") + \
            f", {count - index} left"

    return launch.pool(runs, jobs, partial(simulate, init=init), kept, progress, echo)


def merged(asked, required):
    return list(asked) + [value for value in required if value not in asked]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="attune sweep", description="Sweep the latch ratios of an SRPL cell.")
    parser.add_argument("family", choices=sorted(FAMILIES))
    parser.add_argument("--pratio", required=True, help="latch pMOS over pass nMOS width, START:STOP:COUNT")
    parser.add_argument("--nratio", required=True, help="latch nMOS over pass nMOS width, START:STOP:COUNT")
    parser.add_argument("--corners", default="tt", help="processes of spec.toml, comma-separated")
    parser.add_argument("--temps", default="27", help="temperatures of spec.toml in C, comma-separated")
    parser.add_argument("--topology", help="topology of the size table (default: the family's)")
    parser.add_argument("--hold", type=float, help="hold of each cascade state in ns (default: spec.toml)")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    # a list of temperatures may start with a minus sign, which argparse would take for an option
    joined = []
    for token in argv:
        if joined and joined[-1] in ("--temps", "--pratio", "--nratio") and token.startswith("-"):
            joined[-1] = f"{joined[-1]}={token}"
        else:
            joined.append(token)
    args = parser.parse_args(joined)
    started = time.monotonic()
    try:
        table = spec()
        base_cell, default_topology = FAMILIES[args.family]
        topology = args.topology or default_topology
        if topology not in TOPOLOGIES:
            raise SweepError(f"--topology {topology}: none of {', '.join(sorted(TOPOLOGIES))}")
        asked = [value.strip() for value in args.corners.split(",") if value.strip()]
        for process in asked:
            if process not in table["supply"]:
                raise SweepError(f"--corners {process}: not a process of spec.toml ({', '.join(table['supply'])})")
        try:
            temps_asked = [float(value) for value in args.temps.split(",")]
        except ValueError:
            raise SweepError(f"--temps {args.temps!r}: give temperatures in C, comma-separated") from None
        for temp in temps_asked:
            if temp not in table["temperature"]["celsius"]:
                raise SweepError(f"--temps {temp:g}: not a temperature of spec.toml")
        processes = merged(asked, table["pick"]["processes"])
        temps = merged(temps_asked, [float(value) for value in table["pick"]["celsius"]])
        added = [process for process in processes if process not in asked] + [f"{temp:g} C" for temp in temps if temp not in temps_asked]
        if added:
            print(f"attune sweep: pick requires {', '.join(added)} as well (spec.toml [pick]), so the sweep runs them too")
        hold = table["swing"]["hold_ns"] if args.hold is None else args.hold
        base_path = ROOT / "sizes" / f"{base_cell}.toml"
        base = load_sizes(base_path, size_keys())
        points = check_points(parse_range(args.pratio, "--pratio"), parse_range(args.nratio, "--nratio"), base,
                              args.family, topology)
        folder = (args.out / args.family).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        write_atomic(folder / "manifest.json", json.dumps(manifest(argv, points, processes, temps, hold), indent=1) + "\n")
        print(f"{len(points)} points at {len(processes) * len(temps)} processes and temperatures, each state held {hold:g} ns")

        drawn = draw(points, folder, load_template(ROOT / "template.toml"), base_path)
        names = [name for name, (area, _) in drawn.items() if area is not None]
        failed = {}
        if names:
            config = folder / "sweep.toml"
            write_atomic(config, configuration(folder, names))
            failed = layout_checks(config, names)
        good = [name for name in names if name not in failed]
        init = launch.kit_init(SweepError)
        bench.SIZE_FOLDERS.append(folder / "sizes")
        runs = plan_runs(good, processes, temps, hold, folder, init.read_text())
        results = run_all(runs, args.jobs, init)
        rows = []
        for point in points:
            area, reason = drawn[point.name]
            for process in processes:
                for temp in temps:
                    row = {"point": point.name, "topology": topology, "pratio": point.pratio, "nratio": point.nratio,
                           "process": process, "temp": temp, "vdd": table["supply"][process], "hold_ns": hold,
                           "area_um2": f"{area:.3f}" if area else ""}
                    if reason:
                        row.update(status="error", reason=reason)
                    elif point.name in failed:
                        row.update(status=failed[point.name][0], reason=failed[point.name][1])
                    else:
                        run = next(run for run in runs if (run.point, run.process, run.temp) == (point.name, process, temp))
                        figures = results[run]["figures"]
                        if figures["flipped"]:
                            row.update(status="ok", delay_ps=f"{figures['delay_ps']:.1f}", energy_fj=f"{figures['energy_fj']:.2f}")
                        else:
                            row.update(status="noflip", energy_fj=f"{figures['energy_fj']:.2f}",
                                       reason=f"swing {figures['swing']:.3f} of VDD")
                    rows.append(row)
        write_points(folder / "points.csv", rows)
        counts = {status: sum(1 for row in rows if row["status"] == status) for status in STATUSES}
        print(f"{folder / 'points.csv'}: " + ", ".join(f"{count} {status}" for status, count in counts.items())
              + f" rows in {time.monotonic() - started:.0f} s")
    except (SweepError, TableError) as error:
        print(f"attune sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
