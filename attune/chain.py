import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from attune import pathbench
from attune.bench import ROOT
from attune.corners import CORNERS
from attune.tables import write_atomic

LIB = ROOT / "lib"
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "chain"
EXTRACT_COMMAND = "signoff extract signoff/attune.toml"

# the early corner serves hold and the Verilog minimum delays, the others are late
EARLY = ("ff_1p32V_m40C",)
# late corners: ngspice / OpenSTA of every stage and path; early: OpenSTA / ngspice
LOW = 0.80
HIGH = 1.05
LAUNCH = "launch"
ADDER, XOR2, INPUT, INVERTER = "attune_srpl_fa_x1", "attune_srpl_xor2_x1", "attune_srpl_in_x1", "attune_inv_x1"


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class Chain:
    """A chain of library cells as a block connects them. The start port drives a launch inverter, whose
    output is the first pin timed; held ports stay at their level, and the end port is the last net.
    OpenSTA reports the latest path, or the latest through every pin of through."""
    name: str
    about: str
    start: str
    held: dict
    end: str
    instances: tuple
    through: tuple = ()

    def verilog(self):
        ports = [self.start, *self.held, self.end]
        nets = sorted({net for _, _, pins in self.instances for net in pins.values()} - set(ports))
        lines = [f"// the {self.name} chain of the chain bench, written by python -m attune.chain",
                 f"module {self.name} ({', '.join(ports)});",
                 f"    input {', '.join([self.start, *self.held])};", f"    output {self.end};"]
        if nets:
            lines.append(f"    wire {', '.join(nets)};")
        for name, cell, pins in self.instances:
            lines.append(f"    {cell} {name} ({', '.join(f'.{pin}({net})' for pin, net in pins.items())});")
        lines.append("endmodule")
        return "\n".join(lines) + "\n"


def pair(pin, net):
    return {pin: net, f"{pin}_N": f"{net}_n"}


def adder(a, b, ci, s, co):
    return pair("A", a) | pair("B", b) | pair("CI", ci) | pair("S", s) | pair("CO", co)


def input_cell(port, net):
    return {"A": port, "Y": net, "Y_N": f"{net}_n"}


def ripple():
    # the carry of four adders with A = 1 and B = 0, every sum into a pass input of a further adder
    instances = [(LAUNCH, INVERTER, {"A": "ci", "Y": "ci_l"}), ("in_ci", INPUT, input_cell("ci_l", "c0"))]
    for bit in range(4):
        instances += [(f"in_a{bit}", INPUT, input_cell("a", f"a{bit}")), (f"in_b{bit}", INPUT, input_cell("b", f"b{bit}"))]
        carry = "co" if bit == 3 else f"c{bit + 1}"
        instances.append((f"fa{bit}", ADDER, adder(f"a{bit}", f"b{bit}", f"c{bit}", f"s{bit}", carry)))
        instances.append((f"sum_load{bit}", ADDER, adder(f"s{bit}", f"b{bit}", f"b{bit}", f"sl{bit}", f"sc{bit}")))
    instances.append(("carry_load", ADDER, adder("a3", "b3", "co", "cs", "cc")))
    return Chain("ripple", "carry ripple of four adders, CI to CO, with A = 1 and B = 0", "ci", {"a": 1, "b": 0},
                 "co", tuple(instances))


def xor_chain():
    instances = [(LAUNCH, INVERTER, {"A": "a", "Y": "a_l"}), ("in_a", INPUT, input_cell("a_l", "x0")),
                 ("in_b", INPUT, input_cell("b", "bb"))]
    for stage in range(4):
        out = "y" if stage == 3 else f"x{stage + 1}"
        instances.append((f"xor{stage}", XOR2, pair("A", f"x{stage}") | pair("B", "bb") | pair("Y", out)))
    instances.append(("xor_load", XOR2, pair("A", "y") | pair("B", "bb") | pair("Y", "yl")))
    return Chain("xor", "four XOR2 through A, with B = 0", "a", {"b": 0}, "y", tuple(instances))


