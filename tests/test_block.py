import importlib.util
import shutil
from pathlib import Path

import pytest

from attune import block
from attune.block import BlockError, cell_lefs, netlist_cells, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

LOG = """\
[WARNING ODB-0220] WARNING (LEFPARS-2001): No VERSION statement found, using the default value 5.8.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 25 violations.
[INFO DRT-0199]   Number of violations = 25.
[INFO DRT-0267] cpu time = 00:00:04, elapsed time = 00:00:05, memory = 175.09 (MB), peak = 175.07 (MB)
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0267] cpu time = 00:00:00, elapsed time = 00:00:01, memory = 572.74 (MB), peak = 572.57 (MB)
Total wire length = 621 um.
Total wire length on LAYER Metal1 = 0 um.
attune-block violations 0
attune-block die 43.415 43.415
attune-block core 35.04 30.24
attune-block instance fa0 attune_srpl_fa_x1 59.6736
attune-block instance TAP_1 attune_tap 1.6128
attune-block done
"""


def test_slice_netlist():
    cells = netlist_cells(ROOT / "block" / "csa4.v")
    assert len(cells) == 29
    assert sorted(set(cells.values())) == ["attune_inv_x1", "attune_srpl_fa_x1", "attune_srpl_in_x1", "attune_srpl_xor2_x1"]
    spec = importlib.util.spec_from_file_location("csa4", ROOT / "block" / "csa4.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (ROOT / "block" / "csa4.v").read_text() == generator.netlist()


def test_cell_without_lef():
    with pytest.raises(BlockError, match=r"block_unknown_cell.v: cell attune_nand9_x1 has no LEF"):
        cell_lefs(CASES / "block_unknown_cell.v", ROOT / "lef")


def test_lef_on_another_site(tmp_path):
    lefs = tmp_path / "lef"
    shutil.copytree(ROOT / "lef", lefs)
    shutil.copy(CASES / "block_other_site" / "attune_inv_x1.lef", lefs)
    with pytest.raises(BlockError, match=r"lef/attune_inv_x1.lef: attune_inv_x1 stands on site CoreSite, not attune_site"):
        cell_lefs(ROOT / "block" / "csa4.v", lefs)


def test_log_that_passes():
    result = parse(LOG, "openroad.log")
    # the last count of the router stands
    assert result.violations == 0 and result.wire_um == 621
    assert result.instances["fa0"] == ("attune_srpl_fa_x1", 59.6736)
    text = block.report(result, "csa4.v", 7.0, 6.5)
    assert "| utilisation (logic over core) | 5.6% |" in text


def test_router_time_counts_each_step_once():
    # pin access 13 s, three steps under a second, then detail routing 138 s, whose iterations take 134 s of it
    path = CASES / "block_route_times.txt"
    result = parse(path.read_text(), path)
    assert (result.route_wall_s, result.route_cpu_s) == (151, 150)
    text = block.report(result, "csa4.v", 152.0, 151.0)
    assert "| detailed router (DRT) | 151 s of wall time, 150 s of CPU |" in text
    assert "| flow | 152 s of wall time, 151 s of CPU |" in text


def test_router_that_ends_with_violations():
    result = parse(LOG.replace("Number of violations = 0.", "Number of violations = 3."), "openroad.log")
    assert result.violations == 3


@pytest.mark.parametrize("old, new, message", [
    ("attune-block done\n", "", "did not reach its end"),
    ("[INFO DRT-0199]   Number of violations = 25.\n", "", None),
    ("Total wire length = 621 um.\n", "", "lacks the wire length"),
    ("attune-block die 43.415 43.415", "attune-block die wide 43.415", "openroad.log:11: unparsed line"),
    ("[INFO DRT-0195] Start 0th optimization iteration.", "[ERROR DRT-0073] No access point for fa0/A (attune_srpl_fa_x1).",
     r"openroad.log:2: \[ERROR DRT-0073\]"),
    ("attune-block done", "Segmentation fault\nattune-block done", "looks like an error: Segmentation fault"),
])
def test_garbled_log(old, new, message):
    text = LOG.replace(old, new)
    if message is None:
        # the count of the last iteration still stands
        assert parse(text, "openroad.log").violations == 0
        return
    with pytest.raises(BlockError, match=message):
        parse(text, "openroad.log")


def test_no_count_at_all():
    text = "\n".join(line for line in LOG.splitlines() if "Number of violations" not in line) + "\n"
    with pytest.raises(BlockError, match="no violation count"):
        parse(text, "openroad.log")


def test_router_violations_fail_the_flow(tmp_path, monkeypatch):
    def fake(work, log):
        log.write(LOG.replace("Number of violations = 0.", "Number of violations = 3."))
        return 0

    # the tests run before the build, so stand-in GDS files serve; the flow stops before it reads them
    gds = tmp_path / "gds"
    gds.mkdir()
    for lef in (ROOT / "lef").glob("attune_*.lef"):
        (gds / f"{lef.stem}.gds").write_text("")
    monkeypatch.setattr(block, "run_openroad", fake)
    with pytest.raises(BlockError, match=r"openroad.log: the detailed router ended with 3 violations, listed in .*route_drc.rpt"):
        block.flow(gds_dir=gds, out=tmp_path / "out")


def test_missing_openroad(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BlockError, match="openroad is not on PATH"):
        block.run_openroad(tmp_path, None)
