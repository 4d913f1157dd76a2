import tomllib
from pathlib import Path

import pytest

from attune import planner
from attune.floorplan import ARRANGEMENTS, make_plan, widths
from attune.plan import PlanError
from attune.planner import Arrangement, Finger, Geometry, expand, finger_widths
from attune.sweep import least_fingers
from attune.topology import TOPOLOGIES

ROOT = Path(__file__).resolve().parent.parent


def template():
    return tomllib.loads((ROOT / "template.toml").read_text())


def sizes(cell):
    return tomllib.loads((ROOT / "sizes" / f"{cell}.toml").read_text())


def inverter(n_width, p_width, n_fingers=1, p_fingers=1, arrangement=None):
    topology = TOPOLOGIES["inv"]()
    table = {"n": (n_width, n_fingers), "p": (p_width, p_fingers)}
    arrangement = arrangement or ARRANGEMENTS["inv"](topology)
    return planner.plan("attune_inv_x1", template(), topology, table, arrangement)


def pins(plan):
    return {pin.net for pin in plan.pins}


# bands and fingers

def test_band_limits_come_from_the_template():
    geometry = Geometry(template())
    assert (geometry.n_max, geometry.p_max) == (0.95, 0.75)
    assert geometry.pitch == 0.285 and geometry.margin == 0.255


def test_widest_devices_fit_in_one_finger():
    plan = inverter(0.95, 0.75)
    assert {"A", "Y", "VDD", "VSS"} <= pins(plan)


@pytest.mark.parametrize("kind, width, least", [("nmos", 0.955, 2), ("pmos", 0.755, 2), ("pmos", 1.6, 3)])
def test_too_wide_names_the_least_finger_count(kind, width, least):
    limit = 0.95 if kind == "nmos" else 0.75
    with pytest.raises(PlanError, match=f"needs at least {least} fingers"):
        finger_widths("device", kind, width, 1, limit)


def test_too_wide_inverter_is_refused():
    with pytest.raises(PlanError, match="nmos width 1.2 um in 1 finger"):
        inverter(1.2, 0.5)
    with pytest.raises(PlanError, match="pmos width 0.8 um in 1 finger"):
        inverter(0.5, 0.8)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, True])
def test_finger_count_must_be_whole(fingers):
    with pytest.raises(PlanError, match="not a whole number"):
        finger_widths("device", "nmos", 0.6, fingers, 0.95)


def test_width_must_be_a_number():
    with pytest.raises(PlanError, match="not a number"):
        finger_widths("device", "nmos", "wide", 1, 0.95)


def test_fingers_off_the_grid_are_refused():
    with pytest.raises(PlanError, match="off the 5 nm grid"):
        finger_widths("device", "nmos", 0.615, 2, 0.95)


def test_even_fingers_turn_round_at_the_chain_start():
    topology = TOPOLOGIES["inv"]()
    devices = {device.name: device for device in topology.devices}
    islands = expand(["Y", "n", "VSS"], "n", devices, {"n": (1.2, 2)}, 0.95)
    assert len(islands) == 1
    nets = [entry for entry in islands[0] if not isinstance(entry, Finger)]
    assert nets == ["VSS", "Y", "VSS"]


def test_even_fingers_inside_a_chain_break_it():
    topology = TOPOLOGIES["srpl_xor2"]()
    devices = {device.name: device for device in topology.devices}
    table = {name: (0.3, 1) for name in devices} | {"latch_n_L": (1.2, 2)}
    islands = expand(["Y", "buffer_n_Y", "VSS", "latch_n_L", "L"], "n", devices, table, 0.95)
    assert [[entry for entry in island if not isinstance(entry, Finger)] for island in islands] == [["Y", "VSS"], ["L", "VSS", "L"]]


def test_fingered_inverter_plans():
    plan = inverter(1.2, 1.2, 2, 2)
    assert len(plan.devices) == 4
    assert {round(device.y1 - device.y0, 3) for device in plan.devices} == {0.6}


# arrangements

def test_unknown_device_in_a_chain():
    arrangement = Arrangement(n=[["Y", "nothing", "VSS"]], p=[["Y", "p", "VDD"]])
    with pytest.raises(PlanError, match="places no n|unknown device nothing"):
        inverter(0.5, 0.7, arrangement=arrangement)


