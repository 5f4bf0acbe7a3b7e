#!/usr/bin/env python3
# Tests of xcheck/inv_delay.py on small inputs in tests/cases/xcheck/

import contextlib
import io
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/xcheck"
sys.path.insert(0, str(ROOT / "xcheck"))
import inv_delay
import mim_unit

THEIRS = {"tphl": 60.0, "tplh": 50.0}


class Compare(unittest.TestCase):
    def test_agree(self):
        self.assertEqual(inv_delay.compare({"tphl": 60.0, "tplh": 50.0}, THEIRS), [])

    def test_inside_tolerance(self):
        self.assertEqual(inv_delay.compare({"tphl": 61.19, "tplh": 49.01}, THEIRS), [])

    def test_past_tolerance_each_edge(self):
        self.assertEqual(len(inv_delay.compare({"tphl": 61.21, "tplh": 50.0}, THEIRS)), 1)
        self.assertEqual(len(inv_delay.compare({"tphl": 60.0, "tplh": 48.99}, THEIRS)), 1)

    def test_factor_two(self):
        self.assertEqual(len(inv_delay.compare({"tphl": 120.0, "tplh": 100.0}, THEIRS)), 2)
        self.assertEqual(len(inv_delay.compare({"tphl": 30.0, "tplh": 25.0}, THEIRS)), 2)

    def test_swapped_edges(self):
        self.assertGreaterEqual(len(inv_delay.compare({"tphl": 50.0, "tplh": 60.0}, THEIRS)), 2)

    def test_swap_unseen_fails(self):
        even = {"tphl": 50.0, "tplh": 50.5}
        problems = inv_delay.compare(even, even)
        self.assertEqual(len(problems), 1)
        self.assertIn("swap", problems[0])


class Crossings(unittest.TestCase):
    def setUp(self):
        self.time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        self.wave = np.array([0.0, 1.0, 1.0, 0.0, 0.0])

    def test_rising(self):
        self.assertAlmostEqual(inv_delay.crossing(self.time, self.wave, 0.5, True), 0.5)

    def test_falling(self):
        self.assertAlmostEqual(inv_delay.crossing(self.time, self.wave, 0.5, False), 2.5)

    def test_after(self):
        with self.assertRaises(inv_delay.Failure):
            inv_delay.crossing(self.time, self.wave, 0.5, True, 1.0)

    def test_delays_on_raw(self):
        found = inv_delay.delays(inv_delay.read_raw(CASES / "ramp.raw"), 0.8)
        self.assertAlmostEqual(found["tphl"], 100.0, places=6)
        self.assertAlmostEqual(found["tplh"], 200.0, places=6)

    def test_delays_need_both_edges(self):
        with self.assertRaises(inv_delay.Failure):
            inv_delay.delays(inv_delay.read_raw(CASES / "one_edge.raw"), 0.8)


class Inputs(unittest.TestCase):
    def test_reported(self):
        self.assertEqual(inv_delay.reported(CASES / "values.csv"), {"tphl": 63.83649, "tplh": 54.9632})

    def test_reported_missing_file(self):
        with self.assertRaises(inv_delay.Failure):
            inv_delay.reported(CASES / "absent.csv")

    def test_reported_garbled(self):
        with self.assertRaises(inv_delay.Failure):
            inv_delay.reported(CASES / "values_garbled.csv")

    def test_reported_missing_row(self):
        with self.assertRaises(inv_delay.Failure):
            inv_delay.reported(CASES / "values_missing_row.csv")

    def test_raw_truncated(self):
        with self.assertRaises(inv_delay.Failure):
            inv_delay.read_raw(CASES / "truncated.raw")

    def test_raw_missing(self):
        with self.assertRaises(inv_delay.Failure):
            inv_delay.read_raw(CASES / "absent.raw")

    def test_raw_garbled(self):
        with self.assertRaises(inv_delay.Failure):
            inv_delay.read_raw(CASES / "values.csv")

    def test_main_without_signoff(self):
        sys.argv = ["inv_delay.py", "--signoff", str(CASES / "absent"), "--folder", str(ROOT / "build/test/xcheck")]
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            self.assertEqual(inv_delay.main(), 1)
        self.assertIn("inv-delay: 0 passed, 1 failed", printed.getvalue())


class MimUnit(unittest.TestCase):
    HAND = 24.64

    def test_coefficients(self):
        self.assertEqual(mim_unit.coefficients(CASES / "kit"), (1.5e-15, 40e-18))

    def test_hand(self):
        self.assertAlmostEqual(mim_unit.hand_ff(1.5e-15, 40e-18, 4, 4), self.HAND)

    def test_unit(self):
        self.assertEqual(mim_unit.unit_um(CASES / "mim_u4.spice"), (4.0, 4.0))

    def test_limits(self):
        self.assertEqual(mim_unit.compare(self.HAND, self.HAND), [])
        self.assertEqual(len(mim_unit.compare(self.HAND, self.HAND - 0.001)), 1)
        self.assertEqual(mim_unit.compare(self.HAND, 1.2499 * self.HAND), [])
        self.assertEqual(len(mim_unit.compare(self.HAND, 1.2501 * self.HAND)), 1)

    def test_factor_two(self):
        self.assertEqual(len(mim_unit.compare(self.HAND, 2 * self.HAND)), 1)
        self.assertEqual(len(mim_unit.compare(self.HAND, self.HAND / 2)), 1)

    def test_reported(self):
        self.assertEqual(mim_unit.reported(CASES / "mim_run/spec/values.csv"), 28.2943)

    def test_reported_missing(self):
        with self.assertRaises(mim_unit.Failure):
            mim_unit.reported(CASES / "values.csv")

    def test_no_typical_section(self):
        with self.assertRaises(mim_unit.Failure):
            mim_unit.coefficients(CASES / "nokit")

    def test_missing_kit(self):
        with self.assertRaises(mim_unit.Failure):
            mim_unit.coefficients(CASES / "absent")

    def test_garbled_schematic(self):
        with self.assertRaises(mim_unit.Failure):
            mim_unit.unit_um(CASES / "mim_garbled.spice")

    def test_main_passes(self):
        sys.argv = ["mim_unit.py", "--signoff", str(CASES / "mim_run"), "--kit", str(CASES / "kit"),
                    "--schematic", str(CASES / "mim_u4.spice")]
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            self.assertEqual(mim_unit.main(), 0)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    failed = len(result.failures) + len(result.errors)
    print(f"xcheck-tests: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
