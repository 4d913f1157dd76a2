import shutil
import subprocess
from itertools import product
from pathlib import Path

import pytest

from attune.model import FUNCTIONS
from attune.topology import Topology, inv, srpl_fa, srpl_fa_two_level, srpl_fa_unbuffered, srpl_in, srpl_xor2, srpl_xor2_unbuffered, tap
from attune import cli
from attune.corners import CORNERS, LibertyError, liberty_path, load
from attune.verilog import Corners, VerilogError, timing_corners, write_verilog

import liberty_cases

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


@pytest.mark.parametrize("cell", CELLS)
def test_compiles(tmp_path, cell):
    source = tmp_path / f"{cell}.v"
    source.write_text(write_verilog(cell, CELLS[cell]()))
    _compile(tmp_path, source)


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


CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = CASES / "liberty"

# A to Y of the XOR2 in the committed cases: min from ff -40 C, typ from tt 27 C and
# max from ss -40 C, each the middle entry (0.1 ns input transition, 0.01 pF load) of
# a when group: the least of the two groups for min, the largest for typ and max
XOR2_A_TO_Y = "        (A => Y) = (0.116:0.182:0.504, 0.109:0.179:0.463);"
XOR2_A_TO_Y_ENTRIES = [
    ("min rise", "ff_1p32V_m40C", "B", "cell_rise", 0.116),
    ("typ rise", "tt_1p20V_27C", "!B", "cell_rise", 0.182),
    ("max rise", "ss_1p08V_m40C", "!B", "cell_rise", 0.504),
    ("min fall", "ff_1p32V_m40C", "!B", "cell_fall", 0.109),
    ("typ fall", "tt_1p20V_27C", "B", "cell_fall", 0.179),
    ("max fall", "ss_1p08V_m40C", "B", "cell_fall", 0.463),
]


def _arc(corner, when, table):
    library = load(liberty_path(LIBERTY, corner))
    return next(arc for arc in library.arcs if arc.cell == "attune_srpl_xor2_x1" and (arc.related, arc.pin, arc.when) == ("A", "Y", when)).tables[table]


def test_specify_entries():
    text = write_verilog("attune_srpl_xor2_x1", srpl_xor2(), timing_corners(LIBERTY))
    assert XOR2_A_TO_Y in text.splitlines()
    assert "// written by attune verilog from topology srpl_xor2 and the Liberty of attune_ff_1p32V_m40C, attune_tt_1p20V_27C, attune_ss_1p08V_m40C (min:typ:max)" in text

    written = [float(value) for edge in XOR2_A_TO_Y.split("= (")[1].rstrip(");").split(", ") for value in edge.split(":")]
    for (name, corner, when, table, expected), value in zip(XOR2_A_TO_Y_ENTRIES, written):
        entry = _arc(corner, when, table)
        assert (entry.slews[2], entry.loads[2]) == (0.1, 0.01), name
        assert value == entry.at(2, 2) == expected, name


def test_wrong_entries_change_the_line():
    # any other corner, edge or when group holds a different entry, so a wrong pick shows
    candidates = {}
    for corner in CORNERS:
        for when in ("!B", "B"):
            for table in ("cell_rise", "cell_fall"):
                candidates[corner, when, table] = _arc(corner, when, table).at(2, 2)
    for name, corner, when, table, expected in XOR2_A_TO_Y_ENTRIES:
        others = [value for key, value in candidates.items() if key != (corner, when, table)]
        assert expected not in others, name


def test_corners_named():
    corners = timing_corners(LIBERTY)
    assert corners.names() == "attune_ff_1p32V_m40C, attune_tt_1p20V_27C, attune_ss_1p08V_m40C"


def test_tap_keeps_its_plain_model():
    assert write_verilog("attune_tap", tap(), timing_corners(LIBERTY)) == TAP


def test_missing_corner(tmp_path):
    shutil.copytree(LIBERTY, tmp_path / "lib")
    (tmp_path / "lib" / "attune_sf_1p08V_m40C.lib").unlink()
    with pytest.raises(LibertyError, match="attune_sf_1p08V_m40C.lib: cannot be read"):
        timing_corners(tmp_path / "lib")


