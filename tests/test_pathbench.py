import shutil
from pathlib import Path

import pytest

from attune import pathbench
from attune.pathbench import (Nodes, PathBenchError, check_wiring, instance_line, library, parasitic_lines,
                              points_from_report, points_of, read_block, read_spef, sensitize, worst)
from attune.wiring import schematic_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"
CELLS = ("attune_inv_x1", "attune_srpl_fa_x1", "attune_srpl_in_x1", "attune_srpl_xor2_x1", "attune_tap")
SPEF = (CASES / "pathbench_chain_spef.txt").read_text()
CHAIN = [("a", None, None, "a", "rise"), ("A", "u_in", "attune_srpl_in_x1", "a", "rise"),
         ("Y_N", "u_in", "attune_srpl_in_x1", "c", "fall"), ("A", "u_inv", "attune_inv_x1", "c", "fall"),
         ("Y", "u_inv", "attune_inv_x1", "y", "rise"), ("y", None, None, "y", "rise")]


def schematics(tmp_path):
    # the committed schematics stand in for the extracted netlists, which the tests run before
    folder = tmp_path / "extracted"
    folder.mkdir(exist_ok=True)
    for cell in CELLS:
        (folder / f"{cell}.spice").write_text(schematic_netlist(cell))
    return folder


def chain_block(tmp_path, spef=SPEF):
    folder = tmp_path / "block"
    folder.mkdir(exist_ok=True)
    shutil.copy(CASES / "pathbench_chain.v", folder / "chain.routed.v")
    (folder / "chain.spef").write_text(spef)
    return folder


def line_of(text, needle):
    return text.splitlines().index(needle) + 1


def test_spef_to_spice(tmp_path):
    block = read_block(CASES / "pathbench_chain.v")
    parasitics = read_spef(CASES / "pathbench_chain_spef.txt")
    cells = library(block, schematics(tmp_path))
    check_wiring(block, parasitics, cells)
    nodes = Nodes(block, parasitics)
    lines = parasitic_lines(parasitics.nets.values(), nodes)

    # a port keeps its net, a pin has its own node, an inner node is named by net and index
    assert "r_a_0 w_a p_u_in_A 40\n" in lines
    assert "c_a_0 w_a 0 4e-16\n" in lines
    assert "r_t_1 n_t_5 p_u_other_A 20\n" in lines
    assert not [line for line in lines if line.startswith("c_t_2 ")]

    # a coupling listed by both nets is written once; one to another net's pin lands on that pin's node
    coupled = [line for line in lines if "n_t_5" in line and "n_c_7" in line]
    assert coupled == ["cc_t_0 n_t_5 n_c_7 4e-16\n"]
    assert "cc_z_0 w_z p_u_inv_Y 1e-16\n" in lines

    # the instance line uses the pin nodes in the order of the .SUBCKT line
    assert instance_line("u_inv", "attune_inv_x1", nodes, cells) == "x_u_inv p_u_inv_A p_u_inv_Y vdd vss attune_inv_x1\n"
    assert cells.left_out == ["attune_tap"]


def test_coupling_outside_a_stage_goes_to_ground(tmp_path):
    block = read_block(CASES / "pathbench_chain.v")
    parasitics = read_spef(CASES / "pathbench_chain_spef.txt")
    lines = parasitic_lines([parasitics.nets["t"]], Nodes(block, parasitics), inside={"t"})
    assert "cc_t_0 n_t_5 0 4e-16\n" in lines


@pytest.mark.parametrize("old, new, message", [
    ("1 a *6:A 40", "1 a *6:A forty", "'forty' is not a number"),
    ("2 *3:7 *7:A 20", "2 *3:7 *9:A 20", r"\*9 is not in the name map"),
    ("2 *6:A 0.0006", "2 *6:A 0.0006 0.0001 7", "unexpected line in cap section"),
    ("*P y O", "*Q y O", "unexpected line in conn section"),
])
def test_garbled_spef(tmp_path, old, new, message):
    text = SPEF.replace(old, new, 1)
    path = tmp_path / "garbled.spef"
    path.write_text(text)
    with pytest.raises(PathBenchError, match=f"{path}:{line_of(text, new)}: {message}"):
        read_spef(path)


def test_spef_without_end_or_file(tmp_path):
    path = tmp_path / "open.spef"
    path.write_text(SPEF.rstrip().rsplit("\n", 1)[0] + "\n")
    with pytest.raises(PathBenchError, match=f"{path}:{line_of(SPEF, '*D_NET *5 0.0006')}: \\*D_NET without \\*END"):
        read_spef(path)
    with pytest.raises(PathBenchError, match=f"{tmp_path / 'none.spef'}: no SPEF file"):
        read_spef(tmp_path / "none.spef")


def test_net_without_parasitics(tmp_path):
    path = tmp_path / "short.spef"
    path.write_text(SPEF.split("*D_NET *5")[0])
    block = read_block(CASES / "pathbench_chain.v")
    with pytest.raises(PathBenchError, match=f"{path}: net z of .* joins 2 pins but has no \\*D_NET"):
        check_wiring(block, read_spef(path), library(block, schematics(tmp_path)))


def test_garbled_netlist(tmp_path):
    path = tmp_path / "chain.v"
    path.write_text((CASES / "pathbench_chain.v").read_text().replace("endmodule", "assign y = c;\nendmodule"))
    with pytest.raises(PathBenchError, match=f"{path}: statement not read: assign y = c"):
        read_block(path)


def csa4_logic(tmp_path):
    block = read_block(ROOT / "block" / "csa4.v")
    return block, pathbench.Logic(block, library(block, schematics(tmp_path)))


