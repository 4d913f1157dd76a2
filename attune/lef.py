from itertools import combinations
from pathlib import Path

import klayout.db as db

BOUNDARY = (189, 4)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
VIA1 = (19, 0)
RAILS = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _labels(layout, cell):
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in db.RecursiveShapeIterator(layout, cell, index).each():
            if not shape.shape().is_text():
                continue
            text = shape.shape().text.transformed(shape.trans())
            if (info.layer, info.datatype) != METAL1_TEXT:
                raise LefError(f"label {text.string} on layer {info.layer}/{info.datatype}, pin labels go on 8/25")
            labels.append(text)
    return labels


def _pins(layout, cell):
    shapes = list(_region(layout, cell, METAL1_PIN).each())
    labels = _labels(layout, cell)
    for text in labels:
        if not any(shape.inside(text.position()) for shape in shapes):
            raise LefError(f"label {text.string} lies outside every pin shape")

    pins = {}
    for shape in shapes:
        names = sorted({text.string for text in labels if shape.inside(text.position())})
        if len(names) != 1:
            found = f"labels {', '.join(names)}" if names else "no label"
            raise LefError(f"pin shape at {shape.bbox().to_dtype(layout.dbu)} has {found}")
        pins.setdefault(names[0], db.Region()).insert(shape)
    return pins


def _net_metal2(layout, cell, metal1, port):
    """Metal2 joined to the port through Via1, also by way of Metal1 away from the pin."""
    metal2 = _region(layout, cell, METAL2)
    via1 = _region(layout, cell, VIA1)
    net_metal1 = port
    net_metal2 = db.Region()
    while True:
        found_metal2 = metal2.overlapping(via1.overlapping(net_metal1))
        found_metal1 = (metal1.overlapping(via1.overlapping(found_metal2)) + port).merged()
        if found_metal2.count() == net_metal2.count() and found_metal1.count() == net_metal1.count():
            return found_metal2
        net_metal1, net_metal2 = found_metal1, found_metal2


def _rects(region, dbu, indent):
    lines = []
    for polygon in region.decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise LefError(f"shape {polygon.to_dtype(dbu)} is not a rectangle")
        box = polygon.bbox()
        corners = " ".join(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))
        lines.append(f"{indent}RECT {corners} ;")
    return lines


def _read(gds_path, cell):
    if not Path(gds_path).is_file():
        raise LefError("file not found")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"cannot read GDS: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"no cell named {cell}")
    return layout, top


def write_lef(gds_path, cell, site="attune_site", directions=None):
    try:
        return _write(gds_path, cell, site, directions or {})
    except LefError as error:
        raise LefError(f"{gds_path}: {error}") from None


def _write(gds_path, cell, site, directions):
    layout, top = _read(gds_path, cell)
    dbu = layout.dbu

    boundary = _region(layout, top, BOUNDARY)
    if boundary.is_empty():
        raise LefError(f"{cell} has no prBoundary (189/4)")
    size = boundary.bbox()
    if size.left != 0 or size.bottom != 0:
        raise LefError(f"prBoundary of {cell} starts at {size.left * dbu:.3f} {size.bottom * dbu:.3f}, not 0 0")

    pins = _pins(layout, top)
    missing = sorted(set(RAILS) - set(pins)) + sorted(set(directions) - set(pins))
    if missing:
        raise LefError(f"{cell} has no pin {', '.join(missing)}")
    undirected = sorted(set(pins) - set(RAILS) - set(directions))
    if undirected:
        raise LefError(f"no direction given for pin {', '.join(undirected)}")

    metal1 = _region(layout, top, METAL1)
    ports = {name: metal1.interacting(shapes) for name, shapes in pins.items()}
    for name, port in ports.items():
        if port.is_empty():
            raise LefError(f"pin {name} has no Metal1 under its pin shape")
    for first, second in combinations(sorted(ports), 2):
        if not (ports[first] & ports[second]).is_empty():
            raise LefError(f"Metal1 joins pins {first} and {second}")

    # Metal2 of a pin's net belongs to its port, because an OBS over the net's own wire
    # leaves the router no access point on the pin
    port_metal2 = {name: _net_metal2(layout, top, metal1, port) for name, port in ports.items()}
    for first, second in combinations(sorted(ports), 2):
        if not (port_metal2[first] & port_metal2[second]).is_empty():
            raise LefError(f"Metal2 joins pins {first} and {second}")

    # the cuts are given too, so that the router keeps V1.b to them and lands no second via on one
    via1 = _region(layout, top, VIA1)
    port_via1 = {name: via1.overlapping(port_metal2[name]) for name in ports}

    lines = [
        f"# written by attune build from {cell} in {Path(gds_path).name}",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {size.width() * dbu:.3f} BY {size.height() * dbu:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    # schematic order: signal pins as given, then the rails
    order = [name for name in directions if name in pins] + [name for name in RAILS if name in pins]
    for name in order:
        if name in RAILS:
            header = ["    DIRECTION INOUT ;", f"    USE {RAILS[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            header = [f"    DIRECTION {directions[name]} ;", "    USE SIGNAL ;"]
        lines += [f"  PIN {name}", *header, "    PORT", "      LAYER Metal1 ;"]
        lines += _rects(ports[name], dbu, " " * 8)
        if not port_metal2[name].is_empty():
            lines += ["      LAYER Via1 ;", *_rects(port_via1[name], dbu, " " * 8)]
            lines += ["      LAYER Metal2 ;", *_rects(port_metal2[name], dbu, " " * 8)]
        lines += ["    END", f"  END {name}"]

    pin_shapes = db.Region()
    for shapes in pins.values():
        pin_shapes += shapes
    metal2 = _region(layout, top, METAL2)
    pin_metal2 = db.Region()
    for region in port_metal2.values():
        pin_metal2 += region
    pin_via1 = db.Region()
    for region in port_via1.values():
        pin_via1 += region
    obstructions = [("Metal1", metal1.not_interacting(pin_shapes)), ("Via1", via1 - pin_via1),
                    ("Metal2", metal2 - pin_metal2)]
    if any(not region.is_empty() for _, region in obstructions):
        lines.append("  OBS")
        for layer, region in obstructions:
            if not region.is_empty():
                lines += [f"    LAYER {layer} ;", *_rects(region, dbu, " " * 6)]
        lines.append("  END")

    lines.append(f"END {cell}")
    return "\n".join(lines) + "\n"
