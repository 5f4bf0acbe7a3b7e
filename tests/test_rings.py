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

RING = "ring below 0.620 um"
FOUR = "bottom left right top"

# case: failure reason (None for a pass), worst ring in um, ptap sides of
# each well (None for no contacted ptap, "" for ptap on no side)
EXPECTED = {
    "ring_intact": (None, 0.900, ["bottom"]),
    "ring_gap": (RING, 0.000, ["bottom"]),
    "ring_0615": (RING, 0.615, ["bottom"]),
    "ring_0620": (None, 0.620, ["bottom"]),
    "ring_0625": (None, 0.625, ["bottom"]),
    "ring_removed": (RING, 0.000, ["bottom"]),
    "nbulay_removed": ("0 isolated wells found, 1 declared", None, []),
    "pair_0900_0615": (RING, 0.615, ["bottom", "bottom"]),
    "pair_0615_0900": (RING, 0.615, ["bottom", "bottom"]),
    "pair_0900_0700": (None, 0.700, ["bottom", "bottom"]),
    "pair_0700_0900": (None, 0.700, ["bottom", "bottom"]),
    "ring_fringe": (None, 0.620, ["bottom"]),
    "ring_corner_notch": (RING, 0.400, ["bottom"]),
    "nbulay_gap": (RING, 0.000, ["bottom"]),
    "ring_in_child": (None, 0.700, ["bottom"]),
    "ptap_ring": (None, 0.900, [FOUR]),
    "ptap_open_top": (None, 0.900, ["bottom left right"]),
    "ptap_three_sides_removed": ("ptap", 0.900, ["bottom"]),
    "ptap_removed": ("no contacted ptap in well 1", 0.900, [None]),
    "ptap_uncontacted": ("no contacted ptap in well 1", 0.900, [None]),
    "ptap_one_contact": (None, 0.900, ["bottom"]),
    "ptap_contact_flush": (None, 0.900, ["bottom"]),
    "ptap_contact_over_activ": ("no contacted ptap in well 1", 0.900, [None]),
    "ptap_contact_over_psd": ("no contacted ptap in well 1", 0.900, [None]),
    "ptap_nplus": ("no contacted ptap in well 1", 0.900, [None]),
    "ptap_outside": ("no contacted ptap in well 1", 0.900, [None]),
    "ptap_pair_bare_first": ("no contacted ptap in well 1,", 0.900, [None, FOUR]),
    "ptap_pair_bare_second": ("no contacted ptap in well 2,", 0.900, [FOUR, None]),
    "ptap_square": (None, 0.900, [""]),
}

# Cases that should fail and still pass. A p-well that keeps one ptap bar
# is tied, and nothing in the geometry says how many bars it was meant to
# have, so the check prints the sides but cannot judge them.
MISSES = {
    "ptap_three_sides_removed": "three of four ptap bars deleted, printed as ptap along bottom only",
}


def run_check(*paths, declarations=DECLARATIONS):
    return harness.run_check(CHECK, "--cells", declarations, *paths, timeout=120)


def well_lines(output, cell):
    return re.findall(rf"^{re.escape(cell)} well \d+: .* (PASS|FAIL)$", output, re.MULTILINE)


def ptap_sides(output, cell):
    sides = []
    for line in re.findall(rf"^{re.escape(cell)} well \d+: (.*)$", output, re.MULTILINE):
        along = re.search(r", ptap along (.*) um, \d+ contacts?, ", line)
        if along:
            sides.append(" ".join(re.findall(r"[a-z]+", along.group(1))))
        elif ", ptap on no side, " in line:
            sides.append("")
        elif ", no contacted ptap, " in line:
            sides.append(None)
        else:
            sides.append("unreadable")
    return sides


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
        reason, worst, sides = EXPECTED[case]
        passes = reason is None
        if case in MISSES:
            print(f"\nlisted miss {case}: {MISSES[case]}", file=sys.stderr)
        status, output = run_check(BUILD / f"{case}.gds")
        self.assertEqual(ptap_sides(output, case), sides, output)
        self.assertEqual(status == 0, passes, output)
        state, detail = harness.verdict(output, case)
        self.assertEqual(state, "PASS" if passes else "FAIL", output)
        self.assertEqual(len(well_lines(output, case)), len(sides), output)
        if not passes:
            self.assertIn(reason, detail, output)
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
        self.check_failure(status, output, "undeclared",
                           f"not declared, add the line \"undeclared COUNT\" to {DECLARATIONS}")
        self.assertEqual(len(well_lines(output, "undeclared")), 1, output)

    def test_garbled_declarations(self):
        status, output = run_check(BUILD / "ring_intact.gds", declarations=CASES / "garbled.cells")
        self.check_failure(status, output, "ring_intact", "unusable")
        self.assertIn("garbled.cells:2: expected CELL COUNT", output)

    def test_missing_declarations(self):
        status, output = run_check(BUILD / "ring_intact.gds", declarations=BUILD / "none.cells")
        self.check_failure(status, output, "ring_intact", "unusable")

    # scope lines
    def test_scope(self):
        status, output = run_check(BUILD / "ptap_ring.gds")
        self.assertEqual(status, 0, output)
        self.assertRegex(output, r"(?m)^rings: judges .*a contact in ptap in every isolated p-well$")
        self.assertRegex(output, r"(?m)^rings: does not judge which sides carry ptap .*LVS")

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
for miss in MISSES:
    setattr(Rings, f"test_{miss}", unittest.expectedFailure(getattr(Rings, f"test_{miss}")))

if __name__ == "__main__":
    sys.exit(harness.main(Rings, "rings"))
