import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from functools import partial
from itertools import product
from pathlib import Path

from attune import launch
from attune.bench import ROOT, BenchError, kit_header, read_table
from attune.char import CharError, Corner, corner as make_corner, load_cell, parse_function, subcircuit_ports

BLOCK = ROOT / "build" / "block"
DESIGN = "csa4"
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "pathbench"
EXTRACT_COMMAND = "signoff extract signoff/attune.toml"

# the conditions of the OpenSTA runs of block timing
INPUT_SLEW_NS = 0.1
OUTPUT_LOAD_PF = 0.005
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
DELAY_SHARE = 0.5

# the start port rises at START_NS and falls HOLD_NS later; the slowest path of the slow corners
# takes about 1.2 ns, so each edge has over twice that to settle
START_NS = 1.0
HOLD_NS = 3.0
PRINT_STEP_PS = 2
MAX_STEP_PS = 4
RAIL_SHARE = 0.1

# the vector search walks every level of the path's input cone, so the cone is bounded by count
MAX_CONE_INPUTS = 16
MAX_VECTORS = 4
PWL_PER_LINE = 8

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6,
         "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}
EDGES = {"^": "rise", "v": "fall", "rise": "rise", "fall": "fall", "r": "rise", "f": "fall"}


class PathBenchError(Exception):
    pass


def flip(edge):
    return "fall" if edge == "rise" else "rise"


# parasitics

@dataclass
class Net:
    name: str
    total: float
    connections: list = field(default_factory=list)
    grounded: list = field(default_factory=list)
    coupled: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    def pins(self):
        return [node for node in self.connections if node[0] == "pin"]


@dataclass
class Parasitics:
    path: Path
    design: str
    ports: dict
    nets: dict


def read_spef(path):
    """The D_NETs of a SPEF file; a node is ("net", net), ("node", net, index) or ("pin", instance, pin)."""
    path = Path(path)
    if not path.is_file():
        raise PathBenchError(f"{path}: no SPEF file; run make block first")
    lines = path.read_text(errors="replace").splitlines()

    def fail(number, text):
        raise PathBenchError(f"{path}:{number}: {text}")

    header = {}
    names = {}
    ports = {}
    raw = []
    section = "header"
    current = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        fields = text.split()
        keyword = fields[0] if fields[0].startswith("*") and not fields[0][1:2].isdigit() else None
        if keyword in ("*NAME_MAP", "*PORTS"):
            section = keyword
            continue
        if keyword == "*D_NET":
            if current is not None or len(fields) != 3:
                fail(number, f"unexpected *D_NET: {text}")
            current = {"token": fields[1], "total": number_of(fields[2], number, fail), "line": number,
                       "connections": [], "caps": [], "resistors": []}
            section = "*D_NET"
            continue
        if keyword in ("*CONN", "*CAP", "*RES") and current is not None:
            section = keyword
            continue
        if keyword == "*END" and current is not None:
            raw.append(current)
            current = None
            section = "between"
            continue
        if section == "header" and keyword:
            header[keyword] = " ".join(fields[1:]).strip('"')
        elif section == "*NAME_MAP" and len(fields) == 2 and re.fullmatch(r"\*\d+", fields[0]):
            names[fields[0][1:]] = unescape(fields[1])
        elif section == "*PORTS" and len(fields) >= 2 and fields[1] in ("I", "O", "B"):
            ports[unescape(fields[0])] = fields[1]
        elif section == "*CONN" and fields[0] in ("*P", "*I") and len(fields) >= 3 and fields[2] in ("I", "O", "B"):
            current["connections"].append((fields[1], number))
        elif section == "*CAP" and len(fields) in (3, 4) and fields[0].isdigit():
            current["caps"].append((fields[1:-1], number_of(fields[-1], number, fail), number))
        elif section == "*RES" and len(fields) == 4 and fields[0].isdigit():
            current["resistors"].append((fields[1:3], number_of(fields[3], number, fail), number))
        else:
            fail(number, f"unexpected line in {section.lstrip('*').lower()} section: {text}")
    if current is not None:
        fail(current["line"], "*D_NET without *END")
    if not raw:
        raise PathBenchError(f"{path}: no *D_NET")

    delimiter = header.get("*DELIMITER", ":")
    capacitance = unit(header.get("*C_UNIT", "1 PF"), path)
    resistance = unit(header.get("*R_UNIT", "1 OHM"), path)

    def name_of(token, number):
        token = unescape(token)
        if token.startswith("*"):
            if token[1:] not in names:
                fail(number, f"{token} is not in the name map")
            return names[token[1:]]
        return token

    net_names = [name_of(entry["token"], entry["line"]) for entry in raw]

    def node_of(token, number):
        head, separator, tail = token.rpartition(delimiter)
        if not separator:
            return ("net", name_of(token, number))
        base = name_of(head, number)
        return ("node", base, tail) if base in net_names else ("pin", base, tail)

    nets = {}
    for name, entry in zip(net_names, raw):
        if name in nets:
            fail(entry["line"], f"net {name} has a second *D_NET")
        net = Net(name, entry["total"] * capacitance)
        for token, number in entry["connections"]:
            net.connections.append(node_of(token, number))
        for tokens, value, number in entry["caps"]:
            nodes = [node_of(token, number) for token in tokens]
            if len(nodes) == 1:
                net.grounded.append((nodes[0], value * capacitance))
            else:
                net.coupled.append((nodes[0], nodes[1], value * capacitance))
        for tokens, value, number in entry["resistors"]:
            net.resistors.append((node_of(tokens[0], number), node_of(tokens[1], number), value * resistance))
        nets[name] = net
    return Parasitics(path, header.get("*DESIGN", ""), ports, nets)


def unescape(token):
    return token.replace("\\", "")


def number_of(text, number, fail):
    try:
        return float(text)
    except ValueError:
        fail(number, f"{text!r} is not a number")


def unit(text, path):
    fields = text.split()
    if len(fields) != 2 or fields[1].upper() not in UNITS:
        raise PathBenchError(f"{path}: unit {text!r} is not read")
    try:
        return float(fields[0]) * UNITS[fields[1].upper()]
    except ValueError:
        raise PathBenchError(f"{path}: unit {text!r} is not read") from None


# routed netlist

@dataclass
class Block:
    path: Path
    name: str
    inputs: list
    outputs: list
    instances: dict

    def net_of(self, instance, pin):
        return self.instances[instance][1].get(pin)

    def loads(self, net):
        return [(name, pin) for name, (cell, pins) in self.instances.items() for pin, each in pins.items() if each == net]


