import sys
import tomllib
from pathlib import Path

import pytest

from attune.pdkmaster_writer import WriterError, available, draw
from attune.plan import Canvas, PlacedDevice, Plan

TEMPLATE = Path(__file__).resolve().parent.parent / "template.toml"


def inverter():
    with open(TEMPLATE, "rb") as file:
        template = tomllib.load(file)
    canvas = Canvas("attune_inv_check", template, 3)
    canvas.frame()

    # one gate shared by both transistors, sources left and drains right
    gate, source, drain = 0.72, 0.465, 0.975
    n_low, _ = canvas.device("MN", "nmos", gate, 0.74, source, drain)
    _, p_high = canvas.device("MP", "pmos", gate, 0.50, source, drain)
    canvas.gate(gate, n_low - 0.18, p_high + 0.18, "A")

    low, high = canvas.contacts("nmos", source, 0.74, "VSS")
    canvas.rect("Metal1", source - 0.08, 0, source + 0.08, high, "VSS")
    low, high = canvas.contacts("pmos", source, 0.50, "VDD")
    canvas.rect("Metal1", source - 0.08, low, source + 0.08, canvas.height, "VDD")
    n_drain, _ = canvas.contacts("nmos", drain, 0.74, "Y")
    _, p_drain = canvas.contacts("pmos", drain, 0.50, "Y")
    canvas.pin("Y", drain - 0.08, n_drain, drain + 0.08, p_drain)
    canvas.via1(drain, 1.74, "Y")

    metal = canvas.poly_contact(gate, 1.74, "A")
    canvas.pin("A", metal.x0, metal.y0, metal.x1, metal.y1)
    return canvas.plan


def test_inverter_is_drawn(tmp_path):
    import klayout.db as db

    plan = inverter()
    path = tmp_path / f"{plan.cell}.gds"
    draw(plan, path)

    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [plan.cell]
    top = layout.top_cell()

    def shapes(layer, datatype):
        index = layout.find_layer(layer, datatype)
        assert index is not None, f"no layer {layer}/{datatype}"
        return list(top.shapes(index).each())

    for layer, datatype in ((1, 0), (5, 0), (6, 0), (8, 0), (8, 2), (19, 0), (10, 0)):
        assert any(not shape.is_text() for shape in shapes(layer, datatype)), f"{layer}/{datatype} is empty"

    contacts = sum(rect.layer == "Cont" for rect in plan.rects)
    assert len(shapes(6, 0)) == contacts

    boundary = [shape.dbbox() for shape in shapes(189, 4)]
    assert boundary == [db.DBox(0, 0, plan.width, plan.height)]

    labels = {(shape.text_string, shape.text_dpos.x, shape.text_dpos.y) for shape in shapes(8, 25)}
    expected = set()
    for pin in plan.pins:
        rect = pin.rect
        x = round((rect.x0 + rect.x1) / 2, 3)
        y = round((rect.y0 + rect.y1) / 2, 3)
        expected.add((pin.net, x, y))
    assert {(net, round(x, 3), round(y, 3)) for net, x, y in labels} == expected


def test_unknown_kind_raises(tmp_path):
    plan = inverter()
    plan.devices.append(PlacedDevice("Q1", "npn", 0.72, 0.5, 0.9, 0.13))
    with pytest.raises(WriterError, match=r"attune_inv_check: device Q1 has unknown kind 'npn'"):
        draw(plan, tmp_path / "unknown.gds")
    assert not (tmp_path / "unknown.gds").exists()


def test_missing_pdkmaster_raises(tmp_path, monkeypatch):
    # an entry of None makes the import fail even when the kit was loaded by an earlier test
    for name in ("c4m", "c4m.pdk", "c4m.pdk.ihpsg13g2"):
        monkeypatch.setitem(sys.modules, name, None)
    assert not available()
    with pytest.raises(WriterError, match="attune_empty: PDKMaster is not installed"):
        draw(Plan("attune_empty", 0.48, 3.36), tmp_path / "empty.gds")
