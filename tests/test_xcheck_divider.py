#!/usr/bin/env python3
# tspc_div2 cross-checks on small inputs in tests/cases/xcheck/divider/

import contextlib
import io
import shutil
import sys
import tomllib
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
LIMITS = CASES / "limits.toml"
CORNERS = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}

# the divide bench's own defaults and control block, which the deck check must pass over
DIVIDE_BODY = """.param vdd=1.2 vfbb=0 vnb={vfbb} vpb={max(vfbb, vdd-vfbb)} fin=3e9 cload=10f edge=30p sine=0
.csparam fin={fin} edge={edge} vdd={vdd} vnb={vnb} vpb={vpb}
Vdd vdd 0 {vdd}
.control
let tstart = 8 * period
.endc
.param signoff_spare0=0 signoff_spare1=0
"""


def divide_deck(corner="tt", where=None):
    return divider_cases.deck(CORNERS[corner], where or f"{corner} {NOMINAL}", DIVIDE_BODY)


def divide_title(corner="tt"):
    return divider_cases.corner_line(CORNERS[corner], CORNERS[corner]["vdd"])


def divide_log(corner="tt", **changes):
    """run.log of the case's divide run, with figures changed, given as text, or left out (None)."""
    printed = divider_cases.figures(divider(3e9), 3e9) | changes
    return divider_cases.divide_log(divide_title(corner), {name: value for name, value in printed.items()
                                                           if value is not None})


def put(path, text):
    if text is not None:
        path.write_text(text)


def run_folder(name, values="values.csv", divide=None, brackets=None, deck="fmax_run.sp",
               decks=None, logs=None, moved=None):
    """A signoff run folder in build/test from the cases. divide maps a corner to its raw file,
    brackets maps (row, corner) to its pass and fail raw files; None leaves a file out. Every raw
    file takes the title of the deck beside it. decks and logs map a corner, or a (row, corner) of a
    search, to the text of its run.sp or run.log, None for none. moved maps a corner or search to
    another whose raw files are copied over its own at the end."""
    run = BUILD / name
    shutil.rmtree(run, ignore_errors=True)
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, run / "spec/values.csv")
    divide, brackets = divide or {}, brackets or {}
    decks, logs, moved = decks or {}, logs or {}, moved or {}
    places, raws = {}, {}

    for corner in duty.CORNERS:
        where = f"{corner} {NOMINAL}"
        place = places[corner] = divider_raw.folder(run, "divide", where)
        place.mkdir(parents=True)
        put(place / "run.sp", decks.get(corner, divide_deck(corner)))
        put(place / "run.log", logs.get(corner, divide_log(corner)))
        raws[corner] = ["divide.raw"]
        source = divide.get(corner, CASES / "divide.raw")
        if source:
            divider_cases.retitle(source, place / "divide.raw", divide_title(corner))

    body = (CASES / deck).read_text()
    for row, where in SEARCHES.items():
        for corner in edge_count.CORNERS:
            place = places[row, corner] = divider_raw.folder(run, "fmax", f"{corner} {where}")
            place.mkdir(parents=True)
            text = divider_cases.deck(CORNERS[corner], f"{corner} {where}", body)
            put(place / "run.sp", decks.get((row, corner), text))
            raws[row, corner] = ["fmax_pass.raw", "fmax_fail.raw"]
            default = (CASES / f"{MODES[row]}_pass.raw", CASES / f"{MODES[row]}_fail.raw")
            for source, target in zip(brackets.get((row, corner), default), raws[row, corner]):
                if source:
                    divider_cases.retitle(source, place / target, text.splitlines()[0])

    for target, source in moved.items():
        for name in raws[target]:
            shutil.copy(places[source] / name, places[target] / name)
    return run


def written(name, vectors, names=divider_cases.NAMES):
    BUILD.mkdir(parents=True, exist_ok=True)
    divider_cases.write_raw(BUILD / name, vectors, names)
    return BUILD / name