def read_block(path):
    """Ports, bit by bit, and instances (cell, {pin: net}) of a structural Verilog netlist."""
    path = Path(path)
    if not path.is_file():
        raise PathBenchError(f"{path}: no netlist; run make block first")
    text = re.sub(r"/\*.*?\*/", " ", re.sub(r"//[^\n]*", "", path.read_text()), flags=re.DOTALL)
    if "\\" in text:
        raise PathBenchError(f"{path}: escaped identifiers are not read")
    name = None
    inputs, outputs, instances = [], [], {}
    for statement in text.split(";"):
        words = " ".join(statement.split())
        if not words or words == "endmodule":
            continue
        if words.startswith("endmodule "):
            words = words[len("endmodule "):]
        declared = re.fullmatch(r"(input|output|inout|wire)\s*(\[(\d+):(\d+)\])?\s*(.+)", words)
        header = re.fullmatch(r"module\s+(\w+)\s*\(.*\)", words)
        placed = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", words)
        if header:
            name = header.group(1)
        elif declared:
            kind, bus, high, low, rest = declared.groups()
            for each in (item.strip() for item in rest.split(",")):
                if not re.fullmatch(r"\w+", each):
                    raise PathBenchError(f"{path}: declaration not read: {words[:80]}")
                if bus:
                    step = 1 if int(high) >= int(low) else -1
                    bits = [f"{each}[{index}]" for index in range(int(low), int(high) + step, step)]
                else:
                    bits = [each]
                if kind == "input":
                    inputs += bits
                elif kind in ("output", "inout"):
                    outputs += bits
        elif placed:
            cell, instance, body = placed.groups()
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body):
                if net:
                    pins[pin] = net
            if re.sub(r"\.\w+\s*\([^()]*\)|[\s,]", "", body):
                raise PathBenchError(f"{path}: connections of {instance} not read: {body[:80]}")
            instances[instance] = (cell, pins)
        else:
            raise PathBenchError(f"{path}: statement not read: {words[:80]}")
    if name is None or not instances:
        raise PathBenchError(f"{path}: no module with instances")
    return Block(path, name, inputs, outputs, instances)


# cell netlists

@dataclass
class Library:
    """The extracted netlist, the ports and the logic of every cell that the block places."""
    netlists: dict
    ports: dict
    cells: dict
    functions: dict
    left_out: list


def library(block, extracted=EXTRACTED):
    """The cells of a block from a folder of extracted netlists, one a cell, from one netlist of them all, or
    from a dict of cell names to netlists."""
    netlists, ports, cells, functions, left_out = {}, {}, {}, {}, []
    for cell in sorted({cell for cell, _ in block.instances.values()}):
        try:
            logic = load_cell(cell)
        except CharError as error:
            raise PathBenchError(f"{block.path}: {error}") from None
        # cells without outputs (attune_tap) hold only well and substrate ties
        if not logic.outputs:
            left_out.append(cell)
            continue
        if isinstance(extracted, dict):
            path = Path(extracted.get(cell, f"{cell}.spice"))
        else:
            path = Path(extracted) if Path(extracted).is_file() else Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise PathBenchError(f"{path}: no extracted netlist of {cell}; run {EXTRACT_COMMAND} first")
        netlists[cell] = path
        ports[cell] = subcircuit_ports(path, cell, PathBenchError)
        cells[cell] = logic
        functions[cell] = {output: parse_function(text) for output, text in logic.expressions.items()}
    return Library(netlists, ports, cells, functions, left_out)


# logic of the block

class Logic:
    def __init__(self, block, cells):
        self.block = block
        self.library = cells
        self.driver = {port: None for port in block.inputs}
        for name, (cell, pins) in block.instances.items():
            if cell not in cells.cells:
                continue
            for pin in cells.cells[cell].outputs:
                if pin in pins:
                    self.driver[pins[pin]] = (name, pin)
        self.order = self.sort()

    def inputs_of(self, name):
        cell, pins = self.block.instances[name]
        return [pins[pin] for pin in self.library.cells[cell].inputs if pin in pins]

    def sort(self):
        placed = [name for name, (cell, _) in self.block.instances.items() if cell in self.library.cells]
        known = set(self.block.inputs)
        order = []
        while placed:
            ready = [name for name in placed if all(net in known for net in self.inputs_of(name))]
            if not ready:
                raise PathBenchError(f"{self.block.path}: {placed[0]} has an input that no cell or port drives, "
                                     "or the netlist has a loop")
            for name in ready:
                order.append(name)
                placed.remove(name)
                cell, pins = self.block.instances[name]
                known.update(pins[pin] for pin in self.library.cells[cell].outputs if pin in pins)
        return order

    def levels(self, ports):
        levels = dict(ports)
        for name in self.order:
            cell, pins = self.block.instances[name]
            logic = self.library.cells[cell]
            state = {pin: levels[pins[pin]] for pin in logic.primaries}
            for pin in logic.primaries:
                complement = logic.complement(pin)
                if complement and levels[pins[complement]] != 1 - state[pin]:
                    raise PathBenchError(f"{self.block.path}: {name}/{pin} and {name}/{complement} "
                                         "carry the same level")
            for output, function in self.library.functions[cell].items():
                if output in pins:
                    levels[pins[output]] = function(state)
        return levels

    def cone(self, nets):
        found, seen = set(), set()
        pending = list(nets)
        while pending:
            net = pending.pop()
            if net in seen:
                continue
            seen.add(net)
            source = self.driver.get(net, "missing")
            if source == "missing":
                raise PathBenchError(f"{self.block.path}: net {net} has no driver")
            if source is None:
                found.add(net)
            else:
                pending += self.inputs_of(source[0])
        return sorted(found)


# path points

@dataclass(frozen=True)
class Point:
    pin: str
    instance: str
    cell: str
    net: str
    edge: str

    @property
    def label(self):
        return f"{self.instance}/{self.pin}" if self.instance else self.pin


def points_of(path_points):
    points = []
    for index, entry in enumerate(path_points):
        try:
            pin, instance, cell, net, edge = entry
        except (TypeError, ValueError):
            raise PathBenchError(f"path point {index}: {entry!r} is not (pin, instance, cell, net, edge)") from None
        if edge not in EDGES:
            raise PathBenchError(f"path point {index}: edge {edge!r} is not rise, fall, ^ or v")
        points.append(Point(pin, instance or None, cell or None, net, EDGES[edge]))
    if len(points) < 2:
        raise PathBenchError("a path needs a start port and at least one more point")
    return points


