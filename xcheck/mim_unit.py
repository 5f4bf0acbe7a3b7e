#!/usr/bin/env python3
# MIM area and perimeter coefficients from the two extracted arrays, against the kit's

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
WHERE, UNIT, NETLIST = "tt", "fF", "layout"

# cell: bench, row of C1
CELLS = {"prim_mim_u4": ("mim", "mim_c1"), "prim_mim_u2": ("mim_u2", "mim_u2_c1")}

# Rounding in values.csv and in the extracted capacitors moves the fit by less than
# 0.05 %, while a doubled area or perimeter term moves its coefficient by 100 %.
TOLERANCE = 0.01

# Wiring may add at most a quarter to prim_mim_u4's C1. The 2 um array only serves the fit.
HIGHEST = {"prim_mim_u4": 1.25}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class Failure(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Failure(f"cannot read {path} ({error})")


def positive(value, what):
    if not (math.isfinite(value) and value > 0):
        raise Failure(f"{what} is {value}, not a finite positive number")
    return value


def coefficients(kit):
    """cap_carea of the typical corner (F/um2) and cmim_core's CJSW (F/um)."""
    corner = read(kit / "libs.tech/ngspice/models/cornerCAP.lib")
    section = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL", corner, re.M | re.S | re.I)
    if not section:
        raise Failure("cornerCAP.lib has no cap_typ section")
    area = re.search(rf"cap_carea\s*=\s*({NUMBER})\s*$", section.group(1), re.M)
    model = re.search(r"\.model\s+cmim_core\s+C\s*\((.*?)\)", read(kit / "libs.tech/ngspice/models/capacitors_mod.lib"), re.I | re.S)
    if not area or not model:
        raise Failure("cannot find cap_carea or the cmim_core model")
    side = re.search(rf"CJSW\s*=\s*({NUMBER})", model.group(1), re.I)
    if not side:
        raise Failure("cmim_core has no CJSW")
    return positive(float(area.group(1)), "cap_carea"), positive(float(side.group(1)), "CJSW")


def unit_um(schematic):
    """w and l of the C1 unit in the hand-written schematic."""
    match = re.search(r"^XC1\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$", read(schematic), re.M)
    if not match:
        raise Failure(f"{schematic} has no XC1 cap_cmim line with w and l in um")
    return positive(float(match.group(1)), "w of XC1"), positive(float(match.group(2)), "l of XC1")


def hand_ff(area, side, w, l):
    return (area * w * l + side * 2 * (w + l)) * 1e15


def reported(values_csv, row):
    """C1 in fF as signoff measured it on the extracted netlist at tt."""
    try:
        with Path(values_csv).open() as file:
            rows = [line for line in csv.DictReader(file) if line.get("row") == row and line.get("where") == WHERE]
    except OSError as error:
        raise Failure(f"cannot read {values_csv} ({error})")
    if len(rows) != 1:
        raise Failure(f"{values_csv} has {len(rows)} values for {row} at {WHERE}")
    line = rows[0]
    if line.get("netlist") != NETLIST:
        raise Failure(f"{row} at {WHERE} was measured on the {line.get('netlist')} netlist, not the extracted one")
    if line.get("unit") != UNIT:
        raise Failure(f"{row} at {WHERE} is in {line.get('unit')}, not {UNIT}")
    try:
        value = float(line["value"])
    except (TypeError, ValueError):
        raise Failure(f"{row} at {WHERE} is not a number: {line['value']}")
    return positive(value, f"{row} at {WHERE}")


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[afpnumkgt])?", text.lower())
    if not match:
        raise Failure(f"cannot read the number {text}")
    return float(match.group(1)) * SUFFIX[match.group(2) or ""]


def subcircuit(netlist, cell):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in read(netlist).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, ports = None, None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            body, ports = [], fields[2:]
        elif body is not None and fields[0].lower() == ".ends":
            return ports, body
        elif body is not None:
            body.append(fields)
    raise Failure(f"{netlist} holds no whole subcircuit {cell}")


