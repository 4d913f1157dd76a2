import argparse
import hashlib
import os
import re
import sys
import time
from dataclasses import dataclass, field
from functools import partial
from itertools import product
from pathlib import Path

from attune import launch, liberty
from attune.corners import LibertyError as ReadError, choose
from attune.bench import BENCHES, ROOT, BenchError, kit_header, read_table, spec
from attune.tables import KIT, TableError, load_sizes, write_atomic
from attune.topology import TOPOLOGIES, size_keys
from attune.verilog import EXPRESSIONS

EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "lib"
RUNS = ROOT / "build" / "char"
EXTRACT_COMMAND = "signoff extract signoff/attune.toml"
CORE = ("attune_inv_x1", "attune_tap", "attune_srpl_xor2_x1", "attune_srpl_fa_x1", "attune_srpl_in_x1")

# input transition between the slew thresholds (ns) and output load (pF) of every table
SLEWS_NS = (0.02, 0.05, 0.12, 0.3, 0.7)
LOADS_PF = (0.001, 0.003, 0.008, 0.02, 0.05)
DELAY_SHARE = 0.5
# pin capacitance is read at this index of SLEWS_NS
CAPACITANCE_SLEW = 1
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# the input rises at START_NS and falls HOLD_NS later; each edge has HOLD_NS to settle, over twice
# the slowest delay and transition of the slow corners (1.27 ns and 0.47 ns at ss -40 C)
START_NS = 1.0
HOLD_NS = 4.0
# a 20 ps print step let an extracted adder ripple stop on "timestep too small". With a 10 ps largest
# step, an 18 ps output transition at ff read 2.2 ps long between the time points; 4 ps reads it within 0.3 ps
PRINT_STEP_PS = 2
MAX_STEP_PS = 4
# an output must end each edge within this share of VDD of its rail
RAIL_SHARE = 0.1
# leakage is the mean supply current over the last LEAK_WINDOW_NS of a static run
LEAK_STOP_NS = 4.0
LEAK_WINDOW_NS = 1.0

# the driven truth bench of each SRPL cell, run once a corner with max_capacitance on the tested outputs
TRUTH_OF = {"attune_srpl_fa_x1": "fa_truth", "attune_srpl_xor2_x1": "xor2_truth"}

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class CharError(Exception):
    pass


# cell functions

