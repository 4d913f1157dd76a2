import shutil
from pathlib import Path

import pytest

from attune.cli import main
from attune.tables import TableError, kit_root, load_sizes, load_template
from attune.topology import size_keys

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def test_committed_tables_load():
    load_template(ROOT / "template.toml")
    for path in (ROOT / "sizes").glob("*.toml"):
        load_sizes(path, size_keys())


@pytest.mark.parametrize(
    "case, field",
    [
        ("sizes_missing_device.toml", "devices.latch_n is missing"),
        ("sizes_narrow.toml", "devices.pass.width 0.145 is under"),
        ("sizes_off_grid.toml", "devices.pass.width 0.502 is off"),
    ],
)
def test_bad_size_table(case, field):
    with pytest.raises(TableError, match=field) as error:
        load_sizes(CASES / case, size_keys())
    assert case in str(error.value)


def test_width_at_limit_passes():
    load_sizes(CASES / "sizes_at_limit.toml", size_keys())


def test_unknown_template_key():
    with pytest.raises(TableError, match="template_unknown_key.toml: unknown key row.colour"):
        load_template(CASES / "template_unknown_key.toml")


def test_garbled_template():
    with pytest.raises(TableError, match="template_garbled.toml"):
        load_template(CASES / "template_garbled.toml")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TableError, match="PDK_ROOT"):
        kit_root()


def test_wrong_kit_name():
    with pytest.raises(TableError, match="nokit"):
        kit_root("nokit")


def test_bad_table_leaves_no_view(project, capsys):
    shutil.copy(CASES / "sizes_narrow.toml", project / "sizes" / "attune_srpl_xor2_x1.toml")
    assert main(["cdl", "core"]) == 2
    assert "attune_srpl_xor2_x1.toml" in capsys.readouterr().err
    assert not (project / "cdl").exists()


def test_cdl_of_xor2(project):
    assert main(["cdl", "attune_srpl_xor2_x1"]) == 0
    text = (project / "cdl" / "attune_srpl_xor2_x1.cdl").read_text()
    assert ".SUBCKT attune_srpl_xor2_x1 A A_N B B_N Y Y_N VDD VSS" in text
    assert text.count("sg13_lv_nmos") == 8
    assert text.count("sg13_lv_pmos") == 4
    assert " m=" not in text
