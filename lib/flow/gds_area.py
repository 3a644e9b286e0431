"""gds_area.py -- the area of a cell's bounding box.

Usage: python gds_area.py LAYOUT.gds TOP OUT.txt
Writes OUT.txt: "area_um2 A" and "bbox_um X1 Y1 X2 Y2" (every layer, as written).
"""
import sys

import klayout.db as db


def main(argv):
    if len(argv) != 4:
        sys.stderr.write(__doc__)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    cell = layout.cell(argv[2])
    if cell is None:
        sys.stderr.write("no cell %s in %s\n" % (argv[2], argv[1]))
        return 1
    b = cell.dbbox()
    with open(argv[3], "w") as f:
        f.write("area_um2 %.4f\nbbox_um %.4f %.4f %.4f %.4f\n" % (
            b.width() * b.height(), b.left, b.bottom, b.right, b.top))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
