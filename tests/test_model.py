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


def timer_figures(trips=None, taus=None, supplies=None):
    levels = model.TIMER_SUPPLIES
    trips = trips or [0.4 + 0.02 * index for index in range(len(levels))]
    taus = taus or [2.6 + 0.01 * index for index in range(len(levels))]
    supplies = supplies or [level - 0.01 for level in levels]
    figures = {}
    for index in range(len(levels)):
        figures[f"timer_trip_{index}"] = trips[index]
        figures[f"timer_tau_us_{index}"] = taus[index]
        figures[f"timer_supply_{index}"] = supplies[index]
    return figures


class Timer(unittest.TestCase):
    def test_indexed_figures_in_order(self):
        figures = {"trip_1": 0.5, "trip_0": 0.4, "trip_2": 0.6, "other": 9.0}
        self.assertEqual(model.indexed(figures, "trip", 3, "case"), [0.4, 0.5, 0.6])

    def test_missing_index_fails(self):
        with self.assertRaises(model.ModelError):
            model.indexed({"trip_0": 0.4, "trip_2": 0.6}, "trip", 3, "case")

    def test_known_answer(self):
        scalars, tables = model.timer_fit(timer_figures(), 1.2, 0.15)
        self.assertAlmostEqual(scalars["timer_tau"] * 1e6, 2.6 + 0.05)
        self.assertAlmostEqual(scalars["timer_clear"] * 1e6, 0.15)
        x0, dx, y0, dy, rows = tables["timer_trip"]
        self.assertEqual((x0, dx, y0), (0, 0, 0.7))
        self.assertAlmostEqual(dy, 0.1)
        self.assertEqual(len(rows), 8)
        self.assertAlmostEqual(rows[0][0], 0.4)
        self.assertAlmostEqual(rows[7][0], 0.54)

    def test_nearest_level_from_either_side(self):
        taus = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]
        below = model.timer_fit(timer_figures(taus=taus), 1.08, 0.1)[0]["timer_tau"] * 1e6
        above = model.timer_fit(timer_figures(taus=taus), 1.12, 0.1)[0]["timer_tau"] * 1e6
        self.assertAlmostEqual(below, 5.0)
        self.assertAlmostEqual(above, 5.0)
        self.assertAlmostEqual(model.timer_fit(timer_figures(taus=taus), 1.32, 0.1)[0]["timer_tau"] * 1e6, 7.0)

    def test_trip_outside_the_supply_fails(self):
        for trip in (0.0, 1.2, float("nan")):
            trips = [0.5] * len(model.TIMER_SUPPLIES)
            trips[3] = trip
            with self.assertRaises(model.ModelError):
                model.timer_fit(timer_figures(trips=trips), 1.2, 0.15)

    def test_negative_time_constant_fails(self):
        taus = [2.6] * len(model.TIMER_SUPPLIES)
        taus[6] = -2.6
        with self.assertRaises(model.ModelError):
            model.timer_fit(timer_figures(taus=taus), 1.2, 0.15)

    def test_supply_off_its_level_fails(self):
        supplies = list(model.TIMER_SUPPLIES)
        supplies[2] = 0.7
        with self.assertRaises(model.ModelError):
            model.timer_fit(timer_figures(supplies=supplies), 1.2, 0.15)

    def test_clear_without_time_fails(self):
        for clear in (0.0, -0.1, float("nan")):
            with self.assertRaises(model.ModelError):
                model.timer_fit(timer_figures(), 1.2, clear)

    def test_missing_trip_fails(self):
        figures = timer_figures()
        del figures["timer_trip_7"]
        with self.assertRaises(model.ModelError):
            model.timer_fit(figures, 1.2, 0.15)

    def test_deck_log_parsed(self):
        figures = model.parse_figures((CASES / "keeper_timer_log.txt").read_text(), "case")
        scalars, tables = model.timer_fit(figures, 1.2, 0.144)
        self.assertAlmostEqual(scalars["timer_tau"] * 1e6, 2.66)
        self.assertAlmostEqual(tables["timer_trip"][4][4][0], 0.48)


class DriverTables(unittest.TestCase):
    swept = model.sweep(-0.5, 3.5, 0.05)
    vdd = model.sweep(0, 3.2, 0.1)

    def columns(self):
        # vector k at HOLD or GATE x and VDD v reads k + x + 10 v, and the arm falls through half the supply at 0.3 V
        rows = []
        for v in self.vdd:
            for x in self.swept:
                row = [k + x + 10 * v for k in range(7)]
                row[3] = v if x < 0.3 else 0.0
                rows.append(row)
        return rows

    def test_hold_armed_is_the_seventh_vector(self):
        tables = model.driver_tables(self.columns(), 1e5)
        x0, dx, y0, dy, rows = tables["hold_armed"]
        self.assertEqual((x0, dx, y0, dy), (-0.5, 0.1, 0, 0.1))
        self.assertEqual((len(rows), len(rows[0])), (33, 41))
        self.assertAlmostEqual(rows[12][5], 6 + 0.0 + 12.0)
        self.assertAlmostEqual(tables["hold_drain"][4][12][5], 4 + 0.0 + 12.0)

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


if __name__ == "__main__":
    unittest.main()
