import os
from pathlib import Path

import pytest

from attune import char, cli, liberty
from attune.char import Arc, CharError, Corner, arcs, collect, corner, load_cell, main, parse_function, transition
from attune.wiring import schematic_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TT = Corner("tt", 27, 1.2)


def schematic_folder(tmp_path, cell):
    # the committed schematic stands in for the extracted netlist, which the tests run before
    folder = tmp_path / "extracted"
    folder.mkdir(exist_ok=True)
    (folder / f"{cell}.spice").write_text(schematic_netlist(cell))
    return folder


def test_function_precedence():
    # ~ before & before ^ before |, as in Verilog
    function = parse_function("A | B ^ C & ~D")
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                for d in (0, 1):
                    assert function({"A": a, "B": b, "C": c, "D": d}) == a | (b ^ (c & (1 - d)))
    assert parse_function("~(A ^ B ^ CI)")({"A": 1, "B": 0, "CI": 0}) == 0


@pytest.mark.parametrize("text, message", [("A & (B", "not closed"), ("A + B", "unexpected '\\+'"), ("A B", "unexpected 'B'")])
def test_garbled_function(text, message):
    with pytest.raises(CharError, match=message):
        parse_function(text)


def test_arcs_of_the_adder():
    cell = load_cell("attune_srpl_fa_x1")
    found = arcs(cell)
    assert len(found) == 12
    by_side = {(arc.pin, arc.side): dict(arc.senses) for arc in found}
    # A with B = CI: the sum follows A and the carry holds; with B != CI the sum opposes A and the carry follows
    assert by_side[("A", (("B", 0), ("CI", 0)))] == {"S": "positive_unate", "S_N": "negative_unate"}
    assert by_side[("A", (("B", 1), ("CI", 1)))] == {"S": "positive_unate", "S_N": "negative_unate"}
    assert by_side[("A", (("B", 0), ("CI", 1)))] == {
        "S": "negative_unate", "S_N": "positive_unate", "CO": "positive_unate", "CO_N": "negative_unate"}
    assert by_side[("CI", (("A", 1), ("B", 0)))] == {
        "S": "negative_unate", "S_N": "positive_unate", "CO": "positive_unate", "CO_N": "negative_unate"}


def test_arcs_of_single_rail_cells():
    assert [(arc.pin, arc.side, arc.senses) for arc in arcs(load_cell("attune_inv_x1"))] == [("A", (), (("Y", "negative_unate"),))]
    assert arcs(load_cell("attune_srpl_in_x1"))[0].senses == (("Y", "positive_unate"), ("Y_N", "negative_unate"))


def test_corner_names():
    assert corner("ss", -40).library == "attune_ss_1p08V_m40C"
    assert corner("tt", 27).library == "attune_tt_1p20V_27C"


@pytest.mark.parametrize("process, temp, kit, message", [
    ("xx", 27, "ihp-sg13g2", "process 'xx' is not in spec.toml"),
    ("ss", 85, "ihp-sg13g2", "ss: temperature 85 C is not in spec.toml"),
    ("tt", 27, "nokit", "kit 'nokit'"),
])
def test_bad_corner(process, temp, kit, message):
    with pytest.raises(CharError, match=message):
        corner(process, temp, kit)


