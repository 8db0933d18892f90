import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from kit_clamp import (compare, default_rise, extract_kit_clamp, kit_deck, kit_path, lef_size,  # noqa: E402
                       limit_words, mim_area_um2, plate_um2, printed_names, spice_number, spiceinit, tt_runs,
                       wrapper_text)
from simruns import RunError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "kit_clamp"
PAD = (CASES / "pad.spi").read_text()
DECK = (CASES / "run.sp").read_text()
MODELS = ["rppd", "sg13_hv_nmos", "sg13_hv_pmos"]


class KitNetlist(unittest.TestCase):
    def test_pad_cell_and_the_cells_below_it(self):
        kit = extract_kit_clamp(PAD)
        self.assertEqual(kit["ports"], ["iovdd", "vss", "iovss", "vdd"])
        self.assertEqual(kit["gate"], "clampgate")
        self.assertEqual(kit["models"], MODELS)
        self.assertTrue(kit["substrate"])
        names = [block.split()[1] for block in kit["blocks"]]
        self.assertEqual(names[-1], "sg13g2_IOPadVdd")
        self.assertNotIn("sg13g2_IOPadIn", names)
        width, lengths = kit["array"]
        self.assertAlmostEqual(width, 8.8)
        self.assertEqual(lengths, [0.6])

    def test_antenna_diode_left_out(self):
        kit = extract_kit_clamp(PAD)
        self.assertEqual([entry[:3] for entry in kit["dropped"]],
                         [("sg13g2_Clamp_N43N43D4R", "XDGATE", "dantenna")])
        self.assertNotIn("dantenna", "\n".join(kit["blocks"]))
        self.assertIn("Xclamp_b pad gate iovss iovss sg13_hv_nmos", "\n".join(kit["blocks"]))

    def test_wrapper_follows_the_port_names(self):
        text = wrapper_text(extract_kit_clamp(PAD), "pad.spi")
        self.assertIn("xpad VDD VSS VSS VDD sg13g2_IOPadVdd", text)
        self.assertIn("vsub sub! VSS 0", text)
        self.assertIn(".global sub!", text)
        self.assertIn(".subckt kit_core_clamp VDD VSS", text)

    def test_unknown_model_fails(self):
        with self.assertRaises(RunError):
            extract_kit_clamp(PAD.replace("sg13_hv_pmos", "sg13_xx_pmos"))

    def test_missing_pad_cell_or_block_fails(self):
        with self.assertRaises(RunError):
            extract_kit_clamp(PAD.replace("sg13g2_IOPadVdd", "sg13g2_IOPadOther"))
        with self.assertRaises(RunError):
            extract_kit_clamp(PAD.replace("Xrcres vdd res_cap sg13g2_RCClampResistor\n", ""))
        with self.assertRaises(RunError):
            extract_kit_clamp(PAD.replace(".ends sg13g2_IOPadVdd\n", ""))

    def test_wrong_ports_fail(self):
        with self.assertRaises(RunError):
            extract_kit_clamp(PAD.replace("sg13g2_IOPadVdd iovdd vss iovss vdd", "sg13g2_IOPadVdd iovdd vss vdd"))

    def test_missing_kit_fails(self):
        with self.assertRaises(RunError):
            kit_path("/opt/nokit", "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RunError):
                spiceinit(folder)


class KitDeck(unittest.TestCase):
    def test_swap_and_probes(self):
        deck, dropped = kit_deck(DECK, "/build/kit_core_clamp.spice", MODELS, "clampgate")
        self.assertEqual(dropped, ["kb_min", "relb_end"])
        self.assertIn("xdut vdd 0 kit_core_clamp", deck)
        self.assertTrue(deck.splitlines()[0].startswith("* run at tt"))
        self.assertTrue(deck.splitlines()[1].startswith("* copy by scripts/kit_clamp.py"))
        self.assertIn(".include /build/kit_core_clamp.spice", deck)
        self.assertNotIn("cells.spice", deck)
        self.assertNotIn("fatfet_clamp", "\n".join(deck.splitlines()[2:]))
        self.assertNotIn("fc_bigfet_array", deck)
        self.assertIn(".save v(vdd) v(xdut.xpad.clampgate) i(vport)", deck)
        self.assertIn("meas tran gate_max max v(xdut.xpad.clampgate)", deck)
        self.assertIn("print ipeak gate_max\n", deck)
        self.assertNotIn("relb", deck)
        self.assertEqual(printed_names(deck), ["ipeak", "gate_max"])
        self.assertEqual(printed_names(DECK), ["ipeak", "gate_max", "kb_min", "relb_end"])

    def test_missing_or_wrong_library_fails(self):
        with self.assertRaises(RunError):
            kit_deck(DECK.replace(".lib /kit/models/cornerMOShv.lib mos_tt\n", ""), "w", MODELS, "g")
        with self.assertRaises(RunError):
            kit_deck(DECK.replace("cornerRES.lib res_typ", "cornerRES.lib res_bcs"), "w", MODELS, "g")
        with self.assertRaises(RunError):
            kit_deck(DECK.replace("cornerMOShv.lib mos_tt", "cornerMOShv.lib mos_ss"), "w", MODELS, "g")

    def test_instance_must_be_single(self):
        with self.assertRaises(RunError):
            kit_deck(DECK.replace("xdut vdd 0 fatfet_clamp", "xdut vdd 0 fatfet_clamp\nxtwo a 0 fatfet_clamp"),
                     "w", MODELS, "g")
        with self.assertRaises(RunError):
            kit_deck(DECK.replace("xdut vdd 0 fatfet_clamp", "xdut vdd 0 other_clamp"), "w", MODELS, "g")
        with self.assertRaises(RunError):
            kit_deck(DECK.replace(".ends fatfet_clamp\n", ""), "w", MODELS, "g")

    def test_left_out_figure_used_later_fails(self):
        with self.assertRaises(RunError):
            kit_deck(DECK.replace("print ipeak", "let kb_v = kb_min*2\nprint ipeak"), "w", MODELS, "g")
        with self.assertRaises(RunError):
            kit_deck(DECK.replace("print ipeak", "let relb_v = v(xdut.relb)\nprint ipeak"), "w", MODELS, "g")


class Figures(unittest.TestCase):
    def test_rows_of_both_clamps(self):
        rows = compare({"vpeak": 1.3, "gate_peak": 1.29}, {"vpeak": 7.5, "gate_peak": 7.1}, "hbm", "tt",
                       ["vpeak", "gate_peak"], [])
        self.assertEqual(rows, [("hbm", "tt", "vpeak", 1.3, 7.5), ("hbm", "tt", "gate_peak", 1.29, 7.1)])

    def test_left_out_figure_has_no_kit_value(self):
        rows = compare({"gate_max": 0.01, "kb_min": 1.32}, {"gate_max": 0.02}, "powerup", "tt",
                       ["gate_max", "kb_min"], ["kb_min"])
        self.assertEqual(rows[1], ("powerup", "tt", "kb_min", 1.32, None))

    def test_missing_or_unknown_figure_fails(self):
        with self.assertRaises(RunError):
            compare({"vpeak": 1.3}, {}, "hbm", "tt", ["vpeak"], [])
        with self.assertRaises(RunError):
            compare({}, {"vpeak": 7.5}, "hbm", "tt", ["vpeak"], [])
        with self.assertRaises(RunError):
            compare({"t10": 1e-9}, {"t10": 1e-9}, "hbm", "tt", ["t10"], [])


class VeryFastRise(unittest.TestCase):
    def copy(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        target = pathlib.Path(folder.name) / "ours"
        shutil.copytree(CASES / "ours", target)
        return target

    def test_run_at_the_default_rise(self):
        chosen, others = default_rise(tt_runs(CASES / "ours", "vftlp"))
        self.assertEqual([run.folder for run in chosen], ["tt"])
        self.assertEqual(chosen[0].figure("vpeak"), 1.239253)
        self.assertEqual([run.folder for run in others], ["tt_rise_ns_0.1"])

    def test_at_of_the_default_rise_is_taken(self):
        out = self.copy()
        shutil.rmtree(out / "spec" / "vftlp" / "tt")
        run = out / "spec" / "vftlp" / "tt_rise_ns_1.8"
        shutil.copytree(out / "spec" / "vftlp" / "tt_rise_ns_0.1", run)
        (run / "run.sp").write_text((run / "run.sp").read_text().replace("rise_ns=0.1", "rise_ns=1.8"))
        chosen, others = default_rise(tt_runs(out, "vftlp"))
        self.assertEqual([run.folder for run in chosen], ["tt_rise_ns_1.8"])
        self.assertEqual([run.folder for run in others], ["tt_rise_ns_0.1"])

    def test_no_or_two_default_runs_fail(self):
        out = self.copy()
        shutil.rmtree(out / "spec" / "vftlp" / "tt")
        with self.assertRaises(RunError):
            default_rise(tt_runs(out, "vftlp"))
        out = self.copy()
        shutil.copytree(out / "spec" / "vftlp" / "tt", out / "spec" / "vftlp" / "tt_rise_ns_1.8")
        with self.assertRaises(RunError):
            default_rise(tt_runs(out, "vftlp"))

    def test_garbled_rise_fails(self):
        out = self.copy()
        deck = out / "spec" / "vftlp" / "tt_rise_ns_0.1" / "run.sp"
        self.assertIn("rise_ns=0.1\n.end", deck.read_text())
        deck.write_text(deck.read_text().replace("rise_ns=0.1\n.end", "rise_ns=fast\n.end"))
        with self.assertRaises(RunError):
            default_rise(tt_runs(out, "vftlp"))


class Limits(unittest.TestCase):
    ROWS = [{"name": "hbm_peak", "figure": "hbm.vpeak", "max": 2.4},
            {"name": "hbm_peak_typ", "figure": "hbm.vpeak", "max": 2.0, "corners": ["tt"], "stretch": True},
            {"name": "tlp_mean", "figure": "tlp.vmean", "max": 2.2}]

    def test_each_clamp_against_the_rows(self):
        text = limit_words({"hbm.vpeak": (1.3, 7.56), "tlp.vmean": (1.22, 6.67)}, self.ROWS)
        self.assertIn("(hbm_peak at most 2.4 V, tlp_mean at most 2.2 V)", text)
        self.assertIn("fatfet_clamp meets every one and the kit clamp misses every one", text)

    def test_misses_in_both_orders(self):
        text = limit_words({"hbm.vpeak": (2.5, 2.1), "tlp.vmean": (1.2, 2.3)}, self.ROWS)
        self.assertIn("fatfet_clamp misses hbm_peak and the kit clamp misses tlp_mean", text)
        text = limit_words({"hbm.vpeak": (2.1, 2.5), "tlp.vmean": (2.3, 1.2)}, self.ROWS)
        self.assertIn("fatfet_clamp misses tlp_mean and the kit clamp misses hbm_peak", text)

    def test_figure_without_a_row_fails(self):
        with self.assertRaises(RunError):
            limit_words({"vftlp.vpeak": (1.3, 6.7)}, self.ROWS)


class Areas(unittest.TestCase):
    def test_lef_size_of_the_named_macro(self):
        text = (CASES / "pad.lef").read_text()
        self.assertEqual(lef_size(text, "sg13g2_IOPadVdd"), (75.0, 160.0))
        self.assertEqual(lef_size(text, "sg13g2_IOPadIn"), (80.0, 180.0))

    def test_lef_without_macro_or_size_fails(self):
        text = (CASES / "pad.lef").read_text()
        with self.assertRaises(RunError):
            lef_size(text, "sg13g2_IOPadVss")
        with self.assertRaises(RunError):
            lef_size(text.replace("SIZE 75.000 BY 160.000 ;", ""), "sg13g2_IOPadVdd")
        with self.assertRaises(RunError):
            lef_size(text.replace("SIZE 75.000 BY", "SIZE x BY"), "sg13g2_IOPadVdd")

    def test_mim_plates(self):
        text = ("XC1 DET VSS cap_cmim w=41e-6 l=41e-6 m=1\n"
                "XC2 A B cap_cmim w=10e-6 l=5e-6 m=2\n"
                "XR1 VDD DET VSS rppd w=0.5e-6 l=385e-6 m=1 b=0\n")
        self.assertAlmostEqual(mim_area_um2(text), 1681.0 + 100.0, places=6)
        with self.assertRaises(RunError):
            mim_area_um2("XC1 A B cap_cmim w=41e-6 m=1\n")

    def test_spice_numbers(self):
        self.assertAlmostEqual(spice_number("0.64um", "l"), 0.64e-6)
        self.assertAlmostEqual(spice_number("2meg", "r"), 2e6)
        self.assertAlmostEqual(spice_number("3m", "r"), 3e-3)
        self.assertAlmostEqual(plate_um2("XD a b dantenna l=0.64um w=0.48um"), 0.3072)
        with self.assertRaises(RunError):
            spice_number("um", "l")


if __name__ == "__main__":
    unittest.main()
