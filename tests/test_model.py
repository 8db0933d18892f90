import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import model  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"


def function_figures(**changes):
    figures = {name: 0.0 for name in model.FUNCTION_GATES + model.FUNCTION_OFF}
    figures.update(iport_1u5=1.0, ipowered_ma=8.0, vdd_letgo=0.3, vpeak_floating=2.7, ipowerup_ma=0.001, errors=1)
    figures.update(changes)
    return figures


class ParseFigures(unittest.TestCase):
    def test_last_printed_value_wins(self):
        figures = model.parse_figures((CASES / "function_log.txt").read_text(), "case")
        self.assertAlmostEqual(figures["vpeak"], 1.236095)
        self.assertAlmostEqual(figures["gate_1u5"], 1.2095)
        self.assertEqual(figures["errors"], 1.0)

    def test_garbled_number_fails(self):
        with self.assertRaises(model.ModelError):
            model.parse_figures("vpeak = 1.2.3\n", "case")

    def test_nan_fails(self):
        with self.assertRaises(model.ModelError):
            model.parse_figures("vpeak = nan\n", "case")

    def test_missing_figure_fails(self):
        with self.assertRaises(model.ModelError):
            model.need({"vpeak": 1.0}, ["vpeak", "ipeak"], "case")


class Columns(unittest.TestCase):
    def test_values_without_scales(self):
        rows = model.read_columns(CASES / "two_vectors.dat", 2)
        self.assertEqual(rows, [[1.0, 2.0], [1.5, 2.5], [2.0, 3.0]])

    def test_wrong_column_count_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_columns(CASES / "garbled.dat", 2)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            model.read_columns(CASES / "absent.dat", 1)

    def test_grid_splits_outer_rows(self):
        self.assertEqual(model.grid([1, 2, 3, 4, 5, 6], 3, 2, "case"), [[1, 2, 3], [4, 5, 6]])
        with self.assertRaises(model.ModelError):
            model.grid([1, 2, 3, 4, 5], 3, 2, "case")

    def test_sweep_includes_both_ends(self):
        points = model.sweep(-0.5, 3.0, 0.1)
        self.assertEqual(len(points), 36)
        self.assertAlmostEqual(points[5], 0.0)


class Crossing(unittest.TestCase):
    def test_interpolated_fall_through_the_level(self):
        self.assertAlmostEqual(model.falling_crossing([0.0, 0.5, 1.0], [1.2, 1.0, 0.0], 0.6, 9.0), 0.5 + 0.5 * 0.4)

    def test_a_rise_is_not_a_fall(self):
        self.assertEqual(model.falling_crossing([0.0, 0.5, 1.0], [0.0, 1.0, 1.2], 0.6, 9.0), 9.0)

    def test_no_crossing_or_no_supply_gives_the_default(self):
        self.assertEqual(model.falling_crossing([0.0, 0.5, 1.0], [1.2, 1.2, 1.2], 0.6, 1.2), 1.2)
        self.assertEqual(model.falling_crossing([0.0, 0.5], [0.0, -1e-9], 0.0, 0.0), 0.0)


class SourceReferred(unittest.TestCase):
    def test_rows_and_columns_turn_into_vsg_and_vsd(self):
        # drain (rows) and gate (columns) at 0, 0.1 and 0.2 V below a source at 0.2 V, current 10 * gate + drain
        rows = [[10 * gate + drain for gate in (0, 1, 2)] for drain in (0, 1, 2)]
        table = model.source_referred(rows)
        self.assertEqual(table[0][0], 22)
        self.assertEqual(table[2][0], 2)
        self.assertEqual(table[0][2], 20)

    def test_sense_drops_the_drain_column(self):
        rows = [[5.0, 3.0, 1.0], [7.0, 4.0, 2.0]]
        self.assertEqual(model.sense_only(rows, 2), [[4.0, 2.0, 0.0], [5.0, 2.0, 0.0]])


class Inverters(unittest.TestCase):
    count = len(model.INVERTER_SWEEP)

    def columns(self):
        # vector k at input (gate) g and output (drain) d reads k + g + 10 d, the output sweeping fastest
        points = model.INVERTER_SWEEP
        return [[k + gate + 10 * drain for k in range(4)] for gate in points for drain in points]

    def test_nmos_over_drain_and_gate(self):
        tables = model.inverter_tables(self.columns())
        x0, dx, y0, dy, rows = tables["timer_nmos"]
        self.assertEqual((x0, dx, y0, dy), (0, 0.05, 0, 0.05))
        self.assertEqual((len(rows), len(rows[0])), (self.count, self.count))
        self.assertAlmostEqual(rows[4][10], 2 + 0.2 + 10 * 0.5)
        self.assertAlmostEqual(tables["keeper_nmos"][4][4][10], 0.2 + 10 * 0.5)

    def test_pmos_over_vsd_and_vsg(self):
        # vsg 0.5 V and vsd 0.2 V below a source at 3 V are gate 2.5 V and drain 2.8 V
        x0, dx, y0, dy, rows = model.inverter_tables(self.columns())["keeper_pmos"]
        self.assertEqual((x0, dx, y0, dy), (-0.5, 0.05, -0.5, 0.05))
        self.assertAlmostEqual(rows[20][14], 1 + 2.5 + 10 * 2.8)

    def test_short_sweep_fails(self):
        with self.assertRaises(model.ModelError):
            model.inverter_tables(self.columns()[:-1])