def check_points(points, block):
    start = points[0]
    if start.instance or start.pin not in block.inputs:
        raise PathBenchError(f"path start {start.label} is not an input port of {block.path}")
    for point in points:
        if point.instance:
            if point.instance not in block.instances:
                raise PathBenchError(f"path point {point.label}: no instance {point.instance} in {block.path}")
            cell, pins = block.instances[point.instance]
            if point.cell and point.cell != cell:
                raise PathBenchError(f"path point {point.label}: {point.instance} is {cell}, not {point.cell}")
            if pins.get(point.pin) != point.net:
                raise PathBenchError(f"path point {point.label}: the pin is on {pins.get(point.pin)}, "
                                     f"not on {point.net}, in {block.path}")
        elif point.pin not in block.inputs + block.outputs or point.net != point.pin:
            raise PathBenchError(f"path point {point.label}: not a port of {block.path} on its own net")


def points_from_report(path, block):
    """The path of an OpenSTA full report (with input pins) as path points, and OpenSTA's delay of each."""
    path = Path(path)
    if not path.is_file():
        raise PathBenchError(f"{path}: no OpenSTA report")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if "data arrival time" in line:
            break
        matched = re.match(r"^\s*(?:[-0-9.e]+\s+)*?([-0-9.e]+)\s+([-0-9.e]+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$", line)
        if not matched:
            continue
        delay, _, edge, name, what = matched.groups()
        if what in ("in", "out"):
            entry = (name, None, None, name, edge)
        else:
            instance, _, pin = name.rpartition("/")
            if not instance or instance not in block.instances:
                raise PathBenchError(f"{path}:{number}: {name} is not a pin of {block.path}")
            entry = (pin, instance, what, block.net_of(instance, pin), edge)
        try:
            found.append((entry, float(delay)))
        except ValueError:
            raise PathBenchError(f"{path}:{number}: delay {delay!r} is not a number") from None
    if len(found) < 2:
        raise PathBenchError(f"{path}: no path with ^ and v edges before the data arrival time")
    return [entry for entry, _ in found], [delay for _, delay in found]


# vectors

def sensitize(points, logic, limit=MAX_VECTORS):
    """Levels of the other input ports under which the start edge gives every edge of the path."""
    start = points[0]
    cone = [port for port in logic.cone([point.net for point in points]) if port != start.pin]
    if len(cone) > MAX_CONE_INPUTS:
        raise PathBenchError(f"path from {start.label}: {len(cone)} input ports reach it, more than the "
                             f"{MAX_CONE_INPUTS} that the vector search walks")
    rest = {port: 0 for port in logic.block.inputs if port not in cone and port != start.pin}
    first = 0 if start.edge == "rise" else 1
    found = []
    for values in product((0, 1), repeat=len(cone)):
        side = rest | dict(zip(cone, values))
        before = logic.levels(side | {start.pin: first})
        after = logic.levels(side | {start.pin: 1 - first})
        if all(before[point.net] == (point.edge == "fall") and after[point.net] == (point.edge == "rise")
               for point in points):
            found.append(dict(sorted(side.items())))
    if not found:
        edges = " ".join(f"{point.label} {point.edge}" for point in points)
        raise PathBenchError(f"no level of {', '.join(cone) or 'the other input ports'} sensitizes the path with "
                             f"the edges {edges}")
    return found[:limit], len(found)


# decks

def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Nodes:
    """SPICE node names of block nodes: a port or a net without wiring keeps its net, an instance pin gets its own."""

    def __init__(self, block, parasitics):
        self.block = block
        self.parasitics = parasitics
        self.wired = {(node[1], node[2]) for net in parasitics.nets.values() for node in net.pins()}
        self.names = {}

    def name(self, node):
        if node[0] == "pin" and (node[1], node[2]) not in self.wired:
            net = self.block.net_of(node[1], node[2]) if node[1] in self.block.instances else None
            if net is None:
                return self.own(node, f"p_{clean(node[1])}_{clean(node[2])}")
            node = ("net", net)
        if node[0] == "net":
            return self.own(node, f"w_{clean(node[1])}")
        if node[0] == "node":
            return self.own(node, f"n_{clean(node[1])}_{clean(node[2])}")
        return self.own(node, f"p_{clean(node[1])}_{clean(node[2])}")

    def own(self, node, text):
        key = text.lower()
        if self.names.setdefault(key, node) != node:
            raise PathBenchError(f"{self.parasitics.path}: {node} and {self.names[key]} both become node {text}")
        return text

    def pin(self, instance, pin):
        return self.name(("pin", instance, pin))


def check_wiring(block, parasitics, cells):
    for name, net in parasitics.nets.items():
        for node in net.pins():
            if node[1] not in block.instances or block.net_of(node[1], node[2]) != name:
                raise PathBenchError(f"{parasitics.path}: net {name} connects {node[1]}:{node[2]}, "
                                     f"which {block.path} does not")
    users = {}
    for instance, (cell, pins) in block.instances.items():
        if cell in cells.cells:
            for pin, net in pins.items():
                users.setdefault(net, []).append(f"{instance}/{pin}")
    for net, pins in users.items():
        count = len(pins) + (net in block.inputs + block.outputs)
        if count > 1 and net not in parasitics.nets:
            raise PathBenchError(f"{parasitics.path}: net {net} of {block.path} joins {count} pins "
                                 "but has no *D_NET")


def parasitic_lines(nets, nodes, inside=None):
    """Resistors and capacitors of nets; a coupling capacitor listed by both of its nets is written once.
    With inside, a coupling to a node of a net outside it goes to ground."""
    lines = []
    written = set()
    for net in nets:
        lines.append(f"* {net.name}\n")
        for index, (first, second, ohms) in enumerate(net.resistors):
            # OpenRCX writes no zero resistor; one would short two nodes that the deck keeps apart
            lines.append(f"r_{clean(net.name)}_{index} {nodes.name(first)} {nodes.name(second)} {max(ohms, 1e-3):.6g}\n")
        for index, (node, farads) in enumerate(net.grounded):
            if farads > 0:
                lines.append(f"c_{clean(net.name)}_{index} {nodes.name(node)} 0 {farads:.6g}\n")
        for index, (first, second, farads) in enumerate(net.coupled):
            pair = frozenset((first, second))
            if farads <= 0 or pair in written:
                continue
            written.add(pair)
            ends = [nodes.name(node) if inside is None or owner(node, nets) in inside else "0"
                    for node in (first, second)]
            lines.append(f"cc_{clean(net.name)}_{index} {ends[0]} {ends[1]} {farads:.6g}\n")
    return lines


