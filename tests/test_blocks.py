import pathlib
import sys
import tempfile
import tomllib
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402

CASES = ROOT / "tests" / "cases" / "blocks"


def release_current(currents=None):
    figures = {}
    for supply in blocks.SUPPLIES:
        volts = blocks.supply_volts(supply)
        figures[f"relb_high_{supply}"] = volts
        figures[f"relb_low_{supply}"] = 1e-5
        figures[f"idd_up_ua_{supply}"] = 3.0
        figures[f"idd_down_ua_{supply}"] = 4.0
    figures.update(currents or {})
    return figures


def results(taus=None, ratio_currents=(2000.0, 500.0), hold_ns=1400.0, latch_us=3.0):
    taus = taus or {corner: 5.0 for corner in blocks.CORNERS}
    found = {}
    for corner in blocks.CORNERS:
        found["powered_edge", corner] = {}
        for state in blocks.STATES:
            found["powered_edge", corner].update({f"itrigger_{state}_ua": ratio_currents[0],
                                                  f"ipulldown_{state}_ua": ratio_currents[1],
                                                  f"kb_{state}": 1.95, f"vdd_{state}": 2.0})
        found["release_current", corner] = release_current()
        found["release_tau", corner] = {"release_tau_us": taus[corner]}
        found["release_trips", corner] = {"trip_rise_v": 0.8, "trip_fall_v": 0.45}
        found["release_edge", corner] = {"relb_lag_v": 0.2}
        found["release_event", corner] = {"por_event_v": 0.5, "trip_2v_v": 1.5}
        found["driver_times", corner] = {"hold_ns": hold_ns, "vdd_set_v": 1.2, "kb_set_v": 0.02,
                                         "latch_us": latch_us}
    return found


class ParseLog(unittest.TestCase):
    def test_ngspice_log(self):
        text = (CASES / "powered_edge_tt.log").read_text()
        figures = blocks.parse_log(text, blocks.FIGURES["powered_edge"])
        self.assertAlmostEqual(figures["itrigger_powering_ua"], 2652.379)
        self.assertAlmostEqual(figures["ipulldown_powering_ua"], 12.53004)
        self.assertAlmostEqual(figures["itrigger_unpowered_ua"], 23466.7)

    def test_driver_times_log(self):
        text = (CASES / "driver_times_tt.log").read_text()
        figures = blocks.parse_log(text, blocks.FIGURES["driver_times"])
        self.assertAlmostEqual(figures["hold_ns"], 1410.004)
        self.assertAlmostEqual(figures["kb_set_v"], 0.01973299)
        self.assertAlmostEqual(figures["latch_us"], 1.956007)

    def test_unset_keeper_fails(self):
        text = (CASES / "driver_times_unset.log").read_text()
        with self.assertRaisesRegex(blocks.BlockError, "latch_us: 'unset'"):
            blocks.parse_log(text, blocks.FIGURES["driver_times"])

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(blocks.BlockError, "release_tau_us"):
            blocks.parse_log("t63 = 5.09e-06\n", ["release_tau_us"])

    def test_garbled_value_fails(self):
        for word in ("5.0.8", "nan", "inf", "volts"):
            with self.assertRaises(blocks.BlockError):
                blocks.parse_log(f"release_tau_us = {word}\n", ["release_tau_us"])

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as empty:
            with self.assertRaisesRegex(blocks.BlockError, "no log"):
                blocks.read_runs(empty)


