#!/usr/bin/env python3
# Tests of checks/rings.py on the drawings in tests/cases/rings/

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rings"
BUILD = ROOT / "build" / "test" / "rings"
CHECK = ROOT / "checks" / "rings.py"
DECLARATIONS = CASES / "cases.cells"

sys.path.insert(0, str(ROOT / "tests"))
import checks_harness as harness
import rings_cases

# case: passes, isolated wells reported, worst ring in um
EXPECTED = {
    "ring_intact": (True, 1, 0.900),
    "ring_gap": (False, 1, 0.000),
    "ring_0615": (False, 1, 0.615),
    "ring_0620": (True, 1, 0.620),
    "ring_0625": (True, 1, 0.625),
    "ring_removed": (False, 1, 0.000),
    "nbulay_removed": (False, 0, None),
    "pair_0900_0615": (False, 2, 0.615),
    "pair_0615_0900": (False, 2, 0.615),
    "pair_0900_0700": (True, 2, 0.700),
    "pair_0700_0900": (True, 2, 0.700),
    "ring_fringe": (True, 1, 0.620),
    "ring_corner_notch": (False, 1, 0.400),
    "nbulay_gap": (False, 1, 0.000),
    "ring_in_child": (True, 1, 0.700),
}


def run_check(*paths, declarations=DECLARATIONS):
    return harness.run_check(CHECK, "--cells", declarations, *paths, timeout=120)


def well_lines(output, cell):
    return re.findall(rf"^{re.escape(cell)} well \d+: .* (PASS|FAIL)$", output, re.MULTILINE)


def closing(output):
    return harness.closing(output, "rings")


class Rings(harness.CheckCases, unittest.TestCase):
    cases = CASES
    build = BUILD
    draw = staticmethod(rings_cases.build)
    renamed = ("ring_intact", "ring_renamed")
    run_check = staticmethod(run_check)
    closing = staticmethod(closing)

    def check_case(self, case):
        passes, wells, worst = EXPECTED[case]
        status, output = run_check(BUILD / f"{case}.gds")
        self.assertEqual(status == 0, passes, output)
        state, detail = harness.verdict(output, case)
        self.assertEqual(state, "PASS" if passes else "FAIL", output)
        self.assertEqual(len(well_lines(output, case)), wells, output)
        if worst is None:
            self.assertNotIn("worst ring", detail, output)
        else:
            match = re.search(r"worst ring ([0-9.]+) um", detail)
            self.assertIsNotNone(match, output)
            self.assertAlmostEqual(float(match.group(1)), worst, places=4, msg=output)
        self.assertEqual(closing(output), (1, 0) if passes else (0, 1), output)

    # declarations
    def test_undeclared_cell(self):
        status, output = run_check(BUILD / "undeclared.gds")
        self.check_failure(status, output, "undeclared", "not declared")
        self.assertEqual(len(well_lines(output, "undeclared")), 1, output)

    def test_garbled_declarations(self):
        status, output = run_check(BUILD / "ring_intact.gds", declarations=CASES / "garbled.cells")
        self.check_failure(status, output, "ring_intact", "unusable")
        self.assertIn("garbled.cells:2: expected CELL COUNT", output)

    def test_missing_declarations(self):
        status, output = run_check(BUILD / "ring_intact.gds", declarations=BUILD / "none.cells")
        self.check_failure(status, output, "ring_intact", "unusable")

    # several cells in one run
    def test_counts_in_cells(self):
        status, output = run_check(BUILD / "ring_intact.gds", BUILD / "ring_gap.gds",
                                   BUILD / "pair_0900_0700.gds")
        self.assertNotEqual(status, 0, output)
        self.assertEqual(closing(output), (2, 1), output)

    def test_all_pass(self):
        status, output = run_check(BUILD / "ring_intact.gds", BUILD / "ring_0620.gds")
        self.assertEqual(status, 0, output)
        self.assertEqual(closing(output), (2, 0), output)


harness.add_cases(Rings, EXPECTED)

if __name__ == "__main__":
    sys.exit(harness.main(Rings, "rings"))
