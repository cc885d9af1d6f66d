# ------------------------------------------------------------------------------------------
# bias_gds.py  EXTBlock over the rppd units of the bias GDS
# ------------------------------------------------------------------------------------------
"""Magic writes the kit's rppd without its EXTBlock layer (111/0), which the DRC deck needs
over every body and head (Rppd.d). The layer is added inside each rppd cell over the cell's
pSD, which is where the kit's own PCell draws it."""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("rppd_")]
    if not cells:
        print(f"bias_gds.py: no rppd cell in {path}", file=sys.stderr)
        return 1
    for cell in cells:
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
    layout.write(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
