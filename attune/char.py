import argparse
import bisect
import hashlib
import json
import math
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

# a pass input is driven by the library's output stage (DRIVERS), whose own input is a straight ramp of
# one of RAMPS_NS between the slew thresholds. The internal nodes that feed an output stage in the
# library move in 110 to 270 ps (20% to 80%, carry ripple of extracted adders at tt and sf), so the ramps
# span them with a margin on either side. Tables are indexed by the slew that the driver gives into the
# pin's fitted capacitance, which is the slew that a timer computes at the pin.
RAMPS_NS = (0.04, 0.08, 0.15, 0.27, 0.5)
# an input that reaches only transistor gates is driven from an ideal source whose edge is the driver
# waveform at one of SLEWS_NS (20% to 80%), and its tables are indexed by that slew. The slews span the
# output transitions of the library (10 to 494 ps over the five sign-off corners) up to default_max_transition.
SLEWS_NS = (0.01, 0.025, 0.07, 0.19, 0.5)
LOADS_PF = (0.001, 0.003, 0.008, 0.02, 0.05)
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# the output stage that drives every input: the late corners take the weakest of the library, the
# early (fast) corner the strongest
DRIVERS = {"attune_inv_x1": ("n", "p")}
OUTPUT_STAGES = {"inv": ("n", "p"), "srpl_in": ("buffer_n", "buffer_p"), "srpl_xor2": ("buffer_n", "buffer_p"),
                 "srpl_fa": ("buffer_n", "buffer_p")}
EARLY_PROCESSES = ("ff",)

# the driver into capacitors, from which each pin's capacitance is fitted (pF)
GRID_PF = (0.0005, 0.001, 0.002, 0.003, 0.005, 0.007, 0.01, 0.014, 0.02, 0.028, 0.04, 0.056, 0.08)
FIT_STEP_PF = 1e-5
# the least rise from one index point to the next
MIN_STEP = 0.05
# the pin capacitance check runs at this ramp, and the recorded driver waveform is the driver's
# output at this ramp into the grid capacitor nearest WAVEFORM_PF
CHECK_RAMP = 2
WAVEFORM_PF = 0.01
WAVEFORM_SHARES = (0.01, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.99)
# the library has one driver waveform, the typical corner's: the ideal sources of gate inputs follow it at
# every corner and every Liberty records it, as signoff [models] waveform re-simulates the arcs with it
WAVEFORM_CORNER = ("tt", 27)
# the single-point check of a fitted capacitance: the driver into it, simulated, against the grid's
# interpolated delay and slew
CHECK_TOLERANCE = 0.03
CHECK_TOLERANCE_NS = 0.002

# the input rises at START_NS and falls HOLD_NS later. The slowest output ends its edge (the 50% point and
# half its transition) 1.97 ns after its ramp starts at ss -40 C, and one that has not settled by the
# end of HOLD_NS fails on the rail check
START_NS = 1.0
HOLD_NS = 3.0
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
    gates: tuple = ()

    @property
    def primaries(self):
        return tuple(name for name in self.inputs if not name.endswith("_N") or name[:-2] not in self.inputs)

    def complement(self, name):
        return f"{name}_N" if f"{name}_N" in self.inputs else None

    def sourced(self, pin):
        """Whether a pin and its complement are driven from ideal sources, as inputs that reach only gates."""
        pair = [pin] + ([self.complement(pin)] if self.complement(pin) else [])
        kinds = {name in self.gates for name in pair}
        if len(kinds) > 1:
            raise CharError(f"{self.name}: of the pair {' and '.join(pair)}, one reaches only gates and the "
                            "other a source or drain, so they cannot be driven alike")
        return kinds.pop()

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
    return Cell(name, topology.name, tuple(topology.inputs), tuple(topology.outputs), expressions,
                topology.gate_inputs)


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

    @property
    def early(self):
        return self.process in EARLY_PROCESSES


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


def library_corner(of, spec_path=None):
    """The corner whose driver waveform the library records, at the supply of spec.toml."""
    process, temp = WAVEFORM_CORNER
    if (of.process, of.temp) == WAVEFORM_CORNER:
        return of
    return corner(process, temp, spec_path=spec_path)


def temperatures(spec_path=None):
    return list(spec(spec_path)["temperature"]["celsius"])


# the library's drive

def stage_widths(name, root=ROOT):
    """(nMOS, pMOS) width of the output stage of a cell, from its size table; None for a cell without one."""
    try:
        sizes = load_sizes(Path(root) / "sizes" / f"{name}.toml", size_keys())
    except TableError as error:
        raise CharError(f"{name}: {error}") from None
    keys = OUTPUT_STAGES.get(sizes["topology"])
    if keys is None:
        return None
    devices = sizes["devices"]
    return tuple(devices[key]["width"] * devices[key]["fingers"] for key in keys)


