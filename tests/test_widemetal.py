#!/usr/bin/env python3
# Tests of checks/widemetal.py on the drawings in tests/cases/widemetal/

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "widemetal"
BUILD = ROOT / "build" / "test" / "widemetal"
CHECK = ROOT / "checks" / "widemetal.py"

sys.path.insert(0, str(ROOT / "tests"))
import checks_harness as harness
import widemetal_cases

# least space of each rule in um
SPACE = {"M1.e": 0.22, "Mn.e": 0.24, "M1.f": 0.6, "Mn.f": 0.6, "TM2.bR": 5.0}

# case: passes, {rule: (worst space in um, pairs governed)}, every other rule
# governing no pair
EXPECTED = {
    "m1e_fail": (False, {"M1.e": (0.215, 1)}),
    "m1e_width_0300": (True, {}),
    "m1e_run_1000": (True, {}),
    "m1e_space_0220": (True, {"M1.e": (0.220, 1)}),
    "m2e_fail": (False, {"Mn.e": (0.235, 1)}),
    "m2e_width_0390": (True, {}),
    "m2e_run_1000": (True, {}),
    "m2e_space_0240": (True, {"Mn.e": (0.240, 1)}),
    "m3e_fail": (False, {"Mn.e": (0.235, 1)}),
    "m4e_fail": (False, {"Mn.e": (0.235, 1)}),
    "m5e_fail": (False, {"Mn.e": (0.235, 1)}),
    "m5e_width_0390": (True, {}),
    "m5e_run_1000": (True, {}),
    "m5e_space_0240": (True, {"Mn.e": (0.240, 1)}),
    "m1f_fail": (False, {"M1.f": (0.595, 1), "M1.e": (0.595, 1)}),
    "m1f_width_10000": (True, {"M1.e": (0.595, 1)}),
    "m1f_run_10000": (True, {"M1.e": (0.595, 1)}),
    "m1f_space_0600": (True, {"M1.f": (0.600, 1), "M1.e": (0.600, 1)}),
    "m3f_fail": (False, {"Mn.f": (0.595, 1), "Mn.e": (0.595, 1)}),
    "m3f_width_10000": (True, {"Mn.e": (0.595, 1)}),
    "m3f_run_10000": (True, {"Mn.e": (0.595, 1)}),
    "m3f_space_0600": (True, {"Mn.f": (0.600, 1), "Mn.e": (0.600, 1)}),
    "tm2_fail": (False, {"TM2.bR": (4.995, 1)}),
    "tm2_width_5000": (True, {}),
    "tm2_run_50000": (True, {}),
    "tm2_space_5000": (True, {"TM2.bR": (5.000, 1)}),
    "m1e_pairs_0215_0250": (False, {"M1.e": (0.215, 2)}),
    "m1e_pairs_0250_0215": (False, {"M1.e": (0.215, 2)}),
    "m1e_pairs_0230_0250": (True, {"M1.e": (0.230, 2)}),
    "m1e_pairs_0250_0230": (True, {"M1.e": (0.230, 2)}),
    "mne_layers_0235_0250": (False, {"Mn.e": (0.235, 2)}),
    "mne_layers_0250_0235": (False, {"Mn.e": (0.235, 2)}),
    "m1e_notch_0215": (False, {"M1.e": (0.215, 1)}),
    "m1e_notch_0220": (True, {"M1.e": (0.220, 1)}),
    "m1e_jog": (False, {"M1.e": (0.215, 1)}),
    "m1e_both_wide": (False, {"M1.e": (0.215, 1)}),
    "m1e_in_child": (False, {"M1.e": (0.215, 1)}),
    "m1e_bump_wide": (False, {"M1.e": (0.215, 1)}),
    "m2e_bump_wide_top": (False, {"Mn.e": (0.230, 1)}),
    "m2e_bump_wide_bottom": (False, {"Mn.e": (0.230, 1)}),
    "m2e_bump_wide_left": (False, {"Mn.e": (0.230, 1)}),
    "m2e_bump_wide_right": (False, {"Mn.e": (0.230, 1)}),
    "m2e_bump_space_0240": (True, {"Mn.e": (0.240, 1)}),
    "m2e_bump_run_1000": (True, {}),
    "m2e_bump_run_1005": (False, {"Mn.e": (0.230, 1)}),
    "m2e_bump_width_0390": (True, {}),
    "m2e_stub_between": (True, {}),
    "m2e_notch_wide_0250": (True, {"Mn.e": (0.250, 1)}),
    "m2e_notch_narrow_0250": (True, {"Mn.e": (0.250, 1)}),
    # The kit's deck passes these four, because it takes the run of each
    # pair of edges alone and the bump or notch splits an edge.
    "m2e_bump_narrow_top": (False, {"Mn.e": (0.230, 1)}),
    "m2e_bump_narrow_bottom": (False, {"Mn.e": (0.230, 1)}),
    "m2e_notch_wide_0235": (False, {"Mn.e": (0.235, 1)}),
    "m2e_notch_narrow_0235": (False, {"Mn.e": (0.235, 1)}),
}


