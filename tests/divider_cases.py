# Piecewise-linear tspc_div2 runs for the divider cross-check tests, and the raw files in tests/cases/xcheck/divider/

import csv
import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases/xcheck/divider"

# the benches' pulse, and the run length in input periods
EDGE = 30e-12
LENGTH = 41

# Q rises 0.8 input periods after its cycle starts, with edges of a tenth of a period. The fourth
# cycle is then the first one whose rise lies in the judged window.
OFFSET = 0.8
Q_EDGE = 0.1
FIRST = 4

NAMES = ["time", "v(clk)", "v(q)", "v(vdd)", "v(vnb)", "v(vpb)", "i(vdd)", "i(vnb)", "i(vpb)"]

# supply current, half of it again while the clock is high
SUPPLY = 98.74e-6

# Body-pin currents into VNB and VPB, as at tt in nominal mode, each with a swing that follows the
# clock and averages out over whole periods, as the junction charge does. The swing is far larger
# than the mean, so the mean depends on the points that the window takes.
BODY = {"vnb": 1.694e-9, "vpb": 3.689e-9}
SWING = {"vnb": 2e-6, "vpb": -3e-6}


def expected_power_uw(vdd=1.2, vfbb=0.0):
    return 1e6 * (vdd * 1.25 * SUPPLY - vfbb * BODY["vnb"] - (vdd - vfbb) * BODY["vpb"])