def driver(names, early, root=ROOT):
    """The driver cell of a corner: the weakest output stage of the library, or the strongest at an early corner.
    Each drive must have a driver cell of exactly its widths."""
    drives = {}
    for name in names:
        widths = stage_widths(name, root)
        if widths is not None:
            drives.setdefault(widths, []).append(name)
    if not drives:
        raise CharError(f"none of {', '.join(names)} has an output stage")
    cells = {}
    for name, keys in DRIVERS.items():
        sizes = load_sizes(Path(root) / "sizes" / f"{name}.toml", size_keys())
        cells[tuple(sizes["devices"][key]["width"] * sizes["devices"][key]["fingers"] for key in keys)] = name
    chosen = (max if early else min)(drives, key=lambda widths: (widths[0] + widths[1], widths))
    if chosen not in cells:
        raise CharError(f"no driver cell has the output stage {chosen[0]:g}/{chosen[1]:g} um of "
                        f"{', '.join(drives[chosen])}; add one to DRIVERS")
    return cells[chosen]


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


def source_shape(shape, where):
    """The driver waveform as [(time, share)], checked to rise from share 0 to share 1."""
    if not shape:
        raise CharError(f"{where}: no driver waveform for the ideal sources of its gate inputs")
    try:
        times, shares = zip(*((float(time), float(share)) for time, share in shape))
    except (TypeError, ValueError):
        raise CharError(f"{where}: the driver waveform {shape!r} is not a list of [time, share]") from None
    rising = all(second > first for values in (times, shares) for first, second in zip(values, values[1:]))
    if not rising or (shares[0], shares[-1]) != (0, 1):
        raise CharError(f"{where}: the driver waveform {shape!r} does not rise steadily from share 0 to share 1")
    return list(zip(times, shares))


def ideal(name, node, shape, slew_ns, rising, vdd):
    """An ideal source of node whose edges follow shape at a 20% to 80% slew of slew_ns: it leaves its first
    level at START_NS and comes back HOLD_NS later, as pwl does."""
    times, shares = zip(*shape)
    scale = slew_ns / (interpolate(shares, times, SLEW_HIGH) - interpolate(shares, times, SLEW_LOW))
    length = (times[-1] - times[0]) * scale
    if length >= HOLD_NS:
        raise CharError(f"{name}: an edge of {length:.3f} ns at a {slew_ns * 1000:g} ps slew does not end within "
                        f"the {HOLD_NS:g} ns that each level is held")
    points = [(0.0, 0.0)]
    for begin, away in ((START_NS, True), (START_NS + HOLD_NS, False)):
        points += [(begin + (time - times[0]) * scale, share if away else 1 - share) for time, share in shape]
    text = " ".join(f"{time:.5f}n {(share if rising else 1 - share) * vdd:.6g}" for time, share in points)
    return f"{name} {node} 0 pwl({text})\n"


@dataclass(frozen=True)
class Drive:
    """The driver cell and its ports, which every deck of a corner places in front of its inputs."""
    cell: str
    ports: tuple
    netlist: Path

    def stage(self, name, source, ramp_ns, rising, pin):
        # the pin rises when the driver's input falls; the driver has a supply of its own and a
        # zero-volt source in series with its output that measures the charge into the pin
        nets = {"A": f"{name}_a", "Y": f"{name}_y", "VDD": "vdrive", "VSS": "vss"}
        missing = [port for port in self.ports if port not in nets]
        if missing:
            raise CharError(f"{self.cell}: ports {missing} are not those of an inverter")
        return (pwl(source, f"{name}_a", 1 if rising else 0, 0 if rising else 1, ramp_ns)
                + f"x{name} {' '.join(nets[port] for port in self.ports)} {self.cell}\n"
                + f"vq{name} {name}_y {pin} 0\n")


def drive_of(name, extracted):
    path = Path(extracted) / f"{name}.spice"
    if not path.is_file():
        raise CharError(f"{name}: {path}: no extracted netlist of the driver; run {EXTRACT_COMMAND} first")
    return Drive(name, tuple(subcircuit_ports(path, name)), path)


def deck_head(title, corner, netlists):
    return ([f"{title}, {corner.name}, written by python -m attune.char\n",
             kit_header(corner.process, corner.temp, corner.vdd)]
            + [f".include {path.name}\n" for path in dict.fromkeys(netlists)]
            + ["vss vss 0 0\n", "vhigh high 0 {vdd}\n", "vdrive vdrive 0 {vdd}\n"])


