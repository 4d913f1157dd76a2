from attune.plan import Canvas, PlanError
from attune.rules import RULES, snap
from attune.topology import TOPOLOGIES

# contacted gate pitch is twice this; Cnt.f alone allows 0.255 um, and 0.285 um keeps the
# contact Activ of a column beside a narrower device 0.07 um (Gat.d) from its gate
COLUMN = 0.285
# first contact column, so that Activ keeps Act.b to the Activ of attune_tap
MARGIN = 0.27
# lowest nMOS Activ edge, clear of the substrate tie implant of attune_tap (pSD.d, pSD.j)
N_FLOOR = 0.45


def column(index):
    return snap(MARGIN + COLUMN * index)


def widths(topology, sizes):
    table = {}
    for device in topology.devices:
        size = sizes["devices"][device.size]
        if size.get("fingers", 1) != 1:
            raise PlanError(f"{device.name}: the planner draws one finger per device")
        table[device.name] = size["width"]
    return table


def island(canvas, kind, start, items, width_of):
    """One diffusion island: contact nets and devices alternate, starting at column start."""
    half = RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
    spans = {}
    for offset, item in enumerate(items):
        index = start + offset
        if offset % 2:
            name = item
            canvas.device(name, kind, column(index), width_of[name], column(index - 1), column(index + 1))
            continue
        neighbours = [items[position] for position in (offset - 1, offset + 1) if 0 <= position < len(items)]
        height = max(width_of[name] for name in neighbours)
        spans[index] = (item, canvas.contacts(kind, column(index), height, item))
    return spans


def strip(canvas, index, y0, y1, net):
    x = column(index)
    half = RULES["M1.a"] / 2
    return canvas.rect("Metal1", x - half, y0, x + half, y1, net)


def device_extent(canvas, kind, width):
    y0, y1 = canvas.band(kind, width)
    return snap(y0 - RULES["Gat.c"]), snap(y1 + RULES["Gat.c"])


def inv(canvas, topology, width_of):
    n_spans = island(canvas, "nmos", 0, ["Y", "n", "VSS"], width_of)
    p_spans = island(canvas, "pmos", 0, ["Y", "p", "VDD"], width_of)
    bottom, _ = device_extent(canvas, "nmos", width_of["n"])
    _, top = device_extent(canvas, "pmos", width_of["p"])
    canvas.gate(column(1), bottom, top, "A")

    # input contact shifted towards the supply column, clear of the Y strip
    middle = snap((canvas.n_top + canvas.p_bottom) / 2)
    canvas.poly_contact(column(1) + 0.08, middle, "A")
    canvas.pin("A", column(1) - 0.02, 1.55, column(2) + 0.16, 1.93)

    canvas.pin("Y", column(0) - 0.08, n_spans[0][1][0], column(0) + 0.08, p_spans[0][1][1])
    strip(canvas, 2, 0, n_spans[2][1][1], "VSS")
    strip(canvas, 2, p_spans[2][1][0], canvas.height, "VDD")


def tap(canvas, topology, width_of):
    half = RULES["Cnt.a"] / 2
    middle = canvas.width / 2
    # ties run to both sides, so that abutted taps merge and no Activ gap is left between them
    for y, net, in ((0, "VSS"), (canvas.height, "VDD")):
        canvas.rect("Activ", 0, y - 0.23, canvas.width, y + 0.23, net)
        canvas.rect("Cont", middle - half, y - half, middle + half, y + half, net)
    # substrate tie implant, mirrored about the shared VSS edge of the row below
    enclosure = RULES["pSD.c1"]
    canvas.rect("pSD", -enclosure, -0.27, canvas.width + enclosure, 0.27)


