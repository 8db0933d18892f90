import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from ramps import fastest_safe_ramp, gather, release_text, slowest_setting_ramp  # noqa: E402
from simruns import RunError  # noqa: E402

SPEC_ROWS = [
    {"name": "powerup_peak", "figure": "powerup.ipeak_ma", "max": 20},
    {"name": "powerup_settle", "figure": "powerup.isettle_ua", "max": 100},
]
FF_HOT = {"name": "ff_hot", "process": "ff", "vdd": 1.32, "temp": 125, "res": "wcs", "cap": "wcs"}


def deck(ramp, seed=1, mismatch=False, process="ff", res="wcs"):
    suffix = "_mismatch" if mismatch else ""
    return "\n".join([
        f".lib /kit/models/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib /kit/models/cornerRES.lib res_{res}{suffix}",
        f".lib /kit/models/cornerCAP.lib cap_wcs{suffix}",
        f".option seed={seed}", ".temp 125", ".param vdd=1.32",
        f".param ramp_us={ramp}", ".param ramp_us=10", f".param ramp_us={ramp}", ""])


def log(peak_ma, settle_ua=0.3, mean_ua=1.5, release_us=0.0):
    return (f"ipeak_ma = {peak_ma}\nisettle_ua = {settle_ua}\n"
            f"imean_ua = {mean_ua}\nrelease_us = {release_us}\n")


class FastestSafeRamp(unittest.TestCase):
    def test_monotonic_map(self):
        peaks = {0.1: 430.0, 1: 420.0, 2: 25.0, 3: 0.04, 10: 0.006}
        self.assertEqual(fastest_safe_ramp(peaks, 20), 3)
        self.assertEqual(slowest_setting_ramp(peaks, 20), 2)

    def test_order_of_the_map_does_not_matter(self):
        peaks = {10: 0.006, 0.1: 430.0, 3: 0.04, 2: 25.0, 1: 420.0}
        self.assertEqual(fastest_safe_ramp(peaks, 20), 3)
        self.assertEqual(fastest_safe_ramp(dict(reversed(list(peaks.items()))), 20), 3)

    def test_a_safe_ramp_below_a_setting_one_does_not_count(self):
        peaks = {1: 400.0, 2: 0.5, 3: 300.0, 5: 0.1, 7: 0.05}
        self.assertEqual(fastest_safe_ramp(peaks, 20), 5)
        self.assertEqual(slowest_setting_ramp(peaks, 20), 3)

    def test_limit_itself_is_safe(self):
        self.assertEqual(fastest_safe_ramp({1: 20.0, 2: 19.0}, 20), 1)
        self.assertEqual(fastest_safe_ramp({1: 20.001, 2: 19.0}, 20), 2)

    def test_every_ramp_safe_and_none_safe(self):
        self.assertEqual(fastest_safe_ramp({0.1: 1.0, 100: 0.01}, 20), 0.1)
        self.assertIsNone(slowest_setting_ramp({0.1: 1.0, 100: 0.01}, 20))
        self.assertIsNone(fastest_safe_ramp({0.1: 400.0, 100: 25.0}, 20))

    def test_empty_or_garbled_map_fails(self):
        with self.assertRaises(RunError):
            fastest_safe_ramp({}, 20)
        with self.assertRaises(RunError):
            fastest_safe_ramp({1: float("nan"), 2: 0.1}, 20)

    def test_release_shown_only_after_a_set(self):
        self.assertEqual(release_text({"release_us": 0.0, "ipeak_ma": 0.05}), "none")
        self.assertEqual(release_text({"release_us": 8.2182, "ipeak_ma": 435.0}), "8.22")
        with self.assertRaises(RunError):
            release_text({"release_us": 0.0, "ipeak_ma": 435.0})