def parse_function(text):
    """A Verilog expression of ~ & ^ | and names as a function of a dict of 0 and 1."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[()~&^|]|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() is not None else None
        if token == "~":
            inner = primary()
            return lambda values: 1 - inner(values)
        if token == "(":
            inner = either(0)
            if peek() != ")":
                raise CharError(f"function {text!r}: a parenthesis is not closed")
            take()
            return inner
        if token is not None and NAME.fullmatch(token):
            return lambda values: values[token]
        raise CharError(f"function {text!r}: unexpected {token!r}")

    operators = (("|", lambda a, b: a | b), ("^", lambda a, b: a ^ b), ("&", lambda a, b: a & b))

    def either(level):
        if level == len(operators):
            return primary()
        symbol, combine = operators[level]
        left = either(level + 1)
        while peek() == symbol:
            take()
            right = either(level + 1)
            left = (lambda first, second: lambda values: combine(first(values), second(values)))(left, right)
        return left

    result = either(0)
    if position != len(tokens):
        raise CharError(f"function {text!r}: unexpected {tokens[position]!r}")
    return result


def liberty_function(text):
    return re.sub(r"\s+", "", text).replace("~", "!")


@dataclass(frozen=True)
class Cell:
    name: str
    topology: str
    inputs: tuple
    outputs: tuple
    expressions: dict = field(hash=False)

    @property
    def primaries(self):
        return tuple(name for name in self.inputs if not name.endswith("_N") or name[:-2] not in self.inputs)

    def complement(self, name):
        return f"{name}_N" if f"{name}_N" in self.inputs else None

    def respond(self, state):
        return {output: parse_function(self.expressions[output])(state) for output in self.outputs}

    def states(self):
        for values in product((0, 1), repeat=len(self.primaries)):
            yield dict(zip(self.primaries, values))

    def rails(self, state):
        levels = {}
        for name, value in state.items():
            levels[name] = value
            if self.complement(name):
                levels[self.complement(name)] = 1 - value
        return levels


def load_cell(name, root=ROOT):
    path = Path(root) / "sizes" / f"{name}.toml"
    try:
        sizes = load_sizes(path, size_keys())
    except TableError as error:
        raise CharError(f"{name}: {error}") from None
    topology = TOPOLOGIES[sizes["topology"]]()
    expressions = {}
    for output in topology.outputs:
        known = EXPRESSIONS.get(topology.name, {})
        if output in known:
            expressions[output] = known[output]
        elif output.endswith("_N") and output[:-2] in known:
            expressions[output] = f"~({known[output[:-2]]})"
        else:
            raise CharError(f"{name}: topology {topology.name} has no function for output {output}")
    return Cell(name, topology.name, tuple(topology.inputs), tuple(topology.outputs), expressions)


@dataclass(frozen=True)
class Arc:
    """One input pair switching with the other inputs held: the outputs that follow it and how."""
    pin: str
    side: tuple
    senses: tuple

    @property
    def label(self):
        side = "".join(f"_{name.lower()}{value}" for name, value in self.side)
        return f"{self.pin.lower()}{side}"


def arcs(cell):
    found = []
    for pin in cell.primaries:
        others = [name for name in cell.primaries if name != pin]
        for values in product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low, high = cell.respond(side | {pin: 0}), cell.respond(side | {pin: 1})
            senses = tuple((output, "positive_unate" if high[output] else "negative_unate")
                           for output in cell.outputs if low[output] != high[output])
            if senses:
                found.append(Arc(pin, tuple(side.items()), senses))
    return found


# corners

@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        celsius = f"{self.temp:g}".replace("-", "m")
        return f"{self.process}_{volts}V_{celsius}C"

    @property
    def library(self):
        return f"attune_{self.name}"


def corner(process, temp, kit=KIT, spec_path=None):
    if kit != KIT:
        raise CharError(f"kit {kit!r}: attune characterises {KIT} only")
    table = spec(spec_path)
    supply = table["supply"]
    if process not in supply:
        raise CharError(f"process {process!r} is not in spec.toml [supply] ({', '.join(supply)})")
    temps = table["temperature"]["celsius"]
    if temp not in temps:
        raise CharError(f"{process}: temperature {temp:g} C is not in spec.toml [temperature] "
                        f"({', '.join(f'{value:g}' for value in temps)})")
    return Corner(process, temp, supply[process])


def temperatures(spec_path=None):
    return list(spec(spec_path)["temperature"]["celsius"])


# decks

def subcircuit_ports(path, cell, error=CharError):
    """The ports of a cell's .SUBCKT line, continuation lines included."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[:1] and fields[0].lower() == ".subckt" and fields[1:2] == [cell]:
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise error(f"{path}: no .subckt {cell}")


def netlist_of(cell, where, extracted):
    path = Path(extracted) / f"{cell.name}.spice"
    if not path.is_file():
        raise CharError(f"{cell.name} {where}: {path}: no extracted netlist; run {EXTRACT_COMMAND} first")
    return path


def ramp(slew_ns):
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def stop_ns():
    return START_NS + 2 * HOLD_NS


def pwl(name, node, first, second, ramp_ns):
    times = (0, START_NS, START_NS + ramp_ns, START_NS + HOLD_NS, START_NS + HOLD_NS + ramp_ns)
    levels = (first, first, second, second, first)
    points = " ".join(f"{t:.4f}n {'{vdd}' if level else '0'}" for t, level in zip(times, levels))
    return f"{name} {node} 0 pwl({points})\n"


def point(i, j):
    return f"{i}{j}"


def arc_deck(cell, arc, corner, ports):
    side = cell.rails(dict(arc.side))
    lines = [f"{cell.name} arc {arc.label}, {corner.name}, written by python -m attune.char\n",
             kit_header(corner.process, corner.temp, corner.vdd),
             f".include {cell.name}.spice\n", "vss vss 0 0\n", "vhigh high 0 {vdd}\n"]
    vectors = []
    complement = cell.complement(arc.pin)
    for i, slew in enumerate(SLEWS_NS):
        for j, load in enumerate(LOADS_PF):
            tag = point(i, j)
            nets = {"VDD": f"vdd{tag}", "VSS": "vss"}
            lines.append(f"vdd{tag} vdd{tag} 0 {{vdd}}\n")
            lines.append(pwl(f"vin{tag}", f"in{tag}", 0, 1, ramp(slew)))
            nets[arc.pin] = f"in{tag}"
            vectors += [f"v(in{tag})", f"i(vdd{tag})", f"i(vin{tag})"]
            if complement:
                lines.append(pwl(f"vinn{tag}", f"inn{tag}", 1, 0, ramp(slew)))
                nets[complement] = f"inn{tag}"
                vectors.append(f"i(vinn{tag})")
            for name, level in side.items():
                nets[name] = "high" if level else "vss"
            for output in cell.outputs:
                nets[output] = f"{output.lower()}{tag}"
                lines.append(f"c{output.lower()}{tag} {output.lower()}{tag} 0 {load}p\n")
                vectors.append(f"v({output.lower()}{tag})")
            lines.append(instance(f"x{tag}", ports, nets, cell))
    lines.append(control(stop_ns(), vectors))
    return "".join(lines)


