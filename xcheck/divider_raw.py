# Raw files and values.csv of the tspc_div2 benches, and the benches' rule for a dividing run

import csv
import math
import re
import tomllib
from pathlib import Path

import numpy as np

# judged window in input periods, and the output periods inside it
START, STOP = 8, 40
OUTPUT_PERIODS = 16

NETLISTS = ("schematic", "layout")
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# The clock is an ideal pulse, so its interpolated crossings fall on a grid to rounding error.
CLOCK_SPREAD = 1e-6

# Relative. VDD is an ideal source, so v(vdd) holds the row's supply to the raw file's digits.
SUPPLY_TOLERANCE = 1e-6

# Relative. A raw file must be clocked at its row's fin, whatever its folder is called.
FREQUENCY_TOLERANCE = 1e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
CORNER_LINE = re.compile(rf"\*\s*run at (\w+),\s*({NUMBER}) V,\s*({NUMBER}) C(?:,\s*cap (\w+))?\s*", re.I)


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


def clocked_period(vectors, where, path):
    """Input period of a raw file whose clock runs at the fin of its place."""
    period = input_period(vectors)
    fin = parameters(where)[1].get("fin")
    if fin is None or not (math.isfinite(fin) and fin > 0):
        raise Failure(f"\"{where}\" gives no finite positive fin to hold {path} to")
    if abs(1 / period - fin) > FREQUENCY_TOLERANCE * fin:
        raise Failure(f"{path} was clocked at {1e-9 / period:.6g} GHz, not at fin of \"{where}\"")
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


# run decks and logs

def spice_number(text, what):
    match = re.fullmatch(rf"({NUMBER})(meg|[afpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise Failure(f"cannot read {what} \"{text}\"")
    number = float(match.group(1)) * SUFFIX[match.group(2) or ""]
    if not math.isfinite(number):
        raise Failure(f"{what} is {number}")
    return number


def corner(limits, where):
    """Process, temperature, supply and cap that a place runs at: those of the corner that it names,
    with the place's own vdd where it gives one."""
    name, found = parameters(where)
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"cannot read {limits} ({error})")
    entries = table.get("corner", [])
    match = [entry for entry in entries if isinstance(entry, dict) and entry.get("name") == name] \
        if isinstance(entries, list) else []
    if len(match) != 1:
        raise Failure(f"{limits} has {len(match)} corners named {name}")
    entry = match[0]
    for key, kind in (("process", str), ("temp", (int, float)), ("vdd", (int, float)), ("cap", str)):
        if key == "cap" and key not in entry:
            continue
        if not isinstance(entry.get(key), kind) or isinstance(entry.get(key), bool):
            raise Failure(f"{limits}: corner {name} has no readable {key}")
    return {"name": name, "process": entry["process"].lower(), "temperature": float(entry["temp"]),
            "supply": found.get("vdd", float(entry["vdd"])), "cap": entry.get("cap", "").lower() or None,
            "parameters": {"vdd": found.get("vdd", float(entry["vdd"]))} | found}


def normalized(title):
    return " ".join(title.lower().split())


