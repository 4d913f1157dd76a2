import re
from pathlib import Path

import pytest

from attune import char, cli, liberty
from attune.char import Arc, CharError, Corner, arcs, collect, corner, load_cell, main, parse_function, transition
from attune.wiring import schematic_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TT = Corner("tt", 27, 1.2)
# a driver waveform as the grid run records it, from 1% to 99% of the swing in units of its 20% to 80% slew
RECORDED = [[0.0, 0.01], [0.6, 0.2], [1.1, 0.5], [1.6, 0.8], [2.5, 0.99]]
SHAPE = liberty.full_swing(RECORDED)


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
    assert "no extracted netlist of the driver" in error and str(tmp_path / "attune_inv_x1.spice") in error
    extracted = schematic_folder(tmp_path, "attune_inv_x1")
    assert main(["attune_srpl_xor2_x1", "--corner", "tt", "--temp", "27", "--extracted", str(extracted),
                 "--out", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 1
    error = capsys.readouterr().err
    assert "attune_srpl_xor2_x1 tt_1p20V_27C" in error and str(extracted / "attune_srpl_xor2_x1.spice") in error
    assert list(tmp_path.glob("*.lib")) == []


@pytest.mark.parametrize("mode, message", [("stalled", r"ngspice.log:1: doAnalyses: TRAN:  Timestep too small"),
                                           ("short", r"char.txt: ends at 2.000 ns, before 7 ns")])
def test_ngspice_that_stops_early(tmp_path, monkeypatch, mode, message):
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    cell = load_cell("attune_inv_x1")
    runs = [run for run in char.plan([cell], TT, schematic_folder(tmp_path, cell.name), tmp_path, None, shape=SHAPE)
            if run.kind == "arc"]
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


GRID_SLOPE = (1.5, 1.7, 2.0, 2.6, 3.5)


def fake_grid(offset=0.01):
    # the driver into each grid capacitor: delay and slew rise linearly with the capacitance (ns per pF)
    grid = []
    for i, slope in enumerate(GRID_SLOPE):
        row = []
        for capacitance in char.GRID_PF:
            delay = offset * (i + 1) + slope * capacitance
            row.append({edge: {"delay_ns": delay * (1 if edge == "rise" else 0.8), "slew_ns": 2 * delay}
                        for edge in ("rise", "fall")})
        grid.append(row)
    return grid


def pin_delay(grid, capacitance_pf, edge="rise"):
    return {i: char.grid_figure(grid, i, edge, "delay_ns", capacitance_pf) for i in range(len(char.RAMPS_NS))}


def test_fit_finds_the_capacitance():
    grid = fake_grid()
    for farads in (0.0031, 0.0105, 0.05):
        capacitance, error = char.fit(grid, "rise", pin_delay(grid, farads))
        assert capacitance == pytest.approx(farads, abs=2 * char.FIT_STEP_PF)
        assert error < 1e-3
    capacitance, _ = char.fit(grid, "fall", pin_delay(grid, 0.007, "fall"))
    assert capacitance == pytest.approx(0.007, abs=2 * char.FIT_STEP_PF)


def test_fit_beyond_the_grid():
    grid = fake_grid()
    with pytest.raises(CharError, match="lies at the end of the driver's capacitor grid"):
        char.fit(grid, "rise", {i: delay * 3 for i, delay in pin_delay(grid, char.GRID_PF[-1]).items()})
    with pytest.raises(CharError, match="no driver delay"):
        char.fit(grid, "rise", {})


def test_fit_by_hand():
    # one ramp: 10 ps plus 2 ns per pF, so a 40 ps delay is 15 fF
    grid = [[{"rise": {"delay_ns": 0.01 + 2 * c, "slew_ns": 0.02 + 4 * c}} for c in char.GRID_PF]]
    capacitance, _ = char.fit(grid, "rise", {0: 0.04})
    assert capacitance == pytest.approx(0.015, abs=2 * char.FIT_STEP_PF)
    assert char.grid_figure(grid, 0, "rise", "slew_ns", capacitance) == pytest.approx(0.08, abs=1e-4)


def arc_figures(cell, arc, grid, capacitance, delay=0.2, charge=1e-15):
    """Measured figures of one arc run whose pins take the driver's delay into capacitance (pF)."""
    points = {}
    related = [arc.pin] + ([cell.complement(arc.pin)] if cell.complement(arc.pin) else [])
    for i in range(len(char.RAMPS_NS)):
        for j in range(len(char.LOADS_PF)):
            entry = {}
            for edge in ("rise", "fall"):
                pins = {}
                for pin in related:
                    rising = (edge == "rise") == (pin == arc.pin)
                    driven = char.grid_figure(grid, i, "rise" if rising else "fall", "delay_ns", capacitance)
                    pins[pin] = {"t50_ns": 1.0 + driven, "delay_ns": driven, "slew_ns": 0.05, "charge_c": charge}
                outputs = {}
                for output, sense in arc.senses:
                    rising = (edge == "rise") == (sense == "positive_unate")
                    outputs[output] = {"t50_ns": 1.0 + delay * (1 + 0.1 * i + 0.01 * j), "slew_ns": delay / 2,
                                       "rising": rising, "delay_ns": 0.0}
                entry[edge] = {"pins": pins, "outputs": outputs, "energy_j": 1e-15}
            points[f"{i}{j}"] = entry
    return {"points": points}


class FakeRun:
    def __init__(self, arc, kind="arc"):
        self.kind = kind
        self.arc = arc
        self.label = f"case {arc.label if arc else kind}"


@pytest.mark.parametrize("order", [(0.003, 0.011), (0.011, 0.003)])
@pytest.mark.parametrize("early", [False, True])
def test_side_states_give_the_largest_late_and_the_least_early(order, early):
    cell = load_cell("attune_srpl_xor2_x1")
    grid = fake_grid()
    corner = Corner("ff" if early else "ss", -40, 1.32 if early else 1.08)
    first = Arc("A", (("B", 0),), (("Y", "positive_unate"),))
    second = Arc("A", (("B", 1),), (("Y", "negative_unate"),))
    measured = [(FakeRun(first), arc_figures(cell, first, grid, order[0])),
                (FakeRun(second), arc_figures(cell, second, grid, order[1]))]
    tables = collect(cell, corner, measured, grid)
    expected = min(order) if early else max(order)
    assert tables.capacitance[("A", "rise")] == pytest.approx(expected * 1e-12, abs=2e-17)
    assert tables.capacitance[("A_N", "fall")] == pytest.approx(expected * 1e-12, abs=2e-17)
    # each side state keeps its own group, the complement's with the opposite sense
    assert set(tables.groups) == {("A", "Y", "positive_unate", (("B", 0),)), ("A", "Y", "negative_unate", (("B", 1),)),
                                  ("A_N", "Y", "negative_unate", (("B", 0),)), ("A_N", "Y", "positive_unate", (("B", 1),))}


def test_tables_run_from_the_real_pin_and_index_on_the_fitted_capacitance():
    cell = load_cell("attune_srpl_xor2_x1")
    grid = fake_grid()
    arc = Arc("A", (("B", 0),), (("Y", "positive_unate"),))
    tables = collect(cell, TT, [(FakeRun(arc), arc_figures(cell, arc, grid, 0.006))], grid)
    group = tables.groups[("A", "Y", "positive_unate", (("B", 0),))]
    driven = char.grid_figure(grid, 2, "rise", "delay_ns", 0.006)
    assert group["tables"]["cell_rise"][2][3] == pytest.approx(0.2 * 1.23 - driven, abs=1e-4)
    assert group["index"]["rise"][2] == pytest.approx(char.grid_figure(grid, 2, "rise", "slew_ns", 0.006), abs=1e-4)
    assert all(second > first for first, second in zip(group["index"]["rise"], group["index"]["rise"][1:]))
    # only the primary pin carries internal power, so a pair's energy is counted once
    assert "rise_power" in group["tables"]
    assert "rise_power" not in tables.groups[("A_N", "Y", "negative_unate", (("B", 0),))]["tables"]


@pytest.mark.parametrize("factor, fails", [(1.029, False), (1.031, True), (0.971, False), (0.969, True)])
def test_check_point_just_past_its_tolerance(factor, fails):
    predicted = {"delay_ns": 0.2, "slew_ns": 0.3}
    simulated = {"delay_ns": 0.2 * factor, "slew_ns": 0.3}
    if fails:
        with pytest.raises(CharError, match="gives a rise delay"):
            char.compare("case", "rise", simulated, predicted)
    else:
        char.compare("case", "rise", simulated, predicted)
    # below 2 ps / 3% the absolute bound holds
    char.compare("case", "rise", {"delay_ns": 0.0215, "slew_ns": 0.3}, {"delay_ns": 0.02, "slew_ns": 0.3})


def inverter_tables(corner, delay):
    cell = load_cell("attune_inv_x1")
    grid = fake_grid()
    arc = Arc("A", (), (("Y", "negative_unate"),))
    tables = collect(cell, corner, [(FakeRun(arc), arc_figures(cell, arc, grid, 0.002, delay))], grid)
    tables.leakage = [({"A": 0}, 1e-11), ({"A": 1}, 2e-11)]
    tables.driver = "attune_inv_x1"
    tables.waveform = RECORDED
    return tables


def test_liberty_is_not_half_written(tmp_path):
    tables = inverter_tables(TT, 0.1)
    path = tmp_path / "attune_tt_1p20V_27C.lib"
    liberty.write(path, TT, [tables], {"attune_inv_x1": 1.0})
    text = path.read_text()
    assert text.splitlines()[0].startswith("/* written by python -m attune.char")
    assert 'driver_waveform_rise : "attune_output_stage"' in text and "normalized_driver_waveform" in text
    tables.groups[("A", "Y", "negative_unate", ())]["tables"]["cell_rise"][4][4] = None
    path.unlink()
    with pytest.raises(liberty.LibertyError, match="cell_rise: a table point was not measured"):
        liberty.write(path, TT, [tables], {"attune_inv_x1": 1.0})
    assert list(tmp_path.iterdir()) == []


def test_liberty_refuses_an_index_that_does_not_rise(tmp_path):
    tables = inverter_tables(TT, 0.1)
    group = tables.groups[("A", "Y", "negative_unate", ())]
    group["index"]["rise"] = (0.02, 0.05, 0.04, 0.1, 0.2)
    with pytest.raises(liberty.LibertyError, match="does not rise"):
        liberty.write(tmp_path / "x.lib", TT, [tables], {"attune_inv_x1": 1.0})


def test_inverter_at_tt(tmp_path):
    # a real run of the smallest cell on its schematic: the table rises with load and slew
    cell = load_cell("attune_inv_x1")
    extracted = schematic_folder(tmp_path, cell.name)
    tables = char.characterise([cell], TT, 2, extracted, tmp_path / "runs", echo=lambda text: None)[0]
    group = tables.groups[("A", "Y", "negative_unate", ())]
    rise = group["tables"]["cell_rise"]
    assert all(row[j] < row[j + 1] for row in rise for j in range(len(row) - 1))
    assert all(rise[i][4] < rise[i + 1][4] for i in range(len(rise) - 1))
    assert 1e-15 < tables.capacitance[("A", "rise")] < 5e-15
    # A is a gate input: its ideal source draws the same charge at every point of the table
    assert group["index"]["rise"] == char.SLEWS_NS
    for edge in ("rise", "fall"):
        entry = tables.loads[("A", edge)]
        assert entry["source"] == "ideal" and entry["sides"][0]["charge_spread"] < 0.02
        assert entry["capacitance_pf"] == pytest.approx(entry["sides"][0]["charge_pf"])
    # the gate to drain charge comes in as the output swings, mostly after the pin's 50% point, so the driver
    # reaches the real pin's 50% sooner than the charge over the swing as a capacitor (62 against 68 ps)
    check = tables.check
    for edge in ("rise", "fall"):
        assert 0.8 < check[edge]["pin"]["delay_ns"] / check[edge]["capacitor"]["delay_ns"] < 1


def test_liberty_reads_back(tmp_path):
    # the written library, read by liberty-parser, holds the measured tables at their points
    from attune.corners import load
    cell = load_cell("attune_srpl_xor2_x1")
    grid = fake_grid()
    measured = [(FakeRun(arc), arc_figures(cell, arc, grid, 0.002 + 0.001 * index)) for index, arc in enumerate(arcs(cell))]
    tables = collect(cell, TT, measured, grid)
    tables.leakage = [(state, 1e-10) for state in cell.states()]
    tables.driver = "attune_inv_x1"
    path = tmp_path / "attune_tt_1p20V_27C.lib"
    liberty.write(path, TT, [tables], {"attune_srpl_xor2_x1": 19.3536})
    library = load(path)
    assert library.name == "attune_tt_1p20V_27C" and library.cells == ("attune_srpl_xor2_x1",)
    found = {(arc.pin, arc.related, arc.sense, arc.when) for arc in library.arcs}
    assert ("Y", "A", "positive_unate", "!B&B_N") in found and ("Y", "A", "negative_unate", "B&!B_N") in found
    assert ("Y", "A_N", "negative_unate", "!B&B_N") in found and ("Y_N", "B_N", "negative_unate", "A&!A_N") in found
    # two outputs, four related pins, two side states each
    assert len(found) == 16
    first = [arc for arc in library.arcs if (arc.pin, arc.related, arc.when) == ("Y", "A", "!B&B_N")][0]
    group = tables.groups[("A", "Y", "positive_unate", (("B", 0),))]
    assert first.tables["cell_rise"].at(2, 2) == pytest.approx(group["tables"]["cell_rise"][2][2], rel=1e-4)
    assert first.tables["cell_rise"].slews == pytest.approx(group["index"]["rise"], rel=1e-5)
    assert first.tables["cell_rise"].loads == char.LOADS_PF


def test_truth_bench_at_max_capacitance(tmp_path, monkeypatch):
    # the largest load goes on every output of the tested adders only, and a state that differs fails the corner
    folder = schematic_folder(tmp_path, "attune_srpl_fa_x1")
    schematic_folder(tmp_path, "attune_srpl_in_x1")
    schematic_folder(tmp_path, "attune_inv_x1")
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
            elif each.kind == "grid":
                results[each] = {"figures": {"grid": fake_grid(), "waveform": RECORDED}, "cpu_s": 0.0, "kept": False}
            else:
                results[each] = {"figures": {}, "cpu_s": 0.0, "kept": False}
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
        return [inverter_tables(each, delay)]

    monkeypatch.setattr(char, "characterise", fake)
    out = tmp_path / "lib"
    assert main(["attune_inv_x1", "--corner", process, "--out", str(out), "--runs", str(tmp_path / "runs")]) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted([expected, expected.replace(".lib", ".pins.json")])
    assert len(list((tmp_path / "runs" / "lib").glob("*.lib"))) == 3


def test_driver_waveform_by_hand():
    # 10% at 0.5 and 20% at 0.8 give 0% at 0.2; 90% at 2.0 and 99% at 2.9 give 100% at 3.0
    shape = [[0.5, 0.1], [0.8, 0.2], [1.5, 0.5], [2.0, 0.9], [2.9, 0.99]]
    full = liberty.full_swing(shape)
    assert full[0] == [0.0, 0.0] and full[1] == [pytest.approx(0.3, abs=1e-4), 0.1]
    assert full[-1] == [pytest.approx(2.8, abs=1e-4), 1.0]
    with pytest.raises(liberty.LibertyError, match="does not rise"):
        liberty.full_swing([[0.5, 0.0], [0.8, 0.2], [2.9, 0.99]])
    with pytest.raises(liberty.LibertyError, match="does not rise"):
        liberty.full_swing([[0.8, 0.1], [0.5, 0.2], [2.9, 0.99], [3.0, 0.995]])


@pytest.mark.parametrize("library", ["attune_tt_1p20V_27C.lib", "attune_ss_1p08V_125C.lib", "attune_ss_1p08V_m40C.lib",
                                     "attune_sf_1p08V_m40C.lib", "attune_ff_1p32V_m40C.lib"])
def test_signoff_waveform_is_the_liberty_one(library):
    # the waveform that signoff re-simulates the arcs with is the one that every Liberty records
    import tomllib
    configured = tomllib.loads((ROOT / "signoff" / "attune.toml").read_text())["models"]["waveform"]
    text = (ROOT / "lib" / library).read_text()
    group = text[text.index("normalized_driver_waveform"):]
    index_1 = [float(value) for value in re.search(r'index_1 \("([^"]+)"\)', group).group(1).split(",")]
    shares = [float(value) for value in re.search(r'index_2 \("([^"]+)"\)', group).group(1).split(",")]
    first = [float(value) for value in re.search(r'values \( \\\s*"([^"]+)"', group).group(1).split(",")]
    assert [share for _, share in configured] == pytest.approx(shares)
    assert [time for time, _ in configured] == pytest.approx([time / index_1[0] for time in first], abs=2e-3)


def test_index_spread_over_a_heavy_pin():
    # CI at ss 125 C: the first three points within 0.2 ps merge, and the index is spaced anew
    index = (0.1878, 0.1878, 0.1880, 0.1979, 0.2432)
    table = [[0.1527 - 0.001 * i] * 5 for i in range(5)]
    new, (resampled,) = char.spread(index, [table])
    assert new[0] == pytest.approx((0.1878 + 0.1878 + 0.1880) / 3) and new[-1] == pytest.approx(0.2432)
    assert all(second > first for first, second in zip(new, new[1:]))
    assert resampled[0][0] == pytest.approx(0.1527 - 0.001) and resampled[-1][3] == pytest.approx(0.1527 - 0.004)
    # an index that rises by the step everywhere is kept, and one that never spreads is refused
    kept = (0.03, 0.045, 0.08, 0.14, 0.25)
    assert char.spread(kept, [table]) == (kept, [table])
    with pytest.raises(CharError, match="does not spread"):
        char.spread((0.1, 0.1, 0.1, 0.101, 0.102), [table])


# gate inputs on ideal sources

DRIVEN = {
    "attune_inv_x1": {"A": "ideal source"},
    "attune_srpl_xor2_x1": {"A": "output stage", "A_N": "output stage", "B": "ideal source", "B_N": "ideal source"},
    "attune_srpl_fa_x1": {pin: "output stage" for pin in ("A", "A_N", "B", "B_N", "CI", "CI_N")},
    "attune_srpl_in_x1": {"A": "output stage"},
}


def driven_by(deck, net):
    if re.search(rf"^v\S+ {net} 0 pwl\(", deck, re.M):
        return "ideal source"
    stage = re.search(rf"^vq(\S+) (\S+) {net} 0$", deck, re.M)
    if stage and re.search(rf"^x{stage.group(1)} .*{stage.group(2)} .*attune_inv_x1$", deck, re.M):
        return "output stage"
    return None


def test_which_inputs_are_driven_from_ideal_sources(tmp_path):
    # the XOR2's B pair only controls its pass network and the inverter's A only reaches gates; the input
    # cell's A also feeds a transmission gate, and every adder input reaches a pass device's source
    for name in DRIVEN:
        extracted = schematic_folder(tmp_path, name)
    cells = [load_cell(name) for name in DRIVEN]
    found = {}
    for run in char.plan(cells, TT, extracted, tmp_path / "runs", None, shape=SHAPE):
        if run.kind != "arc":
            continue
        ports = char.subcircuit_ports(extracted / f"{run.cell.name}.spice", run.cell.name)
        for line in run.deck.splitlines():
            if line.endswith(f" {run.cell.name}") and line.startswith("x"):
                for port, net in zip(ports, line.split()[1:-1]):
                    if port in run.cell.inputs and net not in ("high", "vss"):
                        found.setdefault(run.cell.name, {}).setdefault(port, set()).add(driven_by(run.deck, net))
    assert found == {cell: {pin: {how} for pin, how in pins.items()} for cell, pins in DRIVEN.items()}
    # a deck of ideal sources reads no driver netlist
    sourced = [run for run in char.plan(cells[:1], TT, extracted, tmp_path / "runs", None, shape=SHAPE) if run.kind == "arc"]
    assert [path.name for path in sourced[0].netlists] == ["attune_inv_x1.spice"]
    assert "attune_inv_x1 arc a from ideal sources" in sourced[0].deck.splitlines()[0]


def test_gate_inputs_follow_the_devices():
    from attune.topology import TOPOLOGIES, Device, Topology
    assert TOPOLOGIES["srpl_xor2_unbuffered"]().gate_inputs == ("B", "B_N")
    assert TOPOLOGIES["srpl_fa_two_level"]().gate_inputs == ("A", "A_N")
    assert TOPOLOGIES["tap"]().gate_inputs == ()
    # an input on a source is a pass input even where it also reaches a gate, and one on nothing is neither
    devices = (Device("first", "nmos", "Y", "A", "VSS", "n"), Device("second", "nmos", "Y", "B", "A", "n"),
               Device("third", "nmos", "Y", "B", "VSS", "n"))
    assert Topology("case", ("A", "B", "C"), ("Y",), devices, {}).gate_inputs == ("B",)


def test_a_pair_of_both_kinds_is_refused(tmp_path):
    from dataclasses import replace
    cell = replace(load_cell("attune_srpl_xor2_x1"), gates=("B",))
    with pytest.raises(CharError, match="of the pair B and B_N, one reaches only gates"):
        cell.sourced("B")
    schematic_folder(tmp_path, "attune_inv_x1")
    with pytest.raises(CharError, match="of the pair B and B_N"):
        char.plan([cell], TT, schematic_folder(tmp_path, cell.name), tmp_path / "runs", None, shape=SHAPE)


@pytest.mark.parametrize("shape, message", [
    (None, "no driver waveform"),
    ([], "no driver waveform"),
    ([[0, 0], [1, "x"], [2, 1]], "is not a list of"),
    ([0, 0.5, 1], "is not a list of"),
    ([[0, 0], [1, 0.5], [2, 0.9]], "does not rise steadily from share 0 to share 1"),
    ([[0, 0], [1, 0.5], [1, 0.6], [2, 1]], "does not rise steadily"),
    ([[0, 0], [1, 0.6], [2, 0.5], [3, 1]], "does not rise steadily"),
])
def test_missing_or_garbled_waveform_fails(tmp_path, shape, message):
    cell = load_cell("attune_inv_x1")
    with pytest.raises(CharError, match=f"attune_inv_x1 arc a: .*{message}"):
        char.plan([cell], TT, schematic_folder(tmp_path, cell.name), tmp_path / "runs", None, shape=shape)


def pwl_table(line, step_ns=0.001, stop_ns=7.0):
    """The points of a pwl source line, sampled every step_ns."""
    from attune.bench import Table
    fields = re.search(r"pwl\(([^)]*)\)", line).group(1).split()
    times = [float(value[:-1]) for value in fields[::2]]
    levels = [float(value) for value in fields[1::2]]
    rows = []
    for k in range(int(round(stop_ns / step_ns)) + 1):
        time = k * step_ns
        level = levels[-1] if time >= times[-1] else char.interpolate(times, levels, time)
        rows.append([time * 1e-9, level])
    return Table(["time", "v(in)"], rows)


@pytest.mark.parametrize("slew", [0.025, 0.19])
@pytest.mark.parametrize("rising", [True, False])
def test_ideal_source_has_the_slew_and_the_shape(slew, rising):
    line = char.ideal("vin00", "in00", SHAPE, slew, rising, 1.2)
    assert line.startswith("vin00 in00 0 pwl(0.00000n ")
    table = pwl_table(line)
    for edge, begin, end in char.EDGES:
        up = (edge == "rise") == rising
        found = transition(table, Named, "v(in)", up, begin, end, begin, 1.2)
        assert found["slew_ns"] == pytest.approx(slew, abs=2e-3)
        # the waveform reaches 50% 1.1 slews after its 1%, and 1% lies 0.6 * 0.01 / 0.19 slews after 0%
        assert found["t50_ns"] - begin == pytest.approx((1.1 + 0.6 * 0.01 / 0.19) * slew, abs=2e-3)
    assert table.at(table.column("v(in)"), char.START_NS - 1e-3) == (0.0 if rising else 1.2)


def test_ideal_edge_just_past_the_hold():
    # 20% to 80% in one unit and 3 units end to end: a 0.999 ns slew ends within the 3 ns hold, 1.0 ns does not
    shape = [(0.0, 0.0), (1.0, 0.2), (2.0, 0.8), (3.0, 1.0)]
    char.ideal("vin00", "in00", shape, 0.999, True, 1.2)
    with pytest.raises(CharError, match="vin00: an edge of 3.000 ns at a 1000 ps slew does not end within the 3 ns"):
        char.ideal("vin00", "in00", shape, 1.0, True, 1.2)


def gate_figures(cell, arc, charges, delay=0.03):
    """Measured figures of one arc run on ideal sources: each pin draws charges[edge] coulombs."""
    points = {}
    related = [arc.pin] + ([cell.complement(arc.pin)] if cell.complement(arc.pin) else [])
    for i, slew in enumerate(char.SLEWS_NS):
        for j in range(len(char.LOADS_PF)):
            entry = {}
            for edge in ("rise", "fall"):
                pins = {pin: {"t50_ns": 1.0 + slew, "slew_ns": slew, "charge_c": charges[edge] * (1 if rising else -1)}
                        for pin in related for rising in [(edge == "rise") == (pin == arc.pin)]}
                outputs = {output: {"t50_ns": 1.0 + slew + delay * (1 + 0.1 * i + 0.01 * j), "slew_ns": 2 * delay,
                                    "rising": (edge == "rise") == (sense == "positive_unate"), "delay_ns": 0.0}
                           for output, sense in arc.senses}
                entry[edge] = {"pins": pins, "outputs": outputs, "energy_j": 1e-15}
            points[f"{i}{j}"] = entry
    return {"points": points}


@pytest.mark.parametrize("order", [(3e-15, 4.2e-15), (4.2e-15, 3e-15)])
@pytest.mark.parametrize("early", [False, True])
def test_gate_capacitance_is_the_charge_over_the_swing(order, early):
    # the XOR2's B over its two side states: charge over VDD, the largest late and the least early
    cell = load_cell("attune_srpl_xor2_x1")
    corner = Corner("ff" if early else "ss", -40, 1.32 if early else 1.08)
    first = Arc("B", (("A", 0),), (("Y", "positive_unate"),))
    second = Arc("B", (("A", 1),), (("Y", "negative_unate"),))
    measured = [(FakeRun(first), gate_figures(cell, first, {"rise": order[0], "fall": order[0] / 2})),
                (FakeRun(second), gate_figures(cell, second, {"rise": order[1], "fall": order[1] / 2}))]
    tables = collect(cell, corner, measured, fake_grid())
    chosen = (min if early else max)(order)
    assert tables.capacitance[("B", "rise")] == pytest.approx(chosen / corner.vdd)
    assert tables.capacitance[("B", "fall")] == pytest.approx(chosen / 2 / corner.vdd)
    assert tables.capacitance[("B_N", "fall")] == pytest.approx(chosen / corner.vdd)
    assert tables.loads[("B", "rise")]["source"] == "ideal"
    group = tables.groups[("B", "Y", "positive_unate", (("A", 0),))]
    assert group["index"]["rise"] == char.SLEWS_NS and group["index"]["fall"] == char.SLEWS_NS
    assert group["tables"]["cell_rise"][2][3] == pytest.approx(0.03 * 1.23)


def test_gate_input_without_charge_fails():
    cell = load_cell("attune_inv_x1")
    arc = Arc("A", (), (("Y", "negative_unate"),))
    with pytest.raises(CharError, match="case a: pin A: a gate input draws no charge from its source"):
        collect(cell, TT, [(FakeRun(arc), gate_figures(cell, arc, {"rise": 1e-15, "fall": 0.0}))], fake_grid())


def test_gate_arc_measured_from_its_source(tmp_path):
    # the inverter's deck with its sources played back: A draws 2 fF and Y follows A inverted 20 ps later
    cell = load_cell("attune_inv_x1")
    extracted = schematic_folder(tmp_path, cell.name)
    run = [run for run in char.plan([cell], TT, extracted, tmp_path / "runs", None, shape=SHAPE) if run.kind == "arc"][0]
    step, farads, lag = 0.002, 2e-15, 0.02
    names, columns = ["time"], []
    for i, j in [(i, j) for i in range(len(char.SLEWS_NS)) for j in range(len(char.LOADS_PF))]:
        tag = char.point(i, j)
        line = next(line for line in run.deck.splitlines() if line.startswith(f"vin{tag} "))
        source = pwl_table(line, step).column("v(in)")
        current = [-farads * (later - earlier) / (2 * step * 1e-9)
                   for earlier, later in zip([source[0]] + source[:-2] + [source[-2]], source[1:] + [source[-1]])]
        shift = int(round(lag / step))
        output = [1.2 - level for level in [source[0]] * shift + source[:-shift]]
        names += [f"v(in{tag})", f"i(vdd{tag})", f"i(vin{tag})", f"v(y{tag})"]
        columns += [source, [0.0] * len(source), current, output]
    run.folder.mkdir(parents=True)
    rows = zip(*([[k * step * 1e-9 for k in range(len(columns[0]))]] + columns))
    (run.folder / "char.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row)
                                                                            for row in rows) + "\n")
    tables = collect(cell, TT, [(run, char.measure(run))], fake_grid())
    assert tables.capacitance[("A", "rise")] == pytest.approx(farads, rel=0.01)
    assert tables.capacitance[("A", "fall")] == pytest.approx(farads, rel=0.01)
    group = tables.groups[("A", "Y", "negative_unate", ())]
    assert group["index"]["fall"] == char.SLEWS_NS
    for name in ("cell_fall", "cell_rise"):
        assert all(value == pytest.approx(lag, abs=1e-3) for row in group["tables"][name] for value in row)
    assert group["tables"]["fall_transition"][4][0] == pytest.approx(char.SLEWS_NS[4], abs=2e-3)


OTHER = [[0.0, 0.01], [0.8, 0.2], [1.2, 0.5], [1.7, 0.8], [3.0, 0.99]]


@pytest.mark.parametrize("typical, own", [(RECORDED, OTHER), (OTHER, RECORDED)])
def test_every_corner_follows_the_typical_waveform(tmp_path, monkeypatch, typical, own):
    # at ss -40 C the ideal sources follow the waveform of the tt 27 C driver grid, not the corner's own,
    # in both orders of two unequal waveforms
    folder = schematic_folder(tmp_path, "attune_inv_x1")
    seen = {}

    def fake_run_all(runs, jobs, ngspice, echo):
        seen["grids"] = sorted(run.corner.name for run in runs)
        return {run: {"figures": {"grid": fake_grid(), "waveform": typical if run.corner.process == "tt" else own},
                      "cpu_s": 0.0, "kept": False} for run in runs}

    class Planned(Exception):
        pass

    def fake_plan(cells, corner, extracted, runs, init, drive, shape):
        seen["shape"] = shape
        raise Planned

    monkeypatch.setattr(char, "run_all", fake_run_all)
    monkeypatch.setattr(char, "plan", fake_plan)
    with pytest.raises(Planned):
        char.characterise([load_cell("attune_inv_x1")], corner("ss", -40), 2, folder, tmp_path / "runs",
                          echo=lambda text: None)
    assert seen["grids"] == ["ss_1p08V_m40C", "tt_1p20V_27C"]
    assert seen["shape"] == liberty.full_swing(typical)
    with pytest.raises(Planned):
        char.characterise([load_cell("attune_inv_x1")], TT, 2, folder, tmp_path / "runs", echo=lambda text: None)
    assert seen["grids"] == ["tt_1p20V_27C"]
