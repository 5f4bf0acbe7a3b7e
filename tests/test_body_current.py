#!/usr/bin/env python3
# Body-current cross-check on small inputs in tests/cases/xcheck/body_current/ and the installed kit

import contextlib
import io
import math
import os
import re
import shutil
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/xcheck/body_current"
FIXTURES = ROOT / "tests/fixtures/body_current"
sys.path.insert(0, str(ROOT / "xcheck"))
import body_current

LIMITS = CASES / "limits.toml"
RUN = "spec/bias/tt_temp_125_vdd_0.8_vfbb_0.4"
MODELS = Path("libs.tech/ngspice/models")
KIT_FILES = ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib")


def stop(reason):
    print(f"body-current-tests: {reason}", file=sys.stderr)
    print("body-current-tests: 0 passed, 1 failed")
    sys.exit(1)


# the kit where it is installed, without which nothing here can run
if not os.environ.get("PDK_ROOT"):
    stop("PDK_ROOT is not set, so the kit's model files cannot be read")
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
absent = [name for name in KIT_FILES if not (KIT / MODELS / name).is_file()]
if absent:
    stop(f"{KIT / MODELS} lacks {', '.join(absent)}")

# the good case's currents by hand (A), as ngspice signs them
HAND = {("low", "VNB"): -5.7965e-9, ("low", "VPB"): 11.5766e-9,
        ("high", "VNB"): -13.8349e-9, ("high", "VPB"): 5.7278e-9}


def check(signoff, netlist=None, kit=KIT, corner="tt"):
    return body_current.check(Path(signoff), corner, Path(kit), LIMITS, netlist)


# Altered kits: file, pattern and replacement, applied to a copy of the kit's MOS model files.
# A card's span runs from its .model line up to the next one.
CARD = r"^\.model {}\s(?:(?!^\.model).)*?"
ALTERED = {
    # the nmos card switched to the express junction model
    "express": ("sg13g2_moslv_parm.lib", rf"({CARD.format('sg13g2_lv_nmos_psp')}\bswjunexp\s*=\s*)0\.0\b", r"\g<1>1.0"),
    # the pmos card without csrhgat
    "no_csrhgat": ("sg13g2_moslv_parm.lib", rf"({CARD.format('sg13g2_lv_pmos_psp')})\bcsrhgat\s*=\s*\S+", r"\1"),
    # the nmos card removed
    "no_nmos_card": ("sg13g2_moslv_parm.lib", CARD.format("sg13g2_lv_nmos_psp") + r"(?=^\.model)", ""),
    # the ff section removed
    "no_ff": ("cornerMOSlv.lib", r"^\.LIB mos_ff\s*$.*?^\.ENDL mos_ff\s*$\n", ""),
}


def altered_kit(folder, name, pattern, replacement):
    """Copies of the kit's MOS model files in folder/ihp-sg13g2, with one substitution in the file name."""
    kit = Path(folder) / "ihp-sg13g2"
    (kit / MODELS).mkdir(parents=True)
    for file in KIT_FILES:
        shutil.copy(KIT / MODELS / file, kit / MODELS / file)
    text, count = re.subn(pattern, replacement, (kit / MODELS / name).read_text(), count=1, flags=re.M | re.S)
    # An edit that finds nothing would test the kit as it is, so it fails the test.
    if count != 1:
        raise AssertionError(f"{name} of the kit has no match for {pattern}")
    (kit / MODELS / name).write_text(text)
    return kit


@contextlib.contextmanager
def altered(variant):
    with tempfile.TemporaryDirectory() as folder:
        yield altered_kit(folder, *ALTERED[variant])


