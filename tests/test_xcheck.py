#!/usr/bin/env python3
# Cross-checks on small inputs in tests/cases/xcheck/ and the installed kit

import contextlib
import io
import os
import re
import shutil
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/xcheck"
sys.path.insert(0, str(ROOT / "xcheck"))
import inv_delay
import mim_unit

MODELS = Path("libs.tech/ngspice/models")
THEIRS = {"tphl": 60.0, "tplh": 50.0}


def installed_kit():
    """ihp-sg13g2 under PDK_ROOT, holding the two model files that mim_unit.py reads."""
    if not os.environ.get("PDK_ROOT"):
        raise AssertionError("PDK_ROOT is not set, so the kit's model files cannot be read")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        if not (kit / MODELS / name).is_file():
            raise AssertionError(f"{kit / MODELS} lacks {name}")
    return kit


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

    def test_not_finite_or_positive_fails(self):
        for bad in (float("nan"), float("inf"), -float("inf"), -64.2, 0.0):
            for edge in ("tphl", "tplh"):
                with self.subTest(value=bad, edge=edge):
                    self.assertEqual(len(inv_delay.compare({**THEIRS, edge: bad}, THEIRS)), 1)
                    self.assertEqual(len(inv_delay.compare(THEIRS | {"tphl": 61.0}, {**THEIRS, edge: bad})), 1)

    def test_swapped_bench_fails(self):
        # trigger and target swapped in the bench give a negative delay
        theirs = inv_delay.reported(CASES / "values_negative.csv")
        self.assertTrue(inv_delay.compare({"tphl": 64.032, "tplh": 55.121}, theirs))

    def test_reported_nan_and_inf_fail(self):
        own = {"tphl": 64.032, "tplh": 55.121}
        for name in ("values_nan.csv", "values_inf.csv"):
            with self.subTest(name=name):
                self.assertTrue(inv_delay.compare(own, inv_delay.reported(CASES / name)))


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

    def test_raw_nan(self):
        with self.assertRaises(inv_delay.Failure):
            inv_delay.read_raw(CASES / "nan.raw")

    def test_raw_unreadable_value(self):
        with self.assertRaises(inv_delay.Failure):
            inv_delay.read_raw(CASES / "garbled_number.raw")

    def test_reported_other_unit(self):
        with self.assertRaises(inv_delay.Failure):
            inv_delay.reported(CASES / "values_ns.csv")

    def test_reported_schematic(self):
        with self.assertRaises(inv_delay.Failure):
            inv_delay.reported(CASES / "values_schematic.csv")

    def test_main_without_signoff(self):
        sys.argv = ["inv_delay.py", "--signoff", str(CASES / "absent"), "--folder", str(ROOT / "build/test/xcheck")]
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            self.assertEqual(inv_delay.main(), 1)
        self.assertIn("inv-delay: 0 passed, 1 failed", printed.getvalue())

    def test_main_without_pdk_root(self):
        # the kit is looked for first, so neither signoff's run nor ngspice is reached
        sys.argv = ["inv_delay.py", "--signoff", str(CASES / "absent"), "--folder", str(ROOT / "build/test/xcheck")]
        for root in (None, ""):
            environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
            if root is not None:
                environment["PDK_ROOT"] = root
            printed = io.StringIO()
            with self.subTest(root=root), contextlib.redirect_stdout(printed), \
                    unittest.mock.patch.dict(os.environ, environment, clear=True):
                self.assertEqual(inv_delay.main(), 1)
                self.assertEqual(printed.getvalue(), "inv-delay: FAIL, PDK_ROOT is not set, so the kit's model files "
                                                     "cannot be read\ninv-delay: 0 passed, 1 failed\n")


