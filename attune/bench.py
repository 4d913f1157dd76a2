import argparse
import bisect
import math
import os
import shutil
import sys
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from attune.model import respond
from attune.topology import TOPOLOGIES

ROOT = Path(__file__).resolve().parent.parent
ADDER = "attune_srpl_fa_x1"
XOR2 = "attune_srpl_xor2_x1"
INPUT = "attune_srpl_in_x1"
KIT_XOR2 = "sg13g2_xor2_1"
STEP_NS = 0.01
TRUTH_HOLD_NS = 4.0

# cascade timing
START_NS = 1.0
CASCADE_EDGE_NS = 0.03
CASCADE_READ_NS = 0.05
CASCADE_STAGES = 4
# A A_N B B_N of the chain; with A and B different, CI flips the sum and the carry latch
CASCADE_AB = {"same": ("vss", "high", "vss", "high"), "differ": ("high", "vss", "vss", "high")}
# B of the chained XOR2s: Y follows A, or inverts it
XOR2_CASCADE_B = {"follow": 0, "invert": 1}

# truth timing; samples fall on the linearized grid
TRUTH_EDGE_NS = 0.05
TRUTH_GRID_NS = 0.1
TRUTH_VARIANTS = ("adder", "input")
XOR2_TRUTH_VARIANTS = ("xor2", "input")
# drivers and loads read right within this share of VDD of their rail
RAIL_SHARE = 0.1


class BenchError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    nets: dict
    role: str


@dataclass(frozen=True)
class KitCell:
    inputs: tuple
    outputs: tuple
    ports: tuple
    logic: object


# kit cells of the comparison benches, with the port order of the kit's netlist
KIT_CELLS = {
    KIT_XOR2: KitCell(("A", "B"), ("X",), ("X", "A", "B", "VDD", "VSS"),
                      lambda vector: {"X": vector["A"] ^ vector["B"]}),
}


def spec(path=None):
    return tomllib.loads(Path(path or ROOT / "spec.toml").read_text())


# folders of size tables; a sweep adds its own for the points that it draws
SIZE_FOLDERS = [ROOT / "sizes"]


@cache
def topology_of(cell):
    if cell in KIT_CELLS:
        return KIT_CELLS[cell]
    for folder in SIZE_FOLDERS:
        path = folder / f"{cell}.toml"
        if path.is_file():
            return TOPOLOGIES[tomllib.loads(path.read_text())["topology"]]()
    raise BenchError(f"{SIZE_FOLDERS[0] / f'{cell}.toml'}: no size table for {cell}")


def de_bruijn(symbols, order):
    sequence, word = [], [0] * (order + 1)

    def extend(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for value in range(word[t - p] + 1, symbols):
            word[t] = value
            extend(t + 1, t)

    extend(1, 1)
    # the cyclic sequence opened into a path: every ordered pair once
    return sequence + sequence[:order - 1]


def settle(instances, levels):
    levels = dict(levels)
    for instance in instances:
        topology = topology_of(instance.cell)
        vector = {port: levels[instance.nets[port]] for port in topology.inputs}
        if isinstance(topology, KitCell):
            outputs = topology.logic(vector)
        elif topology.networks:
            outputs = respond(topology, vector)
        else:
            outputs = {"Y": vector["A"], "Y_N": 1 - vector["A"]}
        for port, value in outputs.items():
            if value is None:
                raise BenchError(f"the model leaves {instance.name}.{port} undriven")
            levels[instance.nets[port]] = value
    return levels


def outputs(instance):
    return [(port, instance.nets[port]) for port in topology_of(instance.cell).outputs]


def rail(level):
    return "high" if level else "vss"


def pair(port, net, ports):
    nets = {port: net}
    if f"{port}_N" in ports:
        nets[f"{port}_N"] = f"{net}_n"
    return nets


def tie(port, level, ports):
    nets = {port: rail(level)}
    if f"{port}_N" in ports:
        nets[f"{port}_N"] = rail(1 - level)
    return nets


def instance_line(instance):
    ports = topology_of(instance.cell).ports
    return f"x{instance.name} " + " ".join(instance.nets[port] for port in ports) + f" {instance.cell}\n"


def pwl(name, net, points):
    text = f"v{name} {net} 0 pwl("
    for index, (time, level) in enumerate(points):
        text += ("\n+ " if index % 8 == 0 else " ") + f"{time:.3f}n {'{vdd}' if level else '0'}"
    return text + ")\n"


def wave(levels, starts, edge):
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], starts):
        points += [(start, points[-1][1]), (start + edge, level)]
    return points