def test_vectors_of_the_reported_path(tmp_path):
    block, logic = csa4_logic(tmp_path)
    path_points, delays = points_from_report(FIXTURES / "opensta_path_ss125.txt", block)
    assert [entry[0] for entry in path_points][:3] == ["neg", "A", "Y"]
    assert delays[6] == pytest.approx(0.5319)
    vectors, count = sensitize(points_of(path_points), logic)

    # Y = pp ^ neg falls as neg rises only with pp high, and S_N falls as A falls only with B ^ CI high
    assert count == 2
    assert [(vector["pp[2]"], vector["s_in[2]"], vector["c_in[2]"]) for vector in vectors] == [(1, 1, 0), (1, 0, 1)]


def test_path_that_no_vector_gives(tmp_path):
    block, logic = csa4_logic(tmp_path)
    path_points, _ = points_from_report(FIXTURES / "opensta_path_ss125.txt", block)
    path_points[2] = path_points[2][:4] + ("fall",)
    with pytest.raises(PathBenchError, match=r"no level of c_in\[2\], pp\[2\], s_in\[2\] sensitizes the path"):
        sensitize(points_of(path_points), logic)


def test_garbled_report(tmp_path):
    block = read_block(ROOT / "block" / "csa4.v")
    text = (FIXTURES / "opensta_path_ss125.txt").read_text()
    path = tmp_path / "path.txt"
    path.write_text(text.replace("negate2/B (attune", "negate9/B (attune"))
    number = next(index for index, line in enumerate(text.splitlines(), 1) if "negate2/B (attune" in line)
    with pytest.raises(PathBenchError, match=f"{path}:{number}: negate9/B is not a pin"):
        points_from_report(path, block)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_vector(order):
    records = [{"instance": "fa2", "delay_ns": value * 0.1, "vector": value} for value in order]
    assert worst(records, ("instance",))[0]["vector"] == 2


@pytest.mark.parametrize("mode, message", [("stalled", r"ngspice.log:1: doAnalyses: TRAN:  Timestep too small"),
                                           ("short", r"waves.txt: ends at 2.000 ns, before 7 ns; see .*ngspice.log")])
def test_bench_that_stops_early(tmp_path, monkeypatch, mode, message):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    with pytest.raises(PathBenchError, match=f"path bench ss_1p08V_125C path vector 0: .*{message}"):
        pathbench.run(CHAIN, ("ss", 125), tmp_path / "runs", chain_block(tmp_path), schematics(tmp_path),
                      str(CASES / "fake_ngspice_stops.py"), design="chain", echo=lambda text: None)


def test_chain_in_ngspice(tmp_path):
    # the schematic chain at ss 125 C: the delays add up to the path and the input cell alone matches the bench
    result = pathbench.run(CHAIN, ("ss", 125), tmp_path / "runs", chain_block(tmp_path), schematics(tmp_path),
                           design="chain", stage="u_in", echo=lambda text: None)
    for edge in ("rise", "fall"):
        parts = [record["delay_ns"] for record in result["stages"] + result["nets"] if record["start_edge"] == edge]
        assert len(parts) == 5 and min(parts) > 0
        assert sum(parts) == pytest.approx(result["path_ns"][edge], abs=1e-9)
        figures = result["stage"]["edges"][edge]
        assert figures["alone_ns"] == pytest.approx(figures["bench_ns"], rel=0.02)
    edges = {(record["start_edge"], record["from_edge"], record["to_edge"]) for record in result["stages"]
             if record["instance"] == "u_inv"}
    assert edges == {("rise", "fall", "rise"), ("fall", "rise", "fall")}


def test_cone_just_past_the_limit(tmp_path, monkeypatch):
    # three input ports besides neg reach the path: a limit of three walks them, two refuses
    block, logic = csa4_logic(tmp_path)
    points = points_of(points_from_report(FIXTURES / "opensta_path_ss125.txt", block)[0])
    monkeypatch.setattr(pathbench, "MAX_CONE_INPUTS", 3)
    assert sensitize(points, logic)[1] == 2
    monkeypatch.setattr(pathbench, "MAX_CONE_INPUTS", 2)
    with pytest.raises(PathBenchError, match="3 input ports reach it, more than the 2"):
        sensitize(points, logic)


def test_vectors_past_the_limit(tmp_path):
    block, logic = csa4_logic(tmp_path)
    points = points_of(points_from_report(FIXTURES / "opensta_path_ss125.txt", block)[0])
    assert [len(sensitize(points, logic, limit)[0]) for limit in (1, 2, 3)] == [1, 2, 2]


@pytest.mark.parametrize("edge, before", [("rise", {"a": 0, "t": 0, "c": 1, "y": 0, "z": 1}),
                                          ("fall", {"a": 1, "t": 1, "c": 0, "y": 1, "z": 0})])
def test_slice_deck_sets_every_net_at_its_level_before_the_edge(tmp_path, edge, before):
    setup = pathbench.prepare(("ss", 125), tmp_path / "runs", chain_block(tmp_path), schematics(tmp_path), design="chain")
    deck = pathbench.slice_deck(setup, pathbench.Point("a", None, None, "a", edge), {}, [], setup.corner)
    found = {}
    for line in deck.splitlines():
        if line.startswith(".nodeset "):
            for pair in line.split()[1:]:
                node, value = pair.split("=")
                found[node] = float(value)
    assert found == {f"v({setup.nodes.name(('net', net))})": 1.08 * level for net, level in before.items()}
    assert deck.index(".nodeset") < deck.index(".tran")
