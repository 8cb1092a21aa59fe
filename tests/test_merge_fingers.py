"""Known answers, unequal fingers in both orders, and bad input for layout/merge_fingers.py."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* extracted
.subckt cell a b g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=8 l=0.5
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=1.5k pd=5 as=0.5 ps=3 w=8 l=0.5
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=8 l=0.5
X3 b g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=8 l=0.5
X4 a b vss sky130_fd_pr__res_high_po_1p41 l=3.2
Cw0 a b 1.5e-15
.ends cell
"""


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X") and "fet" in line:
            fields = line.split()
            found[fields[0]] = dict(item.split("=") for item in fields[6:])
    return found


class MergeFingers(unittest.TestCase):
    def test_parallel_fingers_become_one_device(self):
        merged, before, after = merge_fingers.merge(NETLIST.splitlines())
        self.assertEqual((before, after), (4, 2))
        found = devices(merged)
        self.assertEqual(set(found), {"X0", "X3"})
        self.assertEqual(found["X0"]["nf"], "3")
        self.assertAlmostEqual(float(found["X0"]["w"]), 24)
        self.assertAlmostEqual(float(found["X0"]["ad"]), 1502)
        self.assertAlmostEqual(float(found["X0"]["ps"]), 15)
        self.assertEqual(found["X3"]["nf"], "1")
        self.assertIn("X4 a b vss sky130_fd_pr__res_high_po_1p41 l=3.2", merged)
        self.assertIn("Cw0 a b 1.5e-15", merged)

    def test_unequal_fingers_stay_apart_in_either_order(self):
        wide = "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=8 l=0.5"
        narrow = "X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.5"
        for lines in ([wide, narrow], [narrow, wide]):
            merged, before, after = merge_fingers.merge(lines)
            self.assertEqual((before, after), (2, 2))
            widths = sorted(float(device["w"]) for device in devices(merged).values())
            self.assertEqual(widths, [4, 8])

    def test_finger_without_width_fails(self):
        with self.assertRaises(merge_fingers.Unusable):
            merge_fingers.merge(["X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 l=0.5"])

    def test_garbled_number_fails(self):
        with self.assertRaises(merge_fingers.Unusable):
            merge_fingers.merge(["X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1x pd=4 as=2 ps=6 w=8 l=0.5"])

    def test_missing_or_empty_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "merged.spice"
            with self.assertRaises(SystemExit):
                merge_fingers.main([str(Path(folder) / "absent.spice"), str(target)])
            empty = Path(folder) / "empty.spice"
            empty.write_text("* nothing\n")
            with self.assertRaises(SystemExit):
                merge_fingers.main([str(empty), str(target)])
            self.assertFalse(target.exists())


if __name__ == "__main__":
    unittest.main()
