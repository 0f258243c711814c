"""Largest distance from N+ active outside a well to a substrate tie (LU.b)."""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LIMIT_UM = 20.0
RESOLUTION_UM = 0.005
CIRCLE_SIDES = 128


class LayoutError(Exception):
    pass


def read_top(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def layer_region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def areas(layout, cell):
    """N+ active outside NWell, and the contacted P+ ties in the substrate."""
    activ = layer_region(layout, cell, ACTIV)
    psd = layer_region(layout, cell, PSD)
    nwell = layer_region(layout, cell, NWELL)
    pwell = db.Region(cell.bbox()).sized(1) - nwell - layer_region(layout, cell, PWELL_BLOCK)

    nplus = activ - psd - layer_region(layout, cell, NSD_BLOCK) - nwell
    ties = (activ & psd & pwell).interacting(layer_region(layout, cell, CONT))
    return nplus.merged(), ties.merged()


def disc(radius_dbu):
    # polygon whose inscribed circle has the radius, so the grown ties hold
    # the true disc and a distance is never read short by more than 0.03%
    outer = radius_dbu / math.cos(math.pi / CIRCLE_SIDES)
    points = [db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / CIRCLE_SIDES)),
                       round(outer * math.sin(2 * math.pi * (k + 0.5) / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def grown(ties, radius_dbu):
    if radius_dbu <= 0:
        return ties
    shape = disc(radius_dbu)
    result = db.Region()
    for polygon in ties.each():
        result.insert(polygon.minkowski_sum(shape, False))
    return result.merged()


def worst_distance(nplus, ties, dbu):
    """Largest distance in um from any point of nplus to ties, and where it is."""
    if nplus.is_empty():
        return 0.0, None
    if ties.is_empty():
        return math.inf, nplus.bbox().center().to_dtype(dbu)

    if (nplus - ties).is_empty():
        return 0.0, None

    # no point of nplus lies farther from a tie than the half-perimeter of both boxes
    both = nplus.bbox() + ties.bbox()
    low, high = 0, both.width() + both.height()
    step = max(1, round(RESOLUTION_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    far = (nplus - grown(ties, low)).bbox().center().to_dtype(dbu)
    return high * dbu, far


def measure(path):
    layout, cell = read_top(path)
    nplus, ties = areas(layout, cell)
    distance, far = worst_distance(nplus, ties, layout.dbu)
    return cell.name, distance, far, nplus.count(), ties.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--limit", type=float, default=LIMIT_UM, help="um")
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        try:
            name, distance, far, n_areas, n_ties = measure(path)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue

        where = f" at ({far.x:.2f}, {far.y:.2f})" if far is not None else ""
        verdict = "pass" if distance <= args.limit else "FAIL"
        print(f"{name}: lu_b_um = {distance:.3f}{where}, {n_areas} N+ areas, {n_ties} ties, "
              f"limit {args.limit:g} um, {verdict}")
        if distance > args.limit:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
