import pathlib
import sys
import tempfile
import tomllib
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from crossings import (CROSSINGS, JUDGED, Crossing, conditions, crossing_figures, misses,  # noqa: E402
                       sample_spread, scratch_config)
from simruns import Limit, RunError, read_runs  # noqa: E402

CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25},
    {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 125, "res": "bcs", "cap": "bcs"},
    {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs"},
    {"name": "ff_hot", "process": "ff", "vdd": 1.32, "temp": 125, "res": "wcs", "cap": "wcs"},
]
LIMITS = {
    ("function", "errors"): Limit("function.errors", None, 0, ["function"]),
    ("powerup", "ipeak_ma"): Limit("powerup.ipeak_ma", None, 20, ["powerup_peak"]),
    ("powerup", "isettle_ua"): Limit("powerup.isettle_ua", None, 100, ["powerup_settle"]),
    ("detector", "tau_us"): Limit("detector.tau_us", 0.3, 1.0, ["detector_tau"]),
    ("dist_pos", "vdev_pct"): Limit("dist_pos.vdev_pct", None, 2, ["disturb_pos_rail"]),
    ("dist_pos", "isettle_ua"): Limit("dist_pos.isettle_ua", None, 100, ["disturb_pos_current"]),
}
GOOD = {("function", "errors"): 0, ("powerup", "ipeak_ma"): 0.04, ("powerup", "isettle_ua"): 27,
        ("detector", "tau_us"): 0.6, ("dist_pos", "vdev_pct"): 0.002, ("dist_pos", "isettle_ua"): 26}
COLD_SS = Crossing("ss_hv_cold", "ss", "high", "cold", "wcs", "slowest release")


