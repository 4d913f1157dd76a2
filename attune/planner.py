import dataclasses
import heapq
import math
import os
import time
from dataclasses import dataclass, field

from attune.plan import Canvas, PlacedDevice, PlanError
from attune.rules import RULES, snap

LAYERS = ("GatPoly", "Metal1", "Metal2")
POLY, METAL1, METAL2 = range(3)
HALF_WIDTH = {POLY: RULES["Gat.a"] / 2, METAL1: RULES["M1.a"] / 2, METAL2: RULES["M2.a"] / 2}

# spacing between shapes of different nets on one layer
SPACING = {"GatPoly": RULES["Gat.b"], "Metal1": RULES["M1.b"], "Metal2": RULES["M2.b"]}
# cuts keep their spacing whatever their nets
CUT_SPACING = {"Cont": RULES["Cnt.b"], "Via1": RULES["V1.b"]}
WIDE_SPACING = max(RULES["M1.e"], *SPACING.values())
# shapes keep half their spacing from the cell edge, so that abutted cells keep all of it
EDGE_KEEP = {layer: math.ceil(round(space / 2 / 0.005, 6)) * 0.005 for layer, space in {**SPACING, **CUT_SPACING}.items()}
MIN_WIDTH = {"GatPoly": RULES["Gat.a"], "Metal1": RULES["M1.a"], "Metal2": RULES["M2.a"]}
MIN_AREA = {"Metal1": RULES["M1.d"], "Metal2": RULES["M2.d"]}

# routing cost per um of each layer, and per cut
LENGTH_COST = {POLY: 3.0, METAL1: 1.0, METAL2: 1.3}
CUT_COST = 0.5
# a turn costs as much as this length of Metal1, so that wires run straight
BEND_COST = 0.4
# a net kept off the Metal1 or poly of its hint pays this much more per um there
HINT_FACTOR = 4.0
# complementary nodes closer than this pay per new shape
APART_UM = 0.6
APART_COST = 0.6

BUCKET_UM = 0.5
# how far the shapes of one grid step reach from its first node
EDGE_REACH = 0.3
Y_STEP = 0.05
# weight of the distance estimate in the search; above 1 the search looks at fewer nodes
# and may miss the least-cost path by a little
GREED = 1.0
MAX_ATTEMPTS = 4
MAX_REPAIRS = 20
# crossing another net's route costs this much, more for a net ripped up before
RIP_COST = 3.0
# rip-ups allowed per net of the cell in one order
RIP_BUDGET = 3


def ceil_grid(value):
    return round(math.ceil(round(value / 0.005, 6)) * 0.005, 3)


@dataclass
class Arrangement:
    """Order of the diffusion chains, shared columns and routing hints of one cell.

    A chain alternates contact nets and device names. shared pairs an n item with a p item on
    one column: two devices with one gate, or two contacts of one net. hints maps a net to
    "metal2" (horizontal runs off Metal1 and poly) or "metal1"; complements are kept apart."""
    n: list
    p: list
    shared: list = field(default_factory=list)
    hints: dict = field(default_factory=dict)
    complements: list = field(default_factory=list)
    first: list = field(default_factory=list)


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""
    drawn: bool = True
    fixed: bool = False


def distance(a, b):
    dx = max(0.0, a.x0 - b.x1, b.x0 - a.x1)
    dy = max(0.0, a.y0 - b.y1, b.y0 - a.y1)
    return math.hypot(dx, dy)


def spacing(layer, a, b):
    """Spacing of two shapes, wider beside a Metal1 line over M1.e_w, such as a rail; parallel
    runs under the rule's 1 um are held to it as well."""
    if layer == "Metal1" and max(min(a.x1 - a.x0, a.y1 - a.y0), min(b.x1 - b.x0, b.y1 - b.y0)) > RULES["M1.e_w"] + 1e-9:
        return RULES["M1.e"]
    return SPACING[layer]


def solid(a, b, least):
    """Two overlapping shapes whose overlap is at least the minimum width both ways."""
    return min(a.x1, b.x1) - max(a.x0, b.x0) >= least - 1e-9 and min(a.y1, b.y1) - max(a.y0, b.y0) >= least - 1e-9


def box(layer, x, y, half, net, drawn=True):
    return Shape(layer, snap(x - half), snap(y - half), snap(x + half), snap(y + half), net, drawn)


class Geometry:
    """Columns, bands and limits of the row template, from the rules."""

    def __init__(self, template):
        row = template["row"]
        wells = template["wells"]
        tap = template["tap"]
        self.height = row["height"]
        self.site = row["site_width"]
        self.rail_half = template["rails"]["width"] / 2
        contact_half = RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
        self.contact_half = contact_half
        gate_half = RULES["Gat.a"] / 2
        self.pitch = snap(max(contact_half + RULES["Gat.d"] + gate_half, RULES["Cnt.a"] / 2 + RULES["Cnt.f"] + gate_half))
        self.margin = snap(RULES["Act.b"] / 2 + contact_half)
        self.tie_half = tap["tie_half"]

        self.n_top = snap(wells["nwell_bottom"] - RULES["NW.d"])
        self.n_floor = snap(max(tap["implant_half"] + RULES["pSD.d"], tap["tie_half"] + RULES["Act.b"],
                                tap["tie_half"] + RULES["Gat.d"] + RULES["Gat.c"]))
        self.p_bottom = snap(max(wells["nwell_bottom"] + RULES["NW.c"], wells["psd_bottom"] + RULES["pSD.i"]))
        self.p_top = snap(wells["psd_top"] - RULES["pSD.i"])
        self.n_max = snap(self.n_top - self.n_floor)
        self.p_max = snap(self.p_top - self.p_bottom)
        self.tracks = template["tracks"]

    def column(self, index):
        return snap(self.margin + self.pitch * index)

    def band_max(self, kind):
        return self.n_max if kind == "nmos" else self.p_max

    def activ(self, kind, width):
        if kind == "nmos":
            return snap(self.n_top - width), self.n_top
        return self.p_bottom, snap(self.p_bottom + width)


