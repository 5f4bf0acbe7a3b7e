#!/usr/bin/env python3
# tspc_div2 cross-checks on small inputs in tests/cases/xcheck/divider/

import contextlib
import io
import shutil
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/xcheck/divider"
BUILD = ROOT / "build/test/xcheck_divider"
sys.path.insert(0, str(ROOT / "xcheck"))
sys.path.insert(0, str(ROOT / "tests"))
import divider_cases
import divider_raw
import duty
import edge_count
import power
from divider_cases import FIRST, divider

NOMINAL = "cload=1e-14 fin=3000000000.0 vfbb=0.0"
SEARCHES = {"fmax_nominal": "cload=1e-14 fhi=12000000000.0 flo=1000000000.0 vfbb=0.0",
            "fmax_lowpower": "cload=1e-14 fhi=6000000000.0 flo=200000000.0 vdd=0.8 vfbb=0.4"}
MODES = {"fmax_nominal": "nominal", "fmax_lowpower": "lowpower"}


def run_folder(name, values="values.csv", divide=None, brackets=None, deck="fmax_run.sp"):
    """A signoff run folder in build/test from the cases. divide maps a corner to its raw file,
    brackets maps (row, corner) to its pass and fail raw files; None leaves a file out."""
    run = BUILD / name
    shutil.rmtree(run, ignore_errors=True)
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, run / "spec/values.csv")
    divide = divide or {}
    for corner in duty.CORNERS:
        place = divider_raw.folder(run, "divide", f"{corner} {NOMINAL}")
        place.mkdir(parents=True)
        source = divide.get(corner, CASES / "divide.raw")
        if source:
            shutil.copy(source, place / "divide.raw")
    brackets = brackets or {}
    for row, where in SEARCHES.items():
        for corner in edge_count.CORNERS:
            place = divider_raw.folder(run, "fmax", f"{corner} {where}")
            place.mkdir(parents=True)
            shutil.copy(CASES / deck, place / "run.sp")
            default = (CASES / f"{MODES[row]}_pass.raw", CASES / f"{MODES[row]}_fail.raw")
            for source, target in zip(brackets.get((row, corner), default), ("fmax_pass.raw", "fmax_fail.raw")):
                if source:
                    shutil.copy(source, place / target)
    return run


def written(name, vectors, names=divider_cases.NAMES):
    BUILD.mkdir(parents=True, exist_ok=True)
    divider_cases.write_raw(BUILD / name, vectors, names)
    return BUILD / name


def run_main(module, run):
    sys.argv = [f"{module.__name__}.py", str(run)]
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = module.main()
    return status, printed.getvalue()


def judged(vectors):
    return divider_raw.judge(vectors, divider_raw.input_period(vectors))


class RawFiles(unittest.TestCase):
    def test_reads_divide_run(self):
        vectors = divider_raw.read_raw(CASES / "divide.raw", power.NEEDED)
        self.assertEqual(set(vectors), set(divider_cases.NAMES))
        self.assertAlmostEqual(divider_raw.input_period(vectors), 1 / 3e9, delta=1e-18)

    def test_bad_files_fail(self):
        names = ("absent.raw", "values.csv", "values_garbled.csv", "nan.raw", "garbled_number.raw",
                 "truncated.raw", "complex.raw", "backwards.raw", "count.raw", "no_values.raw")
        for name in names:
            with self.subTest(name=name), self.assertRaises(divider_raw.Failure):
                divider_raw.read_raw(CASES / name, ["v(clk)"])

    def test_missing_vector_fails(self):
        with self.assertRaisesRegex(divider_raw.Failure, r"lacks v\(vdd\)"):
            divider_raw.read_raw(CASES / "no_vdd.raw", ["v(clk)", "v(q)", "v(vdd)"])
        with self.assertRaisesRegex(divider_raw.Failure, r"lacks v\(vnb\), v\(vpb\), i\(vdd\), i\(vnb\), i\(vpb\)$"):
            divider_raw.read_raw(CASES / "nominal_pass.raw", power.NEEDED)

    def test_run_ends_early(self):
        vectors = divider(3e9)
        inside = vectors["time"] < 39.9 / 3e9
        with self.assertRaisesRegex(divider_raw.Failure, "before the judged window ends"):
            divider_raw.input_period({name: wave[inside] for name, wave in vectors.items()})

    def test_uneven_clock(self):
        vectors = divider(3e9)
        vectors["time"] = vectors["time"] * (1 + 0.01 * (vectors["time"] > 20 / 3e9))
        with self.assertRaisesRegex(divider_raw.Failure, "not evenly spaced"):
            divider_raw.input_period(vectors)

    def test_no_supply(self):
        vectors = divider(3e9)
        vectors["v(vdd)"] = 0 * vectors["v(vdd)"]
        with self.assertRaises(divider_raw.Failure):
            divider_raw.input_period(vectors)

    def test_crossings(self):
        time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        wave = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
        self.assertEqual(list(divider_raw.crossings(time, wave, 0.5, True)), [0.5, 4.0])
        self.assertEqual(list(divider_raw.crossings(time, wave, 0.5, False)), [2.5])


