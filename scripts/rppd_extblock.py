"""Add EXTBlock over the rppd and rhigh resistors of a GDS written by Magic, and nSD over the rhigh.

Magic's IHP rules write rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0).
Without them the kit's DRC deck and Magic's own extraction see plain poly instead of a
resistor. EXTBlock is drawn in each resistor cell as its GatPoly and PolyRes grown by 0.18 um
(Rppd.d, Rhi.e), which keeps it inside the cell's pSD. In a cell of several bars side by side the
gaps between the grown bars are narrower than the EXTBlock space (EXTB.b), so they are filled.
The rhigh's nSD is grown by 0.23 um and clipped to the cell's own pSD. Where the cell has its own
ptap guard ring, its pSD runs on over the ring, and an nSD edge that met EXTBlock's would leave
pSD without nSD against the resistor (Rhi.b). The margin still clears the guard ring. Without a
guard ring the pSD ends 0.18 um from the poly, and the clipped nSD ends on the same edge.
"""

import argparse
import sys

import klayout.db as db

POLY_LAYERS = [(5, 0), (128, 0)]
EXTBLOCK = (111, 0)
NSD = (7, 0)
PSD = (14, 0)
EXTBLOCK_GROW_UM = 0.18
EXTBLOCK_SPACE_UM = 0.31
NSD_GROW_UM = 0.23


def resistor_body(layout, cell):
    body = db.Region()
    for pair in POLY_LAYERS:
        index = layout.find_layer(*pair)
        if index is not None:
            body.insert(cell.shapes(index))
    if body.is_empty():
        raise ValueError(f"cell {cell.name} has no GatPoly or PolyRes")
    return body.merged()


def mend(layout):
    """Draw the missing layers in every rppd and rhigh cell; return the names of the cells mended."""
    marks = {"rppd": [(EXTBLOCK, EXTBLOCK_GROW_UM)],
             "rhigh": [(EXTBLOCK, EXTBLOCK_GROW_UM), (NSD, NSD_GROW_UM)]}
    mended = []
    for cell in layout.each_cell():
        name = cell.name.lower()
        kind = next((kind for kind in marks if name.startswith(kind)), None)
        if kind is None:
            continue
        missing = [(pair, layout.layer(*pair), grow) for pair, grow in marks[kind]
                   if cell.shapes(layout.layer(*pair)).is_empty()]
        if not missing:
            continue
        body = resistor_body(layout, cell)
        close = round(EXTBLOCK_SPACE_UM / 2 / layout.dbu)
        psd_index = layout.find_layer(*PSD)
        psd = db.Region() if psd_index is None else db.Region(cell.shapes(psd_index)).merged()
        for pair, index, grow in missing:
            marker = body.sized(round(grow / layout.dbu)).sized(close).sized(-close)
            if pair == NSD and not psd.is_empty():
                marker &= psd
            cell.shapes(index).insert(marker)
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
