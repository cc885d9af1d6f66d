# ------------------------------------------------------------------------------------------
# leaf_png.py  picture of a drawn leaf cell
# ------------------------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/leaf_png.py build/layout/CELL.gds doc/img/CELL_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 640
TEXT_LAYER = (250, 0)


def main(argv):
    if len(argv) != 3:
        print("usage: leaf_png.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    layout, picture = argv[1], argv[2]
    if not os.path.isfile(layout):
        print(f"no layout at {layout}", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech",
                              "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"no layer properties at {properties}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    drawing = db.Layout()
    drawing.read(layout)
    index = view.show_layout(drawing, True)
    view.load_layer_props(properties)
    view.max_hier()
    top = view.cellview(index).layout().top_cell()
    cell = top.dbbox()
    if cell.empty():
        print(f"{layout}: the top cell is empty", file=sys.stderr)
        return 1

    # cell name and size under the drawing
    margin = 0.04 * max(cell.width(), cell.height())
    layer = drawing.layer(*TEXT_LAYER)
    caption = f"{top.name}  {cell.width():.1f} x {cell.height():.1f} um"
    text = db.DText(caption, db.DTrans(db.DVector(cell.left, cell.bottom - margin)))
    text.size = 0.05 * max(cell.width(), cell.height())
    text.valign = db.VAlign.VAlignTop
    top.shapes(layer).insert(text)
    node = lay.LayerPropertiesNode()
    node.source = f"{TEXT_LAYER[0]}/{TEXT_LAYER[1]}@{index + 1}"
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0")

    # headless views draw the kit's stipples as bare frames, so fill each layer lightly
    iterator = view.begin_layers()
    while not iterator.at_end():
        if iterator.current().source_layer != TEXT_LAYER[0]:
            iterator.current().dither_pattern = 2
        iterator.next()

    frame = db.DBox(cell.left - margin, cell.bottom - 3 * margin - text.size,
                    cell.right + margin, cell.top + margin)
    height_px = max(160, int(WIDTH_PX * frame.height() / frame.width()))
    view.zoom_box(frame)
    view.save_image_with_options(picture, WIDTH_PX, min(height_px, 1200), 0, 0, 0, db.DBox(),
                                 False)
    if not os.path.isfile(picture) or os.path.getsize(picture) == 0:
        print(f"KLayout wrote no picture at {picture}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
