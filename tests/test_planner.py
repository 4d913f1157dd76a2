import tomllib
from pathlib import Path

import pytest

from attune import planner
from attune.floorplan import ARRANGEMENTS, make_plan, widths
from attune.plan import PlanError
from attune.planner import Arrangement, Finger, Geometry, Placement, Unit, expand, finger_widths
from attune.sweep import least_fingers
from attune.tables import TableError, load_sizes
from attune.topology import TOPOLOGIES, size_keys

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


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


def planned(cell):
    topology = TOPOLOGIES[sizes(cell)["topology"]]()
    return planner.planned(cell, template(), topology, widths(topology, sizes(cell)), ARRANGEMENTS[topology.name](topology))


# bands and fingers

def test_band_limits_come_from_the_template():
    geometry = Geometry(template())
    assert (geometry.n_max, geometry.p_max) == (0.95, 0.75)
    assert geometry.pitch == 0.285 and geometry.margin == 0.255


def test_rows_come_from_the_tracks():
    geometry = Geometry(template())
    assert geometry.metal2_rows == [420, 840, 1260, 1680, 2100, 2520, 2940]
    assert geometry.metal1_rows == [840, 1260, 1680, 2100, 2520]
    assert (geometry.n_row, geometry.gate_row, geometry.p_row) == (1260, 1680, 2100)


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


def contacts(islands):
    return [[entry for entry in island if not isinstance(entry, Finger)] for island in islands]


def test_even_fingers_inside_a_chain_turn_back():
    topology = TOPOLOGIES["srpl_xor2"]()
    devices = {device.name: device for device in topology.devices}
    table = {name: (0.3, 1) for name in devices} | {"latch_n_L": (1.2, 2)}
    islands = expand(["Y", "buffer_n_Y", "VSS", "latch_n_L", "L"], "n", devices, table, 0.95)
    assert contacts(islands) == [["Y", "VSS", "L", "VSS"]]
    # a device after the turn starts another island
    table = {name: (0.3, 1) for name in devices} | {"pass_L_N_0": (1.2, 2)}
    islands = expand(["L", "pass_L_1", "A_N", "pass_L_N_0", "L_N", "pass_L_N_1", "A"], "n", devices, table, 0.95)
    assert contacts(islands) == [["L", "A_N", "L_N", "A_N"], ["L_N", "A"]]


def test_fingered_latch_keeps_its_gates_in_line():
    # the latch pMOS of the adder's A ^ B latch in two fingers each: one island of nine columns,
    # each nMOS under a finger of its pMOS, and the nodes' contacts over each other
    topology = TOPOLOGIES["srpl_fa"]()
    devices = {device.name: device for device in topology.devices if device.name.endswith(("_H", "_H_N")) and "latch" in device.name}
    table = {"latch_n_H": (0.3, 1), "latch_n_H_N": (0.3, 1), "latch_p_H": (0.9, 2), "latch_p_H_N": (0.9, 2)}
    latch = Arrangement(n=[["H", "latch_n_H", "VSS", "latch_n_H_N", "H_N"]], p=[["H", "latch_p_H", "VDD", "latch_p_H_N", "H_N"]],
                        shared=[("latch_n_H", "latch_p_H"), ("latch_n_H_N", "latch_p_H_N")])
    [unit] = planner.build_units("latch", latch, devices, table, Geometry(template()))
    assert unit.width == 9
    assert unit.gates() == {("p", 1): "H_N", ("p", 3): "H_N", ("n", 3): "H_N", ("p", 5): "H", ("n", 5): "H", ("p", 7): "H"}
    assert unit.items["n"][2] == unit.items["p"][2] == "H" and unit.items["n"][6] == unit.items["p"][6] == "H_N"


def test_fingered_inverter_plans():
    plan = inverter(1.2, 1.2, 2, 2)
    assert len(plan.devices) == 4
    assert {round(device.y1 - device.y0, 3) for device in plan.devices} == {0.6}


# arrangements and size tables

def test_unknown_device_in_a_chain():
    arrangement = Arrangement(n=[["Y", "nothing", "VSS"]], p=[["Y", "p", "VDD"]])
    with pytest.raises(PlanError, match="unknown device nothing"):
        inverter(0.5, 0.7, arrangement=arrangement)


def test_unknown_net_in_a_chain():
    arrangement = Arrangement(n=[["Q", "n", "VSS"]], p=[["Y", "p", "VDD"]], shared=[("n", "p")])
    with pytest.raises(PlanError, match="Q is not a net"):
        inverter(0.5, 0.7, arrangement=arrangement)