def srpl_xor2(canvas, topology, width_of):
    # left island: Y buffer, latch of L, then the pass network from L round to L
    n_left = island(
        canvas, "nmos", 0,
        ["Y", "buffer_n_Y", "VSS", "latch_n_L", "L", "pass_L_1", "A_N", "pass_L_N_0", "L_N",
         "pass_L_N_1", "A", "pass_L_0", "L"],
        width_of,
    )
    p_left = island(canvas, "pmos", 0, ["Y", "buffer_p_Y", "VDD", "latch_p_L", "L"], width_of)
    n_right = island(canvas, "nmos", 14, ["L_N", "latch_n_L_N", "VSS", "buffer_n_Y_N", "Y_N"], width_of)
    p_right = island(canvas, "pmos", 14, ["L_N", "latch_p_L_N", "VDD", "buffer_p_Y_N", "Y_N"], width_of)

    # gates shared by the n and p device of a column
    for index, n_name, p_name, net in (
        (1, "buffer_n_Y", "buffer_p_Y", "L_N"),
        (3, "latch_n_L", "latch_p_L", "L_N"),
        (15, "latch_n_L_N", "latch_p_L_N", "L"),
        (17, "buffer_n_Y_N", "buffer_p_Y_N", "L"),
    ):
        bottom, _ = device_extent(canvas, "nmos", width_of[n_name])
        _, top = device_extent(canvas, "pmos", width_of[p_name])
        canvas.gate(column(index), bottom, top, net)

    # pass gates: B is joined under the island, B_N over it
    bridge_low = (0.44, 0.57)
    bridge_high = (1.80, 1.93)
    for index, name, net in ((5, "pass_L_1", "B"), (7, "pass_L_N_0", "B_N"), (9, "pass_L_N_1", "B"), (11, "pass_L_0", "B_N")):
        bottom, top = device_extent(canvas, "nmos", width_of[name])
        if net == "B":
            canvas.gate(column(index), bridge_low[0], top, net)
        else:
            canvas.gate(column(index), bottom, bridge_high[1], net)
    half = RULES["Gat.a"] / 2
    # B contact left of the island, where it keeps Gat.d and Cnt.e to the ties of a row below
    canvas.rect("GatPoly", column(4) - half, bridge_low[0], column(9) + half, bridge_low[1], "B")
    canvas.rect("GatPoly", column(7) - half, bridge_high[0], column(11) + half, bridge_high[1], "B_N")
    canvas.poly_contact(column(4) - 0.12, 0.47, "B")
    canvas.pin("B", column(4) - 0.26, 0.34, column(4) + 0.16, 0.71)
    canvas.poly_contact(column(10), 1.95, "B_N")

    # L_N: poly from the left gates, up into the free band over the pass network
    riser = snap(column(6) - 0.04)
    canvas.rect("GatPoly", column(1) - half, bridge_high[0], riser + half, bridge_high[1], "L_N")
    canvas.rect("GatPoly", riser - half, bridge_high[0], riser + half, 2.40, "L_N")
    canvas.poly_contact(riser, 2.48, "L_N")
    canvas.rect("Metal1", riser - 0.08, 2.40, column(14) + 0.08, 2.56, "L_N")
    strip(canvas, 8, n_left[8][1][0], 2.56, "L_N")
    strip(canvas, 14, n_right[14][1][0], 2.56, "L_N")

    # L: poly from the right gates to a contact beside column 12
    contact_l = snap(column(13) - 0.10)
    canvas.rect("GatPoly", contact_l - half, bridge_high[0], column(17) + half, bridge_high[1], "L")
    canvas.poly_contact(contact_l, 1.865, "L")
    canvas.rect("Metal1", column(12) - 0.08, n_left[12][1][0], column(12) + 0.08, 1.995, "L")
    canvas.rect("Metal1", column(12) - 0.08, 1.60, contact_l + 0.08, 1.995, "L")
    strip(canvas, 4, n_left[4][1][0], p_left[4][1][1], "L")

    # Metal1 cannot cross L_N here, so L reaches column 12 on Metal2
    canvas.via1(column(4), 1.60, "L")
    canvas.via1(column(12), 1.60, "L")
    canvas.rect("Metal2", column(4) - 0.145, 1.50, column(12) + 0.145, 1.70, "L")

    # pins and supplies
    canvas.pin("A_N", column(6) - 0.08, 1.00, column(6) + 0.28, 1.36)
    canvas.pin("A", column(10) - 0.16, 1.00, column(10) + 0.16, 1.36)
    canvas.pin("B_N", column(10) - 0.16, 1.82, column(10) + 0.16, 2.12)
    canvas.pin("Y", column(0) - 0.08, n_left[0][1][0], column(0) + 0.08, p_left[0][1][1])
    canvas.pin("Y_N", column(18) - 0.08, n_right[18][1][0], column(18) + 0.26, p_right[18][1][1])
    for index, n_spans, p_spans in ((2, n_left, p_left), (16, n_right, p_right)):
        strip(canvas, index, 0, n_spans[index][1][1], "VSS")
        strip(canvas, index, p_spans[index][1][0], canvas.height, "VDD")


FLOORPLANS = {"inv": (inv, 3), "tap": (tap, 1), "srpl_xor2": (srpl_xor2, 12)}


def plan_cell(cell, template, sizes):
    name = sizes["topology"]
    if name not in FLOORPLANS:
        raise PlanError(f"{cell}: no floorplan for topology {name}")
    draw, sites = FLOORPLANS[name]
    topology = TOPOLOGIES[name]()
    canvas = Canvas(cell, template, sites)
    canvas.frame()
    draw(canvas, topology, widths(topology, sizes))
    return canvas.plan
