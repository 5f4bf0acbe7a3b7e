#!/usr/bin/env python3
# Tests of checks/rings.py on the drawings in tests/cases/rings/

import re
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rings"
BUILD = ROOT / "build" / "test" / "rings"
CHECK = ROOT / "checks" / "rings.py"
DECLARATIONS = CASES / "cases.cells"

sys.path.insert(0, str(ROOT / "tests"))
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
    command = [sys.executable, str(CHECK), "--cells", str(declarations), *map(str, paths)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def verdict(output, cell):
    match = re.search(rf"^{re.escape(cell)}: (PASS|FAIL)(.*)$", output, re.MULTILINE)
    return (match.group(1), match.group(2)) if match else (None, "")


def well_lines(output, cell):
    return re.findall(rf"^{re.escape(cell)} well \d+: .* (PASS|FAIL)$", output, re.MULTILINE)


def closing(output):
    match = re.search(r"^rings: (\d+) passed, (\d+) failed$", output, re.MULTILINE)
    return (int(match.group(1)), int(match.group(2))) if match else None


class Rings(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        shutil.rmtree(BUILD, ignore_errors=True)
        for script in sorted(CASES.glob("*.py")):
            rings_cases.build(script, BUILD)
        shutil.copy(CASES / "garbled_gds.txt", BUILD / "garbled_gds.gds")

    def check_case(self, case):
        passes, wells, worst = EXPECTED[case]
        status, output = run_check(BUILD / f"{case}.gds")
        self.assertEqual(status == 0, passes, output)
        state, detail = verdict(output, case)
        self.assertEqual(state, "PASS" if passes else "FAIL", output)
        self.assertEqual(len(well_lines(output, case)), wells, output)
        if worst is None:
            self.assertNotIn("worst ring", detail, output)
        else:
            match = re.search(r"worst ring ([0-9.]+) um", detail)
            self.assertIsNotNone(match, output)
            self.assertAlmostEqual(float(match.group(1)), worst, places=4, msg=output)
        self.assertEqual(closing(output), (1, 0) if passes else (0, 1), output)

    def check_failure(self, status, output, cell, reason):
        self.assertNotEqual(status, 0, output)
        state, detail = verdict(output, cell)
        self.assertEqual(state, "FAIL", output)
        self.assertIn(reason, detail, output)
        self.assertEqual(closing(output), (0, 1), output)

    # cells that cannot be checked
    def test_missing_file(self):
        status, output = run_check(BUILD / "missing.gds")
        self.check_failure(status, output, "missing", "no file")

    def test_empty_cell(self):
        status, output = run_check(BUILD / "empty.gds")
        self.check_failure(status, output, "empty", "holds no shapes")

    def test_garbled_gds(self):
        status, output = run_check(BUILD / "garbled_gds.gds")
        self.check_failure(status, output, "garbled_gds", "cannot read")

    def test_wrong_top_cell(self):
        renamed = BUILD / "renamed" / "ring_renamed.gds"
        renamed.parent.mkdir(exist_ok=True)
        shutil.copy(BUILD / "ring_intact.gds", renamed)
        status, output = run_check(renamed)
        self.check_failure(status, output, "ring_renamed", "has no cell ring_renamed")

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


def add_case(case):
    setattr(Rings, f"test_{case}", lambda self: self.check_case(case))


for case in EXPECTED:
    add_case(case)


if __name__ == "__main__":
    result = unittest.TextTestRunner(verbosity=2).run(unittest.defaultTestLoader.loadTestsFromTestCase(Rings))
    failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
    print(f"rings-tests: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or not result.testsRun else 0)
