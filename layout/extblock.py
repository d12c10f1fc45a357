# ============================================================================
# extblock.py    add EXTBlock over the rppd bodies that Magic writes
# ============================================================================

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        resistors = db.Region(cell.shapes(poly)).interacting(bodies)
        cover = (resistors + bodies).merged().sized(grow)
        cell.shapes(block).insert(cover)
        count += cover.count()
    layout.write(path)
    return count


def main(paths):
    if not paths:
        print("usage: extblock.py GDS...", file=sys.stderr)
        return 2
    for path in paths:
        print(f"{path}: {add_extblock(path)} EXTBlock shapes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