def test_complement_pair_of_an_unknown_net():
    arrangement = Arrangement(n=[["Y", "n", "VSS"]], p=[["Y", "p", "VDD"]], shared=[("n", "p")], complements=[("Y", "Y_N")])
    with pytest.raises(PlanError, match="names Y_N, which no device of inv has"):
        inverter(0.5, 0.7, arrangement=arrangement)


def test_shared_column_needs_one_gate_net():
    topology = TOPOLOGIES["srpl_in"]()
    arrangement = ARRANGEMENTS["srpl_in"](topology)
    arrangement.shared.append(("gate_n", "first_p"))
    with pytest.raises(PlanError, match="gate_n and first_p share a column but their gates are VDD and A"):
        planner.plan("attune_srpl_in_x1", template(), topology, widths(topology, sizes("attune_srpl_in_x1")), arrangement)


def test_garbled_size_table_is_refused():
    with pytest.raises(TableError, match="sizes_garbled.toml"):
        load_sizes(CASES / "sizes_garbled.toml", size_keys())


@pytest.mark.parametrize("n_chain, p_chain", [(["Y", "n", "VSS"], ["Y", "p", "VDD"]), (["VSS", "n", "Y"], ["VDD", "p", "Y"])])
def test_either_orientation_of_the_inverter_routes(n_chain, p_chain):
    plan = inverter(0.5, 0.74, arrangement=Arrangement(n=[n_chain], p=[p_chain], shared=[("n", "p")]))
    assert {"A", "Y"} <= pins(plan)


# placement

def unit(name, n_items, width):
    """A unit of the n band only: {column: contact net or (gate net,)}."""
    items = {"n": {column: Finger(f"{name}{column}", "nmos", item[0], 0, 0.5) if isinstance(item, tuple) else item
                   for column, item in n_items.items()}, "p": {}}
    return Unit(name, items, width, {"n": [(0, width - 1, n_items[0], n_items[width - 1])], "p": []})


def placement(units, lanes=10, weights=None, pins=()):
    weights = weights or {"X": 1, "Y": 4, "Z": 1}
    return Placement("cell", units, weights, lambda unit: {column: lanes for column in range(-1, unit.width + 1)},
                     set(pins), lambda column: 0, lanes)


def three_units():
    # X joins the first and last unit, Y the first two, Z the last two
    return [unit("a", {0: "X", 1: ("G",), 2: "Y"}, 3),
            unit("b", {0: "Y", 1: ("G",), 2: "Z"}, 3),
            unit("c", {0: "Z", 1: ("G",), 2: "X"}, 3)]


def test_span_cost_against_a_hand_calculation():
    # a b c side by side, abutting on Y and Z: columns a 0-2, b 2-4, c 4-6; X spans 0..6, Y 2..2,
    # Z 4..4, G 1..5; weighted: X 1 * 6 + Y 4 * 0 + Z 1 * 0 = 6, and G weighs nothing
    chosen = placement(three_units())
    cost, overflow, _, width, _, offsets, spans = chosen.evaluate((0, 1, 2), (0, 0, 0))
    assert offsets == [0, 2, 4] and width == 7
    assert spans["X"] == (0, 6) and spans["Y"] == (2, 2)
    assert overflow == 0
    assert cost == 6


def test_unequal_placements_in_both_orders():
    chosen = placement(three_units())
    good = chosen.evaluate((0, 1, 2), (0, 0, 0))[0]
    # b a c, with two free columns between units that share no contact: b 0-2, a 5-7, c 10-12:
    # X 5..12, Y 0..7, Z 2..10
    bad = chosen.evaluate((1, 0, 2), (0, 0, 0))[0]
    assert bad == 1 * 7 + 4 * 7 + 1 * 8
    assert good < bad
    found, _ = chosen.search()
    assert chosen.evaluate(found.order, found.flips)[0] == good
    reversed_units = list(reversed(three_units()))
    found, _ = placement(reversed_units).search()
    assert placement(reversed_units).evaluate(found.order, found.flips)[0] == good


def crossing_units():
    # W and V both pass the middle unit, which holds neither
    return [unit("a", {0: "W", 1: ("G",), 2: "V"}, 3),
            unit("b", {0: "Q", 1: ("G",), 2: "R"}, 3),
            unit("c", {0: "V", 1: ("G",), 2: "W"}, 3)]


