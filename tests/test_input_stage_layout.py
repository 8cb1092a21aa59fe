"""Matching, diffusion ends and current sizing of layout/input_stage.py."""

import re
import sys
import unittest
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import devices  # noqa: E402
import input_stage  # noqa: E402

SCHEMATIC = ROOT / "circuit" / "input_stage.spice"


def rows_by_name():
    return {row.name: row for row in input_stage.build()}


def diffusion_ends(row, gate):
    """Sorted (near, far) diffusion distances of every finger under gate."""
    diffs = [s for s in row.shapes if s[0] == "diff"]
    ends = []
    for (x1, x2), net in row.spans:
        if net != gate:
            continue
        box = [d for d in diffs if d[1] <= x1 and x2 <= d[3]]
        assert len(box) == 1
        left, right = x1 - box[0][1], box[0][3] - x2
        ends.append((round(min(left, right), 3), round(max(left, right), 3)))
    return sorted(ends)


class Pairs(unittest.TestCase):
    def test_centroids_coincide(self):
        rows = rows_by_name()
        for name, gates in (("pair", ("inp", "inn")), ("auxiliary", ("auxp", "auxn"))):
            a, b = input_stage.gate_centroids(rows[name], *gates)
            self.assertAlmostEqual(a, b, delta=0.01, msg=name)

    def test_finger_counts(self):
        rows = rows_by_name()
        for name, gates, count in (("pair", ("inp", "inn"), 15), ("auxiliary", ("auxp", "auxn"), 5)):
            for gate in gates:
                self.assertEqual(len(diffusion_ends(rows[name], gate)), count, msg=gate)

    def test_same_diffusion_ends_on_both_sides(self):
        rows = rows_by_name()
        for name, (a, b) in (("pair", ("inp", "inn")), ("auxiliary", ("auxp", "auxn"))):
            self.assertEqual(diffusion_ends(rows[name], a), diffusion_ends(rows[name], b), msg=name)

    def test_every_matched_finger_has_a_gate_beyond_it(self):
        # a dummy finger on the same diffusion ends every island, so no matched finger lies
        # within one strip of a diffusion end
        rows = rows_by_name()
        for name, gates in (("pair", ("inp", "inn")), ("auxiliary", ("auxp", "auxn")), ("tails", ("ib",))):
            for gate in gates:
                nearest = min(near for near, _ in diffusion_ends(rows[name], gate))
                self.assertGreater(nearest, 0.6, msg=f"{name} {gate}")

    def test_unbalanced_half_is_refused(self):
        pair = ("nlvt", 6, 0.15)
        lone = input_stage.fet(pair, ["sa", "outn", "sa"], ["inp"] * 2, 0.1, "vss", 0.32)
        with self.assertRaises(SystemExit):
            input_stage.pair_row("lone", [lone, lone], 1, "inp", "inn")


class Dummies(unittest.TestCase):
    def test_default_dummy_is_shorted_and_outer_goes_to_the_rail(self):
        for outer, ends in ((None, ("d", "s")), ("vss", ("vss", "vss"))):
            row = devices.Row("one")
            devices.island(row, "n", 1.0, 0.15, ["d", "g1", "s"], ["a", "b"], dummy="vss", outer=outer)
            first, last = row.fingers[0], row.fingers[-1]
            self.assertEqual((first[0], first[1], first[2]), ("vss", ends[0], "d"), msg=outer)
            self.assertEqual((last[0], last[1], last[2]), ("vss", "s", ends[1]), msg=outer)

    def test_matched_islands_end_in_off_dummies(self):
        rows = rows_by_name()
        for name in ("pair", "auxiliary"):
            dummies = [f for f in rows[name].fingers if f[0] == "vss"]
            self.assertTrue(dummies, msg=name)
            for gate, left, right, *_ in dummies:
                self.assertEqual(sorted((left == "vss", right == "vss")), [False, True], msg=f"{name} {left} {right}")

    def test_schematic_carries_the_drawn_dummies(self):
        rows = rows_by_name()
        drawn = Counter()
        for name in ("pair", "auxiliary"):
            for gate, left, right, *_ in rows[name].fingers:
                if gate == "vss":
                    drawn[left if right == "vss" else right] += 1
        wanted = Counter()
        for line in SCHEMATIC.read_text().splitlines():
            match = re.match(r"XD[PX]\d+ (\S+) (\S+) (\S+) (\S+) ", line)
            if match:
                drain, gate, source, bulk = match.groups()
                self.assertEqual((gate, source, bulk), ("vss", "vss", "vss"), msg=line)
                wanted[drain] += 1
        self.assertEqual(drawn, wanted)