def owner(node, nets):
    if node[0] in ("net", "node"):
        return node[1]
    for net in nets:
        if node in net.connections:
            return net.name
    return None


def instance_line(name, cell, nodes, cells, pins=None):
    connections = []
    for port in cells.ports[cell]:
        if port in ("VDD", "VSS"):
            connections.append(port.lower())
        elif pins is not None and port in pins:
            connections.append(pins[port])
        else:
            connections.append(nodes.pin(name, port))
    return f"x_{clean(name)} {' '.join(connections)} {cell}\n"


def ramp_ns(slew_ns):
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def start_source(node, edge, slew_ns):
    first, second = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
    ramp = ramp_ns(slew_ns)
    times = (0, START_NS, START_NS + ramp, START_NS + HOLD_NS, START_NS + HOLD_NS + ramp)
    levels = (first, first, second, second, first)
    return f"v_start {node} 0 pwl({' '.join(f'{t:.4f}n {level}' for t, level in zip(times, levels))})\n"


def pwl_lines(name, node, times, values):
    pairs = [f"{t:.6e} {v:.5f}" for t, v in zip(times, values)]
    rows = [" ".join(pairs[index:index + PWL_PER_LINE]) for index in range(0, len(pairs), PWL_PER_LINE)]
    return f"{name} {node} 0 pwl(\n" + "".join(f"+ {row}\n" for row in rows) + "+ )\n"


def control(stop_ns, nodes):
    vectors = " ".join(f"v({node})" for node in nodes)
    return (f".tran {PRINT_STEP_PS}p {stop_ns:g}n 0 {MAX_STEP_PS}p\n.control\nset num_threads=1\nset wr_singlescale\n"
            f"set wr_vecnames\nrun\nwrdata waves.txt {vectors}\n.endc\n.end\n")


def stop_ns():
    return START_NS + 2 * HOLD_NS


def header(title, corner, cells, used):
    return (f"{title}, {corner.name}, written by python -m attune.pathbench\n"
            + kit_header(corner.process, corner.temp, corner.vdd)
            + "".join(f".include {name}\n" for name in dict.fromkeys(cells.netlists[cell].name for cell in sorted(used)))
            + "vdd vdd 0 {vdd}\nvss vss 0 0\n")


def slice_deck(setup, start, vector, saved, corner):
    """The whole block at transistor level with its parasitics, the start port ramped and the rest held."""
    block, cells, nodes = setup.block, setup.cells, setup.nodes
    placed = [(name, cell) for name, (cell, _) in sorted(block.instances.items()) if cell in cells.cells]
    lines = [header(f"path bench of {block.name} from {start.label} {start.edge}", corner, cells,
                    {cell for _, cell in placed})]
    lines += parasitic_lines(setup.parasitics.nets.values(), nodes)
    lines += [instance_line(name, cell, nodes, cells) for name, cell in placed]
    lines.append(start_source(nodes.name(("net", start.pin)), start.edge, INPUT_SLEW_NS))
    for port, level in sorted(vector.items()):
        lines.append(f"v_{clean(port)} {nodes.name(('net', port))} 0 {'{vdd}' if level else '0'}\n")
    for port in block.outputs:
        lines.append(f"c_load_{clean(port)} {nodes.name(('net', port))} 0 {OUTPUT_LOAD_PF}p\n")
    lines.append(nodesets(setup, vector | {start.pin: 0 if start.edge == "rise" else 1}, corner))
    lines.append(control(stop_ns(), saved))
    return "".join(lines)


def nodesets(setup, ports, corner):
    """Every net at its logic level before the start edge. Without them the operating point of a chain
    can settle where an input cell's outputs sit between the rails, held by the pass inputs that they feed."""
    levels = setup.logic.levels(ports)
    pairs = [f"v({setup.nodes.name(('net', net))})={corner.vdd if level else 0:g}" for net, level in sorted(levels.items())]
    return "".join(f".nodeset {' '.join(pairs[start:start + 8])}\n" for start in range(0, len(pairs), 8))


def stage_deck(setup, instance, drives, levels, saved, corner, title):
    """One instance, its input pins driven by drives ({pin: source text}), its output nets with their
    wiring and receivers; the receivers' other inputs are held at levels and their outputs carry the
    capacitance of their own nets."""
    block, cells, nodes = setup.block, setup.cells, setup.nodes
    cell, pins = block.instances[instance]
    logic = cells.cells[cell]
    outputs = [pins[pin] for pin in logic.outputs if pin in pins]
    inside = set(outputs)
    nets = [setup.parasitics.nets[net] for net in outputs if net in setup.parasitics.nets]
    receivers = sorted({name for net in outputs for name, pin in block.loads(net) if name != instance})
    used = {cell} | {block.instances[name][0] for name in receivers}
    lines = [header(title, corner, cells, used)]
    lines += parasitic_lines(nets, nodes, inside)
    lines.append(instance_line(instance, cell, nodes, cells))
    for pin in logic.inputs:
        if pin not in drives:
            raise PathBenchError(f"{instance}/{pin} has no source in the stage bench")
        lines.append(drives[pin])
    for name in receivers:
        other, other_pins = block.instances[name]
        tied = {}
        for pin, net in other_pins.items():
            if net in inside:
                continue
            if pin in cells.cells[other].inputs:
                tied[pin] = "vdd" if levels[net] else "vss"
            else:
                tied[pin] = nodes.pin(name, pin)
                total = setup.parasitics.nets[net].total if net in setup.parasitics.nets else 0.0
                total += OUTPUT_LOAD_PF * 1e-12 if net in block.outputs else 0.0
                lines.append(f"c_{clean(name)}_{clean(pin)} {tied[pin]} 0 {total:.6g}\n")
        lines.append(instance_line(name, other, nodes, cells, tied))
    for net in outputs:
        if net in block.outputs:
            lines.append(f"c_load_{clean(net)} {nodes.name(('net', net))} 0 {OUTPUT_LOAD_PF}p\n")
    lines.append(control(stop_ns(), saved))
    return "".join(lines)


# runs

@dataclass(frozen=True)
class Run:
    label: str
    folder: Path
    deck: str
    netlists: tuple


def simulate(run, ngspice, init, stop=None):
    folder = launch.prepare(run.folder, run.deck, run.netlists, init, ("waves.txt",))
    cpu = launch.ngspice(folder, run.label, PathBenchError, ngspice)
    try:
        table = read_table(folder / "waves.txt", stop or stop_ns())
    except BenchError as error:
        raise PathBenchError(f"{run.label}: {error}; see {folder / 'ngspice.log'}") from None
    return table, cpu


