import re
import subprocess
from pathlib import Path

import pytest

from attune import chain, pathbench
from attune.chain import CHAINS, ChainError, judge, reports, stages
from test_pathbench import schematics

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS = ("attune_inv_x1", "attune_srpl_in_x1", "attune_srpl_xor2_x1", "attune_srpl_fa_x1")


def record(sta_ps, spice_ps, name="fa1"):
    return {"instance": name, "from": f"{name}/CI", "to": f"{name}/CO", "sta_ns": sta_ps / 1000, "ngspice_ns": spice_ps / 1000}


@pytest.mark.parametrize("spice, within", [(105.1, False), (104.9, True), (79.9, False), (80.1, True)])
def test_late_bounds_just_past_each_limit(spice, within):
    records = [record(100, spice)]
    judge(records, early=False)
    assert records[0]["within"] is within
    assert records[0]["ratio"] == pytest.approx(spice / 100)


def test_early_bound_in_its_own_sense():
    # at the early corner OpenSTA / ngspice is bounded: OpenSTA 100 ps against ngspice 90 ps is 1.11, too slow
    # for hold, while the same pair at a late corner is 0.90 and within
    late, early = [record(100, 90)], [record(100, 90)]
    judge(late, early=False)
    judge(early, early=True)
    assert late[0]["within"] and late[0]["ratio"] == pytest.approx(0.9)
    assert not early[0]["within"] and early[0]["ratio"] == pytest.approx(100 / 90)
    fast = [record(100, 104)]
    judge(fast, early=True)
    assert fast[0]["within"] and fast[0]["ratio"] == pytest.approx(100 / 104)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_and_largest_in_both_orders(reverse):
    records = [record(100, 97, "fa0"), record(100, 112, "fa1"), record(100, 83, "fa2")]
    if reverse:
        records.reverse()
    least, largest = judge(records, early=False)
    assert least["instance"] == "fa2" and largest["instance"] == "fa1"


def test_nothing_to_judge_and_no_delay():
    with pytest.raises(ChainError, match="no stage or path"):
        judge([], early=False)
    with pytest.raises(ChainError, match="cannot be compared"):
        judge([record(0, 100)], early=False)


def test_stages_by_hand():
    # launch, input cell and one adder: the launch stage is not timed, and the path runs from the input cell
    points = pathbench.points_of([
        ("a", None, None, "a", "rise"), ("A", "launch", "attune_inv_x1", "a", "rise"),
        ("Y", "launch", "attune_inv_x1", "a_l", "fall"), ("A", "in_a", "attune_srpl_in_x1", "a_l", "fall"),
        ("Y_N", "in_a", "attune_srpl_in_x1", "p_n", "rise"), ("A_N", "fa", "attune_srpl_fa_x1", "p_n", "rise"),
        ("S", "fa", "attune_srpl_fa_x1", "s", "fall"), ("s", None, None, "s", "fall")])
    delays = [0.0, 0.0, 0.061, 0.0, 0.109, 0.0, 0.304, 0.0]
    times = {label: {"t50_ns": value} for label, value in (
        ("a", 1.05), ("launch/A", 1.05), ("launch/Y", 1.11), ("in_a/A", 1.11), ("in_a/Y_N", 1.18),
        ("fa/A_N", 1.18), ("fa/S", 1.51), ("s", 1.51))}
    found = stages(points, delays, times)
    assert [entry["instance"] for entry in found] == ["in_a", "fa", "path"]
    assert found[0]["sta_ns"] == pytest.approx(0.109) and found[0]["ngspice_ns"] == pytest.approx(0.07)
    assert found[1]["sta_ns"] == pytest.approx(0.304) and found[1]["ngspice_ns"] == pytest.approx(0.33)
    assert found[2]["sta_ns"] == pytest.approx(0.413) and found[2]["ngspice_ns"] == pytest.approx(0.40)


LOG = """OpenSTA 3.1.0
attune-chain rise
Startpoint: a (input port)
attune-chain fall
Startpoint: a (input port)
attune-chain done
"""


def test_reports_split_by_edge():
    found = reports(LOG, "sta.log")
    assert set(found) == {"rise", "fall"} and "Startpoint" in found["rise"]


@pytest.mark.parametrize("text, message", [
    (LOG.replace("attune-chain done\n", ""), "before its report ended"),
    (LOG.replace("attune-chain fall\n", ""), "lacks the fall path"),
    (LOG.replace("OpenSTA 3.1.0", "Warning: sta.tcl line 4, pin fa/X not found."), "sta.log:1: Warning"),
])
def test_garbled_opensta_log(text, message):
    with pytest.raises(ChainError, match=message):
        reports(text, "sta.log")
    with pytest.raises(ChainError, match="exited with 1"):
        reports(LOG, "sta.log", status=1)


