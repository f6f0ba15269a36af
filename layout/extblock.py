"""Add the EXTBlock layer (111/0) that Magic's GDS leaves out of the kit's rppd cells.

Magic's IHP GDS output draws EXTBlock over rsil bodies but not over rppd ones, so the kit's
deck (and signoff's LVS) would not see an rppd resistor there. This draws it as the rsil cell
has it: the body's poly grown by 0.18 um, which is the cell's pSD (14/0) rectangle.

    python layout/extblock.py build/layout/hbc_core.gds
"""
import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(14, 0)
    extblock = layout.layer(111, 0)
    done = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        shapes = list(cell.shapes(psd).each())
        if len(shapes) != 1 or not cell.shapes(extblock).is_empty():
            sys.exit(f"extblock: {cell.name}: expected one pSD body and no EXTBlock")
        cell.shapes(extblock).insert(shapes[0].bbox())
        done += 1
    if done == 0:
        sys.exit("extblock: no rppd cell in " + path)
    layout.write(path)
    print(f"extblock: EXTBlock drawn in {done} rppd cell(s)")


if __name__ == "__main__":
    main(sys.argv[1])
