"""Known answers and bad input for bench/block_measure.py."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_measure  # noqa: E402
from measure import Unusable  # noqa: E402
from test_measure import write  # noqa: E402


def stepped_record(cell3_gains_db, step=20e-12):
    """Segments of a 100 MHz sine whose amplitude steps by 1.35 at cell 2's input. Cell 2 has
    6 dB, cell 3 the gain given per segment, the buffer -1 dB. One device's current swings by
    half its rest value in the last segment."""
    segment = block_measure.SEGMENT
    count = len(cell3_gains_db)
    rows = []
    for k in range(int(round(count * segment / step)) + 1):
        t = k * step
        index = min(int(t / segment), count - 1)
        amplitude = 2e-3 * 1.35 ** index
        wave = math.sin(2 * math.pi * block_measure.FREQUENCY * t)
        i_in = amplitude * wave
        i_c3 = 2 * i_in
        i_bf = 10 ** (cell3_gains_db[index] / 20) * i_c3
        o_bf = 10 ** (-1 / 20) * i_bf
        swing = 0.5 if index == count - 1 else 0.1
        rows.append((t, i_in, i_c3, i_bf, o_bf, 1e-3 * (1 + swing * wave), 2e-3))
    return ["time", "i_in", "i_c3", "i_bf", "o_bf", "c3_m1", "c3_m2"], rows


class Crossing(unittest.TestCase):
    def test_known_point(self):
        self.assertAlmostEqual(block_measure.crossing([1, 2, 4, 8], [0, 0.5, 1.5, 3]), 2 * math.sqrt(2), places=9)

    def test_never_reached(self):
        self.assertIsNone(block_measure.crossing([1, 2, 4], [0, 0.2, 0.4]))


class Cell3(unittest.TestCase):
    def test_stage_that_compresses(self):
        gains = [10, 10, 10, 9.5, 9.0, 8.0]
        names, rows = stepped_record(gains)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "block_cell3")
            write(path, names, rows)
            figures = block_measure.cell3(path)
        # Cell 3 loses exactly 1 dB at segment 4, where its input is 4 mV * 1.35^4 peak.
        self.assertAlmostEqual(figures["cell3_in_p1db_mvppd"], 2 * 4 * 1.35 ** 4, delta=0.05)
        self.assertAlmostEqual(figures["cell3_gain_db"], 10, delta=0.01)
        self.assertAlmostEqual(figures["cell2_gain_db"], 20 * math.log10(2), delta=0.01)
        self.assertAlmostEqual(figures["buffer_gain_db"], -1, delta=0.01)
        self.assertNotIn("cell2_out_p1db_mvppd", figures)

    def test_missing_and_garbled_input_fail(self):
        with self.assertRaises(Unusable):
            block_measure.cell3("/nonexistent/block_cell3")
        names, rows = stepped_record([10, 10, 9])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "block_cell3")
            write(path, [name for name in names if name != "i_bf"], [row[:3] + row[4:] for row in rows])
            with self.assertRaises(Unusable):
                block_measure.cell3(path)
            self.assertEqual(block_measure.main(["cell3", str(Path(folder, "none"))]), 1)


if __name__ == "__main__":
    unittest.main()