@dataclass
class Finger:
    device: str
    kind: str
    gate: str
    column: int
    width: float
    y0: float = 0.0
    y1: float = 0.0


def finger_widths(name, kind, width, fingers, limit):
    if not isinstance(width, (int, float)) or isinstance(width, bool):
        raise PlanError(f"{name}: width {width!r} is not a number")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise PlanError(f"{name}: the finger count {fingers!r} is not a whole number of at least 1")
    each = width / fingers
    if each > limit + 1e-9:
        least = math.ceil(round(width / limit, 6))
        raise PlanError(f"{name}: {kind} width {width} um in {fingers} finger(s) does not fit the"
                        f" {limit} um band; it needs at least {least} fingers")
    if abs(snap(each) - each) > 1e-9:
        raise PlanError(f"{name}: width {width} um in {fingers} fingers is off the 5 nm grid")
    return snap(each)


def expand(chain, band, devices, sizes, limit):
    """Contact nets and fingers of one chain; an even finger count inside a chain breaks it."""
    islands = [[]]
    previous = chain[0]
    if previous not in {net for device in devices.values() for net in (device.drain, device.source)}:
        raise PlanError(f"{band} chain {chain}: {previous} is not a net of any device")
    for position in range(1, len(chain), 2):
        name = chain[position]
        if name not in devices:
            raise PlanError(f"{band} chain: unknown device {name}")
        device = devices[name]
        if position + 1 >= len(chain):
            raise PlanError(f"{band} chain: {name} has no contact after it")
        after = chain[position + 1]
        if {device.drain, device.source} != {previous, after}:
            raise PlanError(f"{band} chain: {name} joins {device.drain} and {device.source}, not {previous} and {after}")
        width, fingers = sizes[name]
        each = finger_widths(name, device.kind, width, fingers, limit)
        island = islands[-1]
        start = previous
        if fingers % 2 == 0:
            # an even count ends on the net it starts with, so the chain turns round or breaks
            if island:
                islands.append([])
                island = islands[-1]
            start = after
        if not island:
            island.append(start)
        other = after if start == previous else previous
        nets = (start, other)
        for index in range(fingers):
            island.append(Finger(name, device.kind, device.gate, 0, each))
            island.append(nets[(index + 1) % 2])
        if island[-1] != after:
            raise PlanError(f"{band} chain: {name} ends on {island[-1]}, not {after}")
        previous = after
    return islands


class Store:
    def __init__(self):
        self.buckets = {}
        self.shapes = []

    def keys(self, shape, reach=0.0):
        for bx in range(math.floor((shape.x0 - reach) / BUCKET_UM), math.floor((shape.x1 + reach) / BUCKET_UM) + 1):
            for by in range(math.floor((shape.y0 - reach) / BUCKET_UM), math.floor((shape.y1 + reach) / BUCKET_UM) + 1):
                yield (shape.layer, bx, by)

    def add(self, shape):
        self.shapes.append(shape)
        for key in self.keys(shape):
            self.buckets.setdefault(key, []).append(shape)

    def remove(self, shape):
        self.shapes.remove(shape)
        for key in self.keys(shape):
            self.buckets[key].remove(shape)

    def near(self, shape, layer, reach):
        # a shape in several buckets is returned more than once, which no caller minds
        found = []
        buckets = self.buckets
        for bx in range(math.floor((shape.x0 - reach) / BUCKET_UM), math.floor((shape.x1 + reach) / BUCKET_UM) + 1):
            for by in range(math.floor((shape.y0 - reach) / BUCKET_UM), math.floor((shape.y1 + reach) / BUCKET_UM) + 1):
                found.extend(buckets.get((layer, bx, by), ()))
        return found


