from attune.rules import RULES
MOSFETS = {"nmos": "sg13g2_lv_nmos", "pmos": "sg13g2_lv_pmos"}
VIAS = ("Cont", "Via1")
BULKS = {"nmos": ("GROUND", "VSS"), "pmos": ("POWER", "VDD")}


class WriterError(Exception):
    pass


def available():
    try:
        import c4m.pdk.ihpsg13g2  # noqa: F401
    except ImportError:
        return False
    return True


def reason(error):
    return str(error) or type(error).__name__


def centre(rect):
    return (rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2


def inside(rect, x, y):
    return rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1


def subtract(box, hole):
    """The parts of box (x0, y0, x1, y1) outside hole, as up to four boxes."""
    x0, y0, x1, y1 = box
    hx0, hy0, hx1, hy1 = hole
    if hx0 >= x1 or hx1 <= x0 or hy0 >= y1 or hy1 <= y0:
        return [box]
    parts = []
    if hy0 > y0:
        parts.append((x0, y0, x1, hy0))
    if hy1 < y1:
        parts.append((x0, hy1, x1, y1))
    low, high = max(y0, hy0), min(y1, hy1)
    if hx0 > x0:
        parts.append((x0, low, hx0, high))
    if hx1 < x1:
        parts.append((hx1, low, x1, high))
    return parts


def gate_net(plan, device):
    middle = (device.y0 + device.y1) / 2
    for rect in plan.rects:
        if rect.layer == "GatPoly" and rect.net and inside(rect, device.x, middle):
            return rect.net
    return f"{device.name}_gate"


def side_net(plan, device, side):
    # the nearest named contact on that side whose centre lies within the channel height
    nearest = None
    for rect in plan.rects:
        if rect.layer != "Cont" or not rect.net:
            continue
        x, y = centre(rect)
        distance = (x - device.x) * side
        if distance > 0 and device.y0 <= y <= device.y1 and (nearest is None or distance < nearest[0]):
            nearest = (distance, rect.net)
    if nearest is None:
        return f"{device.name}_{'source' if side < 0 else 'drain'}"
    return nearest[1]


def bulk_net(plan, kind):
    use, default = BULKS[kind]
    for pin in plan.pins:
        if pin.use == use:
            return pin.net
    return default


def cont_bottom(plan, rect):
    x, y = centre(rect)
    under = {other.layer for other in plan.rects if other.layer in ("Activ", "GatPoly") and inside(other, x, y)}
    if len(under) != 1:
        found = " and ".join(sorted(under)) or "neither Activ nor GatPoly"
        raise WriterError(f"{plan.cell}: Cont at {x:.3f}, {y:.3f} lies on {found}")
    return under.pop()


def orientation(plan, rect, layer, pad):
    """"wide" or "tall" after the plan's pad of layer centred on a cut, or None where it has none.

    pad is the short and the long side of the pad at its least enclosure."""
    x, y = centre(rect)
    for other in plan.rects:
        if other.layer != layer or other is rect:
            continue
        if abs(centre(other)[0] - x) < 1e-6 and abs(centre(other)[1] - y) < 1e-6:
            width, height = round(other.x1 - other.x0, 3), round(other.y1 - other.y0, 3)
            if (width, height) == pad[::-1]:
                return "wide"
            if (width, height) == pad:
                return "tall"
    return None


def draw(plan, path):
    for device in plan.devices:
        if device.kind not in MOSFETS:
            raise WriterError(f"{plan.cell}: device {device.name} has unknown kind {device.kind!r}")

    try:
        from c4m.pdk import ihpsg13g2 as kit
        from pdkmaster.io.klayout import export2db
        from pdkmaster.technology import geometry
    except ImportError as error:
        raise WriterError(f"{plan.cell}: PDKMaster is not installed ({error})") from error

    primitives = kit.tech.primitives
    known = {primitive.name for primitive in primitives}
    circuit = kit.cktfab.new_circuit(name=plan.cell)
    boundary = geometry.Rect(left=0.0, bottom=0.0, right=plan.width, top=plan.height)
    layouter = kit.layoutfab.new_circuitlayouter(circuit=circuit, boundary=boundary)
    layout = layouter.layout
    external = {pin.net for pin in plan.pins}
    nets = {}

    def primitive(layer):
        if layer not in known:
            raise WriterError(f"{plan.cell}: layer {layer} is not a PDKMaster primitive")
        return primitives[layer]

    def net(name):
        if not name:
            return None
        if name not in nets:
            nets[name] = circuit.new_net(name=name, external=name in external)
        return nets[name]

    # transistors
    footprints = []
    for device in plan.devices:
        width = round(device.y1 - device.y0, 6)
        try:
            mosfet = primitives[MOSFETS[device.kind]]
            instance = circuit.instantiate(mosfet, name=device.name, w=width, l=device.length)
            terminals = {
                "sourcedrain1": side_net(plan, device, -1),
                "sourcedrain2": side_net(plan, device, 1),
                "gate": gate_net(plan, device),
                "bulk": bulk_net(plan, device.kind),
            }
            for port, name in terminals.items():
                net(name).childports += instance.ports[port]
            placed = layouter.place(instance, x=device.x, y=(device.y0 + device.y1) / 2)
            activ = placed.bounds(mask=primitives["Activ"].mask)
        except Exception as error:
            raise WriterError(
                f"{plan.cell}: PDKMaster cannot draw {device.kind} {device.name}"
                f" (w {width} um, l {device.length} um): {reason(error)}"
            ) from error
        footprints.append((activ.left, activ.bottom, activ.right, activ.top))

    # contacts and vias
    for rect in plan.rects:
        if rect.layer not in VIAS:
            continue
        x, y = centre(rect)
        via = primitive(rect.layer)
        params = {"bottom": primitive(cont_bottom(plan, rect))} if rect.layer == "Cont" else {}
        # the planner checked its pads in one orientation, which the writer keeps
        if rect.layer == "Via1":
            cut = RULES["V1.a"]
            params["bottom_enclosure"] = orientation(plan, rect, "Metal1", (round(cut + 2 * RULES["V1.c"], 3), round(cut + 2 * RULES["V1.c1"], 3)))
            params["top_enclosure"] = orientation(plan, rect, "Metal2", (round(max(cut + 2 * RULES["M2.c"], RULES["M2.a"]), 3), round(cut + 2 * RULES["M2.c1"], 3)))
        else:
            cont = RULES["Cnt.a"]
            params["top_enclosure"] = orientation(plan, rect, "Metal1", (cont, round(cont + 2 * RULES["M1.c1"], 3)))
        try:
            if rect.net:
                layouter.add_wire(net=net(rect.net), wire=via, x=x, y=y, **params)
            else:
                layout.add_primitive(via, x=x, y=y, **params)
        except Exception as error:
            raise WriterError(
                f"{plan.cell}: PDKMaster cannot draw {rect.layer} at {x:.3f}, {y:.3f}: {reason(error)}"
            ) from error

    # plain shapes, Activ minus the transistors
    for rect in plan.rects:
        if rect.layer in VIAS:
            continue
        layer = primitive(rect.layer)
        boxes = [(rect.x0, rect.y0, rect.x1, rect.y1)]
        if rect.layer == "Activ":
            for footprint in footprints:
                boxes = [part for box in boxes for part in subtract(box, footprint)]
        for x0, y0, x1, y1 in boxes:
            shape = geometry.Rect(left=x0, bottom=y0, right=x1, top=y1)
            layout.add_shape(layer=layer, net=net(rect.net), shape=shape)

    # pins
    for pin in plan.pins:
        rect = pin.rect
        shape = geometry.Rect(left=rect.x0, bottom=rect.y0, right=rect.x1, top=rect.y1)
        layout.add_shape(layer=primitive(rect.layer), net=net(pin.net), shape=shape)

    # the kit's own cells carry their outline on prBoundary.boundary (189/4), not on the
    # drawing datatype that c4m maps it to, so the outline is moved there to line up with them
    layers = {**kit.gds_layers, "prBoundary": (189, 4)}
    try:
        gds = export2db(
            layout, gds_layers=layers, textgds_layers=kit.textgds_layers,
            cell_name=plan.cell, add_pin_label=True, merge=True,
        )
        gds.write(str(path))
    except Exception as error:
        raise WriterError(f"{plan.cell}: PDKMaster export to {path} failed: {reason(error)}") from error
