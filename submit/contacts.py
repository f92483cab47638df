#!/usr/bin/env python3
# ------------------------------------------------------------------
#  contacts.py  Contact cuts on tail-current terminals of cells
# ------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
POLYRES = (128, 0)

# One cut carries 0.18 mA at 120 C (0.3 mA at 105 C, derated to 60%).
# Two cuts per 200 uA hold each cut to 0.1 mA, within the rating even
# when the current splits 90 to 10. They do not cover a lost cut, which
# would leave 0.2 mA on the other.
CUTS_PER_STEP = 2
CURRENT_STEP = 200e-6


class CheckError(Exception):
    pass


def cuts_needed(iss):
    return math.ceil(CUTS_PER_STEP * iss / CURRENT_STEP - 1e-9)


def parse_iss(entries):
    currents = {}
    for entry in entries:
        name, separator, text = entry.partition("=")
        if not separator or not name:
            raise CheckError(f"--iss {entry!r}: expected CELL=AMPS")
        try:
            value = float(text)
        except ValueError:
            raise CheckError(f"--iss {entry!r}: {text!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise CheckError(f"--iss {entry!r}: the current must be positive")
        if name in currents:
            raise CheckError(f"--iss gives {name} twice")
        currents[name] = value
    return currents


def read_cell(path):
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not readable as GDS ({error})") from None
    cell = layout.cell(path.stem)
    if cell is None:
        raise CheckError(f"{path}: holds no cell named {path.stem}")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def terminals(layout, cell):
    """Returns (kind, polygon) for every source/drain column and every
    rppd head, ordered from bottom left, and the merged cut region."""
    activ = flat_region(layout, cell, ACTIV)
    poly = flat_region(layout, cell, GATPOLY)
    cuts = flat_region(layout, cell, CONT)
    bodies = flat_region(layout, cell, POLYRES)

    found = []
    columns = (activ.interacting(poly) - poly).merged()
    for polygon in columns.each():
        found.append(("source/drain column", polygon))
    heads = (poly.interacting(bodies) - bodies).merged()
    for polygon in heads.each():
        found.append(("rppd head", polygon))
    found.sort(key=lambda item: (item[1].bbox().bottom, item[1].bbox().left, item[0]))
    return found, cuts


def check_cell(path, currents):
    layout, cell = read_cell(path)
    name = cell.name
    if name not in currents:
        raise CheckError(f"{name}: no --iss given for this cell")
    iss = currents[name]
    need = cuts_needed(iss)

    found, cuts = terminals(layout, cell)
    if cuts.is_empty():
        raise CheckError(f"{name}: no contact cuts (Cont 6/0) in the cell")
    if not found:
        raise CheckError(f"{name}: no source/drain column or rppd head found")

    um = layout.dbu
    failures = []
    least = None
    for kind, polygon in found:
        count = cuts.overlapping(db.Region(polygon)).count()
        centre = polygon.bbox().center()
        place = f"({centre.x * um:.3f}, {centre.y * um:.3f}) um"
        if least is None or count < least[0]:
            least = (count, kind, place)
        if count < need:
            failures.append(f"FAIL {name} {kind} at {place}: "
                            f"{count} cut{'s' if count != 1 else ''}, needs {need}")

    for line in failures:
        print(line)
    count, kind, place = least
    verdict = "fail" if failures else "pass"
    print(f"{name}: iss {iss * 1e6:g} uA needs {need} cut{'s' if need != 1 else ''} a terminal, "
          f"{len(found)} terminals, least {count} at {kind} {place}, {verdict}")
    return not failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Count contact cuts on every source/drain column and rppd head.")
    parser.add_argument("gds", nargs="+", type=Path, help="build/gds/CELL.gds")
    parser.add_argument("--iss", action="append", default=[], metavar="CELL=AMPS",
                        help="tail current of a cell, once for each cell")
    options = parser.parse_args(argv)

    try:
        currents = parse_iss(options.iss)
    except CheckError as error:
        print(f"contacts: {error}")
        return 1

    names = {path.stem for path in options.gds}
    unused = sorted(set(currents) - names)
    ok = True
    if unused:
        print(f"contacts: --iss names {', '.join(unused)}, which no GDS given holds")
        ok = False

    for path in options.gds:
        try:
            ok = check_cell(path, currents) and ok
        except CheckError as error:
            print(f"contacts: {error}")
            ok = False
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