class Sources(unittest.TestCase):
    def test_sources_take_the_tracks_next_to_the_row(self):
        nets = {"outn", "outp", "sa", "sb", "xa", "xb", "vss"}
        self.assertEqual(input_stage.order(nets, "up")[:2], ["sa", "sb"])
        self.assertEqual(input_stage.order(nets, "down")[-2:], ["sa", "sb"])
        self.assertEqual(input_stage.order({"outn", "outp", "vss"}, "up"), ["outn", "vss", "outp"])

    def test_source_tracks_in_every_channel(self):
        rows = input_stage.build()
        channels, _ = input_stage.assemble(rows)
        for index, tracks in enumerate(channels):
            for zone in ("up", "down"):
                nets = [t.net for t in tracks if t.zone in (zone, "shield")]
                signal = [t.net for t in tracks if t.zone == zone]
                if "sa" not in signal:
                    continue
                near = nets[:3] if zone == "up" else nets[-3:]
                self.assertEqual(near, ["sa", "vss", "sb"], msg=f"channel {index} {zone}: {nets}")


class OutputCapacitors(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cell = input_stage.drawn()
        layout = cell.layout
        cls.capm = [s.bbox() for s in cell.top.shapes(layout.layer(89, 44)).each()]
        cls.via2 = [s.bbox() for s in cell.top.shapes(layout.layer(69, 44)).each()]

    def test_two_mirrored_capacitors_of_the_schematic_size(self):
        sizes = re.findall(r"^XCP[AB] \S+ \S+ sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)", SCHEMATIC.read_text(), re.M)
        self.assertEqual(len(sizes), 2)
        self.assertEqual(len(self.capm), 2)
        left, right = sorted(self.capm, key=lambda b: b.left)
        self.assertEqual((left.left, left.right), (-right.right, -right.left))
        self.assertEqual((left.bottom, left.top), (right.bottom, right.top))
        for (w, l), box in zip(sizes, (left, right)):
            self.assertAlmostEqual(box.width() / 1000, float(w), places=3)
            self.assertAlmostEqual(box.height() / 1000, float(l), places=3)

    def test_no_via2_near_a_capacitor(self):
        for cap in self.capm:
            keep = cap.enlarged(100, 100)
            self.assertFalse([v for v in self.via2 if v.overlaps(keep)], msg=str(cap))


class Currents(unittest.TestCase):
    def test_derated_limits(self):
        self.assertAlmostEqual(input_stage.limit("via2"), 0.1776, places=6)
        self.assertAlmostEqual(input_stage.limit("met2"), 1.036, places=6)
        self.assertAlmostEqual(input_stage.limit("via1"), 0.1073, places=6)

    def test_cut_counts(self):
        self.assertEqual(input_stage.cuts_needed(2.16, "via2"), 13)
        self.assertEqual(input_stage.cuts_needed(0.1776, "via2"), 1)
        self.assertEqual(input_stage.cuts_needed(0.18, "via2"), 2)
        self.assertEqual(input_stage.cuts_needed(0.0, "via1"), 1)

    def test_strip_currents(self):
        rows = rows_by_name()
        pair = rows["pair"]
        currents = [pair.current.get(i, 0.0) for i, t in enumerate(pair.terminals) if t[0] == "outn"]
        self.assertAlmostEqual(sum(currents), 1.2 * input_stage.SCALE, places=6)
        self.assertAlmostEqual(max(currents), 2 * 1.2 * input_stage.SCALE / 15, places=6)

    def test_pieces_follow_the_spine(self):
        class Stubs:
            def __init__(self, net, xs, current):
                self.net, self.zone, self.current = net, "up", sum(current)
                self.stubs = [(x, 0.0, 0.32, c, None) for x, c in zip(xs, current)]
                self.y, self.width = 0.0, 1.0

        for currents in ((1.0, 0.2), (0.2, 1.0)):
            track = Stubs("sa", [-5.0, 5.0], currents)
            spine = input_stage.Spine("sa", 0.0, -1.0, 1.0, 0.4)
            sizes = input_stage.sizing([[track]], [spine])
            self.assertAlmostEqual(sizes[0][("up", "sa")][0], 1.0, places=6)

    def test_layout_meets_the_limits(self):
        # draw refuses a track, stub or via array short of its current
        cell = input_stage.drawn()
        box = cell.top.bbox()
        self.assertGreater(box.width(), 0)


if __name__ == "__main__":
    unittest.main()
