#!/usr/bin/env python3
"""Latch-up rule LU.b as written: every part of an N+ area in the substrate within 20 um of a tie."""

import argparse
import math
import sys

import klayout.db as db

LIMIT_UM = 20.0
TOLERANCE_UM = 0.01
CIRCLE_POINTS = 64

# SG13G2 layers, as the kit's DRC deck reads them
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


class InputError(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"cannot read {path}: {error}") from error

    if cell_name:
        if not layout.has_cell(cell_name):
            raise InputError(f"{path} has no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells; name the one to check")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def derive(layout, cell):
    """N+ areas and substrate ties, as the kit's KLayout deck derives them for its Latch-up table.

    The deck takes N+ as Activ under neither pSD nor nSD block (nact_fet),
    and the p-well as all that lies outside NWell and PWell block. A tie is
    pSD Activ in that p-well (ptap). The deck asks no contact of a tie, but
    one without a contact ties nothing, so we keep only tie pieces that
    touch a Cont.
    """
    activ = flat(layout, cell, ACTIV)
    frame = db.Region(cell.bbox().enlarged(1, 1))
    pwell = frame - flat(layout, cell, NWELL) - flat(layout, cell, PWELL_BLOCK)

    nplus = (activ - flat(layout, cell, PSD) - flat(layout, cell, NSD_BLOCK)) & pwell
    ptap = (activ & flat(layout, cell, PSD)) & pwell
    ties = ptap.interacting(flat(layout, cell, CONT))
    return nplus.merged(), ties.merged()


def zone(ties, radius, dbu):
    """Ties grown by a disc of the radius.

    The disc is a polygon inscribed in the circle, so the zone never reaches
    past the true distance and no far point is missed.
    """
    if radius <= 0:
        return ties.dup()
    steps = round(radius / dbu)
    points = [
        db.Point(round(steps * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(steps * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return ties.minkowski_sum(db.Polygon(points)).merged()


def worst_distance(nplus, ties, dbu, low, high):
    """Largest distance from any N+ point to its nearest tie, by bisection."""
    while high - low > TOLERANCE_UM:
        middle = 0.5 * (low + high)
        if (nplus - zone(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", help="GDS, OASIS or any layout KLayout reads")
    parser.add_argument("cell", nargs="?", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.layout, args.cell)
    except InputError as error:
        print(f"lub: {error}", file=sys.stderr)
        return 2

    dbu = layout.dbu
    nplus, ties = derive(layout, cell)
    if nplus.is_empty():
        print(f"lub: no N+ area outside NWell in {cell.name}; wrong layers or wrong cell",
              file=sys.stderr)
        return 2
    print(f"lub: {cell.name}: {nplus.count()} N+ areas, {ties.count()} substrate ties")

    # far parts
    if ties.is_empty():
        violations = nplus
        worst = math.inf
    else:
        violations = (nplus - zone(ties, LIMIT_UM, dbu)).merged()
        span = nplus.bbox() + ties.bbox()
        diagonal = math.hypot(span.width(), span.height()) * dbu
        if violations.is_empty():
            worst = worst_distance(nplus, ties, dbu, 0.0, LIMIT_UM)
        else:
            worst = worst_distance(nplus, ties, dbu, LIMIT_UM, diagonal + 1.0)

    for number, polygon in enumerate(violations.each(), start=1):
        box = polygon.bbox().to_dtype(dbu)
        print(f"lub: part {number} farther than {LIMIT_UM:g} um from every tie: "
              f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")

    print(f"lub_violations = {violations.count()}")
    print(f"lub_worst_um = {worst:.2f}")
    return 1 if violations.count() else 0


if __name__ == "__main__":
    sys.exit(main())