def arc_deck(cell, arc, corner, ports, drive, netlist, shape=None):
    """Every point of an arc's tables: a gate input and its complement on ideal sources of the driver
    waveform (shape), any other input behind the driver."""
    side = cell.rails(dict(arc.side))
    sourced = cell.sourced(arc.pin)
    if sourced:
        shape = source_shape(shape, f"{cell.name} arc {arc.label}")
        lines = deck_head(f"{cell.name} arc {arc.label} from ideal sources", corner, (netlist,))
    else:
        lines = deck_head(f"{cell.name} arc {arc.label} behind {drive.cell}", corner, (netlist, drive.netlist))
    vectors = []
    complement = cell.complement(arc.pin)

    def feed(name, node, index, rising):
        if sourced:
            return ideal(f"v{node}", node, shape, SLEWS_NS[index], rising, corner.vdd), f"i(v{node})"
        return drive.stage(name, f"v{node}", ramp(RAMPS_NS[index]), rising, node), f"i(vq{name})"

    for i in range(len(RAMPS_NS)):
        for j, load in enumerate(LOADS_PF):
            tag = point(i, j)
            nets = {"VDD": f"vdd{tag}", "VSS": "vss"}
            lines.append(f"vdd{tag} vdd{tag} 0 {{vdd}}\n")
            source, current = feed(f"d{tag}", f"in{tag}", i, True)
            lines.append(source)
            nets[arc.pin] = f"in{tag}"
            vectors += [f"v(in{tag})", f"i(vdd{tag})", current]
            if complement:
                source, current = feed(f"dn{tag}", f"inn{tag}", i, False)
                lines.append(source)
                nets[complement] = f"inn{tag}"
                vectors += [f"v(inn{tag})", current]
            for name, level in side.items():
                nets[name] = "high" if level else "vss"
            for output in cell.outputs:
                nets[output] = f"{output.lower()}{tag}"
                lines.append(f"c{output.lower()}{tag} {output.lower()}{tag} 0 {load}p\n")
                vectors.append(f"v({output.lower()}{tag})")
            lines.append(instance(f"x{tag}", ports, nets, cell))
    lines.append(control(stop_ns(), vectors))
    return "".join(lines)


def grid_deck(corner, drive):
    """The driver into each capacitor of GRID_PF at each ramp."""
    lines = deck_head(f"{drive.cell} into capacitors", corner, (drive.netlist,))
    vectors = []
    for tag, slew, capacitance in [(f"g{i}_{k}", slew, capacitance) for i, slew in enumerate(RAMPS_NS)
                                   for k, capacitance in enumerate(GRID_PF)]:
        lines.append(drive.stage(f"d{tag}", f"vin{tag}", ramp(slew), True, f"p{tag}"))
        lines.append(f"cl{tag} p{tag} 0 {capacitance:.6g}p\n")
        vectors.append(f"v(p{tag})")
    lines.append(control(stop_ns(), vectors))
    return "".join(lines)


def check_deck(cell, arc, corner, ports, drive, netlist, loads):
    """The driver into the real pin of one arc at CHECK_RAMP, and into the pin's fitted capacitances."""
    side = cell.rails(dict(arc.side))
    lines = deck_head(f"{cell.name} pin {arc.pin} against its capacitance", corner, (netlist, drive.netlist))
    nets = {"VDD": "vddc", "VSS": "vss", arc.pin: "pin"}
    lines.append("vddc vddc 0 {vdd}\n")
    lines.append(drive.stage("dpin", "vinpin", ramp(RAMPS_NS[CHECK_RAMP]), True, "pin"))
    complement = cell.complement(arc.pin)
    if complement:
        lines.append(drive.stage("dpinn", "vinpinn", ramp(RAMPS_NS[CHECK_RAMP]), False, "pinn"))
        nets[complement] = "pinn"
    for name, level in side.items():
        nets[name] = "high" if level else "vss"
    for output in cell.outputs:
        nets[output] = f"c_{output.lower()}"
        lines.append(f"c{output.lower()} c_{output.lower()} 0 {LOADS_PF[-1]}p\n")
    lines.append(instance("xpin", ports, nets, cell))
    vectors = ["v(pin)"]
    for tag, capacitance in loads.items():
        lines.append(drive.stage(f"d{tag}", f"vin{tag}", ramp(RAMPS_NS[CHECK_RAMP]), True, f"p{tag}"))
        lines.append(f"cl{tag} p{tag} 0 {capacitance:.6g}p\n")
        vectors.append(f"v(p{tag})")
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
    netlists: tuple
    inputs: str

    @property
    def label(self):
        what = {"arc": f"arc {self.arc.label}" if self.arc else "", "leakage": "leakage", "grid": "driver grid",
                "check": f"pin {self.arc.pin if self.arc else ''} check"}[self.kind]
        return f"{self.cell.name if self.cell else self.netlists[0].stem} {self.corner.name} {what}"