class MimUnit(unittest.TestCase):
    KIT = (1.5, 0.04)
    RUN = CASES / "mim_run"
    VALUES = CASES / "mim_values"
    NETLISTS = CASES / "mim_netlists"

    @classmethod
    def setUpClass(cls):
        cls.kit = installed_kit()

    def check(self, values):
        return mim_unit.check(values, self.RUN, self.kit, CASES / "cells")

    def test_coefficients(self):
        self.assertEqual(mim_unit.coefficients(self.kit), (1.5e-15, 40e-18))

    def test_hand(self):
        self.assertAlmostEqual(mim_unit.hand_ff(1.5e-15, 40e-18, 4, 4), 24.64)
        self.assertAlmostEqual(mim_unit.hand_ff(1.5e-15, 40e-18, 2, 2), 6.32)

    def test_unit(self):
        self.assertEqual(mim_unit.unit_um(CASES / "cells/prim_mim_u2/prim_mim_u2.spice"), (2.0, 2.0))

    def test_good_run(self):
        lines, problems = self.check(self.RUN / "spec/values.csv")
        self.assertEqual(problems, [])
        self.assertEqual(len(lines), 4)

    # values.csv

    def test_reported(self):
        self.assertEqual(mim_unit.reported(self.RUN / "spec/values.csv", "mim_u2_c1"), 8.82)

    def test_reported_missing_row(self):
        with self.assertRaises(mim_unit.Failure):
            mim_unit.reported(CASES / "values.csv", "mim_c1")

    def test_schematic_value_fails(self):
        with self.assertRaises(mim_unit.Failure):
            self.check(self.VALUES / "schematic.csv")

    def test_no_netlist_column_fails(self):
        with self.assertRaises(mim_unit.Failure):
            self.check(self.VALUES / "no_netlist.csv")

    def test_pf_fails(self):
        for name in ("pf_unit.csv", "pf_value.csv"):
            with self.subTest(name=name), self.assertRaises(mim_unit.Failure):
                self.check(self.VALUES / name)

    def test_not_finite_or_positive_fails(self):
        for name in ("nan.csv", "nan_u2.csv", "inf.csv", "negative.csv"):
            with self.subTest(name=name), self.assertRaises(mim_unit.Failure):
                self.check(self.VALUES / name)

    def test_below_wiring_fails(self):
        with self.assertRaises(mim_unit.Failure):
            self.check(self.VALUES / "below_wiring.csv")

    # the fit

    def test_doubled_area_fails(self):
        lines, problems = self.check(self.VALUES / "double_area.csv")
        self.assertEqual([problem for problem in problems if "term" in problem],
                         ["the fitted area term is 100.00 % from the kit's, more than 1 %"])

    def test_doubled_perimeter_fails(self):
        lines, problems = self.check(self.VALUES / "double_perimeter.csv")
        self.assertEqual(problems, ["the fitted perimeter term is 100.00 % from the kit's, more than 1 %"])

    def test_fit(self):
        area, side = mim_unit.fit([(4, 4, 24.64), (2, 2, 6.32)])
        self.assertAlmostEqual(area, 1.5)
        self.assertAlmostEqual(side, 0.04)
        area, side = mim_unit.fit([(2, 2, 6.32), (4, 4, 24.64)])
        self.assertAlmostEqual(area, 1.5)
        self.assertAlmostEqual(side, 0.04)

    def test_fit_needs_two_ratios(self):
        for units in ([(4, 4, 24.64), (4, 4, 24.64)], [(4, 4, 24.64), (3, 6, 27.72)], [(4, 4, 24.64)]):
            with self.subTest(units=units), self.assertRaises(mim_unit.Failure):
                mim_unit.fit(units)

    def test_tolerance(self):
        for index in (0, 1):
            for factor, count in ((1.0099, 0), (0.9901, 0), (1.0101, 1), (0.9899, 1), (2.0, 1), (0.5, 1)):
                fitted = list(self.KIT)
                fitted[index] *= factor
                with self.subTest(term=index, factor=factor):
                    self.assertEqual(len(mim_unit.compare(fitted, self.KIT)), count)
        self.assertEqual(len(mim_unit.compare((float("nan"), 0.04), self.KIT)), 1)

    def test_share(self):
        self.assertEqual(mim_unit.share("prim_mim_u4", 1.2499 * 24.64, 24.64), [])
        self.assertEqual(len(mim_unit.share("prim_mim_u4", 1.2501 * 24.64, 24.64)), 1)
        self.assertEqual(mim_unit.share("prim_mim_u2", 2 * 6.32, 6.32), [])

    # extracted netlists

    def test_wiring(self):
        self.assertAlmostEqual(mim_unit.wiring_ff(self.RUN / "spec/mim/tt/cells.spice", "prim_mim_u4", 4, 4), 3.5)
        self.assertAlmostEqual(mim_unit.wiring_ff(self.RUN / "spec/mim_u2/tt/cells.spice", "prim_mim_u2", 2, 2), 2.5)
        self.assertAlmostEqual(mim_unit.wiring_ff(self.NETLISTS / "continued.spice", "prim_mim_u4", 4, 4), 2.0)

    def test_bad_netlists_fail(self):
        names = ("two_units", "wrong_size", "no_unit", "resistor", "floating", "no_value", "garbled_value",
                 "negative", "other_device", "unended", "other_cell", "absent")
        for name in names:
            with self.subTest(name=name), self.assertRaises(mim_unit.Failure):
                mim_unit.wiring_ff(self.NETLISTS / f"{name}.spice", "prim_mim_u4", 4, 4)

    # kit and schematics

    def test_no_typical_section(self):
        # a copy of the kit's two files with the cap_typ section cut from cornerCAP.lib
        with tempfile.TemporaryDirectory() as folder:
            kit = Path(folder) / "ihp-sg13g2"
            models = kit / MODELS
            models.mkdir(parents=True)
            shutil.copy(self.kit / MODELS / "capacitors_mod.lib", models)
            text, count = re.subn(r"^\.LIB cap_typ\s*$.*?^\.ENDL cap_typ\s*$\n", "",
                                  (self.kit / MODELS / "cornerCAP.lib").read_text(), count=1, flags=re.M | re.S)
            self.assertEqual(count, 1, "the kit's cornerCAP.lib has no cap_typ section to cut")
            (models / "cornerCAP.lib").write_text(text)
            with self.assertRaisesRegex(mim_unit.Failure, "no cap_typ section"):
                mim_unit.coefficients(kit)

    def test_missing_kit(self):
        with self.assertRaises(mim_unit.Failure):
            mim_unit.coefficients(CASES / "absent")

    def test_garbled_schematic(self):
        with self.assertRaises(mim_unit.Failure):
            mim_unit.unit_um(CASES / "mim_garbled.spice")

    # command line

    def run_main(self, signoff):
        sys.argv = ["mim_unit.py", "--signoff", str(signoff), "--kit", str(self.kit), "--cells", str(CASES / "cells")]
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            status = mim_unit.main()
        return status, printed.getvalue()

    def test_main_passes(self):
        status, printed = self.run_main(self.RUN)
        self.assertEqual(status, 0)
        self.assertIn("mim-unit: 1 passed, 0 failed", printed)

    def test_main_without_signoff(self):
        status, printed = self.run_main(CASES / "absent")
        self.assertEqual(status, 1)
        self.assertIn("mim-unit: 0 passed, 1 failed", printed)

    def test_kit_from_pdk_root(self):
        arguments = ["mim_unit.py", "--signoff", str(self.RUN), "--cells", str(CASES / "cells")]
        for root, status in ((str(self.kit.parent), 0), (None, 1), ("", 1)):
            environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
            if root is not None:
                environment["PDK_ROOT"] = root
            printed = io.StringIO()
            with self.subTest(root=root), contextlib.redirect_stdout(printed), \
                    unittest.mock.patch.dict(os.environ, environment, clear=True), \
                    unittest.mock.patch.object(sys, "argv", arguments):
                self.assertEqual(mim_unit.main(), status, printed.getvalue())
                self.assertEqual("mim-unit: FAIL, no --kit given and PDK_ROOT is not set" in printed.getvalue(),
                                 status == 1)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    # a test with failing subtests is counted once
    failed = len({getattr(test, "test_case", test).id() for test, _ in result.failures + result.errors})
    print(f"xcheck-tests: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
