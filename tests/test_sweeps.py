import csv
import dataclasses
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ramps  # noqa: E402
import sweeps  # noqa: E402
from simruns import RunError, load_config  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sweeps"
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
SS_HOT = {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 125, "res": "bcs", "cap": "bcs"}
CORNERS = [TT, SS_HOT]
VFTLP = dataclasses.replace(sweeps.BY_NAME["vftlp"], levels=[0.2, 0.3])
TLP = sweeps.BY_NAME["tlp_iv"]


def deck(corner, parameter, value):
    passives = corner.get("res", "typ")
    return "\n".join([
        f"* run at {corner['name']}",
        f".lib /kit/models/cornerMOSlv.lib mos_{corner['process']}",
        f".lib /kit/models/cornerRES.lib res_{passives}",
        f".lib /kit/models/cornerCAP.lib cap_{passives}",
        ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
        f".param {parameter}={value}", f".param {parameter}=1", f".param {parameter}={value}", ""])


def tlp_point(vpeak, vmean=None, imean=1.0):
    return sweeps.Point(figures={"vmean": vpeak - 0.01 if vmean is None else vmean, "imean": imean, "vpeak": vpeak})


class Failure(unittest.TestCase):
    def test_printed_figures_are_no_failure(self):
        self.assertIsNone(sweeps.failure("vpeak=1.0604, t_1v=5.8986e-10, gate_at_1v=0.64934, iflat=0.33343"))

    def test_empty_measure(self):
        self.assertEqual(sweeps.failure("tx=none, vmean=1.2165, imean=1.0277"), "measure tx found nothing")
        self.assertEqual(sweeps.failure("a=none, b=2, c=none"), "measure a and c found nothing")

    def test_reason_without_the_log(self):
        said = ("ngspice: Error: RHS \"v(nosuchnode)*2\" invalid, vector nosuchnode is not available. "
                "and 1 more; see build/sweeps/x/spec/tlp/tt/run.log")
        self.assertEqual(sweeps.failure(said), "ngspice: Error: RHS \"v(nosuchnode)*2\" invalid, "
                                               "vector nosuchnode is not available. and 1 more")

    def test_blank_reason_fails(self):
        with self.assertRaises(RunError):
            sweeps.failure("; see build/sweeps/x/run.log")


class States(unittest.TestCase):
    def test_runs_of_a_signoff_log(self):
        states = sweeps.run_states((CASES / "vftlp_signoff.log").read_text(), ["vftlp"])
        self.assertEqual(sorted(states), [("vftlp", "ss_hot_tlp_a_0.2"), ("vftlp", "ss_hot_tlp_a_0.3"),
                                          ("vftlp", "tt_tlp_a_0.2"), ("vftlp", "tt_tlp_a_0.3")])
        self.assertIsNone(states[("vftlp", "ss_hot_tlp_a_0.3")])
        self.assertEqual(states[("vftlp", "tt_tlp_a_0.2")],
                         "the measure t_1v, gate_at_1v found nothing, and other figures rest on it")

    def test_other_benches_and_rows_are_left_out(self):
        text = "hbm tt: vpeak=1.3\nhbm_neg tt: vmin=-1.05\nrow hbm_peak, met: 1.3 V\n"
        self.assertEqual(sweeps.run_states(text, ["hbm_neg"]), {("hbm_neg", "tt"): None})

    def test_run_reported_twice_fails(self):
        with self.assertRaises(RunError):
            sweeps.run_states("tlp tt tlp_a=1: vpeak=1.2\ntlp tt tlp_a=1: vpeak=1.3\n", ["tlp"])