def digest(deck, netlists, init_text):
    found = hashlib.sha256((deck + "\0" + init_text).encode())
    for path in netlists:
        found.update(Path(path).read_bytes())
    return found.hexdigest()


def grid_run(corner, drive, runs=RUNS, init=None):
    init_text = Path(init).read_text() if init else ""
    deck = grid_deck(corner, drive)
    return Run(None, corner, "grid", None, Path(runs) / corner.name / "grid", deck, (drive.netlist,),
               digest(deck, (drive.netlist,), init_text))


def plan(cells, corner, extracted=EXTRACTED, runs=RUNS, init=None, drive=None, shape=None):
    """The arc and leakage runs of every cell; shape is the driver waveform of the corner, which the ideal
    sources of gate inputs follow."""
    planned = []
    init_text = Path(init).read_text() if init else ""
    drive = drive or drive_of(driver([cell.name for cell in cells], corner.early), extracted)
    for cell in cells:
        if not cell.outputs:
            continue
        netlist = netlist_of(cell, corner.name, extracted)
        ports = subcircuit_ports(netlist, cell.name)
        jobs = [("arc", arc, arc_deck(cell, arc, corner, ports, drive, netlist, shape),
                 (netlist,) if cell.sourced(arc.pin) else (netlist, drive.netlist)) for arc in arcs(cell)]
        jobs.append(("leakage", None, leakage_deck(cell, corner, ports), (netlist,)))
        for kind, arc, deck, files in jobs:
            folder = Path(runs) / corner.name / cell.name / (arc.label if arc else "leakage")
            planned.append(Run(cell, corner, kind, arc, folder, deck, tuple(dict.fromkeys(files)),
                               digest(deck, dict.fromkeys(files), init_text)))
    return planned


def check_run(cell, arc, corner, drive, extracted, runs, init_text, loads):
    netlist = netlist_of(cell, corner.name, extracted)
    deck = check_deck(cell, arc, corner, subcircuit_ports(netlist, cell.name), drive, netlist, loads)
    files = tuple(dict.fromkeys((netlist, drive.netlist)))
    return Run(cell, corner, "check", arc, Path(runs) / corner.name / cell.name / f"check_{arc.label}", deck, files,
               digest(deck, files, init_text))


def kit_init():
    return launch.kit_init(CharError)


def simulate(run, ngspice, init):
    stale = ("char.txt", f"{TRUTH_OF.get(run.cell.name) if run.cell else ''}.txt")
    folder = launch.prepare(run.folder, run.deck, run.netlists, init, stale)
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
    folder = Path(runs) / corner.name / cell.name / "truth_max_load"
    return TruthRun(cell, corner, folder, deck, netlists, digest(deck, netlists, init_text))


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


EDGES = (("rise", START_NS, START_NS + HOLD_NS), ("fall", START_NS + HOLD_NS, START_NS + 2 * HOLD_NS))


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
    if run.kind == "grid":
        grid = [[{} for _ in GRID_PF] for _ in RAMPS_NS]
        for i, slew in enumerate(RAMPS_NS):
            for k, _ in enumerate(GRID_PF):
                for edge, begin, end in EDGES:
                    grid[i][k][edge] = driven(table, run, f"v(pg{i}_{k})", edge == "rise", begin, end, begin + ramp(slew) / 2, vdd)
        shape = waveform(table, f"v(pg{CHECK_RAMP}_{nearest(WAVEFORM_PF)})", vdd)
        return {"grid": grid, "waveform": shape}
    if run.kind == "check":
        found = {"pin": {}}
        middle = {edge: begin + ramp(RAMPS_NS[CHECK_RAMP]) / 2 for edge, begin, _ in EDGES}
        for edge, begin, end in EDGES:
            found["pin"][edge] = driven(table, run, "v(pin)", edge == "rise", begin, end, middle[edge], vdd)
        for edge, begin, end in EDGES:
            found[edge] = driven(table, run, f"v(p{edge})", edge == "rise", begin, end, middle[edge], vdd)
        return found

    complement = run.cell.complement(run.arc.pin)
    sourced = run.cell.sourced(run.arc.pin)
    points = {}
    for i, slew in enumerate(RAMPS_NS):
        for j, load in enumerate(LOADS_PF):
            tag = point(i, j)
            entry = {}
            for edge, begin, end in EDGES:
                if sourced:
                    pins = {run.arc.pin: sourced_edge(table, run, f"in{tag}", edge == "rise", begin, end, vdd)}
                    if complement:
                        pins[complement] = sourced_edge(table, run, f"inn{tag}", edge != "rise", begin, end, vdd)
                    middle = pins[run.arc.pin]["t50_ns"]
                else:
                    middle = begin + ramp(slew) * DELAY_SHARE
                    pins = {run.arc.pin: pin_edge(table, run, tag, "in", "d", edge == "rise", begin, end, middle, vdd)}
                    if complement:
                        pins[complement] = pin_edge(table, run, tag, "inn", "dn", edge != "rise", begin, end, middle,
                                                    vdd)
                outputs = {}
                charged = 0.0
                for output, sense in run.arc.senses:
                    rising = (edge == "rise") == (sense == "positive_unate")
                    outputs[output] = transition(table, run, f"v({output.lower()}{tag})", rising, begin, end, middle, vdd)
                    charged += load * 1e-12 * vdd * vdd if rising else 0.0
                supply = charge(table, f"i(vdd{tag})", begin, end) * vdd
                leak = charge(table, f"i(vdd{tag})", end - 0.5, end) / 0.5 * (end - begin) * vdd
                entry[edge] = {"pins": pins, "outputs": outputs, "energy_j": supply - leak - charged}
            points[tag] = entry
    return {"points": points}