def simulate_all(runs, ngspice, jobs):
    results = launch.pool(runs, jobs, partial(simulate, ngspice=ngspice, init=launch.kit_init(PathBenchError)))
    return [results[run] for run in runs]


# measurement

def windows(start_edge):
    return ((start_edge, START_NS, START_NS + HOLD_NS), (flip(start_edge), START_NS + HOLD_NS, stop_ns()))


def crossing(table, node, share, rising, begin, end, vdd, label):
    found = table.crossing(f"v({node})", share * vdd, rising, begin, end)
    if found is None:
        raise PathBenchError(f"{label}: {node} never crosses {share:.0%} of VDD "
                             f"{'rising' if rising else 'falling'} between {begin:g} and {end:g} ns")
    return found * 1e9


def settled(table, node, rising, end, vdd, label):
    final = table.at(table.column(f"v({node})"), end - 1e-3)
    target = vdd if rising else 0.0
    if abs(final - target) > RAIL_SHARE * vdd:
        raise PathBenchError(f"{label}: {node} ends the {'rising' if rising else 'falling'} edge at {final:.3f} V, "
                             f"not within {RAIL_SHARE:.0%} of {target:g} V")


def edge_of(table, node, rising, begin, end, vdd, label):
    settled(table, node, rising, end, vdd, label)
    middle = crossing(table, node, DELAY_SHARE, rising, begin, end, vdd, label)
    low = crossing(table, node, SLEW_LOW, rising, begin, end, vdd, label)
    high = crossing(table, node, SLEW_HIGH, rising, begin, end, vdd, label)
    return middle, abs(high - low)


def measure_path(table, points, nodes, vdd, label, start_edge=None):
    """50% times and 20% to 80% transitions at every point, for the start edge and its return."""
    start_edge = start_edge or points[0].edge
    measured = {}
    for edge, begin, end in windows(start_edge):
        same = edge == start_edge
        times = {}
        for point in points:
            expected = point.edge if same else flip(point.edge)
            node = nodes.pin(point.instance, point.pin) if point.instance else nodes.name(("net", point.pin))
            middle, slew = edge_of(table, node, expected == "rise", begin, end, vdd, f"{label}, start {edge}")
            times[point.label] = {"edge": expected, "t50_ns": middle, "slew_ns": slew}
        measured[edge] = times
    return measured


def arcs_of(points, measured):
    stages, wires = [], []
    for first, second in zip(points, points[1:]):
        for start_edge, times in measured.items():
            a, b = times[first.label], times[second.label]
            delay = b["t50_ns"] - a["t50_ns"]
            if first.instance and first.instance == second.instance:
                stages.append({"instance": first.instance, "cell": first.cell, "from_pin": first.pin,
                               "to_pin": second.pin, "from_edge": a["edge"], "to_edge": b["edge"],
                               "start_edge": start_edge, "delay_ns": delay, "slew_ns": b["slew_ns"]})
            elif first.net == second.net:
                wires.append({"net": first.net, "from": first.label, "to": second.label, "edge": b["edge"],
                              "start_edge": start_edge, "delay_ns": delay})
            else:
                raise PathBenchError(f"path points {first.label} and {second.label} are neither one instance "
                                     "nor one net")
    return stages, wires


def worst(records, key):
    chosen = {}
    for record in records:
        name = tuple(record[part] for part in key)
        if name not in chosen or record["delay_ns"] > chosen[name]["delay_ns"]:
            chosen[name] = record
    return list(chosen.values())


# set-up

@dataclass
class Setup:
    block: Block
    parasitics: Parasitics
    cells: Library
    logic: Logic
    nodes: Nodes
    corner: Corner
    work: Path
    ngspice: str
    jobs: int


def prepare(corner, work_dir, block_dir=BLOCK, extracted=EXTRACTED, ngspice="ngspice", jobs=1, design=DESIGN,
            netlist=None, wired=True):
    """The block of block_dir (design.routed.v and design.spef), or the netlist given, without wiring
    when wired is false."""
    if not isinstance(corner, Corner):
        try:
            process, temp = corner
            corner = make_corner(process, float(temp))
        except CharError as error:
            raise PathBenchError(str(error)) from None
    block = read_block(netlist or Path(block_dir) / f"{design}.routed.v")
    parasitics = read_spef(Path(block_dir) / f"{design}.spef") if wired else Parasitics(None, block.name, {}, {})
    cells = library(block, extracted)
    if wired:
        check_wiring(block, parasitics, cells)
    return Setup(block, parasitics, cells, Logic(block, cells), Nodes(block, parasitics), corner,
                 Path(work_dir) / corner.name, ngspice, jobs)


def instance_nodes(setup, names):
    saved = []
    for name in names:
        cell, pins = setup.block.instances[name]
        for pin in setup.cells.ports[cell]:
            if pin not in ("VDD", "VSS"):
                saved.append(setup.nodes.pin(name, pin))
    return saved


def path_runs(setup, points, vectors, tag):
    instances = sorted({point.instance for point in points if point.instance})
    saved = sorted(set(instance_nodes(setup, instances) + [setup.nodes.name(("net", point.pin))
                                                           for point in points if not point.instance]))
    runs = []
    for index, vector in enumerate(vectors):
        deck = slice_deck(setup, points[0], vector, saved, setup.corner)
        runs.append(Run(f"path bench {setup.corner.name} {tag} vector {index}", setup.work / f"{tag}_{index}", deck,
                        tuple(setup.cells.netlists.values())))
    return runs


def recorded(table, node, name):
    times = table.time
    values = table.column(f"v({node})")
    return pwl_lines(name, node, times, values)


# skew at the adder's pins

def is_adder(setup, instance):
    cell = setup.block.instances[instance][0]
    return cell in setup.cells.cells and setup.cells.cells[cell].topology.startswith("srpl_fa")


def is_input_cell(setup, instance):
    cell = setup.block.instances[instance][0]
    return cell in setup.cells.cells and setup.cells.cells[cell].topology.startswith("srpl_in")


def rail_pairs(setup, instance):
    """Dual-rail input pairs of an instance that an input cell drives, with the port behind that cell."""
    cell, pins = setup.block.instances[instance]
    logic = setup.cells.cells[cell]
    pairs = []
    for pin in logic.primaries:
        complement = logic.complement(pin)
        source = setup.logic.driver.get(pins.get(pin))
        if complement and source and is_input_cell(setup, source[0]):
            driver = source[0]
            driver_cell, driver_pins = setup.block.instances[driver]
            port = driver_pins[setup.cells.cells[driver_cell].inputs[0]]
            pairs.append((pin, complement, driver, port))
    return pairs


