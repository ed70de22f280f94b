import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png [WIDTH]")
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 900
    if not os.path.isfile(gds):
        sys.exit(f"missing layout {gds}")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