def nearest(capacitance_pf):
    return min(range(len(GRID_PF)), key=lambda k: abs(GRID_PF[k] - capacitance_pf))


def pin_edge(table, run, tag, node, driver_name, rising, begin, end, middle, vdd):
    """A driven pin: 50% time, the driver's delay to it from its input ramp, its slew and the charge into it."""
    found = driven(table, run, f"v({node}{tag})", rising, begin, end, middle, vdd)
    found["charge_c"] = -charge(table, f"i(vq{driver_name}{tag})", begin, end)
    return found


def sourced_edge(table, run, node, rising, begin, end, vdd):
    """A pin on an ideal source: its 50% time, its slew and the charge that the source puts into it."""
    found = transition(table, run, f"v({node})", rising, begin, end, begin, vdd)
    return {"t50_ns": found["t50_ns"], "slew_ns": found["slew_ns"], "charge_c": charge(table, f"i(v{node})", begin, end)}


def driven(table, run, name, rising, begin, end, middle, vdd):
    measured = transition(table, run, name, rising, begin, end, middle, vdd)
    return {"t50_ns": measured["t50_ns"], "delay_ns": measured["delay_ns"], "slew_ns": measured["slew_ns"]}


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
    return {"delay_ns": times[DELAY_SHARE] - middle, "slew_ns": slew, "rising": rising, "t50_ns": times[DELAY_SHARE]}


def waveform(table, name, vdd):
    """The rising edge of a node as (time, share of VDD), time in units of its 20% to 80% slew from the first share."""
    begin, end = EDGES[0][1], EDGES[0][2]
    times = []
    for share in WAVEFORM_SHARES:
        found = table.crossing(name, share * vdd, True, begin, end)
        if found is None:
            raise CharError(f"{name} never crosses {share:.0%} of VDD on its rising edge")
        times.append(found * 1e9)
    slew = times[WAVEFORM_SHARES.index(SLEW_HIGH)] - times[WAVEFORM_SHARES.index(SLEW_LOW)]
    if not slew > 0 or any(second <= first for first, second in zip(times, times[1:])):
        raise CharError(f"{name}: the rising edge does not rise steadily")
    return [[(time - times[0]) / slew, share] for time, share in zip(times, WAVEFORM_SHARES)]


# pin capacitance

def interpolate(xs, ys, x):
    """Piecewise linear in x over increasing xs; None outside them."""
    if x < xs[0] or x > xs[-1]:
        return None
    index = max(1, bisect.bisect_left(xs, x))
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def grid_figure(grid, i, edge, key, capacitance_pf):
    return interpolate(GRID_PF, [grid[i][k][edge][key] for k in range(len(GRID_PF))], capacitance_pf)


def fit(grid, edge, delays):
    """The capacitance (pF) into which the driver gives delays ({ramp index: ns}) with the least squared
    relative error, and that error's root mean square."""
    if not delays:
        raise CharError("no driver delay to fit a capacitance to")
    best = None
    steps = int(round((GRID_PF[-1] - GRID_PF[0]) / FIT_STEP_PF))
    for step in range(steps + 1):
        capacitance = GRID_PF[0] + step * FIT_STEP_PF
        error = sum(((grid_figure(grid, i, edge, "delay_ns", capacitance) - delay) / delay) ** 2
                    for i, delay in delays.items())
        if best is None or error < best[1]:
            best = (capacitance, error)
    capacitance, error = best
    if capacitance <= GRID_PF[0] + FIT_STEP_PF / 2 or capacitance >= GRID_PF[-1] - FIT_STEP_PF / 2:
        raise CharError(f"the fitted {edge} capacitance {capacitance * 1000:g} fF lies at the end of the driver's "
                        f"capacitor grid ({GRID_PF[0] * 1000:g} to {GRID_PF[-1] * 1000:g} fF)")
    return capacitance, math.sqrt(error / len(delays))


