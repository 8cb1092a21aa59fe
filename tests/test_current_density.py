"""Known answers, arrays in both orders, and bad input for layout/current_density.py."""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import current_density  # noqa: E402

# the kit's figures at 90 C, typed in: via2 0.48 mA per cut, met2 and met3 2.8 and 6.8 mA/um
LEF = """LAYER via2
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.48 ; # mA per via
END via2

LAYER met2
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um
END met2

LAYER met3
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 6.8 ; # mA/um
END met3
"""


def strap(folder, width=1.0, arrays=(1,), label="a"):
    """A met2 strap of the given width, a met3 spine, and via2 arrays of the given cut counts
    along the strap, from left to right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))

    box((69, 20), 0, 0, 20, width)
    box((70, 20), 0, -1, 20, -0.3)
    for index, count in enumerate(arrays):
        x = 2 + index * 6
        box((70, 20), x - 0.2, -1, x + 0.2 + 0.4 * count, width)
        for cut in range(count):
            box((69, 44), x + 0.4 * cut, 0.1, x + 0.4 * cut + 0.2, 0.3)
    top.shapes(layout.layer(69, 5)).insert(db.Text(label, db.Trans(1000, round(width * 500))))
    path = Path(folder) / "block.gds"
    layout.write(str(path))
    return path


def table(folder, ma, layers=("met2", "via2", "met3"), text=None):
    path = Path(folder) / "currents.toml"
    names = ", ".join(f'"{layer}"' for layer in layers)
    path.write_text(text if text is not None else
                    f'scale = 1\n[[branch]]\nnet = "a"\nma = {ma}\nlayers = [{names}]\nsource = "test"\n')
    return path


def run(gds, currents, lef):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = current_density.main([str(gds), str(currents), "--lef", str(lef)])
    return code, out.getvalue(), err.getvalue()


class CurrentDensity(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.lef = Path(self.folder.name) / "kit.tlef"
        self.lef.write_text(LEF)

    def tearDown(self):
        self.folder.cleanup()

    def test_derating_at_125_c(self):
        self.assertAlmostEqual(current_density.DERATING, 0.374, places=3)

    def test_one_cut_carries_0_18_ma(self):
        gds = strap(self.folder.name, arrays=(1,))
        self.assertEqual(run(gds, table(self.folder.name, 0.17, ("via2",)), self.lef)[0], 0)
        self.assertEqual(run(gds, table(self.folder.name, 0.19, ("via2",)), self.lef)[0], 1)

    def test_worst_array_in_both_orders(self):
        for order in ((1, 3), (3, 1)):
            gds = strap(self.folder.name, arrays=order)
            code, out, _ = run(gds, table(self.folder.name, 0.3, ("via2",)), self.lef)
            self.assertEqual(code, 1, order)
            self.assertIn("1 cuts, needs 2 cuts", out)

    def test_strap_width(self):
        gds = strap(self.folder.name, width=1.0)
        self.assertEqual(run(gds, table(self.folder.name, 1.0, ("met2",)), self.lef)[0], 0)
        self.assertEqual(run(gds, table(self.folder.name, 1.1, ("met2",)), self.lef)[0], 1)
        narrow = strap(self.folder.name, width=0.5)
        code, out, _ = run(narrow, table(self.folder.name, 1.0, ("met2",)), self.lef)
        self.assertEqual(code, 1)
        self.assertIn("0.500 um, needs 0.955 um", out)

    def test_scale_multiplies_the_currents(self):
        gds = strap(self.folder.name, width=1.0)
        text = 'scale = 2\n[[branch]]\nnet = "a"\nma = 0.6\nlayers = ["met2"]\nsource = "test"\n'
        self.assertEqual(run(gds, table(self.folder.name, 0, text=text), self.lef)[0], 1)

    def test_unlabelled_net_fails(self):
        gds = strap(self.folder.name, label="b")
        code, _, err = run(gds, table(self.folder.name, 0.1), self.lef)
        self.assertEqual(code, 2)
        self.assertIn("no net labelled a", err)

    def test_missing_or_garbled_input_fails(self):
        gds = strap(self.folder.name)
        self.assertEqual(run(Path(self.folder.name) / "none.gds", table(self.folder.name, 0.1), self.lef)[0], 2)
        self.assertEqual(run(gds, Path(self.folder.name) / "none.toml", self.lef)[0], 2)
        self.assertEqual(run(gds, table(self.folder.name, 0, text="scale = [\n"), self.lef)[0], 2)
        self.assertEqual(run(gds, table(self.folder.name, 0, text='scale = 1\n[[branch]]\nnet = "a"\n'), self.lef)[0], 2)
        self.assertEqual(run(gds, table(self.folder.name, 0.1, ("met9",)), self.lef)[0], 2)
        self.assertEqual(run(gds, table(self.folder.name, 0.1), Path(self.folder.name) / "none.tlef")[0], 2)
        empty = Path(self.folder.name) / "empty.tlef"
        empty.write_text("LAYER met2\nEND met2\n")
        self.assertEqual(run(gds, table(self.folder.name, 0.1), empty)[0], 2)

    def test_layer_the_net_does_not_reach_fails(self):
        gds = strap(self.folder.name)
        self.assertEqual(run(gds, table(self.folder.name, 0.1, ("met1",)), self.lef)[0], 2)


if __name__ == "__main__":
    unittest.main()