class Run(unittest.TestCase):
    """The whole check on a copy of the good run with one file replaced."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        shutil.copytree(FIXTURES / "good", self.folder / "good")
        self.run = self.folder / "good" / RUN

    def tearDown(self):
        shutil.rmtree(self.folder)

    def replace(self, name, case):
        shutil.copy(CASES / case, self.run / name)

    def problems(self, **options):
        return check(self.folder / "good", **options)[1]

    def test_good(self):
        lines, problems = check(FIXTURES / "good")
        self.assertEqual(problems, [])
        self.assertEqual(len(lines), 6)
        self.assertIn("schematic netlist", lines[0])

    def test_printed_paths(self):
        # a run inside the project relative to it, any other as given, and the kit from its own folder on
        corner_file = "section mos_tt of ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib,"
        for signoff, shown in ((FIXTURES / "good", f"tests/fixtures/body_current/good/{RUN}"),
                               (self.folder / "good", str(self.run))):
            with self.subTest(signoff=shown):
                line = check(signoff)[0][0]
                self.assertIn(f" on {shown}/cells.spice, {corner_file}", line)
                self.assertNotIn(str(KIT), line)

    def test_deck_as_signoff_writes_it(self):
        # The fixture decks write $PDK_ROOT where signoff writes the kit's absolute path, and
        # signoff's deck takes three more of the kit's libraries.
        deck = self.run / "run.sp"
        text = deck.read_text()
        placeholder = ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
        self.assertIn(placeholder, text)
        libraries = "".join(f".lib {KIT / MODELS / name} {section}\n" for name, section in
                            (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
                             ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")))
        deck.write_text(text.replace(placeholder, libraries))
        self.assertEqual(self.problems(), [])
        deck.write_text(text.replace(placeholder, libraries.split("\n", 1)[1]))
        with self.assertRaisesRegex(body_current.Failure, "0 cornerMOSlv.lib sections"):
            self.problems()

    def test_good_layout_netlist(self):
        self.replace("cells.spice", "netlists/layout.spice")
        shutil.copy(CASES / "values/layout.csv", self.folder / "good/spec/values.csv")
        lines, problems = check(self.folder / "good")
        self.assertEqual(problems, [])
        self.assertIn("layout netlist", lines[0])

    def test_netlist_argument(self):
        for name in ("layout", "nested"):
            with self.subTest(name=name):
                self.assertEqual(check(FIXTURES / "good", CASES / f"netlists/{name}.spice")[1], [])

    def test_each_pin_sign(self):
        for name in ("ivnb_sign", "ivpb_sign"):
            with self.subTest(name=name):
                self.replace("bias_low.raw", f"raw/{name}.raw")
                problems = self.problems()
                self.assertEqual(len(problems), 1)
                self.assertIn("not of one sign", problems[0])

    def test_factor_two(self):
        for name in ("ivnb_double", "ivpb_half"):
            with self.subTest(name=name):
                self.replace("bias_low.raw", f"raw/{name}.raw")
                problems = self.problems()
                self.assertEqual(len(problems), 1)
                self.assertIn("% apart", problems[0])

    def test_swapped_pins(self):
        for name in ("swapped_pins", "swapped_magnitudes"):
            with self.subTest(name=name):
                self.replace("bias_low.raw", f"raw/{name}.raw")
                self.assertEqual(len(self.problems()), 2)

    def test_swapped_clock_levels(self):
        shutil.copy(FIXTURES / "good" / RUN / "bias_low.raw", self.run / "bias_high.raw")
        shutil.copy(FIXTURES / "good" / RUN / "bias_high.raw", self.run / "bias_low.raw")
        with self.assertRaisesRegex(body_current.Failure, "v\\(clk\\)"):
            self.problems()

    def test_bad_raw_fails(self):
        cases = {"nan_current": "not finite: i\\(vpb\\)", "nan_node": "not finite: v\\(xdut.m\\)",
                 "garbled_value": "cannot read the value", "garbled_variable": "cannot read the variable",
                 "truncated": "18 values", "no_ivnb": "no i\\(vnb\\)", "no_node": "no v\\(xdut.m\\)",
                 "nominal": "v\\(vnb\\) is 0.0000 V", "transient": "not one real operating point"}
        for name, message in cases.items():
            with self.subTest(name=name):
                self.replace("bias_low.raw", f"raw/{name}.raw")
                with self.assertRaisesRegex(body_current.Failure, message):
                    self.problems()

    def test_missing_files_fail(self):
        for name in ("bias_low.raw", "bias_high.raw", "run.sp", "run.log", "cells.spice"):
            with self.subTest(name=name):
                shutil.copytree(FIXTURES / "good", self.folder / name)
                (self.folder / name / RUN / name).unlink()
                with self.assertRaisesRegex(body_current.Failure, f"cannot read .*{name}"):
                    check(self.folder / name)
        (self.folder / "good/spec/values.csv").unlink()
        with self.assertRaisesRegex(body_current.Failure, "cannot read .*values.csv"):
            self.problems()

    def test_wrong_corner_fails(self):
        cases = {"ss": "section mos_ss, not mos_tt", "mismatch": "section mos_tt_mismatch, not mos_tt",
                 "cold": "runs at 27 C", "two_cells": "2 instances"}
        for name, message in cases.items():
            with self.subTest(name=name):
                self.replace("run.sp", f"decks/{name}.sp")
                with self.assertRaisesRegex(body_current.Failure, message):
                    self.problems()

    def test_other_corner_name_fails(self):
        with self.assertRaises(body_current.Failure):
            check(FIXTURES / "good", corner="ss_hot")
        with self.assertRaises(body_current.Failure):
            check(FIXTURES / "good", corner="ff_hot")

    def test_bad_log(self):
        for name, message in (("missing", "does not print ivpb_na"), ("garbled", "not a number"), ("twice", "twice")):
            with self.subTest(name=name):
                self.replace("run.log", f"logs/{name}.log")
                with self.assertRaisesRegex(body_current.Failure, message):
                    self.problems()
        for name, text in (("negative", "not a finite positive magnitude"), ("nan", "not a finite positive magnitude"),
                           ("double", "% apart")):
            with self.subTest(name=name):
                self.replace("run.log", f"logs/{name}.log")
                problems = self.problems()
                self.assertEqual(len(problems), 1)
                self.assertIn(text, problems[0])

    def test_bad_values(self):
        values = self.folder / "good/spec/values.csv"
        cases = {"garbled": "not a number", "na": "in nA, not uA", "other_netlist": "extracted netlist",
                 "missing_row": "0 values", "other_corner": "0 values"}
        for name, message in cases.items():
            with self.subTest(name=name):
                shutil.copy(CASES / f"values/{name}.csv", values)
                with self.assertRaisesRegex(body_current.Failure, message):
                    self.problems()
        for name, message in (("nan", "not a finite"), ("negative", "not a finite"), ("double", "100.07 % apart")):
            with self.subTest(name=name):
                shutil.copy(CASES / f"values/{name}.csv", values)
                problems = self.problems()
                self.assertEqual(len(problems), 1)
                self.assertIn(message, problems[0])

    def test_missing_kit(self):
        with self.assertRaisesRegex(body_current.Failure, "does not exist"):
            check(FIXTURES / "good", kit=FIXTURES / "nokit")

    def test_main_exit_status(self):
        for kit, status in ((KIT, 0), (FIXTURES / "nokit", 1)):
            with self.subTest(kit=kit.name):
                arguments = ["body_current.py", "--signoff", str(FIXTURES / "good"), "--kit", str(kit),
                             "--limits", str(LIMITS)]
                output = io.StringIO()
                with contextlib.redirect_stdout(output), unittest.mock.patch.object(sys, "argv", arguments):
                    self.assertEqual(body_current.main(), status)
                self.assertTrue(output.getvalue().endswith(f"{1 - status} passed, {status} failed\n"))

    def test_kit_from_pdk_root(self):
        arguments = ["body_current.py", "--signoff", str(FIXTURES / "good"), "--limits", str(LIMITS)]
        for root, status in ((str(KIT.parent), 0), (None, 1), ("", 1)):
            environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
            if root is not None:
                environment["PDK_ROOT"] = root
            output = io.StringIO()
            with self.subTest(root=root):
                with contextlib.redirect_stdout(output), unittest.mock.patch.dict(os.environ, environment, clear=True), \
                        unittest.mock.patch.object(sys, "argv", arguments):
                    self.assertEqual(body_current.main(), status)
                self.assertEqual("no --kit given and PDK_ROOT is not set" in output.getvalue(), status == 1)


class OpenBodyTie(unittest.TestCase):
    """open_body_tie_bias: the p-well taps cut from VNB, so no current leaves VNB."""

    def test_extracted_fault_fails(self):
        lines, problems = check(FIXTURES / "open_tie")
        self.assertEqual(sum("has its body on xdut.w_120_40#, not on VNB" in problem for problem in problems), 2)
        self.assertEqual(sum("I(VNB)" in problem and "not of one sign" in problem for problem in problems), 2)
        self.assertTrue(any(problem.startswith("ivnb_na in run.log is 0.0") for problem in problems))

    def test_zero_current_fails_alone(self):
        # Extraction could still name the cut well VNB, and then only the currents show the fault.
        problems = check(FIXTURES / "open_tie", CASES / "netlists/layout.spice")[1]
        self.assertEqual(len(problems), 5)
        self.assertEqual(sum(problem.startswith("I(VNB)") for problem in problems), 2)
        self.assertEqual(sum(problem.startswith(("ivnb_na", "ibias_ua")) for problem in problems), 3)

    def test_near_zero_current_fails(self):
        found = dict(HAND)
        found["low", "VNB"] = found["high", "VNB"] = -4e-13
        self.assertEqual(len(body_current.compare(HAND, found)), 2)


class Compare(unittest.TestCase):
    def test_agree(self):
        self.assertEqual(body_current.compare(HAND, dict(HAND)), [])

    def test_tolerance_each_side(self):
        for key in HAND:
            for factor, count in ((1.00499, 0), (0.99501, 0), (1.00501, 1), (0.99499, 1)):
                found = dict(HAND)
                found[key] = HAND[key] * factor
                with self.subTest(key=key, factor=factor):
                    self.assertEqual(len(body_current.compare(HAND, found)), count)

    def test_factor_two(self):
        for key in HAND:
            for factor in (2.0, 0.5):
                with self.subTest(key=key, factor=factor):
                    self.assertEqual(len(body_current.compare(HAND, {**HAND, key: HAND[key] * factor})), 1)

    def test_sign_each_pin(self):
        for key in HAND:
            with self.subTest(key=key):
                problems = body_current.compare(HAND, {**HAND, key: -HAND[key]})
                self.assertEqual(len(problems), 1)
                self.assertIn("not of one sign", problems[0])

    def test_swapped_pins(self):
        for level in ("low", "high"):
            found = dict(HAND)
            found[level, "VNB"], found[level, "VPB"] = HAND[level, "VPB"], HAND[level, "VNB"]
            with self.subTest(level=level):
                self.assertEqual(len(body_current.compare(HAND, found)), 2)
            found[level, "VNB"], found[level, "VPB"] = -HAND[level, "VPB"], -HAND[level, "VNB"]
            with self.subTest(level=level, signs="kept"):
                self.assertEqual(len(body_current.compare(HAND, found)), 2)

    def test_not_finite(self):
        for bad in (math.nan, math.inf, -math.inf):
            for key in HAND:
                with self.subTest(value=bad, key=key):
                    self.assertEqual(len(body_current.compare(HAND, {**HAND, key: bad})), 1)
                    self.assertEqual(len(body_current.compare({**HAND, key: bad}, HAND)), 1)

    def test_missing_current(self):
        found = dict(HAND)
        del found["high", "VPB"]
        self.assertEqual(len(body_current.compare(HAND, found)), 1)

    def test_figures(self):
        figures = body_current.magnitudes(HAND)
        self.assertAlmostEqual(figures["ivnb_na"], 13.8349)
        self.assertAlmostEqual(figures["ivpb_na"], 11.5766)
        self.assertAlmostEqual(figures["ibias_ua"], 0.0195627)
        for name in figures:
            for factor, count in ((1.00499, 0), (1.00501, 1), (0.99499, 1), (-1.0, 1), (math.nan, 1)):
                with self.subTest(name=name, factor=factor):
                    found = {name: figures[name] * factor}
                    self.assertEqual(len(body_current.compare_figures(figures, found, "run.log")), count)


class Kit(unittest.TestCase):
    CORNER = body_current.corner_parameters(KIT, "tt")

    def junction_pair(self, device, model, kit=KIT):
        """Forward current (A) of both junctions of a 1 um device at 0.4 V, and its parts."""
        card = body_current.model_card(kit, model, self.CORNER)
        name, parameters = body_current.KitDevice(kit, device).instance({"w": 1e-6, "l": 0.13e-6}, "test")
        self.assertEqual(name, model)
        sides, multiplier = body_current.geometry(card, parameters, "test")
        junction = body_current.Junction(card, 125.0)
        parts = [junction.current(lengths, 0.4) for lengths in sides.values()]
        return multiplier * sum(part["ideal"] + part["srh"] for part in parts), parts

    def test_single_devices_against_ngspice(self):
        # One 1 um device in ngspice 45 with the kit at tt and 125 C, source and drain 0.4 V forward of the body.
        # The hand figure is lower by the trap-assisted tunnelling that it leaves out.
        for device, model, simulated, share in (("sg13_lv_nmos", "sg13g2_lv_nmos_psp", 6.419696862e-9, 0.00017),
                                                ("sg13_lv_pmos", "sg13g2_lv_pmos_psp", 8.5138730478e-9, 0.00078)):
            with self.subTest(device=device):
                hand, _ = self.junction_pair(device, model)
                self.assertAlmostEqual(1 - hand / simulated, share, delta=0.00003)

    def test_pmos_current_is_mostly_srh(self):
        _, parts = self.junction_pair("sg13_lv_pmos", "sg13g2_lv_pmos_psp")
        self.assertAlmostEqual(parts[0]["srh"] / (parts[0]["ideal"] + parts[0]["srh"]), 0.765, places=3)

    def test_geometry_of_the_wrapper(self):
        card = body_current.model_card(KIT, "sg13g2_lv_nmos_psp", self.CORNER)
        wrapper = body_current.KitDevice(KIT, "sg13_lv_nmos")
        for given, source, drain in (({"w": 1e-6, "l": 0.13e-6, "ng": 2}, (0.34e-12 / 2, 3.36e-6 / 2 - 0.52e-6),
                                      (0.19e-12 / 2, 1.76e-6 / 2 - 0.52e-6)),
                                     ({"w": 1e-6, "l": 0.13e-6, "ng": 2, "as": 0.34e-12, "ad": 0.19e-12,
                                       "ps": 3.36e-6, "pd": 1.76e-6}, (0.34e-12 / 2, 3.36e-6 / 2 - 0.52e-6),
                                      (0.19e-12 / 2, 1.76e-6 / 2 - 0.52e-6))):
            with self.subTest(given=given):
                sides, multiplier = body_current.geometry(card, wrapper.instance(given, "test")[1], "test")
                self.assertEqual(multiplier, 2)
                for found, expected in ((sides["s"], source), (sides["d"], drain)):
                    for value, reference in zip(found, expected + (0.52e-6,)):
                        self.assertAlmostEqual(value / reference, 1.0, places=9)

    def test_continuous_at_vmax(self):
        card = body_current.model_card(KIT, "sg13g2_lv_nmos_psp", self.CORNER)
        junction = body_current.Junction(card, 125.0)
        lengths = (0.34e-12, 1.66e-6, 1.02e-6)
        vmax = junction.thermal * math.log(junction.imax / (junction.terms["bot"]["saturation"] * lengths[0]) + 1)
        below, above = (junction.current(lengths, vmax + step)["ideal"] for step in (-1e-9, 1e-9))
        self.assertAlmostEqual(above / below, 1.0, places=6)

    def test_corner_section(self):
        self.assertEqual(body_current.corner_parameters(KIT, "ss")["sg13g2_lv_pmos_cjorgat"], 1.08)
        self.assertEqual(body_current.corner_parameters(KIT, "ff")["sg13g2_lv_pmos_cjorgat"], 0.92)
        with altered("no_ff") as kit, self.assertRaisesRegex(body_current.Failure, "no section mos_ff"):
            body_current.corner_parameters(kit, "ff")

    def test_missing_parameter(self):
        with altered("no_csrhgat") as kit:
            self.assertEqual(body_current.model_card(kit, "sg13g2_lv_nmos_psp", self.CORNER)["csrhgat"], 6.682e-06)
            with self.assertRaisesRegex(body_current.Failure, "sg13g2_lv_pmos_psp has no csrhgat"):
                body_current.model_card(kit, "sg13g2_lv_pmos_psp", self.CORNER)

    def test_express_model_fails(self):
        self.assertEqual(body_current.model_card(KIT, "sg13g2_lv_nmos_psp", self.CORNER)["swjunexp"], 0.0)
        with altered("express") as kit, self.assertRaisesRegex(body_current.Failure, "swjunexp = 1"):
            body_current.model_card(kit, "sg13g2_lv_nmos_psp", self.CORNER)

    def test_missing_model(self):
        with altered("no_nmos_card") as kit:
            body_current.model_card(kit, "sg13g2_lv_pmos_psp", self.CORNER)
            with self.assertRaisesRegex(body_current.Failure, "has no model sg13g2_lv_nmos_psp"):
                body_current.model_card(kit, "sg13g2_lv_nmos_psp", self.CORNER)
            with self.assertRaisesRegex(body_current.Failure, "has no model sg13g2_lv_nmos_psp"):
                check(FIXTURES / "good", kit=kit)

    def test_edit_that_does_not_apply_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(AssertionError, "no match"):
            altered_kit(folder, "sg13g2_moslv_parm.lib", r"^\.model nokit_psp\s", "")

    def test_altered_copy_of_the_whole_run(self):
        for variant, message in (("express", "swjunexp"), ("no_csrhgat", "no csrhgat")):
            with self.subTest(variant=variant), altered(variant) as kit:
                with self.assertRaisesRegex(body_current.Failure, message):
                    check(FIXTURES / "good", kit=kit)

    def test_missing_kit(self):
        for call in (lambda: body_current.corner_parameters(FIXTURES / "nokit", "tt"),
                     lambda: body_current.model_card(FIXTURES / "nokit", "sg13g2_lv_nmos_psp", self.CORNER),
                     lambda: body_current.KitDevice(FIXTURES / "nokit", "sg13_lv_nmos")):
            with self.assertRaises(body_current.Failure):
                call()

    def test_unknown_instance_parameter(self):
        with self.assertRaisesRegex(body_current.Failure, "no parameter sa"):
            body_current.KitDevice(KIT, "sg13_lv_nmos").instance({"sa": 1e-6}, "test")

    def test_evaluate(self):
        self.assertEqual(body_current.evaluate("as <= 1e-50", {"as": 0.0}, "test"), 1.0)
        self.assertAlmostEqual(body_current.evaluate("'max(w/ng,wmin)*z2/2*ng'",
                                                     {"w": 1e-6, "ng": 2, "wmin": 0.15e-6, "z2": 0.38e-6}, "test"),
                               0.19e-12)
        for text in ("w*", "unknown*2", "__import__('os')", "w.real", "1/0"):
            with self.subTest(text=text), self.assertRaises(body_current.Failure):
                body_current.evaluate(text, {"w": 1.0}, "test")


class Netlists(unittest.TestCase):
    def test_bad_netlists_fail(self):
        cases = {"antenna": "D0 VNB Q dantenna", "pnp": "X3 is a pnpmpa", "garbled_width": "cannot read w",
                 "negative_area": "ad of xdut.x1", "unknown_parameter": "no parameter sa",
                 "other_cell": "no subcircuit tspc_div2", "unended": "no .ends", "missing_port": "ports CLK Q VDD VSS VNB,",
                 "absent": "cannot read"}
        for name, message in cases.items():
            with self.subTest(name=name), self.assertRaisesRegex(body_current.Failure, message):
                check(FIXTURES / "good", CASES / f"netlists/{name}.spice")

    def test_body_on_the_other_pin(self):
        problems = check(FIXTURES / "good", CASES / "netlists/wrong_pin.spice")[1]
        self.assertIn("xdut.x0 has its body on vnb, not on VPB", problems)

    def test_same_currents_from_every_view(self):
        kit_run = FIXTURES / "good" / RUN
        section, temperature, instance = body_current.deck(kit_run)
        vectors = body_current.read_point(kit_run / "bias_low.raw")
        currents = []
        for netlist in (kit_run / "cells.spice", CASES / "netlists/layout.spice", CASES / "netlists/nested.spice"):
            hand = body_current.Hand(KIT, "tt", temperature, netlist, instance)
            currents.append(hand.currents(vectors, "test"))
        for other in currents[1:]:
            for pin in body_current.PINS:
                for part in ("ideal", "srh"):
                    self.assertAlmostEqual(other[pin][part] / currents[0][pin][part], 1.0, places=9)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    # a test with failing subtests is counted once
    failed = len({getattr(test, "test_case", test).id() for test, _ in result.failures + result.errors})
    print(f"body-current-tests: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