class HoldTables(unittest.TestCase):
    vdd = model.sweep(0, 3.2, 0.1)

    def columns(self):
        return [[kb + 10 * v, kb + 10 * v - 1] for v in self.vdd for kb in model.KB_SWEEP]

    def test_rows_over_vdd_and_columns_over_kb(self):
        tables = model.hold_tables(self.columns())
        x0, dx, y0, dy, rows = tables["kb_hold"]
        self.assertEqual((x0, dx, y0, dy), (-0.3, 0.02, 0, 0.1))
        self.assertEqual((len(rows), len(rows[0])), (33, 91))
        self.assertAlmostEqual(rows[5][15], 0.0 + 5.0)
        self.assertAlmostEqual(tables["kb_hold_low"][4][5][15], 4.0)

    def test_short_sweep_fails(self):
        with self.assertRaises(model.ModelError):
            model.hold_tables(self.columns()[:-1])


class DriverTables(unittest.TestCase):
    swept = model.sweep(-0.5, 3.5, 0.05)
    vdd = model.sweep(0, 3.2, 0.1)

    def columns(self):
        # vector k at HOLD or GATE x and VDD v reads k + x + 10 v; the arm falls through half the supply at
        # DET 0.3 V, and PD at KBN 0.2 V
        rows = []
        for v in self.vdd:
            for x in self.swept:
                row = [k + x + 10 * v for k in range(9)]
                row[3] = v if x < 0.3 else 0.0
                row[7] = v if x < 0.2 else 0.0
                rows.append(row)
        return rows

    def test_hold_armed_is_the_seventh_vector(self):
        tables = model.driver_tables(self.columns(), 1e5)
        x0, dx, y0, dy, rows = tables["hold_armed"]
        self.assertEqual((x0, dx, y0, dy), (-0.5, 0.1, 0, 0.1))
        self.assertEqual((len(rows), len(rows[0])), (33, 41))
        self.assertAlmostEqual(rows[12][5], 6 + 0.0 + 12.0)
        self.assertAlmostEqual(tables["hold_drain"][4][12][5], 4 + 0.0 + 12.0)
        self.assertAlmostEqual(tables["pd_rise"][4][12][5], 8 + 0.0 + 12.0)

    def test_feedback_over_vsd(self):
        # vector 1 at GATE x and VDD v reads 1 + x + 10 v, and the table adds the bleed at 1e5 ohm
        x0, dx, y0, dy, rows = model.driver_tables(self.columns(), 1e5)["feedback"]
        self.assertEqual((x0, dx, y0, dy), (-0.5, 0.05, 0, 0.1))
        self.assertEqual(len(rows[0]), len(model.FEEDBACK_VSD))
        # VDD 1.2 V and vsd 0.1 V is GATE 1.1 V
        self.assertAlmostEqual(rows[12][12], 1.1 / 1e5 - (1 + 1.1 + 12.0))
        # GATE below the sweep takes its lowest point
        self.assertAlmostEqual(rows[0][-1], -0.5 / 1e5 - (1 - 0.5))

    def test_trips_of_the_arm_and_the_nor(self):
        tables = model.driver_tables(self.columns(), 1e5)
        self.assertAlmostEqual(tables["arm_trip"][4][12][0], 0.3 - 0.05 / 2)
        self.assertAlmostEqual(tables["nor_trip"][4][12][0], 0.2 - 0.05 / 2)
        self.assertEqual(tables["nor_trip"][4][0][0], 0.0)

    def test_short_sweep_fails(self):
        with self.assertRaises(model.ModelError):
            model.driver_tables(self.columns()[:-1], 1e5)


class Release(unittest.TestCase):
    vdd = [0.0, 0.5, 1.0, 1.5]
    por = [0.0, 0.5, 1.0, 1.5]

    def rows(self, resistance, drain):
        # current drawn out of POR: the resistor to VDD, and the detector once POR stands 0.4 V above VDD
        return [[(p - v) / resistance + (drain * p if p > v + 0.4 else 0.0) for v in self.vdd] for p in self.por]

    def test_resistor_and_drain_recovered(self):
        resistance, drain = model.split_release(self.vdd, self.por, self.rows(2e6, 20e-6))
        self.assertAlmostEqual(resistance, 2e6, delta=1)
        self.assertAlmostEqual(drain[3][1], 20e-6 * 1.5)
        self.assertAlmostEqual(drain[2][0], 20e-6 * 1.0)
        self.assertAlmostEqual(drain[2][2], 0.0)
        self.assertEqual(drain[1][3], 0.0)

    def test_current_of_the_wrong_sign_fails(self):
        rows = self.rows(2e6, 20e-6)
        rows[0] = [-value for value in rows[0]]
        with self.assertRaises(model.ModelError):
            model.split_release(self.vdd, self.por, rows)


