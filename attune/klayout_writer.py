import klayout.db as db

from attune.rules import LAYERS

DBU = 0.001


def _box(rect):
    return db.DBox(rect.x0, rect.y0, rect.x1, rect.y1)


def draw(plan, path):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(plan.cell)
    index = {}

    def layer(name):
        if name not in index:
            number, datatype = LAYERS[name]
            index[name] = layout.layer(number, datatype)
        return index[name]

    for rect in plan.rects:
        cell.shapes(layer(rect.layer)).insert(_box(rect))

    for pin in plan.pins:
        box = _box(pin.rect)
        cell.shapes(layer("Metal1.pin")).insert(box)
        cell.shapes(layer("Metal1.text")).insert(db.DText(pin.net, db.DTrans(box.center().x, box.center().y)))

    # merge each layer, so that both writers leave the same polygons
    for name, number in index.items():
        if name == "Metal1.text":
            continue
        region = db.Region(cell.shapes(number)).merged()
        cell.shapes(number).clear()
        cell.shapes(number).insert(region)
    layout.write(str(path))
