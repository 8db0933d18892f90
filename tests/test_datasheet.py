import os
import pathlib
import shutil
import struct
import sys
import tempfile
import time
import unittest
import zlib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from datasheet import RunSet, Source  # noqa: E402
from simruns import RunError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
CELLS = ["fc_rc_detector", "fc_trigger", "fc_gate_driver", "fc_release", "fc_bigfet_array"]
CORNERS = {"tt": {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25},
           "ff_hot": {"name": "ff_hot", "process": "ff", "vdd": 1.32, "temp": 125, "res": "wcs", "cap": "wcs"}}
FOUR_CORNERS = {name: {"name": name} for name in ("tt", "ss_hot", "ss_cold", "ff_hot")}
ROWS = [
    {"name": "hbm_peak", "figure": "hbm.vpeak", "max": 2.4, "unit": "V"},
    {"name": "standby", "figure": "standby.idd_ua", "max": 2, "unit": "uA", "corners": ["tt"],
     "reason": "the specification sets standby current at typical"},
    {"name": "model_agreement", "figure": "model.hbm_error_pct", "max": 10, "unit": "%"},
]
MODEL_ROWS = ROWS + [{"name": "model_testbench", "figure": "model_testbench.errors", "max": 0, "unit": "count"}]
EXTRACTED = Source("extracted", "post", "Extracted core",
                   [RunSet("post", ["hbm"], "--corner tt,ff_hot"), RunSet("post-own", ["standby"], "")])


def cells_text(extracted):
    lines = ["* The cells of the bench"]
    for cell in CELLS:
        lines += [f"* {cell}, extracted by Magic" if cell in extracted else f"* {cell}",
                  f".subckt {cell} VDD VSS", ".ends"]
    return "\n".join(lines) + "\n"