def rails():
    return "vdd vdd 0 {vdd}\nvss vss 0 0\nvhigh high 0 {vdd}\n"


def control(lines):
    return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + "".join(f"{line}\n" for line in lines) + ".endc\n.end\n"


def vectors(nets):
    return " ".join(f"v({net})" for net in nets)


# cascade bench

def cascade_instances(cell, state):
    a, a_n, b, b_n = CASCADE_AB[state]
    chain = [f"{state}_c{stage}" for stage in range(CASCADE_STAGES + 1)]
    instances = []
    for stage in range(CASCADE_STAGES):
        role = "driver" if stage == 0 else "load" if stage == CASCADE_STAGES - 1 else "measured"
        instances.append(Instance(f"{state}_{stage}", cell, {
            "A": a, "A_N": a_n, "B": b, "B_N": b_n,
            "CI": chain[stage], "CI_N": f"{chain[stage]}_n",
            "S": chain[stage + 1], "S_N": f"{chain[stage + 1]}_n",
            "CO": f"{state}_co{stage}", "CO_N": f"{state}_co{stage}_n",
            "VDD": f"{state}_vdd" if role == "measured" else "vdd", "VSS": "vss"}, role))
        if stage < CASCADE_STAGES - 1:
            side = f"{state}_side{stage}"
            instances.append(Instance(side, cell, {
                "A": chain[stage + 1], "A_N": f"{chain[stage + 1]}_n", "B": "vss", "B_N": "high",
                "CI": "vss", "CI_N": "high", "S": f"{side}_s", "S_N": f"{side}_s_n",
                "CO": f"{side}_co", "CO_N": f"{side}_co_n", "VDD": "vdd", "VSS": "vss"}, "load"))
    return instances


def xor2_cascade_instances(cell, state):
    # each output drives A of the next gate and B of a side gate, whose A is held low
    topology = topology_of(cell)
    ports, out = topology.ports, topology.outputs[0]
    chain = [f"{state}_c{stage}" for stage in range(CASCADE_STAGES + 1)]
    instances = []
    for stage in range(CASCADE_STAGES):
        role = "driver" if stage == 0 else "load" if stage == CASCADE_STAGES - 1 else "measured"
        nets = pair("A", chain[stage], ports) | tie("B", XOR2_CASCADE_B[state], ports)
        nets |= pair(out, chain[stage + 1], ports)
        nets |= {"VDD": f"{state}_vdd" if role == "measured" else "vdd", "VSS": "vss"}
        instances.append(Instance(f"{state}_{stage}", cell, nets, role))
        if stage < CASCADE_STAGES - 1:
            side = f"{state}_side{stage}"
            nets = tie("A", 0, ports) | pair("B", chain[stage + 1], ports) | pair(out, f"{side}_y", ports)
            instances.append(Instance(side, cell, nets | {"VDD": "vdd", "VSS": "vss"}, "load"))
    return instances


