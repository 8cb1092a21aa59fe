"""Known answers, unequal fingers in both orders, the finger check against the schematic, and bad
input for layout/merge_fingers.py."""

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


SCHEMATIC = """* schematic
.subckt cell a b g vss
XM1 a g vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=3 ad=1 as=1 pd=1 ps=1 ; three fingers
XM2 b g vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=1 as=1 pd=1 ps=1
XR1 a b vss sky130_fd_pr__res_high_po w=1.41 l=3.2
.ends cell
"""


class FingerCheck(unittest.TestCase):
    def merged(self, netlist=NETLIST):
        return merge_fingers.subcircuit(merge_fingers.merge(netlist.splitlines())[0], "cell")

    def test_same_fingers_pass(self):
        merge_fingers.compare(self.merged(), merge_fingers.subcircuit(SCHEMATIC.splitlines(), "cell"))

    def test_net_names_in_either_case_pass(self):
        schematic = SCHEMATIC.replace("XM2 b g vss vss", "XM2 B G VSS vss")
        merge_fingers.compare(self.merged(), merge_fingers.subcircuit(schematic.splitlines(), "cell"))

    def test_finger_width_within_one_percent_passes(self):
        schematic = SCHEMATIC.replace("W=24 L=0.5 nf=3", "W=24.1 L=0.5 nf=3")
        merge_fingers.compare(self.merged(), merge_fingers.subcircuit(schematic.splitlines(), "cell"))

    def test_same_width_in_other_fingers_fails_in_either_order(self):
        # 24 um as three 8 um fingers against two 12 um or six 4 um, in the schematic and in the layout
        for schematic in (SCHEMATIC.replace("W=24 L=0.5 nf=3", "W=24 L=0.5 nf=2"),
                          SCHEMATIC.replace("W=24 L=0.5 nf=3", "W=24 L=0.5 nf=6")):
            with self.assertRaises(merge_fingers.Unusable):
                merge_fingers.compare(self.merged(), merge_fingers.subcircuit(schematic.splitlines(), "cell"))
        wide = NETLIST.replace("X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=8",
                               "X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4")
        with self.assertRaises(merge_fingers.Unusable):
            merge_fingers.compare(self.merged(wide), merge_fingers.subcircuit(SCHEMATIC.splitlines(), "cell"))

    def test_device_missing_from_either_side_fails(self):
        schematic = SCHEMATIC.replace("XM2 b g", "XM2 b vss")
        with self.assertRaises(merge_fingers.Unusable):
            merge_fingers.compare(self.merged(), merge_fingers.subcircuit(schematic.splitlines(), "cell"))

    def test_garbled_schematic_fails(self):
        with self.assertRaises(merge_fingers.Unusable):
            merge_fingers.fingers(["XM1 a g vss vss sky130_fd_pr__nfet_01v8 W=2x4 L=0.5 nf=3"], "w", "l")
        with self.assertRaises(merge_fingers.Unusable):
            merge_fingers.subcircuit(["* nothing"], "cell")

    def test_missing_schematic_or_mismatch_stops_the_build(self):
        with tempfile.TemporaryDirectory() as folder:
            extracted = Path(folder) / "extracted.spice"
            extracted.write_text(NETLIST)
            target = Path(folder) / "merged.spice"
            with self.assertRaises(SystemExit):
                merge_fingers.main([str(extracted), str(target), str(Path(folder) / "absent.spice")])
            schematic = Path(folder) / "schematic.spice"
            schematic.write_text(SCHEMATIC.replace("nf=3", "nf=2"))
            with self.assertRaises(SystemExit):
                merge_fingers.main([str(extracted), str(target), str(schematic)])
            self.assertFalse(target.exists())
            schematic.write_text(SCHEMATIC)
            merge_fingers.main([str(extracted), str(target), str(schematic)])
            self.assertTrue(target.exists())


if __name__ == "__main__":
    unittest.main()