def divider(frequency, vdd=1.2, vfbb=0.0, duty=0.48347, multiple=2, tops=None, bottoms=None, extra=()):
    """Vectors of one run. tops and bottoms map a cycle to its peak and to its level after the fall;
    extra adds full pulses as (rise, width) in seconds."""
    period = 1 / frequency
    edge = Q_EDGE * period
    tops, bottoms = tops or {}, bottoms or {}

    pulses = []
    for cycle in range(LENGTH // multiple + 1):
        rise = (OFFSET + cycle * multiple) * period
        pulses.append((rise, rise + duty * multiple * period, tops.get(cycle, vdd), bottoms.get(cycle, 0.0)))
    pulses += [(rise, rise + width, vdd, 0.0) for rise, width in extra]

    corners = [(0.0, 0.0)]
    for rise, fall, top, bottom in sorted(pulses):
        corners += [(rise - edge / 2, corners[-1][1]), (rise + edge / 2, top),
                    (fall - edge / 2, top), (fall + edge / 2, bottom)]
    corners = [(time, level) for time, level in corners if time < LENGTH * period]

    clock = [(0.0, 0.0)]
    for cycle in range(LENGTH):
        start = (0.25 + cycle) * period
        clock += [(start, 0.0), (start + EDGE, vdd), (start + period / 2, vdd), (start + period / 2 + EDGE, 0.0)]

    # on a 0.1 fs grid, so that no two points print alike
    time = np.unique(np.round(np.array([point for point, _ in corners + clock] + [LENGTH * period]) * 1e16) / 1e16)
    q = np.interp(time, *zip(*corners))
    clk = np.interp(time, *zip(*clock))
    ones = np.ones_like(time)
    return {"time": time, "v(clk)": clk, "v(q)": q,
            "v(vdd)": vdd * ones, "v(vnb)": vfbb * ones, "v(vpb)": (vdd - vfbb) * ones,
            "i(vdd)": -SUPPLY * (1 + 0.5 * clk / vdd),
            "i(vnb)": BODY["vnb"] + SWING["vnb"] * (clk / vdd - 0.5),
            "i(vpb)": BODY["vpb"] + SWING["vpb"] * (clk / vdd - 0.5)}


def write_raw(path, vectors, names=NAMES):
    """An ascii raw file in ngspice's layout, with shorter numbers."""
    lines = ["Title: * tspc_div2 case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage" if name.startswith("v(") else "current"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point in range(len(vectors["time"])):
        lines.append(f" {point}\t{vectors['time'][point]:.13e}")
        lines += [f"\t{vectors[name][point]:.9g}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def retitle(source, target, title):
    """A copy of a raw file under the title of another run, lower case as ngspice writes it."""
    lines = Path(source).read_text().splitlines(keepends=True)
    if lines and lines[0].startswith("Title:"):
        lines[0] = f"Title: {title.lower()}\n"
    Path(target).write_text("".join(lines))


def corner_line(corner, vdd):
    cap = f", cap {corner['cap']}" if "cap" in corner else ""
    return f"* run at {corner['process']}, {vdd:g} V, {corner['temp']:g} C{cap}"


def deck(corner, where, body=""):
    """A run deck laid out as signoff writes it, for a corner entry of the limits and a place. The
    models are under a placeholder folder."""
    _, *pairs = where.split()
    values = dict(pair.split("=") for pair in pairs)
    vdd = values.pop("vdd", f"{corner['vdd']:g}")
    settings = [f".param vdd={vdd}"] + [f".param {name}={value}" for name, value in values.items()]
    lines = [corner_line(corner, float(vdd)),
             f".lib models/cornerMOSlv.lib mos_{corner['process']}",
             f".lib models/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".temp {corner['temp']:g}"] + settings + [".include cells.spice"]
    lines += [line for line in body.splitlines() if line.strip().lower() != ".end"]
    lines += settings + [".end"]
    return "\n".join(lines) + "\n"


def bench_average(time, wave, start, stop):
    """ngspice's meas avg, step by step: the trapezoid over the points from start to stop, over
    their span, kept to seven digits as meas prints it."""
    total = span = 0.0
    previous = None
    for point, value in zip(time, wave):
        if point < start:
            continue
        if point > stop:
            break
        if previous:
            total += 0.5 * (value + previous[1]) * (point - previous[0])
            span += point - previous[0]
        previous = (point, value)
    return float(f"{total / span:e}")


def figures(vectors, frequency):
    """The divide bench's printed currents of a run."""
    start, stop = 8 / frequency, 40 / frequency
    found = {}
    for name, figure, scale in (("vdd", "idd_avg_ua", 1e6), ("vnb", "inb_avg_na", 1e9), ("vpb", "ipb_avg_na", 1e9)):
        found[figure] = -scale * bench_average(vectors["time"], vectors[f"i({name})"], start, stop)
    return found


def divide_log(title, printed):
    """A run.log of the divide bench, printing each entry of printed as name = value, or a text
    entry as it stands after the name."""
    lines = ["", "Note: No compatibility mode selected!", "", "", f"Circuit: {title.lower()}", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
             "idd                 =  -1.234567e-04 from=  2.666670e-09 to=  1.333417e-08",
             "", "divides = 1.0000000000e+00", "duty_pct = 4.8347000000e+01", "power_uw = 1.4811300000e+02"]
    lines += [f"{name} = {value:.10e}" if isinstance(value, float) else f"{name} {value}"
              for name, value in printed.items()]
    lines += ["tcq_ps = 2.5689000000e+02", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


# The tcq bench's run: 32 input periods, clock edges 20 and 25 late by 1/16 of a period
TCQ_LENGTH = 32
LATE_EDGES = (20, 25)
TCQ_RISE, TCQ_FALL = 256.89e-12, 241.3e-12


def tcq_run(frequency=3e9, rise=TCQ_RISE, fall=TCQ_FALL, late_edges=LATE_EDGES, rises_on=0, shifts=None, vdd=1.2):
    """Vectors of a tcq bench run. Q toggles at every rising clock edge, rising at the edges whose
    index has the parity rises_on, rise or fall seconds after the clock crosses VDD/2. A late edge
    takes its whole clock pulse with it, as the bench's gate does, and shifts moves the Q edge of a
    clock edge by that many seconds more."""
    period = 1 / frequency
    late = period / 16
    edge = Q_EDGE * period
    shifts = shifts or {}

    clock, q = [(0.0, 0.0)], [(0.0, 0.0 if rises_on == 0 else vdd)]
    for cycle in range(TCQ_LENGTH):
        start = (0.25 + cycle) * period + (late if cycle in late_edges else 0.0)
        clock += [(start, 0.0), (start + EDGE, vdd), (start + period / 2, vdd), (start + period / 2 + EDGE, 0.0)]
        rising = cycle % 2 == rises_on
        middle = start + EDGE / 2 + (rise if rising else fall) + shifts.get(cycle, 0.0)
        q += [(middle - edge / 2, 0.0 if rising else vdd), (middle + edge / 2, vdd if rising else 0.0)]
    end = TCQ_LENGTH * period
    clock = [(time, level) for time, level in clock if time < end]
    q = [(time, level) for time, level in q if time < end]

    time = np.unique(np.round(np.array([point for point, _ in clock + q] + [end]) * 1e16) / 1e16)
    return {"time": time, "v(clk)": np.interp(time, *zip(*clock)), "v(q)": np.interp(time, *zip(*q)),
            "v(vdd)": vdd * np.ones_like(time)}


def write_values(path, rows):
    """signoff's values.csv from (row, where, value, unit, netlist) rows, each value written as given."""
    with Path(path).open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(rows)


def main():
    short = NAMES[:4]

    # 3 GHz nominal run at 48.347 % duty
    write_raw(CASES / "divide.raw", divider(3e9))

    # final brackets of both modes, the low-power failing run by swing alone
    write_raw(CASES / "nominal_pass.raw", divider(6.7578125e9), short)
    write_raw(CASES / "nominal_fail.raw", divider(6.84375e9, multiple=4), short)
    write_raw(CASES / "lowpower_pass.raw", divider(2.828125e9, vdd=0.8, vfbb=0.4), short)
    write_raw(CASES / "lowpower_fail.raw",
              divider(2.8734375e9, vdd=0.8, vfbb=0.4, tops={cycle: 0.7 for cycle in range(LENGTH)}), short)

    # 16 rises, one peak at 1.07 V
    write_raw(CASES / "swing_low.raw", divider(6.7578125e9, tops={FIRST + 9: 1.07}), short)
    return 0


if __name__ == "__main__":
    sys.exit(main())
