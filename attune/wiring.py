import argparse
import hashlib
import math
import os
import sys
import textwrap
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from attune import launch
from attune.bench import ADDER, BENCHES, INPUT, ROOT, XOR2, BenchError, kit_header, read_table, spec
from attune.tables import write_atomic

CORE = (ADDER, XOR2, INPUT)
# bench of each cell under test
BENCH_OF = {ADDER: "fa_cascade", XOR2: "xor2_cascade", INPUT: "in_skew"}
POINTS = (("tt", 27), ("ss", -40))
VARIANTS = ("extracted", "stripped")
# the schematic netlist has no junction areas, so it is run once as context and never compared
SCHEMATIC_POINT = ("tt", 27)
KIT = "ihp-sg13g2"
JOBS = 4
SKEW_DELAYS = ("y_rise_ps", "y_fall_ps", "y_n_rise_ps", "y_n_fall_ps")

EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "wiring"
RST = ROOT / "doc" / "wiring.rst"
EXTRACT_COMMAND = "signoff extract signoff/attune.toml"


SUMMARY_COLUMNS = (
    "cell", "point", "area (um2)", "wiring (fF)", "devices", "fF per device", "largest complementary coupling",
    "delay with wiring (ps)", "delay without (ps)", "delay share lost",
    "energy with wiring (fJ)", "energy without (fJ)", "energy share lost",
)
# context beside the table; the kit's schematic netlists on the adder cascade, not run by this module
KIT_ADDER = ("two sg13g2_xor2_1 and one sg13g2_mux2_1", 425, 47.8, 47.18)
# the adder as first drawn (commit 6869bbb), measured by this module: wiring fF, then delay ps and
# energy fJ at tt 27 C and at ss -40 C
FIRST_ADDER = (18.352, 581.1, 140.31, 953.6, 109.16)


class WiringError(Exception):
    pass


# extracted netlists

@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float
    line: int


@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    text: str
    capacitors: tuple
    devices: int

    @property
    def wiring(self):
        return math.fsum(capacitor.farads for capacitor in self.capacitors)

    def stripped(self):
        dropped = {capacitor.line for capacitor in self.capacitors}
        lines = self.text.split("\n")
        return "\n".join(line for number, line in enumerate(lines, 1) if number not in dropped)


