#!/usr/bin/env python3
# tspc_div2 fmax bracket: the benches' rule applied again to both raw files that the fmax search keeps

import argparse
import re
import sys
from pathlib import Path

import divider_raw
from divider_raw import Failure

ROOT = Path(__file__).resolve().parent.parent
ROWS = ("fmax_nominal", "fmax_lowpower")
CORNERS = ("tt", "ss_cold", "ff_hot")
UNIT = "GHz"
NEEDED = ["v(clk)", "v(q)", "v(vdd)"]

# Relative. The search carries its frequencies as six-digit strings and prints fmax_ghz the same
# way, while one step is above 0.7 % of any fmax inside either mode's range, so a file from the
# wrong step misses by far more than this.
FREQUENCY_TOLERANCE = 1e-4


def steps(deck):
    try:
        found = re.findall(r"^\s*set\s+steps\s*=\s*(\d+)\s*$", Path(deck).read_text(), re.M)
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read {deck} ({error})")
    if len(found) != 1:
        raise Failure(f"{deck} sets the search's steps {len(found)} times, not once")
    return int(found[0])


def judge_file(path):
    vectors = divider_raw.read_raw(path, NEEDED)
    period = divider_raw.input_period(vectors)
    verdict = divider_raw.judge(vectors, period)
    verdict["frequency"] = 1 / period
    verdict["vdd"] = divider_raw.supply(vectors)
    verdict["vectors"] = vectors
    verdict["path"] = path
    return verdict


def describe(verdict):
    if verdict["reasons"]:
        return "; ".join(verdict["reasons"])
    vdd = verdict["vdd"]
    return (f"{len(verdict['rises'])} rises, peaks from {100 * verdict['tops'].min() / vdd:.1f} % "
            f"and minima up to {100 * verdict['bottoms'].max() / vdd:.1f} % of VDD")


def compare(passing, failing, fmax_ghz, bracket_hz, tolerance=FREQUENCY_TOLERANCE):
    """Problems of one search: the bracket's two files judged, and their frequencies."""
    problems = []
    if passing["reasons"]:
        problems.append(f"the highest dividing run does not divide: {'; '.join(passing['reasons'])}")
    if not failing["reasons"]:
        problems.append("the lowest failing run divides")
    low, high = passing["frequency"], failing["frequency"]
    if abs(low - 1e9 * fmax_ghz) > tolerance * 1e9 * fmax_ghz:
        problems.append(f"the dividing run is clocked at {1e-9 * low:.6g} GHz, not at fmax {fmax_ghz:.6g} GHz")
    if abs(high - low - bracket_hz) > tolerance * high:
        problems.append(f"the bracket is {1e-9 * low:.6g} to {1e-9 * high:.6g} GHz, "
                        f"not one last step of {1e-9 * bracket_hz:.6g} GHz")
    return problems


def supply_problems(verdicts, supply):
    """Raw files whose v(vdd) is not the supply of the row that they are judged for."""
    found = (divider_raw.supply_problem(verdict["vectors"], supply, verdict["path"]) for verdict in verdicts)
    return [problem for problem in found if problem]


def check_search(run, rows, values, row, where, limits):
    fmax_ghz, netlist = divider_raw.value(rows, values, row, where, UNIT)
    corner, parameters = divider_raw.parameters(where)
    if "flo" not in parameters or "fhi" not in parameters:
        raise Failure(f"\"{where}\" does not give the search range flo to fhi")
    place = divider_raw.folder(run, "fmax", where)
    files = [place / "fmax_pass.raw", place / "fmax_fail.raw"]
    expected = divider_raw.check_deck(place, where, limits, files)
    bracket = (parameters["fhi"] - parameters["flo"]) / 2 ** steps(place / "run.sp")
    passing, failing = (judge_file(path) for path in files)
    line = (f"edge-count {row} {corner}: fmax {fmax_ghz:.6g} GHz from signoff on the {netlist}; "
            f"fmax_pass.raw at {1e-9 * passing['frequency']:.6g} GHz ({describe(passing)}); "
            f"fmax_fail.raw at {1e-9 * failing['frequency']:.6g} GHz ({describe(failing)})")
    problems = supply_problems((passing, failing), expected["supply"])
    return line, problems + compare(passing, failing, fmax_ghz, bracket)


def check(run, limits):
    values = Path(run) / "spec/values.csv"
    rows = divider_raw.read_values(values)
    results = []
    for row in ROWS:
        places = divider_raw.wheres(rows, row)
        corners = sorted(divider_raw.parameters(where)[0] for where in places)
        if corners != sorted(CORNERS):
            raise Failure(f"{values} holds {row} at the corners {corners}, not at {list(CORNERS)}")
        for where in places:
            results.append((f"{row} {divider_raw.parameters(where)[0]}",)
                           + check_search(run, rows, values, row, where, limits))
    return results


def main():
    parser = argparse.ArgumentParser(description="tspc_div2 fmax brackets judged again from their raw files")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/hantile"), help="signoff's run folder")
    parser.add_argument("--limits", default=str(ROOT / "signoff/hantile.limits.toml"), help="the corners")
    arguments = parser.parse_args()
    try:
        results = check(arguments.run, arguments.limits)
    except Failure as error:
        print(f"edge-count: FAIL, {error}")
        print("edge-count: 0 passed, 1 failed")
        return 1
    failed = 0
    for search, line, problems in results:
        print(line)
        for problem in problems:
            print(f"edge-count: FAIL, {search}: {problem}")
        failed += bool(problems)
    print(f"edge-count: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
