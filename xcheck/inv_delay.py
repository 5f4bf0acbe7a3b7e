#!/usr/bin/env python3
# Second simulation of prim_inv_1x's low-power delays at tt

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN = "tt_vdd_0.8_vfbb_0.4"
WHERE = "tt vdd=0.8 vfbb=0.4"
ROWS = {"tphl": "inv_tphl_lowpower", "tplh": "inv_tplh_lowpower"}
UNIT, NETLIST = "ps", "layout"
TOLERANCE = 0.02
VDD = 0.8
VFBB = 0.4

DECK = """* prim_inv_1x delays, second simulation
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.include {netlist}
Vdd vdd 0 {vdd}
Vnb vnb 0 {vfbb}
Vpb vpb 0 {vpb}
Vin in 0 pwl(0 0 200p 0 230p {vdd} 700p {vdd} 730p 0 1200p 0)
Xdut in out vdd 0 vnb vpb prim_inv_1x
Cload out 0 10f
.control
set filetype=ascii
tran 1p 1200p
write inv.raw v(in) v(out)
.endc
.end
"""


class Failure(Exception):
    pass


def read_raw(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read {path} ({error})")
    names, points, at = [], None, None
    for index, line in enumerate(lines):
        if line.startswith("No. Points:"):
            try:
                points = int(line.split(":")[1])
            except ValueError:
                raise Failure(f"{path}: cannot read the point count in \"{line}\"")
        elif line.startswith("Variables:"):
            at = index + 1
        elif line.startswith("Values:"):
            break
    else:
        raise Failure(f"{path} has no Values section")
    if points is None or at is None:
        raise Failure(f"{path} lacks its point count or variables")
    while at < len(lines) and not lines[at].startswith("Values:"):
        fields = lines[at].split()
        if len(fields) < 2:
            raise Failure(f"{path}: cannot read the variable in \"{lines[at]}\"")
        names.append(fields[1])
        at += 1
    numbers = []
    for line in lines[at + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise Failure(f"{path}: cannot read a value in \"{line.strip()}\"")
    if len(numbers) != points * len(names):
        raise Failure(f"{path} holds {len(numbers)} values, expected {points * len(names)}")
    table = np.array(numbers).reshape(points, len(names))
    if not np.isfinite(table).all():
        raise Failure(f"{path} holds {np.count_nonzero(~np.isfinite(table))} values that are not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def crossing(time, wave, level, rising, after=0.0):
    above = wave >= level
    change = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if not len(change):
        raise Failure(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after} s")
    k = change[0]
    fraction = (level - wave[k]) / (wave[k + 1] - wave[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def delays(vectors, vdd):
    missing = [name for name in ("time", "v(in)", "v(out)") if name not in vectors]
    if missing:
        raise Failure(f"the raw file lacks {', '.join(missing)}")
    time, vin, vout = vectors["time"], vectors["v(in)"], vectors["v(out)"]
    half = vdd / 2
    rise_in = crossing(time, vin, half, True)
    fall_out = crossing(time, vout, half, False, rise_in)
    fall_in = crossing(time, vin, half, False, fall_out)
    rise_out = crossing(time, vout, half, True, fall_in)
    return {"tphl": (fall_out - rise_in) * 1e12, "tplh": (rise_out - fall_in) * 1e12}


def reported(values_csv):
    try:
        with Path(values_csv).open() as file:
            rows = list(csv.DictReader(file))
    except OSError as error:
        raise Failure(f"cannot read {values_csv} ({error})")
    found = {}
    for edge, row in ROWS.items():
        match = [line for line in rows if line.get("row") == row and line.get("where") == WHERE]
        if len(match) != 1:
            raise Failure(f"{values_csv} has {len(match)} values for {row} at {WHERE}")
        line = match[0]
        if line.get("unit") != UNIT or line.get("netlist") != NETLIST:
            raise Failure(f"{values_csv}: {row} at {WHERE} is in {line.get('unit')} on the "
                          f"{line.get('netlist')} netlist, not in {UNIT} on the {NETLIST} netlist")
        try:
            found[edge] = float(line["value"])
        except (TypeError, ValueError):
            raise Failure(f"{values_csv}: {row} at {WHERE} is not a number: {line['value']}")
    return found


def compare(own, theirs, tolerance=TOLERANCE):
    # Screen both sides first, because a NaN or a negative delay never exceeds the tolerance below.
    problems = []
    for side, figures in (("here", own), ("from signoff", theirs)):
        for edge in ("tphl", "tplh"):
            if not (math.isfinite(figures[edge]) and figures[edge] > 0):
                problems.append(f"{edge} {side} is {figures[edge]} ps, not a finite positive delay")
    if problems:
        return problems

    for edge in ("tphl", "tplh"):
        error = abs(own[edge] - theirs[edge]) / theirs[edge]
        if error > tolerance:
            problems.append(f"{edge}: {own[edge]:.3f} ps here against {theirs[edge]:.3f} ps, {100 * error:.2f} % apart")
    crossed = max(abs(own["tphl"] - theirs["tplh"]) / theirs["tplh"],
                  abs(own["tplh"] - theirs["tphl"]) / theirs["tphl"])
    if crossed <= tolerance:
        problems.append("the two edges agree within the tolerance when swapped, so a swap would go unseen")
    return problems


def installed_kit():
    if not os.environ.get("PDK_ROOT"):
        raise Failure("PDK_ROOT is not set, so the kit's model files cannot be read")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def simulate(netlist, folder, kit):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    (folder / "inv.sp").write_text(DECK.format(kit=kit, netlist=netlist, vdd=VDD, vfbb=VFBB, vpb=VDD - VFBB))
    try:
        result = subprocess.run(["ngspice", "-b", "inv.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Failure(f"ngspice did not run to its end ({error})")
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise Failure(f"ngspice exited {result.returncode}; see {folder / 'ngspice.log'}")
    return read_raw(folder / "inv.raw")


def main():
    parser = argparse.ArgumentParser(description="prim_inv_1x delays against signoff's figures")
    parser.add_argument("--signoff", default=str(ROOT / "build/signoff/hantile"))
    parser.add_argument("--folder", default=str(ROOT / "build/xcheck/inv_delay"))
    arguments = parser.parse_args()
    signoff = Path(arguments.signoff)
    try:
        kit = installed_kit()
        netlist = signoff / "spec/inv" / RUN / "cells.spice"
        if not netlist.is_file():
            raise Failure(f"no netlist {netlist}; run signoff first")
        theirs = reported(signoff / "spec/values.csv")
        own = delays(simulate(netlist.resolve(), Path(arguments.folder), kit), VDD)
        problems = compare(own, theirs)
    except Failure as error:
        print(f"inv-delay: FAIL, {error}")
        print("inv-delay: 0 passed, 1 failed")
        return 1
    for edge in ("tphl", "tplh"):
        print(f"inv-delay {edge}: {own[edge]:.3f} ps here, {theirs[edge]:.3f} ps from signoff")
    for problem in problems:
        print(f"inv-delay: FAIL, {problem}")
    print(f"inv-delay: {0 if problems else 1} passed, {1 if problems else 0} failed")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
