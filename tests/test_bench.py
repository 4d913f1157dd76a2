from itertools import product
from pathlib import Path

import pytest

from attune.bench import (
    BENCHES, CASCADE_AB, START_NS, BenchError, Cascade, Skew, Table, Truth, main, read_table, worse,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
RAMP_NS = 0.02
OFFSETS_NS = {"c1": 0.1, "c2": 0.25, "co1": 0.3, "c3": 0.4, "co2": 0.45}


def synthetic_cascade(swing, currents=None):
    # ideal edges: every net of the chain moves OFFSETS_NS after the input edge
    cascade = Cascade(hold_ns=20)
    currents = currents or {state: 1e-6 for state in CASCADE_AB}
    low = VDD * (1 - swing)
    columns = {"v(vdd)": lambda time: VDD}
    for state in CASCADE_AB:
        first, second = cascade.levels[state]
        for net in cascade.nets(state):
            name = net.removeprefix(f"{state}_").removesuffix("_n")
            if net not in first:
                columns[f"v({net})"] = lambda time: VDD
                continue

            def voltage(time, net=net, offset=OFFSETS_NS[name], first=first, second=second):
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
        for offset in OFFSETS_NS.values():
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