def instance(name, ports, nets, cell):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise CharError(f"{cell.name}: ports {missing} of the extracted netlist are not pins of the cell")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell.name}\n"


def control(stop, vectors):
    return (f".tran {PRINT_STEP_PS}p {stop:g}n 0 {MAX_STEP_PS}p\n.control\nset num_threads=1\nset wr_singlescale\n"
            f"set wr_vecnames\nrun\nwrdata char.txt {' '.join(vectors)}\n.endc\n.end\n")


def leakage_deck(cell, corner, ports):
    lines = [f"{cell.name} leakage, {corner.name}, written by python -m attune.char\n",
             kit_header(corner.process, corner.temp, corner.vdd),
             f".include {cell.name}.spice\n", "vss vss 0 0\n", "vhigh high 0 {vdd}\n"]
    vectors = []
    for index, state in enumerate(cell.states()):
        nets = {"VDD": f"vdd{index}", "VSS": "vss"}
        lines.append(f"vdd{index} vdd{index} 0 {{vdd}}\n")
        vectors.append(f"i(vdd{index})")
        for name, level in cell.rails(state).items():
            nets[name] = "high" if level else "vss"
        for output in cell.outputs:
            nets[output] = f"{output.lower()}{index}"
        lines.append(instance(f"x{index}", ports, nets, cell))
    lines.append(control(LEAK_STOP_NS, vectors))
    return "".join(lines)


# runs

@dataclass(frozen=True)
class Run:
    cell: Cell
    corner: Corner
    kind: str
    arc: Arc
    folder: Path
    deck: str
    netlist: Path
    inputs: str

    @property
    def label(self):
        what = f"arc {self.arc.label}" if self.arc else "leakage"
        return f"{self.cell.name} {self.corner.name} {what}"


def plan(cells, corner, extracted=EXTRACTED, runs=RUNS, init=None):
    planned = []
    init_text = Path(init).read_text() if init else ""
    for cell in cells:
        if not cell.outputs:
            continue
        netlist = netlist_of(cell, corner.name, extracted)
        ports = subcircuit_ports(netlist, cell.name)
        jobs = [("arc", arc, arc_deck(cell, arc, corner, ports)) for arc in arcs(cell)]
        jobs.append(("leakage", None, leakage_deck(cell, corner, ports)))
        for kind, arc, deck in jobs:
            folder = Path(runs) / corner.name / cell.name / (arc.label if arc else "leakage")
            digest = hashlib.sha256((deck + "\0" + netlist.read_text() + "\0" + init_text).encode())
            planned.append(Run(cell, corner, kind, arc, folder, deck, netlist, digest.hexdigest()))
    return planned


def kit_init():
    return launch.kit_init(CharError)


def simulate(run, ngspice, init):
    files = run.netlists if run.kind == "truth" else (run.netlist,)
    stale = ("char.txt", f"{TRUTH_OF.get(run.cell.name)}.txt")
    folder = launch.prepare(run.folder, run.deck, files, init, stale)
    cpu = launch.ngspice(folder, run.label, CharError, ngspice)
    return launch.record(folder, run.inputs, cpu, measure(run))


def run_all(planned, jobs, ngspice="ngspice", echo=print):
    def progress(index, count, run, result):
        return f"[{index}/{count}] {run.label}: " + ("kept" if result["kept"] else f"{result['cpu_s']:.1f} s")

    work = partial(simulate, ngspice=ngspice, init=kit_init())
    return launch.pool(planned, jobs, work, lambda run: launch.kept(run.folder, run.inputs), progress, echo)


# the truth bench at max_capacitance

@dataclass(frozen=True)
class TruthRun:
    cell: Cell
    corner: Corner
    folder: Path
    deck: str
    netlists: tuple
    inputs: str
    kind: str = "truth"
    arc: Arc = None

    @property
    def label(self):
        return f"{self.cell.name} {self.corner.name} {TRUTH_OF[self.cell.name]} at {LOADS_PF[-1] * 1000:g} fF"

    @property
    def bench(self):
        return BENCHES[TRUTH_OF[self.cell.name]]()


