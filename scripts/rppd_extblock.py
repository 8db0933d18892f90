"""Add EXTBlock over the rppd resistors of a GDS written by Magic.

Magic's IHP rules write rppd without EXTBlock (111/0), and without it the kit's DRC deck
and Magic's own extraction see plain poly instead of a resistor. The layer is drawn in
each rppd cell as its GatPoly and PolyRes grown by 0.18 um (Rppd.d), which keeps it
inside the cell's pSD. rhigh also lacks nSD, so a cell with an rhigh is refused rather
than half mended.
"""

import argparse
import sys

import klayout.db as db

POLY_LAYERS = [(5, 0), (128, 0)]
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def mend(layout):
    """Draw EXTBlock in every rppd cell that has none; return the names of the cells mended."""
    poly_layers = [layout.find_layer(*pair) for pair in POLY_LAYERS]
    poly_layers = [index for index in poly_layers if index is not None]
    block = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE_UM / layout.dbu)
    mended = []
    for cell in layout.each_cell():
        name = cell.name.lower()
        if name.startswith("rhigh"):
            raise ValueError(f"cell {cell.name} is an rhigh, which needs nSD as well")
        if not name.startswith("rppd") or not cell.shapes(block).is_empty():
            continue
        body = db.Region()
        for index in poly_layers:
            body.insert(cell.shapes(index))
        if body.is_empty():
            raise ValueError(f"cell {cell.name} has no GatPoly or PolyRes")
        cell.shapes(block).insert(body.merged().sized(grow))
        mended.append(cell.name)
    return mended


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("gds", help="rewritten in place")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.gds)
        mended = mend(layout)
    except (RuntimeError, ValueError) as problem:
        print(f"error: {args.gds}: {problem}", file=sys.stderr)
        return 1
    if mended:
        layout.write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
