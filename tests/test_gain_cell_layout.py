"""Diffusion ends of the drawn gain cell: both halves of every matched pair see the same set of
distances to their island's ends, and every island ends in dummies on its own diffusion."""

import sys
import unittest
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import gain_cell  # noqa: E402

# (gate, channel nets) of each half
PAIRS = [
    (("inp", {"xa", "s1a"}), ("inn", {"xb", "s1b"})),
    (("xa", {"outn", "t2"}), ("xb", {"outp", "t2"})),
    (("cmi", {"outn", "vdd"}), ("cmi", {"outp", "vdd"})),
    (("vctrl", {"xa", "outn"}), ("vctrl", {"xb", "outp"})),
    (("outn", {"vdd", "fa"}), ("outp", {"vdd", "fb"})),
    (("ccen", {"ca", "fa"}), ("ccen", {"cb", "fb"})),
    (("outp", {"d1", "ta"}), ("outn", {"d1", "tb"})),
    (("xa", {"cmo", "ta"}), ("xb", {"cmo", "tb"})),
    (("ib", {"fa", "vss"}), ("ib", {"fb", "vss"})),
    (("ib", {"ta", "vss"}), ("ib", {"tb", "vss"})),
    (("d1", {"d1", "vdd"}), ("d1", {"cmo", "vdd"})),
]


def distances(rows):
    """For each device, the sorted (nearer, farther) distances from its fingers' gates to the
    ends of their diffusion."""
    found = defaultdict(list)
    for row in rows:
        for gate, left, right, gate_left, gate_right, start, stop in row.fingers:
            ends = sorted((round(gate_left - start, 3), round(stop - gate_right, 3)))
            found[(gate, frozenset((left, right)))].append(tuple(ends))
    return {key: sorted(value) for key, value in found.items()}


class DiffusionEnds(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.rows = gain_cell.build()
        cls.found = distances(cls.rows)

    def test_halves_see_the_same_ends(self):
        for (gate_a, nets_a), (gate_b, nets_b) in PAIRS:
            a = self.found.get((gate_a, frozenset(nets_a)))
            b = self.found.get((gate_b, frozenset(nets_b)))
            self.assertTrue(a and b, f"{gate_a} {nets_a} or its partner is not drawn")
            self.assertEqual(a, b, f"{gate_a} {sorted(nets_a)} against {gate_b} {sorted(nets_b)}")

    def test_islands_end_in_dummies(self):
        for row in self.rows:
            islands = defaultdict(list)
            for finger in row.fingers:
                islands[(finger[5], finger[6])].append(finger)
            for fingers in islands.values():
                fingers.sort(key=lambda finger: finger[3])
                # an end dummy is off: its gate and its outer strip on the rail
                for end, outer in ((fingers[0], fingers[0][1]), (fingers[-1], fingers[-1][2])):
                    self.assertIn(end[0], ("vss", "vdd"), f"{row.name}: an island ends in a working finger")
                    self.assertEqual(outer, end[0], f"{row.name}: an end dummy's outer strip is off the rail")

    def test_a_moved_finger_is_seen(self):
        rows = gain_cell.build()
        row = next(r for r in rows if r.name == "core")
        index = next(k for k, f in enumerate(row.fingers) if f[0] == "inp")
        gate, left, right, gate_left, gate_right, start, stop = row.fingers[index]
        row.fingers[index] = (gate, left, right, gate_left, gate_right, start - 0.5, stop)
        found = distances(rows)
        self.assertNotEqual(found[("inp", frozenset({"xa", "s1a"}))], found[("inn", frozenset({"xb", "s1b"}))])


if __name__ == "__main__":
    unittest.main()
