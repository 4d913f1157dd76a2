import shutil
import tomllib
from pathlib import Path

import pytest

from attune import cli, pdkmaster_writer
from attune.floorplan import plan_cell
from attune.plan import PlanError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def klayout_only(project):
    # the build path that needs no PDKMaster
    for path in (project / "sizes").glob("*.toml"):
        text = path.read_text().replace('writer = "pdkmaster"', 'writer = "klayout"\nwriter_reason = "test"')
        path.write_text(text)


@pytest.mark.xdist_group("adder")
def test_build_and_views(project, capsys):
    klayout_only(project)
    assert cli.main(["build", "core"]) == 0
    out = capsys.readouterr().out
    assert "attune_srpl_xor2_x1: drawn by klayout" in out
    for view in ("gds/attune_srpl_xor2_x1.gds", "lef/attune_tap.lef", "cdl/attune_inv_x1.cdl", "verilog/attune_inv_x1.v"):
        assert (project / "build" / view).is_file()
    assert cli.main(["views"]) == 0
    assert "| attune_tap | klayout | test | 1.61 |" in (project / "README.md").read_text()
    assert "| attune_srpl_fa_x1 | klayout | test | 77.41 |" in (project / "README.md").read_text()
    assert (project / "lef" / "attune_srpl_xor2_x1.lef").is_file()


@pytest.mark.parametrize(
    "case, target, field",
    [
        ("sizes_missing_device.toml", "sizes/attune_srpl_xor2_x1.toml", "devices.latch_n is missing"),
        ("sizes_narrow.toml", "sizes/attune_srpl_xor2_x1.toml", "devices.pass.width 0.145 is under"),
        ("sizes_off_grid.toml", "sizes/attune_srpl_xor2_x1.toml", "devices.pass.width 0.502 is off"),
        ("template_unknown_key.toml", "template.toml", "unknown key row.colour"),
    ],
)
def test_bad_input_leaves_no_view(project, capsys, case, target, field):
    shutil.copy(CASES / case, project / target)
    assert cli.main(["build", "core"]) == 2
    error = capsys.readouterr().err
    assert field in error and Path(target).name in error
    assert not (project / "build").exists()


def test_missing_pdk_root(project, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["build", "core"]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_wrong_kit(project, capsys):
    assert cli.main(["--kit", "nokit", "build", "core"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not (project / "build").exists()


@pytest.mark.xdist_group("adder")
def test_klayout_writer_needs_a_reason(project, capsys):
    path = project / "sizes" / "attune_tap.toml"
    path.write_text(path.read_text().replace('writer = "pdkmaster"', 'writer = "klayout"'))
    assert cli.main(["build", "core"]) == 2
    assert "attune_tap.toml: writer_reason is missing" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_no_fallback_without_pdkmaster(project, capsys, monkeypatch):
    monkeypatch.setattr(pdkmaster_writer, "available", lambda: False)
    assert cli.main(["build", "attune_inv_x1"]) == 2
    assert "attune_inv_x1: PDKMaster is not installed" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_views_need_a_build(project, capsys):
    assert cli.main(["views"]) == 2
    assert "not built" in capsys.readouterr().err


def sizes(cell):
    return tomllib.loads((ROOT / "sizes" / f"{cell}.toml").read_text())


def template():
    return tomllib.loads((ROOT / "template.toml").read_text())


def test_pmos_too_wide_for_the_band():
    table = sizes("attune_inv_x1")
    table["devices"]["p"]["width"] = 0.80
    with pytest.raises(PlanError, match="pmos width 0.8 um in 1 finger"):
        plan_cell("attune_inv_x1", template(), table)


def test_widest_pmos_fits():
    table = sizes("attune_inv_x1")
    table["devices"]["p"]["width"] = 0.75
    plan_cell("attune_inv_x1", template(), table)


def test_nmos_too_wide_for_the_band():
    table = sizes("attune_inv_x1")
    table["devices"]["n"]["width"] = 0.96
    with pytest.raises(PlanError, match="nmos width 0.96 um in 1 finger"):
        plan_cell("attune_inv_x1", template(), table)
    table["devices"]["n"]["width"] = 0.95
    plan_cell("attune_inv_x1", template(), table)


@pytest.mark.xfail(strict=True, raises=PlanError,
                   reason="listed miss: with its nMOS in two fingers the inverter needs room for Y at "
                   "column 2, and two more columns lie past the quarter of its 5 columns")
def test_fingers_in_the_size_table_are_drawn():
    table = sizes("attune_inv_x1")
    table["devices"]["n"] = {"width": 1.0, "fingers": 2}
    plan = plan_cell("attune_inv_x1", template(), table)
    assert sorted(round(device.y1 - device.y0, 3) for device in plan.devices) == [0.5, 0.5, 0.74]


@pytest.mark.xdist_group("adder")
def test_plan_is_on_grid_and_inside_the_row():
    for cell in cli.CORE:
        plan = plan_cell(cell, template(), sizes(cell))
        assert plan.width % 0.48 < 1e-9 or 0.48 - plan.width % 0.48 < 1e-9
        for rect in plan.rects:
            for value in (rect.x0, rect.y0, rect.x1, rect.y1):
                assert abs(value / 0.005 - round(value / 0.005)) < 1e-6
            if rect.layer in ("Activ", "GatPoly", "Cont", "Metal1", "Metal2") and not rect.net in ("VDD", "VSS"):
                assert 0 <= rect.x0 and rect.x1 <= plan.width
                assert 0 <= rect.y0 and rect.y1 <= plan.height
