import csv
import re
import tomllib
from pathlib import Path

import pytest

from attune import bench
from attune.bench import TRUTH_EDGE_NS, BenchError, wave
from attune.skew_limit import (
    COARSE_PS, CORNERS, LEADING, OUTPUT, TOP_PS, Runner, SkewedTruth, limit, smallest_miss, worst,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def scan(missing):
    calls = []

    def misses(skew):
        calls.append(skew)
        return missing(skew)

    return misses, calls


# search

def test_monotonic_misses_scan_coarse_then_fine():
    misses, calls = scan(lambda skew: skew >= 330)
    assert smallest_miss(misses) == 330
    assert calls == [0, 100, 200, 300, 400, 310, 320, 330]


def test_miss_below_a_passing_point_is_found():
    # bisection between 300 and 400 would try 350, pass, and report 400
    misses, calls = scan(lambda skew: skew == 320 or skew >= 400)
    assert smallest_miss(misses) == 320
    assert 350 not in calls


def test_miss_window_narrower_than_the_coarse_step():
    missing = lambda skew: 130 <= skew <= 160
    assert smallest_miss(missing) is None
    assert smallest_miss(missing, coarse_ps=50) == 130


def test_miss_at_zero_skew():
    misses, calls = scan(lambda skew: True)
    assert smallest_miss(misses) == 0
    assert calls == [0]


def test_no_miss_in_range():
    misses, calls = scan(lambda skew: False)
    assert smallest_miss(misses) is None
    assert calls == list(range(0, 2001, 100))


def test_top_off_the_coarse_grid_is_tried():
    misses, calls = scan(lambda skew: skew >= 1950)
    assert smallest_miss(misses, top_ps=1950) == 1950
    assert calls[:20] == list(range(0, 1901, 100))
    assert calls[20] == 1950


def test_worse_rail_in_both_orders():
    assert worst({"true": 330, "complement": 250}) == (250, ("complement",))
    assert worst({"complement": 250, "true": 330}) == (250, ("complement",))
    assert worst({"true": 250, "complement": 330}) == (250, ("true",))
    assert worst({"complement": 330, "true": 250}) == (250, ("true",))
    assert worst({"true": 250, "complement": 250}) == (250, ("complement", "true"))


def test_worse_rail_with_one_or_no_miss():
    assert worst({"true": None, "complement": 410}) == (410, ("complement",))
    assert worst({"complement": 410, "true": None}) == (410, ("complement",))
    assert worst({"true": None, "complement": None}) == (None, ())


def test_limit_in_both_orders():
    assert limit({"tt": 400, "ss": 310, "sf": 500}) == 155
    assert limit({"sf": 500, "ss": 310, "tt": 400}) == 155
    assert limit({"tt": None, "ss": 310}) == 155
    assert limit({"ss": 310, "tt": None}) == 155
    assert limit({"tt": None, "ss": None}) is None


# deck

def sources(deck):
    found = {}
    for match in re.finditer(r"^v(\S+) \S+ 0 pwl\(((?:\n\+[^\n]*)+)\)", deck, re.M):
        fields = match.group(2).replace("+", " ").split()
        found[match.group(1)] = [(round(float(time.rstrip("n")), 3), int(level == "{vdd}"))
                                 for time, level in zip(fields[::2], fields[1::2])]
    return found


def rounded(points):
    return [(round(time, 3), level) for time, level in points]


@pytest.mark.parametrize("leading", ["true", "complement"])
def test_late_rail_moves_by_the_skew(leading):
    skewed = SkewedTruth(300, leading)
    found = sources(skewed.deck())
    late = [start + 0.3 for start in skewed.starts]
    for bit, name in enumerate(("a", "b", "ci")):
        levels = [(state >> bit) & 1 for state in skewed.states]
        complement = [1 - level for level in levels]
        true_starts, complement_starts = (skewed.starts, late) if leading == "true" else (late, skewed.starts)
        assert found[f"ideal_{name}"] == rounded(wave(levels, true_starts, TRUTH_EDGE_NS))
        assert found[f"ideal_{name}_n"] == rounded(wave(complement, complement_starts, TRUTH_EDGE_NS))


def test_deck_has_no_input_cells_and_truth_loads():
    deck = SkewedTruth(0, "true").deck()
    assert deck.startswith("fa_skew bench of attune_srpl_fa_x1")
    assert bench.INPUT not in deck.split("\n", 1)[1]
    cells = [line.split()[0] for line in deck.splitlines() if line.startswith("x")]
    assert sorted(cells) == sorted(["xideal_test", "xideal_carry_s", "xideal_control_s",
                                    "xideal_carry_co", "xideal_control_co"])
    assert re.search(r"^\.tran 100p 260n$", deck, re.M)


def test_bad_skew_or_rail_is_refused():
    with pytest.raises(BenchError):
        SkewedTruth(-10, "true")
    with pytest.raises(BenchError):
        SkewedTruth(10, "both")


# runs with a stand-in for ngspice

def settled_table(skewed, path, flip=None):
    # every pin at its expected rail for its whole state; flip names a (state, net) read wrong
    names = ["v(vdd)"] + [f"v({net})" for variant in bench.TRUTH_VARIANTS for _, _, net in skewed.pins(variant)]
    lines = [" time " + " ".join(names)]
    for step in range(int(round(skewed.stop / 0.1)) + 1):
        time_ns = step * 0.1
        state = min(int(time_ns / skewed.hold + 1e-9), len(skewed.states) - 1)
        values = [VDD]
        for name in names[1:]:
            net = name[2:-1]
            level = skewed.levels[state][net]
            if flip is not None and state == flip[0] and net.removesuffix("_n") == flip[1]:
                level = 1 - level
            values.append(level * VDD)
        lines.append(" " + " ".join(f"{value:.8e}" for value in [time_ns * 1e-9] + values))
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def stand_in(tmp_path):
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* stand-in\n")
    netlist = tmp_path / "fa.spice"
    netlist.write_text(".subckt attune_srpl_fa_x1 A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS\n.ends\n")
    table = tmp_path / "table.txt"
    counter = tmp_path / "runs"
    ngspice = tmp_path / "ngspice"
    ngspice.write_text(f"#!/bin/sh\necho run >> {counter}\ncp {table} {OUTPUT}\n")
    ngspice.chmod(0o755)

    def runner():
        return Runner(tmp_path / "out", netlist, str(ngspice), tmp_path / "pdk", echo=lambda line: None)

    def runs():
        return len(counter.read_text().splitlines()) if counter.exists() else 0

    return runner, table, runs


def rows(runner):
    with runner.table.open(newline="") as stream:
        return list(csv.DictReader(stream))


def test_settled_outputs_pass_and_are_kept(stand_in):
    make, table, runs = stand_in
    settled_table(SkewedTruth(200, "true"), table)
    runner = make()
    assert not runner.misses("tt", "true", 200)
    assert runs() == 1
    assert [(row["corner"], row["leading"], row["skew_ps"], row["mismatches"]) for row in rows(runner)] == [
        ("tt", "true", "200", "0")]

    table.write_text("")
    again = make()
    assert not again.misses("tt", "true", 200)
    assert runs() == 1

    settled_table(SkewedTruth(200, "true"), table)
    assert not again.misses("ss", "true", 200)
    assert runs() == 2
    assert len(rows(again)) == 2


def test_wrong_sum_is_a_miss(stand_in):
    make, table, runs = stand_in
    settled_table(SkewedTruth(500, "complement"), table, flip=(7, "ideal_s"))
    runner = make()
    assert runner.misses("sf", "complement", 500)
    assert runner.run("sf", "complement", 500)["mismatches"] == 1


@pytest.mark.parametrize("output", ["empty", "garbled"])
def test_bad_ngspice_output_fails(stand_in, output):
    make, table, runs = stand_in
    table.write_text("" if output == "empty" else (CASES / "skew_limit_garbled.txt").read_text())
    runner = make()
    with pytest.raises(BenchError):
        runner.misses("tt", "true", 100)
    assert runs() == 1
    assert not runner.table.exists()


def test_ngspice_failure_fails(stand_in, tmp_path):
    make, table, runs = stand_in
    (tmp_path / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    runner = make()
    with pytest.raises(BenchError, match="exited with 1"):
        runner.misses("tt", "true", 100)


def test_output_of_an_earlier_run_is_not_read(stand_in, tmp_path):
    make, table, runs = stand_in
    settled_table(SkewedTruth(100, "true"), table)
    runner = make()
    runner.misses("tt", "true", 100)
    (runner.table).unlink()
    (tmp_path / "ngspice").write_text("#!/bin/sh\nexit 0\n")
    with pytest.raises(BenchError, match="no simulation output"):
        make().misses("tt", "true", 100)


def test_committed_limit_follows_the_recorded_run():
    # the rows of the run named in the datasheet; none missed up to TOP_PS, so the bound is half of it
    lines = (CASES / "skew_limit_results.csv").read_text().splitlines()
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    smallest = {}
    for corner in CORNERS:
        found = {}
        for leading in LEADING:
            missed = {int(row["skew_ps"]) for row in rows
                      if row["corner"] == corner and row["leading"] == leading and int(row["mismatches"]) > 0}
            tried = {int(row["skew_ps"]) for row in rows if row["corner"] == corner and row["leading"] == leading}
            assert set(range(0, TOP_PS + 1, COARSE_PS)) <= tried
            found[leading] = smallest_miss(lambda skew: skew in missed)
        smallest[corner] = worst(found)[0]
    assert limit(smallest) is None
    configured = tomllib.loads((ROOT / "signoff" / "attune.toml").read_text())
    row = next(spec for spec in configured["spec"] if spec["name"] == "in_skew")
    assert row["max"] == TOP_PS / 2
    assert "at least 1000 ps" in (ROOT / "doc" / "cells" / "attune_srpl_in_x1.md").read_text()
