from pathlib import Path

import pytest

from attune import timing
from attune.timing import TimingError, check_derates, early_derate, late_derate, parse_report

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "sta_path_ss125.txt").read_text()


def test_report_of_the_slice():
    path = parse_report(REPORT, "plain.log", "ss_1p08V_125C")
    assert (path.start, path.end, path.arrival_ns) == ("neg", "sum[2]", 1.1555)
    stages = [(instance, cell, first.edge, second.edge, second.delay_ns) for instance, cell, first, second in path.stages()]
    assert stages == [
        ("in_neg", "attune_srpl_in_x1", "rise", "rise", 0.2061),
        ("negate2", "attune_srpl_xor2_x1", "rise", "fall", 0.3255),
        ("fa2", "attune_srpl_fa_x1", "fall", "fall", 0.5319),
        ("out_s2", "attune_inv_x1", "fall", "rise", 0.0894),
    ]


@pytest.mark.parametrize("old, new, message", [
    ("                                 1.1555   data arrival time\n", "", "no data arrival time"),
    ("Startpoint: neg", "Begin: neg", "no path in the report"),
    ("   0.0072    0.0775    0.0894    1.1551 ^ out_s2/Y", "   0.0072    0.0775    0.0894    1.2551 ^ out_s2/Y", None),
    ("             0.0775    0.0005    1.1555 ^ sum[2] (out)", "             0.0775    0.0005    1.1455 ^ sum[2] (out)",
     "arrives at 1.1455 ns, not at the arrival time 1.1555 ns"),
    ("Endpoint: sum[2]", "Endpoint: sum[3]", "not neg to sum\\[3\\]"),
])
def test_garbled_report(old, new, message):
    text = REPORT.replace(old, new)
    assert text != REPORT
    if message is None:
        # a pin's own time is read as printed; only the last pin must meet the arrival time
        assert parse_report(text, "plain.log").arrival_ns == 1.1555
        return
    with pytest.raises(TimingError, match=f"plain.log: .*{message}"):
        parse_report(text, "plain.log")


def test_second_path_is_refused():
    with pytest.raises(TimingError, match="a second path"):
        parse_report(REPORT + REPORT, "plain.log")


@pytest.mark.parametrize("ratios", [(1.08, 1.21, 0.97), (0.97, 1.21, 1.08)])
def test_late_derate_is_the_worst_ratio(ratios):
    assert late_derate(ratios) == 1.21


def test_ratio_just_under_one_gives_no_derate():
    assert late_derate((0.999, 0.95)) == 1.0
    assert early_derate((1.001, 1.2)) == 1.0


@pytest.mark.parametrize("ratios", [(0.93, 0.88, 1.02), (1.02, 0.88, 0.93)])
def test_early_derate_is_the_least_ratio(ratios):
    assert early_derate(ratios) == 0.88


def test_early_derate_above_one_is_refused():
    with pytest.raises(TimingError, match="attune_srpl_fa_x1: an early derate of 1.0100"):
        check_derates({"attune_srpl_fa_x1": (1.2, 1.01)})
    with pytest.raises(TimingError, match="a late derate of 0.9900"):
        check_derates({"attune_srpl_fa_x1": (0.99, 1.0)})
    assert check_derates({"attune_srpl_fa_x1": (1.2, 0.9)})


def test_missing_liberty(tmp_path):
    with pytest.raises(TimingError, match=f"{tmp_path}/attune_ss_1p08V_m40C.lib: no Liberty for the timing corner"):
        timing.liberty_of("ss_1p08V_m40C", tmp_path)


def test_previous_derates(tmp_path):
    from attune.timing import previous_derates, write_rst
    assert previous_derates(tmp_path / "none.rst") == {}
    garbled = tmp_path / "garbled.rst"
    garbled.write_text("Block timing\n\nDerates, applied to each cell's delays:\n\n   * - Cell\n     - Late\n")
    with pytest.raises(TimingError, match="no row that reads as cell, late and early"):
        previous_derates(garbled)
    garbled.write_text("Block timing\n")
    with pytest.raises(TimingError, match="no derate table"):
        previous_derates(garbled)
    # a report written with an earlier table reads back as its own derates, not the earlier ones
    path = tmp_path / "timing.rst"
    write_rst(path, {}, {"attune_srpl_fa_x1": (1.051, 0.97)}, {"run": 1.0}, "",
              {"attune_srpl_fa_x1": (1.404, 1.0)})
    text = path.read_text()
    assert previous_derates(path) == {"attune_srpl_fa_x1": (1.051, 0.97)}
    assert "listed misses: attune_srpl_fa_x1 (1.051)" in text and "1.404" in text
    write_rst(path, {}, {"attune_srpl_fa_x1": (1.049, 1.0)}, {"run": 1.0}, "")
    assert "listed misses: none" in path.read_text()
