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

# The bench's average and this integral both take the trapezoid over the same points, so they
# agree to the printed digits. A wrong window, a lost VDD term or a factor of 2 moves the figure by
# far more. The body pins carry about 3 nW in nominal mode, so a bench that dropped them would pass.
TOLERANCE = 0.01

# The run must be the 3 GHz one, whatever its folder is called.
FREQUENCY_TOLERANCE = 1e-3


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
    divider_raw.check_deck(place, WHERE, limits, [raw])
    vectors = divider_raw.read_raw(raw, NEEDED)
    period = divider_raw.input_period(vectors)
    if abs(1 / period - parameters["fin"]) > FREQUENCY_TOLERANCE * parameters["fin"]:
        raise Failure(f"{raw} was clocked at {1e-9 / period:.6g} GHz, not at fin of \"{WHERE}\"")
    own = power_uw(vectors, period)
    line = (f"power tt: {own:.3f} uW here over {divider_raw.STOP - divider_raw.START} input periods of "
            f"{1e12 * period:.3f} ps, {theirs:.3f} uW from signoff on the {netlist}, "
            f"{100 * abs(own - theirs) / theirs:.3f} % apart")
    return line, compare(own, theirs)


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