class Values(unittest.TestCase):
    def rows(self, name):
        return divider_raw.read_values(CASES / name)

    def power(self, name):
        return divider_raw.value(self.rows(name), name, power.ROW, power.WHERE, power.UNIT)

    def test_reads(self):
        self.assertEqual(self.power("values.csv"), (148.113, "schematic"))
        self.assertEqual(self.power("values_layout.csv"), (148.113, "layout"))

    def test_bad_files_fail(self):
        for name in ("absent.csv", "values_garbled.csv", "values_columns.csv", "values_short_line.csv", "divide.raw"):
            with self.subTest(name=name), self.assertRaises(divider_raw.Failure):
                self.rows(name)

    def test_bad_rows_fail(self):
        names = ("values_no_power.csv", "values_power_twice.csv", "values_power_nan.csv",
                 "values_power_negative.csv", "values_power_mw.csv", "values_power_netlist.csv",
                 "values_power_garbled.csv")
        for name in names:
            with self.subTest(name=name), self.assertRaises(divider_raw.Failure):
                self.power(name)

    def test_folder(self):
        self.assertEqual(divider_raw.folder("run", "divide", f"tt {NOMINAL}"),
                         Path("run/spec/divide/tt_cload_1e-14_fin_3000000000.0_vfbb_0.0"))

    def test_parameters(self):
        self.assertEqual(divider_raw.parameters(f"ss_cold {SEARCHES['fmax_lowpower']}"),
                         ("ss_cold", {"cload": 1e-14, "fhi": 6e9, "flo": 2e8, "vdd": 0.8, "vfbb": 0.4}))
        for where in ("tt cload", "tt cload=small", f"tt {NOMINAL} sample 1"):
            with self.subTest(where=where), self.assertRaises(divider_raw.Failure):
                divider_raw.parameters(where)


