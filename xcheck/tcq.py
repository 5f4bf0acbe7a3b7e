#!/usr/bin/env python3
# tspc_div2 clock-to-Q at 3 GHz against a second simulation in which two clock edges come late

import argparse
import sys
from pathlib import Path

import numpy as np

import divider_raw
from divider_raw import Failure

ROOT = Path(__file__).resolve().parent.parent
ROW, WHERE, UNIT = "tcq_3ghz", "tt cload=1e-14 fin=3000000000.0 vfbb=0.0", "ps"
SECOND = "tt cload=1e-14 fin=3000000000.0 vfbb=0.0"
NEEDED = ["v(clk)", "v(q)", "v(vdd)"]

# The late edges are 1/16 of a period late. Every other Q edge of one kind moves by under 2 ps
# in the second run, and the Q edge that a late clock edge causes moves with it.
MOVED = 0.5

# A wrong clock edge (half a period, 167 ps) or a wrap (a period) is far outside this, while the
# two runs differ only in the history of the late cycles.
TOLERANCE_PS = 5.0


def late_edges(clock, period):
    """Indices of the clock's rising crossings that come late against the grid of the others."""
    grid = clock - period * np.arange(len(clock))
    offset = grid - np.median(grid)
    return np.nonzero(offset > MOVED * period / 16)[0], offset


def moved_edge(edges, period, late, kind):
    """The one Q edge of a kind that a late clock edge moved, against the others two periods apart."""
    grid = edges - 2 * period * np.arange(len(edges))
    offset = grid - np.median(grid)
    moved = np.nonzero(offset > MOVED * late)[0]
    if len(moved) != 1:
        raise Failure(f"{len(moved)} Q {kind} edges moved by more than {1e12 * MOVED * late:.3g} ps, not one")
    return edges[moved[0]]


def second_tcq(vectors, period, late):
    """Q rising and falling delays from the late clock edges that caused them."""
    time, vdd = vectors["time"], divider_raw.supply(vectors)
    clock = divider_raw.crossings(time, vectors["v(clk)"], vdd / 2, True)
    found, offset = late_edges(clock, period)
    if len(found) != 2:
        raise Failure(f"{len(found)} clock edges come late, not two")
    if np.any(np.abs(offset[found] - late) > 0.01 * late):
        raise Failure(f"the late clock edges are {1e12 * offset[found]} ps late, not {1e12 * late:.4g} ps")
    first, second = clock[found]
    if (found[1] - found[0]) % 2 == 0:
        raise Failure("both late clock edges have the same parity, so they move Q edges of one kind")

    start = divider_raw.START * period
    rises = divider_raw.crossings(time, vectors["v(q)"], vdd / 2, True)
    falls = divider_raw.crossings(time, vectors["v(q)"], vdd / 2, False)
    rise = moved_edge(rises[rises >= start], period, late, "rising")
    fall = moved_edge(falls[falls >= start], period, late, "falling")

    # One late edge moved the rise and the other the fall. Q rises and falls after its clock
    # edge by about the same delay, so the pairing that gives two like delays is the right one.
    pairings = [(rise - first, fall - second), (rise - second, fall - first)]
    spread = [abs(a - b) for a, b in pairings]
    rising, falling = pairings[int(np.argmin(spread))]
    if min(spread) > period or rising <= 0 or falling <= 0:
        raise Failure(f"no pairing of the moved Q edges with the late clock edges gives two like positive "
                      f"delays ({1e12 * np.array(pairings)} ps)")
    return 1e12 * rising, 1e12 * falling


def compare(own, theirs, tolerance=TOLERANCE_PS):
    if abs(own - theirs) > tolerance:
        return [f"{own:.2f} ps in the second run against {theirs:.2f} ps from signoff, more than {tolerance:g} ps apart"]
    return []


def check(run, second, limits):
    values = Path(run) / "spec/values.csv"
    theirs, netlist = divider_raw.value(divider_raw.read_values(values), values, ROW, WHERE, UNIT)
    _, parameters = divider_raw.parameters(SECOND)
    place = divider_raw.folder(second, "tcq", SECOND)
    raw = place / "tcq.raw"
    divider_raw.check_deck(place, SECOND, limits, [raw])
    vectors = divider_raw.read_raw(raw, NEEDED)
    period = 1 / parameters["fin"]
    late = period / 16
    rising, falling = second_tcq(vectors, period, late)
    line = (f"tcq tt: Q rising {rising:.2f} ps and falling {falling:.2f} ps after the late clock edges that "
            f"caused them, {theirs:.2f} ps from signoff on the {netlist}")
    return line, compare(rising, theirs)


def main():
    parser = argparse.ArgumentParser(description="tspc_div2 clock-to-Q against a run with two late clock edges")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/hantile"), help="signoff's run folder")
    parser.add_argument("--second", default=str(ROOT / "build/xcheck/tcq"), help="the tcq bench's run folder")
    parser.add_argument("--limits", default=str(ROOT / "signoff/hantile.limits.toml"), help="the corners")
    arguments = parser.parse_args()
    try:
        line, problems = check(arguments.run, arguments.second, arguments.limits)
    except Failure as error:
        print(f"tcq: FAIL, {error}")
        print("tcq: 0 passed, 1 failed")
        return 1
    print(line)
    for problem in problems:
        print(f"tcq: FAIL, {problem}")
    print(f"tcq: {0 if problems else 1} passed, {1 if problems else 0} failed")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
