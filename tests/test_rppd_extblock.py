import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import rppd_extblock  # noqa: E402

GATPOLY = (5, 0)
POLYRES = (128, 0)


def resistor_layout(names):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name in names:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*GATPOLY)).insert(db.DBox(-0.25, -1.5, 0.25, 1.5))
        cell.shapes(layout.layer(*POLYRES)).insert(db.DBox(-0.25, -1.0, 0.25, 1.0))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    return layout


def box_of(layout, name, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return None
    region = db.Region(layout.cell(name).shapes(index))
    return None if region.is_empty() else region.bbox().to_dtype(layout.dbu)


class Mend(unittest.TestCase):
    def test_rhigh_gets_extblock_and_wider_nsd(self):
        layout = resistor_layout(["rhigh_A1"])
        self.assertEqual(rppd_extblock.mend(layout), ["rhigh_A1"])
        self.assertEqual(box_of(layout, "rhigh_A1", rppd_extblock.EXTBLOCK), db.DBox(-0.43, -1.68, 0.43, 1.68))
        self.assertEqual(box_of(layout, "rhigh_A1", rppd_extblock.NSD), db.DBox(-0.48, -1.73, 0.48, 1.73))

    def test_rhigh_without_guard_ring_gets_nsd_of_its_psd(self):
        layout = resistor_layout(["rhigh_E5"])
        cell = layout.cell("rhigh_E5")
        cell.shapes(layout.layer(*rppd_extblock.PSD)).insert(db.DBox(-0.43, -1.68, 0.43, 1.68))
        self.assertEqual(rppd_extblock.mend(layout), ["rhigh_E5"])
        self.assertEqual(box_of(layout, "rhigh_E5", rppd_extblock.NSD), db.DBox(-0.43, -1.68, 0.43, 1.68))

    def test_rhigh_with_guard_ring_keeps_wider_nsd(self):
        layout = resistor_layout(["rhigh_F6"])
        cell = layout.cell("rhigh_F6")
        cell.shapes(layout.layer(*rppd_extblock.PSD)).insert(db.DBox(-1.5, -3, 1.5, 3))
        self.assertEqual(rppd_extblock.mend(layout), ["rhigh_F6"])
        self.assertEqual(box_of(layout, "rhigh_F6", rppd_extblock.NSD), db.DBox(-0.48, -1.73, 0.48, 1.73))

    def test_rppd_gets_extblock_only(self):
        layout = resistor_layout(["rppd_B2", "sg13_lv_nmos_C3"])
        self.assertEqual(rppd_extblock.mend(layout), ["rppd_B2"])
        self.assertEqual(box_of(layout, "rppd_B2", rppd_extblock.EXTBLOCK), db.DBox(-0.43, -1.68, 0.43, 1.68))
        self.assertIsNone(box_of(layout, "rppd_B2", rppd_extblock.NSD))
        self.assertIsNone(box_of(layout, "sg13_lv_nmos_C3", rppd_extblock.EXTBLOCK))

    def test_bars_side_by_side_share_one_extblock(self):
        layout = resistor_layout([])
        cell = layout.create_cell("rppd_D4")
        for x in (0.0, 0.98):
            cell.shapes(layout.layer(*GATPOLY)).insert(db.DBox(x - 0.25, -1.5, x + 0.25, 1.5))
        self.assertEqual(rppd_extblock.mend(layout), ["rppd_D4"])
        extblock = db.Region(cell.shapes(layout.find_layer(*rppd_extblock.EXTBLOCK)))
        self.assertEqual(extblock.count(), 1)
        self.assertEqual(extblock.bbox().to_dtype(layout.dbu), db.DBox(-0.43, -1.68, 1.41, 1.68))

    def test_drawn_layers_are_kept(self):
        layout = resistor_layout(["rhigh_A1"])
        cell = layout.cell("rhigh_A1")
        cell.shapes(layout.layer(*rppd_extblock.EXTBLOCK)).insert(db.DBox(-1, -2, 1, 2))
        self.assertEqual(rppd_extblock.mend(layout), ["rhigh_A1"])
        self.assertEqual(box_of(layout, "rhigh_A1", rppd_extblock.EXTBLOCK), db.DBox(-1, -2, 1, 2))
        self.assertEqual(box_of(layout, "rhigh_A1", rppd_extblock.NSD), db.DBox(-0.48, -1.73, 0.48, 1.73))
        self.assertEqual(rppd_extblock.mend(layout), [])

    def test_resistor_without_poly_fails(self):
        layout = db.Layout()
        layout.create_cell("rhigh_empty")
        with self.assertRaises(ValueError):
            rppd_extblock.mend(layout)

    def test_missing_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = pathlib.Path(folder) / "garbled.gds"
            garbled.write_bytes(b"not a gds stream")
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(rppd_extblock.main([str(pathlib.Path(folder) / "missing.gds")]), 1)
                self.assertEqual(rppd_extblock.main([str(garbled)]), 1)

    def test_file_is_rewritten(self):
        with tempfile.TemporaryDirectory() as folder:
            path = str(pathlib.Path(folder) / "r.gds")
            resistor_layout(["rhigh_A1"]).write(path)
            self.assertEqual(rppd_extblock.main([path]), 0)
            layout = db.Layout()
            layout.read(path)
            self.assertEqual(box_of(layout, "rhigh_A1", rppd_extblock.NSD), db.DBox(-0.48, -1.73, 0.48, 1.73))


if __name__ == "__main__":
    unittest.main()
