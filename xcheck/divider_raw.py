# Raw files and values.csv of the tspc_div2 benches, and the benches' rule for a dividing run

import csv
import math
from pathlib import Path

import numpy as np

# judged window in input periods, and the output periods inside it
START, STOP = 8, 40
OUTPUT_PERIODS = 16

NETLISTS = ("schematic", "layout")
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# The clock is an ideal pulse, so its interpolated crossings fall on a grid to rounding error.
CLOCK_SPREAD = 1e-6


class Failure(Exception):
    pass


def read_raw(path, needed):
    """Vectors of a one-plot real ascii raw file as written by ngspice, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read {path} ({error})")

    header, names, at = {}, None, None
    for index, line in enumerate(lines):
        if line.startswith("Values:"):
            at = index + 1
            break
        if line.startswith("Variables:"):
            names = []
        elif names is not None:
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise Failure(f"{path}: cannot read the variable in \"{line}\"")
            names.append(fields[1].lower())
        else:
            key, colon, text = line.partition(":")
            if colon:
                header[key.strip()] = text.strip()
    if at is None:
        raise Failure(f"{path} has no Values section")
    if not names:
        raise Failure(f"{path} lists no variables")
    if header.get("Flags", "").split() != ["real"]:
        raise Failure(f"{path} is not a real ascii plot (flags \"{header.get('Flags')}\")")
    try:
        points = int(header["No. Points"])
        count = int(header["No. Variables"])
    except (KeyError, ValueError):
        raise Failure(f"{path} lacks a readable point or variable count")
    if count != len(names):
        raise Failure(f"{path} says {count} variables and lists {len(names)}")
    if len(set(names)) != len(names):
        raise Failure(f"{path} lists a variable twice")

    # each point starts with its index, then one value a line
    numbers = []
    for line in lines[at:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 2:
            if fields[0] != str(len(numbers) // count) or len(numbers) % count:
                raise Failure(f"{path}: point index out of order in \"{line.strip()}\"")
        elif len(fields) != 1 or len(numbers) % count == 0:
            raise Failure(f"{path}: cannot read the line \"{line.strip()}\"")
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise Failure(f"{path}: cannot read a value in \"{line.strip()}\"")
    if len(numbers) != points * count:
        raise Failure(f"{path} holds {len(numbers)} values, expected {points} points of {count}")
    table = np.array(numbers).reshape(points, count)
    if not np.isfinite(table).all():
        raise Failure(f"{path} holds {np.count_nonzero(~np.isfinite(table))} values that are not finite")

    vectors = {name: table[:, column] for column, name in enumerate(names)}
    missing = [name for name in ["time"] + list(needed) if name not in vectors]
    if missing:
        raise Failure(f"{path} lacks {', '.join(missing)}")
    if points < 2 or (np.diff(vectors["time"]) <= 0).any():
        raise Failure(f"{path}: time does not rise from point to point")
    return vectors


def crossings(time, wave, level, rising):
    """Interpolated crossing times of level, counted as the benches count them."""
    before, after = wave[:-1], wave[1:]
    if rising:
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before >= level) & (after < level))[0]
    return time[found] + (level - wave[found]) * (time[found + 1] - time[found]) / (wave[found + 1] - wave[found])


def supply(vectors):
    vdd = vectors["v(vdd)"][0]
    if not vdd > 0:
        raise Failure(f"v(vdd) starts at {vdd} V")
    return vdd


def input_period(vectors):
    """Input period from the clock's rising crossings of VDD/2."""
    edges = crossings(vectors["time"], vectors["v(clk)"], supply(vectors) / 2, True)
    if len(edges) < 2:
        raise Failure(f"the clock has {len(edges)} rising crossings of VDD/2, too few for a period")
    spacing = np.diff(edges)
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if not period > 0 or (np.abs(spacing - period) > CLOCK_SPREAD * period).any():
        raise Failure("the clock's rising crossings are not evenly spaced")
    if vectors["time"][-1] < STOP * period:
        raise Failure(f"the run ends at {vectors['time'][-1]:.4g} s, before the judged window ends at {STOP * period:.4g} s")
    return period


