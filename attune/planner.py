import heapq
import itertools
import math
import random
from dataclasses import dataclass, field

from attune.plan import Canvas, PlacedDevice, PlanError
from attune.rules import RULES, snap


def nm(value):
    return int(round(value * 1000))


# rule values in nm
M1_WIDTH = nm(RULES["M1.a"])
M1_SPACE = nm(RULES["M1.b"])
M1_WIDE_SPACE = nm(RULES["M1.e"])
M1_WIDE = nm(RULES["M1.e_w"])
M1_END = nm(RULES["M1.c1"])
M2_WIDTH = nm(RULES["M2.a"])
M2_SPACE = nm(RULES["M2.b"])
VIA = nm(RULES["V1.a"])
VIA_SPACE = nm(RULES["V1.b"])
CONT = nm(RULES["Cnt.a"])
CONT_PITCH = nm(RULES["Cnt.a"] + RULES["Cnt.b"])
CONT_IN_ACTIV = nm(RULES["Cnt.c"])
CONT_IN_POLY = nm(RULES["Cnt.d"])
GATE = nm(RULES["Gat.a"])
GATE_END = nm(RULES["Gat.c"])
AREA = {"Metal1": round(RULES["M1.d"] * 1e6), "Metal2": round(RULES["M2.d"] * 1e6)}
SPACE = {"Metal1": M1_SPACE, "Metal2": M2_SPACE, "Via1": VIA_SPACE, "GatPoly": nm(RULES["Gat.b"])}
WIDTH = {"Metal1": M1_WIDTH, "Metal2": M2_WIDTH, "GatPoly": GATE}
# shapes keep half their spacing from the cell edges, so that abutted cells keep all of it;
# Metal2 and Via1 keep it from the top and bottom too, because rows abut flipped
EDGE = {layer: (space + 9) // 10 * 5 for layer, space in SPACE.items()}

# routing cost per um, per cut and per turn; a route within APART of the complement of its
# net pays APART_COST for each grid step there
LENGTH_COST = {"Metal1": 1.0, "Metal2": 1.0}
VIA_COST = 0.6
BEND_COST = 0.3
APART = 500
APART_COST = 1.0

# placement search: every order where there are at most this many, else a fixed-seed
# improvement search of MOVES moves
EXHAUSTIVE = 5000
MOVES = 3000
SEED = 1
# net weights of the span cost: latch nodes, other switching nets, rails
WEIGHTS = {"latch": 4, "signal": 1, "rail": 0}
# trunks prefer the middle Metal2 rows and leave the outer ones to the pins, which keep the
# Metal2 from their landing to a cell edge free; keyed by layer and height over the channel row
LANE_BIAS = {("Metal2", -840): 0.3, ("Metal2", 840): 0.3, ("Metal1", 0): 1.0, ("Metal1", -420): 1.0,
             ("Metal1", -840): 0.2, ("Metal1", 420): 0.2, ("Metal1", 840): 0.2}
# a Metal2 trunk pays this for each terminal of another net under it on its row
COVER_COST = {"n": 1.0, "other": 3.0}
# a pin pays this for each row pitch that its landing stands from the outer via rows
PIN_ROW_COST = 1.0
# a gate contact beside a Metal1 join across the channel stands this far off its column
PAD_SHIFT = 60
# the cost of a net left without a trunk, in the choice of a pair's lanes
UNTRUNKED = 20.0
# negotiation of clashing routes: the price of a clash with each other net, its growth in each
# round, the share of it that a step keeps, and the count of rounds
PRESENT = 10
PRESENT_GROWTH = 1.3
HISTORY = 3.0
ROUNDS = 40
STALL = 4
# the routes tried at each width before it grows: with and without trunks, with and without
# Metal1 joins across the channel, pins last or first, and the nets in their own order or
# shuffled by a seed; the first width tries only the first FIRST_VARIANTS
VARIANTS = ((True, True, True, 0), (False, True, True, 0), (True, True, False, 0), (False, True, True, 1),
            (True, False, True, 0), (False, False, True, 0), (True, True, True, 2), (False, True, True, 3),
            (True, True, True, 4), (False, True, True, 5))
FIRST_VARIANTS = 2
# a piece of metal under its minimum area is lengthened at most this many times
GROWTHS = 20
# a net whose terminals lie within this many nm of each other takes no trunk
TRUNK_SPAN = 600
# free columns between two units that do not share a contact, room for the links that rise
# between them
UNIT_GAP = 2
# the placement pays CROWDING_COST for each net over the lanes less CROWDED at every cut
CROWDED = 2
CROWDING_COST = 10.0
# the lanes that a pin's landing and the Metal2 that it keeps free take from its cut
PIN_LANES = 2
# widening by links and pins may add at most this share of the placed width
WIDEN_SHARE = 0.25
# a path that touches its own net within the spacing is searched again with that step banned
RETRIES = 6
SUPPLIES = ("VSS", "VDD")

# kit capacitance of the Magic extraction rules for SG13G2, aF per um2 of area and per um of
# edge to substrate, for the planner's estimate of a net's wiring
CAPACITANCE = {"GatPoly": (87.433, 44.537), "Metal1": (35.015, 39.585), "Metal2": (18.180, 34.798)}


@dataclass
class Arrangement:
    """The islands of one cell: diffusion chains in each band, the n and p items that share a
    column (two devices with one gate, or two contacts of one net), and complementary nets.

    A chain alternates contact nets and device names. The planner chooses the order and the
    orientation of the islands."""
    n: list
    p: list
    shared: list = field(default_factory=list)
    complements: list = field(default_factory=list)


class Geometry:
    """Columns, bands, rows and limits of the row template, from the rules."""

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

        # rows of the template's Metal1 tracks; the outer two stand too close to the rails
        # for a via or a long Metal1 run, so only Metal2 uses them
        pitch = nm(self.tracks["Metal1"]["pitch"])
        offset = nm(self.tracks["Metal1"]["offset"])
        top = nm(self.height)
        rows = [offset + pitch * index for index in range(top // pitch + 2) if 0 < offset + pitch * index < top]
        self.metal2_rows = rows
        self.metal1_rows = rows[1:-1]
        # the n contacts sit on the lowest row that their Activ holds under the band top, the p
        # contacts as low as the band allows, and the gate contacts on the row in the channel
        channel = [y for y in self.metal1_rows if nm(self.n_top) < y < nm(self.p_bottom)]
        if len(channel) != 1:
            raise PlanError(f"the channel from {self.n_top} to {self.p_bottom} um holds {len(channel)} track rows, not one")
        self.gate_row = channel[0]
        n_rows = [y for y in self.metal1_rows if y + CONT // 2 + CONT_IN_ACTIV <= nm(self.n_top)]
        self.n_row = max(n_rows)
        self.n_contact = self.n_row
        p_rows = [y for y in self.metal1_rows if y >= nm(self.p_bottom) - M1_WIDTH // 2]
        self.p_row = min(p_rows)
        self.p_contact = nm(self.p_bottom) + CONT_IN_ACTIV + CONT // 2
        self.track_pitch2 = nm(self.tracks["Metal2"]["pitch"])
        self.track_offset2 = nm(self.tracks["Metal2"]["offset"])
        # routing grids by width and gate pads, shared by the routers of one cell
        self.grids = {}

    def column(self, index):
        return snap(self.margin + self.pitch * index)

    def column_nm(self, index):
        return nm(self.margin) + nm(self.pitch) * index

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
    """Contact nets and fingers of one chain. An even finger count ends on the net that it starts
    with: at the start of an island it turns round so that the chain goes on, and further in it
    turns back onto the contact before it, where the next device starts another island."""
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
        if island and island[-1] != previous:
            islands.append([])
            island = islands[-1]
        start = previous
        if fingers % 2 == 0 and not island:
            start = after
        if not island:
            island.append(start)
        other = after if start == previous else previous
        nets = (start, other)
        for index in range(fingers):
            island.append(Finger(name, device.kind, device.gate, 0, each))
            island.append(nets[(index + 1) % 2])
        previous = after
    return islands


# placement

@dataclass
class Unit:
    """Islands that shared columns tie together, laid out on local columns from 0."""
    name: str
    # band -> {local column: Finger or contact net}
    items: dict
    width: int
    # band -> [(first column, last column, left net, right net)] from the left
    islands: dict

    def flipped(self):
        last = self.width - 1
        items = {band: {last - column: item for column, item in columns.items()} for band, columns in self.items.items()}
        islands = {band: [(last - end, last - start, right, left) for start, end, left, right in reversed(spans)]
                   for band, spans in self.islands.items()}
        return Unit(self.name, items, self.width, islands)

    def gates(self):
        return {(band, column): item.gate for band, columns in self.items.items()
                for column, item in columns.items() if isinstance(item, Finger)}

    def columns(self):
        """net -> local columns of its contacts and gates."""
        found = {}
        for columns in self.items.values():
            for column, item in columns.items():
                found.setdefault(item.gate if isinstance(item, Finger) else item, []).append(column)
        return found

    def nets(self):
        """net -> (least, greatest) local column of its contacts and gates."""
        found = {}
        for columns in self.items.values():
            for column, item in columns.items():
                net = item.gate if isinstance(item, Finger) else item
                low, high = found.get(net, (column, column))
                found[net] = (min(low, column), max(high, column))
        return found


def spots(islands, item):
    """(island, offset) of each finger of a device, or of each contact of a net, from the left."""
    return [(index, offset) for index, island in enumerate(islands) for offset, entry in enumerate(island)
            if (isinstance(entry, Finger) and entry.device == item) or entry == item]


def align(bands, pairs):
    """Island starts per band with a free column between islands, each pair of n and p spots in
    line; None if the pairs cannot all stand in line."""
    starts = {band: [0] * len(islands) for band, islands in bands.items()}

    def pack(band):
        column = 0
        for index, island in enumerate(bands[band]):
            starts[band][index] = max(starts[band][index], column)
            column = starts[band][index] + len(island) + 1

    # the n and p bands may start anywhere, so the first item of each is let go left once
    for _ in range(4 * sum(len(islands) for islands in bands.values()) + 4):
        pack("n")
        pack("p")
        moved = False
        for (n_index, n_offset), (p_index, p_offset) in pairs:
            n_column = starts["n"][n_index] + n_offset
            p_column = starts["p"][p_index] + p_offset
            if n_column < p_column:
                starts["n"][n_index] += p_column - n_column
                moved = True
            elif p_column < n_column:
                starts["p"][p_index] += n_column - p_column
                moved = True
        if not moved:
            return starts
    return None


def gate_clash(gates):
    """The first two gate columns of different nets on one column, or of any nets side by side."""
    by_column = {}
    for (band, column), net in gates.items():
        by_column.setdefault(column, set()).add(net)
    for column, nets in sorted(by_column.items()):
        if len(nets) > 1:
            return column, column
        if column + 1 in by_column:
            return column, column + 1
    return None


def lay(bands, starts, shift):
    """Items by band and column, and island spans, of islands at their starts, the p band
    shifted right."""
    items = {"n": {}, "p": {}}
    islands = {"n": [], "p": []}
    for band, band_islands in bands.items():
        for index, island in enumerate(band_islands):
            begin = starts[band][index] + (shift if band == "p" else 0)
            for offset, entry in enumerate(island):
                items[band][begin + offset] = entry
            islands[band].append((begin, begin + len(island) - 1, island[0], island[-1]))
    return items, islands


def gates_of(items):
    return {(band, column): entry.gate for band, columns in items.items()
            for column, entry in columns.items() if isinstance(entry, Finger)}


def build_units(cell, arrangement, devices, sizes, geometry):
    chains = []
    for band, kind in (("n", "nmos"), ("p", "pmos")):
        for index, chain in enumerate(getattr(arrangement, band)):
            chains.append((band, index, expand(chain, band, devices, sizes, geometry.band_max(kind))))
    placed = {device for _, _, islands in chains for island in islands for entry in island if isinstance(entry, Finger)
              for device in (entry.device,)}
    missing = sorted(set(devices) - placed)
    if missing:
        raise PlanError(f"{cell}: the arrangement places no {', '.join(missing)}")

    # a shared column must join one gate net
    for n_item, p_item in arrangement.shared:
        if n_item in devices and p_item in devices:
            n_gate, p_gate = devices[n_item].gate, devices[p_item].gate
            if n_gate != p_gate:
                raise PlanError(f"{cell}: {n_item} and {p_item} share a column but their gates are {n_gate} and {p_gate}")

    # chains that share a column form one unit
    parent = list(range(len(chains)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def chain_of(band, item):
        for position, (chain_band, _, islands) in enumerate(chains):
            if chain_band == band and spots(islands, item):
                return position
        raise PlanError(f"{cell}: shared item {item} is not in the {band} band")

    for n_item, p_item in arrangement.shared:
        first, second = root(chain_of("n", n_item)), root(chain_of("p", p_item))
        parent[second] = first

    groups = {}
    for position in range(len(chains)):
        groups.setdefault(root(position), []).append(position)
    units = []
    for number, members in enumerate(sorted(groups.values())):
        member_bands = {"n": [], "p": []}
        for position in members:
            band, _, islands = chains[position]
            member_bands[band].extend(islands)
        pairs = [(n, p) for n, p in arrangement.shared
                 if chain_of("n", n) in members and chain_of("p", p) in members]
        # a pair of fingered devices stands in line on the first two fingers that leave no gates
        # clashing, else on the first two that line up; a pair that fingers push out of line with
        # the pairs before it is dropped, and its two gates then each take a contact and the
        # router joins them
        kept = []
        for n_item, p_item in pairs:
            lined = []
            for option in itertools.product(spots(member_bands["n"], n_item), spots(member_bands["p"], p_item)):
                starts = align(member_bands, kept + [option])
                if starts is not None:
                    lined.append((option, starts))
            clear = [option for option, starts in lined if gate_clash(gates_of(lay(member_bands, starts, 0)[0])) is None]
            if lined:
                kept.append((clear or [option for option, _ in lined])[0])
        # gates of two nets on one column or side by side cannot both take a contact, so where
        # the aligned bands put them there, the p islands move right until none do and the pairs
        # that this breaks are joined by routes
        loose = align(member_bands, [])
        for starts, shift in [(align(member_bands, kept), 0)] + [(loose, shift) for shift in range(8)]:
            items, islands = lay(member_bands, starts, shift)
            if gate_clash(gates_of(items)) is None:
                break
        else:
            raise PlanError(f"{cell}: the gates of unit {number} clash in every offset of its bands")
        low = min(column for columns in items.values() for column in columns)
        items = {band: {column - low: entry for column, entry in columns.items()} for band, columns in items.items()}
        islands = {band: [(a - low, b - low, left, right) for a, b, left, right in spans] for band, spans in islands.items()}
        width = max(column for columns in items.values() for column in columns) + 1
        names = [str(getattr(entry, "device", entry)) for columns in items.values() for entry in columns.values()
                 if isinstance(entry, Finger)]
        units.append(Unit(f"{names[0]}..{names[-1]}" if names else f"unit{number}", items, width, islands))
    return units


@dataclass
class Placed:
    order: tuple
    flips: tuple
    offsets: tuple
    cost: float
    overflow: int
    worst: tuple
    width: int


class Placement:
    """Orders and orientations of the units by least weighted span, within the lanes of every cut."""

    def __init__(self, cell, units, weights, lanes, pins, track_distance, open_lanes):
        self.cell = cell
        self.open_lanes = open_lanes
        self.units = units
        self.weights = weights
        self.pins = pins
        # lanes(unit, flipped) -> {local column: free lanes}, counted from the unit's own shapes
        self.variants = [(unit, unit.flipped()) for unit in units]
        self.lanes = [(lanes(unit), lanes(flipped)) for unit, flipped in self.variants]
        self.nets = [(unit.nets(), flipped.nets()) for unit, flipped in self.variants]
        self.gates = [(unit.gates(), flipped.gates()) for unit, flipped in self.variants]
        self.columns = [(unit.columns(), flipped.columns()) for unit, flipped in self.variants]
        # a unit moves right at most past every other unit to find columns where its gates fit
        self.reach = sum(unit.width + 2 for unit in units)
        self.track_distance = track_distance

    def pack(self, order, flips, extra=None):
        extra = extra or {}
        last = {"n": None, "p": None}
        gates = {}
        offsets = [0] * len(self.units)
        for index in order:
            unit = self.variants[index][flips[index]]
            bounds = []
            for band in ("n", "p"):
                if not unit.islands[band] or last[band] is None:
                    continue
                end, net = last[band]
                start, _, left, _ = unit.islands[band][0]
                bounds.append((end + 1 + UNIT_GAP - start, end - start if left == net and not isinstance(left, Finger) else None))
            offset = max([gap for gap, _ in bounds] + [0]) + extra.get(index, 0)
            # abutment on a shared contact is taken where every band allows it
            abut = [touch for _, touch in bounds]
            if bounds and not extra.get(index) and all(touch is not None for touch in abut) and len(set(abut)) == 1 and abut[0] >= 0:
                candidates = [abut[0], offset]
            else:
                candidates = [offset]
            unit_gates = self.gates[index][flips[index]]
            chosen = None
            for start in itertools.chain(candidates, range(offset + 1, offset + 1 + self.reach)):
                if all(self.gate_fits(gates, band, start + column, net) for (band, column), net in unit_gates.items()):
                    chosen = start
                    break
            if chosen is None:
                raise PlanError(f"{self.cell}: unit {unit.name} finds no column where its gates fit")
            offsets[index] = chosen
            for (band, column), net in unit_gates.items():
                gates[(band, chosen + column)] = net
            for band in ("n", "p"):
                if unit.islands[band]:
                    _, end, _, right = unit.islands[band][-1]
                    last[band] = (chosen + end, right)
        return offsets

    @staticmethod
    def gate_fits(gates, band, column, net):
        """A gate takes a column where no gate of another net stands, with no gate beside it."""
        for other_band in ("n", "p"):
            if gates.get((other_band, column - 1)) is not None or gates.get((other_band, column + 1)) is not None:
                return False
            found = gates.get((other_band, column))
            if found is not None and found != net:
                return False
        return True

    def evaluate(self, order, flips, extra=None):
        offsets = self.pack(order, flips, extra)
        spans = {}
        for index in order:
            for net, (low, high) in self.nets[index][flips[index]].items():
                low, high = low + offsets[index], high + offsets[index]
                if net in spans:
                    spans[net] = (min(spans[net][0], low), max(spans[net][1], high))
                else:
                    spans[net] = (low, high)
        cost = sum(self.weights.get(net, 0) * (high - low) for net, (low, high) in spans.items())
        width = max(offsets[index] + self.variants[index][flips[index]].width for index in order)
        free = [self.open_lanes] * (width + 2)
        for index in order:
            for column, count in self.lanes[index][flips[index]].items():
                at = column + offsets[index]
                if 0 <= at < width:
                    free[at] = min(free[at], count)
        # each pin is counted at its net's leftmost column, where it takes PIN_LANES lanes
        for net in self.pins:
            if net in spans:
                free[spans[net][0]] -= PIN_LANES
        # nets that pass a column, each needing a lane there
        passing = [0] * (width + 2)
        for net, (low, high) in spans.items():
            if self.weights.get(net, 0) and high > low:
                passing[low] += 1
                passing[high + 1] -= 1
        overflow = 0
        worst = None
        demand = 0
        crowding = 0
        for column in range(width):
            demand += passing[column]
            over = demand - free[column]
            if over > 0:
                overflow += over
            # a cut within CROWDED lanes of its count is costed too, so that the placement
            # leaves the router room to take its links across
            crowding += max(0, over + CROWDED)
            if worst is None or over > worst[0] - worst[2]:
                worst = (demand, column, free[column])
        cost += CROWDING_COST * crowding
        # ties go to the better pin access: each pin net's terminal nearest a Metal2 track
        access = 0
        for net in self.pins:
            distances = [self.track_distance(column + offsets[index])
                         for index in order for column in self.columns[index][flips[index]].get(net, ())]
            access += min(distances, default=0)
        return cost, overflow, worst, width, access, offsets, spans

    def search(self):
        count = len(self.units)
        best = None

        def better(result, current):
            return current is None or (result[1], result[0], result[3], result[4]) < (current[1], current[0], current[3], current[4])

        orders = math.factorial(count) * 2 ** count
        if orders <= EXHAUSTIVE:
            for order in itertools.permutations(range(count)):
                for flips in itertools.product((0, 1), repeat=count):
                    result = self.evaluate(order, flips)
                    if better(result, best):
                        best = result + (order, flips)
        else:
            generator = random.Random(SEED)
            order, flips = list(range(count)), [0] * count
            current = self.evaluate(order, flips)
            best = current + (tuple(order), tuple(flips))
            for move in range(MOVES):
                trial_order, trial_flips = list(order), list(flips)
                kind = generator.randrange(3)
                first, second = generator.randrange(count), generator.randrange(count)
                if kind == 0:
                    trial_order[first], trial_order[second] = trial_order[second], trial_order[first]
                elif kind == 1:
                    trial_flips[trial_order[first]] ^= 1
                else:
                    unit = trial_order.pop(first)
                    trial_order.insert(second, unit)
                result = self.evaluate(trial_order, trial_flips)
                # equal moves are taken too, so that the search walks across plateaus
                if not better(current, result) or generator.random() < 0.02:
                    order, flips, current = trial_order, trial_flips, result
                    if better(result, best):
                        best = result + (tuple(order), tuple(flips))
        cost, overflow, worst, width, access, offsets, spans, order, flips = best
        return Placed(tuple(order), tuple(flips), tuple(offsets), cost, overflow, worst, width), spans


# shapes and routing

@dataclass(frozen=True)
class Shape:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""
    drawn: bool = True


def gap(a, b):
    """Squared distance of two rectangles, 0 where they touch or overlap."""
    dx = a.x0 - b.x1
    if b.x0 - a.x1 > dx:
        dx = b.x0 - a.x1
    dy = a.y0 - b.y1
    if b.y0 - a.y1 > dy:
        dy = b.y0 - a.y1
    return (dx * dx if dx > 0 else 0) + (dy * dy if dy > 0 else 0)


def rect(layer, x, y, half_x, half_y, net="", drawn=True):
    return Shape(layer, x - half_x, y - half_y, x + half_x, y + half_y, net, drawn)


def spacing(layer, a, b):
    if layer == "Metal1" and (a.x1 - a.x0 > M1_WIDE and a.y1 - a.y0 > M1_WIDE or b.x1 - b.x0 > M1_WIDE and b.y1 - b.y0 > M1_WIDE):
        return M1_WIDE_SPACE
    return SPACE[layer]


BUCKET = 600


class Index:
    """Shapes in buckets of one layer, for the shapes near another."""

    def __init__(self):
        self.buckets = {}

    def keys(self, shape, reach=0):
        for bx in range((shape.x0 - reach) // BUCKET, (shape.x1 + reach) // BUCKET + 1):
            for by in range((shape.y0 - reach) // BUCKET, (shape.y1 + reach) // BUCKET + 1):
                yield (shape.layer, bx, by)

    def add(self, shape, value):
        for key in self.keys(shape):
            self.buckets.setdefault(key, []).append(value)

    def remove(self, value):
        for key in self.keys(value[0]):
            self.buckets[key].remove(value)

    def near(self, shape, reach):
        seen = set()
        for key in self.keys(shape, reach):
            for value in self.buckets.get(key, ()):
                if id(value) not in seen:
                    seen.add(id(value))
                    yield value


def between(a, b):
    """The box that spans the gap between two rectangles that do not touch; where their
    ranges on one axis only meet at an edge, the box takes the narrower one's range there."""
    small = a if (a.x1 - a.x0) * (a.y1 - a.y0) <= (b.x1 - b.x0) * (b.y1 - b.y0) else b
    x0, x1 = (a.x1, b.x0) if a.x1 < b.x0 else (b.x1, a.x0) if b.x1 < a.x0 else (max(a.x0, b.x0), min(a.x1, b.x1))
    y0, y1 = (a.y1, b.y0) if a.y1 < b.y0 else (b.y1, a.y0) if b.y1 < a.y0 else (max(a.y0, b.y0), min(a.y1, b.y1))
    if x1 <= x0:
        x0, x1 = small.x0, small.x1
    if y1 <= y0:
        y0, y1 = small.y0, small.y1
    return x0, y0, x1, y1


def filler(layer, box, net, pair=None):
    """A fill of a gap, at least as wide as the layer's minimum on each side. Where the two
    shapes that it joins share less than that along one axis, it takes the narrower one's whole
    range there, so that it leaves no sliver; a gap between two corners is bridged by a square."""
    x0, y0, x1, y1 = box
    least = WIDTH[layer]
    for axis in (0, 1):
        low, high = (x0, x1) if axis == 0 else (y0, y1)
        if high - low >= least:
            continue
        ranges = [(shape.x0, shape.x1) if axis == 0 else (shape.y0, shape.y1) for shape in pair or ()]
        inside = [(a, b) for a, b in ranges if a <= low and high <= b and b - a >= least]
        if inside:
            low, high = min(inside, key=lambda span: span[1] - span[0])
        else:
            middle = (low + high) // 2
            low, high = middle - least // 2, middle - least // 2 + least
        if axis == 0:
            x0, x1 = low, high
        else:
            y0, y1 = low, high
    snapped = [round(value / 5) * 5 for value in (x0, y0, x1, y1)]
    return Shape(layer, *snapped, net)


def diagonal(a, b):
    """Whether two rectangles are apart on both axes."""
    return (a.x1 < b.x0 or b.x1 < a.x0) and (a.y1 < b.y0 or b.y1 < a.y0)


def covered(box, shapes):
    """Whether the shapes cover the box whole."""
    pieces = [box]
    for shape in shapes:
        left = []
        for x0, y0, x1, y1 in pieces:
            if shape.x0 >= x1 or shape.x1 <= x0 or shape.y0 >= y1 or shape.y1 <= y0:
                left.append((x0, y0, x1, y1))
                continue
            if shape.y0 > y0:
                left.append((x0, y0, x1, shape.y0))
            if shape.y1 < y1:
                left.append((x0, shape.y1, x1, y1))
            low, high = max(y0, shape.y0), min(y1, shape.y1)
            if shape.x0 > x0:
                left.append((x0, low, shape.x0, high))
            if shape.x1 < x1:
                left.append((shape.x1, low, x1, high))
        pieces = left
        if not pieces:
            return True
    return not pieces


def count(table, key, sign):
    """Add sign to a net's count; a count that falls to 0 leaves the table, so that its length is
    the number of nets with a count."""
    value = table.get(key, 0) + sign
    if value:
        table[key] = value
    else:
        del table[key]


class LinkError(Exception):
    """A link or a pin found no path; args are the net and the column where room is needed."""


class Router:
    def __init__(self, cell, geometry, width, nets, complements, pads=()):
        self.cell = cell
        self.pads = set(pads)
        self.geometry = geometry
        self.width = width
        self.height = nm(geometry.height)
        self.nets = nets
        self.bit = {net: 1 << index for index, net in enumerate(nets)}
        self.partner = {}
        for first, second in complements:
            self.partner[first] = second
            self.partner[second] = first
        self.registry = {}
        self.placed = Index()
        self.owner = {}
        self.routes = {}
        self.fills = {}
        self.history = {}
        self.present = PRESENT

        # the grid, its options' shapes and their relations depend only on the width and the
        # gate pads, so the tries of one cell at one width share them; each router keeps its
        # own occupancy of the options
        grids = geometry.grids
        key = (width, frozenset(self.pads))
        if key not in grids:
            self.related = {}
            self.index = Index()
            self.build_grid()
            grids[key] = (self.columns, self.tracks, self.xs, self.rows, self.node_of, self.node_info, self.adjacent,
                          self.items, [(entry["item"], entry["shapes"], entry["bad"]) for entry in self.options], self.index, self.related)
        (self.columns, self.tracks, self.xs, self.rows, self.node_of, self.node_info, self.adjacent,
         self.items, shapes, self.index, self.related) = grids[key]
        self.options = [{"item": item, "shapes": option_shapes, "fixed": 0, "routed": {}, "cuts": {}, "close": {}, "bad": bad}
                        for item, option_shapes, bad in shapes]

    # grid

    def build_grid(self):
        geometry = self.geometry
        columns = []
        index = 0
        while geometry.column_nm(index) < self.width:
            columns.append(geometry.column_nm(index))
            index += 1
        self.columns = columns
        tracks = [x for x in range(geometry.track_offset2, self.width, geometry.track_pitch2) if 0 < x < self.width]
        self.tracks = tracks
        xs = sorted(set(columns) | set(tracks))
        self.xs = xs
        rows = {"Metal1": [0] + geometry.metal1_rows + [self.height], "Metal2": geometry.metal2_rows}
        self.rows = rows
        self.node_of = {}
        self.node_info = []
        for layer in ("Metal1", "Metal2"):
            for y in rows[layer]:
                # the gate contacts that stand off their columns add nodes to the channel row
                row_xs = sorted(set(xs) | self.pads) if layer == "Metal1" and y == geometry.gate_row else xs
                for x in row_xs:
                    if layer == "Metal1" and y in (0, self.height) and x not in columns:
                        continue
                    self.node_of[(layer, x, y)] = len(self.node_info)
                    self.node_info.append((layer, x, y))
        self.adjacent = [[] for _ in self.node_info]
        self.items = []
        self.options = []
        column_set, track_set = set(columns), set(tracks)
        rails = (0, self.height)
        for layer in ("Metal1", "Metal2"):
            half = WIDTH[layer] // 2
            layer_rows = rows[layer]
            for y in layer_rows:
                if y in rails:
                    continue
                row_xs = sorted(x for (node_layer, x, node_y) in self.node_of if node_layer == layer and node_y == y)
                for left, right in zip(row_xs, row_xs[1:]):
                    shape = Shape(layer, left - half, y - half, right + half, y + half)
                    self.add_item((layer, left, y), (layer, right, y), [[shape]], (right - left) / 1000 * LENGTH_COST[layer], 1)
            # Metal1 runs upright on the columns and, where no strip stands near, on the Metal2 tracks
            upright = column_set | track_set if layer == "Metal1" else track_set
            for low, high in zip(layer_rows, layer_rows[1:]):
                for x in sorted(upright):
                    if (layer, x, low) not in self.node_of or (layer, x, high) not in self.node_of:
                        continue
                    shape = Shape(layer, x - half, low - half, x + half, high + half)
                    self.add_item((layer, x, low), (layer, x, high), [[shape]], (high - low) / 1000 * LENGTH_COST[layer], 2)
        via = VIA // 2
        m1 = (via + nm(RULES["V1.c"]), via + nm(RULES["V1.c1"]))
        m2 = (max(via + nm(RULES["M2.c"]), M2_WIDTH // 2), via + nm(RULES["M2.c1"]))
        for y in geometry.metal1_rows:
            if y not in rows["Metal2"]:
                continue
            for x in xs:
                if ("Metal1", x, y) not in self.node_of or ("Metal2", x, y) not in self.node_of:
                    continue
                options = []
                # the Metal2 pad runs along its row first, so that it keeps the rows beside it free
                for across1, across2 in ((0, 1), (1, 1), (0, 0), (1, 0)):
                    pad1 = m1 if not across1 else m1[::-1]
                    pad2 = m2 if not across2 else m2[::-1]
                    options.append([rect("Via1", x, y, via, via), rect("Metal1", x, y, *pad1), rect("Metal2", x, y, *pad2)])
                self.add_item(("Metal1", x, y), ("Metal2", x, y), options, VIA_COST, 0)

    def add_item(self, first, second, options, cost, direction):
        number = len(self.items)
        a, b = self.node_of[first], self.node_of[second]
        ids = []
        for shapes in options:
            option = len(self.options)
            self.options.append({"item": number, "shapes": shapes, "fixed": 0, "routed": {}, "cuts": {}, "close": {}, "bad": False})
            ids.append(option)
            for shape in shapes:
                self.index.add(shape, ("option", option, shape))
                if self.outside(shape):
                    self.options[option]["bad"] = True
        self.items.append((a, b, ids, cost, direction))
        self.adjacent[a].append((b, number))
        self.adjacent[b].append((a, number))

    def outside(self, shape):
        keep = EDGE[shape.layer]
        if shape.x0 < keep or shape.x1 > self.width - keep:
            return True
        if shape.layer in ("Metal2", "Via1") and (shape.y0 < keep or shape.y1 > self.height - keep):
            return True
        return False

    # occupancy

    @property
    def shapes(self):
        return [shape for shape, number in self.registry.items() for _ in range(number)]

    def register(self, shape, fixed, sign):
        if sign > 0:
            self.placed.add(shape, (shape, fixed))
            self.registry[shape] = self.registry.get(shape, 0) + 1
        else:
            self.placed.remove((shape, False))
            self.registry[shape] -= 1
            if not self.registry[shape]:
                del self.registry[shape]

    def relations(self, option):
        """The options near an option's shapes, by what a route through it does to them: clash
        with their routes, bring cuts too close, stand on the same cut, or come close."""
        found = self.related.get(option)
        if found is not None:
            return found
        found = {"routed": set(), "cuts": set(), "close": set()}
        for shape in self.options[option]["shapes"]:
            layer = shape.layer
            for _, other_option, other in self.index.near(shape, max(SPACE[layer], M1_WIDE_SPACE, APART)):
                if other.layer != layer or other_option == option:
                    continue
                distance = gap(shape, other)
                if layer == "Via1":
                    if distance < VIA_SPACE * VIA_SPACE:
                        found["routed" if (other.x0, other.y0) == (shape.x0, shape.y0) else "cuts"].add(other_option)
                    continue
                if distance < spacing(layer, shape, other) ** 2:
                    found["routed"].add(other_option)
                elif distance < APART * APART:
                    found["close"].add(other_option)
        found["close"] -= found["routed"]
        found = {kind: sorted(options) for kind, options in found.items()}
        self.related[option] = found
        return found

    def commit_option(self, option, net, sign):
        for shape in self.options[option]["shapes"]:
            self.register(Shape(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, net), False, sign)
        relations = self.relations(option)
        options = self.options
        for kind in ("routed", "cuts") + (("close",) if net in self.partner else ()):
            for other in relations[kind]:
                count(options[other][kind], net, sign)

    def commit_shape(self, shape, fixed=False, sign=1):
        """Record a shape of a net (or of none) against every option near it; sign -1 takes a
        routed shape back."""
        self.register(shape, fixed, sign)
        layer = shape.layer
        if layer not in SPACE:
            return
        net = shape.net
        bit = self.bit.get(net, 0)
        close = net in self.partner
        reach = max(SPACE[layer], M1_WIDE_SPACE, APART if close else 0)
        for value in self.index.near(shape, reach):
            _, option, other = value
            if other.layer != layer:
                continue
            entry = self.options[option]
            distance = gap(shape, other)
            if layer == "Via1":
                # cuts keep their spacing whatever their nets
                if distance < VIA_SPACE * VIA_SPACE:
                    same = (other.x0, other.y0) == (shape.x0, shape.y0) and bit
                    if fixed:
                        entry["fixed"] |= bit if same else 1 << 62
                    elif same:
                        count(entry["routed"], net, sign)
                    else:
                        count(entry["cuts"], net, sign)
                continue
            space = spacing(layer, shape, other)
            if distance < space * space:
                if fixed:
                    entry["fixed"] |= bit or 1 << 62
                else:
                    count(entry["routed"], net, sign)
            elif close and distance < APART * APART:
                count(entry["close"], net, sign)

    def choices(self, item, net):
        """Every option of an item that the net can take, cheapest first."""
        found = []
        bit = self.bit[net]
        for option in self.items[item][2]:
            entry = self.options[option]
            if entry["bad"] or entry["fixed"] & ~bit or entry["cuts"].get(net):
                continue
            found.append((len(self.clashes(item, option, net)) * self.present, option))
        return [option for _, option in sorted(found)]

    def usable(self, item, net, strict=False):
        """The option of an item that a net can take, with its price: the nets whose routes it
        would clash with count PRESENT each, besides the item's history; None where a fixed
        shape of another net, the cell edge or a cut of the net's own is in the way. With
        strict, only an option that clashes with nothing."""
        bit = self.bit[net]
        best = None
        owners = self.owner.get(item, {})
        for option in self.items[item][2]:
            entry = self.options[option]
            if entry["bad"] or entry["fixed"] & ~bit or entry["cuts"].get(net):
                continue
            # the tables hold only nets with a count, and the net's own cuts were refused above
            routed = entry["routed"]
            clashes = len(routed) - (net in routed) + len(entry["cuts"]) + len(owners) - (net in owners)
            if strict and clashes:
                continue
            price = clashes * self.present + self.history.get(item, 0.0)
            if best is None or price < best[1]:
                best = (option, price)
                if not price:
                    break
        return best

    def clashes(self, item, option, net):
        entry = self.options[option]
        found = set(entry["routed"]) | set(entry["cuts"]) | set(self.owner.get(item, {}))
        found.discard(net)
        return found

    def price(self, option, net):
        partner = self.partner.get(net)
        if partner and self.options[option]["close"].get(partner):
            return APART_COST
        return 0.0

    def take(self, item, option, net):
        self.owner.setdefault(item, {})[net] = option
        self.commit_option(option, net, 1)

    def release(self, item, net):
        option = self.owner[item].pop(net)
        if not self.owner[item]:
            del self.owner[item]
        self.commit_option(option, net, -1)

    # search

    def search(self, net, sources, targets, banned=frozenset(), goal=None):
        """Least-cost path from sources to targets (node ids), as [(item, option)], or None.

        goal, where given, prices each target reached: None where it cannot be taken."""
        if not targets:
            return None
        info = self.node_info
        target_xs = [info[node][1] for node in targets]
        target_ys = [info[node][2] for node in targets]
        box = (min(target_xs), max(target_xs), min(target_ys), max(target_ys))

        def estimate(node):
            _, x, y = info[node]
            return (max(0, box[0] - x, x - box[1]) + max(0, box[2] - y, y - box[3])) / 1000

        cost = {}
        back = {}
        heap = []
        steps = {}
        counter = itertools.count()
        for node in sources:
            state = (node, 0)
            cost[state] = 0.0
            heapq.heappush(heap, (estimate(node), next(counter), 0.0, state))
        while heap:
            _, _, spent, state = heapq.heappop(heap)
            if spent > cost.get(state, math.inf) + 1e-9:
                continue
            node, direction = state
            if direction == "goal":
                path = []
                state = back[state][0]
                while state in back:
                    state, item, option = back[state]
                    path.append((item, option))
                return path[::-1], node
            if node in targets:
                price = 0.0 if goal is None else goal(node)
                if price is not None:
                    arrival = (node, "goal")
                    if spent + price < cost.get(arrival, math.inf) - 1e-9:
                        cost[arrival] = spent + price
                        back[arrival] = (state, None, None)
                        heapq.heappush(heap, (spent + price, next(counter), spent + price, arrival))
                if goal is None:
                    continue
            for after, item in self.adjacent[node]:
                if item in banned:
                    continue
                # nothing is taken during a search, so each step is priced once
                if item in steps:
                    found = steps[item]
                else:
                    owners = self.owner.get(item, {})
                    if net in owners:
                        found = (owners[net], 0.0)
                    else:
                        found = self.usable(item, net)
                        if found is not None:
                            option, penalty = found
                            found = (option, self.items[item][3] + penalty + self.price(option, net))
                    steps[item] = found
                if found is None:
                    continue
                option, step = found
                kind = self.items[item][4]
                if kind and direction and kind != direction:
                    step += BEND_COST
                following = (after, kind)
                total = spent + step
                if total < cost.get(following, math.inf) - 1e-9:
                    cost[following] = total
                    back[following] = (state, item, option)
                    heapq.heappush(heap, (total + estimate(after), next(counter), total, following))
        return None

    def self_clash(self, path, net):
        """The first new step of a path that brings two cuts too close, or leaves a notch
        against the path or the net's own shapes that no fill of its gap can close, and the
        fills of the other notches."""
        mine = []
        for item, option in path:
            if net not in self.owner.get(item, {}):
                mine.append((item, self.options[option]["shapes"]))
        fills = []
        for index, (item, shapes) in enumerate(mine):
            for shape in shapes:
                own = [other for other, _ in self.placed.near(shape, SPACE.get(shape.layer, 0) + 300)
                       if other.net == net and other.layer == shape.layer]
                others = own + [other for number, (_, earlier) in enumerate(mine) if number != index
                                for other in earlier if other.layer == shape.layer and other is not shape]
                for other in others:
                    distance = gap(shape, other)
                    if shape.layer == "Via1":
                        if distance < VIA_SPACE * VIA_SPACE and (other.x0, other.y0) != (shape.x0, shape.y0):
                            return item, []
                    elif shape.layer in SPACE and 0 < distance < spacing(shape.layer, shape, other) ** 2:
                        box = between(shape, other)
                        if covered(box, others + [shape] + fills):
                            continue
                        # two shapes that face each other across the gap take a fill; two that
                        # meet only corner to corner would need a staircase, so the step is refused
                        fill = filler(shape.layer, box, net, (shape, other))
                        if not self.free(fill, net):
                            return item, []
                        fills.append(fill)
        return None, fills

    def free(self, shape, net):
        """Whether a shape of a net keeps its spacing to every shape of every other net."""
        if self.outside(shape):
            return False
        for other, _ in self.placed.near(shape, M1_WIDE_SPACE):
            if other.layer == shape.layer and other.net != net and gap(shape, other) < spacing(shape.layer, shape, other) ** 2:
                return False
        return True

    def route(self, net, sources, targets, goal=None):
        banned = set()
        for _ in range(RETRIES):
            found = self.search(net, sources, targets, frozenset(banned), goal)
            if found is None:
                return None
            path, end = found
            clash, fills = self.self_clash(path, net)
            # another option of the clashing step, such as a via pad turned, may do
            tried = 0
            while clash is not None and tried < RETRIES:
                tried += 1
                index = next(number for number, (item, _) in enumerate(path) if item == clash)
                chosen = path[index][1]
                fixed = None
                for option in self.choices(clash, net):
                    if option == chosen:
                        continue
                    trial = list(path)
                    trial[index] = (clash, option)
                    again, fills = self.self_clash(trial, net)
                    if again != clash:
                        fixed = trial
                        clash = again
                        break
                if fixed is None:
                    break
                path = fixed
            if clash is None:
                for item, option in path:
                    if net not in self.owner.get(item, {}):
                        self.take(item, option, net)
                        self.routes.setdefault(net, []).append(item)
                for fill in fills:
                    self.commit_shape(fill)
                    self.fills.setdefault(net, []).append(fill)
                return path, end
            banned.add(clash)
        return None

    def nodes(self, path):
        found = set()
        for item, _ in path:
            found.add(self.items[item][0])
            found.add(self.items[item][1])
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
        self.pins = set(topology.inputs) | set(topology.outputs)
        known = {net for device in topology.devices for net in (device.drain, device.gate, device.source)}
        for pair in arrangement.complements:
            for net in pair:
                if net not in known:
                    raise PlanError(f"{cell}: the complement pair {pair} names {net}, which no device of {topology.name} has")
        self.weights = self.net_weights()
        self.use_joins = True
        self.pins_last = True
        self.seed = 0
        self.use_trunks = True

    def net_weights(self):
        latch = {device.drain for device in self.topology.devices if device.name.startswith("latch_")}
        weights = {}
        for device in self.topology.devices:
            for net in (device.drain, device.gate, device.source):
                if net in SUPPLIES:
                    weights[net] = WEIGHTS["rail"]
                elif net in latch:
                    weights[net] = WEIGHTS["latch"]
                else:
                    weights[net] = WEIGHTS["signal"]
        return weights

    # placement

    def place(self):
        geometry = self.geometry
        self.units = build_units(self.cell, self.arrangement, self.devices, self.sizes, geometry)
        placement = Placement(self.cell, self.units, self.weights, self.unit_lanes, self.pins, self.track_distance,
                              len(geometry.metal2_rows) - 2 + len(geometry.metal1_rows))
        self.placement = placement
        self.placed, self.spans = placement.search()
        if self.placed.overflow:
            demand, column, capacity = self.placed.worst
            raise PlanError(f"{self.cell}: no order of its islands fits the lanes; the cut at column {column}"
                            f" is crossed by {demand} nets and has {capacity} free lanes")
        self.extra = {}
        self.tail = 0
        self.widened = {}

    def track_distance(self, column):
        geometry = self.geometry
        x = geometry.column_nm(column) - geometry.track_offset2
        step = geometry.track_pitch2
        return min(x % step, step - x % step)

    def unit_lanes(self, unit):
        """Free Metal1 and Metal2 lanes at each local column of a unit and one column beyond each side."""
        shapes = self.fixed_shapes({index: unit for index in (0,)}, {0: 0}, unit.width + 2, shift=1)
        index = Index()
        for shape in shapes:
            if shape.layer == "Metal1":
                index.add(shape, shape)
        free = {}
        geometry = self.geometry
        half = M1_WIDTH // 2
        for column in range(-1, unit.width + 1):
            x = geometry.column_nm(column + 1)
            count = len(geometry.metal2_rows) - 2
            for y in geometry.metal1_rows:
                probe = Shape("Metal1", x - nm(geometry.pitch) // 2, y - half, x + nm(geometry.pitch) // 2, y + half)
                if all(gap(probe, other) >= spacing("Metal1", probe, other) ** 2 for other in index.near(probe, M1_WIDE_SPACE)):
                    count += 1
            free[column] = count
        return free

    # fixed shapes

    def columns(self, units, offsets, shift=0):
        """Global column -> {band: item} of the placed units."""
        found = {}
        for number, unit in units.items():
            for band, columns in unit.items.items():
                for column, item in columns.items():
                    found.setdefault(column + offsets[number] + shift, {})[band] = item
        return found

    def fixed_shapes(self, units, offsets, count, shift=0, width=None):
        geometry = self.geometry
        columns = self.columns(units, offsets, shift)
        width = width or nm(geometry.column(count - 1) + geometry.margin)
        shapes = []
        height = nm(geometry.height)
        rail = nm(geometry.rail_half)
        shapes.append(Shape("Metal1", 0, -rail, width, rail, "VSS"))
        shapes.append(Shape("Metal1", 0, height - rail, width, height + rail, "VDD"))
        half = CONT // 2
        gate_half = GATE // 2
        pad_half = half + CONT_IN_POLY
        n_top, p_bottom = nm(geometry.n_top), nm(geometry.p_bottom)
        self.terminal_list = []
        # terminals that fixed metal already joins
        self.bonds = []
        joins, shifts = self.joins(columns) if self.use_joins else (set(), {})
        rows = self.pad_rows(columns)
        for column in sorted(joins):
            x = geometry.column_nm(column)
            net = columns[column]["n"]
            shapes.append(Shape("Metal1", x - M1_WIDTH // 2, geometry.n_row - M1_WIDTH // 2, x + M1_WIDTH // 2,
                                geometry.p_row + M1_WIDTH // 2, net))
            self.bonds.append((("Metal1", x, geometry.n_row), ("Metal1", x, geometry.p_row)))
        pads = []
        for column, bands in sorted(columns.items()):
            x = geometry.column_nm(column)
            gates = {}
            for band, item in bands.items():
                kind = "nmos" if band == "n" else "pmos"
                if isinstance(item, Finger):
                    y0, y1 = geometry.activ(kind, item.width)
                    shapes.append(Shape("Activ", geometry.column_nm(column - 1), nm(y0), geometry.column_nm(column + 1), nm(y1)))
                    item.column = column
                    item.y0, item.y1 = y0, y1
                    gates.setdefault(item.gate, []).append((band, nm(y0), nm(y1)))
                    continue
                neighbours = [columns.get(column + step, {}).get(band) for step in (-1, 1)]
                widths = [nm(entry.width) for entry in neighbours if isinstance(entry, Finger)]
                if band == "n":
                    least = n_top - (geometry.n_contact - half - CONT_IN_ACTIV)
                    height_needed = max(widths + [least])
                    y0, y1 = n_top - height_needed, n_top
                else:
                    least = geometry.p_contact + half + CONT_IN_ACTIV - p_bottom
                    height_needed = max(widths + [least])
                    y0, y1 = p_bottom, p_bottom + height_needed
                contact_half = half + CONT_IN_ACTIV
                shapes.append(Shape("Activ", x - contact_half, y0, x + contact_half, y1))
                centre = geometry.n_contact if band == "n" else geometry.p_contact
                centres = [centre]
                if item in SUPPLIES:
                    # supply contacts fill their Activ and drop straight to the rail
                    step = -CONT_PITCH if band == "n" else CONT_PITCH
                    while y0 + CONT_IN_ACTIV <= centres[-1] + step - half and centres[-1] + step + half <= y1 - CONT_IN_ACTIV:
                        centres.append(centres[-1] + step)
                for centre_y in centres:
                    shapes.append(rect("Cont", x, centre_y, half, half, item))
                if item in SUPPLIES:
                    # the contact nearest the channel takes its endcaps along the row, so that
                    # the strip ends no nearer the gate contacts than the contact itself
                    end = centres[0]
                    shapes.append(rect("Metal1", x, end, half + M1_END, half, item))
                    if band == "n":
                        shapes.append(Shape("Metal1", x - M1_WIDTH // 2, 0, x + M1_WIDTH // 2, end, item))
                    else:
                        shapes.append(Shape("Metal1", x - M1_WIDTH // 2, end, x + M1_WIDTH // 2, height, item))
                    continue
                # the contact's endcaps run along the row, so that its pad is no taller than the
                # contact; a p contact above its row reaches down to it
                row = geometry.n_row if band == "n" else geometry.p_row
                shapes.append(rect("Metal1", x, centre, half + M1_END, half, item))
                if row != centre:
                    shapes.append(Shape("Metal1", x - half - M1_END, min(row - M1_WIDTH // 2, centre - half),
                                        x + half + M1_END, max(row + M1_WIDTH // 2, centre + half), item))
                self.terminal_list.append((item, ("Metal1", x, row)))
            # one poly per gate net and column, with its contact on the channel row, or lifted
            # into an empty p band
            for net, parts in gates.items():
                row = rows.get(column, geometry.gate_row)
                bottom = min(y0 for _, y0, _ in parts) - GATE_END
                top = max(y1 for _, _, y1 in parts) + GATE_END
                if all(band == "n" for band, _, _ in parts):
                    top = row
                if all(band == "p" for band, _, _ in parts):
                    bottom = row
                shapes.append(Shape("GatPoly", x - gate_half, bottom, x + gate_half, top, net))
                # a contact beside a join stands off it, upright, so that Metal1 keeps its spacing
                shift = shifts.get(column, 0)
                centre = x + shift
                shapes.append(rect("GatPoly", centre, row, pad_half, pad_half, net))
                shapes.append(rect("Cont", centre, row, half, half, net))
                if shift:
                    shapes.append(rect("Metal1", centre, row, half, half + M1_END, net))
                else:
                    shapes.append(rect("Metal1", centre, row, half + M1_END, half, net))
                self.terminal_list.append((net, ("Metal1", centre, row)))
                pads.append((row, centre, net))
        # poly pads of one net closer than the poly spacing are bridged, and their Metal1 too
        pads.sort()
        for (row, left, net), (other_row, right, other) in zip(pads, pads[1:]):
            if row == other_row and net == other and 0 < right - left - 2 * pad_half < SPACE["GatPoly"]:
                shapes.append(Shape("GatPoly", left, row - pad_half, right, row + pad_half, net))
                shapes.append(Shape("Metal1", left, row - half, right, row + half, net))
                self.bonds.append((("Metal1", left, row), ("Metal1", right, row)))
        return shapes

    def pad_rows(self, columns):
        """The row of each lifted gate contact. Along a run of n gates, the nets of gates that
        have p devices beside them keep the channel row, and the other nets take the rows of
        an empty p band in turn, so that two nets whose gates alternate each have a row."""
        geometry = self.geometry
        upper = [y for y in geometry.metal1_rows if y > geometry.gate_row]
        lifted = {}
        gates = sorted(column for column, bands in columns.items() if isinstance(bands.get("n"), Finger))
        runs = []
        for column in gates:
            if runs and column == runs[-1][-1] + 2:
                runs[-1].append(column)
            else:
                runs.append([column])
        for run in runs:
            free = {column for column in run if not any("p" in columns.get(column + step, {}) for step in (-1, 0, 1))}
            pinned = {columns[column]["n"].gate for column in run if column not in free}
            rows = {}
            # nets take the rows in one order throughout the cell, latch nodes first
            for column in sorted(run, key=lambda column: (-self.weights.get(columns[column]["n"].gate, 0),
                                                          columns[column]["n"].gate)):
                net = columns[column]["n"].gate
                if net not in rows:
                    taken = len([row for row in rows.values() if row != geometry.gate_row])
                    if net in pinned or not pinned and not rows:
                        rows[net] = geometry.gate_row
                    else:
                        rows[net] = upper[taken] if taken < len(upper) else geometry.gate_row
            for column in free:
                row = rows[columns[column]["n"].gate]
                if row != geometry.gate_row:
                    lifted[column] = row
        return lifted

    def joins(self, columns):
        """Columns whose n and p contacts of one net are joined by Metal1 across the channel, and
        the offset of each gate contact that stands off a join."""
        candidates = [column for column, bands in columns.items()
                      if not isinstance(bands.get("n", Finger), Finger) and bands.get("n") == bands.get("p")
                      and bands["n"] not in SUPPLIES]
        candidates.sort(key=lambda column: (-self.weights.get(columns[column]["n"], 0), column))
        gate_net = {}
        for column, bands in columns.items():
            for item in bands.values():
                if isinstance(item, Finger):
                    gate_net[column] = item.gate
        pitch = nm(self.geometry.pitch)
        least = CONT + 2 * CONT_IN_POLY + SPACE["GatPoly"]
        joins, shifts = set(), {}
        for column in candidates:
            wanted = dict(shifts)
            fits = True
            for side in (-1, 1):
                gate = column + side
                if gate in gate_net:
                    if wanted.get(gate, side * PAD_SHIFT) != side * PAD_SHIFT:
                        fits = False
                    # a contact off its column takes no via, so it leaves by Metal1 along the
                    # channel, which the next gate must not close unless it is of its own net
                    beyond = gate + 2 * side
                    if beyond in gate_net and gate_net[beyond] != gate_net[gate]:
                        fits = False
                    wanted[gate] = side * PAD_SHIFT
            for gate, net in gate_net.items():
                other = gate + 2
                if fits and other in gate_net and gate_net[other] != net:
                    if other * pitch + wanted.get(other, 0) - gate * pitch - wanted.get(gate, 0) < least:
                        fits = False
            if fits:
                joins.add(column)
                shifts = wanted
        return joins, shifts

    # routing

    def route(self):
        geometry = self.geometry
        units = dict(enumerate(self.placement.variants))
        chosen = {index: units[index][self.placed.flips[index]] for index in units}
        offsets = self.placement.pack(self.placed.order, self.placed.flips, self.extra)
        self.offsets = offsets
        self.chosen = chosen
        count = max(offsets[index] + chosen[index].width for index in chosen) + self.tail
        self.count = count
        sites = math.ceil(round((geometry.column(count - 1) + geometry.margin) / geometry.site, 6))
        self.canvas = Canvas(self.cell, self.template, sites)
        width = nm(self.canvas.width)
        self.width = width
        fixed = self.fixed_shapes(chosen, offsets, count, width=width)
        self.fixed = fixed
        nets = sorted({shape.net for shape in fixed if shape.net} | self.pins)
        pads = {node[1] for net, node in self.terminal_list if node[2] == geometry.gate_row}
        pads |= {node[1] for net, node in self.terminal_list if node[2] > geometry.gate_row}
        router = Router(self.cell, geometry, width, nets, self.arrangement.complements, pads)
        self.router = router
        for shape in fixed:
            router.commit_shape(shape, fixed=True)
        # the rails' own nodes
        groups = {}
        for net, node in self.terminal_list:
            groups.setdefault(net, []).append({router.node_of[node]})
        for first, second in self.bonds:
            for net, found in groups.items():
                joined = [group for group in found if router.node_of[first] in group or router.node_of[second] in group]
                if len(joined) == 2:
                    found.remove(joined[1])
                    joined[0] |= joined[1]
        for net in SUPPLIES:
            if net in groups:
                y = 0 if net == "VSS" else router.height
                groups[net].append({router.node_of[("Metal1", x, y)] for x in router.columns})
        self.groups = groups
        self.trees = {net: set() for net in groups}
        self.pin_at = {}
        self.pin_shapes = {}
        self.pin_pads = {}
        self.pin_history = {}

        # trunks, switching nets first and each in left-edge order
        order = self.trunk_order(net for net in groups if net not in SUPPLIES and len(groups[net]) > 1)
        self.trunks = {}
        self.trunk_items = {}
        if self.use_trunks:
            self.assign_trunks([net for net in order if self.extent(net)[1] - self.extent(net)[0] > TRUNK_SPAN])

        # the latch nodes link first, then the other nets, and each pin takes the crossing
        # nearest its net last, or first where the order is the other one
        latches = [net for net in order if self.weights.get(net) == WEIGHTS["latch"]]
        pins = [(self.pin, net) for net in sorted(self.pins, key=lambda net: (self.left(net), net))]
        links = ([(self.link, net) for net in latches] + [(self.link, net) for net in order if net not in latches]
                 + [(self.link, net) for net in SUPPLIES if net in groups and len(groups[net]) > 1])
        tasks = links + pins if self.pins_last else pins + links
        # a later try takes the nets of each kind in a shuffled order, fixed by its seed
        shuffle = random.Random(self.seed)
        if self.seed:
            kinds = {}
            for task, net in tasks:
                kinds.setdefault((task.__name__, self.weights.get(net, 0)), []).append((task, net))
            tasks = []
            for group in kinds.values():
                shuffle.shuffle(group)
                tasks.extend(group)
        for task, net in tasks:
            task(net)

        # routes that clash are taken up and routed again at a higher price, and each step
        # where they clashed keeps a share of it
        best, since = None, 0
        for _ in range(ROUNDS):
            clashing = self.clashing()
            if not clashing:
                return
            # a negotiation that has not gained for STALL rounds wants more room
            total = sum(len(steps) for steps in clashing.values())
            if best is None or total < best:
                best, since = total, 0
            else:
                since += 1
                if since >= STALL:
                    break
            for item in clashing.values():
                for step in item:
                    router.history[step] = router.history.get(step, 0.0) + HISTORY
            router.present *= PRESENT_GROWTH
            # each clashing net in turn is taken up and routed again while the others stay, so
            # that it sees them and steers round them; a net whose trunk clashed first takes the
            # cheapest lane free of clashes again, if any
            # where that has not gained for a round, every net is routed again, so that a net
            # that walls in the clashing ones moves too
            chosen = clashing if since < 1 else {net: clashing.get(net, set()) for net in {name for _, name in tasks}}
            again = sorted(chosen, key=lambda net: (-len(chosen[net]), net))
            if self.seed:
                shuffle.shuffle(again)
            for net in again:
                self.retrunk = set()
                self.rip(net, chosen[net])
                if net in self.retrunk:
                    choices = self.lane_options(net)
                    if choices:
                        self.claim(net, choices[0])
                for task, name in tasks:
                    if name == net:
                        task(net)
        clashing = self.clashing()
        if clashing:
            net = max(clashing, key=lambda net: (len(clashing[net]), net))
            steps = [step for found in clashing.values() for step in found]
            columns = sorted({self.column_of(router.items[step][0]) for step in steps})
            raise LinkError(net, self.column_of(router.items[min(clashing[net] or steps)][0]), "clash", columns)

    def clashing(self):
        """net -> the steps of its routes that clash with another net; a pin that clashes adds
        the first step of its net."""
        router = self.router
        found = {}
        for net, steps in router.routes.items():
            for item in steps:
                if router.clashes(item, router.owner[item][net], net):
                    found.setdefault(net, set()).add(item)
        # a notch of a net's own shapes that no fill can close counts as a clash of the steps
        # of that net beside it
        for net, steps in self.notches().items():
            found.setdefault(net, set()).update(steps)
        for net, shapes in self.pin_shapes.items():
            if self.clear(shapes, net):
                found.setdefault(net, set()).update(router.routes.get(net, [])[:1])
                # the crossing of a pin that clashes keeps a share of the price, like a step
                node = self.pin_at[net]
                self.pin_history[node] = self.pin_history.get(node, 0.0) + HISTORY
        return found

    def notches(self):
        """net -> its steps beside a notch of its own Metal1 or Metal2 that a fill would bring
        too near another net."""
        import klayout.db as db

        router = self.router
        regions = {}
        for shape in router.shapes:
            if shape.layer in ("Metal1", "Metal2") and shape.drawn and shape.net in router.routes:
                regions.setdefault((shape.net, shape.layer), db.Region()).insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
        found = {}

        def mark(net, layer, box):
            near = Shape(layer, box.left - SPACE[layer], box.bottom - SPACE[layer], box.right + SPACE[layer], box.top + SPACE[layer])
            for item in router.routes[net]:
                option = router.owner[item][net]
                if any(other.layer == layer and gap(near, other) == 0 for other in router.options[option]["shapes"]):
                    found.setdefault(net, set()).add(item)

        for (net, layer), region in regions.items():
            region.merge()
            # a piece under the minimum area that cannot be lengthened counts as well
            mine = [shape for shape in router.shapes if shape.layer == layer and shape.net == net and shape.drawn]
            for polygon in region.each():
                if polygon.area() >= AREA[layer]:
                    continue
                inside = [shape for shape in mine if polygon.bbox().contains(db.Point((shape.x0 + shape.x1) // 2, (shape.y0 + shape.y1) // 2))]
                if not self.lengthen(inside, AREA[layer] - polygon.area(), net, region, commit=False):
                    mark(net, layer, polygon.bbox())
            for pair in region.space_check(SPACE[layer]).each():
                box = pair.bbox()
                if box.width() <= 0 or box.height() <= 0:
                    continue
                fill = Shape(layer, box.left, box.bottom, box.right, box.top, net)
                if self.clear([fill], net) == set():
                    continue
                mark(net, layer, box)
        return found

    def rip(self, net, steps):
        """Take up the links and the pin of a net, and its trunk too where that clashes; such a
        net takes the cheapest lane free of clashes again, if any."""
        router = self.router
        trunk = self.trunk_items.get(net, set())
        if trunk & steps:
            trunk = set()
            self.trunk_items.pop(net, None)
            self.trunks.pop(net, None)
            self.retrunk.add(net)
        for item in router.routes.pop(net, []):
            if item in trunk:
                router.routes.setdefault(net, []).append(item)
                continue
            router.release(item, net)
        for shape in router.fills.pop(net, []):
            router.commit_shape(shape, sign=-1)
        for shape in self.pin_shapes.pop(net, []):
            router.commit_shape(shape, sign=-1)
        self.pin_at.pop(net, None)
        self.trees[net] = {node for item in trunk for node in router.items[item][:2]}

    def trunk_order(self, nets):
        """Switching nets first, and each weight in left-edge order."""
        return sorted(nets, key=lambda net: (-self.weights.get(net, 0), self.left(net), net))

    def left(self, net):
        info = self.router.node_info
        return min(info[node][1] for group in self.groups.get(net, []) for node in group)

    def extent(self, net):
        info = self.router.node_info
        xs = [info[node][1] for group in self.groups[net] for node in group]
        return min(xs), max(xs)

    def lanes(self):
        geometry = self.geometry
        found = [("Metal2", y) for y in geometry.metal2_rows] + [("Metal1", y) for y in geometry.metal1_rows]
        return found

    def lane_options(self, net, claimed=None):
        """(cost, layer, y, items) of every lane free along the net's extent that each of its
        terminals can reach past the trunks claimed so far, cheapest first."""
        router = self.router
        claimed = self.trunks if claimed is None else claimed
        low, high = self.extent(net)
        options = []
        for layer, y in self.lanes():
            xs = [x for x in router.xs if low <= x <= high and (layer, x, y) in router.node_of]
            items = []
            for left, right in zip(xs, xs[1:]):
                a, b = router.node_of[(layer, left, y)], router.node_of[(layer, right, y)]
                item = next((number for after, number in router.adjacent[a] if after == b), None)
                if item is None or item in router.owner or router.usable(item, net, strict=True) is None:
                    items = None
                    break
                items.append(item)
            if not items:
                continue
            if layer == "Metal2" and self.blocks(net, y, low, high, claimed):
                continue
            cost = LANE_BIAS.get((layer, y - self.geometry.gate_row), 0.0)
            if layer == "Metal2":
                cost += self.covered(net, y, low, high)
            for group in self.groups[net]:
                reach = self.reach(group, layer, y, net, claimed)
                if reach is None:
                    break
                cost += reach
            else:
                options.append((cost, layer, y, items))
        return sorted(options, key=lambda option: option[:3])

    def blocks(self, net, y, low, high, claimed):
        """Whether a Metal2 trunk would stand between a terminal of a net with a trunk and
        that trunk."""
        info = self.router.node_info
        margin = nm(self.geometry.pitch)
        for other, (other_layer, other_y, _, _) in claimed.items():
            if other == net:
                continue
            for group in self.groups[other]:
                _, x, row = info[min(group)]
                if low - margin <= x <= high + margin and min(row, other_y) < y < max(row, other_y):
                    return True
        return False

    def covered(self, net, y, low, high):
        """The price of a Metal2 trunk over the terminals of other nets on its row, whose via it
        takes: an n contact can still leave down by Metal1, a gate or p contact cannot."""
        info = self.router.node_info
        margin = nm(self.geometry.pitch)
        price = 0.0
        for other, groups in self.groups.items():
            if other == net or other in SUPPLIES:
                continue
            for group in groups:
                _, x, row = info[min(group)]
                if row == y and low - margin <= x <= high + margin:
                    price += COVER_COST["n" if row == self.geometry.n_row else "other"]
        return price

    def reach(self, group, layer, y, net, claimed):
        """The cost of a link from a terminal to a lane, straight up or down, or None where a
        trunk of another net on a Metal2 row on the way covers the terminal."""
        geometry = self.geometry
        _, x, row = self.router.node_info[min(group)]
        if layer == "Metal1" and row == y:
            return 0.0
        # the ways out of a terminal: Metal2 straight over it, and for an n contact also the
        # Metal2 row under the band, by way of Metal1
        starts = [(row, VIA_COST)]
        if row == geometry.n_row:
            below = geometry.metal1_rows[0]
            if layer == "Metal1" and y == below:
                return (row - below) / 1000
            starts.append((below, (row - below) / 1000 + VIA_COST))
        margin = nm(geometry.pitch)
        best = None
        for start, cost in starts:
            rows = [r for r in geometry.metal2_rows if min(start, y) <= r <= max(start, y) and not (layer == "Metal2" and r == y)]
            blocked = any(other != net and other_layer == "Metal2" and other_y in rows and other_low - margin <= x <= other_high + margin
                          for other, (other_layer, other_y, other_low, other_high) in claimed.items())
            if blocked:
                continue
            total = cost + abs(y - start) / 1000 + (VIA_COST if layer == "Metal1" else 0.0)
            if best is None or total < best:
                best = total
        return best

    def neighbouring(self, first, second):
        """Whether two lanes of overlapping trunks stand side by side or one over the other."""
        (layer, y, low, high), (other_layer, other_y, other_low, other_high) = first, second
        if other_low > high or low > other_high:
            return False
        pitch = nm(self.geometry.tracks["Metal1"]["pitch"])
        return y == other_y or (layer == other_layer and abs(y - other_y) <= pitch)

    def assign_trunks(self, order):
        """Each net in order takes its cheapest free lane; a complementary pair chooses its two
        lanes together, never neighbouring ones."""
        done = set()
        for net in order:
            if net in done:
                continue
            partner = self.router.partner.get(net)
            pair = [net] + ([partner] if partner in order and partner not in done else [])
            done.update(pair)
            if len(pair) == 1:
                choices = self.lane_options(net)
                if choices:
                    self.claim(net, choices[0])
                continue
            best = None
            for first in self.lane_options(pair[0]) + [None]:
                claimed = dict(self.trunks)
                if first:
                    claimed[pair[0]] = (first[1], first[2]) + self.extent(pair[0])
                for second in self.lane_options(pair[1], claimed) + [None]:
                    if first and second and (first[1:3] == second[1:3] or self.neighbouring(
                            (first[1], first[2]) + self.extent(pair[0]), (second[1], second[2]) + self.extent(pair[1]))):
                        continue
                    if first and second:
                        # the first lane must still be reachable past the second
                        again = dict(claimed)
                        again[pair[1]] = (second[1], second[2]) + self.extent(pair[1])
                        if any(self.reach(group, first[1], first[2], pair[0], again) is None for group in self.groups[pair[0]]):
                            continue
                    # a net without a trunk costs as much as a far lane
                    cost = (first[0] if first else UNTRUNKED) + (second[0] if second else UNTRUNKED)
                    if best is None or cost < best[0]:
                        best = (cost, first, second)
            for member, choice in zip(pair, best[1:]):
                if choice:
                    self.claim(member, choice)

    def claim(self, net, choice):
        router = self.router
        _, layer, y, items = choice
        for item in items:
            if router.usable(item, net, strict=True) is None:
                return
        for item in items:
            router.take(item, router.usable(item, net, strict=True)[0], net)
            router.routes.setdefault(net, []).append(item)
            self.trees[net] |= {router.items[item][0], router.items[item][1]}
        self.trunk_items[net] = set(items)
        self.trunks[net] = (layer, y) + self.extent(net)

    def link(self, net):
        router = self.router
        groups = [set(group) for group in self.groups[net]]
        tree = self.trees[net]
        if not tree:
            tree |= groups.pop(0)
        left = [group for group in groups if not group & tree]
        info = router.node_info
        while left:
            # the group nearest the tree goes first
            xs = [info[node][1] for node in tree]
            low, high = min(xs), max(xs)
            left.sort(key=lambda group: min(max(0, low - info[node][1], info[node][1] - high) for node in group))
            group = left.pop(0)
            found = router.route(net, group, tree)
            if found is None:
                column = self.column_of(next(iter(group)))
                raise LinkError(net, column)
            path, _ = found
            tree |= router.nodes(path) | group
            left = [other for other in left if not other & tree]

    def pin(self, net):
        router = self.router
        geometry = self.geometry
        groups = self.groups.get(net)
        if not groups:
            raise PlanError(f"{self.cell}: pin {net} has no terminal")
        # from the trunk where the net has one, else from any of its terminals
        tree = self.trees.setdefault(net, set())
        sources = set(tree) or set().union(*groups)
        # pins take the outer rows, where the Metal2 that they keep free crosses only the rows
        # at the cell's edge
        outer = (geometry.metal1_rows[0], geometry.metal1_rows[-1])
        crossings = {router.node_of[("Metal1", x, y)] for x in router.tracks for y in outer
                     if ("Metal1", x, y) in router.node_of}
        pads = {}

        def goal(node):
            if node not in pads:
                pads[node] = self.pin_pad(node, net)
            if pads[node] is None:
                return None
            # a landing on the middle rows takes a lane that the trunks need
            row = router.node_info[node][2]
            return (pads[node][1] + PIN_ROW_COST * min(abs(row - top), abs(row - bottom)) / pitch
                    + self.pin_history.get(node, 0.0))

        pitch = nm(geometry.tracks["Metal1"]["pitch"])
        top, bottom = geometry.metal1_rows[-1], geometry.metal1_rows[0]

        # a pad that leaves a notch against its own route is refused, and the route taken up
        for _ in range(RETRIES):
            before = set(router.routes.get(net, []))
            found = router.route(net, sources, crossings, goal)
            if found is None:
                raise LinkError(net, self.column_of(next(iter(sources))), "pin")
            path, end = found
            fills = self.fills_for([shape for shape in pads[end][0] if shape.drawn], net)
            if fills is not None:
                for fill in fills:
                    router.commit_shape(fill)
                    self.pin_shapes.setdefault(net, []).append(fill)
                break
            for item, _ in path:
                if item not in before and item in router.routes.get(net, []):
                    router.routes[net].remove(item)
                    router.release(item, net)
            pads[end] = None
        else:
            raise LinkError(net, self.column_of(next(iter(sources))), "pin")
        reached = router.nodes(path) | {end}
        tree |= reached
        for group in groups:
            if group & reached:
                tree |= group
        for shape in pads[end][0]:
            shape = Shape(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, net, shape.drawn)
            router.commit_shape(shape)
            self.pin_shapes.setdefault(net, []).append(shape)
        self.pin_pads[net] = pads[end][0][0]
        self.pin_at[net] = end

    def pin_pad(self, node, net):
        """The pin's Metal1 pad and the Metal2 that it keeps free on its vertical track, with the
        price of the choice. The block's router lands a via on the pin and lengthens its Metal2
        to the minimum area along the track, so the pin keeps that length free, up or down
        from the via."""
        router = self.router
        _, x, y = router.node_info[node]
        half = VIA // 2 + nm(RULES["V1.c1"])
        metal2 = M2_WIDTH // 2
        side = VIA // 2 + nm(RULES["V1.c"])
        end = VIA // 2 + nm(RULES["M2.c1"])
        length = -(-AREA["Metal2"] // M2_WIDTH)
        # the block's via on the pin keeps the cut spacing to every other cut, of its net too
        cut = rect("Via1", x, y, VIA // 2, VIA // 2, net, False)
        keeps = (Shape("Metal2", x - metal2, y - end, x + metal2, y - end + length, net, False),
                 Shape("Metal2", x - metal2, y + end - length, x + metal2, y + end, net, False))
        best = None
        for pad in (rect("Metal1", x, y, side, half, net), rect("Metal1", x, y, half, side, net)):
            for keep in keeps:
                clashes = self.clear([pad, cut, keep], net)
                if clashes is None:
                    continue
                price = len(clashes) * router.present
                if best is None or price < best[1]:
                    best = ([pad, keep, cut], price)
        return best

    def clear(self, shapes, net):
        """The other nets whose routes the shapes clash with, or None where they clash with a
        fixed shape of another net or cross the cell edge."""
        router = self.router
        found = set()
        for shape in shapes:
            if router.outside(shape):
                return None
            for other, fixed in router.placed.near(shape, M1_WIDE_SPACE):
                if other.layer != shape.layer:
                    continue
                if shape.layer == "Via1":
                    if gap(shape, other) < VIA_SPACE * VIA_SPACE and (other.x0, other.y0) != (shape.x0, shape.y0):
                        if fixed or other.net == net:
                            return None
                        found.add(other.net)
                    continue
                if other.net == net:
                    continue
                if gap(shape, other) < spacing(shape.layer, shape, other) ** 2:
                    if fixed:
                        return None
                    found.add(other.net)
        return found

    def column_of(self, node):
        _, x, _ = self.router.node_info[node]
        geometry = self.geometry
        return round((x - nm(geometry.margin)) / nm(geometry.pitch))

    def widen_all(self):
        """One more free column between every two units."""
        order = sorted(self.placed.order, key=lambda index: self.offsets[index])
        for index in order[1:]:
            self.extra[index] = self.extra.get(index, 0) + 1
        return len(order) - 1

    def widen(self, columns):
        """One more free column in each gap between units (or at a cell edge) nearest a column
        where room was needed; where a gap has widened for that column before, the next nearest."""
        order = sorted(self.placed.order, key=lambda index: self.offsets[index])
        chosen = []
        for column in sorted(set(columns)):
            gaps = [(self.offsets[index], index) for index in order] + [(self.count, None)]
            gaps.sort(key=lambda gap: (abs(gap[0] - column - 0.5), gap[0]))
            tried = self.widened.get(column, 0)
            self.widened[column] = tried + 1
            gap = gaps[tried % len(gaps)][1]
            if gap not in chosen:
                chosen.append(gap)
        for index in chosen:
            if index is None:
                self.tail += 1
            else:
                self.extra[index] = self.extra.get(index, 0) + 1
        return len(chosen)

    # drawing

    def close(self):
        """Fill the notches and holes that the shapes of one net leave on a layer, where the
        fill keeps the spacing to every other net."""
        import klayout.db as db

        router = self.router
        for layer in ("Metal1", "Metal2"):
            for net in sorted({shape.net for shape in router.shapes if shape.layer == layer and shape.drawn and shape.net}):
                for _ in range(GROWTHS):
                    region = db.Region()
                    for shape in router.shapes:
                        if shape.layer == layer and shape.net == net and shape.drawn:
                            region.insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
                    region.merge()
                    boxes = [pair.bbox() for pair in region.space_check(SPACE[layer]).each()]
                    boxes += [db.Polygon(list(polygon.each_point_hole(index))).bbox()
                              for polygon in region.each() for index in range(polygon.holes())]
                    boxes = [box for box in boxes if not box.empty() and box.width() > 0 and box.height() > 0]
                    if not boxes:
                        break
                    for box in boxes:
                        fill = filler(layer, (box.left, box.bottom, box.right, box.top), net)
                        if self.clear([fill], net) == set():
                            router.commit_shape(fill)
                        else:
                            raise LinkError(net, self.column_of_x(box.left), f"{layer} notch")

    def grow(self):
        """Lengthen every piece of Metal1 and Metal2 under its minimum area along one of its
        shapes, where that keeps the spacing to every other net."""
        import klayout.db as db

        router = self.router
        self.close()
        for layer, least in AREA.items():
            for net in sorted({shape.net for shape in router.shapes if shape.layer == layer and shape.drawn and shape.net}):
                for _ in range(GROWTHS):
                    region = db.Region()
                    mine = [shape for shape in router.shapes if shape.layer == layer and shape.net == net and shape.drawn]
                    for shape in mine:
                        region.insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
                    small = [polygon for polygon in region.merged().each() if polygon.area() < least]
                    if not small:
                        break
                    polygon = small[0]
                    inside = [shape for shape in mine if polygon.bbox().contains(db.Point((shape.x0 + shape.x1) // 2, (shape.y0 + shape.y1) // 2))]
                    if not self.lengthen(sorted(inside, key=lambda shape: -(shape.x1 - shape.x0) * (shape.y1 - shape.y0)),
                                         least - polygon.area(), net, region.merged()):
                        box = polygon.bbox()
                        raise LinkError(net, self.column_of_x(box.left), f"{layer} area")

    def lengthen(self, shapes, deficit, net, region, commit=True):
        import klayout.db as db

        router = self.router
        for shape in shapes:
            across_x, across_y = shape.x1 - shape.x0, shape.y1 - shape.y0
            least = WIDTH[shape.layer]
            up = max(-(-deficit // across_x) + 5, least)
            up = -(-up // 5) * 5
            side = max(-(-deficit // across_y) + 5, least)
            side = -(-side // 5) * 5
            for candidate in (Shape(shape.layer, shape.x0, shape.y1, shape.x1, shape.y1 + up, net),
                              Shape(shape.layer, shape.x0, shape.y0 - up, shape.x1, shape.y0, net),
                              Shape(shape.layer, shape.x1, shape.y0, shape.x1 + side, shape.y1, net),
                              Shape(shape.layer, shape.x0 - side, shape.y0, shape.x0, shape.y1, net)):
                added = db.Region(db.Box(candidate.x0, candidate.y0, candidate.x1, candidate.y1)) - region
                if added.area() < deficit:
                    continue
                if self.clear([candidate], net) == set() and not self.notch(candidate, net):
                    if commit:
                        router.commit_shape(candidate)
                    return True
        return False

    def fills_for(self, shapes, net):
        """The fills that close the gaps which shapes leave against their own net within the
        spacing, or None where a fill would come too near another net."""
        fills = []
        for shape in shapes:
            own = [other for other, _ in self.router.placed.near(shape, SPACE[shape.layer] + 300)
                   if other.net == net and other.layer == shape.layer and other.drawn]
            for other in own:
                if 0 < gap(shape, other) < spacing(shape.layer, shape, other) ** 2:
                    box = between(shape, other)
                    if covered(box, own + shapes + fills):
                        continue
                    if diagonal(shape, other):
                        return None
                    fill = filler(shape.layer, box, net, (shape, other))
                    if self.clear([fill], net) != set():
                        return None
                    fills.append(fill)
        return fills

    def notch(self, shape, net):
        """Whether a shape comes within the spacing of its own net with a gap left open."""
        own = [other for other, _ in self.router.placed.near(shape, SPACE[shape.layer] + 300)
               if other.net == net and other.layer == shape.layer and other.drawn]
        return any(0 < gap(shape, other) < spacing(shape.layer, shape, other) ** 2 and not covered(between(shape, other), own + [shape])
                   for other in own)

    def column_of_x(self, x):
        geometry = self.geometry
        return max(0, round((x - nm(geometry.margin)) / nm(geometry.pitch)))

    def audit(self):
        """Width and spacing of the merged metal and poly, and the spacing of the cuts, as the
        kit's deck measures them."""
        import klayout.db as db

        found = []
        shapes = [shape for shape in self.router.shapes if shape.drawn]
        for layer in ("GatPoly", "Metal1", "Metal2", "Via1"):
            region = db.Region()
            for shape in shapes:
                if shape.layer == layer:
                    region.insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
            region.merge()
            checks = [("space", region.space_check(SPACE[layer]))]
            if layer in WIDTH:
                checks.append(("width", region.width_check(WIDTH[layer])))
            if layer in AREA:
                checks.append(("area", [polygon for polygon in region.each() if polygon.area() < AREA[layer]]))
            for rule, errors in checks:
                for error in (errors.each() if hasattr(errors, "each") else errors):
                    centre = error.bbox().center()
                    found.append(f"{layer} {rule} at {centre.x / 1000:.3f}, {centre.y / 1000:.3f}")
        return found

    def draw(self):
        from attune.plan import Pin, Rect

        self.grow()
        problems = self.audit()
        if problems:
            # a try whose fills leave a rule broken gives way to the next try, as a clash does
            columns = sorted({self.column_of_x(round(float(problem.split(" at ")[1].split(",")[0]) * 1000)) for problem in problems})
            raise LinkError("rules", columns[0], "audit", columns, problems)
        canvas = self.canvas
        canvas.frame()
        for shape in self.router.shapes:
            if not shape.drawn or shape.layer == "Metal1" and shape.net in SUPPLIES and shape.x0 == 0 and shape.x1 == self.width:
                continue
            canvas.rect(shape.layer, shape.x0 / 1000, shape.y0 / 1000, shape.x1 / 1000, shape.y1 / 1000, shape.net)
        for unit in self.chosen.values():
            for columns in unit.items.values():
                for item in columns.values():
                    if isinstance(item, Finger):
                        x = self.geometry.column(item.column)
                        canvas.plan.devices.append(PlacedDevice(item.device, item.kind, x, item.y0, item.y1, RULES["Gat.a"]))
        for net in sorted(self.pin_at):
            pad = self.pin_pads[net]
            canvas.plan.pins.append(Pin(net, Rect("Metal1.pin", pad.x0 / 1000, pad.y0 / 1000, pad.x1 / 1000, pad.y1 / 1000, net)))
        canvas.plan.report = self.report()
        return canvas.plan

    def report(self):
        """Span of each net in columns and its wiring estimate from the drawn lengths, and the
        nets and free lanes of each cut of the placement."""
        spans = {}
        for net, (low, high) in sorted(self.spans.items()):
            spans[net] = {"from": low, "to": high, "weight": self.weights.get(net, 0)}
        import klayout.db as db

        # each net's merged shapes by layer, its gates over Activ left out, since they are the
        # channels of its devices
        activ = db.Region()
        regions = {}
        for shape in self.router.shapes:
            box = db.Box(shape.x0, shape.y0, shape.x1, shape.y1)
            if shape.layer == "Activ":
                activ.insert(box)
            elif shape.drawn and shape.net and shape.net not in SUPPLIES and shape.layer in CAPACITANCE:
                regions.setdefault((shape.net, shape.layer), db.Region()).insert(box)
        estimate = {}
        for (net, layer), region in sorted(regions.items()):
            region = region.merged()
            if layer == "GatPoly":
                region -= activ
            area, edge = CAPACITANCE[layer]
            value = (area * region.area() / 1e6 + edge * region.perimeter() / 1000) / 1000
            estimate[net] = estimate.get(net, 0.0) + value
        placed = self.placed
        _, overflow, worst, width, _, _, _ = self.placement.evaluate(placed.order, placed.flips)
        return {"spans": spans, "wiring_fF": {net: round(value, 3) for net, value in sorted(estimate.items())},
                "columns": self.count, "placed_columns": placed.width, "cost": placed.cost,
                "worst_cut": {"column": worst[1], "nets": worst[0], "lanes": worst[2]},
                "order": [self.units[index].name for index in placed.order], "flips": list(placed.flips)}

def plan(cell, template, topology, sizes, arrangement):
    """sizes maps each device to (width, fingers)."""
    return planned(cell, template, topology, sizes, arrangement).drawn


def planned(cell, template, topology, sizes, arrangement):
    """The planner of a cell after its plan is drawn, the plan in its attribute drawn."""
    planner = Planner(cell, template, topology, sizes, arrangement)
    planner.place()
    limit = math.floor(planner.placed.width * WIDEN_SHARE)
    needed = []
    added = 0
    for round_ in itertools.count():
        failure = None
        for trunks, joins, pins_last, seed in VARIANTS[:FIRST_VARIANTS if round_ == 0 else None]:
            planner.use_trunks, planner.use_joins, planner.pins_last, planner.seed = trunks, joins, pins_last, seed
            try:
                planner.route()
                planner.drawn = planner.draw()
                return planner
            except LinkError as error:
                failure = failure or error
        net, column = failure.args[0], failure.args[1]
        columns = failure.args[3] if len(failure.args) > 3 else [column]
        needed.append(f"{net} at column {column}")
        # the first time, every gap between units takes a column, since the clashes of a
        # crowded cell move about as it grows; later only the gaps where room was needed
        if round_ == 0 and len(planner.units) > 1:
            added += planner.widen_all()
        else:
            added += planner.widen(columns)
        if added > limit:
            raise PlanError(f"{cell}: widening by more than a quarter of its {planner.placed.width} columns;"
                            f" room was needed for {', '.join(needed)}")
