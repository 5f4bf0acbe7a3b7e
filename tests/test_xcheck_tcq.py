#!/usr/bin/env python3
# tspc_div2 clock-to-Q cross-check on run pairs written at test time into build/test/xcheck_tcq/

import contextlib
import io
import shutil
import sys
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/test/xcheck_tcq"
sys.path.insert(0, str(ROOT / "xcheck"))
sys.path.insert(0, str(ROOT / "tests"))
import divider_cases
import divider_raw
import tcq
from divider_cases import TCQ_FALL, TCQ_RISE, tcq_run

LIMITS = ROOT / "tests/cases/xcheck/divider/limits.toml"
CORNERS = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
NOMINAL = "cload=1e-14 fin=3000000000.0 vfbb=0.0"
PERIOD = 1 / 3e9
LATE = PERIOD / 16
PERIOD_PS = 1e12 * PERIOD

# the second run's delays as tcq.py prints them
RISE_PS, FALL_PS = f"{1e12 * TCQ_RISE:.2f}", f"{1e12 * TCQ_FALL:.2f}"


def tcq_deck(corner="tt"):
    return divider_cases.deck(CORNERS[corner], f"{corner} {NOMINAL}", (ROOT / "benches/tcq.sp").read_text())


def runs(name, theirs=1e12 * TCQ_RISE, vectors=None, deck="tt", raw=True, edit=None):
    """A signoff run folder with its values.csv and a tcq run folder beside it. theirs is the
    tcq_3ghz figure, as a number or as text, None for no row. deck names the corner of run.sp, None
    for none. raw=False leaves tcq.raw out, and edit changes its text. tcq.raw takes the title of
    the deck."""
    top = BUILD / name
    shutil.rmtree(top, ignore_errors=True)
    run, second = top / "signoff", top / "tcq"
    (run / "spec").mkdir(parents=True)

    rows = [("duty_3ghz", f"tt {NOMINAL}", "48.347", "%", "schematic"),
            ("tcq_3ghz", f"sf {NOMINAL}", "301.5", "ps", "schematic")]
    if theirs is not None:
        rows.append(("tcq_3ghz", tcq.WHERE, theirs if isinstance(theirs, str) else repr(float(theirs)),
                     "ps", "schematic"))
    divider_cases.write_values(run / "spec/values.csv", rows)

    place = divider_raw.folder(second, "tcq", tcq.SECOND)
    place.mkdir(parents=True)
    text = tcq_deck(deck or "tt")
    if deck:
        (place / "run.sp").write_text(text)
    if raw:
        divider_cases.write_raw(place / "tcq.raw", tcq_run() if vectors is None else vectors, ["time"] + tcq.NEEDED)
        divider_cases.retitle(place / "tcq.raw", place / "tcq.raw", text.splitlines()[0])
        if edit:
            (place / "tcq.raw").write_text(edit((place / "tcq.raw").read_text()))
    return run, second


def run_main(run, second, limits=LIMITS):
    sys.argv = ["tcq.py", str(run), "--second", str(second), "--limits", str(limits)]
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = tcq.main()
    return status, printed.getvalue()


class Delays(unittest.TestCase):
    def delays(self, **options):
        return tcq.second_tcq(tcq_run(**options), PERIOD, LATE)

    def assertDelays(self, found, rise, fall):
        self.assertAlmostEqual(found[0], 1e12 * rise, delta=1e-3)
        self.assertAlmostEqual(found[1], 1e12 * fall, delta=1e-3)

    def test_correct_run(self):
        self.assertDelays(self.delays(), TCQ_RISE, TCQ_FALL)

    def test_unequal_either_order(self):
        for rise, fall in ((280e-12, 220e-12), (220e-12, 280e-12)):
            with self.subTest(rise=rise, fall=fall):
                self.assertDelays(self.delays(rise=rise, fall=fall), rise, fall)

    def test_late_edges_either_parity(self):
        # rises_on 0 has edge 20 cause the moved rise, rises_on 1 edge 25
        for rises_on in (0, 1):
            for rise, fall in ((280e-12, 220e-12), (220e-12, 280e-12)):
                with self.subTest(rises_on=rises_on, rise=rise, fall=fall):
                    self.assertDelays(self.delays(rise=rise, fall=fall, rises_on=rises_on), rise, fall)

    def test_longer_than_a_period(self):
        self.assertDelays(self.delays(rise=400e-12, fall=380e-12), 400e-12, 380e-12)

    def test_bad_runs_fail(self):
        cases = {"no_moved_edge": ({"shifts": {20: -LATE, 25: -LATE}}, "0 Q rising edges moved"),
                 "two_moved_rises": ({"shifts": {22: LATE}}, "2 Q rising edges moved"),
                 "one_late_edge": ({"late_edges": (20,)}, "1 clock edges come late, not two"),
                 "same_parity": ({"late_edges": (20, 22)}, "same parity")}
        for name, (options, message) in cases.items():
            with self.subTest(name=name), self.assertRaisesRegex(divider_raw.Failure, message):
                self.delays(**options)


