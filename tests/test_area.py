import tomllib
from pathlib import Path

import pytest

from attune.wiring import WiringError, lef_area

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
ADDER = "attune_srpl_fa_x1"


def area_limit():
    config = tomllib.loads((ROOT / "signoff" / "attune.toml").read_text())
    rows = [row for row in config.get("spec", []) if row["name"] == "fa_area"]
    assert len(rows) == 1, "signoff/attune.toml: no single [[spec]] row fa_area"
    return rows[0]["max"]


# the sign-off reads CELL.area_um2 in a spec row as the bounding box of every shape, so the
# boundary area of the adder is held to the row's limit here
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the planner's adder is 23.04 um wide, 77.41 um2 against 59.674 um2")
def test_adder_boundary_within_limit():
    area, path = lef_area(ADDER, ROOT)
    assert path == ROOT / "build" / "lef" / f"{ADDER}.lef" or path == ROOT / "lef" / f"{ADDER}.lef"
    assert area <= area_limit() + 1e-9, f"{path}: {area:.4f} um2 over {area_limit()} um2"


def test_just_past_limit_is_caught():
    area, _ = lef_area(ADDER, CASES / "area_past")
    assert area > area_limit()


def test_garbled_size_fails():
    with pytest.raises(WiringError, match="SIZE is not"):
        lef_area(ADDER, CASES / "area_garbled")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(WiringError, match="no LEF"):
        lef_area(ADDER, tmp_path)


def committed_wiring(cell, path=ROOT / "doc" / "wiring.rst"):
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip() == f"* - {cell}":
            # cell, area, wiring
            return float(lines[index + 2].strip().removeprefix("- "))
    raise AssertionError(f"{path}: no row of {cell}")


def wiring_limit():
    config = tomllib.loads((ROOT / "signoff" / "attune.toml").read_text())
    return next(row["max"] for row in config["spec"] if row["name"] == "fa_wiring")


# the committed wiring table against the bound of the spec row fa_wiring, which its bench checks in sign-off
@pytest.mark.xfail(strict=True, reason="listed miss: the adder's wiring is 24.15 fF against 9.18 fF")
def test_adder_wiring_within_target():
    assert committed_wiring(ADDER) <= wiring_limit()


def test_committed_wiring_reads_the_adder_row():
    # the wiring column of the planner's drawing, not its area or its per-device figure
    assert committed_wiring(ADDER) == 24.152


def test_committed_wiring_without_the_cell_fails(tmp_path):
    table = tmp_path / "wiring.rst"
    table.write_text("   * - attune_srpl_xor2_x1\n     - 19.35\n     - 3.634\n")
    with pytest.raises(AssertionError, match="no row of attune_srpl_fa_x1"):
        committed_wiring(ADDER, table)
