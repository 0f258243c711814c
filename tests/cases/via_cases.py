"""Write the small layouts that tests/test_vias.py checks."""

import sys
from pathlib import Path

from latchup_cases import box, write_cases

METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
METAL5, MIM, TOPVIA1, TOPMETAL1 = (67, 0), (36, 0), (125, 0), (126, 0)
TOPVIA2, TOPMETAL2 = (133, 0), (134, 0)


def via1(cell, layout, x, y, metal1=True, metal2=True):
    """A 0.19 um Via1 at (x, y) on 1 um pads of Metal1 and Metal2."""
    box(cell, layout, VIA1, x, y, x + 0.19, y + 0.19)
    if metal1:
        box(cell, layout, METAL1, x - 0.4, y - 0.4, x + 0.6, y + 0.6)
    if metal2:
        box(cell, layout, METAL2, x - 0.4, y - 0.4, x + 0.6, y + 0.6)


def topvia2_row(cell, layout, y, count, metal_bottom):
    """COUNT TopVia2 at a 2 um pitch from x = 0, on TopMetal1, under TopMetal2 from METAL_BOTTOM up."""
    for column in range(count):
        box(cell, layout, TOPVIA2, 2.0 * column, y, 2.0 * column + 0.9, y + 0.9)
    box(cell, layout, TOPMETAL1, -0.5, y - 0.5, 2.0 * count, y + 1.4)
    box(cell, layout, TOPMETAL2, -0.5, metal_bottom, 2.0 * count, y + 10.0)


CASES = {
    "via_inside": lambda c, l: via1(c, l, 0, 0),
    # edge on Metal2's edge, and 5 nm past it
    "via_on_edge": lambda c, l: (via1(c, l, 0, 0, metal2=False), box(c, l, METAL2, -0.4, -0.4, 0.19, 0.6)),
    "via_past_edge": lambda c, l: (via1(c, l, 0, 0, metal2=False), box(c, l, METAL2, -0.4, -0.4, 0.185, 0.6)),
    "via_no_metal1": lambda c, l: via1(c, l, 0, 0, metal1=False),
    "via_no_metal2": lambda c, l: via1(c, l, 0, 0, metal2=False),
    # five Via1, the third without Metal1, the second and fifth without Metal2
    "via_mixed": lambda c, l: (via1(c, l, 0, 0), via1(c, l, 2, 0, metal2=False), via1(c, l, 4, 0, metal1=False),
                               via1(c, l, 6, 0), via1(c, l, 8, 0, metal2=False)),
    # ten TopVia2 whose TopMetal2 starts 0.5 um above them, and ten that are half under it
    "via_below_plate": lambda c, l: topvia2_row(c, l, 0.0, 10, 1.4),
    "via_half_plate": lambda c, l: topvia2_row(c, l, 0.0, 10, 0.45),
    "via_under_plate": lambda c, l: topvia2_row(c, l, 0.0, 10, -0.5),
    # TopVia1 on a MIM top plate, which lies inside Metal5
    "via_on_mim": lambda c, l: (box(c, l, METAL5, -2, -2, 3, 3), box(c, l, MIM, -1, -1, 2, 2),
                                box(c, l, TOPVIA1, 0, 0, 0.42, 0.42), box(c, l, TOPMETAL1, -1, -1, 2, 2)),
    "via_none": lambda c, l: box(c, l, METAL1, 0, 0, 1, 1),
}


def main(folder):
    write_cases(folder, CASES, "via_garbled.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