class Rule(unittest.TestCase):
    """The benches' rule on runs at 6.76 GHz with edges placed on purpose."""
    FREQUENCY = 6.7578125e9

    def reasons(self, **options):
        return judged(divider(self.FREQUENCY, **options))["reasons"]

    def test_divides(self):
        verdict = judged(divider(self.FREQUENCY))
        self.assertEqual(verdict["reasons"], [])
        self.assertEqual(len(verdict["rises"]), 16)

    def test_every_other_cycle(self):
        self.assertEqual(self.reasons(multiple=4), ["8 rises in the judged window, not 16"])

    def test_peak_at_90_percent(self):
        self.assertEqual(self.reasons(tops={FIRST + 3: 1.08 * (1 + 1e-6)}), [])
        reasons = self.reasons(tops={FIRST + 3: 1.08 * (1 - 1e-6)})
        self.assertEqual(len(reasons), 1)
        self.assertIn("below 90 %", reasons[0])

    # A judged window of two input periods holds the low level after two neighbouring falls.
    def raised(self, cycle, level):
        return {cycle: level, cycle + 1: level}

    def test_minimum_at_10_percent(self):
        self.assertEqual(self.reasons(bottoms=self.raised(FIRST + 3, 0.12 * (1 - 1e-6))), [])
        self.assertEqual(self.reasons(bottoms={FIRST + 3: 0.4}), [])
        reasons = self.reasons(bottoms=self.raised(FIRST + 3, 0.12 * (1 + 1e-6)))
        self.assertEqual(len(reasons), 1)
        self.assertIn("above 10 %", reasons[0])

    def test_swing_alone(self):
        verdict = judged(divider_raw.read_raw(CASES / "swing_low.raw", edge_count.NEEDED))
        self.assertEqual(len(verdict["rises"]), 16)
        self.assertEqual(verdict["reasons"],
                         ["Q peaks below 90 % of VDD in 1 of 16 output periods, lowest at 1.0700 V in period 10"])

    def test_lowest_peak_either_order(self):
        for tops, period in (({FIRST + 1: 0.85, FIRST + 8: 0.88}, 2), ({FIRST + 1: 0.88, FIRST + 8: 0.85}, 9)):
            with self.subTest(tops=tops):
                self.assertEqual(self.reasons(tops=tops),
                                 [f"Q peaks below 90 % of VDD in 2 of 16 output periods, lowest at 0.8500 V in period {period}"])

    def test_highest_minimum_either_order(self):
        for first, second, period in ((0.3, 0.2, 4), (0.2, 0.3, 8)):
            with self.subTest(first=first, second=second):
                reasons = self.reasons(bottoms=self.raised(FIRST + 2, first) | self.raised(FIRST + 6, second))
                self.assertEqual(len(reasons), 1)
                self.assertIn(f"highest at 0.3000 V in period {period}", reasons[0])

    def test_window_edges(self):
        # a short extra pulse whose crossing lies just inside or just outside the judged window
        period = 1 / self.FREQUENCY
        for rise, count in ((8 - 1e-3, 16), (8 + 1e-3, 17), (40 - 1e-3, 17), (40 + 1e-3, 16)):
            with self.subTest(rise=rise):
                verdict = judged(divider(self.FREQUENCY, extra=[(rise * period, 0.2 * period)]))
                self.assertEqual(len(verdict["rises"]), count)
                self.assertEqual(verdict["reasons"] == [], count == 16)