def add_run(out, bench, folder, corner, figures, extracted=("fc_trigger", "fc_gate_driver", "fc_bigfet_array"),
            params=()):
    run = pathlib.Path(out) / "spec" / bench / folder
    run.mkdir(parents=True, exist_ok=True)
    res = corner.get("res", "typ")
    (run / "run.sp").write_text("\n".join([
        f".lib /kit/cornerMOSlv.lib mos_{corner['process']}", f".lib /kit/cornerRES.lib res_{res}",
        f".lib /kit/cornerCAP.lib cap_{corner.get('cap', 'typ')}", ".option seed=1",
        f".temp {corner['temp']}", *(f".param {line}" for line in params), ""]))
    (run / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (run / "cells.spice").write_text(cells_text(extracted))


def write_values(out, lines):
    path = pathlib.Path(out) / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


class Runs(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = pathlib.Path(folder.name)
        add_run(self.root / "post", "hbm", "tt", CORNERS["tt"], {"vpeak": 1.30})
        add_run(self.root / "post", "hbm", "ff_hot", CORNERS["ff_hot"], {"vpeak": 2.61})
        write_values(self.root / "post", ["hbm_peak,tt,1.30,V,schematic", "hbm_peak,ff_hot,2.61,V,schematic"])
        add_run(self.root / "post-own", "standby", "tt", CORNERS["tt"], {"idd_ua": 0.1})
        write_values(self.root / "post-own", ["standby,tt,0.1,uA,schematic"])

    def read(self, committed=None):
        return datasheet.read_view(self.root, EXTRACTED, ROWS, CORNERS, CELLS, committed)

    def test_values_by_row_and_corner(self):
        view = self.read()
        self.assertEqual(view.entries["hbm_peak"], {"tt": [("tt", 1.30)], "ff_hot": [("ff_hot", 2.61)]})
        self.assertEqual(view.entries["standby"], {"tt": [("tt", 0.1)]})
        self.assertEqual(view.netlists, "Schematic of fc_rc_detector, fc_release")
        self.assertEqual(view.printed["hbm"]["ff_hot"]["vpeak"], 2.61)

    def test_swapped_corners_fail(self):
        write_values(self.root / "post", ["hbm_peak,tt,2.61,V,schematic", "hbm_peak,ff_hot,1.30,V,schematic"])
        with self.assertRaises(RunError):
            self.read()

    def test_run_at_another_corner_fails(self):
        add_run(self.root / "post", "hbm", "ff_hot", CORNERS["tt"], {"vpeak": 2.61})
        with self.assertRaises(RunError):
            self.read()

    def test_schematic_run_is_not_the_extracted_view(self):
        for corner in ("tt", "ff_hot"):
            add_run(self.root / "post", "hbm", corner, CORNERS[corner], {"vpeak": 1.30 if corner == "tt" else 2.61},
                    extracted=())
        with self.assertRaisesRegex(RunError, "not on the extracted view|different views"):
            self.read()

    def test_missing_run_names_the_target(self):
        shutil.rmtree(self.root / "post-own")
        with self.assertRaisesRegex(RunError, "make post"):
            self.read()

    def test_missing_values_file_fails(self):
        (self.root / "post" / "spec" / "values.csv").unlink()
        with self.assertRaises(RunError):
            self.read()

    def test_row_in_two_runs_fails(self):
        shutil.copytree(self.root / "post", self.root / "post-again")
        twice = Source("extracted", "post", "Extracted core",
                       [RunSet("post", ["hbm"], ""), RunSet("post-again", ["hbm"], "")])
        with self.assertRaisesRegex(RunError, "both"):
            datasheet.read_view(self.root, twice, ROWS, CORNERS, CELLS, None)

    def test_unit_other_than_the_rows_fails(self):
        write_values(self.root / "post-own", ["standby,tt,0.1,mA,schematic"])
        with self.assertRaises(RunError):
            self.read()

    def sources(self):
        """A committed tree whose decks are the ones the runs used."""
        committed = {"spice/fatfet_clamp.spice": "* top\n.subckt fatfet_clamp VDD VSS\nr1 VDD VSS 1\n.ends\n",
                     "cells/fc_release.sch": "v 1\n", "layout/fc_trigger.tcl": "box 0 0 1 1\n"}
        for bench in ("hbm", "standby"):
            committed[f"benches/{bench}.sp"] = (f"{bench}: title\n.include spice/fatfet_clamp.spice\n"
                                                f"* source\nv1 rail 0 1\n.end\n")
        for path, text in committed.items():
            (self.root / path).parent.mkdir(parents=True, exist_ok=True)
            (self.root / path).write_text(text)
        for run in (self.root / "post").rglob("run.sp"):
            run.write_text(run.read_text() + ".subckt fatfet_clamp VDD VSS\nr1  VDD VSS 1\n.ends fatfet_clamp\n"
                           "v1 rail 0 1\n")
        for run in (self.root / "post-own").rglob("run.sp"):
            run.write_text(run.read_text() + ".subckt fatfet_clamp VDD VSS\nr1 VDD VSS 1\n.ends fatfet_clamp\n"
                           "v1 rail 0 1\n")
        now = time.time()
        for path in list((self.root / "cells").rglob("*")) + list((self.root / "layout").rglob("*")):
            os.utime(path, (now - 100, now - 100))
        for path in self.root.rglob("values.csv"):
            os.utime(path, (now - 50, now - 50))
        return committed

    def test_runs_of_the_committed_sources(self):
        committed = self.sources()
        self.assertEqual(self.read(committed.get).changed, set())

        # an edit of a deck after the run does not count against it
        (self.root / "benches" / "hbm.sp").write_text("hbm: title\n.include spice/fatfet_clamp.spice\n"
                                                      ".param level=2\nv1 rail 0 1\n.end\n")
        self.assertEqual(self.read(committed.get).changed, set())

    def test_runs_of_uncommitted_sources(self):
        committed = self.sources()
        (self.root / "benches" / "hbm.sp").write_text("hbm: title\n.include spice/fatfet_clamp.spice\n"
                                                      "v1 rail 0 1\n.end\n")
        old = {**committed, "benches/hbm.sp": "hbm: title\n.include spice/fatfet_clamp.spice\nv1 rail 0 2\n"}
        self.assertEqual(self.read(old.get).changed, {"benches/hbm.sp"})
        old = {**committed, "cells/fc_release.sch": "v 0\n"}
        self.assertEqual(self.read(old.get).changed, {"cells/fc_release.sch"})

    def test_stale_runs_fail(self):
        committed = self.sources()
        (self.root / "spice" / "fatfet_clamp.spice").write_text("* top\n.subckt fatfet_clamp VDD VSS\n"
                                                                 "r1 VDD VSS 2\n.ends\n")
        stale = {**committed, "spice/fatfet_clamp.spice": (self.root / "spice" / "fatfet_clamp.spice").read_text()}
        with self.assertRaisesRegex(RunError, "rerun make post"):
            self.read(stale.get)
        self.sources()
        (self.root / "cells" / "fc_release.sch").write_text("v 2\n")
        with self.assertRaisesRegex(RunError, "rerun make post"):
            self.read(committed.get)


AT_ROWS = [
    {"name": "vftlp_peak", "figure": "vftlp.vpeak", "max": 2.6, "unit": "V"},
    {"name": "vftlp_fast_peak", "figure": "vftlp.vpeak", "max": 2.6, "unit": "V", "at": {"rise_ns": 0.1}},
    {"name": "vftlp_powered_peak", "figure": "vftlp_powered.vpeak_powered", "max": 2.6, "unit": "V",
     "at": {"powering": 0}},
    {"name": "vftlp_powering_peak", "figure": "vftlp_powered.vpeak_powering", "max": 2.6, "unit": "V",
     "at": {"powering": 1}},
]
AT_SOURCE = Source("extracted", "post", "Extracted core", [RunSet("post", ["vftlp", "vftlp_powered"], "--corner tt")])


class RunsPickedByAt(unittest.TestCase):
    """Two runs of a bench at one corner, as signoff lays them out: the deck's own .param comes first."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = pathlib.Path(folder.name)
        out = self.root / "post"
        tt = CORNERS["tt"]
        add_run(out, "vftlp", "tt", tt, {"vpeak": 1.24, "iflat": 1.03}, params=["rise_ns=1.8"])
        add_run(out, "vftlp", "tt_rise_ns_0.1", tt, {"vpeak": 1.66, "iflat": 1.02},
                params=["rise_ns=0.1", "rise_ns=1.8", "rise_ns=0.1"])
        add_run(out, "vftlp_powered", "tt_powering_0", tt, {"vpeak_powered": 2.59, "relb_zap": 2.6e-5},
                params=["powering=0", "powering=0", "powering=0"])
        add_run(out, "vftlp_powered", "tt_powering_1", tt, {"vpeak_powering": 2.52, "relb_zap": 1.27, "errors": 0},
                params=["powering=1", "powering=0", "powering=1"])
        write_values(out, ["vftlp_peak,tt,1.24,V,schematic", "vftlp_fast_peak,tt rise_ns=0.1,1.66,V,schematic",
                           "vftlp_powered_peak,tt powering=0,2.59,V,schematic",
                           "vftlp_powering_peak,tt powering=1,2.52,V,schematic"])

    def read(self):
        return datasheet.read_view(self.root, AT_SOURCE, AT_ROWS, {"tt": CORNERS["tt"]}, CELLS, None)

    def test_rows_and_runs_by_at(self):
        view = self.read()
        self.assertEqual(view.entries["vftlp_peak"], {"tt": [("tt", 1.24)]})
        self.assertEqual(view.entries["vftlp_fast_peak"], {"tt": [("tt rise_ns=0.1", 1.66)]})
        self.assertEqual(datasheet.run_figure(view, "vftlp", "vpeak", "tt"), 1.24)
        self.assertEqual(datasheet.run_figure(view, "vftlp", "vpeak", "tt", {"rise_ns": 0.1}), 1.66)
        self.assertEqual(datasheet.run_figure(view, "vftlp", "vpeak", "tt", {"rise_ns": 1.8}), 1.24)
        self.assertEqual(datasheet.run_figure(view, "vftlp_powered", "relb_zap", "tt", {"powering": 1}), 1.27)
        self.assertEqual(datasheet.run_figure(view, "vftlp_powered", "relb_zap", "tt", {"powering": 0}), 2.6e-5)
        table, _ = datasheet.spec_table(AT_ROWS, {"tt": CORNERS["tt"]}, [view], None, True)
        self.assertIn("| vftlp_fast_peak | V | extracted | 1.66 | at most 2.6 |", table)

    def test_missing_run_fails(self):
        view = self.read()
        with self.assertRaisesRegex(RunError, "vftlp_powered at tt powering=2; rerun make post"):
            datasheet.run_figure(view, "vftlp_powered", "relb_zap", "tt", {"powering": 2})
        with self.assertRaisesRegex(RunError, "no run of vftlp_powered at tt;"):
            datasheet.run_figure(view, "vftlp_powered", "relb_zap", "tt")
        with self.assertRaisesRegex(RunError, "printed no gate_at_1v"):
            datasheet.run_figure(view, "vftlp", "gate_at_1v", "tt", {"rise_ns": 0.1})

    def test_missing_bench_fails(self):
        shutil.rmtree(self.root / "post" / "spec" / "vftlp_powered")
        with self.assertRaisesRegex(RunError, "rerun make post"):
            self.read()

    def test_value_filed_under_the_other_run_fails(self):
        write_values(self.root / "post", ["vftlp_peak,tt,1.66,V,schematic",
                                          "vftlp_fast_peak,tt rise_ns=0.1,1.24,V,schematic"])
        with self.assertRaises(RunError):
            self.read()


class CellViews(unittest.TestCase):
    def test_labels(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "cells.spice"
            path.write_text(cells_text(["fc_bigfet_array"]))
            views = datasheet.cell_views(path)
            self.assertEqual(views["fc_bigfet_array"], "extracted")
            self.assertEqual(views["fc_trigger"], "schematic")
            path.write_text("* The cells\n* something else\n.subckt fc_trigger VDD DET GATE\n.ends\n")
            with self.assertRaises(RunError):
                datasheet.cell_views(path)


class Netlists(unittest.TestCase):
    def test_views_gathered_over_benches(self):
        with tempfile.TemporaryDirectory() as folder:
            add_run(folder, "hbm", "tt", CORNERS["tt"], {"vpeak": 1.3})
            add_run(folder, "detector", "tt", CORNERS["tt"], {"tau_us": 0.5})
            run = pathlib.Path(folder) / "spec" / "detector" / "tt" / "cells.spice"
            run.write_text("* fc_rc_detector\n.subckt fc_rc_detector VDD DET VSS\n.ends\n"
                           "* fc_trigger, extracted by Magic\n.subckt fc_trigger VDD DET GATE\n.ends\n")
            runs = {bench: datasheet.read_runs(folder, bench) for bench in ("hbm", "detector")}
            self.assertEqual(datasheet.netlists_of(runs, folder, CELLS), "Schematic of fc_rc_detector, fc_release")
            run.write_text("* fc_trigger\n.subckt fc_trigger VDD DET GATE\n.ends\n")
            with self.assertRaises(RunError):
                datasheet.netlists_of(runs, folder, CELLS)
            with self.assertRaises(RunError):
                datasheet.netlists_of({"detector": runs["detector"]}, folder, CELLS)


class Table(unittest.TestCase):
    def test_worst_of_several_in_both_orders(self):
        high = {"name": "peak", "figure": "powerup.ipeak_ma", "max": 20, "samples": 3}
        low = {"name": "tau", "figure": "detector.tau_us", "min": 0.3, "samples": 3}
        for found in ([("a", 0.5), ("b", 25.0), ("c", 0.4)], [("a", 25.0), ("b", 0.4), ("c", 0.5)]):
            self.assertEqual(datasheet.figure_cell(high, found, "tt"), "**25** (worst of 3 samples)")
            self.assertEqual(datasheet.figure_cell(low, found, "tt"), "0.4 (worst of 3 samples)")

    def test_single_value_and_miss(self):
        row = {"name": "hbm_peak", "figure": "hbm.vpeak", "max": 2.4}
        self.assertEqual(datasheet.figure_cell(row, [("tt", 1.3)], "tt"), "1.3")
        self.assertEqual(datasheet.figure_cell(row, [("tt", 2.7)], "tt"), "**2.7**")

    def test_wrong_sample_count_fails(self):
        row = {"name": "peak", "figure": "powerup.ipeak_ma", "max": 20, "samples": 16}
        with self.assertRaises(RunError):
            datasheet.figure_cell(row, [("tt sample 1", 0.1), ("tt sample 2", 0.2)], "tt")
        with self.assertRaises(RunError):
            datasheet.figure_cell({"name": "hbm_peak", "max": 2.4, "figure": "hbm.vpeak"},
                                  [("tt", 1.3), ("tt", 1.4)], "tt")

    def test_rows_judged_at_one_corner(self):
        entries = {"standby": {"tt": [("tt", 0.1)], "ff_hot": [("ff_hot", 26.0)]},
                   "hbm_peak": {"tt": [("tt", 1.3)], "ff_hot": [("ff_hot", 2.6)]}}
        view = datasheet.ViewFigures(EXTRACTED, entries=entries)
        lines, notes = datasheet.spec_table(ROWS[:2], CORNERS, [view], None, True)
        self.assertIn("| hbm_peak | V | extracted | 1.3 | **2.6** | at most 2.4 |", lines)
        self.assertIn("| standby | uA | extracted | 0.1 | not judged | at most 2 |", lines)
        self.assertIn("typical", notes[0])

    def test_row_of_a_bench_outside_the_runs(self):
        view = datasheet.ViewFigures(EXTRACTED, entries={})
        row = {"name": "wake_sag", "figure": "sleep_wake.ipeak_ma", "max": 20, "unit": "mA"}
        lines, notes = datasheet.spec_table([row], CORNERS, [view], None, True)
        self.assertIn("| wake_sag | mA | none | not run | not run | at most 20 |", lines)
        self.assertIn("the bench sleep_wake", notes[0])
        with self.assertRaisesRegex(RunError, "no run holds"):
            datasheet.spec_table(ROWS[1:2], CORNERS, [view], None, True)

    def test_missing_corner_fails(self):
        view = datasheet.ViewFigures(EXTRACTED, entries={"hbm_peak": {"tt": [("tt", 1.3)]}})
        with self.assertRaisesRegex(RunError, "ff_hot"):
            datasheet.spec_table(ROWS[:1], CORNERS, [view], None, True)

    def test_model_lines(self):
        entries = {"hbm_peak": {"tt": [("tt", 1.3)], "ff_hot": [("ff_hot", 1.2)]}}
        view = datasheet.ViewFigures(EXTRACTED, entries=entries)
        model = {"tt": {"model": {"hbm_vpeak_model": 1.32, "hbm_error_pct": 1.5}},
                 "ff_hot": {"model": {"hbm_vpeak_model": 1.25, "hbm_error_pct": 12.5}}}
        lines, _ = datasheet.spec_table([ROWS[0], ROWS[2]], CORNERS, [view], model, False)
        self.assertIn("|  |  | model | 1.32 | 1.25 |  |", lines)
        self.assertIn("| model_agreement | % | model | 1.5 | **12.5** | at most 10 |", lines)
        lines, _ = datasheet.spec_table([ROWS[0], ROWS[2]], CORNERS, [view], None, True)
        self.assertIn("| model_agreement | % | model | not generated | not generated | at most 10 |", lines)


class Model(unittest.TestCase):
    def test_case(self):
        printed = datasheet.read_model(CASES / "model", FOUR_CORNERS, MODEL_ROWS)
        self.assertEqual(printed["ss_hot"]["model"]["hbm_vpeak_model"], 1.5943)
        self.assertEqual(printed["ss_hot"]["model"]["hbm_vpeak_extracted"], 1.53)
        self.assertEqual(printed["ff_hot"]["model"]["hbm_error_pct"], 12.5)
        self.assertEqual(printed["ss_cold"]["model"]["zap_vpeak_model"], 2.1)
        self.assertEqual(printed["tt"]["model"]["zap_vpeak_extracted"], 2.04)
        self.assertEqual(printed["ss_cold"]["model_testbench"], {"errors": 1})
        self.assertEqual(printed["tt"]["model_testbench"], {"errors": 0})

    def test_row_unknown_to_the_rows_fails(self):
        with self.assertRaisesRegex(RunError, "model_testbench"):
            datasheet.read_model(CASES / "model", FOUR_CORNERS, ROWS)

    def copy(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        target = pathlib.Path(folder.name) / "model"
        shutil.copytree(CASES / "model", target)
        return target

    def test_every_model_row_is_read(self):
        rows = MODEL_ROWS + [{"name": "model_zap", "figure": "model.zap_error_pct", "max": 10, "unit": "%"}]
        with self.assertRaisesRegex(RunError, "zap_error_pct"):
            datasheet.read_model(CASES / "model", FOUR_CORNERS, rows)
        folder = self.copy()
        values = folder / "spec" / "values.csv"
        for number, corner in enumerate(FOUR_CORNERS):
            log = folder / "spec" / "model" / corner / "command.log"
            log.write_text(log.read_text() + f"zap_error_pct = {number + 0.5}\n")
            values.write_text(values.read_text() + f"model_zap,{corner},{number + 0.5},%,schematic\n")
        self.assertEqual(datasheet.read_model(folder, FOUR_CORNERS, rows)["ss_cold"]["model"]["zap_error_pct"], 2.5)

    def test_missing_folder_names_the_target(self):
        with self.assertRaisesRegex(RunError, "make model-corners"):
            datasheet.read_model(CASES / "nothing", FOUR_CORNERS, MODEL_ROWS)

    def test_missing_corner_fails(self):
        folder = self.copy()
        shutil.rmtree(folder / "spec" / "model" / "ss_cold")
        with self.assertRaises(RunError):
            datasheet.read_model(folder, FOUR_CORNERS, MODEL_ROWS)

    def test_values_against_log(self):
        folder = self.copy()
        values = folder / "spec" / "values.csv"
        values.write_text(values.read_text().replace("ss_hot,4.2", "ss_hot,2.1"))
        with self.assertRaises(RunError):
            datasheet.read_model(folder, FOUR_CORNERS, MODEL_ROWS)

    def test_testbench_against_log(self):
        folder = self.copy()
        log = folder / "spec" / "model_testbench" / "ss_cold" / "command.log"
        log.write_text(log.read_text().replace("errors = 1", "errors = 0"))
        with self.assertRaises(RunError):
            datasheet.read_model(folder, FOUR_CORNERS, MODEL_ROWS)

    def test_missing_or_garbled_figure_fails(self):
        folder = self.copy()
        log = folder / "spec" / "model" / "tt" / "command.log"
        log.write_text(log.read_text().replace("zap_vpeak_model = 2.01\n", ""))
        with self.assertRaisesRegex(RunError, "zap_vpeak_model"):
            datasheet.read_model(folder, FOUR_CORNERS, MODEL_ROWS)
        log.write_text(log.read_text().replace("hbm_vpeak_model = 1.3195", "hbm_vpeak_model = 1.3.1"))
        with self.assertRaises(RunError):
            datasheet.read_model(folder, FOUR_CORNERS, MODEL_ROWS)


class Sweeps(unittest.TestCase):
    def test_ramp_map(self):
        comment, ramps = datasheet.ramp_limits(CASES / "ramp_map.csv", FOUR_CORNERS, 20)
        self.assertIn("ramp map", comment)
        self.assertEqual(ramps["tt"], (1, 0.3, [0.1, 0.3, 1, 10]))
        self.assertEqual(ramps["ss_hot"][:2], (1, 0.1))
        self.assertEqual(ramps["ss_cold"][:2], (0.1, None))
        # a setting ramp between two safe ones
        self.assertEqual(ramps["ff_hot"][:2], (10, 2))

    def edited(self, old, new, name="ramp_map.csv"):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name) / name
        text = (CASES / name).read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))
        return path

    def test_garbled_ramp_map_fails(self):
        for old, new in (("# ramp map", "ramp map"), ("ss_hot,1,0.109", "ss_hot,1,x"),
                         ("corner,ramp_us,ipeak_ma", "corner,ipeak_ma,ramp_us"),
                         ("ss_cold,0.1,0.5,5.6,300,0,clear\n", ""), ("ss_cold,1,0.2,5.6,3.8,0,clear", "ss_cold,1,0.2"),
                         ("ss_cold,1,0.2", "ss_cold,10,0.2"), ("tt,10,", "nokit,10,")):
            with self.subTest(old=old):
                path = self.edited(old, new)
                if old == "ss_cold,0.1,0.5,5.6,300,0,clear\n":
                    path.write_text("\n".join(line for line in path.read_text().splitlines()
                                              if not line.startswith("ss_cold")) + "\n")
                with self.assertRaises(RunError):
                    datasheet.ramp_limits(path, FOUR_CORNERS, 20)

    def test_powered_zaps_in_order(self):
        comments, zaps = datasheet.read_zaps(CASES / "powered_zaps.csv", FOUR_CORNERS)
        self.assertEqual(comments, ["level sweep of the powered zaps for the datasheet tests"])
        self.assertEqual([(zap["bench"], zap["corner"], zap["kv"]) for zap in zaps],
                         [("hbm_powered", "tt", 2), ("hbm_powered", "tt", 4), ("hbm_powered", "ff_hot", 2),
                          ("hbm_floating", "tt", 1), ("hbm_floating", "tt", 2), ("hbm_floating", "ff_hot", 4)])
        self.assertEqual(zaps[4]["vpeak_v"], 2.70)
        self.assertEqual(zaps[4]["vdd_5us_v"], 2.66)
        self.assertIsNone(zaps[5]["vpeak_v"])

    def test_garbled_powered_zaps_fail(self):
        for old, new in (("hbm_floating,tt,1,", "hbm_other,tt,1,"), ("2.3,1.2,ok", "2.3,,ok"),
                         ("hbm_powered,tt,2,2.04", "hbm_powered,tt,4,2.04"), ("1.9,ok", "1.9,"),
                         ("ff_hot,4,,,failed", "ff_hot,,,,failed"), ("bench,corner", "corner,bench")):
            with self.subTest(old=old):
                with self.assertRaises(RunError):
                    datasheet.read_zaps(self.edited(old, new, "powered_zaps.csv"), FOUR_CORNERS)

    def test_short_hbm_network(self):
        comment, points = datasheet.read_short_network(CASES / "hbm_rise.csv", FOUR_CORNERS)
        self.assertIn("rise sweep", comment)
        self.assertEqual(sorted(points), ["ss_cold", "ss_hot", "tt"])
        self.assertEqual(points["ss_hot"]["vpeak_v"], 2.45)
        self.assertEqual(points["tt"]["rise_ns"], 2.01)
        self.assertEqual(points["tt"]["ishort_peak_a"], 1.3)
        self.assertIsNone(points["ss_cold"]["vpeak_v"])

    def test_garbled_hbm_rise_fails(self):
        for old, new in (("tt,2,2.01", "nokit,2,2.01"), ("tt,10,8.63", "tt,2,8.63"),
                         ("ss_hot,2,2.01,1.3,2.45", "ss_hot,2,2.01,1.3,x"),
                         ("ishort_peak_a,vpeak_v", "vpeak_v,ishort_peak_a"), ("# rise sweep", "rise sweep"),
                         ("ss_cold,2,,,,failed", "ss_cold,,,,,failed")):
            with self.subTest(old=old):
                with self.assertRaises(RunError):
                    datasheet.read_short_network(self.edited(old, new, "hbm_rise.csv"), FOUR_CORNERS)
        with self.assertRaises(RunError):
            datasheet.read_short_network(CASES / "nothing.csv", FOUR_CORNERS)

    def test_supply_steps(self):
        comment, view, quiet, steps = datasheet.quiet_steps(CASES / "supply_step.csv", FOUR_CORNERS, 1)
        self.assertIn("for the datasheet tests", comment)
        self.assertEqual(view, "schematic")
        self.assertEqual(steps, [0.1, 0.2, 0.3, 0.4, 0.5, 0.6])
        self.assertEqual({corner: step.text() for corner, step in quiet.items()},
                         {"tt": "0.3", "ss_hot": "0.1", "ss_cold": "at least 0.6", "ff_hot": "below 0.1"})
        self.assertEqual(quiet["ss_hot"].quiet_above, [0.3])

    def test_supply_steps_of_the_extracted_core(self):
        path = self.edited("; schematic netlists;", "; extracted core, with fc_rc_detector and fc_release as "
                           "schematics;", "supply_step.csv")
        self.assertEqual(datasheet.quiet_steps(path, FOUR_CORNERS, 1)[1], "extracted")

    def test_missing_supply_steps_fail(self):
        with self.assertRaisesRegex(RunError, "is missing; the supply-step sweep"):
            datasheet.quiet_steps(CASES / "nothing.csv", FOUR_CORNERS, 1)

    def test_garbled_supply_steps_fail(self):
        for old, new in (("; schematic netlists;", ";"), ("# generated", "generated"),
                         ("tt,0.2,1.43,0.011,0.04,0.0044,", "tt,0.2,1.43,0.011,0.04,0.0044.1,"),
                         ("tt,0.2,1.43,0.011,0.04,0.0044,", "tt,0.2,1.43,0.011,0.04,,"),
                         ("tt,0.2,", "tt,0.3,"), ("ss_cold,0.4,", "ss_cold,0.45,"), ("ss_hot,0.1,", "nokit,0.1,"),
                         ("tt,0.1,1.32,0.004,0.012,0.0021,ok", "tt,0.1,,,,,failed: no run"),
                         ("ipeak_ma,imean_ma", "imean_ma,ipeak_ma"), ("imean_ma,status", "imean_ua,status")):
            with self.subTest(old=old):
                with self.assertRaises(RunError):
                    datasheet.quiet_steps(self.edited(old, new, "supply_step.csv"), FOUR_CORNERS, 1)

    def test_corner_without_steps_fails(self):
        path = self.edited("ss_cold,0.5", "ss_cold,0.5", "supply_step.csv")
        path.write_text("\n".join(line for line in path.read_text().splitlines()
                                  if not line.startswith("ss_cold")) + "\n")
        with self.assertRaises(RunError):
            datasheet.quiet_steps(path, FOUR_CORNERS, 1)

    def test_failed_ramp_fails(self):
        with self.assertRaises(RunError):
            datasheet.ramp_limits(self.edited("tt,10,0.0064,0.25,1.78,0,clear", "tt,10,,,,,failed: no run"),
                                  FOUR_CORNERS, 20)


class Area(unittest.TestCase):
    def netlists(self):
        return {cell: CASES / f"{cell}.spice" for cell in CELLS[:4]}

    def test_numbers(self):
        self.assertAlmostEqual(datasheet.spice_number("0.5e-6", "x"), 0.5e-6)
        self.assertAlmostEqual(datasheet.spice_number("24u", "x"), 24e-6)
        self.assertAlmostEqual(datasheet.spice_number("2meg", "x"), 2e6)
        with self.assertRaises(RunError):
            datasheet.spice_number("0.5.1u", "x")

    def test_footprint(self):
        passives, transistors = datasheet.footprint(datasheet.read_devices(CASES / "fc_release.spice"))
        self.assertAlmostEqual(passives, 0.98 * 100 + 21.2 * 11.2)
        self.assertEqual(transistors, 3)
        passives, transistors = datasheet.footprint(datasheet.read_devices(CASES / "fc_gate_driver.spice"))
        self.assertAlmostEqual(passives, 1.0 * 50 + 10.0 * 10.0)
        self.assertEqual(transistors, 4)

    def test_estimate(self):
        drawn = {"fc_bigfet_array": (10.0, 30.0), "fc_trigger": (20.0, 25.0), "fc_gate_driver": (20.0, 20.0)}
        areas = datasheet.estimate_areas(drawn, self.netlists())
        self.assertAlmostEqual(areas.per_transistor, (400 - 1.3 * 150) / 4)
        self.assertAlmostEqual(areas.estimated["fc_release"], 1.3 * 335.44 + 3 * 51.25)
        self.assertAlmostEqual(areas.estimated["fc_rc_detector"], 1.3 * (0.98 * 200 + 40 * 40))
        self.assertAlmostEqual(areas.trigger_check, 1.3 * 400 + 51.25)
        self.assertAlmostEqual(areas.macro, 1.2 * (300 + 500 + 400 + 589.822 + 2334.8))

    def test_unreadable_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "cell.spice"
            for text in (".subckt a VDD VSS\nXR1 VDD VSS nokit_res w=1u l=2u\n.ends\n",
                         ".subckt a VDD VSS\nR1 VDD VSS 1k\n.ends\n",
                         ".subckt a VDD VSS\nXC1 VDD VSS cap_cmim w=1u\n.ends\n",
                         ".subckt a VDD VSS\n.ends\n"):
                path.write_text(text)
                with self.subTest(text=text), self.assertRaises(RunError):
                    datasheet.read_devices(path)
            with self.assertRaises(RunError):
                datasheet.read_devices(pathlib.Path(folder) / "none.spice")

    def test_drawn_size(self):
        with tempfile.TemporaryDirectory() as folder:
            layout = db.Layout()
            layout.dbu = 0.001
            cell = layout.create_cell("fc_block")
            cell.shapes(layout.layer(8, 0)).insert(db.DBox(1.0, 2.0, 31.0, 12.0))
            path = pathlib.Path(folder) / "fc_block.gds"
            layout.write(str(path))
            width, height = datasheet.drawn_size(path, "fc_block")
            self.assertAlmostEqual(width, 30.0)
            self.assertAlmostEqual(height, 10.0)
            with self.assertRaises(RunError):
                datasheet.drawn_size(path, "fc_other")
            with self.assertRaisesRegex(RunError, "make layout"):
                datasheet.drawn_size(pathlib.Path(folder) / "none.gds", "fc_block")


class Pages(unittest.TestCase):
    def test_png_record(self):
        def chunk(kind, body):
            return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))

        header = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0))
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "plot.png"
            path.write_bytes(header + chunk(b"tEXt", b"Description\0run of make post")
                             + chunk(b"tEXt", b"Software\0scripts/plots.py") + chunk(b"IEND", b""))
            self.assertEqual(datasheet.png_record(path), "scripts/plots.py; run of make post")
            path.write_bytes(header + chunk(b"tEXt", b"Comment\0made by make plots") + chunk(b"IEND", b""))
            self.assertEqual(datasheet.png_record(path), "made by make plots")
            path.write_bytes(header + chunk(b"tEXt", b"Title\0plot") + chunk(b"IEND", b""))
            self.assertIsNone(datasheet.png_record(path))
            path.write_bytes(b"not a picture")
            with self.assertRaises(RunError):
                datasheet.png_record(path)

    def test_title(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "page.md"
            path.write_text("<!-- generated -->\n\n# Kit clamp comparison\n\ntext\n")
            self.assertEqual(datasheet.page_title(path), "Kit clamp comparison")
            path.write_text("no title\n")
            with self.assertRaises(RunError):
                datasheet.page_title(path)


FULL_CORNERS = {"tt": {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25},
                "ss_hot": {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 125, "res": "bcs"},
                "ss_cold": {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs"},
                "ff_hot": {"name": "ff_hot", "process": "ff", "vdd": 1.32, "temp": 125, "res": "wcs"}}
PAGE_ROWS = [{"name": "hbm_peak", "figure": "hbm.vpeak", "max": 2.4, "unit": "V"},
             {"name": "vftlp_peak", "figure": "vftlp.vpeak", "max": 2.6, "unit": "V"},
             {"name": "tlp_mean", "figure": "tlp.vmean", "max": 2.2, "unit": "V"},
             {"name": "model_agreement", "figure": "model.hbm_error_pct", "max": 10, "unit": "%"}]
PAGE_OWN_ROWS = [{"name": "hbm_powered_peak", "figure": "hbm_powered.vpeak", "max": 2.4, "unit": "V"},
                 {"name": "hbm_floating_peak", "figure": "hbm_floating.vpeak", "max": 2.4, "unit": "V",
                  "out_of_reach": ["a", "b", "c"]},
                 {"name": "hbm_floating_recovery", "figure": "hbm_floating.vdd_5us", "max": 2.0, "unit": "V",
                  "out_of_reach": ["a", "b", "c"]},
                 {"name": "hbm_floating_early", "figure": "hbm_floating.vpeak_early", "max": 2.4, "unit": "V"},
                 {"name": "hbm_powering_early", "figure": "hbm_powering.vpeak_early", "max": 2.4, "unit": "V"},
                 {"name": "hbm_powering_unreleased", "figure": "hbm_powering.errors", "max": 0, "unit": "count"},
                 {"name": "vftlp_powered_peak", "figure": "vftlp_powered.vpeak_powered", "max": 2.6, "unit": "V",
                  "at": {"powering": 0}},
                 {"name": "vftlp_powering_peak", "figure": "vftlp_powered.vpeak_powering", "max": 2.6, "unit": "V",
                  "at": {"powering": 1}},
                 {"name": "vftlp_powering_unreleased", "figure": "vftlp_powered.errors", "max": 0, "unit": "count",
                  "at": {"powering": 1}},
                 {"name": "vftlp_fast_peak", "figure": "vftlp.vpeak", "max": 2.6, "unit": "V", "at": {"rise_ns": 0.1}},
                 *({"name": f"dist_{polarity}_powering_{name}", "figure": f"dist_{polarity}.{figure}", "max": limit,
                    "unit": unit, "at": {"powering": 1}}
                   for polarity in ("pos", "neg")
                   for name, figure, limit, unit in (("rail", "vdev_pct", 2, "%"), ("current", "isettle_ua", 100, "uA"),
                                                     ("kb", "kb_drop", 0.1, "V"))),
                 {"name": "function_hold", "figure": "function.gate_drop_1u5", "max": 0.1, "unit": "V"},
                 {"name": "function_floating_peak", "figure": "function.vpeak_floating", "max": 2.4, "unit": "V"},
                 {"name": "function_sleep_rail", "figure": "function.vdd_sleep_pct", "min": 90, "unit": "%"}]
AT_OF_ROW = {row["name"]: row["at"] for row in PAGE_OWN_ROWS if "at" in row}


class Page(unittest.TestCase):
    def context(self, root):
        figures = {"hbm_peak": [1.30, 1.53, 1.37, 1.29], "vftlp_peak": [1.34, 1.59, 1.40, 1.33],
                   "tlp_mean": [1.22, 1.41, 1.28, 1.19], "hbm_powered_peak": [2.04, 1.94, 2.06, 2.02],
                   "hbm_floating_peak": [2.70, 2.68, 2.71, 2.29], "hbm_floating_recovery": [2.66, 2.65, 2.63, 2.0],
                   "hbm_floating_early": [2.70, 2.68, 2.71, 2.29], "hbm_powering_early": [2.39, 2.35, 2.39, 2.29],
                   "hbm_powering_unreleased": [0, 0, 0, 0], "vftlp_powered_peak": [2.59, 2.55, 2.59, 2.5],
                   "vftlp_powering_peak": [2.52, 2.5, 2.51, 2.44], "vftlp_powering_unreleased": [0, 0, 1, 0],
                   "vftlp_fast_peak": [1.66, 2.02, 1.76, 1.64],
                   "dist_pos_powering_rail": [0.0004, 0.0005, 0.0003, 0.0006],
                   "dist_pos_powering_current": [4.78, 9.1, 0.5, 12.0],
                   "dist_pos_powering_kb": [0.027, 0.031, 0.025, 0.2],
                   "dist_neg_powering_rail": [0.0002, 0.0003, 0.0002, 0.0004],
                   "dist_neg_powering_current": [3.1, 6.2, 0.4, 8.8],
                   "dist_neg_powering_kb": [0.011, 0.012, 0.01, 0.015],
                   "function_hold": [0.004, 0.006, 0.005, 0.003],
                   "function_floating_peak": [2.70, 2.68, 2.71, 2.29], "function_sleep_rail": [97.5, 96.1, 98.2, 85.0]}

        def where(row, corner):
            return corner + "".join(f" {name}={value}" for name, value in AT_OF_ROW.get(row, {}).items())

        views = []
        schematic, extracted = datasheet.sources(list(FULL_CORNERS.values()))
        for source, netlists in ((schematic, "Schematic of " + ", ".join(CELLS)),
                                 (extracted, "Schematic of fc_rc_detector, fc_release")):
            entries = {row: {corner: [(where(row, corner), value)] for corner, value in zip(FULL_CORNERS, values)}
                       for row, values in figures.items()}
            printed = {"hbm_powered": {corner: {"vpeak": figures["hbm_powered_peak"][number], "vdd_5us": 1.2}
                                       for number, corner in enumerate(FULL_CORNERS)},
                       "hbm_floating": {corner: {"vpeak": figures["hbm_floating_peak"][number],
                                                 "vdd_5us": figures["hbm_floating_recovery"][number]}
                                        for number, corner in enumerate(FULL_CORNERS)},
                       "function": {corner: {"errors": 0.0 if corner == "ff_hot" else 1.0,
                                             "vpeak_floating": figures["hbm_floating_peak"][number]}
                                    for number, corner in enumerate(FULL_CORNERS)},
                       "hbm": {corner: {"vpeak": figures["hbm_peak"][number], "ipeak": 1.33 - 0.01 * number}
                               for number, corner in enumerate(FULL_CORNERS)},
                       "hbm_powering": {corner: {"relb_zap": 1.27, "errors": 0.0} for corner in FULL_CORNERS},
                       "vftlp_powered": {f"{corner}_powering_{powering}": {"relb_zap": 1.26 if powering else 3e-5}
                                         for corner in FULL_CORNERS for powering in (0, 1)}}
            params = {"vftlp_powered": {f"{corner}_powering_{powering}": {"powering": str(powering)}
                                        for corner in FULL_CORNERS for powering in (0, 1)}}
            views.append(datasheet.ViewFigures(source, entries, netlists, printed, params=params))
        drawn = {"fc_bigfet_array": (67.4, 41.2), "fc_trigger": (35.2, 27.2), "fc_gate_driver": (61.1, 22.1)}
        areas = datasheet.estimate_areas(drawn, {cell: CASES / f"{cell}.spice" for cell in CELLS[:4]})
        return dict(root=root, corners=FULL_CORNERS, cells=CELLS, views=views, model=None, no_model=True,
                    model_rows=["hbm_peak", "model_agreement"], spec_rows=PAGE_ROWS, own_rows=PAGE_OWN_ROWS,
                    every_row=PAGE_ROWS + PAGE_OWN_ROWS,
                    areas=areas, ramps=datasheet.ramp_limits(CASES / "ramp_map.csv", FULL_CORNERS, 20),
                    ramp_limit=datasheet.Limit("powerup.ipeak_ma", None, 20, ["powerup_peak"]),
                    zaps=datasheet.read_zaps(CASES / "powered_zaps.csv", FULL_CORNERS),
                    hbm_rise=datasheet.read_short_network(CASES / "hbm_rise.csv", FULL_CORNERS),
                    steps=datasheet.quiet_steps(CASES / "supply_step.csv", FULL_CORNERS, 1),
                    step_limit=datasheet.Limit("supply_step.imean_ma", None, 1, ["supply_step_0v3"]),
                    head="abc1234",
                    kit_page=None, model_page=None)

    def test_page_without_model(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "datasheet.md"
            datasheet.write_page(path, self.context(pathlib.Path(folder)))
            text = path.read_text()
        self.assertTrue(text.startswith("<!-- generated by scripts/datasheet.py"))
        self.assertIn("| Supply (VDD - VSS) | 1.08 | 1.2 | 1.32 | V |", text)
        self.assertIn("| Temperature | -40 | 25 | 125 | C |", text)
        self.assertIn("1.3 V at tt and 1.53 V at ss_hot on the extracted core, against a limit of at most 2.4 V",
                      text)
        self.assertIn("| hbm_peak | V | schematic | 1.3 | 1.53 | 1.37 | 1.29 | at most 2.4 |", text)
        self.assertIn("|  |  | extracted | 1.3 | 1.53 | 1.37 | 1.29 |  |", text)
        self.assertIn("|  |  | model | not generated | not generated | not generated | not generated |  |", text)
        self.assertIn("--out build/sim/post-own", text)
        self.assertIn("Model: not generated", text)
        self.assertIn("| ff_hot | 10 | 2 | 0.1, 1, 2, 10 |", text)
        self.assertIn("The floating-rail rows are unmet at tt, ss_hot and ss_cold.", text)
        self.assertIn("| hbm_floating | ff_hot | 4 | no figure | no figure | failed: timestep too small |", text)
        self.assertIn("the floating rail is unmet at 2 kV at tt.", text)
        self.assertIn("| HBM 2 kV, peak | 1.53 | ss_hot, extracted core, 1.32 A peak current | 0.47 V |", text)
        self.assertIn("| 2 kV HBM on a rail fed by a header that only sources, peak | 2.71 | ss_cold, extracted core "
                      "| -0.71 V |", text)
        self.assertIn("| VF-TLP 1 A with 100 ps rise, peak | 2.02 | ss_hot, extracted core | -0.02 V |", text)
        self.assertIn("hbm_floating_peak and hbm_floating_recovery stay unmet after three recorded attempts", text)
        self.assertIn("The one error of the function sequence at tt, ss_hot and ss_cold is its zap of a sleeping "
                      "rail, which peaks at 2.7, 2.68 and 2.71 V against 2.4 V", text)
        self.assertIn("| latch-up supply over-voltage, 1.5 x 1.32 V | 1.98 | applied by the test | 0.02 V |", text)
        self.assertIn("xclamp VDD VSS fatfet_clamp", text)
        self.assertIn("(doc/plots/tlp_iv.png) is not yet made", text)
        self.assertIn("kit's core-supply clamp is not yet made", text)

    def write(self, context=None):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name) / "datasheet.md"
        datasheet.write_page(path, context or self.context(pathlib.Path(folder.name)))
        return path.read_text()

    def test_hbm_peak_current_and_short_network(self):
        text = self.write()
        self.assertIn("against a limit of at most 2.4 V. The peak current into the macro is 1.33 A and 1.32 A at "
                      "these corners.", text)
        self.assertIn("| tt | 1.3 | 1.33 | 1.36 | 2.01 | 1.3 |", text)
        self.assertIn("| ss_hot | 1.53 | 1.32 | **2.45** | 2.01 | 1.3 |", text)
        self.assertIn("| ss_cold | 1.37 | 1.31 | failed: timestep too small | no figure | no figure |", text)
        self.assertIn("| ff_hot | 1.29 | 1.3 | not swept | not swept | not swept |", text)
        self.assertIn("The 2 ns network is read from doc/sweeps/hbm_rise.csv, whose first line records its run "
                      "(\"rise sweep of the HBM network, written by a sweep for the datasheet tests\").", text)

    def test_supply_steps(self):
        text = self.write()
        self.assertIn("## Supply step", text)
        self.assertIn("The clamp counts as off when its mean current from 50 to 500 ns after the step is at most "
                      "1 mA, the limit of supply_step_0v3. The window starts 50 ns after the step to leave out the "
                      "charging of the macro's own capacitance.", text)
        self.assertIn("| Corner | Largest step with the clamp off (V) |\n|---|---|\n| tt | 0.3 |\n| ss_hot | 0.1 |\n"
                      "| ss_cold | at least 0.6 |\n| ff_hot | below 0.1 |\n", text)
        self.assertIn("A figure given as \"below\" is a bound, because even the smallest step of the sweep turns the "
                      "clamp on. A figure given as \"at least\" is a bound, because the largest step of the sweep "
                      "leaves the clamp off.", text)
        self.assertIn("(0.3 V at ss_hot)", text)
        self.assertIn("Schematic figures from 6 steps of 0.1 to 0.6 V, read from doc/sweeps/supply_step.csv, whose "
                      "first line records its run (\"generated by scripts/sweeps.py for the datasheet tests", text)

    def test_hbm_without_rise_sweep(self):
        context = self.context(pathlib.Path("/nonexistent"))
        context["hbm_rise"] = None
        self.assertIn("The 2 ns network has no run yet (doc/sweeps/hbm_rise.csv does not exist).", self.write(context))

    def test_missing_peak_current_fails(self):
        context = self.context(pathlib.Path("/nonexistent"))
        del context["views"][1].printed["hbm"]["ss_hot"]["ipeak"]
        with self.assertRaisesRegex(RunError, "hbm run of make post at ss_hot printed no ipeak"):
            self.write(context)

    def test_powered_states(self):
        text = self.write()
        self.assertIn("| tt | 2.04 | 1.2 | **2.7** | **2.7** | **2.66** | 2.39 | 1.27 | 0 |", text)
        self.assertIn("hbm_powering_early (at most 2.4 V) and hbm_powering_unreleased (at most 0).", text)
        self.assertIn("| Corner | Unpowered, 1.8 ns rise (V) | Unpowered, 100 ps rise (V) | Released rail (V) "
                      "| Before the release (V) | RELB at the pulse (V) | Unreleased |", text)
        self.assertIn("| ss_cold | 1.4 | 1.76 | 2.59 | 2.51 | 1.26 | **1** |", text)
        self.assertIn("released at 40 us (at powering=0) and 1 us after a 2 us ramp, before the release "
                      "(at powering=1)", text)
        self.assertIn("| ff_hot | 0.0006 | 12 | **0.2** | 0.0004 | 8.8 | 0.015 |", text)
        self.assertIn("dist_neg_powering_kb (at most 0.1 V).", text)
        self.assertIn("| function_sleep_rail | % | 97.5 | 96.1 | 98.2 | **85** | at least 90 |", text)
        self.assertIn("| function_floating_peak | V | **2.7** | **2.68** | **2.71** | 2.29 | at most 2.4 |", text)

    def test_run_missing_for_an_at_fails(self):
        context = self.context(pathlib.Path("/nonexistent"))
        del context["views"][1].printed["vftlp_powered"]["ss_hot_powering_1"]
        with self.assertRaisesRegex(RunError, "no run of vftlp_powered at ss_hot powering=1"):
            self.write(context)
        context = self.context(pathlib.Path("/nonexistent"))
        del context["views"][1].entries["vftlp_fast_peak"]["ff_hot"]
        with self.assertRaisesRegex(RunError, "vftlp_fast_peak has no figure at ff_hot"):
            self.write(context)

    def test_floating_sweep_unmet_at_every_level(self):
        with tempfile.TemporaryDirectory() as folder:
            context = self.context(pathlib.Path(folder))
            for zap in context["zaps"][1]:
                if zap["bench"] == "hbm_floating" and zap["corner"] == "tt" and zap["kv"] == 1:
                    zap["vpeak_v"] = 2.5
            path = pathlib.Path(folder) / "datasheet.md"
            datasheet.write_page(path, context)
            self.assertIn("the floating rail is unmet at every level at tt.", path.read_text())


if __name__ == "__main__":
    unittest.main()
