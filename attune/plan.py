from dataclasses import dataclass, field

from attune.rules import RULES, snap


class PlanError(Exception):
    pass


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise PlanError(f"empty {self.layer} rectangle {self.x0},{self.y0} {self.x1},{self.y1}")


@dataclass(frozen=True)
class PlacedDevice:
    # the channel of one transistor: gate centre x, channel from y0 to y1 (the width)
    name: str
    kind: str
    x: float
    y0: float
    y1: float
    length: float


@dataclass(frozen=True)
class Pin:
    net: str
    rect: Rect
    use: str = "SIGNAL"


@dataclass
class Plan:
    cell: str
    width: float
    height: float
    rects: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    off_grid: list = field(default_factory=list)
    report: dict = field(default_factory=dict)

    def layers(self):
        return sorted({rect.layer for rect in self.rects})

    def to_dict(self):
        return {
            "cell": self.cell,
            "width": self.width,
            "height": self.height,
            "rects": [[r.layer, r.x0, r.y0, r.x1, r.y1, r.net] for r in self.rects],
            "devices": [[d.name, d.kind, d.x, d.y0, d.y1, d.length] for d in self.devices],
            "pins": [[p.net, p.use, p.rect.layer, p.rect.x0, p.rect.y0, p.rect.x1, p.rect.y1] for p in self.pins],
            "off_grid": list(self.off_grid),
            "report": self.report,
        }

    @classmethod
    def from_dict(cls, data):
        plan = cls(data["cell"], data["width"], data["height"])
        plan.rects = [Rect(*entry) for entry in data["rects"]]
        plan.devices = [PlacedDevice(*entry) for entry in data["devices"]]
        plan.pins = [Pin(net, Rect(layer, x0, y0, x1, y1, net), use) for net, use, layer, x0, y0, x1, y1 in data["pins"]]
        plan.off_grid = list(data.get("off_grid", []))
        plan.report = dict(data.get("report", {}))
        return plan


