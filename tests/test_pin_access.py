import re
import shutil
from pathlib import Path

import pytest

from attune import cli, pin_access
from attune.pin_access import ORIENTATIONS, PinAccessError, check, main, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SITE = ROOT / "lef" / "attune_site.lef"
TEMPLATE = ROOT / "template.toml"

# pins of the committed cells that OpenROAD gives no access point, placed R0 or MX, as
# python -m attune.pin_access core lists them. Pins whose access points all lie off the
# track crossings pass and are reported as off-grid.
MISSES = {}


def run_case(tmp_path, cell, lef, **options):
    results = []
    for orientation in ORIENTATIONS:
        results += check(cell, lef, orientation, tmp_path, TEMPLATE, site_lef=SITE, **options)
    return results


def core_cell(cell):
    if cell not in MISSES:
        return cell
    reason = f"listed miss: pins {', '.join(MISSES[cell])} of {cell} have no access point"
    return pytest.param(cell, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))


@pytest.mark.parametrize("cell", [core_cell(cell) for cell in cli.CORE])
def test_core_cell(tmp_path, cell):
    results = run_case(tmp_path, cell, ROOT / "lef" / f"{cell}.lef")
    assert {result.orientation for result in results} <= set(ORIENTATIONS)
    for result in results:
        if result.off_grid:
            print(f"off-grid: {cell} {result.orientation} {result.name} ({result.points} access points, none on a crossing)")
    failing = sorted({result.name for result in results if not result.passed})
    unlisted = sorted(set(failing) - set(MISSES.get(cell, [])))
    if unlisted:
        pytest.fail(f"{cell}: pins {unlisted} fail and are not listed: {[r for r in results if r.name in unlisted]}")
    assert failing == [], [result for result in results if not result.passed]


def test_obstruction_over_the_only_pin(tmp_path):
    results = run_case(tmp_path, "case_obs_over_pin", CASES / "pin_access_obs_over_pin.lef")
    assert [(result.orientation, result.name, result.verdict) for result in results] == [
        ("R0", "A", "no access point"),
        ("MX", "A", "no access point"),
    ]
    assert all("DRT-0073" in result.detail and "2.300 0.340 2.680 0.775" in result.detail for result in results)


def test_other_metal2_near_the_only_landing(tmp_path):
    # 0.005 um past M2.b either side of the landing leaves no access point; at M2.b it passes
    near = run_case(tmp_path, "case_near_landing", CASES / "pin_access_near_landing.lef")
    assert [(result.orientation, result.verdict) for result in near if result.name == "A"] == [
        ("R0", "no access point"),
        ("MX", "no access point"),
    ]
    assert all("DRT-0073" in result.detail for result in near if result.name == "A")
    clear = run_case(tmp_path, "case_clear_of_landing", CASES / "pin_access_clear_of_landing.lef")
    assert [(result.orientation, result.name, result.passed) for result in clear] == [
        ("R0", "A", True),
        ("R0", "Y", True),
        ("MX", "A", True),
        ("MX", "Y", True),
    ]


def test_pin_off_every_crossing(tmp_path):
    results = run_case(tmp_path, "case_off_grid", CASES / "pin_access_off_grid.lef")
    assert [(result.orientation, result.name, result.verdict) for result in results] == [
        ("R0", "A", "off-grid"),
        ("MX", "A", "off-grid"),
    ]
    assert all(result.passed and result.off_grid and result.points > 0 for result in results)


def test_good_cell(tmp_path):
    results = run_case(tmp_path, "case_good", CASES / "pin_access_good.lef")
    assert [(result.orientation, result.name, result.verdict) for result in results] == [
        ("R0", "A", "pass"),
        ("R0", "Y", "pass"),
        ("MX", "A", "pass"),
        ("MX", "Y", "pass"),
    ]
    # the crossing inside A, in the cell's own frame for both orientations
    assert all("Metal1 0.960 1.680" in result.detail for result in results if result.name == "A")