class Planner:
    def __init__(self, cell, template, topology, sizes, arrangement):
        self.cell = cell
        self.template = template
        self.geometry = Geometry(template)
        self.topology = topology
        self.arrangement = arrangement
        self.devices = {device.name: device for device in topology.devices}
        self.sizes = sizes
        self.paired = {net for pair in arrangement.complements for net in pair}
        missing = sorted(set(self.devices) - {item for chain in arrangement.n + arrangement.p for item in chain[1::2]})
        if missing:
            raise PlanError(f"{cell}: the arrangement places no {', '.join(missing)}")

    # placement

    def place(self):
        geometry = self.geometry
        bands = {}
        for band, kind in (("n", "nmos"), ("p", "pmos")):
            islands = []
            for chain in getattr(self.arrangement, band):
                islands.extend(expand(chain, band, self.devices, self.sizes, geometry.band_max(kind)))
            bands[band] = islands

        # each island starts two columns after the one before; shared items pull islands right
        starts = {band: [0] * len(islands) for band, islands in bands.items()}

        def pack(band):
            column = 0
            for index, island in enumerate(bands[band]):
                starts[band][index] = max(starts[band][index], column)
                column = starts[band][index] + len(island) + 1

        def locate(band, item):
            for index, island in enumerate(bands[band]):
                for offset, entry in enumerate(island):
                    if (isinstance(entry, Finger) and entry.device == item) or entry == item:
                        return index, offset
            raise PlanError(f"{self.cell}: shared item {item} is not in the {band} band")

        def align(pairs):
            for band in starts:
                starts[band] = [0] * len(bands[band])
            for _ in range(4 * (len(bands["n"]) + len(bands["p"])) + 4):
                pack("n")
                pack("p")
                moved = False
                for n_item, p_item in pairs:
                    n_index, n_offset = locate("n", n_item)
                    p_index, p_offset = locate("p", p_item)
                    n_column = starts["n"][n_index] + n_offset
                    p_column = starts["p"][p_index] + p_offset
                    if n_column < p_column:
                        starts["n"][n_index] += p_column - n_column
                        moved = True
                    elif p_column < n_column:
                        starts["p"][p_index] += n_column - p_column
                        moved = True
                if not moved:
                    return True
            return False

        # a pair that fingers push out of line with the pairs before it is dropped, and
        # its two gates are joined by the router instead
        kept = []
        self.unshared = []
        for pair in self.arrangement.shared:
            if align(kept + [pair]):
                kept.append(pair)
            else:
                self.unshared.append(pair)
        align(kept)

        self.fingers = []
        self.contacts = []
        last = 0
        for band, islands in bands.items():
            kind = "nmos" if band == "n" else "pmos"
            for index, island in enumerate(islands):
                for offset, entry in enumerate(island):
                    column = starts[band][index] + offset
                    last = max(last, column)
                    if isinstance(entry, Finger):
                        entry.column = column
                        entry.y0, entry.y1 = geometry.activ(kind, entry.width)
                        self.fingers.append(entry)
                    else:
                        neighbours = [island[position].width for position in (offset - 1, offset + 1) if 0 <= position < len(island)]
                        self.contacts.append((kind, column, entry, max(neighbours + [2 * geometry.contact_half])))
        sites = math.ceil(round((geometry.column(last) + geometry.margin) / geometry.site, 6))
        self.canvas = Canvas(self.cell, self.template, sites)
        self.width = self.canvas.width

        # a shared column must join one gate net
        for n_item, p_item in self.arrangement.shared:
            if n_item in self.devices and p_item in self.devices:
                n_gate, p_gate = self.devices[n_item].gate, self.devices[p_item].gate
                if n_gate != p_gate:
                    raise PlanError(f"{self.cell}: {n_item} and {p_item} share a column but their gates are {n_gate} and {p_gate}")

    # fixed shapes

    def build_fixed(self):
        geometry = self.geometry
        store = self.store = Store()
        self.edges = {}
        half_gate = RULES["Gat.a"] / 2
        extension = RULES["Gat.c"]
        width = self.width
        height = geometry.height

        # the ties of attune_tap and the rails
        store.add(Shape("Activ", -1.0, -1.0, width + 1.0, geometry.tie_half, "", False))
        store.add(Shape("Activ", -1.0, height - geometry.tie_half, width + 1.0, height + 1.0, "", False))
        rail = geometry.rail_half
        store.add(Shape("Metal1", 0, -rail, width, rail, "VSS"))
        store.add(Shape("Metal1", 0, height - rail, width, height + rail, "VDD"))

        # devices and contacts
        self.terminals = {}
        for finger in self.fingers:
            x = geometry.column(finger.column)
            store.add(Shape("Activ", geometry.column(finger.column - 1), finger.y0, geometry.column(finger.column + 1), finger.y1))
        # one poly per gate net and column; an n and a p gate of two nets share a column
        # with Gat.b between their ends in the channel
        columns = {}
        for finger in self.fingers:
            columns.setdefault((finger.column, finger.gate), []).append(finger)
        for (column, net), group in sorted(columns.items()):
            x = geometry.column(column)
            bottom = min(finger.y0 for finger in group) - extension
            top = max(finger.y1 for finger in group) + extension
            gate = Shape("GatPoly", snap(x - half_gate), snap(bottom), snap(x + half_gate), snap(top), net)
            store.add(gate)
            self.terminal(net, ("gate", column, gate))

        cont = RULES["Cnt.a"]
        pitch = cont + RULES["Cnt.b"]
        enclosure = RULES["Cnt.c"]
        for kind, column, net, height_needed in self.contacts:
            x = geometry.column(column)
            y0, y1 = geometry.activ(kind, height_needed)
            store.add(Shape("Activ", snap(x - geometry.contact_half), y0, snap(x + geometry.contact_half), y1))
            count = max(1, int((height_needed - 2 * enclosure + RULES["Cnt.b"]) / pitch + 1e-9))
            first = (y0 + y1) / 2 - (count - 1) * pitch / 2
            centres = [snap(first + index * pitch) for index in range(count)]
            for centre in centres:
                store.add(box("Cont", x, centre, cont / 2, net))
            low = snap(centres[0] - cont / 2 - RULES["M1.c1"])
            high = snap(centres[-1] + cont / 2 + RULES["M1.c1"])
            half = RULES["M1.a"] / 2
            if net in ("VSS", "VDD"):
                # supply contacts drop straight to their rail
                low, high = (0.0, high) if net == "VSS" else (low, height)
                store.add(Shape("Metal1", snap(x - half), low, snap(x + half), high, net))
                continue
            strip = Shape("Metal1", snap(x - half), low, snap(x + half), high, net)
            store.add(strip)
            self.terminal(net, ("strip", column, strip))

    def freeze(self):
        """Mark the shapes drawn so far as fixed; the legality of grid steps against them is kept for good."""
        self.fixed_store = Store()
        for shape in self.store.shapes:
            self.fixed_store.add(dataclasses.replace(shape, fixed=True))
        self.fixed_edges = {}
        self.reset()

    def reset(self):
        self.store = Store()
        self.routed_store = Store()
        self.pairs = Store()
        for shape in self.fixed_store.shapes:
            self.store.add(shape)
            if shape.net in self.paired:
                self.pairs.add(shape)
        self.edges = {}

    def terminal(self, net, item):
        self.terminals.setdefault(net, []).append(item)

    # legality

    def legal(self, shapes, net, own=False):
        """Whether shapes keep their rules to other nets, and with own also to their own net."""
        geometry = self.geometry
        for shape in shapes:
            layer = shape.layer
            edge = SPACING.get(layer, CUT_SPACING.get(layer, 0.0))
            keep = ceil_grid(edge / 2)
            if shape.x0 < keep - 1e-9 or shape.x1 > self.width - keep + 1e-9:
                return False
            if layer in ("Metal2", "Via1") and (shape.y0 < keep - 1e-9 or shape.y1 > geometry.height - keep + 1e-9):
                return False
            if layer in SPACING:
                doubtful = False
                for other in self.store.near(shape, layer, WIDE_SPACING):
                    gap = distance(shape, other)
                    if gap >= spacing(layer, shape, other) - 1e-9:
                        continue
                    if other.net != net:
                        return False
                    if own:
                        doubtful = True
                if doubtful and not self.merged_ok(shape, net):
                    return False
            if layer in CUT_SPACING:
                space = CUT_SPACING[layer]
                for other in self.store.near(shape, layer, space):
                    if other.net == net and other.x0 == shape.x0 and other.y0 == shape.y0:
                        continue
                    if distance(shape, other) < space - 1e-9:
                        return False
            if layer == "GatPoly":
                for other in self.store.near(shape, "Activ", RULES["Gat.d"]):
                    if distance(shape, other) < RULES["Gat.d"] - 1e-9:
                        return False
            if layer == "Cont":
                for other in self.store.near(shape, "Activ", RULES["Cnt.e"]):
                    if distance(shape, other) < RULES["Cnt.e"] - 1e-9:
                        return False
        return True

    def conflicts(self, shapes, store, fixed_only=False):
        """The nets whose fixed shapes ("*" for shapes of no net or of every net) and whose
        routes shapes would clash with, and the paired nets within APART_UM of them."""
        clash = set()
        routed = set()
        close = set()
        wide = RULES["M1.e_w"]
        for shape in shapes:
            layer = shape.layer
            keep = EDGE_KEEP[layer]
            x0, y0, x1, y1 = shape.x0, shape.y0, shape.x1, shape.y1
            if x0 < keep - 1e-9 or x1 > self.width - keep + 1e-9:
                clash.add("*")
                continue
            # rows abut flipped, so Metal2 and its vias keep half their spacing from the rails too
            if layer in ("Metal2", "Via1") and (y0 < keep - 1e-9 or y1 > self.geometry.height - keep + 1e-9):
                clash.add("*")
                continue
            if layer in SPACING:
                base = SPACING[layer] - 1e-9
                wider = RULES["M1.e"] - 1e-9 if layer == "Metal1" else base
                self_wide = layer == "Metal1" and min(x1 - x0, y1 - y0) > wide
                for other in store.near(shape, layer, wider):
                    dx = max(0.0, x0 - other.x1, other.x0 - x1)
                    dy = max(0.0, y0 - other.y1, other.y0 - y1)
                    gap = dx * dx + dy * dy
                    if gap >= wider * wider:
                        continue
                    space = base
                    if layer == "Metal1" and (self_wide or min(other.x1 - other.x0, other.y1 - other.y0) > wide):
                        space = wider
                    if gap < space * space:
                        (clash if other.fixed else routed).add(other.net)
                if self.paired and not fixed_only:
                    for other in self.pairs.near(shape, layer, APART_UM):
                        if other.net not in close:
                            dx = max(0.0, x0 - other.x1, other.x0 - x1)
                            dy = max(0.0, y0 - other.y1, other.y0 - y1)
                            if dx * dx + dy * dy < APART_UM * APART_UM:
                                close.add(other.net)
            elif layer in CUT_SPACING:
                space = CUT_SPACING[layer]
                for other in store.near(shape, layer, space):
                    if distance(shape, other) < space - 1e-9:
                        same = other.x0 == x0 and other.y0 == y0 and other.x1 == x1
                        if same:
                            (clash if other.fixed else routed).add(other.net)
                        elif other.fixed:
                            clash.add("*")
                        else:
                            # a cut of a route too close to this one, whatever its net
                            routed.add(("cut", other.net))
            if layer == "GatPoly":
                for other in store.near(shape, "Activ", RULES["Gat.d"]):
                    if distance(shape, other) < RULES["Gat.d"] - 1e-9:
                        clash.add("*")
                        break
            elif layer == "Cont":
                for other in store.near(shape, "Activ", RULES["Cnt.e"]):
                    if distance(shape, other) < RULES["Cnt.e"] - 1e-9:
                        clash.add("*")
                        break
            if "*" in clash or len(clash) > 1:
                break
        return frozenset(clash), frozenset(routed), frozenset(close)

    def edge(self, node, after, kind):
        """Options of one grid step, each as (shapes, clashes with fixed shapes, clashes with routes,
        close nets); the routed part is cached until a shape lands near the step."""
        key = (node, after) if node < after else (after, node)
        if key not in self.fixed_edges:
            options = []
            for shapes in self.step(node, after, kind, "?"):
                clash, _, _ = self.conflicts(shapes, self.fixed_store, fixed_only=True)
                if "*" not in clash and len(clash) <= 1:
                    options.append((shapes, clash))
            self.fixed_edges[key] = options
        fixed = self.fixed_edges[key]
        if not fixed:
            return fixed
        bucket = (math.floor(self.xs[key[0][1]] / BUCKET_UM), math.floor(self.ys[key[0][2]] / BUCKET_UM))
        entries = self.edges.setdefault(bucket, {})
        if key not in entries:
            options = []
            for shapes, clash in fixed:
                _, routed, close = self.conflicts(shapes, self.routed_store)
                options.append((shapes, clash, routed, close))
                if not clash and not routed:
                    break
            entries[key] = options
        return entries[key]

    def put(self, shape):
        self.store.add(shape)
        self.routed_store.add(shape)
        if shape.net in self.paired:
            self.pairs.add(shape)
        self.invalidate(shape)
        self.routes.setdefault(shape.net, []).append(shape)

    def rip(self, net):
        for shape in self.routes.pop(net, []):
            self.store.remove(shape)
            self.routed_store.remove(shape)
            if shape.net in self.paired:
                self.pairs.remove(shape)
            self.invalidate(shape)
        self.pin_at.pop(net, None)
        if net in self.off_grid:
            self.off_grid.remove(net)
        self.rips[net] = self.rips.get(net, 0) + 1

    def invalidate(self, shape):
        # the paired nets near a step are a price only, so they are left to age
        reach = EDGE_REACH + WIDE_SPACING
        for bx in range(math.floor((shape.x0 - reach) / BUCKET_UM), math.floor((shape.x1 + reach) / BUCKET_UM) + 1):
            for by in range(math.floor((shape.y0 - reach) / BUCKET_UM), math.floor((shape.y1 + reach) / BUCKET_UM) + 1):
                self.edges.pop((bx, by), None)

    def merged_ok(self, shape, net):
        """Width and notch of the net's merged shapes around a new one that nearly meets its own net."""
        import klayout.db as db

        layer = shape.layer
        space = SPACING[layer]
        reach = 2 * space
        scale = 1000
        region = db.Region()
        for other in list(self.store.near(shape, layer, reach)) + [shape]:
            if other.net == net and other.drawn:
                region.insert(db.Box(round(other.x0 * scale), round(other.y0 * scale), round(other.x1 * scale), round(other.y1 * scale)))
        region.merge()
        window = db.Box(round((shape.x0 - space) * scale), round((shape.y0 - space) * scale),
                        round((shape.x1 + space) * scale), round((shape.y1 + space) * scale))
        for errors in (region.width_check(round(MIN_WIDTH[layer] * scale)), region.space_check(round(space * scale))):
            for pair in errors.each():
                if pair.bbox().overlaps(window) or pair.bbox().touches(window):
                    return False
        return True

    def apart(self, shapes, partner):
        if not partner:
            return 0.0
        for shape in shapes:
            if shape.layer not in SPACING:
                continue
            for other in self.store.near(shape, shape.layer, APART_UM):
                if other.net == partner and distance(shape, other) < APART_UM:
                    return APART_COST
        return 0.0

    # grid

    def build_grid(self):
        geometry = self.geometry
        xs = set()
        middles = set()
        column = 0
        while geometry.column(column) < self.width:
            x = geometry.column(column)
            xs.add(x)
            middles.add(snap(x + geometry.pitch / 2))
            column += 1
        xs |= middles
        pitch2 = self.geometry.tracks["Metal2"]["pitch"]
        offset2 = self.geometry.tracks["Metal2"]["offset"]
        x = offset2
        while x < self.width:
            xs.add(snap(x))
            x += pitch2
        # a midpoint next to a track would leave 5 nm jogs in the wires
        tracks = {x for x in xs if x not in middles}
        xs = tracks | {x for x in middles if all(abs(x - other) >= Y_STEP for other in tracks)}
        self.xs = sorted(value for value in xs if 0.0 < value < self.width)
        ys = set()
        steps = round(geometry.height / Y_STEP)
        for step in range(steps + 1):
            ys.add(snap(step * Y_STEP))
        pitch1 = self.geometry.tracks["Metal1"]["pitch"]
        y = self.geometry.tracks["Metal1"]["offset"]
        while y <= geometry.height + 1e-9:
            ys.add(snap(y))
            y += pitch1
        self.ys = sorted(ys)
        self.x_index = {x: index for index, x in enumerate(self.xs)}
        self.y_index = {y: index for index, y in enumerate(self.ys)}

    def crossings(self):
        pitch1 = self.geometry.tracks["Metal1"]
        pitch2 = self.geometry.tracks["Metal2"]
        found = []
        for ix, x in enumerate(self.xs):
            if abs((x - pitch2["offset"]) / pitch2["pitch"] - round((x - pitch2["offset"]) / pitch2["pitch"])) > 1e-6:
                continue
            for iy, y in enumerate(self.ys):
                if 0 < y < self.geometry.height - 1e-9 and abs((y - pitch1["offset"]) / pitch1["pitch"] - round((y - pitch1["offset"]) / pitch1["pitch"])) < 1e-6:
                    found.append((METAL1, ix, iy))
        return found

    def nodes_of(self, net, item):
        kind, column, shape = item
        geometry = self.geometry
        x = geometry.column(column)
        ix = self.x_index[x]
        if kind == "strip":
            return {(METAL1, ix, iy) for iy, y in enumerate(self.ys) if shape.y0 <= y <= shape.y1}
        nodes = set()
        half = HALF_WIDTH[POLY]
        for iy, y in enumerate(self.ys):
            if not shape.y0 - half - 1e-9 <= y <= shape.y1 + half + 1e-9:
                continue
            probe = box("GatPoly", x, y, half, net)
            if all(distance(probe, other) >= RULES["Gat.d"] - 1e-9 for other in self.store.near(probe, "Activ", RULES["Gat.d"])):
                nodes.add((POLY, ix, iy))
        if not nodes:
            raise PlanError(f"{self.cell}: the gate of {net} at column {column} leaves no room for a poly run")
        return nodes

    def rail_nodes(self, net):
        y = 0.0 if net == "VSS" else self.geometry.height
        iy = self.y_index[snap(y)]
        return {(METAL1, ix, iy) for ix in range(len(self.xs))}

    # shapes of one step

    def wire(self, layer, a, b, net):
        half = HALF_WIDTH[layer]
        xa, ya = self.xs[a[1]], self.ys[a[2]]
        xb, yb = self.xs[b[1]], self.ys[b[2]]
        return [Shape(LAYERS[layer], snap(min(xa, xb) - half), snap(min(ya, yb) - half),
                      snap(max(xa, xb) + half), snap(max(ya, yb) + half), net)]

    def cut(self, lower, node, net):
        """The shapes of a contact or via, once with each orientation of its metal endcaps."""
        x, y = self.xs[node[1]], self.ys[node[2]]
        if lower == POLY:
            cont = RULES["Cnt.a"] / 2
            common = [box("Cont", x, y, cont, net), box("GatPoly", x, y, cont + RULES["Cnt.d"], net)]
            side, cap = cont, cont + RULES["M1.c1"]
            return [common + [Shape("Metal1", snap(x - cap), snap(y - side), snap(x + cap), snap(y + side), net)],
                    common + [Shape("Metal1", snap(x - side), snap(y - cap), snap(x + side), snap(y + cap), net)]]
        via = RULES["V1.a"] / 2
        side1, cap1 = via + RULES["V1.c"], via + RULES["V1.c1"]
        side2, cap2 = max(via + RULES["M2.c"], RULES["M2.a"] / 2), via + RULES["M2.c1"]
        cut = box("Via1", x, y, via, net)
        options = []
        for across in (False, True):
            for across2 in (False, True):
                m1 = (cap1, side1) if across else (side1, cap1)
                m2 = (cap2, side2) if across2 else (side2, cap2)
                options.append([cut, Shape("Metal1", snap(x - m1[0]), snap(y - m1[1]), snap(x + m1[0]), snap(y + m1[1]), net),
                                Shape("Metal2", snap(x - m2[0]), snap(y - m2[1]), snap(x + m2[0]), snap(y + m2[1]), net)])
        return options

    def pin_pad(self, node, net):
        x, y = self.xs[node[1]], self.ys[node[2]]
        via = RULES["V1.a"] / 2
        return [box("Metal1", x, y, via + RULES["V1.c1"], net),
                box("Metal2", x, y, via + RULES["M2.c1"], net, drawn=False)]

    # search

    def neighbours(self, node):
        layer, ix, iy = node
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            jx, jy = ix + dx, iy + dy
            if 0 <= jx < len(self.xs) and 0 <= jy < len(self.ys):
                yield (layer, jx, jy), "wire", dx != 0
        if layer > POLY:
            yield (layer - 1, ix, iy), "cut", False
        if layer < METAL2:
            yield (layer + 1, ix, iy), "cut", False

    def step(self, node, after, kind, net):
        if kind == "wire":
            return [self.wire(node[0], node, after, net)]
        return self.cut(min(node[0], after[0]), after if after[0] < node[0] else node, net)

    def choose(self, options, net):
        for shapes in options:
            if self.legal(shapes, net):
                return shapes
        return None

    def search(self, net, sources, targets, bounds, pin):
        """A least-cost path from sources to targets whose cuts keep their spacing to each other."""
        banned = set()
        for _ in range(MAX_REPAIRS):
            path, _ = self.search_once(net, sources, targets, bounds, pin, banned)
            if path is None:
                return None
            clash = self.path_clash(path, net, self.pin_pad(path[-1], net) if pin else [])
            if clash is None:
                return path
            self.repairs += 1
            banned.add(clash)
        return None

    def path_clash(self, path, net, pad):
        """The first step of path that breaks a rule once the whole path is drawn, or None."""
        steps = []
        for node, after in zip(path, path[1:]):
            kind = "cut" if node[0] != after[0] else "wire"
            shapes = self.choose(self.step(node, after, kind, net), net)
            if shapes is None:
                return (node, after)
            steps.append(((node, after), shapes))
        added = []
        try:
            for _, shapes in steps:
                for shape in shapes:
                    self.store.add(shape)
                    added.append(shape)
            if pad:
                steps.append((path[-1], pad))
                for shape in pad:
                    self.store.add(shape)
                    added.append(shape)
            for edge, shapes in steps:
                for shape in shapes:
                    self.store.remove(shape)
                ok = self.legal(shapes, net, own=True)
                for shape in shapes:
                    self.store.add(shape)
                if not ok:
                    return edge
            return None
        finally:
            for shape in added:
                self.store.remove(shape)

    def pad_blockers(self, node, net):
        """The routed nets that a pin pad at node would clash with, or None where a fixed shape is in the way."""
        pad = self.pin_pad(node, net)
        clash, _, _ = self.conflicts(pad, self.fixed_store, fixed_only=True)
        _, routed, _ = self.conflicts(pad, self.routed_store)
        if clash - {net}:
            return None
        blockers = set()
        for entry in routed:
            other = entry[1] if isinstance(entry, tuple) else entry
            if other == net and isinstance(entry, tuple):
                return None
            if other != net:
                blockers.add(other)
        return blockers

    def search_once(self, net, sources, targets, bounds, pin, banned, rip=False):
        """One search; with rip it may cross other nets' routes at a price, and returns them too."""
        hint = self.arrangement.hints.get(net)
        partner = self.partners.get(net)
        x_low, x_high = bounds
        target_xs = [self.xs[node[1]] for node in targets]
        target_ys = [self.ys[node[2]] for node in targets]
        box_x = (min(target_xs), max(target_xs))
        box_y = (min(target_ys), max(target_ys))

        def estimate(node):
            x, y = self.xs[node[1]], self.ys[node[2]]
            return GREED * (max(0.0, box_x[0] - x, x - box_x[1]) + max(0.0, box_y[0] - y, y - box_y[1]))

        # a state is a node and the direction of the wire that reached it (0 after a cut)
        crossing = {}
        cost = {}
        back = {}
        heap = []
        for node in sources:
            state = node + (0,)
            cost[state] = 0.0
            heapq.heappush(heap, (estimate(node), 0.0, state))
        while heap:
            _, spent, state = heapq.heappop(heap)
            if spent > cost.get(state, math.inf) + 1e-12:
                continue
            node = state[:3]
            if node in targets and node not in banned:
                pad_blockers = self.pad_blockers(node, net) if pin else set()
                if pad_blockers is not None and (rip or not pad_blockers):
                    path = [state]
                    while path[-1] in back:
                        path.append(back[path[-1]])
                    crossed = set(pad_blockers)
                    for entry in path:
                        crossed |= crossing.get(entry, set())
                    return [entry[:3] for entry in path[::-1]], crossed
            for after, kind, horizontal in self.neighbours(node):
                if (node, after) in banned or (after, node) in banned:
                    continue
                x = self.xs[after[1]]
                if not x_low <= x <= x_high:
                    continue
                blockers = None
                for shapes, clash, routed, close in self.edge(node, after, kind):
                    if clash and net not in clash:
                        continue
                    others = {entry for entry in routed if not isinstance(entry, tuple) and entry != net}
                    cuts = {entry[1] for entry in routed if isinstance(entry, tuple)}
                    if net in cuts:
                        continue
                    others |= cuts
                    if not others:
                        blockers = set()
                        break
                    if rip and (blockers is None or len(others) < len(blockers)):
                        blockers = others
                if blockers is None:
                    continue
                if kind == "wire":
                    layer = node[0]
                    length = abs(self.xs[after[1]] - self.xs[node[1]]) + abs(self.ys[after[2]] - self.ys[node[2]])
                    price = LENGTH_COST[layer] * length
                    if horizontal and ((hint == "metal2" and layer != METAL2) or (hint == "metal1" and layer == METAL2)):
                        price *= HINT_FACTOR
                    direction = 1 if horizontal else 2
                    if state[3] and state[3] != direction:
                        price += BEND_COST
                else:
                    price = CUT_COST
                    direction = 0
                if partner in close:
                    price += APART_COST
                for other in blockers:
                    price += RIP_COST * (1 + self.rips.get(other, 0))
                total = spent + price
                following = after + (direction,)
                if total < cost.get(following, math.inf) - 1e-12:
                    cost[following] = total
                    back[following] = state
                    if blockers:
                        crossing[following] = blockers
                    else:
                        crossing.pop(following, None)
                    heapq.heappush(heap, (total + estimate(after), total, following))
        return None, set()

    def commit(self, path, net):
        for node, after in zip(path, path[1:]):
            kind = "cut" if node[0] != after[0] else "wire"
            shapes = self.choose(self.step(node, after, kind, net), net)
            if shapes is None:
                raise PlanError(f"{self.cell}: a committed step of {net} is no longer legal")
            for shape in shapes:
                self.put(shape)

    def route_net(self, net):
        items = self.terminals.get(net, [])
        groups = [self.nodes_of(net, item) for item in items]
        if net in ("VSS", "VDD"):
            if not groups:
                return
            groups.append(self.rail_nodes(net))
        pin = net in self.pins
        if len(groups) + pin < 2:
            return
        xs = [self.xs[node[1]] for group in groups for node in group]
        bounds = (min(xs) - 2.0, max(xs) + 2.0)
        tree = set(groups[0])
        left = groups[1:]
        while left:
            targets = set().union(*left)
            path = self.search(net, tree, targets, bounds, False)
            if path is None:
                path = self.clear_way(net, tree, targets, bounds, False)
            if path is None:
                raise NetError(net, [items[groups.index(group)][:2] if group in groups[:len(items)] else ("rail",) for group in left])
            self.commit(path, net)
            tree.update(path)
            reached = [group for group in left if path[-1] in group]
            for group in reached:
                tree.update(group)
            left = [group for group in left if group not in reached]
        if pin:
            whole = (-1.0, self.width + 1.0)
            crossings = set(self.crossings())
            path = self.search(net, tree, crossings, whole, True)
            if path is None:
                # no crossing of the tracks is free, so the pin lies off the grid and the
                # block's router reaches it by an off-grid access point
                anywhere = {(METAL1, ix, iy) for ix in range(len(self.xs)) for iy in range(len(self.ys))}
                path = self.search(net, tree, anywhere, whole, True)
                if path is None:
                    path = self.clear_way(net, tree, crossings, whole, True)
                    if path is None:
                        raise NetError(net, [("pin",)])
                else:
                    self.off_grid.append(net)
            self.commit(path, net)
            for shape in self.pin_pad(path[-1], net):
                self.put(shape)
            self.pin_at[net] = path[-1]

    def clear_way(self, net, tree, targets, bounds, pin):
        """Rip up the routes that block the least-cost crossing path, then search again."""
        if self.budget <= 0:
            return None
        path, blockers = self.search_once(net, tree, targets, bounds, pin, set(), rip=True)
        if path is None or not blockers:
            return None
        for other in sorted(blockers):
            if os.environ.get("ATTUNE_PLAN_DEBUG"):
                print(f"{self.cell}: {net} rips up {other}")
            self.rip(other)
            self.queue.append(other)
            self.budget -= 1
        return self.search(net, tree, targets, bounds, pin)

    def route(self):
        self.pins = set(self.topology.inputs) | set(self.topology.outputs)
        self.partners = {}
        for a, b in self.arrangement.complements:
            self.partners[a] = b
            self.partners[b] = a
        nets = sorted(set(self.terminals) | self.pins)
        first = [net for net in self.arrangement.first if net in nets]
        # nets that need a pin go before the rest, so that their crossings are still free
        rest = sorted((net for net in nets if net not in first),
                      key=lambda net: (net not in self.pins, -len(self.terminals.get(net, [])), net))
        order = first + rest
        failed = []
        for attempt in range(MAX_ATTEMPTS):
            self.reset()
            self.pin_at = {}
            self.off_grid = []
            self.routes = {}
            self.rips = {}
            self.budget = RIP_BUDGET * len(order)
            self.queue = list(order)
            self.repairs = 0
            try:
                while self.queue:
                    net = self.queue.pop(0)
                    begun = time.monotonic()
                    self.route_net(net)
                    if os.environ.get("ATTUNE_PLAN_DEBUG"):
                        print(f"{self.cell}: {net} routed in {time.monotonic() - begun:.2f} s, {self.repairs} repairs so far")
                # a metal piece that cannot reach its minimum area counts against its net's order
                self.grow()
                return
            except NetError as error:
                net = error.args[0]
                failed.append(net)
                if os.environ.get("ATTUNE_PLAN_DEBUG"):
                    print(f"{self.cell}: attempt {attempt + 1} failed on {net}", *error.args[1:])
                order = [net] + [other for other in order if other != net]
        raise PlanError(f"{self.cell}: no route for {failed[-1]} after {MAX_ATTEMPTS} orders of the nets")

    # drawing

    def grow(self):
        """Metal pieces under the minimum area are lengthened along one of their shapes."""
        import klayout.db as db

        scale = 1000
        for layer, least in MIN_AREA.items():
            nets = sorted({shape.net for shape in self.store.shapes if shape.layer == layer and shape.drawn})
            for net in nets:
                for _ in range(100):
                    group = [shape for shape in self.store.shapes if shape.layer == layer and shape.net == net and shape.drawn]
                    region = db.Region()
                    for shape in group:
                        region.insert(db.Box(round(shape.x0 * scale), round(shape.y0 * scale), round(shape.x1 * scale), round(shape.y1 * scale)))
                    small = [polygon for polygon in region.merged().each() if polygon.area() / scale ** 2 < least - 1e-9]
                    if not small:
                        break
                    polygon = small[0]
                    deficit = least - polygon.area() / scale ** 2
                    inside = [shape for shape in group if polygon.bbox().contains(db.Point(round((shape.x0 + shape.x1) / 2 * scale), round((shape.y0 + shape.y1) / 2 * scale)))]
                    if not self.lengthen(sorted(inside, key=lambda shape: (shape.x1 - shape.x0) * (shape.y1 - shape.y0), reverse=True), deficit, net):
                        x0, y0 = polygon.bbox().left / scale, polygon.bbox().bottom / scale
                        raise NetError(net, [("area", layer, round(x0, 3), round(y0, 3))])

    def lengthen(self, shapes, deficit, net):
        for shape in shapes:
            across_x = shape.x1 - shape.x0
            across_y = shape.y1 - shape.y0
            least = MIN_WIDTH[shape.layer]
            up = max(ceil_grid(deficit / across_x) + 0.005, least)
            side = max(ceil_grid(deficit / across_y) + 0.005, least)
            for candidate in (Shape(shape.layer, shape.x0, shape.y1, shape.x1, snap(shape.y1 + up), net),
                              Shape(shape.layer, shape.x0, snap(shape.y0 - up), shape.x1, shape.y0, net),
                              Shape(shape.layer, shape.x1, shape.y0, snap(shape.x1 + side), shape.y1, net),
                              Shape(shape.layer, snap(shape.x0 - side), shape.y0, shape.x0, shape.y1, net)):
                if self.legal([candidate], net, own=True):
                    self.put(candidate)
                    return True
        return False

    def audit(self):
        """Width and spacing of the merged metal and poly of the whole cell, as the kit measures them."""
        import klayout.db as db

        scale = 1000
        found = []
        for layer in SPACING:
            region = db.Region()
            for shape in self.store.shapes:
                if shape.layer == layer and shape.drawn:
                    region.insert(db.Box(round(shape.x0 * scale), round(shape.y0 * scale), round(shape.x1 * scale), round(shape.y1 * scale)))
            region.merge()
            for rule, errors in (("width", region.width_check(round(MIN_WIDTH[layer] * scale))),
                                 ("space", region.space_check(round(SPACING[layer] * scale)))):
                for pair in errors.each():
                    centre = pair.bbox().center()
                    found.append(f"{layer} {rule} at {centre.x / scale:.3f}, {centre.y / scale:.3f}")
        return found

    def draw(self):
        canvas = self.canvas
        canvas.frame()
        problems = self.audit()
        if problems:
            raise PlanError(f"{self.cell}: the plan breaks its own rule check: {'; '.join(problems[:4])}")
        shapes = [shape for shape in self.store.shapes if shape.drawn]
        for finger in self.fingers:
            x = self.geometry.column(finger.column)
            canvas.plan.devices.append(PlacedDevice(finger.device, finger.kind, x, finger.y0, finger.y1, RULES["Gat.a"]))
        for shape in shapes:
            if shape.layer == "Metal1" and shape.net in ("VSS", "VDD") and shape.x0 == 0 and shape.x1 == self.width and (shape.y0 < 0 or shape.y1 > self.geometry.height):
                continue
            canvas.rect(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, shape.net)
        half = RULES["V1.a"] / 2 + RULES["V1.c1"]
        for net, node in sorted(self.pin_at.items()):
            x, y = self.xs[node[1]], self.ys[node[2]]
            canvas.pin(net, x - half, y - half, x + half, y + half)
        canvas.plan.off_grid = sorted(self.off_grid)
        return canvas.plan


class NetError(Exception):
    pass


def plan(cell, template, topology, sizes, arrangement):
    """sizes maps each device to (width, fingers)."""
    planner = Planner(cell, template, topology, sizes, arrangement)
    planner.place()
    planner.build_fixed()
    planner.freeze()
    planner.build_grid()
    planner.route()
    return planner.draw()
