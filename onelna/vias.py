"""Via cuts that do not lie wholly inside the layers they join."""

import argparse
import sys

import klayout.db as db

from onelna.latchup import LayoutError, layer_region, read_top

LAYERS = {
    "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

# cut: (layer below, layer above)
# A contact is checked against Metal1 only, because npn13G2's base contacts land on a layer
# that the kit's cell does not draw.
JOINS = {
    "Cont": (None, "Metal1"),
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}

SHOWN = 3


def region(layout, cell, name):
    return layer_region(layout, cell, LAYERS[name])


def cut_shapes(layout, cell, name):
    # unmerged, so that each cut counts once and abutting cuts stay apart
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def misses(cuts, metals, dbu):
    """[(cut, side, centres in um)] for every cut and side with a cut not wholly inside."""
    found = []
    for cut, (below, above) in JOINS.items():
        for side in (below, above):
            if side is None:
                continue
            outside = cuts[cut].not_inside(metals[side])
            if not outside.is_empty():
                centres = sorted((polygon.bbox().center().to_dtype(dbu) for polygon in outside.each()),
                                 key=lambda point: (point.y, point.x))
                found.append((cut, side, centres))
    return found


def measure(path):
    layout, cell = read_top(path)
    cuts = {cut: cut_shapes(layout, cell, cut) for cut in JOINS}
    sides = {side for pair in JOINS.values() for side in pair if side is not None}
    metals = {side: region(layout, cell, side) for side in sides}
    total = sum(shapes.count() for shapes in cuts.values())
    return cell.name, total, misses(cuts, metals, layout.dbu)


def describe(cut, side, centres):
    shown = ", ".join(f"({point.x:.2f}, {point.y:.2f})" for point in centres[:SHOWN])
    more = f" and {len(centres) - SHOWN} more" if len(centres) > SHOWN else ""
    return f"{len(centres)} {cut} not wholly inside {side} at {shown}{more}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        try:
            name, total, found = measure(path)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue

        outside = sum(len(centres) for _, _, centres in found)
        verdict = "pass" if outside == 0 and total > 0 else "FAIL"
        reason = ", no cuts on the kit's via layers" if total == 0 else ""
        print(f"{name}: cuts_outside = {outside} of {total} cuts{reason}, {verdict}")
        for miss in found:
            print("  " + describe(*miss))
        if verdict != "pass":
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
