#!/usr/bin/env python3
# Test inputs carry no path of this machine and no line of the kit's model files

import os
import re
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = (ROOT / "tests/fixtures", ROOT / "tests/cases")
MODELS = Path("libs.tech/ngspice/models")

# kit lines shorter than this are too common to tell a copy (.endl, + w=w)
SHORTEST = 40


def machine_paths():
    """A pattern for an absolute path of this machine, not preceded by a name or a dot."""
    prefixes = [r"/(?:opt|work|home|tmp)/"]
    for path in (os.environ.get("PDK_ROOT"), str(ROOT), str(Path.home())):
        if path and path.strip("/"):
            prefixes.append(re.escape(path.rstrip("/")) + r"(?![\w.-])")
    return re.compile(r"(?<![\w.])(?:" + "|".join(prefixes) + ")")


def files(folders):
    for folder in folders:
        if not folder.is_dir():
            raise AssertionError(f"{folder} is not a folder")
        for path in sorted(folder.rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                yield path


def lines_of(path):
    return path.read_bytes().decode("utf-8", "replace").splitlines()


def absolute_paths(folders, pattern):
    """(file, line number) of every line that names a path of this machine."""
    return [(str(path), number) for path in files(folders)
            for number, line in enumerate(lines_of(path), 1) if pattern.search(line)]


def model_lines(models):
    """Stripped lines of the kit's ngspice model libraries, of SHORTEST characters or more."""
    libraries = sorted(models.glob("*.lib"))
    if not libraries:
        raise AssertionError(f"{models} holds no .lib files")
    return {line.strip() for library in libraries for line in lines_of(library) if len(line.strip()) >= SHORTEST}


def copied_lines(folders, kit):
    """(file, line number) of every line that repeats one of the kit's lines."""
    return [(str(path), number) for path in files(folders)
            for number, line in enumerate(lines_of(path), 1) if line.strip() in kit]


def installed_models():
    if not os.environ.get("PDK_ROOT"):
        raise AssertionError("PDK_ROOT is not set, so the kit's model files cannot be read")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / MODELS


class Paths(unittest.TestCase):
    def test_no_absolute_path(self):
        self.assertEqual(absolute_paths(FOLDERS, machine_paths()), [])

    def test_planted_paths(self):
        with tempfile.TemporaryDirectory() as folder:
            planted = Path(folder) / "planted.sp"
            planted.write_text("* title\n"
                               ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                               "on /work/main/build/signoff/hantile/cells.spice\n"
                               "home /home/designer/run.sp\n"
                               "scratch /tmp/run/raw\n"
                               f"root {ROOT}/build\n"
                               ".include cells.spice\n")
            clean = Path(folder) / "clean.sp"
            clean.write_text(".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                             "build/tmp/run.raw and ../opt/notes and ihp-sg13g2/libs.tech/ngspice\n")
            found = absolute_paths([Path(folder)], machine_paths())
            self.assertEqual(found, [(str(planted), number) for number in range(2, 7)])

    def test_pdk_root_elsewhere(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "planted.txt").write_text("section mos_tt of /pdk/ihp-sg13g2\n/pdkother\n")
            environment = dict(os.environ, PDK_ROOT="/pdk")
            with unittest.mock.patch.dict(os.environ, environment):
                self.assertEqual(absolute_paths([Path(folder)], machine_paths()), [(str(Path(folder) / "planted.txt"), 1)])

    def test_missing_folder_fails(self):
        with self.assertRaises(AssertionError):
            absolute_paths([ROOT / "tests/nokit"], machine_paths())


class KitLines(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.kit = model_lines(installed_models())

    def test_no_kit_line(self):
        self.assertEqual(copied_lines(FOLDERS, self.kit), [])

    def test_planted_kit_line(self):
        # a line of the kit's parameter file, copied here and never committed
        library = installed_models() / "sg13g2_moslv_parm.lib"
        line = next(line for line in lines_of(library) if line.startswith(".model sg13g2_lv_nmos_psp "))
        self.assertGreaterEqual(len(line.strip()), SHORTEST)
        with tempfile.TemporaryDirectory() as folder:
            planted = Path(folder) / "planted.lib"
            planted.write_text(f"* excerpt\n  {line.strip()}   \n.endl\n")
            self.assertEqual(copied_lines([Path(folder)], self.kit), [(str(planted), 2)])

    def test_shortest_line(self):
        with tempfile.TemporaryDirectory() as folder:
            models = Path(folder) / "models"
            models.mkdir()
            short, long = "x" * (SHORTEST - 1), "y" * SHORTEST
            (models / "made_up.lib").write_text(f"{short}\n{long}\n")
            inputs = Path(folder) / "inputs"
            inputs.mkdir()
            (inputs / "case.sp").write_text(f"{short}\n{long}\n")
            self.assertEqual(copied_lines([inputs], model_lines(models)), [(str(inputs / "case.sp"), 2)])

    def test_empty_kit_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(AssertionError, "no .lib files"):
            model_lines(Path(folder))


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    # a test with failing subtests is counted once
    failed = len({getattr(test, "test_case", test).id() for test, _ in result.failures + result.errors})
    print(f"fixtures-tests: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