def run_main(module, run, limits=LIMITS):
    sys.argv = [f"{module.__name__}.py", str(run), "--limits", str(limits)]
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

    def test_clocked_at_fin(self):
        where = f"tt {NOMINAL}"
        for factor, fails in ((1 + 0.99e-3, False), (1 - 0.99e-3, False), (1 + 1.01e-3, True), (1 - 1.01e-3, True)):
            with self.subTest(factor=factor):
                vectors = divider(factor * 3e9)
                if fails:
                    with self.assertRaisesRegex(divider_raw.Failure, "was clocked at .* GHz, not at fin"):
                        divider_raw.clocked_period(vectors, where, "case.raw")
                else:
                    self.assertAlmostEqual(divider_raw.clocked_period(vectors, where, "case.raw"),
                                           1 / (factor * 3e9), delta=1e-18)

    def test_clocked_without_fin(self):
        for where in ("tt cload=1e-14 vfbb=0.0", "tt cload=1e-14 fin=3GHz vfbb=0.0", "tt fin=nan", "tt fin=inf",
                      "tt fin=0", "tt fin=-3e9"):
            with self.subTest(where=where), self.assertRaises(divider_raw.Failure):
                divider_raw.clocked_period(divider(3e9), where, "case.raw")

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


class Decks(unittest.TestCase):
    WHERE = f"tt {NOMINAL}"

    def folder(self, name, deck=None, raw=CASES / "divide.raw", title=None):
        """A divide folder holding a deck and a raw file under the deck's title or another."""
        place = BUILD / "decks" / name
        shutil.rmtree(place, ignore_errors=True)
        place.mkdir(parents=True)
        deck = divide_deck() if deck is None else deck
        put(place / "run.sp", deck or None)
        if raw:
            divider_cases.retitle(raw, place / "divide.raw", title or (deck or "\n").splitlines()[0])
        return place

    def check(self, place, where=WHERE, limits=LIMITS):
        return divider_raw.check_deck(place, where, limits, [place / "divide.raw"])

    def test_corner(self):
        self.assertEqual(divider_raw.corner(LIMITS, self.WHERE),
                         {"name": "tt", "process": "tt", "temperature": 27.0, "supply": 1.2, "cap": None,
                          "parameters": {"vdd": 1.2, "cload": 1e-14, "fin": 3e9, "vfbb": 0.0}})
        found = divider_raw.corner(LIMITS, f"ss_cold {SEARCHES['fmax_lowpower']}")
        self.assertEqual((found["process"], found["temperature"], found["supply"], found["cap"]), ("ss", -40.0, 0.8, "bcs"))

    def test_corner_fails(self):
        BUILD.mkdir(parents=True, exist_ok=True)
        tables = {"garbled": "[[corner]\nname = tt", "no_temp": 'corner = [{name = "tt", process = "tt", vdd = 1.2}]',
                  "twice": (CASES / "limits.toml").read_text() + '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n',
                  "text_vdd": 'corner = [{name = "tt", process = "tt", vdd = "1.2", temp = 27}]'}
        for name, table in tables.items():
            with self.subTest(name=name), self.assertRaises(divider_raw.Failure):
                (BUILD / f"limits_{name}.toml").write_text(table)
                divider_raw.corner(BUILD / f"limits_{name}.toml", self.WHERE)
        for limits, where in ((CASES / "absent.toml", self.WHERE), (LIMITS, f"nokit_hot {NOMINAL}")):
            with self.subTest(where=where), self.assertRaises(divider_raw.Failure):
                divider_raw.corner(limits, where)

    def test_reads_deck(self):
        place = self.folder("reads", divide_deck("ss_hot"))
        deck = divider_raw.read_deck(place / "run.sp")
        self.assertEqual((deck["title"], deck["process"], deck["supply"], deck["temperature"], deck["cap"]),
                         ("* run at ss, 1.2 V, 125 C, cap wcs", "ss", 1.2, 125.0, "wcs"))
        self.assertEqual((deck["sections"], deck["temperatures"]), (["mos_ss"], [125.0]))
        self.assertEqual(deck["parameters"], {name: [value, value] for name, value in
                                              (("vdd", "1.2"), ("cload", "1e-14"), ("fin", "3000000000.0"), ("vfbb", "0.0"))})

    def test_matches(self):
        for corner in duty.CORNERS:
            with self.subTest(corner=corner):
                self.assertEqual(self.check(self.folder(corner, divide_deck(corner)), f"{corner} {NOMINAL}")["name"], corner)
        where = f"ff_hot {SEARCHES['fmax_lowpower']}"
        place = self.folder("lowpower", divider_cases.deck(CORNERS["ff_hot"], where))
        self.assertEqual(self.check(place, where)["supply"], 0.8)

    def test_raw_title_case_and_spaces(self):
        place = self.folder("title", title="*  RUN at tt,  1.2 v, 27 c ")
        self.assertEqual(self.check(place)["name"], "tt")

    def test_bad_decks_fail(self):
        deck = divide_deck()
        cases = {"no_deck": "", "empty": "\n",
                 "bench_title": deck.replace("* run at tt, 1.2 V, 27 C", "* tspc_div2: divides, duty, power"),
                 "garbled_supply": deck.replace("1.2 V", "high V"),
                 "no_unit": deck.replace("27 C", "27"),
                 "garbled_temp": deck.replace(".temp 27", ".temp hot"),
                 "bare_temp": deck.replace(".temp 27", ".temp"),
                 "two_temps": deck.replace(".temp 27", ".temp 27\n.temp 27"),
                 "no_temp": deck.replace(".temp 27\n", ""),
                 "no_section": deck.replace(".lib models/cornerMOSlv.lib mos_tt\n", ""),
                 "two_sections": deck.replace("mos_tt", "mos_tt\n.lib models/cornerMOSlv.lib mos_tt_mismatch"),
                 "mismatch_section": deck.replace("mos_tt", "mos_tt_mismatch"),
                 "no_vdd": deck.replace(".param vdd=1.2\n", ""),
                 "garbled_vdd": deck.replace(".param vdd=1.2\n", ".param vdd={high}\n"),
                 "no_fin": deck.replace(".param fin=3000000000.0\n", "")}
        for name, text in cases.items():
            with self.subTest(name=name), self.assertRaises(divider_raw.Failure):
                self.check(self.folder(name, text, title=divide_title()))

    def test_other_corner_both_orders(self):
        pairs = (("tt", "sf"), ("sf", "tt"), ("ss_hot", "ss_cold"), ("ss_cold", "ss_hot"),
                 ("ss_hot", "ff_hot"), ("ff_hot", "ss_hot"))
        for deck, row in pairs:
            with self.subTest(deck=deck, row=row):
                self.assertEqual(self.check(self.folder(f"{deck}_{row}", divide_deck(deck)), f"{deck} {NOMINAL}")["name"], deck)
                with self.assertRaisesRegex(divider_raw.Failure, "runs at"):
                    self.check(self.folder(f"{deck}_{row}", divide_deck(deck)), f"{row} {NOMINAL}")

    def test_one_setting_off(self):
        deck = divide_deck()
        cases = {"line_temp": ("27 C", "-40 C", "runs at"), "line_supply": ("1.2 V", "0.8 V", "runs at"),
                 "line_cap": ("27 C", "27 C, cap wcs", "runs at"), "section": ("mos_tt", "mos_ss", "sections"),
                 "temp": (".temp 27", ".temp 125", "temperatures"),
                 "vdd_before": (".param vdd=1.2\n.param cload", ".param vdd=0.8\n.param cload", "sets vdd=0.8"),
                 "vdd_after": (".param vfbb=0.0\n.end", ".param vfbb=0.0\n.param vdd=0.8\n.end", "sets vdd=0.8"),
                 "fin": (".param fin=3000000000.0\n.param vfbb=0.0\n.include", ".param fin=2e9\n.param vfbb=0.0\n.include",
                         "sets fin=2e9"),
                 "vfbb": (".param vfbb=0.0\n.end", ".param vfbb=0.4\n.end", "sets vfbb=0.4")}
        for name, (old, new, message) in cases.items():
            with self.subTest(name=name):
                self.assertIn(old, deck)
                text = deck.replace(old, new)
                with self.assertRaisesRegex(divider_raw.Failure, message):
                    self.check(self.folder(name, text, title=text.splitlines()[0]))

    def test_lowpower_supply_both_orders(self):
        nominal, lowpower = (f"tt {SEARCHES['fmax_nominal']}", f"tt {SEARCHES['fmax_lowpower']}")
        for deck, row in ((nominal, lowpower), (lowpower, nominal)):
            with self.subTest(deck=deck):
                place = self.folder("supply", divider_cases.deck(CORNERS["tt"], deck))
                with self.assertRaisesRegex(divider_raw.Failure, "runs at tt, (1.2|0.8) V"):
                    self.check(place, row)

    def test_raw_of_another_run_fails(self):
        for deck, raw in (("tt", "sf"), ("sf", "tt")):
            with self.subTest(deck=deck, raw=raw):
                place = self.folder(f"raw_{raw}", divide_deck(deck), title=divide_title(raw))
                with self.assertRaisesRegex(divider_raw.Failure, "not from the deck beside it"):
                    self.check(place, f"{deck} {NOMINAL}")
        for raw in (CASES / "no_values.raw", CASES / "absent.raw"):
            with self.subTest(raw=raw), self.assertRaises(divider_raw.Failure):
                place = self.folder("no_title", raw=None)
                if raw.exists():
                    (place / "divide.raw").write_text("\n".join(raw.read_text().splitlines()[1:]) + "\n")
                self.check(place)

    def test_supply_of_raw(self):
        vectors = divider(3e9)
        self.assertIsNone(divider_raw.supply_problem(vectors, 1.2, "divide.raw"))
        for supply, bad in ((1.2 * (1 + 0.99e-6), False), (1.2 * (1 - 0.99e-6), False),
                            (1.2 * (1 + 1.01e-6), True), (1.2 * (1 - 1.01e-6), True), (0.8, True)):
            with self.subTest(supply=supply):
                self.assertEqual(divider_raw.supply_problem(vectors, supply, "divide.raw") is not None, bad)
        self.assertIn("not at the row's supply of 1.2 V",
                      divider_raw.supply_problem(divider(3e9, vdd=0.8, vfbb=0.4), 1.2, "divide.raw"))
        stepped = divider(3e9)
        stepped["v(vdd)"][-1] = 0.8
        self.assertIn("0.8 to 1.2 V", divider_raw.supply_problem(stepped, 1.2, "divide.raw"))