def deck(process, res, temp, vdd, seed=1, mismatch=False):
    suffix = "_mismatch" if mismatch else ""
    return "\n".join([f".lib /kit/models/cornerMOSlv.lib mos_{process}{suffix}",
                      f".lib /kit/models/cornerRES.lib res_{res}{suffix}",
                      f".lib /kit/models/cornerCAP.lib cap_{res}{suffix}",
                      f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}", ""])


def add_run(out, bench, folder, sp, log):
    run = pathlib.Path(out) / "spec" / bench / folder
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(sp)
    (run / "run.log").write_text(log)


class Conditions(unittest.TestCase):
    def test_ranges_come_from_the_corners(self):
        wanted = conditions(COLD_SS, CORNERS)
        self.assertEqual((wanted["vdd"], wanted["temp"]), (1.32, -40))
        wanted = conditions(Crossing("ff_lv_hot", "ff", "low", "hot", "wcs", ""), CORNERS[::-1])
        self.assertEqual((wanted["vdd"], wanted["temp"]), (1.08, 125))

    def test_scratch_configuration(self):
        text = scratch_config((ROOT / "signoff" / "fatfet_clamp.toml").read_text(), CROSSINGS, CORNERS)
        config = tomllib.loads(text)
        self.assertIn("powerup", [bench["name"] for bench in config["bench"]])
        corners = {corner["name"]: corner for corner in config["corner"]}
        self.assertEqual(len(corners), len(CROSSINGS))
        self.assertEqual(corners["ff_hot_bcs"],
                         {"name": "ff_hot_bcs", "process": "ff", "vdd": 1.32, "temp": 125,
                          "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"wire": 1}})
        self.assertEqual((corners["ss_hot_wcs"]["vdd"], corners["ss_hot_wcs"]["res"]), (1.08, "wcs"))
        self.assertNotIn("hbt", corners["tt_lv_hot"])
        self.assertEqual({name: corner["params"] for name, corner in corners.items()},
                         {crossing.name: {"wire": 1} for crossing in CROSSINGS})

    def test_every_crossing_is_new(self):
        for crossing in CROSSINGS:
            wanted = conditions(crossing, CORNERS)
            for corner in CORNERS:
                same = all(wanted[key] == corner.get(key, "typ")
                           for key in ("process", "vdd", "temp", "res", "cap"))
                self.assertFalse(same, crossing.name)


class Judgement(unittest.TestCase):
    def test_all_met(self):
        self.assertEqual(misses(GOOD, LIMITS), [])

    def test_limits_themselves_are_met(self):
        edge = GOOD | {("powerup", "ipeak_ma"): 20, ("detector", "tau_us"): 0.3}
        self.assertEqual(misses(edge, LIMITS), [])

    def test_misses_on_either_side(self):
        bad = GOOD | {("function", "errors"): 1, ("detector", "tau_us"): 0.29}
        self.assertEqual(misses(bad, LIMITS), ["function.errors", "detector.tau_us"])
        bad = GOOD | {("detector", "tau_us"): 1.2, ("powerup", "ipeak_ma"): 435}
        self.assertEqual(misses(bad, LIMITS), ["powerup.ipeak_ma", "detector.tau_us"])


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.out = self.folder.name
        good = deck("ss", "wcs", -40, 1.32)
        add_run(self.out, "function", "ss_hv_cold", good, "errors = 0\n")
        add_run(self.out, "powerup", "ss_hv_cold", good, "ipeak_ma = 0.005\nisettle_ua = 5.6\n")
        add_run(self.out, "detector", "ss_hv_cold", good, "tau_us = 0.6\n")
        add_run(self.out, "dist_pos", "ss_hv_cold", good, "vdev_pct = 1e-6\nisettle_ua = 0.005\n")

    def runs(self):
        return {bench: read_runs(self.out, bench) for bench in ("function", "powerup", "detector", "dist_pos")}

    def test_figures_of_a_crossing(self):
        table = crossing_figures(self.runs(), [COLD_SS], CORNERS)
        self.assertEqual(table["ss_hv_cold"][("detector", "tau_us")], 0.6)
        self.assertEqual(table["ss_hv_cold"][("powerup", "isettle_ua")], 5.6)
        self.assertEqual(len(table["ss_hv_cold"]), len(JUDGED))

    def test_wrong_passives_fail(self):
        add_run(self.out, "detector", "ss_hv_cold", deck("ss", "typ", -40, 1.32), "tau_us = 0.6\n")
        with self.assertRaises(RunError):
            crossing_figures(self.runs(), [COLD_SS], CORNERS)

    def test_wrong_supply_fails(self):
        add_run(self.out, "dist_pos", "ss_hv_cold", deck("ss", "wcs", -40, 1.08),
                "vdev_pct = 1e-6\nisettle_ua = 0.005\n")
        with self.assertRaises(RunError):
            crossing_figures(self.runs(), [COLD_SS], CORNERS)

    def test_missing_figure_fails(self):
        add_run(self.out, "function", "ss_hv_cold", deck("ss", "wcs", -40, 1.32), "vpeak = 1.4\n")
        with self.assertRaises(RunError):
            crossing_figures(self.runs(), [COLD_SS], CORNERS)

    def test_missing_run_fails(self):
        runs = self.runs()
        runs["detector"] = []
        with self.assertRaises(RunError):
            crossing_figures(runs, [COLD_SS], CORNERS)


class Mismatch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.out = self.folder.name
        add_run(self.out, "dist_pos", "ff_hot", deck("ff", "wcs", 125, 1.32), "isettle_ua = 99\n")

    def add_sample(self, seed, settle):
        add_run(self.out, "dist_pos", f"ff_hot_sample_{seed}", deck("ff", "wcs", 125, 1.32, seed, True),
                f"isettle_ua = {settle}\n")

    def test_spread_over_the_samples_alone(self):
        for seed, settle in ((1, 27.0), (2, 25.5), (3, 28.5)):
            self.add_sample(seed, settle)
        spread = sample_spread(read_runs(self.out, "dist_pos"), "ff_hot", ["isettle_ua"], 3)
        self.assertEqual(spread["isettle_ua"], (25.5, 28.5, [1, 2, 3]))

    def test_missing_sample_fails(self):
        for seed in (1, 2):
            self.add_sample(seed, 27.0)
        with self.assertRaises(RunError):
            sample_spread(read_runs(self.out, "dist_pos"), "ff_hot", ["isettle_ua"], 3)

    def test_sample_without_figure_fails(self):
        for seed in (1, 2):
            self.add_sample(seed, 27.0)
        add_run(self.out, "dist_pos", "ff_hot_sample_3", deck("ff", "wcs", 125, 1.32, 3, True), "vdev_pct = 0\n")
        with self.assertRaises(RunError):
            sample_spread(read_runs(self.out, "dist_pos"), "ff_hot", ["isettle_ua"], 3)


if __name__ == "__main__":
    unittest.main()