def test_garbled_path_report(tmp_path):
    netlist = tmp_path / "xor.v"
    netlist.write_text(CHAINS["xor"].verilog())
    block = pathbench.read_block(netlist)
    report = tmp_path / "rise.txt"
    report.write_text("Startpoint: a (input port)\n  0.1000 0.0000 0.0000 ^ nowhere/A (attune_inv_x1)\n")
    with pytest.raises(pathbench.PathBenchError, match="nowhere/A is not a pin"):
        pathbench.points_from_report(report, block)


@pytest.mark.parametrize("name", sorted(CHAINS))
def test_every_chain_is_sensitized_by_its_held_levels(tmp_path, name):
    each = CHAINS[name]
    netlist = tmp_path / f"{name}.v"
    netlist.write_text(each.verilog())
    block = pathbench.read_block(netlist)
    logic = pathbench.Logic(block, pathbench.library(block, schematics(tmp_path)))
    low = logic.levels(each.held | {each.start: 0})
    high = logic.levels(each.held | {each.start: 1})
    assert low[each.end] != high[each.end]
    assert {cell for _, cell, _ in each.instances} <= set(CELLS)


def test_missing_ngspice_result(tmp_path):
    # OpenSTA runs on the committed Liberty; an ngspice that writes no table fails the corner
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    with pytest.raises(ChainError, match="no simulation output"):
        chain.run_corner("tt_1p20V_27C", tmp_path / "work", ROOT / "lib", schematics(tmp_path), ngspice=str(fake),
                         echo=lambda text: None)


def test_missing_liberty_and_unknown_corner(tmp_path, capsys):
    with pytest.raises(ChainError, match="no Liberty for tt_1p20V_27C"):
        chain.run_corner("tt_1p20V_27C", tmp_path, tmp_path, schematics(tmp_path))
    assert chain.main(["--corner", "nokit_1p20V_27C", "--out", str(tmp_path)]) == 1
    assert "is not a sign-off corner" in capsys.readouterr().err


def test_signoff_header_replaces_the_kit_lines():
    deck = "title\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n.include sg13g2_stdcell.spice\n.include cells.spice\nv1 a 0 1\n"
    text = chain.own_header(deck, "/run/header.spice")
    assert text.splitlines() == ["title", ".include /run/header.spice", ".include cells.spice", "v1 a 0 1"]


def sta_delay(tmp_path, liberty):
    netlist = tmp_path / "drive.v"
    netlist.write_text("module drive (a, y);\n    input a;\n    output y;\n    wire b, b_n;\n"
                       "    attune_inv_x1 u1 (.A(a), .Y(b));\n    attune_inv_x1 u2 (.A(a), .Y(b_n));\n"
                       "    attune_srpl_xor2_x1 u3 (.A(b), .A_N(b_n), .B(a), .B_N(a), .Y(y));\nendmodule\n")
    script = tmp_path / "drive.tcl"
    script.write_text(f"read_liberty {liberty}\nread_verilog {netlist}\nlink_design drive\n"
                      "set_input_transition 0.1 [all_inputs]\n"
                      "report_checks -rise_from [get_ports a] -through [get_pins u1/Y] -unconstrained -format full -fields {cap} -digits 5\n")
    text = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True).stdout
    matched = re.search(r"^\s*([0-9.]+)\s+([0-9.]+)\s+[0-9.]+\s+v u1/Y", text, re.MULTILINE)
    assert matched, text
    return float(matched.group(1)), float(matched.group(2))


def test_fall_capacitance_moves_the_driver_load(tmp_path):
    # only rise_capacitance and fall_capacitance model a pass input, so a change to the one that the
    # driver's edge sees must move OpenSTA's load and delay
    original = ROOT / "lib" / "attune_sf_1p08V_m40C.lib"
    text = original.read_text()
    cell = text.index("cell (attune_srpl_xor2_x1)")
    pin = text.index("pin (A)", cell)
    matched = re.compile(r"fall_capacitance : ([0-9.e-]+);").search(text, pin)
    value = float(matched.group(1))
    changed = tmp_path / "changed.lib"
    changed.write_text(text[:matched.start(1)] + f"{value * 3:g}" + text[matched.end(1):])
    load, delay = sta_delay(tmp_path, original)
    more_load, more_delay = sta_delay(tmp_path, changed)
    assert more_load == pytest.approx(load + 2 * value, abs=2e-5)
    assert more_delay > delay * 1.05


def test_signoff_netlist_serves_its_own_cell(tmp_path):
    folder = schematics(tmp_path)
    override = tmp_path / "cells.spice"
    override.write_text("* one cell\n.subckt attune_srpl_fa_x1 A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS\n.ends\n")
    found = chain.netlists(folder, override)
    assert found["attune_srpl_fa_x1"] == override
    assert found["attune_inv_x1"] == folder / "attune_inv_x1.spice"
    assert chain.netlists(folder)["attune_srpl_fa_x1"] == folder / "attune_srpl_fa_x1.spice"
