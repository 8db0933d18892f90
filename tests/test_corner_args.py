import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from corner_args import corner_args  # noqa: E402

CORNERS = [
    {"name": "tt", "process": "tt", "temp": 25},
    {"name": "ss_hot", "process": "ss", "temp": 125},
    {"name": "ss_cold", "process": "ss", "temp": -40},
    {"name": "ff_hot", "process": "ff", "temp": 125},
]


class CornerArgs(unittest.TestCase):
    def test_named_corner(self):
        self.assertEqual(corner_args(CORNERS, "ff_hot", None), ["--corner", "ff_hot"])

    def test_process_and_temperature(self):
        self.assertEqual(corner_args(CORNERS, "ss", 125), ["--corner", "ss_hot"])
        self.assertEqual(corner_args(CORNERS, "ss", -40), ["--corner", "ss_cold"])

    def test_order_of_corners_does_not_matter(self):
        reversed_corners = list(reversed(CORNERS))
        self.assertEqual(corner_args(reversed_corners, "ss", 100), ["--corner", "ss_hot", "--at", "temp=100"])
        self.assertEqual(corner_args(CORNERS, "ss", 100), ["--corner", "ss_hot", "--at", "temp=100"])

    def test_other_temperature_is_passed_on(self):
        self.assertEqual(corner_args(CORNERS, "tt", 125), ["--corner", "tt", "--at", "temp=125"])

    def test_unknown_corner_fails(self):
        with self.assertRaises(ValueError):
            corner_args(CORNERS, "nokit_corner", 25)

    def test_process_without_temperature_fails(self):
        with self.assertRaises(ValueError):
            corner_args(CORNERS, "ss", None)

    def test_command_line_errors(self):
        script = ROOT / "scripts" / "corner_args.py"
        limits = ROOT / "signoff" / "fatfet_clamp.limits.toml"
        for arguments in (["xx", "25"], ["ss", "hot"], ["tt", "300"]):
            result = subprocess.run([sys.executable, str(script), str(limits), *arguments],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 1, arguments)
            self.assertTrue(result.stderr.startswith("error: "), result.stderr)
            self.assertEqual(len(result.stderr.strip().splitlines()), 1)


if __name__ == "__main__":
    unittest.main()
