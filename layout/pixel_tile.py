# ------------------------------------------------------------------------------------------
# pixel_tile.py  a 3 x 3 tile of the drawn pixel at its pitch, for the kit's DRC deck
# ------------------------------------------------------------------------------------------
"""The pixel must tile at its pitch in both directions (row lines and COL run edge to edge).
signoff checks the cell alone, so this writes nine copies abutted at the pitch that
layout/pixel.tcl states, for make pixel-tile to run through the kit's DRC deck."""

import re
import sys

import klayout.db as db


def pitch(script):
    """(width, height) in um from the 'set width' and 'set height' lines of the script."""
    text = open(script).read()
    values = {}
    for name in ("width", "height"):
        match = re.search(rf"^set {name}\s+([0-9.]+)\s*$", text, re.M)
        if not match:
            raise SystemExit(f"pixel_tile.py: no 'set {name}' line in {script}")
        values[name] = float(match[1])
    return values["width"], values["height"]


def main(gds, script, out):
    width, height = pitch(script)
    layout = db.Layout()
    layout.read(gds)
    pixel = layout.cell("pixel")
    if pixel is None:
        raise SystemExit(f"pixel_tile.py: no cell pixel in {gds}")
    tile = layout.create_cell("pixel_tile")
    step = db.DVector(width, height)
    for i in range(3):
        for j in range(3):
            at = db.DTrans(db.DVector(i * step.x, j * step.y))
            tile.insert(db.DCellInstArray(pixel.cell_index(), at))
    layout.write(out)
    print(f"pixel_tile.py: 3 x 3 pixels at {width} x {height} um in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