def skew_points(setup, adder, pin, port, output):
    """Points from the port through its input cell to the adder's output, with the edges that logic gives."""
    block = setup.block
    cone = [each for each in setup.logic.cone([block.net_of(adder, output)]) if each != port]
    rest = {each: 0 for each in block.inputs if each not in cone and each != port}
    for values in product((0, 1), repeat=len(cone)):
        side = rest | dict(zip(cone, values))
        before = setup.logic.levels(side | {port: 0})
        after = setup.logic.levels(side | {port: 1})
        net = block.net_of(adder, output)
        if before[net] != after[net]:
            driver = setup.logic.driver[block.net_of(adder, pin)][0]
            driver_cell, driver_pins = block.instances[driver]
            driver_input = setup.cells.cells[driver_cell].inputs[0]
            chain = [(port, None, None, port), (driver_input, driver, driver_cell, port),
                     (setup.logic.driver[block.net_of(adder, pin)][1], driver, driver_cell, block.net_of(adder, pin)),
                     (pin, adder, block.instances[adder][0], block.net_of(adder, pin)),
                     (output, adder, block.instances[adder][0], net)]
            points = [Point(name, instance, cell, on, "rise" if after[on] else "fall")
                      for name, instance, cell, on in chain]
            return points, side, before
    raise PathBenchError(f"no level of {', '.join(cone)} lets {port} move {adder}/{output}")


def skew_figures(table, setup, adder, pin, complement, output, start_edge, vdd, label):
    figures = {}
    for edge, begin, end in windows(start_edge):
        rails = {}
        for name in (pin, complement):
            node = setup.nodes.pin(adder, name)
            first = table.at(table.column(f"v({node})"), begin)
            rails[name] = edge_of(table, node, first < vdd / 2, begin, end, vdd, label)
        node = setup.nodes.pin(adder, output)
        first = table.at(table.column(f"v({node})"), begin)
        out, _ = edge_of(table, node, first < vdd / 2, begin, end, vdd, label)
        figures[edge] = {"t50_ns": {name: times[0] for name, times in rails.items()},
                         "slew_ns": {name: times[1] for name, times in rails.items()},
                         "skew_ns": abs(rails[pin][0] - rails[complement][0]), "output_t50_ns": out}
    return figures


def ideal_ramps(setup, adder, table, pin, complement, figures, vdd, aligned):
    """Ideal ramps on the pair, each with its measured slew, centred on its own 50% time or, aligned,
    both on the earlier rail's."""
    sources = {}
    for name in (pin, complement):
        node = setup.nodes.pin(adder, name)
        column = table.column(f"v({node})")
        times, values = [0.0], [table.at(column, 0.001)]
        for edge, begin, _ in windows("rise"):
            entry = figures[edge]
            centre = min(entry["t50_ns"].values()) if aligned else entry["t50_ns"][name]
            ramp = ramp_ns(entry["slew_ns"][name])
            level = table.at(column, begin)
            high = level < vdd / 2
            times += [centre - ramp / 2, centre + ramp / 2]
            values += [0.0 if high else vdd, vdd if high else 0.0]
        times.append(stop_ns())
        values.append(values[-1])
        sources[name] = pwl_lines(f"v_{clean(name)}", node, [t * 1e-9 for t in times], values)
    return sources


def skew_study(setup, points, echo):
    """For the adder on the path, the skew of each pair that an input cell drives while that input moves,
    and the adder alone with copies of the recorded rails, with ideal ramps of the same slews and 50% times,
    and with the same ramps aligned on the earlier rail."""
    path_pins = {(point.instance, point.pin) for point in points}
    adders = [point.instance for point in points if point.instance and is_adder(setup, point.instance)]
    studies = []
    for adder in dict.fromkeys(adders):
        output = next(point.pin for point in points if point.instance == adder
                      and point.pin in setup.cells.cells[setup.block.instances[adder][0]].outputs)
        for pin, complement, driver, port in rail_pairs(setup, adder):
            chain, side, before = skew_points(setup, adder, pin, port, output)
            tag = f"skew_{clean(adder)}_{clean(pin)}"
            slice_run = path_runs(setup, chain, [side], tag)[0]
            table, cpu = simulate_all([slice_run], setup.ngspice, 1)[0]
            vdd = setup.corner.vdd
            figures = skew_figures(table, setup, adder, pin, complement, output, chain[0].edge, vdd, slice_run.label)
            cell = setup.block.instances[adder][0]
            saved = instance_nodes(setup, [adder])
            copies = {name: recorded(table, setup.nodes.pin(adder, name), f"v_{clean(name)}")
                      for name in setup.cells.cells[cell].inputs}
            kinds = {"recorded": copies,
                     "skewed": copies | ideal_ramps(setup, adder, table, pin, complement, figures, vdd, False),
                     "aligned": copies | ideal_ramps(setup, adder, table, pin, complement, figures, vdd, True)}
            alone = []
            for kind, drives in kinds.items():
                deck = stage_deck(setup, adder, drives, before, saved, setup.corner,
                                  f"{adder} alone, {pin} pair {kind}")
                alone.append(Run(f"path bench {setup.corner.name} {tag} {kind}", setup.work / f"{tag}_{kind}",
                                 deck, tuple(setup.cells.netlists.values())))
            results = simulate_all(alone, setup.ngspice, setup.jobs)
            cpu += sum(each for _, each in results)
            for kind, run_, (alone_table, _) in zip(kinds, alone, results):
                node = setup.nodes.pin(adder, output)
                for edge, begin, end in windows(chain[0].edge):
                    first = alone_table.at(alone_table.column(f"v({node})"), begin)
                    out, _ = edge_of(alone_table, node, first < vdd / 2, begin, end, vdd, run_.label)
                    figures[edge][f"alone_{kind}_t50_ns"] = out
            for edge in figures:
                entry = figures[edge]
                entry["late_rail_adds_ns"] = entry["alone_skewed_t50_ns"] - entry["alone_aligned_t50_ns"]
                entry["waveform_adds_ns"] = entry["alone_recorded_t50_ns"] - entry["alone_skewed_t50_ns"]
            studies.append({"adder": adder, "pins": [pin, complement], "driver": driver, "port": port,
                            "output": output, "on_path": (adder, pin) in path_pins, "vector": side,
                            "edges": figures, "cpu_s": cpu})
            echo(f"{setup.corner.name}: {adder}/{pin} pair from {driver}: skew "
                 + ", ".join(f"{edge} {entry['skew_ns'] * 1000:.0f} ps" for edge, entry in figures.items())
                 + "; the late rail adds "
                 + ", ".join(f"{edge} {entry['late_rail_adds_ns'] * 1000:.0f} ps" for edge, entry in figures.items())
                 + ", the rails' shape "
                 + ", ".join(f"{edge} {entry['waveform_adds_ns'] * 1000:.0f} ps" for edge, entry in figures.items()))
    return studies


