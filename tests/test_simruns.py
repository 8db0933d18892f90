import math
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from simruns import (Limit, RunError, check_values, fmt, limit_for, meets, read_conditions, view_words,  # noqa: E402
                     read_figures, read_runs, read_values, run_signoff, spread)

LOG = """Circuit: * run at ff, 1.32 v, 125 c, res wcs, cap wcs, hbt bcs
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
ipeak               =  4.351677e-01 at=  2.005237e-06
trelease            =  8.218225e-06
ipeak_ma = 4.3516770000e+02
isettle_ua = 4.3333000000e+05
release_us = 8.2182250000e+00
"""

DECK = """* run at ff, 1.32 V, 125 C, res wcs, cap wcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs_mismatch
.option seed=16
.temp 125
.param vdd=1.32
.param ramp_us=2.0
.param ramp_us=10
.param vdd=1.32
.param ramp_us=2.0
"""

SPEC_ROWS = [
    {"name": "powerup_peak", "figure": "powerup.ipeak_ma", "max": 20},
    {"name": "powerup_settle", "figure": "powerup.isettle_ua", "max": 100},
]

VALUES = """row,where,value,unit,netlist
powerup_peak,ff_hot ramp_us=2.0 sample 16,435.1677,mA,schematic
powerup_settle,ff_hot ramp_us=2.0 sample 16,433330.0,uA,schematic
"""


def write(folder, name, text):
    path = pathlib.Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_printed_figures(self):
        figures = read_figures(write(self.folder.name, "run.log", LOG))
        self.assertAlmostEqual(figures["ipeak_ma"], 435.1677)
        self.assertAlmostEqual(figures["release_us"], 8.218225)
        self.assertAlmostEqual(figures["trelease"], 8.218225e-6)
        self.assertNotIn("ipeak", figures)
        self.assertNotIn("TEMP", figures)

    def test_missing_log_fails(self):
        with self.assertRaises(RunError):
            read_figures(pathlib.Path(self.folder.name) / "run.log")

    def test_garbled_value_fails(self):
        for bad in ("ipeak_ma = nan", "ipeak_ma = 4.3.5", "ipeak_ma = inf"):
            with self.subTest(bad=bad), self.assertRaises(RunError):
                read_figures(write(self.folder.name, "run.log", LOG + bad + "\n"))

    def test_conflicting_values_fail(self):
        with self.assertRaises(RunError):
            read_figures(write(self.folder.name, "run.log", LOG + "ipeak_ma = 870.3\n"))

    def test_simulator_error_fails(self):
        with self.assertRaises(RunError):
            read_figures(write(self.folder.name, "run.log", LOG + 'Error: RHS "tx*1" invalid\n'))