def sum_chain():
    instances = [(LAUNCH, INVERTER, {"A": "a", "Y": "a_l"}), ("in_a", INPUT, input_cell("a_l", "s0")),
                 ("in_b", INPUT, input_cell("b", "bb")), ("in_ci", INPUT, input_cell("ci", "cc"))]
    for stage in range(3):
        out = "s" if stage == 2 else f"s{stage + 1}"
        instances.append((f"fa{stage}", ADDER, adder(f"s{stage}", "bb", "cc", out, f"co{stage}")))
    instances.append(("sum_load", ADDER, adder("s", "bb", "cc", "sl", "cl")))
    return Chain("sum", "three adders, each sum into the next adder's A, with B = CI = 0", "a", {"b": 0, "ci": 0},
                 "s", tuple(instances))


def slice_chain():
    # the slice's bit: the Booth negate in XOR2 A, the adder's A, and an inverter on the complement sum
    instances = [(LAUNCH, INVERTER, {"A": "a", "Y": "a_l"}), ("in_a", INPUT, input_cell("a_l", "p")),
                 ("in_b", INPUT, input_cell("b", "bb")), ("in_ci", INPUT, input_cell("ci", "cc")),
                 ("negate", XOR2, pair("A", "p") | pair("B", "bb") | pair("Y", "q")),
                 ("fa", ADDER, adder("q", "bb", "cc", "s", "co")),
                 ("out", INVERTER, {"A": "s_n", "Y": "y"})]
    return Chain("slice", "input cell, XOR2 through A, adder A to S_N and the output inverter, with B = CI = 0",
                 "a", {"b": 0, "ci": 0}, "y", tuple(instances))


def carry_chain():
    # the ripple through the true carry rail, whose rising edge drives each next adder's CI: OpenSTA's
    # latest path takes the complement rail, and this one puts the rising carry of the first Liberty's
    # review case on the path
    return replace(ripple(), name="carry", about="the carry ripple through CI of every adder",
                   through=("fa1/CI", "fa2/CI", "fa3/CI"))


CHAINS = {chain.name: chain for chain in (ripple(), carry_chain(), xor_chain(), sum_chain(), slice_chain())}


# OpenSTA

def sta_script(chain, liberty, netlist, edges=("rise", "fall")):
    lines = [f"read_liberty {{{liberty}}}", f"read_verilog {{{netlist}}}", f"link_design {chain.name}",
             f"set_input_transition {pathbench.INPUT_SLEW_NS} [all_inputs]",
             f"set_load {pathbench.OUTPUT_LOAD_PF} [get_ports {chain.end}]"]
    lines += [f"set_case_analysis {level} [get_ports {port}]" for port, level in chain.held.items()]
    for edge in edges:
        through = "".join(f" -through [get_pins {pin}]" for pin in chain.through)
        lines += [f'puts "attune-chain {edge}"',
                  f"report_checks -{edge}_from [get_ports {chain.start}]{through} -to [get_ports {chain.end}] "
                  "-unconstrained -format full -fields {slew cap input_pins} -digits 4"]
    lines.append('puts "attune-chain done"')
    return "\n".join(lines) + "\n"