class Power(unittest.TestCase):
    def test_integral(self):
        time = np.array([0.0, 1.0, 3.0, 4.0])
        wave = np.array([0.0, 2.0, 2.0, 0.0])
        self.assertAlmostEqual(power.integral(time, wave, 0.5, 3.5), 5.5)
        self.assertAlmostEqual(power.integral(time, wave, 0.0, 4.0), 6.0)

    def test_power_of_case(self):
        vectors = divider_raw.read_raw(CASES / "divide.raw", power.NEEDED)
        own = power.power_uw(vectors, divider_raw.input_period(vectors))
        self.assertAlmostEqual(own, divider_cases.expected_power_uw(), delta=1e-6)

    def test_body_pins_count(self):
        vectors = divider(3e9, vdd=0.8, vfbb=0.4)
        own = power.power_uw(vectors, 1 / 3e9)
        self.assertAlmostEqual(own, divider_cases.expected_power_uw(0.8, 0.4), delta=1e-5)

    def test_tolerance(self):
        for factor, count in ((1.0099, 0), (0.9901, 0), (1.0101, 1), (0.9899, 1), (2.0, 1), (0.5, 1)):
            with self.subTest(factor=factor):
                self.assertEqual(len(power.compare(factor * 148.113, 148.113)), count)

    def test_not_finite_or_positive(self):
        for bad in (float("nan"), float("inf"), -148.113, 0.0):
            with self.subTest(bad=bad):
                self.assertEqual(len(power.compare(bad, 148.113)), 1)
                self.assertEqual(len(power.compare(148.113, bad)), 1)

    def test_reversed_current(self):
        vectors = divider(3e9)
        vectors["i(vdd)"] = -vectors["i(vdd)"]
        self.assertTrue(power.compare(power.power_uw(vectors, 1 / 3e9), 148.113))

    def test_main_passes(self):
        status, printed = run_main(power, run_folder("power_good"))
        self.assertEqual(status, 0, printed)
        self.assertIn("power: 1 passed, 0 failed", printed)
        self.assertIn("on the schematic", printed)
        status, printed = run_main(power, run_folder("power_layout", "values_layout.csv"))
        self.assertEqual(status, 0, printed)
        self.assertIn("on the layout", printed)

    def test_main_fails(self):
        cases = {"double": {"values": "values_power_double.csv"},
                 "negative": {"values": "values_power_negative.csv"},
                 "nan": {"values": "values_power_nan.csv"},
                 "mw": {"values": "values_power_mw.csv"},
                 "no_row": {"values": "values_no_power.csv"},
                 "garbled": {"values": "values_garbled.csv"},
                 "no_raw": {"divide": {"tt": None}},
                 "nan_raw": {"divide": {"tt": CASES / "nan.raw"}},
                 "no_currents": {"divide": {"tt": CASES / "nominal_pass.raw"}},
                 "double_current": {"divide": {"tt": written("double_current.raw", divider(3e9) | {
                     "i(vdd)": 2 * divider(3e9)["i(vdd)"]})}},
                 "2ghz": {"divide": {"tt": written("2ghz.raw", divider(2e9))}}}
        for name, options in cases.items():
            with self.subTest(name=name):
                status, printed = run_main(power, run_folder(f"power_{name}", **options))
                self.assertEqual(status, 1, printed)
                self.assertIn("power: 0 passed, 1 failed", printed)

    def test_main_without_run(self):
        status, printed = run_main(power, CASES / "absent")
        self.assertEqual(status, 1)
        self.assertIn("power: FAIL", printed)


