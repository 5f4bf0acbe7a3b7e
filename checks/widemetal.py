#!/usr/bin/env python3
# Space beside wide lines, rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR of "SG13G2 Layout Rules"
# (sections 5.16 Metal1, 5.17 Metal(n=2-5) and 5.25 TopMetal2)

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from layout import METALS, CheckError, box_text, check_files, counted, flat_region, grid_step, load_cell, um


@dataclass
class Rule:
    name: str
    layers: tuple
    width: float
    run: float
    space: float

    # Pairs are looked for out to ten times the space, so a passing rule
    # still shows its least space.
    @property
    def reach(self):
        return 10 * self.space


RULES = (
    Rule("M1.e", ("Metal1",), 0.3, 1.0, 0.22),
    Rule("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    Rule("M1.f", ("Metal1",), 10.0, 10.0, 0.6),
    Rule("Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    Rule("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),
)

# Each side is turned to face up in turn, so the top edges give all four.
TURNS = (kdb.Trans.R0, kdb.Trans.R90, kdb.Trans.R180, kdb.Trans.R270)


def horizontal_edges(region):
    # KLayout orients hulls clockwise, so a top edge runs to +x and a bottom
    # edge to -x
    tops, bottoms = [], []
    for edge in region.edges().each():
        if edge.dy() != 0:
            continue
        if edge.dx() > 0:
            tops.append((edge.p1.y, edge.p1.x, edge.p2.x))
        else:
            bottoms.append((edge.p1.y, edge.p2.x, edge.p1.x))
    return tops, bottoms


def gaps(wide, metal, reach):
    # Columns above each top edge of the wide part up to the next metal, as
    # boxes (left, right, bottom, gap). Metal is entered only through a
    # bottom edge, so the nearest bottom edge over an x is the gap there.
    # Over a bump too short to count as wide, the column passes through the
    # bump and the gap is taken from the wide edge, as in the kit's deck.
    # The run is then not split at the bump.
    bottoms = horizontal_edges(metal)[1]
    columns = []
    for base, start, end in horizontal_edges(wide)[0]:
        near = [(y - base, left, right) for y, left, right in bottoms
                if base < y <= base + reach and left < end and right > start]
        cuts = sorted({start, end} | {x for _, left, right in near for x in (left, right) if start < x < end})
        for left, right in zip(cuts, cuts[1:]):
            over = [gap for gap, near_left, near_right in near if near_left <= left and near_right >= right]
            if over:
                columns.append((left, right, base, min(over)))
    return columns


def touching(columns):
    # Columns side by side whose spans in y overlap belong to one run, so a
    # neighbour with a jog counts its whole length and not each edge alone.
    starts = {}
    for index, (left, _, _, _) in enumerate(columns):
        starts.setdefault(left, []).append(index)
    pairs = []
    for index, (_, right, base, gap) in enumerate(columns):
        for other in starts.get(right, ()):
            other_base, other_gap = columns[other][2], columns[other][3]
            if min(base + gap, other_base + other_gap) > max(base, other_base):
                pairs.append((index, other))
    return pairs


def groups(members, pairs):
    parent = {member: member for member in members}

    def root(member):
        while parent[member] != member:
            parent[member] = parent[parent[member]]
            member = parent[member]
        return member

    for first, second in pairs:
        if first in parent and second in parent:
            parent[root(first)] = root(second)
    result = {}
    for member in members:
        result.setdefault(root(member), []).append(member)
    return list(result.values())


def extent(columns, members):
    return max(columns[index][1] for index in members) - min(columns[index][0] for index in members)


def worst_run(columns, members, pairs, run):
    # Least space s for which the columns with a gap of at most s join into
    # a run longer than the limit. The run grows with s, so bisect over the
    # gaps present.
    values = sorted({columns[index][3] for index in members})

    def longest(space):
        chosen = [index for index in members if columns[index][3] <= space]
        best = max(groups(chosen, pairs), key=lambda group: extent(columns, group))
        return extent(columns, best), best

    if longest(values[-1])[0] <= run:
        return None
    low, high = -1, len(values) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if longest(values[middle])[0] > run:
            high = middle
        else:
            low = middle
    length, best = longest(values[high])
    return values[high], length, best


def governed_pairs(wide, metal, run, reach):
    # (space, run, gap box) for each run of a wide part beside other metal
    found = []
    for rotation in TURNS:
        turn = kdb.Trans(rotation)
        back = turn.inverted()
        columns = gaps(wide.transformed(turn), metal.transformed(turn), reach)
        pairs = touching(columns)
        for group in groups(range(len(columns)), pairs):
            result = worst_run(columns, group, pairs, run)
            if result is None:
                continue
            space, length, members = result
            box = kdb.Box()
            for index in members:
                left, right, base, gap = columns[index]
                box += kdb.Box(left, base, right, base + gap)
            found.append((space, length, box.transformed(back)))
    return sorted(set(found), key=lambda entry: (entry[0], entry[2].left, entry[2].bottom))


def check_rule(name, rule, metals, dbu):
    half = round(rule.width / 2 / dbu)
    run = round(rule.run / dbu)
    space = round(rule.space / dbu)
    reach = round(rule.reach / dbu)

    lines = []
    found = []
    for layer in rule.layers:
        metal = metals[layer]
        if metal.is_empty():
            continue
        # Opening by a square of the width limit keeps the parts wider than the
        # limit. A line exactly as wide as the limit shrinks to nothing.
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        for least, length, box in governed_pairs(wide, metal, run, reach):
            found.append(least)
            lines.append(f"{name} {rule.name}: {layer} space {um(least * dbu)} um over a "
                         f"{um(length * dbu)} um run, gap {box_text(box, dbu)}, "
                         f"{'PASS' if least >= space else 'FAIL'}")

    needs = f"wider than {um(rule.width)} um, run over {um(rule.run)} um, space at least {um(rule.space)} um"
    if not found:
        lines.append(f"{name} {rule.name}: no pair governed within {um(rule.reach)} um ({needs}), PASS")
        return lines, 0, None
    worst = min(found)
    count = len(found)
    lines.append(f"{name} {rule.name}: {counted(count, 'pair')} governed, "
                 f"worst space {um(worst * dbu)} um ({needs}), {'PASS' if worst >= space else 'FAIL'}")
    return lines, count, worst


def check_cell(path):
    name = path.stem
    try:
        layout, cell = load_cell(path, name)
        # a database unit that does not divide the grid would round the limits
        grid_step(layout.dbu)
    except CheckError as error:
        return False, [f"{name}: FAIL, {error}"]

    dbu = layout.dbu
    metals = {layer: flat_region(layout, cell, number) for layer, number in METALS.items()}
    slanted = [layer for layer, region in metals.items()
               if any(edge.dx() != 0 and edge.dy() != 0 for edge in region.edges().each())]
    if slanted:
        return False, [f"{name}: FAIL, non-Manhattan edges on {', '.join(slanted)}, not measured"]
    if all(region.is_empty() for region in metals.values()):
        return True, [f"{name}: PASS, no metal of {', '.join(METALS)}, nothing governed"]

    lines = []
    failing = []
    governed = 0
    for rule in RULES:
        rule_lines, count, worst = check_rule(name, rule, metals, dbu)
        lines += rule_lines
        governed += count
        if worst is not None and worst < round(rule.space / dbu):
            failing.append(f"{rule.name} worst space {um(worst * dbu)} um below {um(rule.space)} um")
    if failing:
        lines.append(f"{name}: FAIL, {', '.join(failing)}")
    elif governed:
        lines.append(f"{name}: PASS, {counted(governed, 'pair')} governed, "
                     f"none below the space of its rule")
    else:
        lines.append(f"{name}: PASS, no pair governed")
    return not failing, lines


def main():
    parser = argparse.ArgumentParser(
        description="Measure the space beside wide metal lines against M1.e, Mn.e, M1.f, Mn.f "
                    "and TM2.bR. The top cell is the file stem.")
    parser.add_argument("gds", nargs="+", type=Path)
    arguments = parser.parse_args()

    failed = check_files("widemetal", arguments.gds, check_cell)
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
