"""Matching, diffusion ends and current sizing of layout/input_stage.py."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import input_stage  # noqa: E402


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
