#!/usr/bin/env python3
# Isolation ring and p-well tie check, rule nmosi.d of "SG13G2 Layout Rules" (section 6.5)

import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

from layout import (ACTIV, CONT, GRID, NBULAY, NWELL, PSD, CheckError, box_text, check_files, counted,
                    flat_region, grid_step, load_cell, um)

RING_MIN = 0.62

SIDES = ("bottom", "left", "right", "top")

SCOPE = (
    f"rings: judges the NWell and nBuLay ring ({um(RING_MIN)} um, nmosi.d), the well count "
    "and a contact in ptap in every isolated p-well",
    "rings: does not judge which sides carry ptap (printed per well), the ring's ntaps, "
    "or the nets that the taps reach, which LVS checks",
)

# bisection over 2**12 grid steps, so widths up to 20.48 um
SEARCH_STEPS = 12

CELL_NAME = re.compile(r"[A-Za-z0-9_$.-]+$")
COUNT = re.compile(r"[0-9]+$")


def read_declarations(path):
    counts = {}
    problems = []
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        return counts, [f"cannot read {path} ({error})"]

    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 or not CELL_NAME.match(fields[0]) or not COUNT.match(fields[1]):
            problems.append(f"{path}:{number}: expected CELL COUNT, got \"{line.strip()}\"")
            continue
        cell, count = fields[0], int(fields[1])
        if cell in counts:
            problems.append(f"{path}:{number}: {cell} is declared twice")
            continue
        counts[cell] = count

    if not counts and not problems:
        problems.append(f"{path} declares no cell")
    return counts, problems


def find_wells(nwell, nbulay, activ):
    ring = nwell & nbulay

    # Iso-PWell-Activ is Activ AND nBuLay AND PWell, and PWell is all that is
    # not NWell. nBuLay outside the ring with no Activ on it (nmosi.b often
    # asks for some) is open to the substrate and is no isolated well.
    wells = []
    bare = []
    for polygon in (nbulay - nwell).each_merged():
        region = kdb.Region(polygon)
        if (region & activ).is_empty():
            bare.append(polygon.bbox())
        else:
            wells.append(region)
    wells.sort(key=lambda region: (region.bbox().left, region.bbox().bottom))
    return wells, bare, ring


def covered(well, ring, size):
    # Sizing mode 2 keeps square corners, so a Manhattan ring must fill its
    # corners to the full width. Modes 0 and 1 chamfer them and would miss a
    # notch cut into the outer corner of the ring.
    zone = well.sized(size, size, 2) - well
    return (zone - ring).is_empty()


def ring_width(well, ring, step):
    # zone grows with size, so covered() is monotonic
    high = step << SEARCH_STEPS
    window = well.bbox().enlarged(high + step, high + step)
    ring = ring & kdb.Region(window)
    if covered(well, ring, high):
        return high, True
    low = 0
    for _ in range(SEARCH_STEPS):
        middle = (low + high) // 2
        if covered(well, ring, middle):
            low = middle
        else:
            high = middle
    return low, False


def strips(ptap, horizontal):
    # Cut at every vertex, so that a ring or a U comes apart into its bars.
    # A slice counts only if it is longer than it is wide, so the end of a
    # left or right bar does not read as a short strip on the top side.
    box = ptap.bbox()
    cuts = set()
    for polygon in ptap.each():
        for edge in polygon.each_edge():
            cuts.add(edge.p1.y if horizontal else edge.p1.x)
    cuts = sorted(cuts)

    pieces = []
    for low, high in zip(cuts, cuts[1:]):
        if horizontal:
            band = kdb.Box(box.left, low, box.right, high)
        else:
            band = kdb.Box(low, box.bottom, high, box.top)
        for piece in (ptap & kdb.Region(band)).each():
            size = piece.bbox()
            along, across = (size.width(), size.height()) if horizontal else (size.height(), size.width())
            if along > across:
                pieces.append(piece)
    return kdb.Region(pieces)


def covered_length(spans):
    total = 0
    end = None
    for low, high in sorted(spans):
        if end is None or low > end:
            total += high - low
            end = high
        elif high > end:
            total += high - end
            end = high
    return total