class Picks(unittest.TestCase):
    def test_worst_supply_current_either_order(self):
        high_first = release_current({"idd_down_ua_1v08": 9.0, "idd_up_ua_1v32": 6.0})
        high_last = release_current({"idd_down_ua_1v08": 6.0, "idd_up_ua_1v32": 9.0})
        self.assertEqual(blocks.worst_supply_current(high_first), (9.0, 1.08))
        self.assertEqual(blocks.worst_supply_current(high_last), (9.0, 1.32))

    def test_unforced_por_fails(self):
        stuck = release_current({"relb_high_1v20": 2e-5})
        with self.assertRaisesRegex(blocks.BlockError, "not forced"):
            blocks.worst_supply_current(stuck)

    def test_ratio_is_trigger_over_pulldown(self):
        table = blocks.pick(results(ratio_currents=(2000.0, 500.0)))
        self.assertEqual(table["tt"]["ratios"], {state: 4.0 for state in blocks.STATES})

    def test_driver_that_sources_does_not_oppose(self):
        table = blocks.pick(results(ratio_currents=(2000.0, -30.0)))
        self.assertEqual(table["tt"]["ratios"]["unpowered"], float("inf"))
        self.assertIn("no opposing current", blocks.render(table, "abc1234", "runs"))

    def test_low_kb_fails_once_powered(self):
        found = results()
        found["powered_edge", "ss_cold"]["kb_released"] = 0.3
        with self.assertRaisesRegex(blocks.BlockError, "ss_cold, released: KB"):
            blocks.pick(found)
        found = results()
        found["powered_edge", "ss_cold"]["kb_unpowered"] = 0.3
        blocks.pick(found)

    def test_current_of_wrong_sign_fails(self):
        with self.assertRaises(blocks.BlockError):
            blocks.pick(results(ratio_currents=(-2000.0, 500.0)))

    def test_high_kb_after_the_start_fails(self):
        found = results()
        found["driver_times", "ff_hot"]["kb_set_v"] = 1.1
        with self.assertRaisesRegex(blocks.BlockError, "ff_hot: .* keeper did not set"):
            blocks.pick(found)

    def test_zero_time_fails(self):
        for name in ("hold_ns", "latch_us"):
            found = results()
            found["driver_times", "tt"][name] = 0.0
            with self.assertRaisesRegex(blocks.BlockError, f"tt: {name} is 0"):
                blocks.pick(found)

    def test_hold_in_microseconds(self):
        table = blocks.pick(results(hold_ns=1410.0))
        self.assertAlmostEqual(table["ss_cold"]["hold_us"], 1.41)

    def test_event_margin_is_trip_less_por(self):
        table = blocks.pick(results())
        self.assertAlmostEqual(table["ss_hot"]["event_margin_v"], 1.0)


class Configuration(unittest.TestCase):
    def test_corners_keep_their_parameters(self):
        corners = blocks.corner_tables(ROOT / blocks.LIMITS)
        config = tomllib.loads(blocks.scratch_config(corners))
        self.assertEqual(config["corner"], corners)
        self.assertEqual({corner["name"]: corner["params"]["wire"] for corner in config["corner"]},
                         {"tt": 0, "ss_hot": 1, "ss_cold": 1, "ff_hot": 1})


class Page(unittest.TestCase):
    def test_corners_in_their_columns(self):
        taus = {"tt": 5.1, "ss_hot": 2.7, "ss_cold": 8.1, "ff_hot": 5.5}
        page = blocks.render(blocks.pick(results(taus=taus)), "abc1234", "runs in build/x")
        row = next(line for line in page.splitlines() if line.startswith("| release time constant"))
        self.assertIn("| 5.1 us | 2.7 us | 8.1 us | 5.5 us |", row)
        self.assertTrue(page.startswith("<!-- generated by scripts/blocks.py"))
        self.assertIn("abc1234", page)

    def test_missed_ratio_is_written(self):
        low = blocks.render(blocks.pick(results(ratio_currents=(1500.0, 500.0))), "abc1234", "runs")
        self.assertIn("ratio is 3.0 at tt, unpowered, below 4", low)
        good = blocks.render(blocks.pick(results(ratio_currents=(2500.0, 500.0))), "abc1234", "runs")
        self.assertIn("within its budget at every corner", good)

    def test_time_budgets(self):
        good = blocks.render(blocks.pick(results(hold_ns=1000.0, latch_us=2.0)), "abc1234", "runs")
        self.assertIn("within its budget at every corner", good)
        self.assertIn("| 1.00 us | 1.00 us | 1.00 us | 1.00 us | at least 1 us |", good)
        self.assertIn("| 2.00 us | 2.00 us | 2.00 us | 2.00 us | 2 to 4.5 us |", good)
        short = blocks.render(blocks.pick(results(hold_ns=900.0)), "abc1234", "runs")
        self.assertIn("the edge hold is 0.90 us at tt, below 1 us", short)
        for latch, text in ((1.9, "1.90"), (4.6, "4.60")):
            page = blocks.render(blocks.pick(results(latch_us=latch)), "abc1234", "runs")
            self.assertIn(f"the latch time is {text} us at ff_hot, outside 2 to 4.5 us", page)

    def test_missing_run_folder_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as scratch:
            status = blocks.main(["blocks.py", "--from-run", str(pathlib.Path(scratch) / "none"),
                                  "--doc", str(pathlib.Path(scratch) / "page.md")])
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