class Conditions(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_deck_conditions(self):
        conditions = read_conditions(write(self.folder.name, "run.sp", DECK))
        self.assertEqual(conditions["process"], "ff")
        self.assertEqual((conditions["res"], conditions["cap"]), ("wcs", "wcs"))
        self.assertEqual(conditions["temp"], 125)
        self.assertEqual(conditions["seed"], 16)
        self.assertTrue(conditions["mismatch"])
        self.assertEqual(conditions["params"]["ramp_us"], "2.0")

    def test_deck_without_corner_fails(self):
        text = "\n".join(line for line in DECK.splitlines() if "cornerRES" not in line)
        with self.assertRaises(RunError):
            read_conditions(write(self.folder.name, "run.sp", text))

    def test_run_folder_without_log_fails(self):
        write(self.folder.name, "spec/powerup/tt/run.sp", DECK)
        with self.assertRaises(RunError):
            read_runs(self.folder.name, "powerup")

    def test_empty_bench_fails(self):
        (pathlib.Path(self.folder.name) / "spec" / "powerup").mkdir(parents=True)
        with self.assertRaises(RunError):
            read_runs(self.folder.name, "powerup")


class Values(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        run = "spec/powerup/ff_hot_ramp_us_2.0_sample_16"
        write(self.folder.name, f"{run}/run.sp", DECK)
        write(self.folder.name, f"{run}/run.log", LOG)
        self.runs = {"powerup": read_runs(self.folder.name, "powerup")}

    def test_values_agree_with_runs(self):
        values = read_values(write(self.folder.name, "values.csv", VALUES))
        self.assertEqual(check_values(values, self.runs, SPEC_ROWS), "schematic")

    def test_value_off_by_two_fails(self):
        values = read_values(write(self.folder.name, "values.csv", VALUES.replace("435.1677", "870.3354")))
        with self.assertRaises(RunError):
            check_values(values, self.runs, SPEC_ROWS)

    def test_value_without_run_fails(self):
        values = read_values(write(self.folder.name, "values.csv", VALUES.replace("sample 16", "sample 3")))
        with self.assertRaises(RunError):
            check_values(values, self.runs, SPEC_ROWS)

    def test_missing_or_garbled_file_fails(self):
        with self.assertRaises(RunError):
            read_values(pathlib.Path(self.folder.name) / "none.csv")
        for text in ("", "row,value\n", VALUES.replace("435.1677", "4x5"), VALUES + "powerup_peak,tt\n"):
            with self.subTest(text=text), self.assertRaises(RunError):
                read_values(write(self.folder.name, "values.csv", text))

    def test_no_netlist_fails(self):
        values = read_values(write(self.folder.name, "values.csv", VALUES.replace(",schematic", ",")))
        with self.assertRaises(RunError):
            check_values(values, self.runs, SPEC_ROWS)


class Limits(unittest.TestCase):
    def test_tightest_row_in_both_orders(self):
        rows = [{"name": "a", "figure": "x.y", "max": 20}, {"name": "b", "figure": "x.y", "max": 10},
                {"name": "c", "figure": "x.y", "min": 0.3}, {"name": "d", "figure": "x.y", "min": 0.4}]
        for order in (rows, rows[::-1]):
            limit = limit_for(order, "x.y")
            self.assertEqual((limit.low, limit.high), (0.4, 10))

    def test_stretch_and_single_corner_rows_left_out(self):
        rows = [{"name": "a", "figure": "x.y", "max": 20},
                {"name": "b", "figure": "x.y", "max": 2, "stretch": True},
                {"name": "c", "figure": "x.y", "max": 1, "corners": ["tt"]}]
        limit = limit_for(rows, "x.y")
        self.assertEqual((limit.high, limit.rows), (20, ["a"]))

    def test_figure_without_row_fails(self):
        with self.assertRaises(RunError):
            limit_for([{"name": "a", "figure": "x.y", "max": 20}], "x.z")

    def test_judgement(self):
        window = Limit("detector.tau_us", 0.3, 1.0, ["detector_tau"])
        self.assertTrue(meets(0.3, window))
        self.assertTrue(meets(1.0, window))
        self.assertFalse(meets(0.29, window))
        self.assertFalse(meets(1.01, window))
        ceiling = Limit("powerup.ipeak_ma", None, 20, ["powerup_peak"])
        self.assertTrue(meets(-5, ceiling))
        self.assertFalse(meets(40, ceiling))
        with self.assertRaises(RunError):
            meets(math.nan, ceiling)

    def test_spread_in_both_orders(self):
        self.assertEqual(spread([3.0, -1.0, 2.0]), (-1.0, 3.0))
        self.assertEqual(spread([2.0, -1.0, 3.0]), (-1.0, 3.0))
        with self.assertRaises(RunError):
            spread([])

    def test_format(self):
        self.assertEqual(fmt(433330.0), "433000")
        self.assertEqual(fmt(0.006412534), "0.00641")
        self.assertEqual(fmt(8.2182), "8.22")
        self.assertEqual(fmt(0), "0")
        self.assertEqual(fmt(2.4e-7), "2.4e-07")


class Signoff(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.log = pathlib.Path(self.folder.name) / "sim.log"
        self.out = pathlib.Path(self.folder.name) / "out"

    def fake(self, stdout, code):
        return (sys.executable, "-c", f"import sys; print({stdout!r}); sys.exit({code})")

    def test_netlists_are_read_from_the_summary(self):
        stdout = ("row powerup_peak, missed on the schematic: 435 mA\n"
                  "Not a sign-off. Schematic of fc_rc_detector, fc_trigger; runs in x/spec")
        netlists = run_signoff([], self.out, self.log, command=self.fake(stdout, 1))
        self.assertEqual(netlists, "Schematic of fc_rc_detector, fc_trigger")

    def test_broken_runs_fail(self):
        summary = "\nNot a sign-off. Schematic of fc_trigger; runs in x/spec"
        cases = [("row powerup_peak, not measured: 1 of 1 runs gave no value" + summary, 1),
                 ("SIGNOFF ERROR: the deck never uses {res}", 2),
                 ("row powerup_peak, met on the schematic", 0),
                 (summary, 3)]
        for stdout, code in cases:
            with self.subTest(stdout=stdout), self.assertRaises(RunError):
                run_signoff([], self.out, self.log, command=self.fake(stdout, code))

    def test_missing_command_fails(self):
        with self.assertRaises(RunError):
            run_signoff([], self.out, self.log, command=("signoff-not-installed",))

    def test_stale_runs_are_removed(self):
        stale = write(self.out, "spec/powerup/tt/run.log", LOG)
        stdout = "Not a sign-off. Schematic of fc_trigger; runs in x/spec"
        run_signoff([], self.out, self.log, command=(sys.executable, "-c", f"print({stdout!r})"))
        self.assertFalse(stale.exists())



class Views(unittest.TestCase):
    def test_every_cell_schematic(self):
        summary = "Schematic of fc_rc_detector, fc_trigger, fc_gate_driver, fc_release, fc_bigfet_array"
        self.assertEqual(view_words(summary), ("schematic netlists", "Schematic"))

    def test_drawn_cells_extracted(self):
        long, short = view_words("Schematic of fc_rc_detector, fc_release")
        self.assertEqual(short, "Extracted core")
        self.assertEqual(long, "extracted core, with fc_rc_detector and fc_release as schematics")

    def test_garbled_summary_fails(self):
        with self.assertRaises(RunError):
            view_words("Extraction of everything")


if __name__ == "__main__":
    unittest.main()
