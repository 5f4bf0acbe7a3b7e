#!/usr/bin/env python3
# tspc_div2 power at 3 GHz, integrated from the divide bench's raw file

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import divider_raw
from divider_raw import Failure

ROOT = Path(__file__).resolve().parent.parent
ROW, WHERE, UNIT = "power_3ghz", "tt cload=1e-14 fin=3000000000.0 vfbb=0.0", "uW"
SUPPLIES = ("vdd", "vnb", "vpb")
NEEDED = ["v(clk)", "v(q)"] + [f"v({name})" for name in SUPPLIES] + [f"i({name})" for name in SUPPLIES]

# The bench's average takes the points inside the window and this integral interpolates its ends,
# so the two differ by a few hundredths of a percent. A wrong window, a lost VDD term or a factor
# of 2 moves the figure by far more. The body pins carry about 3 nW of it in nominal mode, where VNB
# is at 0 V, so their terms are held by the currents below and not by the power.
TOLERANCE = 0.01

# Mean current that each source delivers into the cell, as the bench prints it, and its scale.
FIGURES = {"vdd": ("idd_avg_ua", 1e6), "vnb": ("inb_avg_na", 1e9), "vpb": ("ipb_avg_na", 1e9)}

# Relative. ngspice's meas keeps seven significant digits, which the bench scales and prints, so a
# figure is off its own mean by at most half a unit in the seventh digit, 5e-7 of itself. The 25
# divide runs at tt on the schematic, mismatch samples included, agreed within 3.6e-7.
CURRENT_TOLERANCE = 1e-6

# In nA, for the body pins only, one unit in the seventh digit of a 1 nA figure, so that a figure
# near zero is not held tighter than its digits. At tt on the schematic the body figures lie between
# 1.2 pA and 7 nA, so a negated or swapped body term misses by far more.
BODY_FLOOR = 1e-6


def integral(time, wave, start, stop):
    """Trapezoid integral over [start, stop], with the ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def power_uw(vectors, period):
    """Mean power that VDD, VNB and VPB deliver over the judged window."""
    start, stop = divider_raw.START * period, divider_raw.STOP * period
    delivered = -sum(vectors[f"v({name})"] * vectors[f"i({name})"] for name in SUPPLIES)
    return 1e6 * integral(vectors["time"], delivered, start, stop) / (stop - start)


def bench_mean(time, wave, start, stop):
    """Mean as ngspice's meas avg takes it: the trapezoid over the points inside [start, stop],
    over the time from the first of them to the last, with no interpolation at the ends."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise Failure(f"the raw file holds {np.count_nonzero(inside)} points from {start:.4g} to {stop:.4g} s")
    points, values = time[inside], wave[inside]
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (points[-1] - points[0]))


def currents(vectors, frequency):
    """Mean current that each source delivers into the cell over the judged window, in the units
    that the bench prints."""
    # The window is counted from fin, as the bench counts it, so that the same points fall inside.
    start, stop = divider_raw.START / frequency, divider_raw.STOP / frequency
    return {figure: -scale * bench_mean(vectors["time"], vectors[f"i({name})"], start, stop)
            for name, (figure, scale) in FIGURES.items()}


def allowed(figure, printed):
    floor = 0.0 if figure == FIGURES["vdd"][0] else BODY_FLOOR
    return max(CURRENT_TOLERANCE * abs(printed), floor)


def compare_currents(own, theirs):
    """Problems of each source's mean current against the bench's figure, and of figures too close
    to their negatives or to each other for a sign error or a swap of the body pins to show."""
    problems = []
    for figure, _ in FIGURES.values():
        here, there = own[figure], theirs[figure]
        limit = allowed(figure, there)
        if not (math.isfinite(here) and math.isfinite(there)):
            problems.append(f"{figure} is {here} here and {there} in run.log, not both finite")
        elif abs(here - there) > limit:
            problems.append(f"{figure} is {here:.7g} here against {there:.7g} in run.log, "
                            f"{abs(here - there):.3g} apart, more than {limit:.3g}")
        elif 2 * abs(there) <= limit:
            problems.append(f"{figure} is {there:.7g} in run.log, within {limit:.3g} of its negative, "
                            f"so a sign error in its term would go unseen")
    body = [FIGURES[name][0] for name in ("vnb", "vpb")]
    first, second = (theirs[figure] for figure in body)
    if abs(first - second) <= max(allowed(figure, theirs[figure]) for figure in body):
        problems.append(f"{body[0]} {first:.7g} and {body[1]} {second:.7g} in run.log are too close "
                        f"for VNB and VPB swapped to show")
    return problems


def compare(own, theirs, tolerance=TOLERANCE):
    for side, figure in (("here", own), ("from signoff", theirs)):
        if not (math.isfinite(figure) and figure > 0):
            return [f"the power {side} is {figure} uW, not a finite positive figure"]
    error = abs(own - theirs) / theirs
    if error > tolerance:
        return [f"{own:.3f} uW here against {theirs:.3f} uW from signoff, {100 * error:.2f} % apart, "
                f"more than {100 * tolerance:g} %"]
    return []


def check(run, limits):
    values = Path(run) / "spec/values.csv"
    theirs, netlist = divider_raw.value(divider_raw.read_values(values), values, ROW, WHERE, UNIT)
    _, parameters = divider_raw.parameters(WHERE)
    place = divider_raw.folder(run, "divide", WHERE)
    raw = place / "divide.raw"
    row = divider_raw.check_deck(place, WHERE, limits, [raw])
    vectors = divider_raw.read_raw(raw, NEEDED)
    period = divider_raw.clocked_period(vectors, WHERE, raw)
    figures = divider_raw.printed(place / "run.log", [figure for figure, _ in FIGURES.values()],
                                  divider_raw.raw_title(raw))

    own = power_uw(vectors, period)
    line = (f"power tt: {own:.3f} uW here over {divider_raw.STOP - divider_raw.START} input periods of "
            f"{1e12 * period:.3f} ps, {theirs:.3f} uW from signoff on the {netlist}, "
            f"{100 * abs(own - theirs) / theirs:.3f} % apart")
    problems = compare(own, theirs) + compare_currents(currents(vectors, parameters["fin"]), figures)
    supply = divider_raw.supply_problem(vectors, row["supply"], raw)
    return line, problems + ([supply] if supply else [])


def main():
    parser = argparse.ArgumentParser(description="tspc_div2 power at 3 GHz against signoff's figure")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/hantile"), help="signoff's run folder")
    parser.add_argument("--limits", default=str(ROOT / "signoff/hantile.limits.toml"), help="the corners")
    arguments = parser.parse_args()
    try:
        line, problems = check(arguments.run, arguments.limits)
    except Failure as error:
        print(f"power: FAIL, {error}")
        print("power: 0 passed, 1 failed")
        return 1
    print(line)
    for problem in problems:
        print(f"power: FAIL, {problem}")
    print(f"power: {0 if problems else 1} passed, {1 if problems else 0} failed")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
