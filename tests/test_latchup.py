#!/usr/bin/env python3
# Tests of checks/latchup.py on the drawings in tests/cases/latchup/

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "latchup"
BUILD = ROOT / "build" / "test" / "latchup"
CHECK = ROOT / "checks" / "latchup.py"

sys.path.insert(0, str(ROOT / "tests"))
import checks_harness as harness
import latchup_cases

UNTIED = "without a substrate tie"
UNGOVERNED = "nothing governed"

# case: passes, worst distance in um, text in the verdict
EXPECTED = {
    "x_19990": (True, 19.990, None),
    "x_20010": (False, 20.010, None),
    "diagonal_19990": (True, 19.990, None),
    "diagonal_20010": (False, 20.010, None),
    "strip": (False, 25.000, None),
    "between_ties_19990": (True, 19.990, None),
    "between_ties_20010": (False, 20.010, None),
    "iso_outside_tie": (False, None, UNTIED),
    "iso_own_tie": (True, 3.000, None),
    "ntap_only": (True, None, UNGOVERNED),
    "tie_in_nwell": (False, None, UNTIED),
    "no_tie": (False, None, UNTIED),
    "pair_12_18": (True, 18.000, None),
    "pair_18_12": (True, 18.000, None),
    "pair_12_25": (False, 25.000, None),
    "pair_25_12": (False, 25.000, None),
    "wells_3_5": (True, 5.000, None),
    "wells_5_3": (True, 5.000, None),
    "guard_ring_21": (False, 21.000, None),
    "straddle": (True, 4.000, None),
    "in_child": (True, 10.000, None),
}

# the check grows ties by a polygon for a disk and answers in whole
# database units of 1 nm
TOLERANCE = 0.002


def run_check(*paths):
    return harness.run_check(CHECK, *paths, timeout=300)


def closing(output):
    return harness.closing(output, "latchup")


class Latchup(harness.CheckCases, unittest.TestCase):
    cases = CASES
    build = BUILD
    draw = staticmethod(latchup_cases.build)
    renamed = ("x_19990", "x_renamed")
    run_check = staticmethod(run_check)
    closing = staticmethod(closing)

    def check_case(self, case):
        passes, worst, text = EXPECTED[case]
        status, output = run_check(BUILD / f"{case}.gds")
        self.assertEqual(status == 0, passes, output)
        state, detail = harness.verdict(output, case)
        self.assertEqual(state, "PASS" if passes else "FAIL", output)
        if worst is None:
            self.assertNotIn("worst distance", detail, output)
        else:
            match = re.search(r"worst distance ([0-9.]+) um", detail)
            self.assertIsNotNone(match, output)
            self.assertAlmostEqual(float(match.group(1)), worst, delta=TOLERANCE, msg=output)
        if text is not None:
            self.assertIn(text, detail, output)
        self.assertEqual(closing(output), (1, 0) if passes else (0, 1), output)

    # findings
    def test_regions_reported(self):
        status, output = run_check(BUILD / "wells_5_3.gds")
        regions = re.findall(r"^wells_5_3 region \d+: p-well .* inside NWell, .* at ([0-9.]+) um from a tie, PASS$",
                             output, re.MULTILINE)
        self.assertEqual([float(value) for value in regions], [5.0, 3.0], output)

    def test_untied_region_named(self):
        status, output = run_check(BUILD / "iso_outside_tie.gds")
        self.assertRegex(output, r"(?m)^iso_outside_tie region \d+: p-well .* inside NWell, .*"
                                 r"no substrate tie in this region, FAIL$")

    # several cells in one run
    def test_counts_in_cells(self):
        status, output = run_check(BUILD / "x_19990.gds", BUILD / "x_20010.gds", BUILD / "missing.gds",
                                   BUILD / "ntap_only.gds")
        self.assertNotEqual(status, 0, output)
        self.assertEqual(closing(output), (2, 2), output)

    def test_all_pass(self):
        status, output = run_check(BUILD / "x_19990.gds", BUILD / "iso_own_tie.gds")
        self.assertEqual(status, 0, output)
        self.assertEqual(closing(output), (2, 0), output)


harness.add_cases(Latchup, EXPECTED)

if __name__ == "__main__":
    sys.exit(harness.main(Latchup, "latchup"))