def read_deck(path):
    """Corner line, cornerMOSlv.lib sections, temperatures and one-value .param lines of a run's deck,
    outside its .control block."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read {path} ({error})")
    first = lines[0].strip() if lines else ""
    match = CORNER_LINE.fullmatch(first)
    if not match:
        raise Failure(f"{path} does not open with a corner line like \"* run at tt, 1.2 V, 27 C\": \"{first}\"")
    deck = {"title": first, "process": match.group(1).lower(), "supply": float(match.group(2)),
            "temperature": float(match.group(3)), "cap": (match.group(4) or "").lower() or None,
            "sections": [], "temperatures": [], "parameters": {}}

    # continuation lines join the line above
    logical = []
    for line in lines[1:]:
        line = line.strip()
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            logical.append(line)

    control = False
    for line in logical:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif control:
            continue
        elif keyword == ".lib" and len(fields) == 3 and fields[1].lower().endswith("cornermoslv.lib"):
            deck["sections"].append(fields[2].lower())
        elif keyword == ".temp":
            if len(fields) != 2:
                raise Failure(f"{path}: cannot read \"{line}\"")
            deck["temperatures"].append(spice_number(fields[1], f"the temperature in {path}"))
        elif keyword == ".param":
            # signoff sets each parameter of the row on a line of its own
            pairs = re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):])
            if len(pairs) == 1:
                name, value = pairs[0]
                deck["parameters"].setdefault(name.lower(), []).append(value)
    return deck


def raw_title(path):
    """The Title line of a raw file, which ngspice takes from the first line of the deck."""
    try:
        with Path(path).open() as file:
            for line in file:
                if line.startswith(("Variables:", "Values:")):
                    break
                if line.startswith("Title:"):
                    return line[len("Title:"):].strip()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read {path} ({error})")
    raise Failure(f"{path} has no Title line, so the run that wrote it is unknown")


def described(run):
    cap = f", cap {run['cap']}" if run["cap"] else ""
    return f"{run['process']}, {run['supply']:g} V, {run['temperature']:g} C{cap}"


def check_deck(folder, where, limits, raws):
    """The row's corner, once run.sp in folder has been found to run it and every raw file to come
    from that run."""
    expected = corner(limits, where)
    path = Path(folder) / "run.sp"
    deck = read_deck(path)

    if (deck["process"] != expected["process"] or deck["cap"] != expected["cap"]
            or not math.isclose(deck["supply"], expected["supply"], rel_tol=1e-9)
            or not math.isclose(deck["temperature"], expected["temperature"], rel_tol=1e-9, abs_tol=1e-9)):
        raise Failure(f"{path} runs at {described(deck)}, not at {described(expected)} of \"{where}\"")
    if deck["sections"] != [f"mos_{expected['process']}"]:
        raise Failure(f"{path} takes the cornerMOSlv.lib sections {deck['sections']}, not mos_{expected['process']} alone")
    if len(deck["temperatures"]) != 1 or not math.isclose(deck["temperatures"][0], expected["temperature"],
                                                          rel_tol=1e-9, abs_tol=1e-9):
        raise Failure(f"{path} sets the temperatures {deck['temperatures']}, not {expected['temperature']:g} C once")
    for name, number in expected["parameters"].items():
        values = deck["parameters"].get(name, [])
        if not values:
            raise Failure(f"{path} sets no {name} on a .param line of its own")
        for value in values:
            if not math.isclose(spice_number(value, f"{name} in {path}"), number, rel_tol=1e-9):
                raise Failure(f"{path} sets {name}={value}, not {number:g} of \"{where}\"")

    for raw in raws:
        written = raw_title(raw)
        if normalized(written) != normalized(deck["title"]):
            raise Failure(f"{raw} comes from the run \"{written}\", not from the deck beside it, \"{deck['title']}\"")
    return expected


def supply_problem(vectors, supply, path):
    """Why v(vdd) in a raw file is not the row's supply, or None."""
    low, high = float(vectors["v(vdd)"].min()), float(vectors["v(vdd)"].max())
    if max(abs(low - supply), abs(high - supply)) > SUPPLY_TOLERANCE * supply:
        shown = f"{low:.6g} V" if low == high else f"{low:.6g} to {high:.6g} V"
        return f"{path} holds v(vdd) at {shown}, not at the row's supply of {supply:g} V"
    return None


def printed(log, names, title):
    """Figures that the bench printed into its log as name = number, each once, from a log that
    belongs to the run of the given title."""
    try:
        text = Path(log).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read {log} ({error})")
    circuits = re.findall(r"^Circuit:(.*)$", text, re.M)
    if not circuits or any(normalized(circuit) != normalized(title) for circuit in circuits):
        raise Failure(f"{log} is the log of {[circuit.strip() for circuit in circuits]}, not of \"{title}\"")

    found = {}
    pattern = re.compile(rf"\s*({'|'.join(map(re.escape, names))})\b(.*)")
    for line in text.splitlines():
        match = pattern.fullmatch(line)
        if not match:
            continue
        name = match.group(1)
        value = re.fullmatch(r"\s*=\s*(\S+)\s*", match.group(2))
        try:
            number = float(value.group(1)) if value else math.nan
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise Failure(f"{log}: cannot read {name} in \"{line.strip()}\"")
        if name in found:
            raise Failure(f"{log} prints {name} twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise Failure(f"{log} does not print {', '.join(missing)}")
    return found
