# ------------------------------------------------------------------------------------------
# sc_amp_png.py  picture of the drawn amplifier
# ------------------------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/sc_amp_png.py build/layout/sc_amp.gds doc/img/sc_amp_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 1000


def main(argv):
    if len(argv) != 3:
        print("usage: sc_amp_png.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    layout, picture = argv[1], argv[2]
    if not os.path.isfile(layout):
        print(f"no layout at {layout}", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                              "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(layout, True)
    view.load_layer_props(properties)
    view.max_hier()

    # headless views draw the kit's stipples as bare frames, so fill each layer lightly
    layer = view.begin_layers()
    while not layer.at_end():
        layer.current().dither_pattern = 2
        layer.next()
    view.zoom_fit()
    view.save_image_with_options(picture, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), True)
    if not os.path.isfile(picture) or os.path.getsize(picture) == 0:
        print(f"KLayout wrote no picture at {picture}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