def test_command_line(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["attune_tap", "--work", str(tmp_path)]) == 0
    assert "| attune_tap | R0, MX | | no signal pins | |" in capsys.readouterr().out
    lefs = tmp_path / "lef"
    lefs.mkdir()
    shutil.copy(SITE, lefs)
    shutil.copy(CASES / "pin_access_off_grid.lef", lefs / "case_off_grid.lef")
    shutil.copy(CASES / "pin_access_obs_over_pin.lef", lefs / "case_obs_over_pin.lef")

    # off the crossings is reported, and the run passes
    assert main(["case_off_grid", "--lef-dir", str(lefs), "--work", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| case_off_grid | MX | A | off-grid |" in out
    assert re.search(r"^off-grid: case_off_grid R0 A \([1-9][0-9]* access points, none on a crossing\)$", out, re.MULTILINE)
    assert "2 of 2 pins off-grid" in out
    assert "2 of 2 pins pass in 1 cells" in out

    # a pin without an access point fails the run
    assert main(["case_off_grid", "case_obs_over_pin", "--lef-dir", str(lefs), "--work", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "fail: case_obs_over_pin MX A (no access point)" in out
    assert "2 of 4 pins off-grid" in out
    assert "2 of 4 pins pass in 2 cells" in out


def test_missing_openroad(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PinAccessError, match="openroad is not on PATH"):
        check("case_good", CASES / "pin_access_good.lef", "R0", tmp_path, TEMPLATE, site_lef=SITE)
    assert main(["attune_tap", "--lef-dir", str(ROOT / "lef"), "--work", str(tmp_path)]) == 2
    assert "openroad is not on PATH" in capsys.readouterr().err


def test_missing_lef(tmp_path):
    with pytest.raises(PinAccessError, match="case_none.lef: file not found"):
        check("case_none", CASES / "case_none.lef", "R0", tmp_path, TEMPLATE, site_lef=SITE)
    with pytest.raises(PinAccessError, match="attune_site.lef: file not found"):
        check("case_good", CASES / "pin_access_good.lef", "R0", tmp_path, TEMPLATE)


def test_missing_macro(tmp_path):
    with pytest.raises(PinAccessError, match="no macro case_other"):
        check("case_other", CASES / "pin_access_good.lef", "R0", tmp_path, TEMPLATE, site_lef=SITE)


def test_garbled_lef(tmp_path):
    with pytest.raises(PinAccessError, match="openroad.log:[0-9]+: .*(ERROR|rror)"):
        check("case_garbled", CASES / "pin_access_garbled.lef", "R0", tmp_path, TEMPLATE, site_lef=SITE)


def test_crash(tmp_path):
    with pytest.raises(PinAccessError, match="crashed with SIGSEGV"):
        check("case_good", CASES / "pin_access_good.lef", "R0", tmp_path, TEMPLATE, site_lef=SITE, script=CASES / "pin_access_crash.tcl")


def test_time_out(tmp_path, monkeypatch):
    monkeypatch.setattr(pin_access, "CPU_LIMIT_S", 1)
    with pytest.raises(PinAccessError, match="used up its 1 s of CPU time"):
        check("case_good", CASES / "pin_access_good.lef", "R0", tmp_path, TEMPLATE, site_lef=SITE, script=CASES / "pin_access_spin.tcl")


def test_sleeping_run(tmp_path, monkeypatch):
    monkeypatch.setattr(pin_access, "POLL_STEPS", 20)
    with pytest.raises(PinAccessError, match="did not finish within 20 polls of 0.1 s and was killed"):
        check("case_good", CASES / "pin_access_good.lef", "R0", tmp_path, TEMPLATE, site_lef=SITE, script=CASES / "pin_access_sleep.tcl")


LOG = """\
[INFO ODB-0227] LEF file: case_good.lef, created 1 library cells
[WARNING ODB-0220] WARNING (LEFPARS-2001): No VERSION statement found, using the default value 5.8.
[INFO DRT-0166] Complete pin access.
attune-pa dbu 1000
attune-pa master 2400 3360
attune-pa instance case_good_0 R0 960 0
attune-pa instance case_good_1 R0 3360 0
attune-pa pin case_good_0 A
attune-pa pin case_good_1 A
attune-pa preferred case_good_0 A Metal1 0 0
attune-pa preferred case_good_1 A Metal1 0 0
attune-pa point A Metal1 960 1680 1
attune-pa done
"""


def judged(log):
    return pin_access.judge(parse(log, "case_good", "openroad.log"), "case_good", "R0", pin_access.routing.load(TEMPLATE), "openroad.log")


def test_log_that_passes():
    assert [result.verdict for result in judged(LOG)] == ["pass"]
    # a point one grid step off the crossing passes as off-grid, and a point without access fails
    off_grid = judged(LOG.replace("960 1680 1", "965 1680 1"))
    assert [(result.verdict, result.passed, result.points) for result in off_grid] == [("off-grid", True, 1)]
    no_access = judged(LOG.replace("960 1680 1", "960 1680 0"))
    assert [(result.verdict, result.passed) for result in no_access] == [("no access point", False)]

    # one point on a crossing is enough, in either order
    second = "attune-pa point A Metal1 960 1680 1\nattune-pa point A Metal1 965 1680 1"
    for points in (second, "\n".join(reversed(second.split("\n")))):
        assert [(result.verdict, result.points) for result in judged(LOG.replace("attune-pa point A Metal1 960 1680 1", points))] == [("pass", 2)]


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("[INFO DRT-0166]", "[ERROR DRT-0166]", r"openroad.log:3: \[ERROR DRT-0166\]"),
        ("[WARNING ODB-0220] WARNING (LEFPARS-2001)", "[WARNING ODB-0220] WARNING (LEFPARS-2002)", "openroad.log:2"),
        ("[INFO DRT-0166] Complete pin access.", "[WARNING DRT-0100] something new", "openroad.log:3"),
        ("attune-pa done\n", "Segmentation fault\n", "unparsed line that looks like an error: Segmentation fault"),
        ("attune-pa done\n", "", "the log ends before pin access was reported"),
        ("attune-pa dbu 1000", "attune-pa dbu thousand", "unparsed line: attune-pa dbu thousand"),
        ("attune-pa point A Metal1 960 1680 1", "attune-pa point A Metal1 960 1680 yes", "unparsed line"),
        ("attune-pa pin case_good_1 A\n", "attune-pa pin case_good_1 A\nattune-pa surprise\n", "unparsed line: attune-pa surprise"),
        ("[INFO DRT-0166] Complete pin access.\n", "", "neither completed nor stopped"),
        ("attune-pa instance case_good_1 R0 3360 0\n", "", "expected 2 copies placed R0"),
        ("attune-pa instance case_good_1 R0", "attune-pa instance case_good_1 MX", "expected 2 copies placed R0"),
        ("attune-pa done", "[ERROR DRT-0073] No access point for case_good_0/A (case_other).\nattune-pa done", "DRT-0073 names case_other"),
        ("attune-pa done", "[ERROR DRT-0073] No access point for case_good_0/B (case_good).\nattune-pa done", "pins that were not placed"),
    ],
    ids=[
        "error line", "other lef warning", "unknown warning", "segmentation fault", "no end", "garbled number",
        "garbled access", "unknown own line", "no completion", "one copy", "wrong orientation", "other cell", "unplaced pin",
    ],
)
def test_bad_log(old, new, message):
    assert old in LOG
    with pytest.raises(PinAccessError, match=message):
        judged(LOG.replace(old, new))


def test_stopped_pin_access():
    log = LOG.replace(
        "[INFO DRT-0166] Complete pin access.\n",
        "[ERROR DRT-0073] No access point for case_good_0/A (case_good).\nattune-pa stopped DRT-0073\n",
    ).replace("attune-pa pin case_good_0 A\n", "attune-pa pin case_good_0 A\nattune-pa pin case_good_0 Y\n")
    results = judged(log)
    assert [(result.name, result.verdict) for result in results] == [("A", "no access point"), ("Y", "not judged")]
    assert not any(result.passed for result in results)