def pin_loads(cell, corner, measured, grid):
    """Per (pin, edge) of every input: its capacitance, taken over the side states as the largest at a late
    corner and the least at an early one, with each side's figures. A gate input's capacitance is the charge
    that its ideal source puts in over VDD, and a pass input's is fitted to the driver's delays."""
    fits = {}
    for run, figures in measured:
        if run.kind != "arc":
            continue
        sourced = cell.sourced(run.arc.pin)
        for edge in ("rise", "fall"):
            for pin in figures["points"][point(0, 0)][edge]["pins"]:
                pin_rising = (edge == "rise") == (pin == run.arc.pin)
                pin_edge_name = "rise" if pin_rising else "fall"
                found = [[figures["points"][point(i, j)][edge]["pins"][pin] for j in range(len(LOADS_PF))]
                         for i in range(len(RAMPS_NS))]
                try:
                    entry = gate_load(found, corner.vdd) if sourced else pass_load(found, grid, pin_edge_name, corner.vdd)
                except CharError as failure:
                    raise CharError(f"{run.label}: pin {pin}: {failure}") from None
                fits.setdefault((pin, pin_edge_name), []).append({"side": dict(run.arc.side)} | entry)
    chosen = {}
    for key, entries in fits.items():
        pick = (min if corner.early else max)(entries, key=lambda entry: entry["capacitance_pf"])
        chosen[key] = {"capacitance_pf": pick["capacitance_pf"], "side": pick["side"], "sides": entries,
                       "source": "ideal" if cell.sourced(key[0]) else "driver"}
    return chosen


def gate_load(found, vdd):
    """A gate input on its ideal source: the mean charge over VDD of every point, and how far the points spread."""
    values = [abs(entry["charge_c"]) / vdd for row in found for entry in row]
    if not min(values) > 0:
        raise CharError("a gate input draws no charge from its source")
    return {"capacitance_pf": sum(values) / len(values) * 1e12, "charge_pf": sum(values) / len(values) * 1e12,
            "charge_spread": max(values) / min(values) - 1}


def pass_load(found, grid, edge, vdd):
    """A pass input behind the driver: the capacitance fitted to its delays over the ramps."""
    delays, slews, charges, spread = {}, {}, [], 0.0
    for i, row in enumerate(found):
        # a CMOS input's own edge moves with the output load through its gate to drain
        # capacitance (14% at the inverter's A at tt), so the fit takes the mean over the loads
        values = [entry["slew_ns"] for entry in row]
        spread = max(spread, max(values) / min(values) - 1)
        delays[i] = sum(entry["delay_ns"] for entry in row) / len(row)
        slews[i] = sum(values) / len(values)
        charges.append(abs(row[-1]["charge_c"]) / vdd)
    capacitance, error = fit(grid, edge, delays)
    return {"capacitance_pf": capacitance, "delay_rms": error, "delays_ns": delays, "slews_ns": slews,
            "charge_pf": max(charges) * 1e12, "slew_spread": spread}


def index_slews(grid, edge, capacitance_pf):
    """The driver's slew into the pin's capacitance at every ramp: the index of the pin's tables."""
    return tuple(grid_figure(grid, i, edge, "slew_ns", capacitance_pf) for i in range(len(RAMPS_NS)))


def spread(index, tables):
    """An index of len(index) points that rise by at least MIN_STEP each, with tables resampled onto it.

    Into a heavy pin the driver's slew hardly moves over the fast ramps (CI at ss 125 C: 187.8, 187.8 and
    188.0 ps), so points closer than MIN_STEP are merged into their mean, and the tables are interpolated
    onto points spaced evenly in proportion from the first to the last merged point. An index that already
    rises by MIN_STEP everywhere is kept as it is."""
    if all(second >= first * (1 + MIN_STEP) for first, second in zip(index, index[1:])):
        return tuple(index), tables
    clusters = [[0]]
    for i in range(1, len(index)):
        if index[i] < index[clusters[-1][0]] * (1 + MIN_STEP):
            clusters[-1].append(i)
        else:
            clusters.append([i])
    xs = [sum(index[i] for i in cluster) / len(cluster) for cluster in clusters]
    if len(xs) < 2:
        raise CharError(f"the index {', '.join(f'{value * 1000:.1f}' for value in index)} ps does not spread "
                        f"over {MIN_STEP:.0%} from end to end")
    ratio = (xs[-1] / xs[0]) ** (1 / (len(index) - 1))
    new = tuple(xs[0] * ratio ** k for k in range(len(index)))
    resampled = []
    for table in tables:
        columns = range(len(table[0]))
        merged = [[sum(table[i][j] for i in cluster) / len(cluster) for j in columns] for cluster in clusters]
        resampled.append([[interpolate(xs, [row[j] for row in merged], min(max(x, xs[0]), xs[-1])) for j in columns]
                          for x in new])
    return new, resampled


