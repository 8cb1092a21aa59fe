"""Finger patterns, strap currents and a missing track for layout/output_buffer.py."""

import sys
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import output_buffer  # noqa: E402
from devices import Cell  # noqa: E402


def distances(pattern):
    """Each side's fingers as (fingers to the nearer end, to the farther end), dummies included."""
    sides = [side for side in pattern for _ in range(2)]
    count = len(sides) + 2
    found = {"A": [], "B": []}
    for index, side in enumerate(sides, start=1):
        found[side].append(tuple(sorted((index, count - 1 - index))))
    return {side: sorted(pairs) for side, pairs in found.items()}


class Patterns(unittest.TestCase):
    def test_both_sides_see_the_same_diffusion_ends(self):
        for half in ("ABBAB", "ABBAABBAAB"):
            pattern = output_buffer.mirrored(half)
            found = distances(pattern)
            self.assertEqual(len(found["A"]), len(found["B"]))
            self.assertEqual(found["A"], found["B"])

    def test_a_plain_common_centroid_would_not(self):
        found = distances("ABBA" * 5)
        self.assertNotEqual(found["A"], found["B"])

    def test_mirror_swaps_the_sides(self):
        self.assertEqual(output_buffer.mirrored("AAB"), "AABABB")


class Currents(unittest.TestCase):
    def test_one_spine(self):
        terminals = [(-3.0, 1.0), (-1.0, 1.0), (2.0, -0.5), (4.0, -0.25)]
        self.assertAlmostEqual(output_buffer.track_current(terminals, [0.0]), 2.0)
        self.assertAlmostEqual(output_buffer.track_current(list(reversed(terminals)), [0.0]), 2.0)

    def test_opposite_currents_cancel_along_a_track(self):
        terminals = [(-3.0, 1.0), (-2.0, -0.75), (3.0, -0.5), (2.0, 1.5)]
        self.assertAlmostEqual(output_buffer.track_current(terminals, [0.0]), 1.0)

    def test_between_two_spines_every_terminal_counts(self):
        terminals = [(-10.0, 0.5), (-1.0, 1.0), (1.0, -1.0), (10.0, 0.25)]
        self.assertAlmostEqual(output_buffer.track_current(terminals, [-5.0, 5.0]), 2.0)

    def test_sizes_at_125_c(self):
        self.assertEqual(output_buffer.cuts_for(0.27, "via1"), 3)
        self.assertEqual(output_buffer.cuts_for(2.7, "via2"), 16)
        self.assertAlmostEqual(output_buffer.width_for(2.7, "met2", 0.32), 2.65)
        self.assertAlmostEqual(output_buffer.width_for(0.01, "met2", 0.32), 0.32)
        self.assertAlmostEqual(output_buffer.spine_width("vdd"), 2.15)


class Drawing(unittest.TestCase):
    def test_every_strip_current_is_a_finger_multiple(self):
        currents = {}
        output_buffer.build(currents)
        follower = [abs(value) for (row, net, _), value in currents.items() if row == "followers" and net == "outp"]
        self.assertEqual(len(follower), 10)
        self.assertAlmostEqual(sum(follower), 2.7)
        sinks = sum(abs(value) for (row, net, _), value in currents.items() if row.startswith("sinks") and net == "outn")
        self.assertAlmostEqual(sinks, 2.7)

    def test_a_net_without_a_track_stops_the_drawing(self):
        channels = [list(levels) for levels in output_buffer.CHANNELS]
        channels[0] = [["outp"], ["vss"], ["outn"]]
        currents = {}
        rows = output_buffer.build(currents)
        with mock.patch.object(output_buffer, "CHANNELS", channels):
            with self.assertRaises(SystemExit):
                output_buffer.assemble(Cell("output_buffer"), rows, currents)


if __name__ == "__main__":
    unittest.main()