class Duty(unittest.TestCase):
    THEIRS = {corner: 48.347 for corner in duty.CORNERS}

    def test_duty_of_case(self):
        vectors = divider_raw.read_raw(CASES / "divide.raw", duty.NEEDED)
        self.assertAlmostEqual(duty.duty_pct(vectors, divider_raw.input_period(vectors)), 48.347, delta=1e-5)

    def test_swapped(self):
        swapped = divider(3e9, duty=0.51653)
        own = {"tt": duty.duty_pct(swapped, 1 / 3e9)}
        self.assertAlmostEqual(own["tt"], 51.653, delta=1e-5)
        self.assertEqual(len(duty.compare(own, {"tt": 48.347})), 1)
        self.assertEqual(len(duty.compare({"tt": 48.347}, {"tt": 51.653})), 1)

    def test_tolerance(self):
        for step, count in ((0.0099, 0), (-0.0099, 0), (0.0101, 1), (-0.0101, 1)):
            with self.subTest(step=step):
                self.assertEqual(len(duty.compare({"tt": 48.347 + step}, {"tt": 48.347})), count)

    def test_worst_either_order(self):
        for own, corner in (({"tt": 48.35, "fs": 48.5}, "fs"), ({"tt": 48.5, "fs": 48.35}, "tt")):
            with self.subTest(own=own):
                theirs = {"tt": 48.347, "fs": 48.347}
                self.assertEqual(duty.worst(own, theirs)[0], corner)
                problems = duty.compare(own, theirs)
                self.assertEqual(len(problems), 1)
                self.assertTrue(problems[0].startswith(f"{corner}:"))

    def test_worst_first(self):
        problems = duty.compare({"tt": 48.4, "fs": 48.6, "sf": 48.5}, {"tt": 48.347, "fs": 48.347, "sf": 48.347})
        self.assertEqual([problem.split(":")[0] for problem in problems], ["fs", "sf", "tt"])
        self.assertEqual(duty.worst({"tt": float("nan"), "fs": 49.0}, {"tt": 48.0, "fs": 48.0})[0], "tt")

    def test_swap_unseen_near_half(self):
        problems = duty.compare({"tt": 50.004}, {"tt": 50.004})
        self.assertEqual(len(problems), 1)
        self.assertIn("swapped", problems[0])
        self.assertEqual(duty.compare({"tt": 49.994}, {"tt": 49.994}), [])

    def test_not_a_duty(self):
        for bad in (float("nan"), float("inf"), -48.347, 0.0, 100.0, 148.113):
            with self.subTest(bad=bad):
                self.assertEqual(len(duty.compare({"tt": bad}, {"tt": 48.347})), 1)
                self.assertEqual(len(duty.compare({"tt": 48.347}, {"tt": bad})), 1)

    def test_extra_pulse(self):
        # a 0.1-period pulse in the low time of output period 7 adds a rise and a high time
        own = duty.duty_pct(divider(3e9, extra=[(20.1 / 3e9, 0.1 / 3e9)]), 1 / 3e9)
        self.assertAlmostEqual(own, 100 * (15 * 0.48347 * 2 + 0.1) / 30, delta=1e-5)

    def test_no_output(self):
        vectors = divider(3e9)
        vectors["v(q)"] = 0 * vectors["v(q)"]
        with self.assertRaisesRegex(divider_raw.Failure, "too few"):
            duty.duty_pct(vectors, 1 / 3e9)

    def test_main_passes(self):
        status, printed = run_main(duty, run_folder("duty_good"))
        self.assertEqual(status, 0, printed)
        self.assertIn("duty: 7 passed, 0 failed", printed)

    def test_main_fails(self):
        swapped = written("swapped.raw", divider(3e9, duty=0.51653), divider_cases.NAMES[:4])
        cases = {"swapped_raw": ({"divide": {"ff_hot": swapped}}, "duty: 6 passed, 1 failed"),
                 "swapped_row": ({"values": "values_duty_swapped.csv"}, "duty: 6 passed, 1 failed"),
                 "nan": ({"values": "values_duty_nan.csv"}, "duty: 0 passed, 1 failed"),
                 "negative": ({"values": "values_duty_negative.csv"}, "duty: 0 passed, 1 failed"),
                 "six": ({"values": "values_duty_six.csv"}, "duty: 0 passed, 1 failed"),
                 "garbled": ({"values": "values_garbled.csv"}, "duty: 0 passed, 1 failed"),
                 "no_raw": ({"divide": {"sf": None}}, "duty: 0 passed, 1 failed"),
                 "no_vdd": ({"divide": {"fs": CASES / "no_vdd.raw"}}, "duty: 0 passed, 1 failed")}
        for name, (options, summary) in cases.items():
            with self.subTest(name=name):
                status, printed = run_main(duty, run_folder(f"duty_{name}", **options))
                self.assertEqual(status, 1, printed)
                self.assertIn(summary, printed)