class Cascade:
    name = "fa_cascade"
    states = tuple(CASCADE_AB)
    writer = "decks"

    def __init__(self, cell=ADDER, hold_ns=None):
        self.cell = cell
        self.hold = spec()["swing"]["hold_ns"] if hold_ns is None else hold_ns
        self.stop = START_NS + 2 * self.hold
        self.starts = [START_NS, START_NS + self.hold]
        self.reads = [START_NS + self.hold - CASCADE_READ_NS, self.stop - CASCADE_READ_NS]
        self.instances = {state: self.build(state) for state in self.states}
        self.levels = {}
        for state, instances in self.instances.items():
            self.levels[state] = [settle(instances, {"vss": 0, "high": 1, f"{state}_c0": c0, f"{state}_c0_n": 1 - c0})
                                  for c0 in (1, 0)]

    def build(self, state):
        return cascade_instances(self.cell, state)

    def measured(self, state):
        return [instance for instance in self.instances[state] if instance.role == "measured"]

    def sources(self, state):
        used = {net for instance in self.instances[state] for net in instance.nets.values()}
        return [(net, level) for net, level in ((f"{state}_c0", 1), (f"{state}_c0_n", 0)) if net in used]

    def nets(self, state):
        nets = [f"{state}_c1", f"{state}_vdd"]
        for instance in self.measured(state):
            nets += [net for _, net in outputs(instance)]
        return nets

    def deck(self, header=""):
        text = (f"{self.name} bench of {self.cell}, written by python -m attune.bench {self.writer}\n"
                + header + rails())
        for state, instances in self.instances.items():
            text += f"v{state}_vdd {state}_vdd 0 {{vdd}}\n"
            for net, level in self.sources(state):
                text += pwl(net, net, wave([1 - level, level, 1 - level], self.starts, CASCADE_EDGE_NS))
            text += "".join(instance_line(instance) for instance in instances)
        saved = ["v(vdd)"]
        for state in self.states:
            saved += [vectors(self.nets(state)), f"i(v{state}_vdd)"]
        text += f".tran {STEP_NS * 1000:g}p {self.stop:g}n 0 {STEP_NS * 1000:g}p\n"
        return text + control(["run", f"wrdata {self.name}.txt " + " ".join(saved)])

    def figures(self, table, swing_min=None):
        swing_min = spec()["swing"]["min"] if swing_min is None else swing_min
        vdd = table.last("v(vdd)")
        results = {state: self.state_figures(table, state, vdd, swing_min) for state in self.states}
        figures = worse(*results.values())
        for state, result in results.items():
            figures.update({f"{state}_{name}": value for name, value in result.items()})
        return figures

    def state_figures(self, table, state, vdd, swing_min):
        first, second = self.levels[state]
        swings = []
        for instance in self.measured(state):
            for _, net in outputs(instance):
                if first[net] == second[net]:
                    continue
                high, low = (0, 1) if first[net] else (1, 0)
                values = table.column(f"v({net})")
                swings.append((table.at(values, self.reads[high]) - table.at(values, self.reads[low])) / vdd)
        if not swings:
            raise BenchError(f"no measured output of the {state} cascade toggles")
        result = {"flipped": int(min(swings) >= swing_min), "swing": min(swings)}

        delays = {}
        source, target = f"{state}_c1", f"{state}_c3"
        windows = [(self.starts[0], self.starts[1]), (self.starts[1], self.stop)]
        for index, (begin, end) in enumerate(windows):
            rising = bool(self.levels[state][index][source])
            if rising != bool(self.levels[state][index][target]):
                raise BenchError(f"the {state} cascade inverts over two stages")
            trigger = table.crossing(f"v({source})", vdd / 2, rising, begin, end)
            arrival = table.crossing(f"v({target})", vdd / 2, rising, begin, end)
            if trigger is not None and arrival is not None and arrival > trigger:
                delays["rise" if rising else "fall"] = (arrival - trigger) * 1e12
        if result["flipped"]:
            if len(delays) != 2:
                raise BenchError(f"the {state} cascade flipped but an edge has no crossing")
            result["delay_ps"] = max(delays.values())
            result.update({f"{edge}_ps": value for edge, value in delays.items()})

        charge = -table.integral(f"i(v{state}_vdd)", START_NS, self.stop)
        result["energy_fj"] = charge * table.last(f"v({state}_vdd)") / len(self.measured(state)) * 1e15
        return result


def worse(first, second):
    figures = {
        "flipped": min(first["flipped"], second["flipped"]),
        "swing": min(first["swing"], second["swing"]),
        "energy_fj": max(first["energy_fj"], second["energy_fj"]),
    }
    if figures["flipped"]:
        figures["delay_ps"] = max(first["delay_ps"], second["delay_ps"])
    return figures


class XorCascade(Cascade):
    name = "xor2_cascade"
    states = tuple(XOR2_CASCADE_B)

    def __init__(self, cell=XOR2, hold_ns=None):
        super().__init__(cell, hold_ns)

    def build(self, state):
        return xor2_cascade_instances(self.cell, state)


class KitCascade(XorCascade):
    name = "xor2_kit_cascade"
    writer = "kit"

    def __init__(self, cell=KIT_XOR2, hold_ns=None):
        super().__init__(cell, hold_ns)


def kit_header(process, temp, vdd):
    # plain ngspice finds the models and the kit's cells through the kit's .spiceinit
    return (f".lib cornerMOSlv.lib mos_{process}\n.temp {temp:g}\n.param vdd={vdd:g}\n"
            ".include sg13g2_stdcell.spice\n")


# driven truth bench