@pytest.mark.parametrize("lanes", [2, 1])
def test_cut_with_one_net_more_than_its_lanes(lanes):
    # in the order a b c, W (columns 0..12) and V (2..10) both cross unit b (5..7)
    weights = {"W": 1, "V": 1, "Q": 1, "R": 1}
    _, overflow, worst, _, _, _, spans = placement(crossing_units(), lanes=lanes, weights=weights).evaluate((0, 1, 2), (0, 0, 0))
    assert spans["W"] == (0, 12) and spans["V"] == (2, 10)
    if lanes == 2:
        assert overflow == 0 and worst[0] <= worst[2]
    else:
        assert overflow == 9 and (worst[0], worst[2]) == (2, 1)


def test_placement_that_no_order_fits_names_the_cut(monkeypatch):
    # one lane for every cut of the XOR2, whose latch nodes cross its ring
    monkeypatch.setattr(planner.Planner, "unit_lanes", lambda self, unit: {column: 1 for column in range(-1, unit.width + 1)})
    topology = TOPOLOGIES["srpl_xor2"]()
    chosen = planner.Planner("attune_srpl_xor2_x1", template(), topology, widths(topology, sizes("attune_srpl_xor2_x1")),
                             ARRANGEMENTS["srpl_xor2"](topology))
    with pytest.raises(PlanError, match=r"no order of its islands fits the lanes; the cut at column \d+ is crossed by \d+ nets and has -?\d+ free lanes"):
        chosen.place()


def test_pads_of_alternating_gates_take_rows_of_their_own():
    chosen = planned("attune_srpl_xor2_x1")
    rows = {}
    for net, node in chosen.terminal_list:
        if net in ("B", "B_N"):
            rows.setdefault(net, set()).add(node[2])
    # the ring's gates of B and B_N alternate; where the p band is empty, they do not share a row
    assert rows["B"] != rows["B_N"]


# routing

def test_left_edge_order_of_two_nets_in_both_orders():
    chosen = planned("attune_srpl_xor2_x1")
    first, second = "A", "B"
    order = chosen.trunk_order([first, second])
    assert order == chosen.trunk_order([second, first])
    lefts = [chosen.left(net) for net in order if chosen.weights[net] == chosen.weights[order[0]]]
    assert lefts == sorted(lefts)


def test_complementary_nets_never_on_neighbouring_lanes():
    chosen = planned("attune_srpl_xor2_x1")
    for first, second in chosen.arrangement.complements:
        if first in chosen.trunks and second in chosen.trunks:
            assert not chosen.neighbouring(chosen.trunks[first], chosen.trunks[second])


def test_neighbouring_lanes():
    chosen = planned("attune_inv_x1")
    assert chosen.neighbouring(("Metal2", 1260, 0, 1000), ("Metal2", 1680, 500, 2000))
    assert chosen.neighbouring(("Metal2", 1260, 0, 1000), ("Metal1", 1260, 500, 2000))
    assert not chosen.neighbouring(("Metal2", 1260, 0, 1000), ("Metal2", 2100, 500, 2000))
    assert not chosen.neighbouring(("Metal2", 1260, 0, 1000), ("Metal2", 1680, 1500, 2000))


def test_link_that_needs_room_widens_the_cell_by_one_column():
    chosen = planned("attune_srpl_xor2_x1")
    before = chosen.count
    assert chosen.widen([3]) == 1
    chosen.use_trunks = chosen.use_joins = False
    try:
        chosen.route()
    except planner.LinkError:
        pass
    assert chosen.count == before + 1


def test_more_than_a_quarter_wider_fails_naming_where(monkeypatch):
    def boxed(self):
        self.offsets = self.placement.pack(self.placed.order, self.placed.flips, self.extra)
        self.count = max(self.offsets[index] + self.placement.variants[index][self.placed.flips[index]].width
                         for index in range(len(self.units))) + self.tail
        raise planner.LinkError("Y", 2)

    monkeypatch.setattr(planner.Planner, "route", boxed)
    with pytest.raises(PlanError, match=r"widening by more than a quarter of its 3 columns; room was needed for Y at column 2"):
        inverter(0.5, 0.74)


def test_pins_land_on_the_crossings():
    plan = make_plan("attune_srpl_in_x1", template(), sizes("attune_srpl_in_x1"))
    tracks = template()["tracks"]
    for pin in plan.pins:
        if pin.use != "SIGNAL":
            continue
        x = (pin.rect.x0 + pin.rect.x1) / 2
        y = (pin.rect.y0 + pin.rect.y1) / 2
        assert abs(x / tracks["Metal2"]["pitch"] - round(x / tracks["Metal2"]["pitch"])) < 1e-6
        assert abs(y / tracks["Metal1"]["pitch"] - round(y / tracks["Metal1"]["pitch"])) < 1e-6
    assert plan.off_grid == []


def test_plan_keeps_its_own_rules():
    assert planned("attune_srpl_xor2_x1").audit() == []


