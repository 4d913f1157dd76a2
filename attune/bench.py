import argparse
import bisect
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from attune.model import respond
from attune.topology import TOPOLOGIES

ROOT = Path(__file__).resolve().parent.parent
ADDER = "attune_srpl_fa_x1"
INPUT = "attune_srpl_in_x1"
STEP_NS = 0.01
TRUTH_HOLD_NS = 4.0

# cascade timing
START_NS = 1.0
CASCADE_EDGE_NS = 0.03
CASCADE_READ_NS = 0.05
CASCADE_STAGES = 4
# A A_N B B_N of the chain; with A and B different, CI flips the sum and the carry latch
CASCADE_AB = {"same": ("vss", "high", "vss", "high"), "differ": ("high", "vss", "vss", "high")}

# truth timing; samples fall on the linearized grid
TRUTH_EDGE_NS = 0.05
TRUTH_GRID_NS = 0.1
TRUTH_VARIANTS = ("adder", "input")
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


def spec(path=None):
    return tomllib.loads(Path(path or ROOT / "spec.toml").read_text())


@cache
def topology_of(cell):
    path = ROOT / "sizes" / f"{cell}.toml"
    if not path.is_file():
        raise BenchError(f"{path}: no size table for {cell}")
    return TOPOLOGIES[tomllib.loads(path.read_text())["topology"]]()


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
        if topology.networks:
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


class Cascade:
    def __init__(self, cell=ADDER, hold_ns=None):
        self.cell = cell
        self.hold = spec()["swing"]["hold_ns"] if hold_ns is None else hold_ns
        self.stop = START_NS + 2 * self.hold
        self.starts = [START_NS, START_NS + self.hold]
        self.reads = [START_NS + self.hold - CASCADE_READ_NS, self.stop - CASCADE_READ_NS]
        self.instances = {state: cascade_instances(cell, state) for state in CASCADE_AB}
        self.levels = {}
        for state, instances in self.instances.items():
            self.levels[state] = [settle(instances, {"vss": 0, "high": 1, f"{state}_c0": c0, f"{state}_c0_n": 1 - c0})
                                  for c0 in (1, 0)]

    def measured(self, state):
        return [instance for instance in self.instances[state] if instance.role == "measured"]

    def nets(self, state):
        nets = [f"{state}_c1", f"{state}_vdd"]
        for instance in self.measured(state):
            nets += [net for _, net in outputs(instance)]
        return nets

    def deck(self):
        text = (f"fa_cascade bench of {self.cell}, written by python -m attune.bench decks\n"
                + rails())
        for state, instances in self.instances.items():
            text += f"v{state}_vdd {state}_vdd 0 {{vdd}}\n"
            for net, level in ((f"{state}_c0", 1), (f"{state}_c0_n", 0)):
                text += pwl(net, net, wave([1 - level, level, 1 - level], self.starts, CASCADE_EDGE_NS))
            text += "".join(instance_line(instance) for instance in instances)
        saved = ["v(vdd)"]
        for state in CASCADE_AB:
            saved += [vectors(self.nets(state)), f"i(v{state}_vdd)"]
        text += f".tran {STEP_NS * 1000:g}p {self.stop:g}n 0 {STEP_NS * 1000:g}p\n"
        return text + control(["run", "wrdata fa_cascade.txt " + " ".join(saved)])

    def figures(self, table, swing_min=None):
        swing_min = spec()["swing"]["min"] if swing_min is None else swing_min
        vdd = table.last("v(vdd)")
        results = {state: self.state_figures(table, state, vdd, swing_min) for state in CASCADE_AB}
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


# driven truth bench

