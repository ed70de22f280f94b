"""Render a drawn cell to a small PNG with KLayout.

    python layout_png.py CELL.gds OUT.png [WIDTH] [--caps]

Without --caps the kit's own layer properties are used (transistor cells
such as the CTIA). With --caps only the capacitor stack is shown, each
layer in its own colour, so the MIM units and their straps stay readable.
"""

import os
import sys

import klayout.lay as lay

# GDS layer, fill colour, dither pattern (0 solid, 1 hollow, others hatched)
CAP_LAYERS = [
    ("70/20", 0x3060c0, 5, "met3"),
    ("89/44", 0xc0a000, 9, "capm"),
    ("71/20", 0x20a040, 13, "met4"),
    ("71/44", 0x000000, 0, "via4"),
    ("72/20", 0xd03030, 3, "met5"),
    ("71/5", 0x000000, 1, "met4 label"),
    ("72/5", 0x000000, 1, "met5 label"),
]


def cap_layers(view):
    view.clear_layers()
    for source, colour, pattern, name in CAP_LAYERS:
        layer = lay.LayerProperties()
        layer.source = f"{source}@1"
        layer.name = name
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = pattern
        layer.transparent = False
        view.insert_layer(view.end_layers(), layer)


def main(argv):
    caps = "--caps" in argv
    args = [a for a in argv[1:] if a != "--caps"]
    if len(args) not in (2, 3):
        sys.exit("usage: layout_png.py CELL.gds OUT.png [WIDTH] [--caps]")
    gds, png = args[0], args[1]
    width = int(args[2]) if len(args) == 3 else 900
    if not os.path.isfile(gds):
        sys.exit(f"missing layout {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    if caps:
        view.set_config("text-font", "2")
        view.set_config("default-text-size", "2")
        cap_layers(view)
    else:
        props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
        view.load_layer_props(props)
    view.max_hier()
    cell = view.cellview(0).cell
    # zoom_fit leaves out the labels, so the frame gets a margin of its own
    box = cell.dbbox().enlarged(5.0, 3.0)
    view.zoom_box(box)
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
