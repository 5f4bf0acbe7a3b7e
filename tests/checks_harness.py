# Running an own check on drawn cases and reading its report lines

import re
import shutil
import subprocess
import sys
import unittest


def run_check(check, *arguments, timeout):
    command = [sys.executable, str(check), *map(str, arguments)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


def verdict(output, cell):
    match = re.search(rf"^{re.escape(cell)}: (PASS|FAIL)(.*)$", output, re.MULTILINE)
    return (match.group(1), match.group(2)) if match else (None, "")


def closing(output, tool):
    match = re.search(rf"^{re.escape(tool)}: (\d+) passed, (\d+) failed$", output, re.MULTILINE)
    return (int(match.group(1)), int(match.group(2))) if match else None


class CheckCases:
    # Mixed into the unittest.TestCase of each check. The test class sets
    # cases, build and draw for its drawings, renamed as (case, new stem) for
    # a file whose stem names no cell in it, and run_check and closing for
    # its check.

    @classmethod
    def setUpClass(cls):
        shutil.rmtree(cls.build, ignore_errors=True)
        for script in sorted(cls.cases.glob("*.py")):
            cls.draw(script, cls.build)
        shutil.copy(cls.cases / "garbled_gds.txt", cls.build / "garbled_gds.gds")

    def check_failure(self, status, output, cell, reason):
        self.assertNotEqual(status, 0, output)
        state, detail = verdict(output, cell)
        self.assertEqual(state, "FAIL", output)
        self.assertIn(reason, detail, output)
        self.assertEqual(self.closing(output), (0, 1), output)

    # cells that cannot be checked
    def test_missing_file(self):
        status, output = self.run_check(self.build / "missing.gds")
        self.check_failure(status, output, "missing", "no file")

    def test_empty_cell(self):
        status, output = self.run_check(self.build / "empty.gds")
        self.check_failure(status, output, "empty", "holds no shapes")

    def test_garbled_gds(self):
        status, output = self.run_check(self.build / "garbled_gds.gds")
        self.check_failure(status, output, "garbled_gds", "cannot read")

    def test_wrong_top_cell(self):
        case, stem = self.renamed
        renamed = self.build / "renamed" / f"{stem}.gds"
        renamed.parent.mkdir(exist_ok=True)
        shutil.copy(self.build / f"{case}.gds", renamed)
        status, output = self.run_check(renamed)
        self.check_failure(status, output, stem, f"has no cell {stem}")


def add_cases(test_class, cases):
    def add(case):
        setattr(test_class, f"test_{case}", lambda self: self.check_case(case))

    for case in cases:
        add(case)


def main(test_class, suite):
    tests = unittest.defaultTestLoader.loadTestsFromTestCase(test_class)
    result = unittest.TextTestRunner(verbosity=2).run(tests)
    failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
    print(f"{suite}-tests: {result.testsRun - failed} passed, {failed} failed")
    return 1 if failed or not result.testsRun else 0