def judge(vectors, period):
    """The benches' rule: 16 rises in the judged window and a full swing in every output period."""
    time, q = vectors["time"], vectors["v(q)"]
    vdd = supply(vectors)
    start, stop = START * period, STOP * period
    rises = crossings(time, q, vdd / 2, True)
    rises = rises[(rises >= start) & (rises < stop)]

    # Empty windows give 0 V tops and VDD bottoms, as the benches' vector expressions do.
    tops, bottoms = [], []
    for k in range(OUTPUT_PERIODS):
        inside = (time >= start + 2 * k * period) & (time <= start + 2 * (k + 1) * period)
        tops.append(max(0.0, q[inside].max()) if inside.any() else 0.0)
        bottoms.append(min(vdd, q[inside].min()) if inside.any() else vdd)

    reasons = []
    if len(rises) != OUTPUT_PERIODS:
        reasons.append(f"{len(rises)} rises in the judged window, not {OUTPUT_PERIODS}")
    low = [k for k in range(OUTPUT_PERIODS) if tops[k] < 0.9 * vdd]
    if low:
        worst = min(low, key=lambda k: tops[k])
        reasons.append(f"Q peaks below 90 % of VDD in {len(low)} of {OUTPUT_PERIODS} output periods, "
                       f"lowest at {tops[worst]:.4f} V in period {worst + 1}")
    high = [k for k in range(OUTPUT_PERIODS) if bottoms[k] > 0.1 * vdd]
    if high:
        worst = max(high, key=lambda k: bottoms[k])
        reasons.append(f"Q stays above 10 % of VDD in {len(high)} of {OUTPUT_PERIODS} output periods, "
                       f"highest at {bottoms[worst]:.4f} V in period {worst + 1}")
    return {"rises": rises, "tops": np.array(tops), "bottoms": np.array(bottoms), "reasons": reasons}


def read_values(path):
    try:
        with Path(path).open(newline="") as file:
            reader = csv.DictReader(file)
            rows = list(reader)
            header = reader.fieldnames
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise Failure(f"cannot read {path} ({error})")
    if header != COLUMNS:
        raise Failure(f"{path} has the columns {header}, not {COLUMNS}")
    if any(None in row or None in row.values() for row in rows):
        raise Failure(f"{path} has a line with a wrong number of fields")
    return rows


def value(rows, path, row, where, unit):
    """One row's value at one place, with the netlist that it came from."""
    match = [line for line in rows if line["row"] == row and line["where"] == where]
    if len(match) != 1:
        raise Failure(f"{path} has {len(match)} values of {row} at \"{where}\"")
    line = match[0]
    if line["unit"] != unit:
        raise Failure(f"{path}: {row} at \"{where}\" is in \"{line['unit']}\", not {unit}")
    if line["netlist"] not in NETLISTS:
        raise Failure(f"{path}: {row} at \"{where}\" comes from the netlist \"{line['netlist']}\"")
    try:
        number = float(line["value"])
    except ValueError:
        raise Failure(f"{path}: {row} at \"{where}\" is not a number: \"{line['value']}\"")
    if not (math.isfinite(number) and number > 0):
        raise Failure(f"{path}: {row} at \"{where}\" is {number}, not a finite positive number")
    return number, line["netlist"]


def wheres(rows, row):
    return [line["where"] for line in rows if line["row"] == row]


def folder(run, bench, where):
    """A run's folder, named after its place: "tt cload=1e-14" runs in tt_cload_1e-14."""
    return Path(run) / "spec" / bench / where.replace(" ", "_").replace("=", "_")


def parameters(where):
    """Parameters of a place such as "tt cload=1e-14 fin=3000000000.0 vfbb=0.0"."""
    corner, *pairs = where.split()
    found = {}
    for pair in pairs:
        name, equals, number = pair.partition("=")
        try:
            found[name] = float(number)
        except ValueError:
            raise Failure(f"cannot read the parameter \"{pair}\" of \"{where}\"")
        if not equals:
            raise Failure(f"cannot read the parameter \"{pair}\" of \"{where}\"")
    return corner, found
