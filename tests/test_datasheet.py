"""Tests of the datasheet's table maker."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402
from measure import Unusable  # noqa: E402


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class Worst(unittest.TestCase):
    def test_least_under_a_minimum_in_either_order(self):
        spec = {"min": 28}
        self.assertEqual(datasheet.worst(spec, [33.9, 37.7]), 33.9)
        self.assertEqual(datasheet.worst(spec, [37.7, 33.9]), 33.9)

    def test_greatest_under_a_maximum_in_either_order(self):
        spec = {"max": 1.5}
        self.assertEqual(datasheet.worst(spec, [0.9, 1.3]), 1.3)
        self.assertEqual(datasheet.worst(spec, [1.3, 0.9]), 1.3)

    def test_nothing_measured(self):
        self.assertIsNone(datasheet.worst({"max": 1}, []))


class Values(unittest.TestCase):
    def test_known_table(self):
        path = write("row,where,value,unit,netlist\n"
                     "gain_top,tt,37.69,dB,schematic\n"
                     "gain_top,ss_hot,36.34,dB,schematic\n"
                     "offset,tt sample 3,7.25,mV,schematic\n"
                     "offset,tt sample 4,1.5,mV,schematic\n")
        values = datasheet.read_values(path)
        self.assertEqual(values["gain_top"], {"tt": 37.69, "ss_hot": 36.34})
        rows = [{"name": "offset", "figure": "offset.vos_mv", "max": 15, "unit": "mV"},
                {"name": "gain_top", "figure": "ac.gain_top_db", "min": 28, "unit": "dB"}]
        table = datasheet.results_table(rows, values)
        self.assertIn("     - 7.25\n", table)
        self.assertIn("worst of 2 samples", table)
        self.assertIn("     - 36.3\n", table)

    def test_missing_file_fails(self):
        with self.assertRaises(Unusable):
            datasheet.read_values("/nonexistent/values.csv")

    def test_garbled_value_fails(self):
        path = write("row,where,value,unit,netlist\ngain_top,tt,thirty,dB,schematic\n")
        with self.assertRaises(Unusable):
            datasheet.read_values(path)

    def test_wrong_columns_fail(self):
        path = write("name,corner,number\ngain_top,tt,37\n")
        with self.assertRaises(Unusable):
            datasheet.read_values(path)


if __name__ == "__main__":
    unittest.main()