class EdgeCount(unittest.TestCase):
    def verdicts(self, mode):
        return (edge_count.judge_file(CASES / f"{mode}_pass.raw"), edge_count.judge_file(CASES / f"{mode}_fail.raw"))

    def test_brackets(self):
        passing, failing = self.verdicts("nominal")
        self.assertEqual(edge_count.compare(passing, failing, 6.75782, 11e9 / 128), [])
        passing, failing = self.verdicts("lowpower")
        self.assertEqual(edge_count.compare(passing, failing, 2.82812, 5.8e9 / 128), [])
        self.assertEqual(len(failing["rises"]), 16)
        self.assertEqual(len(failing["reasons"]), 1)

    def test_swapped_bracket(self):
        passing, failing = self.verdicts("nominal")
        problems = edge_count.compare(failing, passing, 6.75782, 11e9 / 128)
        self.assertIn("the highest dividing run does not divide: 8 rises in the judged window, not 16", problems)
        self.assertIn("the lowest failing run divides", problems)

    def test_swing_alone(self):
        passing = edge_count.judge_file(CASES / "swing_low.raw")
        failing = edge_count.judge_file(CASES / "nominal_fail.raw")
        problems = edge_count.compare(passing, failing, 6.75782, 11e9 / 128)
        self.assertEqual(len(problems), 1)
        self.assertIn("peaks below 90 %", problems[0])

    def test_frequency_tolerance(self):
        passing, failing = self.verdicts("nominal")
        fmax = 1e-9 * passing["frequency"]
        for factor, count in ((1 + 0.99e-4, 0), (1 - 0.99e-4, 0), (1 + 1.01e-4, 1), (1 - 1.01e-4, 1)):
            with self.subTest(factor=factor):
                self.assertEqual(len(edge_count.compare(passing, failing, factor * fmax, 11e9 / 128)), count)

    def test_bracket_width(self):
        passing, failing = self.verdicts("nominal")
        self.assertEqual(len(edge_count.compare(passing, failing, 6.75782, 11e9 / 64)), 1)
        self.assertEqual(len(edge_count.compare(passing, failing, 6.75782, 11e9 / 256)), 1)

    def test_steps(self):
        self.assertEqual(edge_count.steps(CASES / "fmax_run.sp"), 7)
        for name in ("fmax_run_no_steps.sp", "absent.sp", "values_garbled.csv"):
            with self.subTest(name=name), self.assertRaises(divider_raw.Failure):
                edge_count.steps(CASES / name)

    def test_main_passes(self):
        status, printed = run_main(edge_count, run_folder("edge_good"))
        self.assertEqual(status, 0, printed)
        self.assertIn("edge-count: 6 passed, 0 failed", printed)

    def test_main_fails(self):
        nominal = (CASES / "nominal_pass.raw", CASES / "nominal_fail.raw")
        cases = {"swapped": ({"brackets": {("fmax_nominal", "ff_hot"): nominal[::-1]}}, "5 passed, 1 failed"),
                 "swing": ({"brackets": {("fmax_nominal", "tt"): (CASES / "swing_low.raw", nominal[1])}}, "5 passed, 1 failed"),
                 "both_pass": ({"brackets": {("fmax_nominal", "tt"): (nominal[0], nominal[0])}}, "5 passed, 1 failed"),
                 "mode": ({"brackets": {("fmax_lowpower", "tt"): nominal}}, "5 passed, 1 failed"),
                 "step": ({"values": "values_fmax_step.csv"}, "5 passed, 1 failed"),
                 "negative": ({"values": "values_fmax_negative.csv"}, "0 passed, 1 failed"),
                 "mhz": ({"values": "values_fmax_mhz.csv"}, "0 passed, 1 failed"),
                 "no_corner": ({"values": "values_fmax_no_corner.csv"}, "0 passed, 1 failed"),
                 "garbled": ({"values": "values_garbled.csv"}, "0 passed, 1 failed"),
                 "no_fail": ({"brackets": {("fmax_lowpower", "ss_cold"): (CASES / "lowpower_pass.raw", None)}}, "0 passed, 1 failed"),
                 "nan": ({"brackets": {("fmax_nominal", "ss_cold"): (CASES / "nan.raw", nominal[1])}}, "0 passed, 1 failed"),
                 "no_steps": ({"deck": "fmax_run_no_steps.sp"}, "0 passed, 1 failed")}
        for name, (options, summary) in cases.items():
            with self.subTest(name=name):
                status, printed = run_main(edge_count, run_folder(f"edge_{name}", **options))
                self.assertEqual(status, 1, printed)
                self.assertIn(f"edge-count: {summary}", printed)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    # a test with failing subtests is counted once
    failed = len({getattr(test, "test_case", test).id() for test, _ in result.failures + result.errors})
    print(f"xcheck-divider-tests: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
