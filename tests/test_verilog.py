import shutil
import subprocess
from itertools import product

import pytest

from attune.model import FUNCTIONS
from attune.topology import Topology, inv, srpl_fa, srpl_fa_two_level, srpl_fa_unbuffered, srpl_in, srpl_xor2, srpl_xor2_unbuffered, tap
from attune.verilog import VerilogError, write_verilog

XOR2 = """\
// written by attune build from topology srpl_xor2
`timescale 1ns/1ps
`celldefine
module attune_srpl_xor2_x1 (Y, Y_N, A, A_N, B, B_N);
    output Y, Y_N;
    input A, A_N, B, B_N;

    assign Y = A ^ B;
    assign Y_N = ~(A ^ B);
endmodule
`endcelldefine
"""

INVERTER = """\
// written by attune build from topology inv
`timescale 1ns/1ps
`celldefine
module attune_inv_x1 (Y, A);
    output Y;
    input A;

    assign Y = ~A;
endmodule
`endcelldefine
"""

TAP = """\
// written by attune build from topology tap
`timescale 1ns/1ps
`celldefine
module attune_tap ();
endmodule
`endcelldefine
"""

CELLS = {
    "attune_srpl_xor2_x1": srpl_xor2,
    "attune_srpl_xor2_unbuffered_x1": srpl_xor2_unbuffered,
    "attune_srpl_fa_x1": srpl_fa,
    "attune_srpl_fa_unbuffered_x1": srpl_fa_unbuffered,
    "attune_srpl_fa_two_level_x1": srpl_fa_two_level,
    "attune_srpl_in_x1": srpl_in,
    "attune_inv_x1": inv,
    "attune_tap": tap,
}

# the model has no entry for the CMOS cells
EXPECTED = {**FUNCTIONS, "inv": {"Y": lambda a: 1 - a}, "srpl_in": {"Y": lambda a: a}}

needs_iverilog = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not on PATH")


@pytest.mark.parametrize(
    "cell, build, text",
    [("attune_srpl_xor2_x1", srpl_xor2, XOR2), ("attune_inv_x1", inv, INVERTER), ("attune_tap", tap, TAP)],
    ids=["xor2", "inv", "tap"],
)
def test_text(cell, build, text):
    assert write_verilog(cell, build()) == text


def test_unbuffered_matches_buffered():
    text = write_verilog("attune_srpl_xor2_x1", srpl_xor2_unbuffered())
    assert text.replace("srpl_xor2_unbuffered", "srpl_xor2") == XOR2


def test_unknown_topology():
    with pytest.raises(VerilogError, match="majority3"):
        write_verilog("attune_majority3_x1", Topology("majority3", ("A", "B", "C"), ("Y",), (), {}))


def test_output_without_function():
    with pytest.raises(VerilogError, match="output Z"):
        write_verilog("attune_inv_x1", Topology("inv", ("A",), ("Y", "Z"), (), {}))


def _compile(tmp_path, *sources):
    result = subprocess.run(
        ["iverilog", "-Wall", "-o", str(tmp_path / "sim.vvp"), *map(str, sources)],
        capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0 and not result.stderr, result.stderr
    return tmp_path / "sim.vvp"


@needs_iverilog
@pytest.mark.parametrize("cell", CELLS)
def test_compiles(tmp_path, cell):
    source = tmp_path / f"{cell}.v"
    source.write_text(write_verilog(cell, CELLS[cell]()))
    _compile(tmp_path, source)


@needs_iverilog
@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell != "attune_tap"])
def test_simulation(tmp_path, cell):
    topology = CELLS[cell]()
    source = tmp_path / f"{cell}.v"
    source.write_text(write_verilog(cell, topology))

    # every vector, including ones where a complement rail disagrees with its true rail
    vectors = [dict(zip(topology.inputs, values)) for values in product((0, 1), repeat=len(topology.inputs))]
    connections = ", ".join(f".{name}({name})" for name in topology.inputs + topology.outputs)
    formats = " ".join("%b" for _ in topology.outputs)
    steps = [
        " ".join(f"{name} = {value};" for name, value in vector.items())
        + f' #1 $display("{formats}", {", ".join(topology.outputs)});'
        for vector in vectors
    ]
    bench = tmp_path / "bench.v"
    bench.write_text(
        "`timescale 1ns/1ps\n"
        "module bench;\n"
        f"    reg {', '.join(topology.inputs)};\n"
        f"    wire {', '.join(topology.outputs)};\n"
        f"    {cell} dut ({connections});\n"
        "    initial begin\n"
        + "".join(f"        {step}\n" for step in steps)
        + "    end\n"
        "endmodule\n"
    )
    result = subprocess.run(["vvp", "-n", str(_compile(tmp_path, source, bench))], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr

    functions = EXPECTED[topology.name]
    rails = [name for name in topology.inputs if not name.endswith("_N")]
    expected = []
    for vector in vectors:
        values = {}
        for output, function in functions.items():
            values[output] = function(*(vector[name] for name in rails))
            values[f"{output}_N"] = 1 - values[output]
        expected.append(" ".join(str(values[name]) for name in topology.outputs))
    assert result.stdout.splitlines() == expected
