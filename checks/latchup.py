#!/usr/bin/env python3
# Substrate tie distance, rule LU.b of "SG13G2 Layout Rules" (section 7.2.2)

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

from layout import (ACTIV, NWELL, PSD, CheckError, box_text, check_files, counted, flat_region, load_cell,
                    point_text, um)

TIE_MAX = 20.0

# room around the drawing, so that the substrate is one region
MARGIN = 1.0


def disk(radius):
    # Inscribed polygon whose sagitta stays under half a database unit, so
    # with its vertices on the grid a distance is good to about one unit.
    step = math.acos(1 - 0.5 / radius)
    count = 8 * max(8, math.ceil(math.pi / step / 8))
    points = [kdb.Point(round(radius * math.cos(2 * math.pi * index / count)),
                        round(radius * math.sin(2 * math.pi * index / count)))
              for index in range(count)]
    return kdb.Polygon(points)


def uncovered(nplus, pieces, distance):
    reach = kdb.Region()
    circle = disk(distance)
    for piece in pieces:
        reach.insert(piece.minkowski_sum(circle, False))
    return nplus - reach


def farthest(nplus, ties):
    # Least distance in database units at which the ties, grown by a disk,
    # cover every N+ point. The ties go in as convex pieces, because KLayout
    # sums a guard ring with its hole many times slower.
    pieces = [kdb.Polygon(piece) for polygon in ties.each() for piece in polygon.decompose_convex()]
    span = nplus.bbox() + ties.bbox()
    high = math.ceil(math.hypot(span.width(), span.height())) + 1
    if not uncovered(nplus, pieces, high).is_empty():
        raise CheckError("ties grown by the whole span still leave N+ Activ uncovered")
    low = 0
    rest = nplus
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(nplus, pieces, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return high, rest.bbox().center()


def pwell_regions(layout, cell, nwell):
    # PWell is all that is not NWell. An isolated p-well inside an NWell ring
    # comes out as its own polygon, and the substrate around everything as
    # the one that reaches the margin.
    margin = round(MARGIN / layout.dbu)
    universe = cell.bbox().enlarged(margin, margin)
    regions = []
    for polygon in (kdb.Region(universe) - nwell).each_merged():
        box = polygon.bbox()
        substrate = (box.left <= universe.left or box.bottom <= universe.bottom
                     or box.right >= universe.right or box.top >= universe.top)
        regions.append((kdb.Region(polygon), substrate))
    regions.sort(key=lambda entry: (not entry[1], entry[0].bbox().left, entry[0].bbox().bottom))
    return regions


def check_cell(path):
    name = path.stem
    try:
        layout, cell = load_cell(path, name)
    except CheckError as error:
        return False, [f"{name}: FAIL, {error}"]
    dbu = layout.dbu
    limit = round(TIE_MAX / dbu)

    # derived layers of section 4.2, nSD taken as all that is not pSD
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)
    governed = (activ - psd) - nwell
    ties = (activ & psd) - nwell

    if governed.is_empty():
        return True, [f"{name}: PASS, no N+ Activ outside NWell, nothing governed"]

    # A tie counts only in the p-region that holds it. An isolated p-well is
    # cut off from the substrate by its NWell ring and nBuLay, so a substrate
    # tie outside cannot take up the hole current injected into the well,
    # and the well's parasitic npn can still turn on. A ring without nBuLay
    # leaves a path under the NWell, but a long and resistive one, so its
    # p-well is treated the same way.
    lines = []
    worst = None
    untied = 0
    for number, (region, substrate) in enumerate(pwell_regions(layout, cell, nwell), 1):
        nplus = governed & region
        if nplus.is_empty():
            continue
        local = ties & region
        label = "substrate" if substrate else f"p-well {box_text(region.bbox(), dbu)} inside NWell"
        prefix = f"{name} region {number}: {label}, N+ Activ {box_text(nplus.bbox(), dbu)}"
        if local.is_empty():
            untied += 1
            lines.append(f"{prefix}, no substrate tie in this region, FAIL")
            continue
        distance, point = farthest(nplus, local)
        worst = distance if worst is None else max(worst, distance)
        lines.append(f"{prefix}, farthest N+ near {point_text(point, dbu)} at {um(distance * dbu)} um "
                     f"from a tie, {'PASS' if distance <= limit else 'FAIL'}")

    reasons = []
    if untied:
        reasons.append(f"N+ Activ in {counted(untied, 'region')} without a substrate tie")
    if worst is not None and worst > limit:
        reasons.append(f"N+ Activ beyond {um(TIE_MAX)} um of a tie")
    passed = not reasons
    summary = ", ".join(reasons) if reasons else f"every N+ Activ within {um(TIE_MAX)} um of a tie"
    if worst is not None:
        summary += f", worst distance {um(worst * dbu)} um"
    lines.append(f"{name}: {'PASS' if passed else 'FAIL'}, {summary}")
    return passed, lines


def main():
    parser = argparse.ArgumentParser(
        description="Fail unless every part of N+ Activ outside NWell lies within 20 um (LU.b) "
                    "of a substrate tie in the same p-region. The top cell is the file stem.")
    parser.add_argument("gds", nargs="+", type=Path)
    arguments = parser.parse_args()

    failed = check_files("latchup", arguments.gds, check_cell)
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
