#!/usr/bin/env python3
# tspc_div2 duty at 3 GHz from Q's own crossings in the divide bench's raw files, at every corner

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import divider_raw
from divider_raw import Failure

ROOT = Path(__file__).resolve().parent.parent
ROW, UNIT = "duty_3ghz", "%"
PLACE = "cload=1e-14 fin=3000000000.0 vfbb=0.0"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs")
NEEDED = ["v(clk)", "v(q)", "v(vdd)"]

# In percentage points. Both figures interpolate the same points linearly and agreed within
# 0.0001 points on the schematic, while a duty of d read as 100 - d moves by 100 - 2d, which is
# 1.8 points at 49.1 %. Only a duty within 0.005 points of 50 % hides that swap.
TOLERANCE = 0.01


def duty_pct(vectors, period):
    """Mean high time over mean period, over the whole output periods in the judged window."""
    time, q = vectors["time"], vectors["v(q)"]
    half = divider_raw.supply(vectors) / 2
    start, stop = divider_raw.START * period, divider_raw.STOP * period
    rises = divider_raw.crossings(time, q, half, True)
    rises = rises[(rises >= start) & (rises < stop)]
    if len(rises) < 2:
        raise Failure(f"Q has {len(rises)} rising crossings of VDD/2 in the judged window, too few for a duty")
    falls = divider_raw.crossings(time, q, half, False)
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return 100 * high.sum() / (rises[-1] - rises[0])


def compare(own, theirs, tolerance=TOLERANCE):
    """Problems of every corner, the largest disagreement first."""
    problems = []
    for corner in sorted(own, key=lambda corner: -apart(own, theirs, corner)):
        here, there = own[corner], theirs[corner]
        if not all(math.isfinite(figure) and 0 < figure < 100 for figure in (here, there)):
            problems.append(f"{corner}: {here} % here and {there} % from signoff, not both between 0 and 100 %")
        elif abs(here - there) > tolerance:
            problems.append(f"{corner}: {here:.4f} % here against {there:.4f} % from signoff, "
                            f"{abs(here - there):.4f} points apart, more than {tolerance:g}")
        elif abs(100 - 2 * there) <= tolerance:
            problems.append(f"{corner}: {there:.4f} % is within {tolerance:g} points of its complement, "
                            f"so high and low time swapped would go unseen")
    return problems


def apart(own, theirs, corner):
    distance = abs(own[corner] - theirs[corner])
    return distance if math.isfinite(distance) else math.inf


def worst(own, theirs):
    """The corner of the largest disagreement, and that disagreement in points."""
    corner = max(own, key=lambda corner: apart(own, theirs, corner))
    return corner, apart(own, theirs, corner)


def check(run, limits):
    values = Path(run) / "spec/values.csv"
    rows = divider_raw.read_values(values)
    places = divider_raw.wheres(rows, ROW)
    expected = [f"{corner} {PLACE}" for corner in CORNERS]
    if sorted(places) != sorted(expected):
        raise Failure(f"{values} holds {ROW} at {places}, not at the seven corners {list(CORNERS)}")

    own, theirs, lines = {}, {}, []
    for corner, where in zip(CORNERS, expected):
        theirs[corner], netlist = divider_raw.value(rows, values, ROW, where, UNIT)
        place = divider_raw.folder(run, "divide", where)
        raw = place / "divide.raw"
        row = divider_raw.check_deck(place, where, limits, [raw])
        vectors = divider_raw.read_raw(raw, NEEDED)
        supply = divider_raw.supply_problem(vectors, row["supply"], raw)
        if supply:
            raise Failure(supply)
        own[corner] = duty_pct(vectors, divider_raw.clocked_period(vectors, where, raw))
        lines.append(f"duty {corner}: {own[corner]:.4f} % here, {theirs[corner]:.4f} % from signoff on the "
                     f"{netlist}, {abs(own[corner] - theirs[corner]):.4f} points apart")
    return lines, own, theirs


def main():
    parser = argparse.ArgumentParser(description="tspc_div2 duty at 3 GHz against signoff's figures")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/hantile"), help="signoff's run folder")
    parser.add_argument("--limits", default=str(ROOT / "signoff/hantile.limits.toml"), help="the corners")
    arguments = parser.parse_args()
    try:
        lines, own, theirs = check(arguments.run, arguments.limits)
    except Failure as error:
        print(f"duty: FAIL, {error}")
        print("duty: 0 passed, 1 failed")
        return 1
    for line in lines:
        print(line)
    problems = compare(own, theirs)
    for problem in problems:
        print(f"duty: FAIL, {problem}")
    corner, distance = worst(own, theirs)
    print(f"duty worst: {corner}, {distance:.4f} points apart, tolerance {TOLERANCE:g}")
    failed = len({problem.split(":")[0] for problem in problems})
    print(f"duty: {len(CORNERS) - failed} passed, {failed} failed")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
