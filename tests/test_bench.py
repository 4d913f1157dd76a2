from itertools import product
from pathlib import Path

import pytest

from attune.bench import (
    BENCHES, CASCADE_AB, START_NS, BenchError, Cascade, ChainTruth, KitCascade, Skew, Table, Truth, XorCascade,
    XorTruth, main, read_table, worse,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
RAMP_NS = 0.02
OFFSETS_NS = {"c1": 0.1, "c2": 0.25, "co1": 0.3, "c3": 0.4, "co2": 0.45}


def synthetic_cascade(swing, currents=None, bench=Cascade, offsets=OFFSETS_NS):
    # ideal edges: every net of the chain moves its offset after the input edge
    cascade = bench(hold_ns=20)
    currents = currents or {state: 1e-6 for state in cascade.states}
    low = VDD * (1 - swing)
    columns = {"v(vdd)": lambda time: VDD}
    for state in cascade.states:
        first, second = cascade.levels[state]
        for net in cascade.nets(state):
            name = net.removeprefix(f"{state}_").removesuffix("_n")
            if net not in first:
                columns[f"v({net})"] = lambda time: VDD
                continue

            def voltage(time, net=net, offset=offsets[name], first=first, second=second):
                level = second[net]
                for start, value in zip(cascade.starts, (first[net], second[net])):
                    begin = start + offset
                    if time >= begin + RAMP_NS:
                        level = value
                    elif time > begin:
                        old = low + (VDD - low) * level
                        new = low + (VDD - low) * value
                        return old + (new - old) * (time - begin) / RAMP_NS
                return low + (VDD - low) * level

            columns[f"v({net})"] = voltage
        columns[f"i(v{state}_vdd)"] = lambda time, current=currents[state]: -current

    times = {0.0, cascade.stop}
    for start in cascade.starts:
        for offset in offsets.values():
            times |= {start + offset, start + offset + RAMP_NS}
    times = sorted(times)
    names = ["time"] + list(columns)
    rows = [[time * 1e-9] + [columns[name](time) for name in names[1:]] for time in times]
    return cascade, Table(names, rows)


def test_swing_just_under_limit_does_not_flip():
    cascade, table = synthetic_cascade(0.949)
    figures = cascade.figures(table, swing_min=0.95)
    assert figures["flipped"] == 0
    assert figures["swing"] == pytest.approx(0.949)
    assert "delay_ps" not in figures


def test_swing_just_over_limit_flips():
    cascade, table = synthetic_cascade(0.951)
    figures = cascade.figures(table, swing_min=0.95)
    assert figures["flipped"] == 1
    assert figures["swing"] == pytest.approx(0.951)
    # c1 to c3 on both edges, and the current over 40 ns shared by two gates
    assert figures["delay_ps"] == pytest.approx(300, abs=0.01)
    assert figures["energy_fj"] == pytest.approx(VDD * 1e-6 * 40e-9 / 2 * 1e15)


def test_worse_state_in_both_orders():
    slow = {"flipped": 1, "swing": 0.99, "delay_ps": 450.0, "energy_fj": 20.0}
    weak = {"flipped": 1, "swing": 0.97, "delay_ps": 300.0, "energy_fj": 35.0}
    expected = {"flipped": 1, "swing": 0.97, "delay_ps": 450.0, "energy_fj": 35.0}
    assert worse(slow, weak) == expected
    assert worse(weak, slow) == expected

    stuck = {"flipped": 0, "swing": 0.4, "energy_fj": 5.0}
    for pair in ((slow, stuck), (stuck, slow)):
        assert worse(*pair) == {"flipped": 0, "swing": 0.4, "energy_fj": 20.0}


def test_cascade_reports_worse_state():
    cascade, table = synthetic_cascade(0.99, {"same": 1e-6, "differ": 3e-6})
    figures = cascade.figures(table, swing_min=0.95)
    assert figures["energy_fj"] == pytest.approx(figures["differ_energy_fj"])
    assert figures["energy_fj"] == pytest.approx(3 * figures["same_energy_fj"])


def test_truncated_output_fails(tmp_path):
    with pytest.raises(BenchError):
        read_table(CASES / "bench_cascade_truncated.txt", Cascade().stop)

    # cut at a line end, the output stops short of the run
    whole = (CASES / "bench_cascade_truncated.txt").read_text().splitlines()[:-1]
    (tmp_path / "fa_cascade.txt").write_text("\n".join(whole) + "\n")
    with pytest.raises(BenchError, match="before"):
        read_table(tmp_path / "fa_cascade.txt", Cascade().stop)
    assert main(["post", "fa_cascade", "--dir", str(tmp_path)]) == 1
    assert main(["post", "fa_truth", "--dir", str(tmp_path)]) == 1


def test_de_bruijn_covers_every_ordered_pair_once():
    states = Truth().states
    pairs = list(zip(states, states[1:]))
    assert sorted(pairs) == list(product(range(8), repeat=2))


def test_committed_decks_are_current():
    for name, bench in BENCHES.items():
        assert (ROOT / "benches" / f"{name}.sp").read_text() == bench().deck()


def synthetic_skew(y_delays_ns, y_n_delays_ns):
    # ideal ramps: A moves at each start, Y and Y_N follow after the given delays
    skew = Skew()
    ramp = 0.02
    points = {0.0, skew.stop}
    for start in skew.starts:
        for delay in (0.0, *y_delays_ns, *y_n_delays_ns):
            points |= {start + delay, start + delay + ramp}

    def level(time, delays, inverted):
        value = 0.0
        for index, (start, delay) in enumerate(zip(skew.starts, delays)):
            target = 1.0 if index == 0 else 0.0
            begin = start + delay
            if time >= begin + ramp:
                value = target
            elif time > begin:
                value = value + (target - value) * (time - begin) / ramp
        return VDD * (1 - value if inverted else value)

    rows = [[time * 1e-9, VDD, level(time, (0.0, 0.0), False), level(time, y_delays_ns, False),
             level(time, y_n_delays_ns, True)] for time in sorted(points)]
    return skew, Table(["time", "v(vdd)", "v(source_a)", "v(in_y)", "v(in_y_n)"], rows)


def test_skew_with_each_rail_leading():
    skew, table = synthetic_skew((0.30, 0.10), (0.10, 0.25))
    figures = skew.figures(table)
    assert figures["skew_rise_ps"] == pytest.approx(200, abs=0.5)
    assert figures["skew_fall_ps"] == pytest.approx(150, abs=0.5)
    assert figures["skew_ps"] == pytest.approx(200, abs=0.5)
    assert figures["y_rise_ps"] == pytest.approx(300, abs=0.5)
    assert figures["y_n_fall_ps"] == pytest.approx(250, abs=0.5)

    skew, table = synthetic_skew((0.10, 0.40), (0.15, 0.10))
    figures = skew.figures(table)
    assert figures["skew_rise_ps"] == pytest.approx(50, abs=0.5)
    assert figures["skew_ps"] == pytest.approx(300, abs=0.5)


def test_skew_without_a_crossing_fails():
    skew, table = synthetic_skew((0.30, 0.10), (0.10, 0.25))
    table.columns["v(in_y_n)"] = [VDD] * len(table.time)
    with pytest.raises(BenchError, match="in_y_n"):
        skew.figures(table)


XOR2_OFFSETS_NS = {"c1": 0.1, "c2": 0.2, "c3": 0.35}


def test_xor2_swing_just_under_limit_does_not_flip():
    cascade, table = synthetic_cascade(0.949, bench=XorCascade, offsets=XOR2_OFFSETS_NS)
    figures = cascade.figures(table, swing_min=0.95)
    assert figures["flipped"] == 0
    assert figures["follow_swing"] == pytest.approx(0.949)
    assert figures["invert_swing"] == pytest.approx(0.949)
    assert "delay_ps" not in figures


def test_xor2_swing_just_over_limit_flips():
    cascade, table = synthetic_cascade(0.951, {"follow": 1e-6, "invert": 2e-6}, XorCascade, XOR2_OFFSETS_NS)
    figures = cascade.figures(table, swing_min=0.95)
    assert figures["flipped"] == 1
    # c1 to c3 on both edges in both states, so two stages
    for state in ("follow", "invert"):
        assert figures[f"{state}_rise_ps"] == pytest.approx(250, abs=0.01)
        assert figures[f"{state}_fall_ps"] == pytest.approx(250, abs=0.01)
    assert figures["delay_ps"] == pytest.approx(250, abs=0.01)
    assert figures["energy_fj"] == pytest.approx(VDD * 2e-6 * 40e-9 / 2 * 1e15)


def test_xor2_cascade_inverting_state_alternates():
    cascade = XorCascade()
    first, _ = cascade.levels["invert"]
    assert [first[f"invert_c{stage}"] for stage in range(5)] == [1, 0, 1, 0, 1]
    first, _ = cascade.levels["follow"]
    assert [first[f"follow_c{stage}"] for stage in range(5)] == [1, 1, 1, 1, 1]


def test_xor2_cascade_without_a_vector_fails():
    cascade, table = synthetic_cascade(0.99, bench=XorCascade, offsets=XOR2_OFFSETS_NS)
    del table.columns["v(invert_c3)"]
    with pytest.raises(BenchError, match="invert_c3"):
        cascade.figures(table, swing_min=0.95)


def test_kit_cascade_is_single_rail():
    cascade, table = synthetic_cascade(1.0, bench=KitCascade, offsets=XOR2_OFFSETS_NS)
    assert not any(name.endswith("_n)") for name in table.names)
    assert cascade.figures(table)["delay_ps"] == pytest.approx(250, abs=0.01)
    assert " sg13g2_xor2_1\n" in cascade.deck()


def synthetic_truth(bench, shifts=None):
    # every pin settled at the model's level, read on the grid; shifts adds volts at (net, state)
    shifts = shifts or {}
    nets = [net for variant in bench.variants for _, _, net in bench.pins(variant)]
    indices = [0, *range(len(bench.reads)), len(bench.reads) - 1]
    times = [0.0, *bench.reads, bench.stop]
    rows = [[time * 1e-9, VDD] + [VDD * bench.levels[index][net] + shifts.get((net, index), 0.0) for net in nets]
            for time, index in zip(times, indices)]
    return Table(["time", "v(vdd)"] + [f"v({net})" for net in nets], rows)


def low_side(bench, net, index):
    return f"{net}_n" if bench.levels[index][net] else net


def test_xor2_truth_swing_just_past_limit():
    truth = XorTruth()
    assert truth.figures(synthetic_truth(truth), swing_min=0.95) == {
        "mismatches": 0, "xor2_driven_mismatches": 0, "input_driven_mismatches": 0, "swing": 1.0}

    low = low_side(truth, "input_y", 5)
    figures = truth.figures(synthetic_truth(truth, {(low, 5): 0.051 * VDD}), swing_min=0.95)
    assert figures["mismatches"] == figures["input_driven_mismatches"] == 1
    assert figures["swing"] == pytest.approx(0.949)

    figures = truth.figures(synthetic_truth(truth, {(low, 5): 0.049 * VDD}), swing_min=0.95)
    assert figures["mismatches"] == 0
    assert figures["swing"] == pytest.approx(0.951)


def test_xor2_truth_drivers_and_loads_within_rail_share():
    truth = XorTruth()
    for net in ("xor2_drive_b_y", "xor2_pass_y_y", "xor2_control_y_y"):
        low = low_side(truth, net, 9)
        assert truth.figures(synthetic_truth(truth, {(low, 9): 0.09 * VDD}))["mismatches"] == 0
        figures = truth.figures(synthetic_truth(truth, {(low, 9): 0.11 * VDD}))
        assert figures["mismatches"] == figures["xor2_driven_mismatches"] == 1


def test_chain_truth_counts_a_wrong_adder_state_once():
    chain = ChainTruth()
    # the first state with the negate high, where the XOR2 on A inverts
    index = next(index for index, state in enumerate(chain.states) if state >> 3)
    shifts = {}
    for net in ("chain_s", "chain_co"):
        sign = -1 if chain.levels[index][net] else 1
        shifts |= {(net, index): sign * VDD, (f"{net}_n", index): -sign * VDD}
    figures = chain.figures(synthetic_truth(chain, shifts))
    assert figures == {"mismatches": 1, "swing": pytest.approx(-1.0)}


def test_chain_truth_xor2_swing_just_past_limit():
    chain = ChainTruth()
    low = low_side(chain, "chain_xor_a", 70)
    assert chain.figures(synthetic_truth(chain, {(low, 70): 0.051 * VDD}), swing_min=0.95)["mismatches"] == 1
    assert chain.figures(synthetic_truth(chain, {(low, 70): 0.049 * VDD}), swing_min=0.95)["mismatches"] == 0


def test_truth_without_a_vector_fails():
    for bench, name in ((XorTruth(), "v(xor2_y_n)"), (ChainTruth(), "v(chain_negate)")):
        table = synthetic_truth(bench)
        del table.columns[name]
        with pytest.raises(BenchError, match="missing"):
            bench.figures(table)


def test_truth_read_off_the_grid_fails():
    truth = XorTruth()
    table = synthetic_truth(truth)
    table.time = [time + 5e-12 for time in table.time]
    with pytest.raises(BenchError, match="not a point"):
        truth.figures(table)


def test_garbled_output_fails(tmp_path):
    for name in ("xor2_cascade", "xor2_truth", "chain_truth"):
        (tmp_path / f"{name}.txt").write_text((CASES / "bench_garbled.txt").read_text())
        with pytest.raises(BenchError, match="not a number"):
            read_table(tmp_path / f"{name}.txt", 1.0)
        assert main(["post", name, "--dir", str(tmp_path)]) == 1
        assert main(["post", name, "--dir", str(tmp_path / "absent")]) == 1


def test_xor2_truth_covers_every_ordered_pair_once():
    states = XorTruth().states
    assert sorted(zip(states, states[1:])) == list(product(range(4), repeat=2))


def test_chain_covers_adder_pairs_then_negate_pairs():
    chain = ChainTruth()
    states = chain.states
    adder = states[:65]
    assert sorted(zip(adder, adder[1:])) == list(product(range(8), repeat=2))

    # the negate part starts from the all-low state that ends the adder part
    negate = [(state & 1) | (state >> 3) << 1 for state in states[64:]]
    assert all(state & 0b110 == 0 for state in states[64:])
    assert sorted(zip(negate, negate[1:])) == list(product(range(4), repeat=2))


def test_chain_adder_sees_a_negated():
    chain = ChainTruth()
    for state, levels in zip(chain.states, chain.levels):
        a, b, ci, negate = ((state >> bit) & 1 for bit in range(4))
        a ^= negate
        assert levels["chain_s"] == a ^ b ^ ci
        assert levels["chain_co"] == int(a + b + ci >= 2)


def test_kit_deck(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["kit", "xor2_kit_cascade", "tt", "27", "--out", str(tmp_path / "none")]) == 1

    init = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* kit init\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    assert main(["kit", "xor2_kit_cascade", "xx", "27", "--out", str(tmp_path / "xx")]) == 1
    assert main(["kit", "xor2_kit_cascade", "ss", "125", "--out", str(tmp_path / "ss")]) == 0
    deck = (tmp_path / "ss" / "xor2_kit_cascade.sp").read_text()
    assert ".lib cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd=1.08\n" in deck
    assert (tmp_path / "ss" / ".spiceinit").read_text() == "* kit init\n"