def truth_instances(cell, driver, variant):
    instances = []
    inputs = {}
    for name in ("a", "b", "ci"):
        pair = f"{variant}_{name}"
        instances.append(Instance(f"{variant}_in_{name}", driver, {
            "A": f"source_{name}", "Y": pair, "Y_N": f"{pair}_n", "VDD": "vdd", "VSS": "vss"}, "driver"))
        if variant == "adder":
            # a sum of A = B = 0 follows CI
            drive = f"{variant}_drive_{name}"
            instances.append(Instance(drive, cell, {
                "A": "vss", "A_N": "high", "B": "vss", "B_N": "high", "CI": pair, "CI_N": f"{pair}_n",
                "S": f"{drive}_s", "S_N": f"{drive}_s_n", "CO": f"{drive}_co", "CO_N": f"{drive}_co_n",
                "VDD": "vdd", "VSS": "vss"}, "driver"))
            pair = f"{drive}_s"
        inputs[name] = pair
    nets = {"A": inputs["a"], "B": inputs["b"], "CI": inputs["ci"]}
    nets.update({f"{port}_N": f"{net}_n" for port, net in list(nets.items())})
    nets.update({"S": f"{variant}_s", "S_N": f"{variant}_s_n", "CO": f"{variant}_co", "CO_N": f"{variant}_co_n",
                 "VDD": "vdd", "VSS": "vss"})
    instances.append(Instance(f"{variant}_test", cell, nets, "test"))

    # each output feeds CI of an adder whose A and B differ, and A of another
    for out in ("s", "co"):
        pair = f"{variant}_{out}"
        for load, ports in (("carry", {"A": "high", "A_N": "vss", "CI": pair, "CI_N": f"{pair}_n"}),
                            ("control", {"A": pair, "A_N": f"{pair}_n", "CI": "vss", "CI_N": "high"})):
            name = f"{variant}_{load}_{out}"
            instances.append(Instance(name, cell, ports | {
                "B": "vss", "B_N": "high", "S": f"{name}_s", "S_N": f"{name}_s_n",
                "CO": f"{name}_co", "CO_N": f"{name}_co_n", "VDD": "vdd", "VSS": "vss"}, "load"))
    return instances


class Truth:
    def __init__(self, cell=ADDER, driver=INPUT, hold_ns=TRUTH_HOLD_NS):
        self.cell = cell
        self.hold = hold_ns
        self.states = de_bruijn(8, 2)
        self.stop = len(self.states) * hold_ns
        self.starts = [index * hold_ns for index in range(1, len(self.states))]
        self.reads = [(index + 1) * hold_ns - TRUTH_GRID_NS for index in range(len(self.states))]
        self.instances = {variant: truth_instances(cell, driver, variant) for variant in TRUTH_VARIANTS}
        self.levels = []
        for state in self.states:
            sources = {f"source_{name}": (state >> bit) & 1 for bit, name in enumerate(("a", "b", "ci"))}
            levels = {"vss": 0, "high": 1} | sources
            for instances in self.instances.values():
                levels = settle(instances, levels)
            self.levels.append(levels)

    def pins(self, variant):
        return [(instance, port, net) for instance in self.instances[variant] for port, net in outputs(instance)]

    def deck(self):
        text = (f"fa_truth bench of {self.cell}, written by python -m attune.bench decks\n"
                + rails())
        for bit, name in enumerate(("a", "b", "ci")):
            levels = [(state >> bit) & 1 for state in self.states]
            text += pwl(f"source_{name}", f"source_{name}", wave(levels, self.starts, TRUTH_EDGE_NS))
        for instances in self.instances.values():
            text += "".join(instance_line(instance) for instance in instances)
        saved = "v(vdd) " + " ".join(vectors([net for _, _, net in self.pins(variant)]) for variant in TRUTH_VARIANTS)
        # the states are read settled, so the step is left to ngspice; a 10 ps limit cost four times the run time
        text += f".tran {TRUTH_GRID_NS * 1000:g}p {self.stop:g}n\n"
        return text + control(["run", f"linearize {saved}", f"wrdata fa_truth.txt {saved}"])

    def figures(self, table, swing_min=None):
        swing_min = spec()["swing"]["min"] if swing_min is None else swing_min
        vdd = table.last("v(vdd)")
        figures = {"mismatches": 0}
        weakest = None
        for variant in TRUTH_VARIANTS:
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
            figures[f"{variant}_driven_mismatches"] = len(wrong)
            figures["mismatches"] += len(wrong)
        figures["swing"] = weakest
        return figures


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


BENCHES = {"fa_cascade": Cascade, "fa_truth": Truth, "in_skew": Skew}


def write_decks(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, bench in BENCHES.items():
        (folder / f"{name}.sp").write_text(bench().deck())


def post(name, folder):
    bench = BENCHES[name]()
    figures = bench.figures(read_table(Path(folder) / f"{name}.txt", bench.stop))
    return "".join(f"{key} = {value:.6g}\n" if isinstance(value, float) else f"{key} = {value}\n"
                   for key, value in figures.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m attune.bench")
    commands = parser.add_subparsers(dest="command", required=True)
    decks = commands.add_parser("decks", help="write the bench decks")
    decks.add_argument("--out", default=str(ROOT / "benches"))
    after = commands.add_parser("post", help="print the figures of one simulated bench")
    after.add_argument("bench", choices=sorted(BENCHES))
    after.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        if args.command == "decks":
            write_decks(args.out)
        else:
            sys.stdout.write(post(args.bench, args.dir))
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