def run_check(*paths):
    return harness.run_check(CHECK, *paths, timeout=300)


def rule_summary(output, cell, rule):
    pattern = rf"^{re.escape(cell)} {re.escape(rule)}: (?:(\d+) pairs? governed, worst space ([0-9.]+) um" \
              rf"|no pair governed within [0-9.]+ um) \(.*\), (PASS|FAIL)$"
    match = re.search(pattern, output, re.MULTILINE)
    if match is None:
        return None
    if match.group(1) is None:
        return None, 0, match.group(3)
    return float(match.group(2)), int(match.group(1)), match.group(3)


def pair_lines(output, cell, rule):
    return re.findall(rf"^{re.escape(cell)} {re.escape(rule)}: \w+ space ([0-9.]+) um over a [0-9.]+ um run, "
                      rf"gap .*, (PASS|FAIL)$", output, re.MULTILINE)


def closing(output):
    return harness.closing(output, "widemetal")


class WideMetal(harness.CheckCases, unittest.TestCase):
    cases = CASES
    build = BUILD
    draw = staticmethod(widemetal_cases.build)
    renamed = ("m1e_fail", "m1e_renamed")
    run_check = staticmethod(run_check)
    closing = staticmethod(closing)

    def check_case(self, case):
        passes, governed = EXPECTED[case]
        status, output = run_check(BUILD / f"{case}.gds")
        self.assertEqual(status == 0, passes, output)
        state, _ = harness.verdict(output, case)
        self.assertEqual(state, "PASS" if passes else "FAIL", output)
        for rule in SPACE:
            summary = rule_summary(output, case, rule)
            self.assertIsNotNone(summary, f"{rule}\n{output}")
            worst, count, rule_state = summary
            if rule not in governed:
                self.assertEqual(count, 0, f"{rule}\n{output}")
                self.assertEqual(rule_state, "PASS", f"{rule}\n{output}")
                continue
            expected_worst, expected_count = governed[rule]
            self.assertEqual(count, expected_count, f"{rule}\n{output}")
            self.assertAlmostEqual(worst, expected_worst, places=4, msg=f"{rule}\n{output}")
            self.assertEqual(len(pair_lines(output, case, rule)), expected_count, f"{rule}\n{output}")
            self.assertEqual(rule_state, "PASS" if worst >= SPACE[rule] - 1e-9 else "FAIL", f"{rule}\n{output}")
        self.assertEqual(closing(output), (1, 0) if passes else (0, 1), output)

    # cells that cannot be checked
    def test_slanted_metal(self):
        status, output = run_check(BUILD / "slanted.gds")
        self.check_failure(status, output, "slanted", "non-Manhattan edges on Metal1")

    # findings
    def test_worst_pair_named(self):
        status, output = run_check(BUILD / "m1e_pairs_0250_0215.gds")
        pairs = pair_lines(output, "m1e_pairs_0250_0215", "M1.e")
        self.assertEqual(sorted(pairs), [("0.215", "FAIL"), ("0.250", "PASS")], output)
        state, detail = harness.verdict(output, "m1e_pairs_0250_0215")
        self.assertIn("M1.e worst space 0.215 um below 0.220 um", detail, output)

    def test_bump_keeps_run(self):
        status, output = run_check(BUILD / "m2e_bump_wide_top.gds")
        self.assertIn("m2e_bump_wide_top Mn.e: Metal2 space 0.230 um over a 2.000 um run, "
                      "gap (0.000, 0.500) to (2.000, 0.730), FAIL", output.splitlines(), output)

    # several cells in one run
    def test_counts_in_cells(self):
        status, output = run_check(BUILD / "m1e_fail.gds", BUILD / "m1e_space_0220.gds",
                                   BUILD / "garbled_gds.gds", BUILD / "tm2_space_5000.gds")
        self.assertNotEqual(status, 0, output)
        self.assertEqual(closing(output), (2, 2), output)

    def test_all_pass(self):
        status, output = run_check(BUILD / "m1e_space_0220.gds", BUILD / "m1e_width_0300.gds")
        self.assertEqual(status, 0, output)
        self.assertEqual(closing(output), (2, 0), output)


harness.add_cases(WideMetal, EXPECTED)

if __name__ == "__main__":
    sys.exit(harness.main(WideMetal, "widemetal"))
