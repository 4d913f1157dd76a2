import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from attune import klayout_writer, pdkmaster_writer
from attune.floorplan import plan_cell

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["attune_inv_x1", "attune_tap", "attune_srpl_xor2_x1",
         pytest.param("attune_srpl_fa_x1", marks=pytest.mark.xdist_group("adder")), "attune_srpl_in_x1"]


def layer_xor(first, second, cell):
    layouts = []
    for path in (first, second):
        layout = db.Layout()
        layout.read(str(path))
        layouts.append(layout)
    numbers = {(info.layer, info.datatype) for layout in layouts for info in layout.layer_infos()}
    differ = {}
    for number in sorted(numbers):
        regions = []
        for layout in layouts:
            index = layout.find_layer(*number)
            top = layout.cell(cell)
            regions.append(db.Region() if index is None else db.Region(top.begin_shapes_rec(index)))
        difference = regions[0] ^ regions[1]
        if not difference.is_empty():
            differ[number] = difference.area() * layouts[0].dbu**2
    return differ


def plan(cell):
    template = tomllib.loads((ROOT / "template.toml").read_text())
    sizes = tomllib.loads((ROOT / "sizes" / f"{cell}.toml").read_text())
    return plan_cell(cell, template, sizes)


@pytest.mark.parametrize("cell", CELLS)
def test_writers_agree(cell, tmp_path):
    drawn = plan(cell)
    klayout_writer.draw(drawn, tmp_path / "klayout.gds")
    pdkmaster_writer.draw(drawn, tmp_path / "pdkmaster.gds")
    assert layer_xor(tmp_path / "klayout.gds", tmp_path / "pdkmaster.gds", cell) == {}


def test_xor_sees_a_moved_shape(tmp_path):
    drawn = plan("attune_inv_x1")
    klayout_writer.draw(drawn, tmp_path / "first.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "first.gds"))
    layout.cell("attune_inv_x1").shapes(layout.layer(8, 0)).insert(db.DBox(0.2, 0.2, 0.4, 0.4))
    layout.write(str(tmp_path / "second.gds"))
    assert set(layer_xor(tmp_path / "first.gds", tmp_path / "second.gds", "attune_inv_x1")) == {(8, 0)}