def truth_run(cell, corner, extracted, runs, init_text):
    bench = BENCHES[TRUTH_OF[cell.name]]()
    title, body = bench.deck().split("\n", 1)
    nets = [net for variant in bench.variants for instance, _, net in bench.pins(variant) if instance.role == "test"]
    loads = "".join(f"cmax_{net} {net} 0 {LOADS_PF[-1]}p\n" for net in nets)
    if "\n.tran " not in body:
        raise CharError(f"{cell.name}: the {bench.name} deck has no .tran line")
    body = body.replace("\n.tran ", "\n" + loads + ".tran ", 1)
    used = sorted({instance.cell for group in bench.instances.values() for instance in group})
    netlists = tuple(netlist_of(load_cell(name) if name != cell.name else cell, corner.name, extracted) for name in used)
    deck = (f"{bench.name} bench of {cell.name} with {LOADS_PF[-1] * 1000:g} fF on its outputs, {corner.name}, "
            "written by python -m attune.char\n" + kit_header(corner.process, corner.temp, corner.vdd)
            + "".join(f".include {path.name}\n" for path in netlists) + body)
    digest = hashlib.sha256((deck + init_text).encode())
    for path in netlists:
        digest.update(path.read_bytes())
    folder = Path(runs) / corner.name / cell.name / "truth_max_load"
    return TruthRun(cell, corner, folder, deck, netlists, digest.hexdigest())


# measurement

def table_of(run):
    try:
        if run.kind == "truth":
            return read_table(run.folder / f"{run.bench.name}.txt", run.bench.stop)
        return read_table(run.folder / "char.txt", LEAK_STOP_NS if run.kind == "leakage" else stop_ns())
    except BenchError as error:
        raise CharError(f"{run.label}: {error}") from None


def charge(table, name, begin_ns, end_ns):
    # coulombs delivered into the circuit by a source over the window (ngspice counts it negative)
    return -table.integral(name, begin_ns, end_ns)


def measure(run):
    table = table_of(run)
    vdd = run.corner.vdd
    if run.kind == "truth":
        try:
            return {"mismatches": run.bench.figures(table)["mismatches"]}
        except BenchError as error:
            raise CharError(f"{run.label}: {error}") from None
    if run.kind == "leakage":
        leakage = []
        for index, _ in enumerate(run.cell.states()):
            current = charge(table, f"i(vdd{index})", LEAK_STOP_NS - LEAK_WINDOW_NS, LEAK_STOP_NS) / (LEAK_WINDOW_NS * 1e-9)
            leakage.append(current * vdd)
        return {"leakage_w": leakage}

    edges = (("rise", START_NS, START_NS + HOLD_NS), ("fall", START_NS + HOLD_NS, stop_ns()))
    complement = run.cell.complement(run.arc.pin)
    points = {}
    for i, slew in enumerate(SLEWS_NS):
        for j, load in enumerate(LOADS_PF):
            tag = point(i, j)
            entry = {}
            for edge, begin, end in edges:
                middle = begin + ramp(slew) * DELAY_SHARE
                outputs = {}
                charged = 0.0
                for output, sense in run.arc.senses:
                    rising = (edge == "rise") == (sense == "positive_unate")
                    outputs[output] = transition(table, run, f"v({output.lower()}{tag})", rising, begin, end, middle, vdd)
                    charged += load * 1e-12 * vdd * vdd if rising else 0.0
                supply = charge(table, f"i(vdd{tag})", begin, end) * vdd
                leak = charge(table, f"i(vdd{tag})", end - 0.5, end) / 0.5 * (end - begin) * vdd
                pins = {run.arc.pin: charge(table, f"i(vin{tag})", begin, end)}
                if complement:
                    pins[complement] = charge(table, f"i(vinn{tag})", begin, end)
                entry[edge] = {"outputs": outputs, "energy_j": supply - leak - charged, "charge_c": pins}
            points[tag] = entry
    return {"points": points}


def transition(table, run, name, rising, begin, end, middle, vdd):
    where = f"{run.label}: {name}"
    final = table.at(table.column(name), end - 1e-3)
    target = vdd if rising else 0.0
    if abs(final - target) > RAIL_SHARE * vdd:
        raise CharError(f"{where} ends the {'rising' if rising else 'falling'} edge at {final:.3f} V, "
                        f"not within {RAIL_SHARE:.0%} of {target:g} V")
    times = {}
    for share in (SLEW_LOW, DELAY_SHARE, SLEW_HIGH):
        found = table.crossing(name, share * vdd, rising, begin, end)
        if found is None:
            raise CharError(f"{where} never crosses {share:.0%} of VDD on the {'rising' if rising else 'falling'} edge")
        times[share] = found * 1e9
    slew = times[SLEW_HIGH] - times[SLEW_LOW] if rising else times[SLEW_LOW] - times[SLEW_HIGH]
    return {"delay_ns": times[DELAY_SHARE] - middle, "slew_ns": slew, "rising": rising}