def path_skews(setup, points, measured_runs):
    """Skew of each pair on the path that a moving input cell drives, read from the path bench itself."""
    skews = []
    moving = {point.instance for point in points if point.instance and is_input_cell(setup, point.instance)}
    for point in points:
        if not point.instance or is_input_cell(setup, point.instance):
            continue
        for pin, complement, driver, _ in rail_pairs(setup, point.instance):
            if driver not in moving or pin != point.pin and complement != point.pin:
                continue
            for index, table in measured_runs:
                vdd = setup.corner.vdd
                for edge, begin, end in windows(points[0].edge):
                    times = {}
                    for name in (pin, complement):
                        node = setup.nodes.pin(point.instance, name)
                        first = table.at(table.column(f"v({node})"), begin)
                        times[name] = edge_of(table, node, first < vdd / 2, begin, end, vdd, "path bench")[0]
                    skews.append({"instance": point.instance, "pins": [pin, complement], "driver": driver,
                                  "vector": index, "start_edge": edge, "delay_ns": abs(times[pin] - times[complement])})
    return [record | {"skew_ns": record.pop("delay_ns")} for record in worst(skews, ("instance", "driver", "start_edge"))]


# one stage alone

def stage_check(setup, points, stage, table, vector, tag="stage"):
    """The stage of the path at instance stage, simulated alone with copies of the waveforms that the
    path bench recorded at its input pins, against its delay in the path bench."""
    chosen = [point for point in points if point.instance == stage]
    if len(chosen) != 2:
        raise PathBenchError(f"{stage} is not a stage of the path")
    cell = setup.block.instances[stage][0]
    drives = {pin: recorded(table, setup.nodes.pin(stage, pin), f"v_{clean(pin)}")
              for pin in setup.cells.cells[cell].inputs}
    levels = setup.logic.levels(vector | {points[0].pin: 0 if points[0].edge == "rise" else 1})
    deck = stage_deck(setup, stage, drives, levels, instance_nodes(setup, [stage]), setup.corner,
                      f"{stage} alone with the recorded input waveforms")
    run = Run(f"path bench {setup.corner.name} {stage} alone", setup.work / tag, deck,
              tuple(setup.cells.netlists.values()))
    alone, cpu = simulate_all([run], setup.ngspice, 1)[0]
    vdd = setup.corner.vdd
    bench = measure_path(table, chosen, setup.nodes, vdd, "path bench", points[0].edge)
    single = measure_path(alone, chosen, setup.nodes, vdd, run.label, points[0].edge)
    figures = {}
    for edge in bench:
        first, second = chosen[0].label, chosen[1].label
        figures[edge] = {"bench_ns": bench[edge][second]["t50_ns"] - bench[edge][first]["t50_ns"],
                         "alone_ns": single[edge][second]["t50_ns"] - single[edge][first]["t50_ns"],
                         "from_edge": bench[edge][first]["edge"], "to_edge": bench[edge][second]["edge"]}
    return {"instance": stage, "from_pin": chosen[0].pin, "to_pin": chosen[1].pin, "vector": vector, "edges": figures,
            "cpu_s": cpu}


# entry point

def run(path_points, corner, work_dir, block_dir=BLOCK, extracted=EXTRACTED, ngspice="ngspice", jobs=1,
        skew=False, stage=None, design=DESIGN, echo=print):
    """Simulate the block's path in ngspice and give the delay of each of its stages and nets.

    path_points lists the path in order, from an input port to an output port, as tuples
    (pin, instance, cell, net, edge): pin is the pin name of the instance, or the port name for a port;
    instance and cell are None for a port; net is the net that the pin or port lies on; edge is "rise"
    or "fall" ("^" and "v" are taken too) as OpenSTA reports it for the start port's edge.
    corner is an attune.char.Corner or a (process, celsius) pair of spec.toml. Runs are kept under
    work_dir/CORNER. The block is read from block_dir (design.routed.v and design.spef) and the cells
    from extracted. skew adds the study of the adder's input pairs, stage names an instance of the
    path to simulate alone against the bench. The start port is ramped to its reported edge and back,
    so every stage is timed on both edges; start_edge names the start port's edge of a record, and the
    record of points[0].edge is the one that OpenSTA's report times.

    The result is a dict: corner (name), vectors (the levels of the other input ports that were run),
    sensitizing (how many vectors give the reported edges), left_out (cells not in the deck), arrival
    ({start_edge: {point label: 50% time in ns after the start port's}}), stages (per instance,
    from_pin, to_pin and start_edge the largest delay_ns over the vectors, with from_edge, to_edge and
    the output's slew_ns), nets (per net, from, to and start_edge the largest delay_ns), path_ns
    ({start_edge: delay from the start port to the last point}), path_skews, skew (a list, empty
    without skew), stage (None without stage) and cpu_s. Every failure raises PathBenchError."""
    setup = prepare(corner, work_dir, block_dir, extracted, ngspice, jobs, design)
    points = points_of(path_points)
    check_points(points, setup.block)
    vectors, count = sensitize(points, setup.logic)
    echo(f"{setup.corner.name}: {count} vectors sensitize the path, {len(vectors)} run; "
         f"{', '.join(setup.cells.left_out) or 'no cell'} left out of the deck")
    runs = path_runs(setup, points, vectors, "path")
    results = simulate_all(runs, ngspice, jobs)
    cpu = sum(each for _, each in results)

    stages, wires, arrival, measured_runs = [], [], {}, []
    for index, (run_, (table, _)) in enumerate(zip(runs, results)):
        measured = measure_path(table, points, setup.nodes, setup.corner.vdd, run_.label)
        found_stages, found_wires = arcs_of(points, measured)
        for record in found_stages + found_wires:
            record["vector"] = index
        stages += found_stages
        wires += found_wires
        measured_runs.append((index, table))
        for edge, times in measured.items():
            origin = times[points[0].label]["t50_ns"]
            relative = {label: entry["t50_ns"] - origin for label, entry in times.items()}
            end = points[-1].label
            if edge not in arrival or relative[end] > arrival[edge][end]:
                arrival[edge] = relative
    result = {"corner": setup.corner.name, "vectors": vectors, "sensitizing": count,
              "left_out": setup.cells.left_out, "arrival": arrival,
              "stages": worst(stages, ("instance", "from_pin", "to_pin", "start_edge")),
              "nets": worst(wires, ("net", "from", "to", "start_edge")),
              "path_ns": {edge: times[points[-1].label] for edge, times in arrival.items()},
              "path_skews": path_skews(setup, points, measured_runs), "skew": [], "stage": None}
    if skew:
        result["skew"] = skew_study(setup, points, echo)
        cpu += sum(study["cpu_s"] for study in result["skew"])
    if stage:
        slowest = max(range(len(runs)), key=lambda index: max(
            record["delay_ns"] for record in stages if record["vector"] == index and record["instance"] == stage))
        result["stage"] = stage_check(setup, points, stage, results[slowest][0], vectors[slowest])
        cpu += result["stage"]["cpu_s"]
    result["cpu_s"] = cpu
    return result