def test_command_line_errors(capsys, tmp_path):
    assert main(["attune_inv_x1", "--corner", "xx", "--temp", "27", "--out", str(tmp_path)]) == 1
    assert "process 'xx' is not in spec.toml" in capsys.readouterr().err
    assert cli.main(["char", "attune_inv_x1", "--corner", "tt", "--temp", "85", "--out", str(tmp_path)]) == 1
    assert "tt: temperature 85 C is not in spec.toml" in capsys.readouterr().err
    assert main(["attune_inv_x1", "--corner", "tt", "--temp", "27", "--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert "kit 'nokit'" in capsys.readouterr().err
    assert main(["attune_inv_x1", "--corner", "tt", "--temp", "27", "--extracted", str(tmp_path),
                 "--out", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 1
    error = capsys.readouterr().err
    assert "attune_inv_x1 tt_1p20V_27C" in error and str(tmp_path / "attune_inv_x1.spice") in error
    assert list(tmp_path.glob("*.lib")) == []


@pytest.mark.parametrize("mode, message", [("stalled", r"ngspice.log:1: doAnalyses: TRAN:  Timestep too small"),
                                           ("short", r"char.txt: ends at 2.000 ns, before 9 ns")])
def test_ngspice_that_stops_early(tmp_path, monkeypatch, mode, message):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    cell = load_cell("attune_inv_x1")
    runs = char.plan([cell], TT, schematic_folder(tmp_path, cell.name), tmp_path, None)
    with pytest.raises(CharError, match="attune_inv_x1 tt_1p20V_27C arc a: .*" + message):
        char.simulate(runs[0], str(CASES / "fake_ngspice_stops.py"), char.kit_init())
    assert not (runs[0].folder / "result.json").exists()


class Waves:
    """A table of one output: a rising edge from t0 to t1 that ends at final."""

    def __init__(self, t0, t1, final, vdd=1.2):
        from attune.bench import Table
        times = [0.0, 1e-9, t0 * 1e-9, t1 * 1e-9, 6e-9]
        levels = [0.0, 0.0, 0.0, final, final]
        self.table = Table(["time", "v(y00)"], [[t, v] for t, v in zip(times, levels)])


class Named:
    label = "case"


def test_rail_share_just_past_the_limit():
    # the output must end within 10% of VDD of its rail: 0.11 VDD short fails, 0.09 VDD short passes
    good = transition(Waves(2.0, 2.5, 1.2 * 0.91).table, Named, "v(y00)", True, 1.0, 6.0, 1.5, 1.2)
    assert good["delay_ns"] == pytest.approx(2.0 + 0.5 * 0.5 / 0.91 - 1.5, abs=1e-6)
    with pytest.raises(CharError, match="ends the rising edge at 1.068 V, not within 10% of 1.2 V"):
        transition(Waves(2.0, 2.5, 1.2 * 0.89).table, Named, "v(y00)", True, 1.0, 6.0, 1.5, 1.2)


def test_slew_and_delay_by_hand():
    # a straight edge from 2 to 2.5 ns: 50% at 2.25 ns, 20% to 80% in 0.3 ns
    measured = transition(Waves(2.0, 2.5, 1.2).table, Named, "v(y00)", True, 1.0, 6.0, 1.5, 1.2)
    assert measured["delay_ns"] == pytest.approx(0.75)
    assert measured["slew_ns"] == pytest.approx(0.3)


def figures(delay, charge):
    points = {}
    for i in range(len(char.SLEWS_NS)):
        for j in range(len(char.LOADS_PF)):
            points[f"{i}{j}"] = {
                "rise": {"outputs": {"Y": {"delay_ns": delay, "slew_ns": delay / 2, "rising": True}},
                         "energy_j": 1e-15, "charge_c": {"A": charge}},
                "fall": {"outputs": {"Y": {"delay_ns": delay / 3, "slew_ns": delay / 4, "rising": False}},
                         "energy_j": 2e-15, "charge_c": {"A": -charge}},
            }
    return {"points": points}


class FakeRun:
    def __init__(self, arc):
        self.kind = "arc"
        self.arc = arc


@pytest.mark.parametrize("order", [(0.3, 0.5), (0.5, 0.3)])
def test_slowest_side_state_and_largest_charge_in_both_orders(order):
    cell = load_cell("attune_srpl_xor2_x1")
    first = Arc("A", (("B", 0),), (("Y", "positive_unate"),))
    second = Arc("A", (("B", 1),), (("Y", "positive_unate"),))
    measured = [(FakeRun(first), figures(order[0], order[0] * 1e-14)), (FakeRun(second), figures(order[1], order[1] * 1e-14))]
    tables = collect(cell, TT, measured)
    group = tables.groups[("A", "Y", "positive_unate")]
    assert group["sides"] == [{"B": 0}, {"B": 1}]
    assert group["tables"]["cell_rise"][2][3] == 0.5
    assert group["tables"]["fall_transition"][0][0] == pytest.approx(0.125)
    assert tables.capacitance[("A", "rise")] == pytest.approx(0.5e-14 / 1.2)


def test_liberty_is_not_half_written(tmp_path):
    cell = load_cell("attune_inv_x1")
    run = FakeRun(Arc("A", (), (("Y", "negative_unate"),)))
    tables = collect(cell, TT, [(run, figures(0.1, 1e-15))])
    tables.leakage = [({"A": 0}, 1e-11), ({"A": 1}, 2e-11)]
    path = tmp_path / "attune_tt_1p20V_27C.lib"
    liberty.write(path, TT, [tables], {"attune_inv_x1": 1.0})
    assert path.read_text().splitlines()[0].startswith("/* written by python -m attune.char")
    tables.groups[("A", "Y", "negative_unate")]["tables"]["cell_rise"][4][4] = None
    path.unlink()
    with pytest.raises(liberty.LibertyError, match="cell_rise: a table point was not measured"):
        liberty.write(path, TT, [tables], {"attune_inv_x1": 1.0})
    assert list(tmp_path.iterdir()) == []


def test_inverter_at_tt(tmp_path):
    # a real run of the smallest cell on its schematic: the table rises with load and with input slew
    cell = load_cell("attune_inv_x1")
    extracted = schematic_folder(tmp_path, cell.name)
    tables = char.characterise([cell], TT, 2, extracted, tmp_path / "runs", echo=lambda text: None)[0]
    rise = tables.groups[("A", "Y", "negative_unate")]["tables"]["cell_rise"]
    assert all(row[j] < row[j + 1] for row in rise for j in range(len(row) - 1))
    assert all(rise[i][4] < rise[i + 1][4] for i in range(len(rise) - 1))
    assert 1e-15 < tables.capacitance[("A", "rise")] < 5e-15


def test_liberty_reads_back(tmp_path):
    # the written library, read by liberty-parser, holds the measured tables at their points
    from attune.corners import load
    cell = load_cell("attune_srpl_xor2_x1")
    measured = []
    for arc in arcs(cell):
        scale = 1 + 0.1 * len(measured)
        measured.append((FakeRun(arc), figures(0.2 * scale, 1e-15)))
    for run, values in measured:
        for entry in values["points"].values():
            for edge in entry.values():
                edge["outputs"] = {output: dict(edge["outputs"]["Y"], rising=(edge is entry["rise"]) == (sense == "positive_unate"))
                                   for output, sense in run.arc.senses}
                edge["charge_c"] = {run.arc.pin: 1e-15, cell.complement(run.arc.pin): -1e-15}
    tables = collect(cell, TT, measured)
    tables.leakage = [(state, 1e-10) for state in cell.states()]
    path = tmp_path / "attune_tt_1p20V_27C.lib"
    liberty.write(path, TT, [tables], {"attune_srpl_xor2_x1": 19.3536})
    library = load(path)
    assert library.name == "attune_tt_1p20V_27C" and library.cells == ("attune_srpl_xor2_x1",)
    # each output has a positive and a negative group from A and from B, each with its side state
    found = {(arc.pin, arc.related, arc.sense, arc.when) for arc in library.arcs}
    assert ("Y", "A", "positive_unate", "!B&B_N") in found and ("Y", "A", "negative_unate", "B&!B_N") in found
    assert len(found) == 8
    first = [arc for arc in library.arcs if (arc.pin, arc.related, arc.when) == ("Y", "A", "!B&B_N")][0]
    group = tables.groups[("A", "Y", "positive_unate")]
    assert first.tables["cell_rise"].at(2, 2) == pytest.approx(group["tables"]["cell_rise"][2][2], rel=1e-5)
    assert first.tables["cell_rise"].slews == char.SLEWS_NS and first.tables["cell_rise"].loads == char.LOADS_PF


def test_truth_bench_at_max_capacitance(tmp_path, monkeypatch):
    # the largest load goes on every output of the tested adders only, and a state that differs fails the corner
    folder = schematic_folder(tmp_path, "attune_srpl_fa_x1")
    schematic_folder(tmp_path, "attune_srpl_in_x1")
    cell = load_cell("attune_srpl_fa_x1")
    run = char.truth_run(cell, TT, folder, tmp_path / "runs", "")
    loads = [line for line in run.deck.splitlines() if line.startswith("cmax_")]
    assert sorted(loads) == sorted(f"cmax_{variant}_{out} {variant}_{out} 0 0.05p" for variant in ("adder", "input")
                                   for out in ("s", "s_n", "co", "co_n"))
    assert run.deck.index("cmax_") < run.deck.index("\n.tran ")

    def fake_run_all(runs, jobs, ngspice, echo):
        results = {}
        for each in runs:
            if each.kind == "truth":
                results[each] = {"figures": {"mismatches": 2}, "cpu_s": 0.0, "kept": False}
            else:
                results[each] = {"figures": figures(0.1, 1e-15), "cpu_s": 0.0, "kept": False}
        return results

    monkeypatch.setattr(char, "run_all", fake_run_all)
    with pytest.raises(CharError, match="attune_srpl_fa_x1 tt_1p20V_27C fa_truth at 50 fF: 2 states differ"):
        char.characterise([cell], TT, 1, folder, tmp_path / "runs", echo=lambda text: None)


@pytest.mark.parametrize("process, slowest, expected", [
    ("ss", -40, "attune_ss_1p08V_m40C.lib"),
    ("ss", 125, "attune_ss_1p08V_125C.lib"),
    ("ff", 125, "attune_ff_1p32V_m40C.lib"),
])
def test_every_temperature_writes_the_chosen_one(tmp_path, monkeypatch, process, slowest, expected):
    # without --temp, every temperature is characterised and only the slowest (the fastest for ff) reaches --out
    def fake(cells, each, jobs, extracted, runs):
        delay = 0.3 if each.temp == slowest else 0.2 + 0.001 * each.temp / 125
        run = FakeRun(Arc("A", (), (("Y", "negative_unate"),)))
        tables = collect(cells[0], each, [(run, figures(delay, 1e-15))])
        tables.leakage = [({"A": 0}, 1e-11), ({"A": 1}, 1e-11)]
        return [tables]

    monkeypatch.setattr(char, "characterise", fake)
    out = tmp_path / "lib"
    assert main(["attune_inv_x1", "--corner", process, "--out", str(out), "--runs", str(tmp_path / "runs")]) == 0
    assert [path.name for path in out.iterdir()] == [expected]
    assert len(list((tmp_path / "runs" / "lib").glob("*.lib"))) == 3