class Compare(unittest.TestCase):
    def test_percent_is_relative_to_the_transistors(self):
        self.assertAlmostEqual(model.percent(1.1, 1.0), 10.0)
        self.assertAlmostEqual(model.percent(0.9, 1.0), 10.0)
        self.assertAlmostEqual(model.percent(2.0, 1.0), 100.0)
        with self.assertRaises(model.ModelError):
            model.percent(1.0, 0.0)

    def test_worst_gate_error_in_both_orders(self):
        spice = function_figures(gate_1u5=1.20, gate_40u=0.0)
        first = model.compare_function(function_figures(gate_1u5=1.25, gate_40u=0.01), spice)
        second = model.compare_function(function_figures(gate_1u5=1.21, gate_40u=0.05), spice)
        self.assertAlmostEqual(first["function_gate_error_v"], 0.05)
        self.assertAlmostEqual(second["function_gate_error_v"], 0.05)

    def test_worst_current_error_in_both_orders(self):
        spice = function_figures(iport_1u5=1.0, ipowered_ma=8.0)
        first = model.compare_function(function_figures(iport_1u5=1.2, ipowered_ma=8.4), spice)
        second = model.compare_function(function_figures(iport_1u5=1.05, ipowered_ma=9.6), spice)
        self.assertAlmostEqual(first["function_current_error_pct"], 20.0)
        self.assertAlmostEqual(second["function_current_error_pct"], 20.0)

    def test_state_mismatch_counts_on_and_off_disagreements(self):
        spice = function_figures(iport_40u_ua=0.1, iport_after_ua=250.0, iport_wake_ua=-0.2)
        result = model.compare_function(
            function_figures(iport_40u_ua=150.0, iport_after_ua=300.0, iport_wake_ua=-0.1), spice)
        self.assertEqual(result["function_state_mismatches"], 1)
        result = model.compare_function(
            function_figures(iport_40u_ua=0.2, iport_after_ua=20.0, iport_wake_ua=-120.0), spice)
        self.assertEqual(result["function_state_mismatches"], 2)

    def test_missing_function_figure_fails(self):
        figures = function_figures()
        del figures["vdd_letgo"]
        with self.assertRaises(model.ModelError):
            model.compare_function(figures, function_figures())



def dip_figures(**changes):
    figures = {name: 1.0 for name in model.DIP_STATES}
    figures.update(gate_peak=0.05, gate_9us=0.0, iport_9us_ua=0.1, por_after=0.8)
    figures.update(changes)
    return figures


class CompareDip(unittest.TestCase):
    def test_agreement_counts_nothing(self):
        result = model.compare_dip(dip_figures(gate_peak=0.12, por_after=0.7), dip_figures())
        self.assertEqual(result["dip_mismatches"], 0)
        self.assertAlmostEqual(result["dip_por_model"], 0.7)
        self.assertAlmostEqual(result["dip_por_extracted"], 0.8)

    def test_release_state_gate_and_current_in_both_orders(self):
        first = model.compare_dip(dip_figures(released_1us=0.0, gate_peak=0.2), dip_figures())
        second = model.compare_dip(dip_figures(), dip_figures(released_9us=0.0, iport_9us_ua=-250.0))
        self.assertEqual(first["dip_mismatches"], 2)
        self.assertEqual(second["dip_mismatches"], 2)

    def test_missing_dip_figure_fails(self):
        figures = dip_figures()
        del figures["released_9us"]
        with self.assertRaises(model.ModelError):
            model.compare_dip(dip_figures(), figures)


class CompareLatch(unittest.TestCase):
    def test_held_time_against_the_transistors(self):
        result = model.compare_latch({"held_us": 1.2, "vpeak": 1.3}, {"held_us": 1.35, "vpeak": 1.3})
        self.assertAlmostEqual(result["latch_held_us_model"], 1.2)
        self.assertAlmostEqual(result["latch_held_us_extracted"], 1.35)
        self.assertAlmostEqual(result["latch_error_pct"], 100 * 0.15 / 1.35)

    def test_missing_held_time_fails(self):
        with self.assertRaises(model.ModelError):
            model.compare_latch({"held_us": 1.2}, {"vpeak": 1.3})


if __name__ == "__main__":
    unittest.main()