def run_sta(chain, liberty, work):
    if shutil.which("sta") is None:
        raise ChainError("sta (OpenSTA) is not on PATH")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{chain.name}.v"
    write_atomic(netlist, chain.verilog())
    write_atomic(work / "sta.tcl", sta_script(chain, Path(liberty).resolve(), netlist.resolve()))
    log = work / "sta.log"
    with open(log, "w") as output:
        status = subprocess.run(["sta", "-no_init", "-exit", "sta.tcl"], cwd=work, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    return reports(log.read_text(errors="replace"), log, status)


def reports(text, log, status=0):
    """The rise and fall report of a chain's OpenSTA log, each as its own text; anything else is an error."""
    if status != 0 or "attune-chain done" not in text:
        raise ChainError(f"{log}: OpenSTA exited with {status} before its report ended")
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(("Error", "Warning")):
            raise ChainError(f"{log}:{number}: {line.strip()}")
    found = {}
    parts = re.split(r"^attune-chain (rise|fall|done)$", text, flags=re.MULTILINE)
    for edge, body in zip(parts[1::2], parts[2::2]):
        if edge != "done":
            found[edge] = body
    if set(found) != {"rise", "fall"}:
        raise ChainError(f"{log}: the report lacks the {' and '.join(sorted({'rise', 'fall'} - set(found)))} path")
    return found


# ngspice

def measure(table, points, nodes, edge, vdd, label):
    """50% time and slew at every point of a path, in the window where the start port has edge."""
    windows = {name: (begin, end) for name, begin, end in pathbench.windows("rise")}
    begin, end = windows[edge]
    times = {}
    for point in points:
        node = nodes.pin(point.instance, point.pin) if point.instance else nodes.name(("net", point.pin))
        middle, slew = pathbench.edge_of(table, node, point.edge == "rise", begin, end, vdd, f"{label}, start {edge}")
        times[point.label] = {"edge": point.edge, "t50_ns": middle, "slew_ns": slew}
    return times


def stages(points, sta_delays, times):
    """Each cell arc of the path after the launch inverter, with OpenSTA's and ngspice's delay, and the path."""
    found = []
    for index, (first, second) in enumerate(zip(points, points[1:])):
        if not first.instance or first.instance != second.instance or first.instance == LAUNCH:
            continue
        found.append({"instance": first.instance, "cell": first.cell, "from": first.label, "to": second.label,
                      "edges": f"{first.edge} to {second.edge}", "sta_ns": sta_delays[index + 1],
                      "ngspice_ns": times[second.label]["t50_ns"] - times[first.label]["t50_ns"]})
    if not found:
        raise ChainError("the path has no timed stage after the launch inverter")
    first = next(index for index, point in enumerate(points) if point.instance and point.instance != LAUNCH)
    path = {"instance": "path", "cell": "", "from": points[first].label, "to": points[-1].label, "edges": "",
            "sta_ns": sum(sta_delays[first + 1:]),
            "ngspice_ns": times[points[-1].label]["t50_ns"] - times[points[first].label]["t50_ns"]}
    return found + [path]


def ratio(record, early):
    """The ratio that the bounds apply to: ngspice over OpenSTA late, OpenSTA over ngspice early."""
    sta, spice = record["sta_ns"], record["ngspice_ns"]
    if sta <= 0 or spice <= 0:
        raise ChainError(f"{record['from']} to {record['to']}: a delay of {sta * 1000:.1f} ps in OpenSTA and "
                         f"{spice * 1000:.1f} ps in ngspice cannot be compared")
    return sta / spice if early else spice / sta


def judge(records, early, low=LOW, high=HIGH):
    """Every record with its ratio and whether it lies within [low, high]; the least and the largest ratio."""
    if not records:
        raise ChainError("no stage or path to judge")
    for record in records:
        record["ratio"] = ratio(record, early)
        record["within"] = low <= record["ratio"] <= high
    least = min(records, key=lambda record: record["ratio"])
    largest = max(records, key=lambda record: record["ratio"])
    return least, largest


def run_corner(corner_name, work, lib=LIB, extracted=EXTRACTED, header=None, jobs=1, ngspice="ngspice", echo=print):
    """Every chain at one corner: OpenSTA with lib/, ngspice on the extracted cells, stage by stage."""
    from attune.timing import TimingError, corner_of

    try:
        corner = corner_of(corner_name)
    except TimingError as error:
        raise ChainError(str(error)) from None
    liberty = Path(lib) / f"attune_{corner_name}.lib"
    if not liberty.is_file():
        raise ChainError(f"{liberty}: no Liberty for {corner_name}; run make lib and make lib-install")
    work = Path(work) / corner_name
    early = corner_name in EARLY
    setups, runs = {}, []
    for chain in CHAINS.values():
        folder = work / chain.name
        texts = run_sta(chain, liberty, folder)
        try:
            setup = pathbench.prepare(corner, folder, extracted=extracted, ngspice=ngspice, netlist=folder / f"{chain.name}.v",
                                      wired=False)
            paths = {}
            for edge, text in texts.items():
                write_atomic(folder / f"{edge}.txt", text)
                entries, delays = pathbench.points_from_report(folder / f"{edge}.txt", setup.block)
                paths[edge] = (pathbench.points_of(entries), delays)
            for each in paths.values():
                pathbench.check_points(each[0], setup.block)
            check_sensitized(setup, chain, paths)
            points = paths["rise"][0]
            saved = sorted(set(pathbench.instance_nodes(setup, sorted({p.instance for edge in paths
                                                                        for p in paths[edge][0] if p.instance}))
                               + [setup.nodes.name(("net", chain.start)), setup.nodes.name(("net", chain.end))]))
            deck = pathbench.slice_deck(setup, points[0], dict(chain.held), saved, corner)
            if header:
                deck = own_header(deck, header)
        except pathbench.PathBenchError as error:
            raise ChainError(f"{chain.name} at {corner_name}: {error}") from None
        setups[chain.name] = (setup, paths)
        runs.append(pathbench.Run(f"chain bench {corner_name} {chain.name}", folder / "spice", deck,
                                  tuple(dict.fromkeys(setup.cells.netlists.values()))))
    try:
        results = pathbench.simulate_all(runs, ngspice, jobs)
    except pathbench.PathBenchError as error:
        raise ChainError(str(error)) from None
    records = []
    for (name, (setup, paths)), (table, cpu) in zip(setups.items(), results):
        for edge, (points, delays) in paths.items():
            try:
                times = measure(table, points, setup.nodes, edge, corner.vdd, f"chain {name}")
            except pathbench.PathBenchError as error:
                raise ChainError(f"{name} at {corner_name}: {error}") from None
            for record in stages(points, delays, times):
                records.append(record | {"chain": name, "start": edge})
        echo(f"{corner_name}: chain {name} simulated in {cpu:.0f} CPU s")
    least, largest = judge(records, early)
    return {"corner": corner_name, "early": early, "records": records, "least": least, "largest": largest,
            "cpu_s": sum(cpu for _, cpu in results)}


def check_sensitized(setup, chain, paths):
    """The held levels give every reported edge of both paths."""
    for edge, (points, _) in paths.items():
        first = 0 if edge == "rise" else 1
        before = setup.logic.levels(chain.held | {chain.start: first})
        after = setup.logic.levels(chain.held | {chain.start: 1 - first})
        for point in points:
            if before[point.net] != (point.edge == "fall") or after[point.net] != (point.edge == "rise"):
                raise ChainError(f"{chain.name}: the held levels do not give {point.label} {point.edge} "
                                 f"when the start {edge}s")


def netlists(folder, override=None):
    """{cell: netlist} of every cell that the chains place: from folder, or from override where it holds the cell."""
    found = {}
    for cell in sorted({cell for each in CHAINS.values() for _, cell, _ in each.instances}):
        path = Path(folder) / f"{cell}.spice"
        if override and re.search(rf"^\.subckt\s+{cell}\s", Path(override).read_text(), re.MULTILINE | re.IGNORECASE):
            path = Path(override)
        found[cell] = path
    return found


def own_header(deck, header):
    """The deck with signoff's model lines in place of the kit's .spiceinit ones."""
    lines = deck.splitlines(keepends=True)
    body = [line for line in lines[1:] if not line.startswith((".lib ", ".temp ", ".param vdd", ".include sg13g2"))]
    return lines[0] + f".include {header}\n" + "".join(body)


# report

def rst(results, command, times):
    """The tables of a run as reStructuredText, for doc/."""
    lines = [f".. generated by {command}", "", "Chain bench", "===========", "",
             "Chains of library cells are timed in OpenSTA with the Liberty of lib/ and simulated in ngspice on the "
             "netlists of ``signoff extract``, with the held inputs at the same levels in both. A stage runs between the "
             "50% crossings at its input and output pins, and a path from the first pin after the launch inverter to the "
             f"end port. At a late corner ngspice / OpenSTA and at the early corner OpenSTA / ngspice must lie between "
             f"{LOW:.2f} and {HIGH:.2f}.", ""]
    for name, chain in CHAINS.items():
        lines.append(f"- {name}: {chain.about}.")
    lines.append("")
    for result in results:
        sense = "OpenSTA / ngspice" if result["early"] else "ngspice / OpenSTA"
        outside = sum(1 for record in result["records"] if not record["within"])
        lines += [result["corner"], "-" * len(result["corner"]), "",
                  f"{outside} of {len(result['records'])} stages and paths lie outside the bounds; the ratio runs from "
                  f"{result['least']['ratio']:.3f} to {result['largest']['ratio']:.3f}.", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Chain", "     - Start", "     - Stage",
                  "     - Pins", "     - OpenSTA (ps)", "     - ngspice (ps)", f"     - {sense}", "     - Within"]
        for record in result["records"]:
            lines += [f"   * - {record['chain']}", f"     - {record['start']}", f"     - {record['instance']}",
                      f"     - {record['from']} to {record['to']}", f"     - {record['sta_ns'] * 1000:.1f}",
                      f"     - {record['ngspice_ns'] * 1000:.1f}", f"     - {record['ratio']:.3f}",
                      f"     - {'yes' if record['within'] else 'no'}"]
        lines.append("")
    lines.append("Times of this run: " + ", ".join(f"{name} {value:.0f} s" for name, value in times.items()) + ".")
    return "\n".join(lines) + "\n"


def figures(result):
    return {"ratio_max": result["largest"]["ratio"], "ratio_min": result["least"]["ratio"],
            "outside": sum(1 for record in result["records"] if not record["within"])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m attune.chain",
                                     description="Time chains of library cells in OpenSTA and ngspice, stage by stage.")
    parser.add_argument("--corner", action="append", help="sign-off corner (default: $SIGNOFF_CORNER, else all five)")
    parser.add_argument("--lib", type=Path, default=LIB)
    parser.add_argument("--extracted", type=Path, help="folder of the cells' extracted netlists (default build/extracted); "
                        "the cell of $SIGNOFF_NETLIST is taken from that file")
    parser.add_argument("--out", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/chain)")
    parser.add_argument("--rst", type=Path, help="also write the tables as reStructuredText here, for doc/")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    environment = os.environ
    corners = args.corner or ([environment["SIGNOFF_CORNER"]] if environment.get("SIGNOFF_CORNER") else list(CORNERS))
    extracted = netlists(args.extracted or EXTRACTED, environment.get("SIGNOFF_NETLIST"))
    out = args.out or (Path(environment["SIGNOFF_DIR"]) if environment.get("SIGNOFF_DIR") else OUT)
    header = environment.get("SIGNOFF_HEADER")
    results, times = [], {}
    try:
        for name in corners:
            if name not in CORNERS:
                raise ChainError(f"corner {name!r} is not a sign-off corner ({', '.join(CORNERS)})")
            started = time.monotonic()
            result = run_corner(name, out, args.lib, extracted, header, args.jobs, echo=lambda text: print(text, file=sys.stderr))
            results.append(result)
            times[name] = time.monotonic() - started
            write_atomic(Path(out) / name / "chain.json", json.dumps(result, indent=1) + "\n")
            print(f"{name}: ratio {result['least']['ratio']:.3f} to {result['largest']['ratio']:.3f} over "
                  f"{len(result['records'])} stages and paths in {time.monotonic() - started:.0f} s", file=sys.stderr)
    except ChainError as error:
        print(f"attune chain: {error}", file=sys.stderr)
        return 1
    if args.rst:
        command = "python -m attune.chain " + " ".join(argv if argv is not None else sys.argv[1:])
        write_atomic(args.rst, rst(results, command, times))
    for result in results:
        prefix = "" if len(results) == 1 else f"{result['corner']}."
        for name, value in figures(result).items():
            print(f"{prefix}{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