def ptap_runs(well, ptap, contacts):
    # Only strips that hold a contact count, so a bar whose contacts were
    # removed drops out although its Activ still merges with the others.
    # A strip belongs to the side of the p-well's bounding box on whose half
    # it lies.
    centre = well.bbox().center()
    spans = {side: [] for side in SIDES}
    for piece in strips(ptap, True).overlapping(contacts).each():
        box = piece.bbox()
        side = "bottom" if box.center().y < centre.y else "top"
        spans[side].append((box.left, box.right))
    for piece in strips(ptap, False).overlapping(contacts).each():
        box = piece.bbox()
        side = "left" if box.center().x < centre.x else "right"
        spans[side].append((box.bottom, box.top))
    return {side: covered_length(spans[side]) for side in SIDES if spans[side]}


def ptap_text(runs, contacts, dbu):
    if not contacts:
        return "no contacted ptap"
    if not runs:
        return f"ptap on no side, {counted(contacts, 'contact')}"
    along = ", ".join(f"{side} {um(length * dbu)}" for side, length in runs.items())
    return f"ptap along {along} um, {counted(contacts, 'contact')}"


def check_cell(path, counts, declarations_ok, declarations_path):
    name = path.stem
    lines = []
    try:
        layout, cell = load_cell(path, name)
        step = grid_step(layout.dbu)
    except CheckError as error:
        return False, [f"{name}: FAIL, {error}"]

    dbu = layout.dbu
    minimum = round(RING_MIN / GRID) * step

    nwell = flat_region(layout, cell, NWELL)
    nbulay = flat_region(layout, cell, NBULAY)
    activ = flat_region(layout, cell, ACTIV)
    ptap_all = activ & flat_region(layout, cell, PSD)
    contacts_all = flat_region(layout, cell, CONT)
    wells, bare, ring = find_wells(nwell, nbulay, activ)

    for box in bare:
        lines.append(f"{name}: nBuLay outside NWell at {box_text(box, dbu)} holds no Activ, "
                     f"not an isolated well")

    worst = None
    untied = []
    for index, well in enumerate(wells, 1):
        width, capped = ring_width(well, ring, step)
        shown = f"at least {um(width * dbu)}" if capped else um(width * dbu)
        worst = width if worst is None else min(worst, width)

        # a contact counts only wholly inside ptap Activ of this well
        ptap = ptap_all & well
        contacts = contacts_all.inside(ptap)
        if contacts.is_empty():
            untied.append(str(index))
        runs = ptap_runs(well, ptap, contacts)

        good = width >= minimum and not contacts.is_empty()
        lines.append(f"{name} well {index}: p-well {box_text(well.bbox(), dbu)}, ring {shown} um, "
                     f"{ptap_text(runs, contacts.count(), dbu)}, {'PASS' if good else 'FAIL'}")

    reasons = []
    if not declarations_ok:
        reasons.append(f"declarations in {declarations_path} are unusable")
    elif name not in counts:
        reasons.append(f"not declared, add the line \"{name} COUNT\" to {declarations_path}, where COUNT "
                       f"is the number of isolated p-wells that the cell is designed to hold")
    elif len(wells) != counts[name]:
        reasons.append(f"{counted(len(wells), 'isolated well')} found, {counts[name]} declared")
    if worst is not None and worst < minimum:
        reasons.append(f"ring below {um(RING_MIN)} um")
    if untied:
        reasons.append(f"no contacted ptap in {'well' if len(untied) == 1 else 'wells'} {', '.join(untied)}")

    passed = not reasons
    if passed:
        summary = f"{counted(len(wells), 'isolated well')} as declared"
    else:
        summary = ", ".join(reasons)
    if worst is not None:
        summary += f", worst ring {um(worst * dbu)} um"
    lines.append(f"{name}: {'PASS' if passed else 'FAIL'}, {summary}")
    return passed, lines


def main():
    parser = argparse.ArgumentParser(
        description="Fail unless an NWell and nBuLay ring of at least 0.62 um (nmosi.d) encloses every "
                    "isolated p-well and each of them holds a contact in ptap. The sides that carry ptap "
                    "are printed, not judged. The top cell is the file stem.")
    parser.add_argument("--cells", required=True,
                        help="declarations, one \"CELL COUNT\" a line, COUNT isolated wells")
    parser.add_argument("gds", nargs="+", type=Path)
    arguments = parser.parse_args()

    print("\n".join(SCOPE))
    counts, problems = read_declarations(arguments.cells)
    for problem in problems:
        print(f"rings: {problem}")

    failed = check_files("rings", arguments.gds,
                         lambda path: check_cell(path, counts, not problems, arguments.cells))
    return 0 if failed == 0 and not problems else 1


if __name__ == "__main__":
    sys.exit(main())