def adder_loads(cell, prefix):
    # each output feeds CI of an adder whose A and B differ, and A of another
    instances = []
    for out in ("s", "co"):
        net = f"{prefix}_{out}"
        for load, ports in (("carry", {"A": "high", "A_N": "vss", "CI": net, "CI_N": f"{net}_n"}),
                            ("control", {"A": net, "A_N": f"{net}_n", "CI": "vss", "CI_N": "high"})):
            name = f"{prefix}_{load}_{out}"
            instances.append(Instance(name, cell, ports | {
                "B": "vss", "B_N": "high", "S": f"{name}_s", "S_N": f"{name}_s_n",
                "CO": f"{name}_co", "CO_N": f"{name}_co_n", "VDD": "vdd", "VSS": "vss"}, "load"))
    return instances


def xor2_loads(cell, prefix):
    # A of one XOR2 and B of another, as in the cascade
    ports = topology_of(cell).ports
    net = f"{prefix}_y"
    instances = []
    for load, nets in (("pass", pair("A", net, ports) | tie("B", 0, ports)),
                       ("control", tie("A", 0, ports) | pair("B", net, ports))):
        name = f"{prefix}_{load}_y"
        instances.append(Instance(name, cell, nets | pair("Y", f"{name}_y", ports) | {"VDD": "vdd", "VSS": "vss"},
                                  "load"))
    return instances


def truth_instances(cell, driver, variant):
    instances = []
    inputs = {}
    for name in ("a", "b", "ci"):
        net = f"{variant}_{name}"
        instances.append(Instance(f"{variant}_in_{name}", driver, {
            "A": f"source_{name}", "Y": net, "Y_N": f"{net}_n", "VDD": "vdd", "VSS": "vss"}, "driver"))
        if variant == "adder":
            # a sum of A = B = 0 follows CI
            drive = f"{variant}_drive_{name}"
            instances.append(Instance(drive, cell, {
                "A": "vss", "A_N": "high", "B": "vss", "B_N": "high", "CI": net, "CI_N": f"{net}_n",
                "S": f"{drive}_s", "S_N": f"{drive}_s_n", "CO": f"{drive}_co", "CO_N": f"{drive}_co_n",
                "VDD": "vdd", "VSS": "vss"}, "driver"))
            net = f"{drive}_s"
        inputs[name] = net
    nets = {"A": inputs["a"], "B": inputs["b"], "CI": inputs["ci"]}
    nets.update({f"{port}_N": f"{net}_n" for port, net in list(nets.items())})
    nets.update({"S": f"{variant}_s", "S_N": f"{variant}_s_n", "CO": f"{variant}_co", "CO_N": f"{variant}_co_n",
                 "VDD": "vdd", "VSS": "vss"})
    instances.append(Instance(f"{variant}_test", cell, nets, "test"))
    return instances + adder_loads(cell, variant)


def xor2_truth_instances(cell, driver, variant):
    ports = topology_of(cell).ports
    instances = []
    inputs = {}
    for name in ("a", "b"):
        net = f"{variant}_{name}"
        instances.append(Instance(f"{variant}_in_{name}", driver, {
            "A": f"source_{name}", "Y": net, "Y_N": f"{net}_n", "VDD": "vdd", "VSS": "vss"}, "driver"))
        if variant == "xor2":
            # with B = 0, Y follows A
            drive = f"{variant}_drive_{name}"
            instances.append(Instance(drive, cell, pair("A", net, ports) | tie("B", 0, ports)
                                      | pair("Y", f"{drive}_y", ports) | {"VDD": "vdd", "VSS": "vss"}, "driver"))
            net = f"{drive}_y"
        inputs[name] = net
    nets = pair("A", inputs["a"], ports) | pair("B", inputs["b"], ports) | pair("Y", f"{variant}_y", ports)
    instances.append(Instance(f"{variant}_test", cell, nets | {"VDD": "vdd", "VSS": "vss"}, "test"))
    return instances + xor2_loads(cell, variant)