class Logs(unittest.TestCase):
    NAMES = [figure for figure, _ in power.FIGURES.values()]

    def read(self, text, title=None):
        BUILD.mkdir(parents=True, exist_ok=True)
        (BUILD / "run.log").write_text(text)
        return divider_raw.printed(BUILD / "run.log", self.NAMES, title or divide_title())

    def test_reads(self):
        self.assertEqual(self.read(divide_log()), divider_cases.figures(divider(3e9), 3e9))
        self.assertEqual(self.read(divide_log(idd_avg_ua=133.1644), "*  RUN at tt, 1.2 v, 27 c")["idd_avg_ua"], 133.1644)

    def test_bad_logs_fail(self):
        cases = {"missing": divide_log(inb_avg_na=None), "all_missing": divide_log(idd_avg_ua=None, inb_avg_na=None, ipb_avg_na=None),
                 "garbled": divide_log(ipb_avg_na="= 1.3x6e+02"), "empty": divide_log(idd_avg_ua="="),
                 "nan": divide_log(idd_avg_ua=float("nan")), "inf": divide_log(inb_avg_na=float("inf")),
                 "two_values": divide_log(idd_avg_ua="= 1.3e+02 1.4e+02"),
                 "twice": divide_log() + "inb_avg_na = -1.4672760000e+01\n",
                 "other_run": divide_log("sf"), "no_circuit": divide_log().replace("Circuit:", "Circuit was")}
        for name, text in cases.items():
            with self.subTest(name=name), self.assertRaises(divider_raw.Failure):
                self.read(text)
        with self.assertRaises(divider_raw.Failure):
            divider_raw.printed(CASES / "absent.log", self.NAMES, divide_title())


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

    def test_bench_mean(self):
        # no interpolation at the ends: the points at 1, 2 and 3 over their span of 2
        time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        wave = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
        self.assertAlmostEqual(power.bench_mean(time, wave, 0.5, 3.5), 1.5)
        self.assertAlmostEqual(power.bench_mean(time, wave, 1.0, 3.0), 1.5)
        self.assertAlmostEqual(power.bench_mean(time, wave, 0.0, 4.0), 1.0)
        with self.assertRaises(divider_raw.Failure):
            power.bench_mean(time, wave, 1.5, 1.9)

    def test_currents_of_case(self):
        vectors = divider_raw.read_raw(CASES / "divide.raw", power.NEEDED)
        own, printed = power.currents(vectors, 3e9), divider_cases.figures(divider(3e9), 3e9)
        self.assertEqual(power.compare_currents(own, printed), [])
        for figure, value in printed.items():
            self.assertAlmostEqual(own[figure], value, delta=1e-6 * abs(value))

        # the body-pin swing makes the mean depend on the points taken, as in the real runs
        start, stop = divider_raw.START / 3e9, divider_raw.STOP / 3e9
        interpolated = -1e9 * power.integral(vectors["time"], vectors["i(vnb)"], start, stop) / (stop - start)
        self.assertGreater(abs(interpolated - printed["inb_avg_na"]), 1.0)

    def test_current_tolerance(self):
        printed = {"idd_avg_ua": 133.1644, "inb_avg_na": -1.694295, "ipb_avg_na": -3.68912}
        for figure, value in printed.items():
            for factor, count in ((1 + 0.99e-6, 0), (1 - 0.99e-6, 0), (1 + 1.01e-6, 1), (1 - 1.01e-6, 1)):
                with self.subTest(figure=figure, factor=factor):
                    self.assertEqual(len(power.compare_currents(printed | {figure: factor * value}, printed)), count)

    def test_body_floor(self):
        printed = {"idd_avg_ua": 133.1644, "inb_avg_na": 1e-4, "ipb_avg_na": -3.68912}
        for step, count in ((0.99e-6, 0), (-0.99e-6, 0), (1.01e-6, 1), (-1.01e-6, 1)):
            with self.subTest(step=step):
                self.assertEqual(len(power.compare_currents(printed | {"inb_avg_na": 1e-4 + step}, printed)), count)
        # no floor on VDD
        self.assertEqual(len(power.compare_currents(printed | {"idd_avg_ua": 1e-4 + 0.5e-6},
                                                    printed | {"idd_avg_ua": 1e-4})), 1)

    def test_negated_or_swapped_both_orders(self):
        printed = {"idd_avg_ua": 133.1644, "inb_avg_na": -1.694295, "ipb_avg_na": -3.68912}
        wrong = {"idd negated": printed | {"idd_avg_ua": -133.1644},
                 "inb negated": printed | {"inb_avg_na": 1.694295},
                 "ipb negated": printed | {"ipb_avg_na": 3.68912},
                 "swapped": printed | {"inb_avg_na": -3.68912, "ipb_avg_na": -1.694295}}
        for name, currents in wrong.items():
            with self.subTest(name=name):
                expected = 2 if name == "swapped" else 1
                self.assertEqual(len(power.compare_currents(currents, printed)), expected)
                self.assertEqual(len(power.compare_currents(printed, currents)), expected)

    def test_unseen_sign_or_swap(self):
        printed = {"idd_avg_ua": 133.1644, "inb_avg_na": -1.694295, "ipb_avg_na": -3.68912}
        for figure in ("inb_avg_na", "ipb_avg_na", "idd_avg_ua"):
            with self.subTest(figure=figure):
                problems = power.compare_currents(printed | {figure: 0.0}, printed | {figure: 0.0})
                self.assertEqual(len(problems), 1)
                self.assertIn("sign error", problems[0])
        for first, second in ((-1.694295, -1.6942955), (-1.6942955, -1.694295)):
            with self.subTest(first=first):
                same = printed | {"inb_avg_na": first, "ipb_avg_na": second}
                problems = power.compare_currents(same, same)
                self.assertEqual(len(problems), 1)
                self.assertIn("swapped", problems[0])
        apart = printed | {"inb_avg_na": -1.694295, "ipb_avg_na": -1.694299}
        self.assertEqual(power.compare_currents(apart, apart), [])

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

    def test_main_other_clock(self):
        for frequency, said in ((2e9, "2 GHz"), (4e9, "4 GHz")):
            with self.subTest(frequency=frequency):
                raw = written(f"power_{said[0]}ghz.raw", divider(frequency))
                status, printed = run_main(power, run_folder(f"power_{said[0]}ghz", divide={"tt": raw}))
                self.assertEqual(status, 1, printed)
                self.assertIn(f"was clocked at {said}, not at fin of \"tt {NOMINAL}\"", printed)

    def test_body_terms(self):
        """A sign or a pin wrong in one term, in the raw file or in the printed figures."""
        vectors = divider(3e9)
        figures = divider_cases.figures(vectors, 3e9)
        raws = {"vdd_negated": {"i(vdd)": -vectors["i(vdd)"]},
                "vnb_negated": {"i(vnb)": -vectors["i(vnb)"]},
                "vpb_negated": {"i(vpb)": -vectors["i(vpb)"]},
                "swapped": {"i(vnb)": vectors["i(vpb)"], "i(vpb)": vectors["i(vnb)"]}}
        logs = {"idd_negated": {"idd_avg_ua": -figures["idd_avg_ua"]},
                "inb_negated": {"inb_avg_na": -figures["inb_avg_na"]},
                "ipb_negated": {"ipb_avg_na": -figures["ipb_avg_na"]},
                "figures_swapped": {"inb_avg_na": figures["ipb_avg_na"], "ipb_avg_na": figures["inb_avg_na"]}}
        cases = {name: {"divide": {"tt": written(f"{name}.raw", vectors | changes)}} for name, changes in raws.items()}
        cases |= {name: {"logs": {"tt": divide_log(**changes)}} for name, changes in logs.items()}
        for name, options in cases.items():
            with self.subTest(name=name):
                status, printed = run_main(power, run_folder(f"power_{name}", **options))
                self.assertEqual(status, 1, printed)
                self.assertIn("power: 0 passed, 1 failed", printed)
                self.assertRegex(printed, r"power: FAIL, (idd|inb|ipb)_avg_\w+ is ")

    def test_run_not_the_row(self):
        deck = divide_deck()
        cases = {"sf_raw": {"moved": {"tt": "sf"}},
                 "sf_deck": {"decks": {"tt": divide_deck("sf")}},
                 "no_deck": {"decks": {"tt": None}},
                 "no_corner_line": {"decks": {"tt": deck.replace("* run at tt, 1.2 V, 27 C", "* tspc_div2 run")}},
                 "garbled_temp": {"decks": {"tt": deck.replace(".temp 27", ".temp 27C(")}},
                 "no_log": {"logs": {"tt": None}},
                 "sf_log": {"logs": {"tt": divide_log("sf")}},
                 "missing_figure": {"logs": {"tt": divide_log(ipb_avg_na=None)}},
                 "figure_twice": {"logs": {"tt": divide_log() + "idd_avg_ua = 1.2374540000e+02\n"}},
                 "garbled_figure": {"logs": {"tt": divide_log(inb_avg_na="= -1.46e+O1")}},
                 "low_supply": {"divide": {"tt": written("power_low_supply.raw", divider(3e9) | {
                     "v(vdd)": 0.8 * np.ones_like(divider(3e9)["time"])})}},
                 "no_limits": {"limits": CASES / "absent.toml"}}
        for name, options in cases.items():
            with self.subTest(name=name):
                limits = options.pop("limits", LIMITS)
                status, printed = run_main(power, run_folder(f"power_{name}", **options), limits)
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

    def test_main_other_clock(self):
        """A raw file clocked below or above fin, in the tt place and in another corner's."""
        cases = {"2ghz_tt": ("tt", 2e9, "2 GHz"), "4ghz_tt": ("tt", 4e9, "4 GHz"),
                 "2ghz_ss_cold": ("ss_cold", 2e9, "2 GHz")}
        for name, (corner, frequency, said) in cases.items():
            with self.subTest(name=name):
                raw = written(f"duty_{name}.raw", divider(frequency), divider_cases.NAMES[:4])
                status, printed = run_main(duty, run_folder(f"duty_{name}", divide={corner: raw}))
                self.assertEqual(status, 1, printed)
                self.assertIn(f"was clocked at {said}, not at fin of \"{corner} {NOMINAL}\"", printed)
                self.assertIn("duty: 0 passed, 1 failed", printed)

    def test_run_not_the_corner(self):
        deck = divide_deck("ss_hot")
        cases = {"sf_in_tt": {"moved": {"tt": "sf"}}, "tt_in_sf": {"moved": {"sf": "tt"}},
                 "cold_in_hot": {"moved": {"ss_hot": "ss_cold"}}, "hot_in_cold": {"moved": {"ss_cold": "ss_hot"}},
                 "ff_deck": {"decks": {"ss_hot": divide_deck("ff_hot")}},
                 "no_deck": {"decks": {"fs": None}},
                 "no_corner_line": {"decks": {"ss_hot": "\n".join(deck.splitlines()[1:])}},
                 "garbled_temp": {"decks": {"ss_hot": deck.replace(".temp 125", ".temp 1z5")}},
                 "low_supply": {"divide": {"ff_cold": written("duty_low_supply.raw", divider(3e9) | {
                     "v(vdd)": 0.8 * np.ones_like(divider(3e9)["time"])})}}}
        for name, options in cases.items():
            with self.subTest(name=name):
                status, printed = run_main(duty, run_folder(f"duty_{name}", **options))
                self.assertEqual(status, 1, printed)
                self.assertIn("duty: 0 passed, 1 failed", printed)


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

    def test_supply_both_orders(self):
        """Brackets that divide and fail at the other mode's frequencies, judged at the other supply."""
        short = divider_cases.NAMES[:4]
        low = (written("lowpower_at_nominal_pass.raw", divider(6.7578125e9, vdd=0.8, vfbb=0.4), short),
               written("lowpower_at_nominal_fail.raw", divider(6.84375e9, vdd=0.8, vfbb=0.4, multiple=4), short))
        high = (written("nominal_at_lowpower_pass.raw", divider(2.828125e9), short),
                written("nominal_at_lowpower_fail.raw", divider(2.8734375e9, tops={cycle: 1.05 for cycle in range(41)}), short))
        for row, files, supply in (("fmax_nominal", low, "1.2"), ("fmax_lowpower", high, "0.8")):
            with self.subTest(row=row):
                self.assertEqual(edge_count.compare(*map(edge_count.judge_file, files),
                                                    2.82812 if row == "fmax_lowpower" else 6.75782,
                                                    (5.8e9 if row == "fmax_lowpower" else 11e9) / 128), [])
                status, printed = run_main(edge_count, run_folder(f"edge_supply_{row}", brackets={(row, "ff_hot"): files}))
                self.assertEqual(status, 1, printed)
                self.assertIn("edge-count: 5 passed, 1 failed", printed)
                self.assertEqual(printed.count(f"not at the row's supply of {supply} V"), 2)

    def test_run_not_the_search(self):
        nominal, lowpower = ("fmax_nominal", "tt"), ("fmax_lowpower", "tt")
        text = divider_cases.deck(CORNERS["tt"], f"tt {SEARCHES['fmax_nominal']}", (CASES / "fmax_run.sp").read_text())
        cases = {"cold_in_tt": {"moved": {nominal: ("fmax_nominal", "ss_cold")}},
                 "tt_in_cold": {"moved": {("fmax_nominal", "ss_cold"): nominal}},
                 "lowpower_deck": {"decks": {nominal: text.replace(".param vdd=1.2", ".param vdd=0.8")}},
                 "nominal_deck": {"decks": {lowpower: text.replace("fhi=12000000000.0", "fhi=6000000000.0")
                                            .replace("flo=1000000000.0", "flo=200000000.0")}},
                 "no_deck": {"decks": {lowpower: None}},
                 "no_corner_line": {"decks": {nominal: "\n".join(text.splitlines()[1:])}},
                 "garbled_temp": {"decks": {nominal: text.replace(".temp 27", ".temp twentyseven")}}}
        for name, options in cases.items():
            with self.subTest(name=name):
                status, printed = run_main(edge_count, run_folder(f"edge_{name}", **options))
                self.assertEqual(status, 1, printed)
                self.assertIn("edge-count: 0 passed, 1 failed", printed)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    # a test with failing subtests is counted once
    failed = len({getattr(test, "test_case", test).id() for test, _ in result.failures + result.errors})
    print(f"xcheck-divider-tests: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