class Canvas:
    """Rule-driven drawing steps on the row template; every coordinate is snapped to the 5 nm grid."""

    def __init__(self, cell, template, sites):
        row = template["row"]
        wells = template["wells"]
        rails = template["rails"]
        self.height = row["height"]
        self.width = snap(sites * row["site_width"])
        self.plan = Plan(cell, self.width, self.height)
        self.nwell_bottom = wells["nwell_bottom"]
        self.psd_bottom = wells["psd_bottom"]
        self.psd_top = wells["psd_top"]
        self.nwell_top = wells["nwell_top"]
        self.nwell_overhang = wells["nwell_overhang"]
        self.psd_overhang = wells["psd_overhang"]
        self.rail_width = rails["width"]
        self.length = RULES["Gat.a"]

        # device bands from the well edges
        self.n_top = snap(self.nwell_bottom - RULES["NW.d"])
        self.p_bottom = snap(max(self.nwell_bottom + RULES["NW.c"], self.psd_bottom + RULES["pSD.i"]))
        self.p_gate_top = snap(self.psd_top - RULES["pSD.i"])

    def rect(self, layer, x0, y0, x1, y1, net=""):
        rect = Rect(layer, snap(x0), snap(y0), snap(x1), snap(y1), net)
        self.plan.rects.append(rect)
        return rect

    def check_width(self, kind, width):
        # poly ends keep Gat.d to the substrate ties of attune_tap, which reach 0.23 um into the row
        if kind == "nmos" and width > self.n_top - 0.30 - RULES["Gat.c"] + 1e-9:
            raise PlanError(f"{self.plan.cell}: nMOS width {width} um does not fit the n band")
        if kind == "pmos" and self.p_bottom + width > self.p_gate_top + 1e-9:
            raise PlanError(f"{self.plan.cell}: pMOS width {width} um does not fit under pSD.i")

    def band(self, kind, width):
        # nMOS hang from the n band top, pMOS stand on the p band bottom
        if kind == "nmos":
            return snap(self.n_top - width), self.n_top
        return self.p_bottom, snap(self.p_bottom + width)

    def device(self, name, kind, x, width, left, right):
        """A gate at x whose source and drain contact columns sit at left and right."""
        self.check_width(kind, width)
        y0, y1 = self.band(kind, width)
        self.rect("Activ", left, y0, right, y1)
        self.plan.devices.append(PlacedDevice(name, kind, snap(x), y0, y1, self.length))
        return y0, y1

    def gate(self, x, y0, y1, net=""):
        half = self.length / 2
        self.rect("GatPoly", x - half, y0, x + half, y1, net)

    def contacts(self, kind, x, height, net="", align="middle"):
        """Diffusion contacts in a column whose Activ is at least height tall; returns the Metal1 span.

        With align "edge" the contacts sit at the Activ edge nearest the channel, which leaves
        room under an nMOS island for Metal1 lanes."""
        cont = RULES["Cnt.a"]
        enclosure = RULES["Cnt.c"]
        pitch = cont + RULES["Cnt.b"]
        height = max(height, cont + 2 * enclosure)
        y0, y1 = self.band(kind, height)
        half = cont / 2 + enclosure
        self.rect("Activ", x - half, y0, x + half, y1)
        count = max(1, int((height - 2 * enclosure + RULES["Cnt.b"]) / pitch + 1e-9))
        middle = (y0 + y1) / 2
        if align == "edge":
            span = (count - 1) * pitch + cont
            middle = y1 - enclosure - span / 2 if kind == "nmos" else y0 + enclosure + span / 2
        first = middle - (count - 1) * pitch / 2
        centres = [snap(first + index * pitch) for index in range(count)]
        for centre in centres:
            self.rect("Cont", x - cont / 2, centre - cont / 2, x + cont / 2, centre + cont / 2, net)
        low = snap(centres[0] - cont / 2 - RULES["M1.c1"])
        high = snap(centres[-1] + cont / 2 + RULES["M1.c1"])
        return low, high

    def poly_contact(self, x, y, net="", endcap="y"):
        cont = RULES["Cnt.a"] / 2
        pad = cont + RULES["Cnt.d"]
        self.rect("GatPoly", x - pad, y - pad, x + pad, y + pad, net)
        self.rect("Cont", x - cont, y - cont, x + cont, y + cont, net)
        cap = RULES["M1.c1"]
        if endcap == "y":
            return self.rect("Metal1", x - cont, y - cont - cap, x + cont, y + cont + cap, net)
        return self.rect("Metal1", x - cont - cap, y - cont, x + cont + cap, y + cont, net)

    def via1(self, x, y, net=""):
        via = RULES["V1.a"] / 2
        self.rect("Via1", x - via, y - via, x + via, y + via, net)
        side = via + RULES["V1.c"]
        cap = via + RULES["V1.c1"]
        self.rect("Metal1", x - side, y - cap, x + side, y + cap, net)
        side2 = via + RULES["M2.c"]
        cap2 = via + RULES["M2.c1"]
        self.rect("Metal2", x - side2, y - cap2, x + side2, y + cap2, net)

    def pin(self, net, x0, y0, x1, y1, use="SIGNAL"):
        rect = self.rect("Metal1", x0, y0, x1, y1, net)
        self.plan.pins.append(Pin(net, Rect("Metal1.pin", rect.x0, rect.y0, rect.x1, rect.y1, net), use))
        return rect

    def frame(self):
        """Rails, wells, implant and boundary, the same in every cell of the template."""
        half = self.rail_width / 2
        self.pin("VSS", 0, -half, self.width, half, "GROUND")
        self.pin("VDD", 0, self.height - half, self.width, self.height + half, "POWER")
        self.rect("NWell", -self.nwell_overhang, self.nwell_bottom, self.width + self.nwell_overhang, self.nwell_top)
        self.rect("pSD", -self.psd_overhang, self.psd_bottom, self.width + self.psd_overhang, self.psd_top)
        self.rect("prBoundary", 0, 0, self.width, self.height)