def test_audit_sees_a_gap_under_the_spacing():
    chosen = planned("attune_inv_x1")
    pad = next(shape for shape in chosen.router.shapes if shape.layer == "Metal1" and shape.net == "A")
    chosen.router.commit_shape(planner.Shape("Metal1", pad.x1 + 100, pad.y0, pad.x1 + 300, pad.y1, "Y"))
    assert any(problem.startswith("Metal1 space") for problem in chosen.audit())


def test_plan_reports_spans_and_wiring():
    plan = make_plan("attune_srpl_xor2_x1", template(), sizes("attune_srpl_xor2_x1"))
    report = plan.report
    assert report["spans"]["L"]["weight"] == planner.WEIGHTS["latch"]
    assert report["spans"]["L"]["from"] <= report["spans"]["L"]["to"]
    assert report["wiring_fF"]["L"] > 0
    assert report["columns"] >= report["placed_columns"]


def test_wiring_estimate_of_a_wire_against_a_hand_calculation():
    # a Metal1 wire of 10 um by 0.16 um: 35.015 aF/um2 * 1.6 um2 + 39.585 aF/um * 20.32 um
    chosen = planned("attune_inv_x1")
    chosen.router.registry = {planner.Shape("Metal1", 0, 0, 10000, 160, "Z"): 1}
    report = chosen.report()
    assert report["wiring_fF"]["Z"] == pytest.approx((35.015 * 1.6 + 39.585 * 20.32) / 1000, abs=1e-3)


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


# router

@pytest.mark.parametrize("order", [0, 1])
def test_gap_of_two_rectangles(order):
    apart = [planner.Shape("Metal1", 0, 0, 100, 100), planner.Shape("Metal1", 130, 140, 200, 200)]
    touching = [planner.Shape("Metal1", 0, 0, 100, 100), planner.Shape("Metal1", 100, 50, 200, 80)]
    beside = [planner.Shape("Metal1", 0, 0, 100, 100), planner.Shape("Metal1", 150, 20, 200, 80)]
    if order:
        apart, touching, beside = apart[::-1], touching[::-1], beside[::-1]
    assert planner.gap(*apart) == 30 * 30 + 40 * 40
    assert planner.gap(*touching) == 0
    assert planner.gap(*beside) == 50 * 50


@pytest.mark.parametrize("order", [0, 1])
def test_wide_metal1_takes_the_wide_spacing_from_either_side(order):
    wide = planner.M1_WIDE + 10
    pair = [planner.Shape("Metal1", 0, 0, wide, wide), planner.Shape("Metal1", 0, 0, wide, 160)]
    assert planner.spacing("Metal1", *(pair if order else pair[::-1])) == planner.M1_WIDE_SPACE
    assert planner.spacing("Metal1", pair[1], pair[1]) == planner.SPACE["Metal1"]
    edge = planner.Shape("Metal1", 0, 0, planner.M1_WIDE, planner.M1_WIDE)
    assert planner.spacing("Metal1", edge, pair[1]) == planner.SPACE["Metal1"]
    assert planner.spacing("Metal2", *pair) == planner.SPACE["Metal2"]


def test_tries_at_one_width_share_the_grid_but_not_its_occupancy():
    chosen = planned("attune_srpl_xor2_x1")
    old = chosen.router
    new = planner.Router(old.cell, old.geometry, old.width, old.nets, chosen.arrangement.complements, old.pads)
    assert new.items is old.items and new.related is old.related
    assert any(entry["routed"] for entry in old.options)
    assert not any(entry["routed"] or entry["cuts"] or entry["close"] or entry["fixed"] for entry in new.options)
    wider = planner.Router(old.cell, old.geometry, old.width + 480, old.nets, chosen.arrangement.complements, old.pads)
    assert wider.items is not old.items


def test_occupancy_counts_return_to_nothing_when_a_step_is_released():
    chosen = planned("attune_srpl_xor2_x1")
    router = chosen.router
    assert all(value for entry in router.options for kind in ("routed", "cuts", "close") for value in entry[kind].values())
    before = [{kind: dict(entry[kind]) for kind in ("routed", "cuts", "close")} for entry in router.options]
    item = next(item for item in range(len(router.items)) if item not in router.owner and router.usable(item, "L") is not None)
    option, _ = router.usable(item, "L")
    router.take(item, option, "L")
    assert any(entry["routed"].get("L", 0) != before[number]["routed"].get("L", 0) for number, entry in enumerate(router.options))
    router.release(item, "L")
    assert [{kind: entry[kind] for kind in ("routed", "cuts", "close")} for entry in router.options] == before