def chain_instances(adder, xor, driver):
    ports = topology_of(xor).ports
    instances = []
    for name in ("a", "b", "ci", "negate"):
        instances.append(Instance(f"chain_in_{name}", driver, {
            "A": f"source_{name}", "Y": f"chain_{name}", "Y_N": f"chain_{name}_n", "VDD": "vdd", "VSS": "vss"},
            "driver"))

    # the negate reaches the control of the XOR2 on A; the other two pass their input unchanged
    for name in ("a", "b", "ci"):
        control = pair("B", "chain_negate", ports) if name == "a" else tie("B", 0, ports)
        nets = pair("A", f"chain_{name}", ports) | control | pair("Y", f"chain_xor_{name}", ports)
        instances.append(Instance(f"chain_xor_{name}", xor, nets | {"VDD": "vdd", "VSS": "vss"}, "test"))

    nets = {"A": "chain_xor_a", "B": "chain_xor_b", "CI": "chain_xor_ci"}
    nets.update({f"{port}_N": f"{net}_n" for port, net in list(nets.items())})
    nets.update({"S": "chain_s", "S_N": "chain_s_n", "CO": "chain_co", "CO_N": "chain_co_n",
                 "VDD": "vdd", "VSS": "vss"})
    instances.append(Instance("chain_adder", adder, nets, "test"))
    return instances + adder_loads(adder, "chain")


class Truth:
    name = "fa_truth"
    sources = ("a", "b", "ci")
    variants = TRUTH_VARIANTS

    def __init__(self, cell=ADDER, driver=INPUT, hold_ns=TRUTH_HOLD_NS):
        self.cell = cell
        self.driver = driver
        self.hold = hold_ns
        self.states = self.sequence()
        self.stop = len(self.states) * hold_ns
        self.starts = [index * hold_ns for index in range(1, len(self.states))]
        self.reads = [(index + 1) * hold_ns - TRUTH_GRID_NS for index in range(len(self.states))]
        self.instances = {variant: self.build(variant) for variant in self.variants}
        self.levels = []
        for state in self.states:
            sources = {f"source_{name}": (state >> bit) & 1 for bit, name in enumerate(self.sources)}
            levels = {"vss": 0, "high": 1} | sources
            for instances in self.instances.values():
                levels = settle(instances, levels)
            self.levels.append(levels)

    def sequence(self):
        return de_bruijn(2 ** len(self.sources), 2)

    def build(self, variant):
        return truth_instances(self.cell, self.driver, variant)

    def pins(self, variant):
        return [(instance, port, net) for instance in self.instances[variant] for port, net in outputs(instance)]

    def deck(self):
        text = (f"{self.name} bench of {self.cell}, written by python -m attune.bench decks\n"
                + rails())
        for bit, name in enumerate(self.sources):
            levels = [(state >> bit) & 1 for state in self.states]
            text += pwl(f"source_{name}", f"source_{name}", wave(levels, self.starts, TRUTH_EDGE_NS))
        for instances in self.instances.values():
            text += "".join(instance_line(instance) for instance in instances)
        saved = "v(vdd) " + " ".join(vectors([net for _, _, net in self.pins(variant)]) for variant in self.variants)
        # the states are read settled, so the step is left to ngspice; a 10 ps limit cost four times the run time
        # trapezoidal integration stalled at 56 ns at tt 27 C on the planner's adder (timestep too
        # small at adder_a_n), so the truth bench integrates with gear
        text += ".option method=gear\n"
        text += f".tran {TRUTH_GRID_NS * 1000:g}p {self.stop:g}n\n"
        return text + control(["run", f"linearize {saved}", f"wrdata {self.name}.txt {saved}"])

    def figures(self, table, swing_min=None):
        swing_min = spec()["swing"]["min"] if swing_min is None else swing_min
        vdd = table.last("v(vdd)")
        figures = {"mismatches": 0}
        weakest = None
        for variant in self.variants:
            wrong = set()
            for instance, port, net in self.pins(variant):
                if port.endswith("_N"):
                    continue
                true, complement = table.column(f"v({net})"), table.column(f"v({net}_n)")
                for index, read in enumerate(self.reads):
                    expected = self.levels[index][net]
                    high, low = (true, complement) if expected else (complement, true)
                    high, low = table.sample(high, read), table.sample(low, read)
                    if instance.role == "test":
                        swing = (high - low) / vdd
                        weakest = swing if weakest is None else min(weakest, swing)
                        right = swing >= swing_min
                    else:
                        right = high >= (1 - RAIL_SHARE) * vdd and low <= RAIL_SHARE * vdd
                    if not right:
                        wrong.add(index)
            if len(self.variants) > 1:
                figures[f"{variant}_driven_mismatches"] = len(wrong)
            figures["mismatches"] += len(wrong)
        figures["swing"] = weakest
        return figures


