"""Known answers, pairs in both orders, and bad input for bench/cell_caps.py."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import cell_caps  # noqa: E402

NETLIST = """* extracted
.subckt other xa xb
C0 xa vss 1e-12
.ends other
.subckt gain_cell xa xb outp outn
C1 xa vss 10e-15
C2 xa outn 5f
C3 xb vss 12e-15
C4 outp vss 0.02p
C5 outn vss 15e-15
X0 outn xa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends gain_cell
"""


class CellCaps(unittest.TestCase):
    def test_known_totals(self):
        totals = cell_caps.node_capacitance(NETLIST.splitlines())
        self.assertAlmostEqual(totals["xa"], 15e-15)
        self.assertAlmostEqual(totals["xb"], 12e-15)
        self.assertAlmostEqual(totals["outn"], 20e-15)
        self.assertAlmostEqual(totals["outp"], 20e-15)

    def test_mismatch_in_either_order(self):
        for first, second in ((15e-15, 12e-15), (12e-15, 15e-15)):
            totals = {"xa": first, "xb": second, "outn": 20e-15, "outp": 20e-15}
            pairs, worst = cell_caps.mismatch(totals, [("xa", "xb"), ("outn", "outp")])
            self.assertAlmostEqual(pairs[("xa", "xb")], 25.0)
            self.assertEqual(worst, ("xa", "xb"))

    def test_worst_pair_in_either_order(self):
        totals = {"xa": 10e-15, "xb": 11e-15, "outn": 20e-15, "outp": 24e-15}
        for order in ([("xa", "xb"), ("outn", "outp")], [("outn", "outp"), ("xa", "xb")]):
            pairs, worst = cell_caps.mismatch(totals, order)
            self.assertEqual(worst, ("outn", "outp"))
            self.assertAlmostEqual(pairs[worst], 20.0)

    def test_missing_net_fails(self):
        with self.assertRaises(cell_caps.Unusable):
            cell_caps.mismatch({"xa": 1e-15}, [("xa", "xb")])

    def test_garbled_value_fails(self):
        with self.assertRaises(cell_caps.Unusable):
            cell_caps.node_capacitance(NETLIST.replace("12e-15", "12x").splitlines())

    def test_no_cell_or_no_capacitor_fails(self):
        with self.assertRaises(cell_caps.Unusable):
            cell_caps.node_capacitance(NETLIST.replace("gain_cell", "cell").splitlines())
        bare = [line for line in NETLIST.splitlines() if not line.startswith("C")]
        with self.assertRaises(cell_caps.Unusable):
            cell_caps.node_capacitance(bare)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(cell_caps.main([os.path.join(folder, "absent.spice")]), 1)


if __name__ == "__main__":
    unittest.main()