def test_cell_missing_from_one_corner(tmp_path):
    shutil.copytree(LIBERTY, tmp_path / "lib")
    path = tmp_path / "lib" / "attune_tt_1p20V_27C.lib"
    path.write_text(path.read_text().replace("cell (attune_srpl_in_x1)", "cell (attune_srpl_in_x2)"))
    with pytest.raises(LibertyError, match="attune_tt_1p20V_27C.lib and .*attune_ss_1p08V_125C.lib: their cells or arcs differ, for example at cell attune_srpl_in_x1"):
        timing_corners(tmp_path / "lib")


def test_cell_missing_from_every_corner(project, capsys):
    shutil.copytree(LIBERTY, project / "lib")
    for path in (project / "lib").iterdir():
        path.write_text(path.read_text().replace("cell (attune_srpl_in_x1)", "cell (attune_srpl_in_x2)"))
    assert cli.main(["verilog", "attune_srpl_in_x1", "attune_inv_x1"]) == 0
    assert "attune_srpl_in_x1: not in the Liberty of lib/, so its Verilog carries no delays" in capsys.readouterr().out
    assert (project / "verilog" / "attune_srpl_in_x1.v").read_text() == write_verilog("attune_srpl_in_x1", srpl_in())
    assert "specify" in (project / "verilog" / "attune_inv_x1.v").read_text()


def test_cell_missing_from_one_of_three():
    # the corner choice refuses libraries whose cells differ, so this set is put together directly
    corners = Corners(load(liberty_path(LIBERTY, "ff_1p32V_m40C")), load(liberty_path(LIBERTY, "tt_1p20V_27C")), load(CASES / "liberty_inverter_only.lib"))
    with pytest.raises(VerilogError, match="liberty_inverter_only.lib: no cell attune_srpl_xor2_x1, which attune_ff_1p32V_m40C.lib holds"):
        write_verilog("attune_srpl_xor2_x1", srpl_xor2(), corners)


def test_arc_missing_from_one_corner(tmp_path):
    # the corner choice refuses libraries whose arcs differ, so this set is put together directly
    path = tmp_path / "attune_tt_1p20V_27C.lib"
    path.write_text(liberty_path(LIBERTY, "tt_1p20V_27C").read_text().replace('related_pin : "B";', 'related_pin : "A_N";'))
    corners = Corners(load(liberty_path(LIBERTY, "ff_1p32V_m40C")), load(path), load(liberty_path(LIBERTY, "ss_1p08V_m40C")))
    with pytest.raises(VerilogError, match="attune_ff_1p32V_m40C.lib: cell attune_srpl_xor2_x1 has no arc A_N to Y, which attune_tt_1p20V_27C.lib has"):
        write_verilog("attune_srpl_xor2_x1", srpl_xor2(), corners)


def test_arc_outside_the_topology(tmp_path):
    shutil.copytree(LIBERTY, tmp_path / "lib")
    for path in (tmp_path / "lib").iterdir():
        path.write_text(path.read_text().replace('related_pin : "CI";', 'related_pin : "CIN";'))
    with pytest.raises(VerilogError, match="attune_ff_1p32V_m40C.lib: cell attune_srpl_fa_x1 times CIN to CO"):
        write_verilog("attune_srpl_fa_x1", srpl_fa(), timing_corners(tmp_path / "lib"))


def test_table_not_five_by_five(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty_cases, "LOADS", liberty_cases.LOADS[:4])
    monkeypatch.setattr(liberty_cases, "LOAD_FACTORS", liberty_cases.LOAD_FACTORS[:4])
    liberty_cases.write_corners(tmp_path / "lib")
    with pytest.raises(VerilogError, match="attune_ff_1p32V_m40C.lib: cell attune_inv_x1 arc A to Y: cell_rise is 5 by 4, not 5 by 5"):
        write_verilog("attune_inv_x1", inv(), timing_corners(tmp_path / "lib"))