class XorTruth(Truth):
    name = "xor2_truth"
    sources = ("a", "b")
    variants = XOR2_TRUTH_VARIANTS

    def __init__(self, cell=XOR2, driver=INPUT, hold_ns=TRUTH_HOLD_NS):
        super().__init__(cell, driver, hold_ns)

    def build(self, variant):
        return xor2_truth_instances(self.cell, self.driver, variant)


class ChainTruth(Truth):
    name = "chain_truth"
    sources = ("a", "b", "ci", "negate")
    variants = ("chain",)

    def __init__(self, cell=ADDER, xor=XOR2, driver=INPUT, hold_ns=TRUTH_HOLD_NS):
        self.xor = xor
        super().__init__(cell, driver, hold_ns)

    def sequence(self):
        # every ordered pair of the adder's states with the negate low, then every ordered pair of negate
        # and A with B = CI = 0; the second path starts from the all-low state that ends the first
        adder = de_bruijn(8, 2)
        negate = [(value & 1) | (value >> 1) << 3 for value in de_bruijn(4, 2)]
        return adder + negate[1:]

    def build(self, variant):
        return chain_instances(self.cell, self.xor, self.driver)


# skew of the input cell

SKEW_HOLD_NS = 4.0
SKEW_EDGE_NS = 0.05


def skew_instances(driver, adder):
    instances = [Instance("in", driver, {"A": "source_a", "Y": "in_y", "Y_N": "in_y_n", "VDD": "vdd", "VSS": "vss"},
                          "test")]
    # the pair feeds CI of an adder whose A and B differ, and A of another, as the truth bench loads
    for load, ports in (("carry", {"A": "high", "A_N": "vss", "CI": "in_y", "CI_N": "in_y_n"}),
                        ("control", {"A": "in_y", "A_N": "in_y_n", "CI": "vss", "CI_N": "high"})):
        name = f"in_{load}"
        instances.append(Instance(name, adder, ports | {
            "B": "vss", "B_N": "high", "S": f"{name}_s", "S_N": f"{name}_s_n",
            "CO": f"{name}_co", "CO_N": f"{name}_co_n", "VDD": "vdd", "VSS": "vss"}, "load"))
    return instances


class Skew:
    def __init__(self, cell=INPUT, adder=ADDER, hold_ns=SKEW_HOLD_NS):
        self.cell = cell
        self.hold = hold_ns
        self.starts = [START_NS, START_NS + hold_ns]
        self.stop = START_NS + 2 * hold_ns
        self.instances = skew_instances(cell, adder)

    def deck(self):
        text = f"in_skew bench of {self.cell}, written by python -m attune.bench decks\n" + rails()
        text += pwl("source_a", "source_a", wave([0, 1, 0], self.starts, SKEW_EDGE_NS))
        text += "".join(instance_line(instance) for instance in self.instances)
        saved = "v(vdd) v(source_a) v(in_y) v(in_y_n)"
        text += f".tran {STEP_NS * 1000:g}p {self.stop:g}n 0 {STEP_NS * 1000:g}p\n"
        return text + control(["run", f"wrdata in_skew.txt {saved}"])

    def figures(self, table):
        vdd = table.last("v(vdd)")
        figures = {}
        windows = [("rise", self.starts[0], self.starts[1]), ("fall", self.starts[1], self.stop)]
        for edge, begin, end in windows:
            rising = edge == "rise"
            times = {}
            for name, direction in (("source_a", rising), ("in_y", rising), ("in_y_n", not rising)):
                times[name] = table.crossing(f"v({name})", vdd / 2, direction, begin, end)
                if times[name] is None:
                    raise BenchError(f"v({name}) does not cross VDD/2 after A {edge}s")
            figures[f"y_{edge}_ps"] = (times["in_y"] - times["source_a"]) * 1e12
            figures[f"y_n_{edge}_ps"] = (times["in_y_n"] - times["source_a"]) * 1e12
            figures[f"skew_{edge}_ps"] = abs(times["in_y"] - times["in_y_n"]) * 1e12
        figures["skew_ps"] = max(figures["skew_rise_ps"], figures["skew_fall_ps"])
        return figures


# ngspice tables

