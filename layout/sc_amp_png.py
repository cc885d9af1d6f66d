# ------------------------------------------------------------------------------------------
# sc_amp_png.py  picture of the drawn amplifier
# ------------------------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/sc_amp_png.py build/layout/sc_amp.gds doc/img/sc_amp_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
HEIGHT = 640
TEXT_LAYER = (250, 0)
TEXT_HEIGHT_UM = 5.0
MARGIN_UM = 74.0

BLOCKS = ("capacitor array", "switches", "OTA", "CMFB")


def block_boxes(top):
    """Bounding box of each block, from the placed generator cells."""
    caps = {}
    mos = []
    for inst in top.each_inst():
        name = inst.cell.name
        if name.startswith("cap_cmim"):
            caps.setdefault(name, []).append(inst.dbbox())
        elif name.startswith("sg13_hv_"):
            mos.append(inst.dbbox())
    if len(caps) != 2 or not mos:
        raise ValueError("expected the array's unit, the CMFB's sense capacitors and MOS cells")
    array_unit = max(caps, key=lambda name: len(caps[name]))
    sense = [box for name, boxes in caps.items() if name != array_unit for box in boxes]
    array = union(caps[array_unit])

    # the switch row is the MOS row nearest under the array; the CMFB row starts at the top
    # of the sense capacitors; the OTA lies between
    switch_top = max(box.top for box in mos)
    switches = union([box for box in mos if box.top > switch_top - 6.0])
    cmfb_top = max(box.top for box in sense)
    cmfb = union(sense + [box for box in mos if box.center().y < cmfb_top])
    ota = union([box for box in mos if cmfb_top <= box.center().y < switches.bottom])
    return dict(zip(BLOCKS, (array, switches, ota, cmfb)))


def union(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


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
    if not os.path.isfile(properties):
        print(f"no layer properties at {properties}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-font", "3")
    drawing = db.Layout()
    drawing.read(layout)
    index = view.show_layout(drawing, True)
    view.load_layer_props(properties)
    view.max_hier()

    # block names on their own layer, right of the cell, and a frame round each block
    handle = view.cellview(index)
    top = handle.layout().top_cell()
    try:
        boxes = block_boxes(top)
    except ValueError as error:
        print(f"{layout}: {error}", file=sys.stderr)
        return 1
    # port and plate labels would cover the drawing at this scale
    for cell in handle.layout().each_cell():
        for layer_index in handle.layout().layer_indexes():
            texts = [shape for shape in cell.shapes(layer_index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(layer_index).erase(shape)
    layer = handle.layout().layer(*TEXT_LAYER)
    right = top.dbbox().right + 3.0
    for name, box in boxes.items():
        text = db.DText(name, db.DTrans(db.DVector(right, box.center().y)))
        text.size = TEXT_HEIGHT_UM
        text.valign = db.VAlign.VAlignCenter
        top.shapes(layer).insert(text)
        corners = [db.DPoint(box.left, box.bottom), db.DPoint(box.left, box.top),
                   db.DPoint(box.right, box.top), db.DPoint(box.right, box.bottom),
                   db.DPoint(box.left, box.bottom)]
        top.shapes(layer).insert(db.DPath(corners, 0.4))
    node = lay.LayerPropertiesNode()
    node.source = f"{TEXT_LAYER[0]}/{TEXT_LAYER[1]}@{index + 1}"
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    node.dither_pattern = 0
    node.width = 1
    view.insert_layer(view.end_layers(), node)

    # headless views draw the kit's stipples as bare frames, so fill each layer lightly
    iterator = view.begin_layers()
    while not iterator.at_end():
        if iterator.current().source_layer != TEXT_LAYER[0]:
            iterator.current().dither_pattern = 2
        iterator.next()

    cell = top.dbbox()
    view.zoom_box(db.DBox(cell.left - 2.0, cell.bottom - 2.0, cell.right + MARGIN_UM, cell.top + 2.0))
    view.save_image_with_options(picture, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
    if not os.path.isfile(picture) or os.path.getsize(picture) == 0:
        print(f"KLayout wrote no picture at {picture}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
