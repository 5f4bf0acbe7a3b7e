#!/usr/bin/env python3
# Hand calculation of the 4 um MIM unit from the kit's cap_cmim coefficients,
# against the C1 that signoff measured on the extracted prim_mim_u4 at tt

import argparse
import csv
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROW, WHERE = "mim_c1", "tt"
# wiring only adds to the unit; a quarter more is the most we accept
HIGHEST = 1.25


class Failure(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Failure(f"cannot read {path} ({error})")


def coefficients(kit):
    """cap_carea of the typical corner (F/um2) and cmim_core's CJSW (F/um)."""
    corner = read(kit / "libs.tech/ngspice/models/cornerCAP.lib")
    section = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL", corner, re.M | re.S | re.I)
    if not section:
        raise Failure("cornerCAP.lib has no cap_typ section")
    area = re.search(r"cap_carea\s*=\s*([0-9.eE+-]+)\s*$", section.group(1), re.M)
    model = re.search(r"\.model\s+cmim_core\s+C\s*\((.*?)\)", read(kit / "libs.tech/ngspice/models/capacitors_mod.lib"), re.I | re.S)
    if not area or not model:
        raise Failure("cannot find cap_carea or the cmim_core model")
    side = re.search(r"CJSW\s*=\s*([0-9.eE+-]+)", model.group(1), re.I)
    if not side:
        raise Failure("cmim_core has no CJSW")
    return float(area.group(1)), float(side.group(1))


def unit_um(schematic):
    """w and l of the C1 unit in the hand-written schematic."""
    match = re.search(r"^XC1\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$", read(schematic), re.M)
    if not match:
        raise Failure(f"{schematic} has no XC1 cap_cmim line with w and l in um")
    return float(match.group(1)), float(match.group(2))


def hand_ff(area, side, w, l):
    return (area * w * l + side * 2 * (w + l)) * 1e15


def reported(values_csv):
    try:
        with Path(values_csv).open() as file:
            rows = [row for row in csv.DictReader(file) if row.get("row") == ROW and row.get("where") == WHERE]
    except OSError as error:
        raise Failure(f"cannot read {values_csv} ({error})")
    if len(rows) != 1:
        raise Failure(f"{values_csv} has {len(rows)} values for {ROW} at {WHERE}")
    try:
        return float(rows[0]["value"])
    except ValueError:
        raise Failure(f"{ROW} at {WHERE} is not a number: {rows[0]['value']}")


def compare(hand, measured):
    if measured < hand:
        return [f"C1 {measured:.3f} fF is below the {hand:.3f} fF of the unit alone"]
    if measured > HIGHEST * hand:
        return [f"C1 {measured:.3f} fF is more than {HIGHEST} times the {hand:.3f} fF of the unit"]
    return []


def main():
    parser = argparse.ArgumentParser(description="MIM unit by hand against signoff's C1")
    parser.add_argument("--signoff", default=str(ROOT / "build/signoff/hantile"))
    parser.add_argument("--kit", default=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"))
    parser.add_argument("--schematic", default=str(ROOT / "cells/prim_mim_u4/prim_mim_u4.spice"))
    arguments = parser.parse_args()
    try:
        area, side = coefficients(Path(arguments.kit))
        w, l = unit_um(arguments.schematic)
        hand = hand_ff(area, side, w, l)
        measured = reported(Path(arguments.signoff) / "spec/values.csv")
        problems = compare(hand, measured)
    except Failure as error:
        print(f"mim-unit: FAIL, {error}")
        print("mim-unit: 0 passed, 1 failed")
        return 1
    print(f"mim-unit c1: {w:g} x {l:g} um unit by hand {hand:.3f} fF "
          f"({area * 1e15:g} fF/um2, {side * 1e18:g} aF/um), C1 from signoff {measured:.3f} fF, "
          f"{100 * (measured / hand - 1):.1f} % of wiring")
    for problem in problems:
        print(f"mim-unit: FAIL, {problem}")
    print(f"mim-unit: {0 if problems else 1} passed, {1 if problems else 0} failed")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