def read_netlist(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no extracted netlist; run {EXTRACT_COMMAND} first")
    try:
        text = path.read_bytes().decode("utf-8")
    except UnicodeDecodeError as error:
        raise WiringError(f"{path}: not a text netlist (byte {error.start})") from None

    subcircuit = opened = None
    ended = False
    capacitors = []
    devices = 0
    last = None
    for number, line in enumerate(text.split("\n"), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        where = f"{path}:{number}"

        if head.startswith("+"):
            # a continued capacitor would leave half a line behind in the stripped netlist
            if last == "capacitor":
                raise WiringError(f"{where}: a capacitor line is continued, which this report does not read")
            continue
        if head == ".subckt":
            if subcircuit is not None:
                raise WiringError(f"{where}: a second subcircuit; a flat netlist of one cell is expected")
            if len(fields) < 2:
                raise WiringError(f"{where}: .subckt without a name")
            if cell is not None and fields[1] != cell:
                raise WiringError(f"{where}: subcircuit {fields[1]}, where {cell} is expected")
            subcircuit, opened = fields[1], number
        elif head == ".ends":
            if subcircuit is None or ended:
                raise WiringError(f"{where}: .ends without an open subcircuit")
            ended = True
        elif head.startswith("."):
            pass
        elif subcircuit is None:
            raise WiringError(f"{where}: element {fields[0]} before any .subckt; the netlist has no subcircuit")
        elif ended:
            raise WiringError(f"{where}: element {fields[0]} after .ends of {subcircuit}")
        elif head.startswith("c"):
            if len(fields) != 4:
                raise WiringError(f"{where}: capacitor line has {len(fields)} fields, where 4 (name, two nets, "
                                  "value) are expected")
            try:
                farads = float(fields[3])
            except ValueError:
                farads = math.nan
            if not math.isfinite(farads) or farads < 0:
                raise WiringError(f"{where}: capacitor value {fields[3]!r} is not a number of farads")
            capacitors.append(Capacitor(fields[0], fields[1], fields[2], farads, number))
        elif head[0] in "xm":
            devices += 1
        else:
            raise WiringError(f"{where}: element {fields[0]} is neither a transistor nor a capacitor; "
                              "the report reads extraction with capacitors only")
        last = "capacitor" if head.startswith("c") else head

    if subcircuit is None:
        raise WiringError(f"{path}: no subcircuit")
    if not ended:
        raise WiringError(f"{path}:{opened}: subcircuit {subcircuit} has no .ends")
    if devices == 0:
        raise WiringError(f"{path}: subcircuit {subcircuit} holds no device")
    return Netlist(path, subcircuit, text, tuple(capacitors), devices)


def net_capacitance(netlist):
    # a coupling counts at both of its ends
    nets = {}
    for capacitor in netlist.capacitors:
        for net in {capacitor.first, capacitor.second}:
            nets[net] = nets.get(net, 0.0) + capacitor.farads
    return dict(sorted(nets.items(), key=lambda item: (-item[1], item[0])))


def complementary_coupling(netlist):
    # NET and NET_N in either order and any case; parallel capacitors between one pair add up
    pairs = {}
    for capacitor in netlist.capacitors:
        first, second = capacitor.first, capacitor.second
        if first.lower() == f"{second.lower()}_n":
            first, second = second, first
        elif second.lower() != f"{first.lower()}_n":
            continue
        key = (first.lower(), second.lower())
        names, farads = pairs.get(key, ((first, second), 0.0))
        pairs[key] = (names, farads + capacitor.farads)
    if not pairs:
        return None
    (true, complement), farads = max(pairs.values(), key=lambda pair: pair[1])
    return true, complement, farads


def lef_area(cell, root=ROOT):
    # the LEF that the build writes from build/gds, else the committed one
    for path in (root / "build" / "lef" / f"{cell}.lef", root / "lef" / f"{cell}.lef"):
        if not path.is_file():
            continue
        inside = False
        for number, line in enumerate(path.read_text().splitlines(), 1):
            fields = line.split()
            if fields[:2] == ["MACRO", cell]:
                inside = True
            elif inside and fields[:1] == ["SIZE"]:
                try:
                    if len(fields) < 4 or fields[2] != "BY":
                        raise ValueError
                    return float(fields[1]) * float(fields[3]), path
                except ValueError:
                    raise WiringError(f"{path}:{number}: SIZE is not 'SIZE width BY height'") from None
        raise WiringError(f"{path}: no SIZE in MACRO {cell}")
    raise WiringError(f"{root / 'build' / 'lef' / f'{cell}.lef'}: no LEF of {cell}, and none in lef/; run make")


# shares

def share(extracted, stripped, figure="delay"):
    if not (math.isfinite(extracted) and extracted > 0):
        raise WiringError(f"{figure} {extracted:g} of the extracted run is not positive")
    if not (math.isfinite(stripped) and stripped > 0):
        raise WiringError(f"{figure} {stripped:g} of the stripped run is not positive")
    if stripped > extracted:
        raise WiringError(f"{figure} of the stripped run ({stripped:g}) exceeds that of the extracted run "
                          f"({extracted:g}); the runs look swapped")
    return (extracted - stripped) / extracted


def headline(cell, figures, label=None):
    # delay and energy of a bench; the input cell's bench measures no energy
    if BENCH_OF[cell] == "in_skew":
        return max(figures[name] for name in SKEW_DELAYS), None
    if "delay_ps" not in figures:
        raise WiringError(f"{label or cell}: {BENCH_OF[cell]} does not flip (swing {figures['swing']:.3f}), "
                          "so it has no delay")
    return figures["delay_ps"], figures["energy_fj"]


# runs

@dataclass(frozen=True)
class Run:
    cell: str
    process: str
    temp: float
    vdd: float
    variant: str
    folder: Path
    deck: str
    netlists: tuple
    inputs: str

    @property
    def bench(self):
        return BENCH_OF[self.cell]

    @property
    def label(self):
        return f"{self.cell} {self.process} {self.vdd:.2f} V {self.temp:g} C {self.variant}"


def bench_of(cell):
    return BENCHES[BENCH_OF[cell]](cell)


def bench_cells(bench):
    groups = bench.instances.values() if isinstance(bench.instances, dict) else [bench.instances]
    return sorted({instance.cell for group in groups for instance in group})


def spiceinit():
    return launch.kit_init(WiringError)


def schematic_netlist(cell, root=ROOT):
    """The CDL of a cell as an ngspice netlist: the kit's MOSFETs are subcircuits, so M lines become X lines."""
    path = Path(root) / "cdl" / f"{cell}.cdl"
    if not path.is_file():
        raise WiringError(f"{path}: no schematic of {cell}; run attune cdl {cell}")
    lines = path.read_text().splitlines(keepends=True)
    if not any(line.split()[:2] == [".SUBCKT", cell] for line in lines if line.strip()):
        raise WiringError(f"{path}: no .SUBCKT {cell}")
    converted = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if fields and fields[0][0] in "Mm":
            if len(fields) < 6 or not fields[5].startswith("sg13_"):
                raise WiringError(f"{path}:{number}: not a MOSFET of the kit: {line.strip()}")
            line = "X" + line
        converted.append(line)
    return "".join(converted)


def plan_run(cell, process, temp, variant, netlists, stripped, out, init_text, schematic=None):
    vdd = spec()["supply"][process]
    bench = bench_of(cell)
    files = []
    for used in bench_cells(bench):
        # only the cell under test loses its wiring; cells of another kind that load it keep theirs
        if variant == "schematic" and used == cell:
            text = schematic
        else:
            text = stripped[used] if variant == "stripped" and used == cell else netlists[used].text
        files.append((f"{used}.spice", text))

    title, body = bench.deck().split("\n", 1)
    header = kit_header(process, temp, vdd) + "".join(f".include {name}\n" for name, _ in files)
    deck = (f"{BENCH_OF[cell]} bench of {cell}, {variant} netlist, {process} {vdd:.2f} V {temp:g} C, "
            "written by python -m attune.wiring\n" + header + body)

    digest = hashlib.sha256(deck.encode())
    for name, text in files:
        digest.update(name.encode() + b"\0" + text.encode() + b"\0")
    digest.update(init_text.encode())
    folder = out / "runs" / cell / f"{process}_{temp:g}C_{variant}".replace("-", "m")
    return Run(cell, process, temp, vdd, variant, folder, deck, tuple(files), digest.hexdigest())


def figures_of(run):
    bench = bench_of(run.cell)
    try:
        return bench.figures(read_table(run.folder / f"{run.bench}.txt", bench.stop))
    except BenchError as error:
        raise WiringError(f"{run.label}: {error}") from None


def kept(run):
    result = launch.kept(run.folder, run.inputs)
    # a result counts only with its waveforms, from which the figures are read again
    if result is None or not (run.folder / f"{run.bench}.txt").is_file():
        return None
    return result | {"figures": figures_of(run)}


def simulate(run, ngspice, init):
    folder = launch.prepare(run.folder, run.deck, run.netlists, init, (f"{run.bench}.txt",))
    cpu = launch.ngspice(folder, run.label, WiringError, ngspice)
    return launch.record(folder, run.inputs, cpu, figures_of(run), indent=1)


def progress(index, count, run, result):
    delay, energy = headline(run.cell, result["figures"], run.label)
    text = f"[{index}/{count}] {run.label}: delay {delay:.1f} ps"
    if energy is not None:
        text += f", energy {energy:.2f} fJ"
    if "skew_ps" in result["figures"]:
        text += f", skew {result['figures']['skew_ps']:.1f} ps"
    return text + (", kept" if result["kept"] else f", {result['cpu_s']:.1f} s")


def run_all(runs, jobs, ngspice, init, echo=print):
    return launch.pool(runs, jobs, partial(simulate, ngspice=ngspice, init=init), kept, progress, echo)


# report

def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def fmt(value, digits=1):
    return "n/a" if value is None else f"{value:.{digits}f}"


def percent(value):
    return "n/a" if value is None else f"{100 * value:.1f}%"


def point_label(process, temp, vdd):
    return f"{process} {vdd:.2f} V {temp:g} C"


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def summarise(cells, netlists, areas, runs, results):
    rows = []
    for cell in cells:
        netlist = netlists[cell]
        coupling = complementary_coupling(netlist)
        area, _ = areas[cell]
        for process, temp in POINTS:
            pair = {run.variant: results[run] for run in runs
                    if run.cell == cell and run.process == process and run.temp == temp}
            delay, energy = headline(cell, pair["extracted"]["figures"])
            bare_delay, bare_energy = headline(cell, pair["stripped"]["figures"])
            where = f"{cell} {process} {temp:g} C"
            delay_share = share(delay, bare_delay, f"{where} delay")
            energy_share = None if energy is None else share(energy, bare_energy, f"{where} energy")
            rows.append({
                "cell": cell,
                "point": point_label(process, temp, spec()["supply"][process]),
                "area (um2)": f"{area:.2f}",
                "wiring (fF)": f"{netlist.wiring * 1e15:.3f}",
                "devices": str(netlist.devices),
                "fF per device": f"{netlist.wiring * 1e15 / netlist.devices:.3f}",
                "largest complementary coupling": "none" if coupling is None
                else f"{coupling[0]} to {coupling[1]}, {coupling[2] * 1e15:.3f} fF",
                "delay with wiring (ps)": fmt(delay),
                "delay without (ps)": fmt(bare_delay),
                "delay share lost": percent(delay_share),
                "energy with wiring (fJ)": fmt(energy, 2),
                "energy without (fJ)": fmt(bare_energy, 2),
                "energy share lost": percent(energy_share),
            })
    return rows


def cell_section(cell, netlist, area, runs, results):
    area_um2, lef = area
    coupling = complementary_coupling(netlist)
    text = f"## {cell}\n\n"
    text += (f"Wiring capacitance {netlist.wiring * 1e15:.3f} fF in {len(netlist.capacitors)} capacitors over "
             f"{netlist.devices} devices, {netlist.wiring * 1e15 / netlist.devices:.3f} fF per device, "
             f"from {shown(netlist.path)}. Area {area_um2:.2f} um2 from {shown(lef)}.")
    if coupling is None:
        text += " No complementary nets couple.\n\n"
    else:
        text += (f" The largest coupling between complementary nets is {coupling[0]} to {coupling[1]}, "
                 f"{coupling[2] * 1e15:.3f} fF.\n\n")
    text += "Each capacitor counts at both of its nets.\n\n"
    text += table(("net", "capacitance (fF)"), [(net, f"{farads * 1e15:.3f}")
                                                for net, farads in net_capacitance(netlist).items()])

    mine = [run for run in runs if run.cell == cell]
    text += f"\n{BENCH_OF[cell]}, with and without the wiring capacitors of {cell}:\n\n"
    if BENCH_OF[cell] == "in_skew":
        head = ("point", "netlist", "Y rise (ps)", "Y fall (ps)", "Y_N rise (ps)", "Y_N fall (ps)", "skew (ps)")
        rows = [(point_label(run.process, run.temp, run.vdd), run.variant,
                 *(fmt(results[run]["figures"][name]) for name in (*SKEW_DELAYS, "skew_ps"))) for run in mine]
    else:
        head = ("point", "netlist", "delay (ps)", "energy (fJ)", "rise (ps)", "fall (ps)", "swing (VDD)")
        rows = []
        for run in mine:
            figures = results[run]["figures"]
            # rise and fall of the state that sets the delay
            state = max((name.removesuffix("_delay_ps") for name in figures if name.endswith("_delay_ps")),
                        key=lambda name: figures[f"{name}_delay_ps"])
            rows.append((point_label(run.process, run.temp, run.vdd), run.variant, fmt(figures["delay_ps"]),
                         fmt(figures["energy_fj"], 2), fmt(figures[f"{state}_rise_ps"]),
                         fmt(figures[f"{state}_fall_ps"]), f"{figures['swing']:.3f}"))
    return text + table(head, rows) + "\n"


def write_report(path, cells, netlists, areas, runs, results):
    rows = summarise(cells, netlists, areas, runs, results)
    summary = table(SUMMARY_COLUMNS, [[row[column] for column in SUMMARY_COLUMNS] for row in rows])
    cpu = sum(result["cpu_s"] for result in results.values())
    text = (f"# Wiring report\n\nWritten by python -m attune.wiring {' '.join(cells)} from the netlists of "
            f"{EXTRACT_COMMAND}. The stripped netlist of a cell keeps every line but its capacitors. Share lost "
            "= (extracted - stripped) / extracted.\n\n## Summary\n\n" + summary + "\n")
    for run in runs:
        if run.variant == "schematic":
            figures = results[run]["figures"]
            stripped_run = next(other for other in runs if other.variant == "stripped" and other.cell == run.cell
                                and (other.process, other.temp) == (run.process, run.temp))
            bare = results[stripped_run]["figures"]
            text += (f"Schematic of {run.cell} at {point_label(run.process, run.temp, run.vdd)}, context only: "
                     f"delay {fmt(figures['delay_ps'])} ps and energy {fmt(figures['energy_fj'], 2)} fJ, against "
                     f"{fmt(bare['delay_ps'])} ps and {fmt(bare['energy_fj'], 2)} fJ stripped. The schematic "
                     "carries no junction areas.\n\n")
    text += "".join(cell_section(cell, netlists[cell], areas[cell], runs, results) for cell in cells)
    text += "## Runs\n\nEvery run is plain ngspice with one thread, in its own folder.\n\n"
    text += table(("run", "folder", "cpu (s)", "kept"),
                  [(run.label, shown(run.folder), f"{results[run]['cpu_s']:.1f}",
                    "yes" if results[run]["kept"] else "no") for run in runs])
    text += f"\n{cpu / 60:.2f} core-minutes of ngspice in all, counted when each run was made.\n"
    write_atomic(path, text)
    return summary, cpu


def report(cells, extracted=EXTRACTED, out=OUT, jobs=JOBS, ngspice="ngspice", root=ROOT, echo=print):
    unknown = [cell for cell in cells if cell not in BENCH_OF]
    if unknown:
        raise WiringError(f"no wiring bench for {', '.join(unknown)}; the SRPL cells are {', '.join(CORE)}")
    needed = sorted({used for cell in cells for used in bench_cells(bench_of(cell))} | set(cells))
    netlists = {cell: read_netlist(Path(extracted) / f"{cell}.spice", cell) for cell in needed}
    areas = {cell: lef_area(cell, root) for cell in cells}
    init = spiceinit()
    init_text = init.read_text()

    out = Path(out)
    stripped = {cell: netlists[cell].stripped() for cell in cells}
    for cell in cells:
        write_atomic(out / f"{cell}.stripped.spice", stripped[cell])

    runs = [plan_run(cell, process, temp, variant, netlists, stripped, out, init_text)
            for cell in cells for process, temp in POINTS for variant in VARIANTS]
    context = []
    if ADDER in cells:
        context.append(plan_run(ADDER, *SCHEMATIC_POINT, "schematic", netlists, stripped, out, init_text,
                                schematic_netlist(ADDER, root)))
    started = time.monotonic()
    results = run_all(runs + context, jobs, ngspice, init, echo)
    summary, cpu = write_report(out / "report.md", cells, netlists, areas, runs + context, results)
    echo("\n" + summary)
    echo(f"{shown(out / 'report.md')}: {len(runs)} runs, {cpu / 60:.2f} core-minutes of ngspice, "
         f"{time.monotonic() - started:.0f} s here")


# command bench

def bench_figures(cell):
    name = os.environ.get("SIGNOFF_NETLIST")
    if not name:
        raise WiringError("SIGNOFF_NETLIST is not set; signoff sets it for a command bench")
    path = Path(name)
    if not path.is_file():
        raise WiringError(f"{path}: the netlist named by SIGNOFF_NETLIST does not exist")
    netlist = read_netlist(path, cell)
    if not netlist.capacitors:
        raise WiringError(f"{path}: subcircuit {cell} holds no capacitor, so its wiring was not extracted")
    return {"wiring_fF": netlist.wiring * 1e15}


# reference table

def read_summary(path):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no wiring report; run python -m attune.wiring core first")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("## Summary") + 1
    except ValueError:
        raise WiringError(f"{path}: no Summary section") from None
    rows = []
    head = None
    for number, line in enumerate(lines[start:], start + 1):
        if not line.strip():
            if head is None:
                continue
            break
        if line.startswith("#"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if head is None:
            head = cells
            missing = [column for column in SUMMARY_COLUMNS if column not in head]
            if missing:
                raise WiringError(f"{path}:{number}: summary has no column {', '.join(missing)}")
        elif set(line.replace("|", "").strip()) <= {"-", ":"}:
            continue
        elif len(cells) != len(head):
            raise WiringError(f"{path}:{number}: {len(cells)} cells where the summary names {len(head)}")
        else:
            rows.append(dict(zip(head, cells)))
    if not rows:
        raise WiringError(f"{path}: the summary has no rows")
    return rows


def rst_row(values):
    return "".join(f"   {'*' if index == 0 else ' '} - {value}\n" for index, value in enumerate(values))


def write_rst(report_path=OUT / "report.md", path=RST):
    rows = read_summary(report_path)
    columns = ("cell", "area (um2)", "wiring (fF)", "fF per device", "largest complementary coupling", "point",
               "delay with wiring (ps)", "delay without (ps)", "energy with wiring (fJ)", "energy without (fJ)",
               "delay share lost", "energy share lost")
    titles = ("Cell", "Area (um2)", "Wiring (fF)", "fF per device", "Largest complementary coupling", "Point",
              "Delay with wiring (ps)", "Delay without wiring (ps)", "Energy with wiring (fJ)",
              "Energy without wiring (fJ)", "Delay share lost", "Energy share lost")
    name, delay, energy, area = KIT_ADDER
    paragraphs = (
        "Each SRPL cell is simulated on its bench at each point in plain ngspice, once with the netlist that "
        f"``{EXTRACT_COMMAND}`` writes and once with the same netlist stripped of its wiring capacitors. "
        "The stripped netlist keeps every device line, junction areas included. Every instance of the cell "
        "under test takes the stripped netlist, and cells of another kind that load it keep their wiring. "
        "The share lost to wiring is (extracted - stripped) / extracted.",
        "The adder runs on ``fa_cascade`` and XOR2 on ``xor2_cascade``. Their delay covers two stages and "
        "their energy is per cell over one period, each the worse of the two input states. The input cell "
        "runs on ``in_skew``, whose delay is the largest from A to Y or Y_N at 0.5 VDD. That bench measures "
        "no energy. Coupling counts every capacitor between a net and its complement, and the area is the "
        "LEF size.",
    )
    context = (f"As context, a full adder of {name} (kit schematic netlists) takes {delay} ps and {energy} fJ "
               f"per adder on the same cascade bench at tt 27 C, in {area} um2. These figures were not measured "
               "by ``python -m attune.wiring``.")
    text = (".. generated by python -m attune.wiring rst from build/wiring/report.md, which "
            "python -m attune.wiring core wrote\n\n"
            "Wiring report\n=============\n\n"
            + "".join(textwrap.fill(paragraph, 100) + "\n\n" for paragraph in paragraphs)
            + ".. list-table::\n   :header-rows: 1\n\n" + rst_row(titles))
    for row in rows:
        text += rst_row([row[column] for column in columns])
    wiring, tt_delay, tt_energy, ss_delay, ss_energy = FIRST_ADDER
    first = (f"The adder as first drawn (commit 6869bbb) had {wiring} fF of wiring and took {tt_delay} ps and "
             f"{tt_energy} fJ at tt 27 C and {ss_delay} ps and {ss_energy} fJ at ss -40 C, measured by "
             "``python -m attune.wiring core`` on that commit.")
    text += "\n" + textwrap.fill(first, 100) + "\n\n" + textwrap.fill(context, 100) + "\n"
    for line in Path(report_path).read_text().splitlines():
        if line.startswith("Schematic of "):
            text += "\n" + textwrap.fill(line + " It is not a second simulation of the table.", 100) + "\n"
    write_atomic(Path(path), text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m attune.wiring",
                                     description="wiring capacitance of the SRPL cells and the delay and energy "
                                                 "that it costs on their benches")
    parser.add_argument("targets", nargs="+",
                        help="cells, core for the three SRPL cells, rst to write doc/wiring.rst from the report, or "
                             "bench CELL to print the wiring of CELL in $SIGNOFF_NETLIST for signoff")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j must be at least 1")

    try:
        if args.targets[0] == "bench":
            if len(args.targets) != 2:
                parser.error("bench takes exactly one cell")
            for name, value in bench_figures(args.targets[1]).items():
                print(f"{name} = {value:.6g}")
        elif "bench" in args.targets:
            parser.error("bench comes first and takes one cell")
        elif args.targets == ["rst"]:
            write_rst(Path(args.out) / "report.md")
            print(f"wrote {RST}")
        elif "rst" in args.targets:
            parser.error("rst takes no cells")
        else:
            cells = []
            for target in args.targets:
                for cell in CORE if target == "core" else (target,):
                    if cell not in cells:
                        cells.append(cell)
            report(cells, args.extracted, args.out, args.jobs, args.ngspice)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
