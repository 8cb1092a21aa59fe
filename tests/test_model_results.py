import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import model_results  # noqa: E402


class ModelResults(unittest.TestCase):
    def test_figures_of(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "command.log")
            path.write_text("running blocks_ac\ngain_error_db = 0.25\nbench_s = 61\n")
            self.assertEqual(model_results.figures_of(path), {"gain_error_db": 0.25, "bench_s": 61.0})
            for text in ("gain_error_db = x\n", "gain_error_db = 1\ngain_error_db = 2\n", "gain_error_db = nan\n"):
                path.write_text(text)
                with self.assertRaises(model_results.Unusable):
                    model_results.figures_of(path)
            with self.assertRaises(model_results.Unusable):
                model_results.figures_of(Path(folder, "missing"))

    def test_a_missing_figure_or_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            full = "".join(f"{name} = 1.5\n" for name, _, _ in model_results.FIGURES)
            for corner in model_results.CORNERS:
                Path(folder, "model", corner).mkdir(parents=True)
                Path(folder, "model", corner, "command.log").write_text(full)
            lines = model_results.corner_table(folder)
            self.assertEqual(lines.count("     - 1.50"), 7 * sum(1 for _, _, d in model_results.FIGURES if d == 2))
            Path(folder, "model", "ss_cold", "command.log").write_text(full.replace("bench_s = 1.5\n", ""))
            with self.assertRaises(model_results.Unusable):
                model_results.corner_table(folder)

    def test_params_table_scales_units(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "p")
            path.write_text("".join(f"code {c} 30 1e9 0.7 1e6 10 5 0.5 0.8 3.4e-09 1.8 5.3e-10\n" for c in range(32)))
            lines = model_results.params_table(path)
            self.assertIn("     - 3.40", lines)
            self.assertIn("     - 530", lines)
            path.write_text(path.read_text().replace("code 7 30", "code 7 x 30"))
            with self.assertRaises((model_results.Unusable, ValueError)):
                model_results.params_table(path)


if __name__ == "__main__":
    unittest.main()
