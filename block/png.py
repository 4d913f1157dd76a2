import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# GDS layer and datatype: colour and stipple; the cells' insides are drawn faint, the routing bright
STYLE = {
    (1, 0): (0x2a6b2a, 1),
    (5, 0): (0x8a2a2a, 1),
    (8, 0): (0x3060ff, 5),
    (19, 0): (0xff00ff, 0),
    (10, 0): (0xe0b000, 5),
    (29, 0): (0xff40ff, 0),
    (30, 0): (0x30d0d0, 5),
    (49, 0): (0xffffff, 0),
    (50, 0): (0xff6030, 5),
    (66, 0): (0xffffff, 0),
    (67, 0): (0xa0a0a0, 5),
    (189, 4): (0x808080, 1),
}


def render(gds, png, width_px):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    properties = view.begin_layers()
    while not properties.at_end():
        layer = properties.current()
        key = (layer.source_layer, layer.source_datatype)
        if key in STYLE:
            colour, stipple = STYLE[key]
            layer.fill_color = layer.frame_color = colour
            layer.dither_pattern = stipple
            layer.visible = True
        else:
            layer.visible = False
        view.set_layer_properties(properties, layer)
        properties.next()
    box = view.cellview(0).layout().top_cell().dbbox()
    height_px = int(width_px * box.height() / box.width())
    view.save_image_with_options(str(png), width_px, height_px, 0, 1, 0, box, False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a routed block as a small PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"{args.gds}: file not found; run make block", file=sys.stderr)
        return 1
    render(args.gds, args.png, args.width)
    print(f"{args.png}: {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