class Points(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.out = pathlib.Path(self.folder.name)
        self.log = self.out / "vftlp.log"
        shutil.copy(CASES / "vftlp_signoff.log", self.log)
        for corner in CORNERS:
            for level in (0.2, 0.3):
                ok = corner is SS_HOT and level == 0.3
                self.add(corner, level, CASES / ("vftlp_ok_run.log" if ok else "vftlp_failed_run.log"))

    def add(self, corner, level, log, name=None, value=None):
        run = self.out / "spec" / "vftlp" / (name or f"{corner['name']}_tlp_a_{level}")
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.sp").write_text(deck(corner, "tlp_a", level if value is None else value))
        if log:
            shutil.copy(log, run / "run.log")
        return run

    def test_good_and_failed_points(self):
        points = sweeps.read_points(self.out, self.log, VFTLP, CORNERS)
        self.assertEqual(len(points), 4)
        self.assertAlmostEqual(points[("vftlp", "ss_hot", 0.3)].figures["vpeak"], 1.060421)
        self.assertIsNone(points[("vftlp", "ss_hot", 0.3)].reason)
        failed = points[("vftlp", "tt", 0.2)]
        self.assertIsNone(failed.figures)
        self.assertIn("t_1v", failed.reason)

    def test_missing_level_fails(self):
        with self.assertRaises(RunError):
            sweeps.read_points(self.out, self.log, dataclasses.replace(VFTLP, levels=[0.2, 0.3, 0.5]), CORNERS)

    def test_run_that_signoff_did_not_report_fails(self):
        self.add(TT, 0.5, CASES / "vftlp_ok_run.log")
        with self.assertRaises(RunError):
            sweeps.read_points(self.out, self.log, dataclasses.replace(VFTLP, levels=[0.2, 0.3, 0.5]), CORNERS)

    def test_reported_run_without_folder_fails(self):
        shutil.rmtree(self.out / "spec" / "vftlp" / "tt_tlp_a_0.3")
        with self.assertRaisesRegex(RunError, "left no folder"):
            sweeps.read_points(self.out, self.log, VFTLP, CORNERS)

    def test_good_run_without_log_fails(self):
        (self.out / "spec" / "vftlp" / "ss_hot_tlp_a_0.3" / "run.log").unlink()
        with self.assertRaises(RunError):
            sweeps.read_points(self.out, self.log, VFTLP, CORNERS)

    def test_garbled_figure_fails(self):
        log = self.out / "spec" / "vftlp" / "ss_hot_tlp_a_0.3" / "run.log"
        log.write_text(log.read_text().replace("vpeak = 1.0604210000e+00", "vpeak = 1.06.04"))
        with self.assertRaises(RunError):
            sweeps.read_points(self.out, self.log, VFTLP, CORNERS)

    def test_good_run_without_the_figure_fails(self):
        log = self.out / "spec" / "vftlp" / "ss_hot_tlp_a_0.3" / "run.log"
        log.write_text(log.read_text().replace("vpeak = 1.0604210000e+00\n", ""))
        with self.assertRaises(RunError):
            sweeps.read_points(self.out, self.log, VFTLP, CORNERS)

    def test_missing_signoff_log_fails(self):
        self.log.unlink()
        with self.assertRaises(RunError):
            sweeps.read_points(self.out, self.log, VFTLP, CORNERS)

    def test_run_at_another_corner_fails(self):
        self.add(TT, 0.3, CASES / "vftlp_ok_run.log", name="ss_hot_tlp_a_0.3")
        with self.assertRaises(RunError):
            sweeps.read_points(self.out, self.log, VFTLP, CORNERS)

    def test_level_not_asked_for_fails(self):
        self.add(SS_HOT, 0.3, CASES / "vftlp_ok_run.log", value=0.35)
        with self.assertRaises(RunError):
            sweeps.read_points(self.out, self.log, VFTLP, CORNERS)


class Rows(unittest.TestCase):
    def points(self, peaks, order=1):
        points = {("tlp", "tt", level): tlp_point(peak) for level, peak in zip(TLP.levels, peaks)}
        return dict(list(points.items())[::order])

    def test_tlp_stops_at_the_first_level_that_reaches_the_limit(self):
        peaks = [0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4, 1.8, 2.3, 2.61, 2.9]
        for order in (1, -1):
            rows = sweeps.rows_of(TLP, self.points(peaks, order), [TT])
            self.assertEqual([row[1] for row in rows][-2:], ["2", "2.5"])
            self.assertEqual(rows[-1][4], "2.61")

    def test_limit_itself_stops_the_list(self):
        rows = sweeps.rows_of(TLP, self.points([1.0, 1.1, 2.6, 2.7] + [2.8] * 7), [TT])
        self.assertEqual([row[1] for row in rows], ["0.1", "0.2", "0.3"])

    def test_tlp_lists_every_level_below_the_limit(self):
        rows = sweeps.rows_of(TLP, self.points([1.0 + 0.1 * n for n in range(11)]), [TT])
        self.assertEqual(len(rows), 11)
        self.assertEqual(rows[-1][1], "3")

    def test_failed_point_does_not_stop_the_list(self):
        points = self.points([0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4, 1.8, 2.3, 2.61, 2.9])
        points[("tlp", "tt", 0.3)] = sweeps.Point(reason="timed out")
        rows = sweeps.rows_of(TLP, points, [TT])
        self.assertEqual(rows[2], ["tt", "0.3", "", "", "", "failed: timed out"])
        self.assertEqual(len(rows), 10)

    def test_figures_go_to_their_columns(self):
        points = self.points([1.0] * 11)
        points[("tlp", "tt", 1)] = tlp_point(1.25, vmean=1.2, imean=1.03)
        row = sweeps.rows_of(TLP, points, [TT])[5]
        self.assertEqual(dict(zip(TLP.header(), row)),
                         {"corner": "tt", "level_a": "1", "vmean_v": "1.2", "imean_a": "1.03",
                          "vpeak_v": "1.25", "status": "ok"})

    def test_negative_levels_from_the_smallest(self):
        sweep = sweeps.BY_NAME["negative_hbm"]
        figures = {"vmin": -1.0, "ipeak": -1.2, "iarray_share": 0.998, "gate_min": -0.6}
        points = {("hbm_neg", corner["name"], level): sweeps.Point(figures=figures)
                  for corner in CORNERS for level in sweep.levels}
        rows = sweeps.rows_of(sweep, points, CORNERS)
        self.assertEqual([row[1] for row in rows[:5]], ["-0.5", "-1", "-2", "-3", "-4"])
        self.assertEqual(rows[0], ["tt", "-0.5", "-1", "-1.2", "0.998", "-0.6", "ok"])
        self.assertEqual(rows[5][0], "ss_hot")

    def test_rise_rows_named_by_the_network(self):
        sweep = sweeps.BY_NAME["hbm_rise"]
        points = {("hbm", "tt", level): sweeps.Point(figures={"rise_ns": 1e9 * level, "ishort_peak": 1.3,
                                                               "vpeak": 1.35})
                  for level in sweep.levels}
        rows = sweeps.rows_of(sweep, points, [TT])
        self.assertEqual([row[1] for row in rows], ["2", "5", "10"])
        self.assertEqual(rows[2][2], "7500")

    def test_rise_rows_at_each_level(self):
        sweep = sweeps.BY_NAME["vftlp_rise"]
        points = {("vftlp", "tt", (level, rise)): sweeps.Point(figures={"vpeak": level + rise})
                  for level in sweep.series.values for rise in sweep.levels}
        rows = sweeps.rows_of(sweep, points, [TT])
        self.assertEqual(sweep.header(), ["corner", "level_a", "rise_ns", "vpeak_v", "status"])
        self.assertEqual([row[1:3] for row in rows[:5]], [["1", "0.1"], ["1", "0.3"], ["1", "1"], ["1", "1.8"],
                                                          ["2", "0.1"]])
        self.assertEqual(rows[-1], ["tt", "2", "1.8", "3.8", "ok"])

    def test_step_rows(self):
        sweep = sweeps.BY_NAME["supply_step"]
        figures = {"vpeak": 1.52, "gate_peak": 0.012, "ipeak_ma": 0.051, "imean_ma": 0.0042}
        points = {("supply_step", "tt", step): sweeps.Point(figures=figures) for step in sweep.levels}
        rows = sweeps.rows_of(sweep, points, [TT])
        self.assertEqual(sweep.header(), ["corner", "step_v", "vpeak_v", "gate_peak_v", "ipeak_ma", "imean_ma",
                                          "status"])
        self.assertEqual([row[1] for row in rows], ["0.1", "0.2", "0.3", "0.4", "0.5", "0.6"])
        self.assertEqual(rows[-1], ["tt", "0.6", "1.52", "0.012", "0.051", "0.0042", "ok"])

    def test_powered_rows_name_the_bench(self):
        sweep = sweeps.BY_NAME["powered_zaps"]
        points = {(bench, "tt", level): sweeps.Point(figures={"vpeak": 2.0 + level / 10, "vdd_5us": 1.2})
                  for bench in sweep.benches for level in sweep.levels}
        rows = sweeps.rows_of(sweep, points, [TT])
        self.assertEqual(rows[0], ["hbm_powered", "tt", "0.5", "2.05", "1.2", "ok"])
        self.assertEqual(rows[-1], ["hbm_floating", "tt", "4", "2.4", "1.2", "ok"])


class Decks(unittest.TestCase):
    def test_every_deck_prints_its_figures_and_takes_the_level(self):
        for sweep in sweeps.SWEEPS:
            parameters = [sweep.parameter, *([sweep.series.parameter] if sweep.series else []), *sweep.held]
            for bench in sweep.benches:
                text = (ROOT / "benches" / f"{bench}.sp").read_text()
                printed = {name for line in text.splitlines() if line.startswith("print ")
                           for name in line.split()[1:]}
                for _, name in sweep.figures:
                    self.assertIn(name, printed, f"{bench} prints no {name}")
                for parameter in parameters:
                    self.assertRegex(text, rf"(?m)^\.param {parameter}=", f"{bench} sets no {parameter}")
                    self.assertRegex(text, rf"{{[^}}]*\b{parameter}\b", f"{bench} does not use {parameter}")

    def test_step_limit_is_a_figure_of_the_sweep(self):
        sweep = sweeps.BY_NAME["supply_step"]
        rows = [row for row in load_config().get("spec", []) if row.get("figure") == "supply_step.imean_ma"]
        self.assertTrue(rows)
        self.assertIn(("imean_ma", "imean_ma"), sweep.figures)
        for row in rows:
            self.assertEqual(row.get("unit"), "mA")
            self.assertIn(row["at"][sweep.parameter], sweep.levels)


class Arguments(unittest.TestCase):
    def test_rise_sweep_sets_both_parameters(self):
        arguments = sweeps.arguments_of(sweeps.BY_NAME["vftlp_rise"], CORNERS, 2)
        self.assertEqual(arguments, [sweeps.CONFIG, "vftlp", "--corner", "tt,ss_hot", "--at", "rise_ns=0.1,0.3,1,1.8",
                                     "--at", "tlp_a=1,2", "-j", "2"])

    def test_level_sweep_holds_the_rise(self):
        arguments = sweeps.arguments_of(sweeps.BY_NAME["vftlp"], [TT], 3)
        self.assertIn("rise_ns=1.8", arguments)

    def test_step_sweep_on_the_schematics(self):
        arguments = sweeps.arguments_of(sweeps.BY_NAME["supply_step"], CORNERS, 2, schematic=True)
        self.assertEqual(arguments[:5], [sweeps.CONFIG, "supply_step", "--corner", "tt,ss_hot", "--at"])
        self.assertEqual(arguments[5], "step_v=0.1,0.2,0.3,0.4,0.5,0.6")
        self.assertEqual(arguments[6:], ["--schematic", "-j", "2"])
        self.assertNotIn("--schematic", sweeps.arguments_of(sweeps.BY_NAME["supply_step"], CORNERS, 2))

    def test_run_of_two_parameters(self):
        run = sweeps.Run("tt_rise_ns_0.3_tlp_a_2", "tt", "typ", "typ", 25, 1, False, {"rise_ns": "0.3", "tlp_a": "2"})
        self.assertEqual(sweeps.level_of(run, sweeps.BY_NAME["vftlp_rise"]), (2, 0.3))


def steps(currents, corner="tt"):
    return [{"corner": corner, "step_v": f"{step:g}", "imean_ma": "" if current is None else f"{current:g}",
             "status": "failed: timestep too small" if current is None else "ok"}
            for step, current in currents.items()]


class LargestQuietStep(unittest.TestCase):
    CURRENTS = {0.1: 0.0021, 0.15: 0.0034, 0.2: 0.0058, 0.25: 0.012, 0.3: 0.48, 0.35: 1, 0.4: 24, 0.45: 91,
                0.5: 146}

    def test_known_answer(self):
        quiet = sweeps.largest_quiet_step(steps(self.CURRENTS), 1)
        self.assertEqual((quiet.step, quiet.bound, quiet.quiet_above), (0.35, None, []))
        self.assertEqual(quiet.text(), "0.35")

    def test_steps_in_either_order(self):
        rows = steps(self.CURRENTS)
        for rows in (rows, rows[::-1], rows[1::2] + rows[::2]):
            with self.subTest(order=[row["step_v"] for row in rows]):
                self.assertEqual(sweeps.largest_quiet_step(rows, 1).step, 0.35)

    def test_numbers_as_read_from_the_table(self):
        rows = [{"corner": "tt", "step_v": step, "imean_ma": current, "status": "ok"}
                for step, current in self.CURRENTS.items()]
        self.assertEqual(sweeps.largest_quiet_step(rows, 1).step, 0.35)

    def test_quiet_again_above_a_loud_step(self):
        currents = {0.1: 0.002, 0.15: 0.003, 0.2: 1.5, 0.25: 0.4, 0.3: 300, 0.35: 0.9}
        for rows in (steps(currents), steps(currents)[::-1]):
            quiet = sweeps.largest_quiet_step(rows, 1)
            self.assertEqual((quiet.step, quiet.bound), (0.15, None))
            self.assertEqual(quiet.quiet_above, [0.25, 0.35])

    def test_smallest_step_already_loud(self):
        quiet = sweeps.largest_quiet_step(steps({0.1: 2.5, 0.15: 0.9, 0.2: 4}), 1)
        self.assertEqual((quiet.step, quiet.bound, quiet.quiet_above), (0.1, "below", [0.15]))
        self.assertEqual(quiet.text(), "below 0.1")

    def test_largest_step_still_quiet(self):
        quiet = sweeps.largest_quiet_step(steps({0.8: 0.4, 0.1: 0.002, 0.45: 0.009}), 1)
        self.assertEqual((quiet.step, quiet.bound), (0.8, "at least"))
        self.assertEqual(quiet.text(), "at least 0.8")

    def test_failed_step_above_the_answer_is_left_out(self):
        currents = {**self.CURRENTS, 0.45: None}
        self.assertEqual(sweeps.largest_quiet_step(steps(currents), 1).step, 0.35)

    def test_failed_step_below_the_answer_fails(self):
        for currents in ({**self.CURRENTS, 0.2: None}, {**self.CURRENTS, 0.4: None},
                         {0.1: 0.002, 0.15: None}):
            with self.subTest(currents=currents):
                with self.assertRaises(RunError):
                    sweeps.largest_quiet_step(steps(currents), 1)

    def test_missing_or_garbled_input_fails(self):
        good = steps(self.CURRENTS)
        cases = {"no rows": [],
                 "empty current": [dict(good[0], imean_ma=""), *good[1:]],
                 "no current": [{key: value for key, value in good[0].items() if key != "imean_ma"}, *good[1:]],
                 "current in uA": [{"imean_ua" if key == "imean_ma" else key: value for key, value in row.items()}
                                   for row in good],
                 "garbled current": [dict(good[0], imean_ma="2.1.0"), *good[1:]],
                 "current not finite": [dict(good[0], imean_ma="nan"), *good[1:]],
                 "garbled step": [dict(good[0], step_v="0,1"), *good[1:]],
                 "no step": [{key: value for key, value in good[0].items() if key != "step_v"}, *good[1:]],
                 "step twice": [*good, dict(good[2], imean_ma="0.05")],
                 "no status": [dict(good[0], status=""), *good[1:]],
                 "unknown status": [dict(good[0], status="done"), *good[1:]],
                 "two corners": [dict(good[0], corner="ff_hot"), *good[1:]]}
        for name, rows in cases.items():
            with self.subTest(name):
                with self.assertRaises(RunError):
                    sweeps.largest_quiet_step(rows, 1)


class Tables(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = pathlib.Path(self.folder.name) / "vftlp.csv"

    def test_comment_header_and_rows(self):
        rows = [["tt", "0.2", "", "failed: the measure t_1v, gate_at_1v found nothing"], ["tt", "1", "1.34", "ok"]]
        sweeps.write_table(self.path, "generated by scripts/sweeps.py", VFTLP.header(), rows)
        lines = self.path.read_text().splitlines()
        self.assertEqual(lines[0], "# generated by scripts/sweeps.py")
        read = list(csv.reader(lines[1:]))
        self.assertEqual(read[0], ["corner", "level_a", "vpeak_v", "status"])
        self.assertEqual(read[1:], rows)

    def test_comment_of_two_lines_fails(self):
        with self.assertRaises(RunError):
            sweeps.write_table(self.path, "one\ntwo", VFTLP.header(), [])

    def test_ramp_map(self):
        figures = {"ipeak_ma": 414.2, "isettle_ua": 0.25, "imean_ua": 3.1, "release_us": 6.22}
        quiet = {"ipeak_ma": 0.0064, "isettle_ua": 0.25, "imean_ua": 2.9, "release_us": 0.0}
        maps = {"tt": {10: quiet, 0.1: figures}, "ss_hot": {0.1: quiet}}
        ramps.write_table(self.path, CORNERS, maps, "Schematic of fc_rc_detector, fc_release", "7bfc1e1", [], 3)
        lines = self.path.read_text().splitlines()
        self.assertTrue(lines[0].startswith("# generated by scripts/ramps.py"))
        self.assertIn("revision 7bfc1e1", lines[0])
        self.assertEqual(list(csv.reader(lines[1:])), [
            ["corner", "ramp_us", "ipeak_ma", "isettle_ua", "imean_ua", "release_us", "status"],
            ["tt", "0.1", "414", "0.25", "3.1", "6.22", "ok"],
            ["tt", "10", "0.0064", "0.25", "2.9", "0", "ok"],
            ["ss_hot", "0.1", "0.0064", "0.25", "2.9", "0", "ok"]])


class Simulate(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.folder_path = pathlib.Path(self.folder.name)

    def fake(self, text, code):
        printed = self.folder_path / "printed.log"
        printed.write_text(text)
        return ("sh", "-c", f'cat "$0"; exit {code}', str(printed))

    def test_failed_points_leave_the_netlists(self):
        command = self.fake((CASES / "vftlp_signoff.log").read_text(), 1)
        netlists = sweeps.simulate([], self.folder_path / "out", self.folder_path / "run.log", command)
        self.assertEqual(netlists, "Schematic of fc_rc_detector, fc_release")

    def test_every_point_good(self):
        text = "tlp tt tlp_a=1: vmean=1.2168\nNot a sign-off. Schematic of fc_release; runs in build/x/spec\n"
        netlists = sweeps.simulate([], self.folder_path / "out", self.folder_path / "run.log", self.fake(text, 0))
        self.assertEqual(netlists, "Schematic of fc_release")

    def test_signoff_error_fails(self):
        command = self.fake("SIGNOFF ERROR: the deck of bench tlp never uses {hbm_kv}\n", 2)
        with self.assertRaises(RunError):
            sweeps.simulate([], self.folder_path / "out", self.folder_path / "run.log", command)

    def test_log_without_summary_fails(self):
        text = (CASES / "vftlp_signoff.log").read_text().replace("Not a sign-off. ", "")
        with self.assertRaises(RunError):
            sweeps.simulate([], self.folder_path / "out", self.folder_path / "run.log", self.fake(text, 1))


if __name__ == "__main__":
    unittest.main()