# report

def report(result, points, sta_delays, command):
    lines = [f"Path bench at {result['corner']}, written by {command}.", ""]
    vector = ", ".join(f"{port}={level}" for port, level in sorted(result["vectors"][0].items()) if level)
    lines.append(f"{result['sensitizing']} vectors of the other input ports sensitize the path and "
                 f"{len(result['vectors'])} ran; the first holds high {vector or 'no port'}. "
                 f"Left out of the deck: {', '.join(result['left_out']) or 'nothing'}.")
    lines.append("")
    start = points[0].edge
    sta = dict(zip([point.label for point in points], sta_delays or [None] * len(points)))
    lines += ["| arc | edges | ngspice (ps) | OpenSTA (ps) | ngspice, other edges (ps) |", "|---|---|---|---|---|"]
    for first, second in zip(points, points[1:]):
        if first.instance and first.instance == second.instance:
            records = {record["start_edge"]: record for record in result["stages"]
                       if record["instance"] == first.instance and record["from_pin"] == first.pin
                       and record["to_pin"] == second.pin}
            edges = lambda record: f"{record['from_edge']} to {record['to_edge']}"
        else:
            records = {record["start_edge"]: record for record in result["nets"]
                       if record["from"] == first.label and record["to"] == second.label}
            edges = lambda record: record["edge"]
        same, other = records[start], records[flip(start)]
        theirs = sta.get(second.label)
        lines.append(f"| {first.label} to {second.label} | {edges(same)} | {same['delay_ns'] * 1000:.1f} | "
                     f"{'' if theirs is None else f'{theirs * 1000:.1f}'} | {other['delay_ns'] * 1000:.1f} ({edges(other)}) |")
    total = sum(sta_delays[1:]) if sta_delays else None
    lines.append(f"| path | | {result['path_ns'][start] * 1000:.1f} | "
                 f"{'' if total is None else f'{total * 1000:.1f}'} | {result['path_ns'][flip(start)] * 1000:.1f} |")
    if result["path_skews"]:
        lines += ["", "| pair on the path | driver | start edge | skew (ps) |", "|---|---|---|---|"]
        for entry in result["path_skews"]:
            lines.append(f"| {entry['instance']}/{'/'.join(entry['pins'])} | {entry['driver']} | "
                         f"{entry['start_edge']} | {entry['skew_ns'] * 1000:.1f} |")
    if result["skew"]:
        lines += ["", "The adder alone is driven on the pair by copies of the recorded rails, by ideal ramps of the "
                  "same slews and 50% times (skewed), and by the same ramps both centred on the earlier rail "
                  "(aligned). Recorded less aligned is what the input cell's rails cost the adder against the ideal ramps "
                  "of its Liberty arcs, and skewed less aligned is the part of it that the late rail alone adds.",
                  "", "| adder pair | port edge | skew (ps) | output, recorded (ns) | output, skewed (ns) | "
                  "output, aligned (ns) | recorded less aligned (ps) | late rail adds (ps) |",
                  "|---|---|---|---|---|---|---|---|"]
        for study in result["skew"]:
            for edge, entry in study["edges"].items():
                lines.append(f"| {study['adder']}/{'/'.join(study['pins'])} from {study['port']} | {edge} | "
                             f"{entry['skew_ns'] * 1000:.1f} | {entry['alone_recorded_t50_ns']:.4f} | "
                             f"{entry['alone_skewed_t50_ns']:.4f} | {entry['alone_aligned_t50_ns']:.4f} | "
                             f"{(entry['late_rail_adds_ns'] + entry['waveform_adds_ns']) * 1000:.1f} | "
                             f"{entry['late_rail_adds_ns'] * 1000:.1f} |")
    if result["stage"]:
        stage = result["stage"]
        lines += ["", f"| {stage['instance']} {stage['from_pin']} to {stage['to_pin']} | in the bench (ps) | "
                  "alone (ps) |", "|---|---|---|"]
        for edge, entry in stage["edges"].items():
            lines.append(f"| {entry['from_edge']} to {entry['to_edge']} | {entry['bench_ns'] * 1000:.1f} | "
                         f"{entry['alone_ns'] * 1000:.1f} |")
    lines += ["", f"ngspice time: {result['cpu_s']:.0f} CPU s."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m attune.pathbench",
                                     description="Simulate the block's worst path in ngspice.")
    parser.add_argument("--corner", required=True, help="process of spec.toml, for example ss")
    parser.add_argument("--temp", type=float, required=True, help="temperature of spec.toml in C")
    parser.add_argument("--path", type=Path, required=True, help="OpenSTA report_checks -format full with input pins")
    parser.add_argument("--report", type=Path, required=True)
    parser.add_argument("--block", type=Path, default=BLOCK)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--skew", action="store_true", help="add the skew study of the adder's input pairs")
    parser.add_argument("--stage", help="an instance of the path to simulate alone as well")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        block = read_block(args.block / f"{DESIGN}.routed.v")
        path_points, delays = points_from_report(args.path, block)
        result = run(path_points, (args.corner, args.temp), args.runs, args.block, args.extracted, args.ngspice,
                     args.jobs, args.skew, args.stage)
        command = "python -m attune.pathbench " + " ".join(argv if argv is not None else sys.argv[1:])
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(report(result, points_of(path_points), delays, command))
        args.report.with_suffix(".json").write_text(json.dumps(result, indent=1) + "\n")
    except PathBenchError as error:
        print(f"attune pathbench: {error}", file=sys.stderr)
        return 1
    print(f"{args.report}: path {result['path_ns']} ns, {result['cpu_s']:.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