class Figure(unittest.TestCase):
    def verdict(self, name, theirs, **options):
        return run_main(*runs(f"figure_{name}", theirs, **options))

    def assertPasses(self, name, theirs, **options):
        status, printed = self.verdict(name, theirs, **options)
        self.assertEqual(status, 0, printed)
        self.assertIn("tcq: 1 passed, 0 failed", printed)
        self.assertNotIn("FAIL", printed)

    def assertFails(self, name, theirs, **options):
        status, printed = self.verdict(name, theirs, **options)
        self.assertEqual(status, 1, printed)
        self.assertIn("tcq: 0 passed, 1 failed", printed)
        self.assertRegex(printed, r"tcq: FAIL, [0-9.]+ ps in the second run against [0-9.]+ ps from signoff, "
                                  r"more than 5 ps apart")
        return printed

    def test_correct_pair(self):
        self.assertPasses("correct", 1e12 * TCQ_RISE)

    def test_tolerance(self):
        for step, passes in ((4.9, True), (-4.9, True), (5.1, False), (-5.1, False)):
            with self.subTest(step=step):
                theirs = 1e12 * TCQ_RISE + step
                if passes:
                    self.assertPasses(f"step_{step}", theirs)
                else:
                    self.assertFails(f"step_{step}", theirs)

    def test_wrapped(self):
        self.assertFails("wrapped_up", 1e12 * TCQ_RISE + PERIOD_PS)

        # Q rising 400 ps after its edge, past the next clock edge, and signoff reading it from that edge
        late_output = tcq_run(rise=400e-12, fall=380e-12)
        self.assertPasses("late_output", 400.0, vectors=late_output)
        self.assertFails("late_output_early", 400.0 - PERIOD_PS, vectors=late_output)

    def test_falling_clock_edge(self):
        for sign in (-1, 1):
            with self.subTest(sign=sign):
                self.assertFails(f"falling_clock_{sign}", 1e12 * TCQ_RISE + sign * PERIOD_PS / 2)

    def test_rising_delay_either_order(self):
        for rise, fall in ((280e-12, 220e-12), (220e-12, 280e-12)):
            for rises_on in (0, 1):
                vectors = tcq_run(rise=rise, fall=fall, rises_on=rises_on)
                name = f"{rise * 1e12:.0f}_{fall * 1e12:.0f}_{rises_on}"
                with self.subTest(rise=rise, fall=fall, rises_on=rises_on):
                    self.assertPasses(f"rise_{name}", 1e12 * rise, vectors=vectors)
                    self.assertFails(f"fall_{name}", 1e12 * fall, vectors=vectors)


class Inputs(unittest.TestCase):
    def assertFailLine(self, name, **options):
        status, printed = run_main(*runs(f"inputs_{name}", **options))
        self.assertEqual(status, 1, printed)
        self.assertRegex(printed, r"(?m)^tcq: FAIL, ")
        self.assertIn("tcq: 0 passed, 1 failed", printed)
        self.assertNotIn("1 passed", printed)
        return printed

    def test_bad_second_run_fails(self):
        def garbled(text):
            lines = text.splitlines()
            lines[len(lines) // 2] = "\t1.2x"
            return "\n".join(lines) + "\n"

        def truncated(text):
            return text[:len(text) // 2]

        cases = {"no_moved_edge": {"vectors": tcq_run(shifts={20: -LATE, 25: -LATE})},
                 "two_moved_rises": {"vectors": tcq_run(shifts={22: LATE})},
                 "one_late_edge": {"vectors": tcq_run(late_edges=(20,))},
                 "same_parity": {"vectors": tcq_run(late_edges=(20, 22))},
                 "no_raw": {"raw": False},
                 "garbled_raw": {"edit": garbled},
                 "truncated_raw": {"edit": truncated},
                 "no_deck": {"deck": None},
                 "sf_deck": {"deck": "sf"}}
        for name, options in cases.items():
            with self.subTest(name=name):
                self.assertFailLine(name, **options)

    def test_bad_figure_fails(self):
        for name, theirs in (("no_row", None), ("garbled", "2.5x6e+02"), ("empty", ""), ("nan", "nan")):
            with self.subTest(name=name):
                printed = self.assertFailLine(f"figure_{name}", theirs=theirs)
                self.assertIn("tcq_3ghz", printed)

    def test_no_values(self):
        run, second = runs("inputs_no_values")
        (run / "spec/values.csv").unlink()
        status, printed = run_main(run, second)
        self.assertEqual(status, 1, printed)
        self.assertIn("tcq: FAIL, cannot read", printed)


class Main(unittest.TestCase):
    def test_pass(self):
        status, printed = run_main(*runs("main_pass"))
        self.assertEqual(status, 0, printed)
        self.assertEqual(printed.splitlines(), [
            f"tcq tt: Q rising {RISE_PS} ps and falling {FALL_PS} ps after the late clock edges that caused them, "
            f"{RISE_PS} ps from signoff on the schematic",
            "tcq: 1 passed, 0 failed"])

    def test_fail(self):
        theirs = 1e12 * TCQ_RISE + 5.1
        status, printed = run_main(*runs("main_fail", theirs))
        self.assertEqual(status, 1, printed)
        self.assertEqual(printed.splitlines(), [
            f"tcq tt: Q rising {RISE_PS} ps and falling {FALL_PS} ps after the late clock edges that caused them, "
            f"{theirs:.2f} ps from signoff on the schematic",
            f"tcq: FAIL, {RISE_PS} ps in the second run against {theirs:.2f} ps from signoff, more than 5 ps apart",
            "tcq: 0 passed, 1 failed"])


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    # a test with failing subtests is counted once
    failed = len({getattr(test, "test_case", test).id() for test, _ in result.failures + result.errors})
    print(f"tcq-tests: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