def wiring_ff(netlist, cell, w, l):
    """Extracted capacitance on C1 in fF, besides its one cap_cmim unit of w by l um."""
    ports, body = subcircuit(netlist, cell)
    if "C1" not in ports:
        raise Failure(f"{cell} in {netlist} has no port C1")

    # nodes at AC ground in the bench: the other ports, and nodes tied to ground by at most 1 ohm
    grounded = {"0"} | (set(ports) - {"C1"})
    units, capacitors = [], []
    for fields in body:
        kind = fields[0][0].upper()
        if kind == "R" and len(fields) == 4:
            if "C1" in fields[1:3]:
                raise Failure(f"{cell}: resistor {fields[0]} on C1, where the check expects a capacitance-only extraction")
            if "0" in fields[1:3] and spice_number(fields[3]) <= 1.0:
                grounded |= set(fields[1:3])
        elif kind == "C" and len(fields) == 4:
            if "C1" in fields[1:3]:
                capacitors.append(fields)
        elif kind == "X" and len(fields) >= 4 and fields[3] == "cap_cmim":
            if "C1" in fields[1:3]:
                units.append(fields)
        else:
            raise Failure(f"{cell} in {netlist}: cannot read \"{' '.join(fields)}\"")

    wiring = 0.0
    for name, plus, minus, value in capacitors:
        other = minus if plus == "C1" else plus
        if other not in grounded:
            raise Failure(f"{cell}: {name} joins C1 to {other}, which the bench does not hold at AC ground")
        farads = spice_number(value)
        if not (math.isfinite(farads) and farads >= 0):
            raise Failure(f"{cell}: {name} is {value}")
        wiring += farads * 1e15

    if len(units) != 1:
        raise Failure(f"{cell} in {netlist} has {len(units)} cap_cmim units on C1, not one")
    size = dict(field.split("=", 1) for field in units[0][4:] if "=" in field)
    if size.get("m", "1") != "1":
        raise Failure(f"{cell}: the C1 unit {units[0][0]} has m={size['m']}")
    try:
        drawn = (spice_number(size["w"]) * 1e6, spice_number(size["l"]) * 1e6)
    except KeyError:
        raise Failure(f"{cell}: the C1 unit {units[0][0]} has no w or l")
    if not (math.isclose(drawn[0], w, rel_tol=1e-6) and math.isclose(drawn[1], l, rel_tol=1e-6)):
        raise Failure(f"{cell}: the extracted C1 unit is {drawn[0]:g} x {drawn[1]:g} um, the schematic's {w:g} x {l:g} um")
    return wiring


def fit(units):
    """Area (fF/um2) and perimeter (fF/um) coefficients from two (w, l, device fF) units."""
    if len(units) != 2:
        raise Failure(f"the fit needs two units, not {len(units)}")
    shapes = np.array([[w * l, 2 * (w + l)] for w, l, _ in units])
    device = np.array([value for _, _, value in units])
    if abs(np.linalg.det(shapes)) < 1e-6 * np.abs(shapes).max() ** 2:
        raise Failure("the two units have the same ratio of area to perimeter, so the terms cannot be separated")
    area, side = np.linalg.solve(shapes, device)
    return float(area), float(side)


def compare(fitted, kit, tolerance=TOLERANCE):
    problems = []
    for name, found, expected in zip(("area", "perimeter"), fitted, kit):
        error = abs(found - expected) / expected
        if not error <= tolerance:
            problems.append(f"the fitted {name} term is {100 * error:.2f} % from the kit's, more than {100 * tolerance:g} %")
    return problems


def share(cell, measured, hand):
    if cell in HIGHEST and not measured <= HIGHEST[cell] * hand:
        return [f"{cell} C1 {measured:.3f} fF is more than {HIGHEST[cell]} times the {hand:.3f} fF of its unit by hand"]
    return []


def check(values_csv, signoff, kit, cells):
    """Printed lines and problems, or a Failure where the check cannot run."""
    area, side = coefficients(kit)
    lines, problems, units = [], [], []
    for cell, (bench, row) in CELLS.items():
        w, l = unit_um(cells / cell / f"{cell}.spice")
        measured = reported(values_csv, row)
        wiring = wiring_ff(signoff / "spec" / bench / WHERE / "cells.spice", cell, w, l)
        device = positive(measured - wiring, f"{cell} C1 less its extracted wiring")
        hand = hand_ff(area, side, w, l)
        units.append((w, l, device))
        lines.append(f"mim-unit {cell}: C1 {measured:.4f} fF from signoff less {wiring:.4f} fF of extracted "
                     f"wiring leaves {device:.4f} fF for the {w:g} x {l:g} um unit, {hand:.4f} fF by hand")
        problems += share(cell, measured, hand)

    fitted = fit(units)
    kit_ff = (area * 1e15, side * 1e15)
    lines.append(f"mim-unit area: {fitted[0]:.5f} fF/um2 fitted, {kit_ff[0]:.5f} fF/um2 in the kit (cap_carea), "
                 f"{100 * abs(fitted[0] / kit_ff[0] - 1):.3f} % apart")
    lines.append(f"mim-unit perimeter: {fitted[1] * 1e3:.3f} aF/um fitted, {kit_ff[1] * 1e3:.3f} aF/um in the kit (CJSW), "
                 f"{100 * abs(fitted[1] / kit_ff[1] - 1):.3f} % apart")
    problems += compare(fitted, kit_ff)
    return lines, problems


def main():
    parser = argparse.ArgumentParser(description="MIM coefficients from signoff's C1 of both arrays")
    parser.add_argument("--signoff", default=str(ROOT / "build/signoff/hantile"))
    parser.add_argument("--kit", help="the kit's folder, by default ihp-sg13g2 under $PDK_ROOT")
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    arguments = parser.parse_args()
    signoff = Path(arguments.signoff)
    try:
        if arguments.kit:
            kit = Path(arguments.kit)
        elif os.environ.get("PDK_ROOT"):
            kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        else:
            raise Failure("no --kit given and PDK_ROOT is not set")
        lines, problems = check(signoff / "spec/values.csv", signoff, kit, Path(arguments.cells))
    except Failure as error:
        print(f"mim-unit: FAIL, {error}")
        print("mim-unit: 0 passed, 1 failed")
        return 1
    for line in lines:
        print(line)
    for problem in problems:
        print(f"mim-unit: FAIL, {problem}")
    print(f"mim-unit: {0 if problems else 1} passed, {1 if problems else 0} failed")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