class Gather(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.out = pathlib.Path(self.folder.name)
        self.values = ["row,where,value,unit,netlist"]
        self.add(2, log(435.2, 433000.0, 298000.0, 8.2), "ff_hot_ramp_us_2.0")
        self.add(10, log(0.036, 26.9), "ff_hot_ramp_us_10.0")

    def add(self, ramp, text, folder, **options):
        run = self.out / "spec" / "powerup" / folder
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.sp").write_text(deck(ramp, **options))
        (run / "run.log").write_text(text)
        peak = next(line for line in text.splitlines() if line.startswith("ipeak_ma")).split("= ")[1]
        where = folder.replace("_ramp_us_", f" ramp_us=").replace("_sample_", " sample ")
        self.values.append(f"powerup_peak,{where},{peak},mA,schematic")

    def write_values(self):
        (self.out / "spec" / "values.csv").write_text("\n".join(self.values) + "\n")

    def test_map_of_a_corner(self):
        self.write_values()
        nominal, _, tag = gather(self.out, SPEC_ROWS, FF_HOT, [2, 10], 0)
        self.assertEqual(tag, "schematic")
        self.assertEqual(nominal[2]["ipeak_ma"], 435.2)
        self.assertEqual(nominal[10]["ipeak_ma"], 0.036)
        self.assertEqual(nominal[2]["release_us"], 8.2)

    def test_samples_by_seed(self):
        for seed in (1, 2):
            self.add(2, log(430.0 + seed), f"ff_hot_ramp_us_2.0_sample_{seed}", seed=seed, mismatch=True)
            self.add(10, log(0.03 + seed), f"ff_hot_ramp_us_10.0_sample_{seed}", seed=seed, mismatch=True)
        self.write_values()
        _, sampled, _ = gather(self.out, SPEC_ROWS, FF_HOT, [2, 10], 2)
        self.assertEqual(sampled[2][2]["ipeak_ma"], 432.0)
        self.assertEqual(sampled[10][1]["ipeak_ma"], 1.03)

    def test_missing_ramp_fails(self):
        self.write_values()
        with self.assertRaises(RunError):
            gather(self.out, SPEC_ROWS, FF_HOT, [2, 5, 10], 0)

    def test_missing_sample_fails(self):
        for seed in (1, 2):
            self.add(2, log(431.0), f"ff_hot_ramp_us_2.0_sample_{seed}", seed=seed, mismatch=True)
        self.add(10, log(0.04), "ff_hot_ramp_us_10.0_sample_1", seed=1, mismatch=True)
        self.write_values()
        with self.assertRaises(RunError):
            gather(self.out, SPEC_ROWS, FF_HOT, [2, 10], 2)

    def test_run_without_a_figure_fails(self):
        self.add(5, "ipeak_ma = 0.04\nisettle_ua = 1.0\nrelease_us = 0\n", "ff_hot_ramp_us_5.0")
        self.write_values()
        with self.assertRaises(RunError):
            gather(self.out, SPEC_ROWS, FF_HOT, [2, 5, 10], 0)

    def test_run_at_another_corner_fails(self):
        self.add(5, log(0.04), "ff_hot_ramp_us_5.0", process="tt")
        self.write_values()
        with self.assertRaises(RunError):
            gather(self.out, SPEC_ROWS, FF_HOT, [2, 5, 10], 0)

    def test_run_with_other_passives_fails(self):
        self.add(5, log(0.04), "ff_hot_ramp_us_5.0", res="bcs")
        self.write_values()
        with self.assertRaises(RunError):
            gather(self.out, SPEC_ROWS, FF_HOT, [2, 5, 10], 0)

    def test_missing_values_file_fails(self):
        with self.assertRaises(RunError):
            gather(self.out, SPEC_ROWS, FF_HOT, [2, 10], 0)

    def test_values_file_against_runs(self):
        self.values[1] = self.values[1].replace("435.2", "43.52")
        self.write_values()
        with self.assertRaises(RunError):
            gather(self.out, SPEC_ROWS, FF_HOT, [2, 10], 0)


if __name__ == "__main__":
    unittest.main()