def test_unknown_net_in_a_chain():
    arrangement = Arrangement(n=[["Q", "n", "VSS"]], p=[["Y", "p", "VDD"]], shared=[("n", "p")])
    with pytest.raises(PlanError, match="Q is not a net|joins Y and VSS, not Q and VSS"):
        inverter(0.5, 0.7, arrangement=arrangement)


def test_shared_column_needs_one_gate_net():
    topology = TOPOLOGIES["srpl_in"]()
    arrangement = ARRANGEMENTS["srpl_in"](topology)
    arrangement.shared.append(("gate_n", "first_p"))
    with pytest.raises(PlanError, match="gate_n and first_p share a column but their gates are VDD and A"):
        planner.plan("attune_srpl_in_x1", template(), topology, widths(topology, sizes("attune_srpl_in_x1")), arrangement)


@pytest.mark.parametrize("n_chain, p_chain", [(["Y", "n", "VSS"], ["Y", "p", "VDD"]), (["VSS", "n", "Y"], ["VDD", "p", "Y"])])
def test_either_orientation_of_the_inverter_routes(n_chain, p_chain):
    plan = inverter(0.5, 0.74, arrangement=Arrangement(n=[n_chain], p=[p_chain], shared=[("n", "p")]))
    assert {"A", "Y"} <= pins(plan)
    # the output strip stands in the first or the last contact column, as its chain says
    strips = [rect for rect in plan.rects if rect.layer == "Metal1" and rect.net == "Y"]
    assert strips


def test_pins_land_on_the_crossings_where_they_can():
    plan = make_plan("attune_srpl_in_x1", template(), sizes("attune_srpl_in_x1"))
    tracks = template()["tracks"]
    for pin in plan.pins:
        if pin.use != "SIGNAL" or pin.net in plan.off_grid:
            continue
        x = (pin.rect.x0 + pin.rect.x1) / 2
        y = (pin.rect.y0 + pin.rect.y1) / 2
        assert abs(x / tracks["Metal2"]["pitch"] - round(x / tracks["Metal2"]["pitch"])) < 1e-6
        assert abs(y / tracks["Metal1"]["pitch"] - round(y / tracks["Metal1"]["pitch"])) < 1e-6


def test_plan_keeps_its_own_rules():
    topology = TOPOLOGIES["srpl_xor2"]()
    chosen = planner.Planner("attune_srpl_xor2_x1", template(), topology, widths(topology, sizes("attune_srpl_xor2_x1")),
                             ARRANGEMENTS["srpl_xor2"](topology))
    chosen.place()
    chosen.build_fixed()
    chosen.freeze()
    chosen.build_grid()
    chosen.route()
    assert chosen.audit() == []


# sweep fingers

@pytest.mark.parametrize("width, limit, fingers", [(0.75, 0.75, 1), (0.78, 0.75, 2), (1.5, 0.75, 2), (1.8, 0.75, 3),
                                                   (0.95, 0.95, 1), (1.8, 0.95, 2), (0.96, 0.95, 2)])
def test_least_fingers(width, limit, fingers):
    assert least_fingers(width, limit) == fingers


# plan cache

def test_cached_plan_is_reused_and_a_garbled_one_replanned(tmp_path, monkeypatch):
    from attune import floorplan

    monkeypatch.setenv("ATTUNE_PLANS", str(tmp_path))
    table = sizes("attune_inv_x1")
    first = floorplan.plan_cell("attune_inv_x1", template(), table)
    (path,) = tmp_path.glob("attune_inv_x1.*.json")
    assert floorplan.plan_cell("attune_inv_x1", template(), table).to_dict() == first.to_dict()
    path.write_text('{"cell": "attune_inv_x1", "rects": [')
    assert floorplan.plan_cell("attune_inv_x1", template(), table).to_dict() == first.to_dict()
    table["devices"]["n"]["width"] = 0.6
    floorplan.plan_cell("attune_inv_x1", template(), table)
    assert len(list(tmp_path.glob("attune_inv_x1.*.json"))) == 2
