# ============================================================================
# finish_gds.py    EXTBlock over rppd bodies, one GDS per part
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18
PARTS = ["gm_cell", "cmfb_amp", "pair_c", "fl_hold"]


def add_extblock(layout):
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cover = (heads + bodies).merged().sized(grow)
        cell.shapes(block).insert(cover)
        count += cover.count()
    return count


def main(argv):
    if len(argv) != 1:
        print("usage: finish_gds.py fl_ind.gds", file=sys.stderr)
        return 2
    path = Path(argv[0])
    layout = db.Layout()
    layout.read(str(path))
    count = add_extblock(layout)
    layout.write(str(path))
    print(f"{path}: {count} EXTBlock shapes")

    # Magic drops the rppd's pSD from a cell that it has written once, so the
    # parts are cut from the one GDS that it wrote.
    for name in PARTS:
        cell = layout.cell(name)
        if cell is None:
            print(f"{path}: no cell {name}", file=sys.stderr)
            return 1
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(str(path.with_name(f"{name}.gds")), options)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
