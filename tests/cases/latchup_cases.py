"""Write the small layouts that tests/test_latchup.py measures."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)


def box(cell, layout, pair, left, bottom, right, top):
    layer = layout.layer(*pair)
    cell.shapes(layer).insert(db.DBox(left, bottom, right, top))


def tie(cell, layout, x, y, contact=True):
    """A 1 um P+ tie with its lower left corner at (x, y)."""
    box(cell, layout, ACTIV, x, y, x + 1, y + 1)
    box(cell, layout, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    if contact:
        box(cell, layout, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def nplus(cell, layout, x, y, width=1, height=1):
    box(cell, layout, ACTIV, x, y, x + width, y + height)


def write(folder, name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw(cell, layout)
    layout.write(str(folder / f"{name}.gds"))


CASES = {
    # far edge of the N+ bar 19.9 um and 20.1 um from the tie's edge
    "lu_inside": lambda c, l: (tie(c, l, -2, 0), nplus(c, l, 17.9, 0)),
    "lu_outside": lambda c, l: (tie(c, l, -2, 0), nplus(c, l, 18.1, 0)),
    # corner to corner, 15 by 20 um, so 25 um on the diagonal
    "lu_diagonal": lambda c, l: (tie(c, l, 0, 0), nplus(c, l, 15, 20)),
    # a long N+ area whose near end touches the zone: 30 um at its far end
    "lu_long": lambda c, l: (tie(c, l, -2, 0), nplus(c, l, 0, 0, width=29)),
    # two areas, 5 and 15 um, drawn in both orders
    "lu_two_near_first": lambda c, l: (tie(c, l, -2, 0), nplus(c, l, 3, 0), nplus(c, l, -17, 0)),
    "lu_two_far_first": lambda c, l: (tie(c, l, -2, 0), nplus(c, l, -17, 0), nplus(c, l, 3, 0)),
    # N+ inside NWell is a well tap, not a latch-up source
    "lu_nwell": lambda c, l: (tie(c, l, -2, 0), nplus(c, l, 40, 0),
                              box(c, l, NWELL, 39, -1, 42, 2)),
    # P+ ring with no contact, as around an npn13G2, is no tie
    "lu_no_contact": lambda c, l: (tie(c, l, -2, 0), tie(c, l, 20, 0, contact=False),
                                   nplus(c, l, 22, 0)),
    "lu_no_tie": lambda c, l: nplus(c, l, 0, 0),
}


def write_cases(folder, cases, garbled):
    """Each case as NAME.gds in FOLDER, and a file GARBLED that is no GDS stream."""
    folder = Path(folder)
    for name, draw in cases.items():
        write(folder, name, draw)
    (folder / garbled).write_bytes(b"\x00\x06\x00\x02\x02\x58this is no GDS stream")


def main(folder):
    write_cases(folder, CASES, "lu_garbled.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