# tables of a cell

def characterise(cells, corner, jobs, extracted=EXTRACTED, runs_dir=RUNS, ngspice="ngspice", echo=print):
    init = kit_init()
    runs = plan(cells, corner, extracted, runs_dir, init)
    truths = [truth_run(cell, corner, extracted, runs_dir, init.read_text()) for cell in cells if cell.name in TRUTH_OF]
    echo(f"{corner.name}: {len(runs) + len(truths)} ngspice runs of {len(cells)} cells on {jobs} cores")
    results = run_all(truths + runs, jobs, ngspice, echo)
    for run in truths:
        mismatches = results[run]["figures"]["mismatches"]
        if mismatches:
            raise CharError(f"{run.label}: {mismatches} states differ from the switch-level model, so "
                            f"max_capacitance cannot be {LOADS_PF[-1] * 1000:g} fF; see {run.folder}")
        echo(f"{run.label}: no state differs")
    return [collect(cell, corner, [(run, results[run]["figures"]) for run in runs if run.cell == cell]) for cell in cells]


def collect(cell, corner, measured):
    """Liberty groups of a cell: per input, output and sense, the slowest side state at every point."""
    groups = {}
    capacitance = {}
    leakage = []
    for run, figures in measured:
        if run.kind == "leakage":
            leakage = list(zip(list(cell.states()), figures["leakage_w"]))
            continue
        arc = run.arc
        for output, sense in arc.senses:
            group = groups.setdefault((arc.pin, output, sense), {"sides": [], "tables": {}})
            group["sides"].append(dict(arc.side))
            for tag, entry in figures["points"].items():
                i, j = int(tag[0]), int(tag[1])
                for edge, values in entry.items():
                    measured_output = values["outputs"][output]
                    kind = "rise" if measured_output["rising"] else "fall"
                    share = values["energy_j"] / len(arc.senses)
                    for key, value in ((f"cell_{kind}", measured_output["delay_ns"]),
                                       (f"{kind}_transition", measured_output["slew_ns"]),
                                       (f"{kind}_power", share * 1e12)):
                        table = group["tables"].setdefault(key, [[None] * len(LOADS_PF) for _ in SLEWS_NS])
                        table[i][j] = value if table[i][j] is None else max(table[i][j], value)
        # pass-input charge over a full transition at the largest load and a fast edge, the largest side
        # state; a slow edge adds the current that the input sinks while it fights the latch
        taken = point(CAPACITANCE_SLEW, len(LOADS_PF) - 1)
        for edge, values in figures["points"][taken].items():
            for pin, coulombs in values["charge_c"].items():
                rising = (edge == "rise") == (pin == arc.pin)
                key = (pin, "rise" if rising else "fall")
                farads = abs(coulombs) / corner.vdd
                capacitance[key] = max(capacitance.get(key, 0.0), farads)
    return liberty.CellTables(cell, groups, capacitance, leakage)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="attune char", description="Characterise cells into Liberty.")
    parser.add_argument("cells", nargs="+", help="cell names, or core")
    parser.add_argument("--corner", required=True, help="process of spec.toml, for example ss")
    parser.add_argument("--temp", type=float, help="temperature of spec.toml in C; default: every one")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--runs", type=Path, default=RUNS)
    args = parser.parse_args(argv)
    names = [name for entry in args.cells for name in (CORE if entry == "core" else (entry,))]
    try:
        cells = [load_cell(name) for name in names]
        temps = [args.temp] if args.temp is not None else temperatures()
        corners = [corner(args.corner, temp, args.kit) for temp in temps]
        # with every temperature, only the chosen one goes to --out and the others stay with their runs
        folder = args.out if len(corners) == 1 else args.runs / "lib"
        written = []
        for each in corners:
            started = time.monotonic()
            tables = characterise(cells, each, args.jobs, args.extracted, args.runs)
            path = folder / f"{each.library}.lib"
            liberty.write(path, each, tables)
            written.append(path)
            print(f"{path}: {len(tables)} cells in {time.monotonic() - started:.0f} s")
        if len(written) > 1:
            which = "fast" if args.corner == "ff" else "slow"
            chosen = Path(choose(written, which))
            write_atomic(args.out / chosen.name, chosen.read_text())
            print(f"{args.out / chosen.name}: the {which} one of {len(written)} temperatures by the largest arc delay")
    except (CharError, liberty.LibertyError, ReadError) as error:
        print(f"attune char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