# tables of a cell

def characterise(cells, corner, jobs, extracted=EXTRACTED, runs_dir=RUNS, ngspice="ngspice", echo=print):
    init = kit_init()
    drive = drive_of(driver([cell.name for cell in cells], corner.early), extracted)

    # the driver grids first, since the ideal sources of gate inputs follow the typical corner's waveform
    grid_of = grid_run(corner, drive, runs_dir, init)
    typical = library_corner(corner)
    typical_of = grid_of if typical == corner else grid_run(
        typical, drive_of(driver([cell.name for cell in cells], typical.early), extracted), runs_dir, init)
    grids = run_all(list(dict.fromkeys((grid_of, typical_of))), min(jobs, 2), ngspice, echo)
    grid_figures = grids[grid_of]["figures"]
    recorded = grids[typical_of]["figures"]["waveform"]
    try:
        shape = liberty.full_swing(recorded)
    except liberty.LibertyError as error:
        raise CharError(f"{typical_of.label}: {error}") from None
    runs = plan(cells, corner, extracted, runs_dir, init, drive, shape)
    truths = [truth_run(cell, corner, extracted, runs_dir, init.read_text()) for cell in cells if cell.name in TRUTH_OF]
    echo(f"{corner.name}: {len(runs) + len(truths)} ngspice runs of {len(cells)} cells on {jobs} cores, gate inputs "
         f"from ideal sources and pass inputs behind {drive.cell}")
    results = run_all(truths + runs, jobs, ngspice, echo)
    for run in truths:
        mismatches = results[run]["figures"]["mismatches"]
        if mismatches:
            raise CharError(f"{run.label}: {mismatches} states differ from the switch-level model, so "
                            f"max_capacitance cannot be {LOADS_PF[-1] * 1000:g} fF; see {run.folder}")
        echo(f"{run.label}: no state differs")
    grid = grid_figures["grid"]
    tables = [collect(cell, corner, [(run, results[run]["figures"]) for run in runs if run.cell == cell], grid)
              for cell in cells]
    for each in tables:
        each.driver = drive.cell
        each.waveform = recorded
    check = check_capacitance(tables, corner, drive, extracted, runs_dir, init, jobs, ngspice, echo)
    for each in tables:
        each.check = check
    return tables


def check_target(tables):
    """The arc whose pin the single-point check drives: the adder's CI with A = 1 and B = 0, else the
    first arc of the first cell with inputs."""
    for each in tables:
        if each.cell.name == "attune_srpl_fa_x1":
            for arc in arcs(each.cell):
                if arc.pin == "CI" and dict(arc.side) == {"A": 1, "B": 0}:
                    return each, arc
    for each in tables:
        found = arcs(each.cell)
        if found:
            return each, found[0]
    return None, None


def check_capacitance(tables, corner, drive, extracted, runs_dir, init, jobs, ngspice, echo):
    """The driver into the real pin against the driver into its fitted capacitance, at one ramp."""
    owner, arc = check_target(tables)
    if owner is None:
        return None
    loads = {edge: owner.capacitance[(arc.pin, edge)] * 1e12 for edge in ("rise", "fall")}
    run = check_run(owner.cell, arc, corner, drive, extracted, runs_dir, init.read_text(), loads)
    found = run_all([run], 1, ngspice, echo)[run]["figures"]
    grid = owner.grid
    result = {"cell": owner.cell.name, "pin": arc.pin, "side": dict(arc.side), "ramp_ns": RAMPS_NS[CHECK_RAMP]}
    for edge in ("rise", "fall"):
        capacitance = loads[edge]
        simulated = found[edge]
        predicted = {key: grid_figure(grid, CHECK_RAMP, edge, key, capacitance) for key in ("delay_ns", "slew_ns")}
        compare(f"{run.label}: the driver into {capacitance * 1000:.2f} fF", edge, simulated, predicted)
        result[edge] = {"capacitance_pf": capacitance, "pin": found["pin"][edge], "capacitor": simulated,
                        "predicted": predicted}
        echo(f"{run.label}: {edge} into the pin {found['pin'][edge]['delay_ns'] * 1000:.1f} ps and "
             f"{found['pin'][edge]['slew_ns'] * 1000:.1f} ps, into {capacitance * 1000:.2f} fF "
             f"{simulated['delay_ns'] * 1000:.1f} ps and {simulated['slew_ns'] * 1000:.1f} ps")
    return result