class Table:
    def __init__(self, names, rows):
        self.names = names
        self.columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
        self.time = self.columns[names[0]]

    def column(self, name):
        if name not in self.columns:
            raise BenchError(f"vector {name} is missing from the simulation output")
        return self.columns[name]

    def last(self, name):
        return self.column(name)[-1]

    def at(self, values, time_ns):
        time = time_ns * 1e-9
        index = bisect.bisect_left(self.time, time)
        if index == 0 or index >= len(self.time):
            raise BenchError(f"{time_ns} ns is outside the simulated time")
        t0, t1 = self.time[index - 1], self.time[index]
        v0, v1 = values[index - 1], values[index]
        return v0 + (v1 - v0) * (time - t0) / (t1 - t0)

    def sample(self, values, time_ns):
        # a point of the linearized grid, read without interpolation
        time = time_ns * 1e-9
        index = bisect.bisect_left(self.time, time - 1e-12)
        if index >= len(self.time) or abs(self.time[index] - time) > 1e-12:
            raise BenchError(f"{time_ns} ns is not a point of the simulation output")
        return values[index]

    def crossing(self, name, level, rising, begin_ns, end_ns):
        # the last crossing in the window, so a glitch before the final edge is passed over
        values = self.column(name)
        begin, end = begin_ns * 1e-9, end_ns * 1e-9
        found = None
        for index in range(max(1, bisect.bisect_left(self.time, begin)), len(self.time)):
            if self.time[index] > end:
                break
            v0, v1 = values[index - 1], values[index]
            if (v0 < level <= v1) if rising else (v0 > level >= v1):
                t0, t1 = self.time[index - 1], self.time[index]
                found = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
        return found

    def integral(self, name, begin_ns, end_ns):
        values = self.column(name)
        begin, end = begin_ns * 1e-9, end_ns * 1e-9
        points = [(begin, self.at(values, begin_ns))]
        first = bisect.bisect_right(self.time, begin)
        last = bisect.bisect_left(self.time, end)
        points += list(zip(self.time[first:last], values[first:last]))
        points.append((end, self.at(values, end_ns) if end < self.time[-1] else values[-1]))
        return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def read_table(path, stop_ns):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no simulation output")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path}: empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} values where {len(names)} are named")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in rows[-1]):
            raise BenchError(f"{path}:{number}: a value is not finite")
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    if rows[-1][0] < stop_ns * 1e-9 * (1 - 1e-6):
        raise BenchError(f"{path}: ends at {rows[-1][0] * 1e9:.3f} ns, before {stop_ns:g} ns")
    return Table(names, rows)


BENCHES = {
    "fa_cascade": Cascade, "fa_truth": Truth, "in_skew": Skew,
    "xor2_cascade": XorCascade, "xor2_truth": XorTruth, "chain_truth": ChainTruth,
}
# run with plain ngspice for comparison, outside sign-off
KIT_BENCHES = {"xor2_kit_cascade": KitCascade}


def write_decks(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, bench in BENCHES.items():
        (folder / f"{name}.sp").write_text(bench().deck())


def write_kit_deck(name, process, temp, folder):
    supply = spec()["supply"]
    if process not in supply:
        raise BenchError(f"spec.toml gives no supply for process {process}")
    root = os.environ.get("PDK_ROOT")
    init = Path(root or ".") / os.environ.get("PDK", "ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"
    if not root or not init.is_file():
        raise BenchError(f"{init}: no ngspice init of the kit; set PDK_ROOT and PDK")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(init, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(KIT_BENCHES[name]().deck(kit_header(process, temp, supply[process])))


def post(name, folder):
    bench = (BENCHES | KIT_BENCHES)[name]()
    figures = bench.figures(read_table(Path(folder) / f"{name}.txt", bench.stop))
    return "".join(f"{key} = {value:.6g}\n" if isinstance(value, float) else f"{key} = {value}\n"
                   for key, value in figures.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m attune.bench")
    commands = parser.add_subparsers(dest="command", required=True)
    decks = commands.add_parser("decks", help="write the bench decks")
    decks.add_argument("--out", default=str(ROOT / "benches"))
    after = commands.add_parser("post", help="print the figures of one simulated bench")
    after.add_argument("bench", choices=sorted(BENCHES | KIT_BENCHES))
    after.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    kit = commands.add_parser("kit", help="write a comparison deck of kit cells for plain ngspice")
    kit.add_argument("bench", choices=sorted(KIT_BENCHES))
    kit.add_argument("process")
    kit.add_argument("temp", type=float)
    kit.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "decks":
            write_decks(args.out)
        elif args.command == "kit":
            write_kit_deck(args.bench, args.process, args.temp, args.out)
        else:
            sys.stdout.write(post(args.bench, args.dir))
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
