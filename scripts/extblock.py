# ------------------------------------------------------------------
#  extblock.py  Adds EXTBlock over rppd bodies in Magic's GDS
# ------------------------------------------------------------------

import sys

import klayout.db as db

POLY      = (5, 0)
POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)
MARGIN_UM = 0.18


# EXTBlock is drawn 0.18 um around the poly of every rppd body, as the
# kit's PCell does, because Magic's GDS writer leaves it off and Magic
# reading the GDS back would find no resistor.
def add_extblock(path_in, path_out):
    layout = db.Layout()
    layout.read(path_in)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))

    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        resistors = db.Region(cell.shapes(poly)).interacting(bodies) + bodies
        cell.shapes(extblock).insert(resistors.merged().sized(margin))
        count += 1

    layout.write(path_out)
    return count


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: extblock.py IN.gds OUT.gds\n")
        return 2
    count = add_extblock(argv[1], argv[2])
    print(f"extblock: {count} rppd cells marked in {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