def compare(where, edge, simulated, predicted):
    """The driver into a capacitance, simulated, against the capacitor grid's interpolation."""
    for key in ("delay_ns", "slew_ns"):
        gap = abs(simulated[key] - predicted[key])
        if gap > max(CHECK_TOLERANCE * abs(predicted[key]), CHECK_TOLERANCE_NS):
            raise CharError(f"{where} gives a {edge} {key[:-3]} of {simulated[key] * 1000:.1f} ps, where the "
                            f"capacitor grid gives {predicted[key] * 1000:.1f} ps")


def collect(cell, corner, measured, grid):
    """Liberty groups of a cell: one per related pin, output, sense and side state, every input's complement
    included. A gate input's tables are indexed by the slew of its ideal source, and a pass input's by the
    slew that the driver gives into its fitted capacitance."""
    loads = pin_loads(cell, corner, measured, grid) if cell.outputs else {}
    capacitance = {key: entry["capacitance_pf"] * 1e-12 for key, entry in loads.items()}
    groups = {}
    leakage = []
    for run, figures in measured:
        if run.kind == "leakage":
            leakage = list(zip(list(cell.states()), figures["leakage_w"]))
            continue
        if run.kind != "arc":
            continue
        arc = run.arc
        related_pins = [arc.pin] + ([cell.complement(arc.pin)] if cell.complement(arc.pin) else [])
        for related in related_pins:
            primary = related == arc.pin
            for output, sense in arc.senses:
                if not primary:
                    sense = "negative_unate" if sense == "positive_unate" else "positive_unate"
                key = (related, output, sense, arc.side)
                group = groups.setdefault(key, {"side": dict(arc.side), "primary": primary, "index": {},
                                                "tables": {}})
                for tag, entry in figures["points"].items():
                    i, j = int(tag[0]), int(tag[1])
                    for edge, values in entry.items():
                        measured_output = values["outputs"][output]
                        kind = "rise" if measured_output["rising"] else "fall"
                        pin = values["pins"][related]
                        pin_rising = (edge == "rise") == primary
                        pin_edge_name = "rise" if pin_rising else "fall"
                        if cell.sourced(related):
                            group["index"][kind] = SLEWS_NS
                        else:
                            group["index"][kind] = index_slews(grid, pin_edge_name,
                                                               capacitance[(related, pin_edge_name)] * 1e12)
                        share = values["energy_j"] / len(arc.senses)
                        entries = [(f"cell_{kind}", measured_output["t50_ns"] - pin["t50_ns"]),
                                   (f"{kind}_transition", measured_output["slew_ns"])]
                        if primary:
                            entries.append((f"{kind}_power", share * 1e12))
                        for name, value in entries:
                            table = group["tables"].setdefault(name, [[None] * len(LOADS_PF) for _ in RAMPS_NS])
                            table[i][j] = value
    for group in groups.values():
        for kind in ("rise", "fall"):
            names = [name for name in group["tables"] if kind in name]
            index, rows = spread(group["index"][kind], [group["tables"][name] for name in names])
            group["index"][kind] = index
            group["tables"].update(zip(names, rows))
    tables = liberty.CellTables(cell, groups, capacitance, leakage)
    tables.loads = loads
    tables.grid = grid
    return tables


def pin_report(corner, tables):
    """What the pin capacitances were fitted from, and the single-point check, as plain data."""
    pins = []
    for each in tables:
        for (pin, edge), entry in sorted(each.loads.items()):
            pins.append({"cell": each.cell.name, "pin": pin, "edge": edge, "source": entry["source"],
                         "capacitance_pf": entry["capacitance_pf"], "side": entry["side"], "sides": [
                             {key: list(value.values()) if key in ("delays_ns", "slews_ns") else value
                              for key, value in side.items()} for side in entry["sides"]]})
    first = next((each for each in tables if each.grid), None)
    return {"corner": corner.name, "driver": first.driver if first else None, "ramps_ns": list(RAMPS_NS),
            "slews_ns": list(SLEWS_NS),
            "waveform": liberty.full_swing(first.waveform) if first and first.waveform else None,
            "check": first.check if first else None, "pins": pins}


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
            write_atomic(path.with_suffix(".pins.json"), json.dumps(pin_report(each, tables), indent=1) + "\n")
            written.append(path)
            print(f"{path}: {len(tables)} cells in {time.monotonic() - started:.0f} s")
        if len(written) > 1:
            which = "fast" if args.corner == "ff" else "slow"
            chosen = Path(choose(written, which))
            write_atomic(args.out / chosen.name, chosen.read_text())
            pins = chosen.with_suffix(".pins.json")
            write_atomic(args.out / pins.name, pins.read_text())
            print(f"{args.out / chosen.name}: the {which} one of {len(written)} temperatures by the largest arc delay")
    except (CharError, liberty.LibertyError, ReadError) as error:
        print(f"attune char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