@pytest.mark.parametrize("pick, delays", [("min", (116, 109)), ("typ", (182, 179)), ("max", (504, 463))])
def test_simulated_delays(tmp_path, pick, delays):
    source = tmp_path / "attune_srpl_xor2_x1.v"
    source.write_text(write_verilog("attune_srpl_xor2_x1", srpl_xor2(), timing_corners(LIBERTY)))
    bench = tmp_path / "bench.v"
    bench.write_text(
        "`timescale 1ns/1ps\n"
        "module bench;\n"
        "    reg A, A_N, B, B_N;\n"
        "    wire Y, Y_N;\n"
        "    realtime start;\n"
        "    attune_srpl_xor2_x1 dut (.Y(Y), .Y_N(Y_N), .A(A), .A_N(A_N), .B(B), .B_N(B_N));\n"
        "    initial begin\n"
        "        A = 0; A_N = 1; B = 0; B_N = 1;\n"
        "        #2 start = $realtime; A = 1; A_N = 0; @(posedge Y) $display(\"%0d\", ($realtime - start) * 1000);\n"
        "        #2 start = $realtime; A = 0; A_N = 1; @(negedge Y) $display(\"%0d\", ($realtime - start) * 1000);\n"
        "    end\n"
        "endmodule\n"
    )
    binary = tmp_path / "sim.vvp"
    compiled = subprocess.run(["iverilog", "-Wall", "-gspecify", f"-T{pick}", "-o", str(binary), str(source), str(bench)],
                              capture_output=True, text=True, timeout=60)
    # iverilog 12 warns "Choosing typ expression" under -Tmax although it applies the max delays
    warnings = [line for line in compiled.stderr.splitlines() if "Choosing typ expression" not in line]
    assert compiled.returncode == 0 and not warnings, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert tuple(int(line) for line in result.stdout.split()) == delays


def _klayout_only(project):
    # the build path that needs no PDKMaster
    for path in (project / "sizes").glob("*.toml"):
        path.write_text(path.read_text().replace('writer = "pdkmaster"', 'writer = "klayout"\nwriter_reason = "test"'))


def test_command_writes_every_core_cell(project, capsys):
    shutil.copytree(LIBERTY, project / "lib")
    assert cli.main(["verilog", "core"]) == 0
    assert "attune_srpl_fa_x1: verilog/attune_srpl_fa_x1.v" in capsys.readouterr().out
    assert sorted(path.name for path in (project / "verilog").iterdir()) == sorted(f"{cell}.v" for cell in cli.CORE)
    assert XOR2_A_TO_Y in (project / "verilog" / "attune_srpl_xor2_x1.v").read_text().splitlines()
    assert (project / "verilog" / "attune_tap.v").read_text() == TAP


def test_command_folders(project):
    assert cli.main(["verilog", "attune_srpl_xor2_x1", "--lib", str(LIBERTY), "--out", "delays"]) == 0
    assert XOR2_A_TO_Y in (project / "delays" / "attune_srpl_xor2_x1.v").read_text().splitlines()


def test_command_missing_corner(project, capsys):
    shutil.copytree(LIBERTY, project / "lib")
    (project / "lib" / "attune_ff_1p32V_m40C.lib").unlink()
    assert cli.main(["verilog", "core"]) == 2
    assert "lib/attune_ff_1p32V_m40C.lib: cannot be read" in capsys.readouterr().err
    assert not (project / "verilog").exists()


def test_command_without_liberty(project, capsys):
    assert cli.main(["verilog", "core"]) == 2
    assert "lib/attune_tt_1p20V_27C.lib: cannot be read" in capsys.readouterr().err
    assert not (project / "verilog").exists()


def test_build_writes_the_committed_text(project):
    # the rebuilt check compares verilog/ with build/verilog/ exactly
    _klayout_only(project)
    shutil.copytree(LIBERTY, project / "lib")
    cells = ["attune_srpl_xor2_x1", "attune_tap"]
    assert cli.main(["verilog", *cells]) == 0
    assert cli.main(["build", *cells]) == 0
    for cell in cells:
        assert (project / "build" / "verilog" / f"{cell}.v").read_text() == (project / "verilog" / f"{cell}.v").read_text()
    assert "specify" in (project / "build" / "verilog" / "attune_srpl_xor2_x1.v").read_text()


def test_build_without_liberty(project, capsys):
    _klayout_only(project)
    assert cli.main(["build", "attune_srpl_xor2_x1"]) == 0
    assert "lib/ does not exist, so the Verilog models carry no delays" in capsys.readouterr().out
    assert (project / "build" / "verilog" / "attune_srpl_xor2_x1.v").read_text() == XOR2


def test_build_with_a_missing_corner_leaves_no_view(project, capsys):
    _klayout_only(project)
    shutil.copytree(LIBERTY, project / "lib")
    (project / "lib" / "attune_ss_1p08V_m40C.lib").write_text("library (attune_ss_1p08V_m40C) {\n")
    assert cli.main(["build", "attune_srpl_xor2_x1"]) == 2
    assert "lib/attune_ss_1p08V_m40C.lib: not a Liberty file the reader can parse" in capsys.readouterr().err
    assert not (project / "build").exists()
