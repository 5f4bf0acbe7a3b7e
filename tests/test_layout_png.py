#!/usr/bin/env python3
# The datasheet's layout picture on small GDS files written here

import os
import struct
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc/datasheet/layout_png.py"

ACTIV = (1, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)


def run(*arguments, environment=None):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60, env=environment)
    return result.returncode, result.stdout + result.stderr


def png_size(path):
    header = path.read_bytes()[:24]
    if header[:8] != b"\x89PNG\r\n\x1a\n" or header[12:16] != b"IHDR":
        return None
    return struct.unpack(">II", header[16:24])


def write_cases(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    activ = layout.layer(*ACTIV)
    metal1 = layout.layer(*METAL1)
    text = layout.layer(*METAL1_TEXT)

    # 4 x 2 um of shapes, so 4.32 x 2.32 um with the margin
    boxes = layout.create_cell("boxes")
    boxes.shapes(activ).insert(db.Box(0, 0, 4000, 2000))
    boxes.shapes(metal1).insert(db.Box(500, 500, 3500, 1500))

    top = layout.create_cell("top")
    top.insert(db.CellInstArray(boxes.cell_index(), db.Trans(db.Point(1000, 0))))

    layout.create_cell("blank")
    labels = layout.create_cell("labels")
    labels.shapes(text).insert(db.Text("VDD", 0, 0))

    layout.write(str(folder / "cases.gds"))
    (folder / "garbled.gds").write_text("not a stream file\n")


class LayoutPng(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder_handle = tempfile.TemporaryDirectory()
        cls.folder = Path(cls.folder_handle.name)
        write_cases(cls.folder)
        cls.gds = cls.folder / "cases.gds"

    @classmethod
    def tearDownClass(cls):
        cls.folder_handle.cleanup()

    def draws(self, cell, width):
        out = self.folder / f"{cell}_{width}.png"
        status, output = run(self.gds, cell, out, "--width", width)
        self.assertEqual(status, 0, output)
        self.assertRegex(output, rf"^layout_png: {cell} from .*cases\.gds to .*{out.name} \(\d+ x \d+ px, \d+ bytes\)\n$")
        return png_size(out)

    def refuses(self, gds, cell, reason):
        out = self.folder / "refused.png"
        status, output = run(gds, cell, out)
        self.assertNotEqual(status, 0, output)
        self.assertIn(reason, output)
        self.assertFalse(out.exists(), output)

    def test_requested_width(self):
        for width in (300, 900):
            with self.subTest(width=width):
                self.assertEqual(self.draws("boxes", width), (width, round(width * 2.32 / 4.32)))

    def test_default_width(self):
        out = self.folder / "default.png"
        status, output = run(self.gds, "boxes", out)
        self.assertEqual(status, 0, output)
        self.assertEqual(png_size(out)[0], 900)

    def test_draws_flat(self):
        self.assertEqual(self.draws("top", 300), (300, round(300 * 2.32 / 4.32)))

    def test_missing_file(self):
        self.refuses(self.folder / "absent.gds", "boxes", "no such file")

    def test_garbled_file(self):
        self.refuses(self.folder / "garbled.gds", "boxes", "unreadable")

    def test_missing_cell(self):
        self.refuses(self.gds, "tspc_div2", "no cell tspc_div2")

    def test_empty_cell(self):
        self.refuses(self.gds, "blank", "cell blank is empty")

    def test_labels_only_cell(self):
        self.refuses(self.gds, "labels", "cell labels is empty")

    def test_without_pdk_root(self):
        out = self.folder / "unrooted.png"
        for root in (None, ""):
            environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
            if root is not None:
                environment["PDK_ROOT"] = root
            with self.subTest(root=root):
                status, output = run(self.gds, "boxes", out, environment=environment)
                self.assertEqual((status, output),
                                 (1, "layout_png: PDK_ROOT is not set, so the kit's layer properties cannot be read\n"))
                self.assertFalse(out.exists())

    def test_pdk_root_without_kit(self):
        out = self.folder / "elsewhere.png"
        status, output = run(self.gds, "boxes", out, environment=dict(os.environ, PDK_ROOT=str(self.folder)))
        self.assertEqual(status, 1, output)
        self.assertIn("sg13g2.lyp: no such file", output)
        self.assertFalse(out.exists())

    def test_missing_folder(self):
        status, output = run(self.gds, "boxes", self.folder / "absent/boxes.png")
        self.assertNotEqual(status, 0, output)
        self.assertIn("no such folder", output)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    failed = len({getattr(test, "test_case", test).id() for test, _ in result.failures + result.errors})
    print(f"layout-png-tests: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or not result.testsRun else 0)
