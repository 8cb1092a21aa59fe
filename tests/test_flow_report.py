"""Known answers and bad input for flow/flow_report.py."""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


class Drc(unittest.TestCase):
    def test_markers_counted(self):
        self.assertEqual(flow_report.drc_count(text("route_drc_two.rpt"), text("route_two.log")), 2)

    def test_clean_report(self):
        self.assertEqual(flow_report.drc_count("", "[INFO DRT-0199]   Number of violations = 0.\n"), 0)

    def test_count_disagrees(self):
        with self.assertRaises(flow_report.Unusable):
            flow_report.drc_count(text("route_drc_two.rpt"), "[INFO DRT-0199]   Number of violations = 0.\n")

    def test_no_final_count(self):
        with self.assertRaises(flow_report.Unusable):
            flow_report.drc_count("", "[INFO DRT-0180] Post processing.\n")


class Antenna(unittest.TestCase):
    def test_last_summary(self):
        self.assertEqual(flow_report.antenna_count(text("route_two.log")), 1)

    def test_no_summary(self):
        with self.assertRaises(flow_report.Unusable):
            flow_report.antenna_count("[INFO ANT-0002] Found some net violations.\n")


class Slacks(unittest.TestCase):
    def test_known_slacks(self):
        self.assertEqual(flow_report.worst_slacks(text("timing_slow.log")), (0.2307, -0.0412))

    def test_order_of_lines(self):
        self.assertEqual(flow_report.worst_slacks(text("timing_fast.log")), (2.1038, 0.1327))

    def test_missing_hold(self):
        with self.assertRaises(flow_report.Unusable):
            flow_report.worst_slacks("worst slack max 0.5\n")

    def test_garbled(self):
        for bad in ("worst slack max 0.5\nworst slack min 0.1.2\n",
                    "worst slack max INF\nworst slack min 0.1\n",
                    "worst slack max 0.5\nworst slack min 0.1\nworst slack min 0.2\n"):
            with self.assertRaises(flow_report.Unusable):
                flow_report.worst_slacks(bad)


def arrivals(minimum, maximum):
    """'code arrival' lines with the given min and max arrival of each bit, b0 first."""
    lines = [f"code arrival min code[{bit}] {value}" for bit, value in enumerate(minimum)]
    lines += [f"code arrival max code[{bit}] {value}" for bit, value in enumerate(maximum)]
    return "\n".join(lines) + "\n"


class CodeWindow(unittest.TestCase):
    def test_known_windows(self):
        self.assertAlmostEqual(flow_report.code_window(text("timing_slow_codes.log")), 2.8326 - 2.1823, places=9)
        self.assertAlmostEqual(flow_report.code_window(text("timing_fast_codes.log")), 0.9835 - 0.7907, places=9)

    def test_earliest_and_latest_bit_in_both_orders(self):
        window = arrivals([1.0, 1.2, 1.1, 1.1, 1.1], [1.5, 1.5, 1.5, 2.0, 1.5])
        self.assertAlmostEqual(flow_report.code_window(window), 1.0, places=9)
        window = arrivals([1.1, 1.1, 1.1, 1.2, 1.0], [2.0, 1.5, 1.5, 1.5, 1.5])
        self.assertAlmostEqual(flow_report.code_window(window), 1.0, places=9)

    def test_missing_doubled_or_garbled_bit_fails(self):
        whole = arrivals([1.0] * 5, [1.5] * 5)
        for bad in (whole.replace("code arrival max code[3] 1.5\n", ""),
                    whole + "code arrival min code[2] 0.9\n",
                    whole.replace("max code[1] 1.5", "max code[1] 1.5.2"),
                    whole.replace("max code[1] 1.5", "max code[1] INF"),
                    whole.replace("min code[4]", "min busy"),
                    whole.replace("max code[0]", "late code[0]"),
                    ""):
            with self.assertRaises(flow_report.Unusable, msg=bad):
                flow_report.code_window(bad)


class Command(unittest.TestCase):
    def run_main(self, slow, drc="route_drc_two.rpt"):
        args = ["--drc", str(CASES / drc), "--route-log", str(CASES / "route_two.log"),
                "--antenna-report", str(CASES / "route_drc_two.rpt"),
                "--slow", str(slow), "--fast", str(CASES / "timing_fast_codes.log")]
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = flow_report.main(args)
        return status, out.getvalue()

    def test_figures(self):
        status, out = self.run_main(CASES / "timing_slow_codes.log")
        self.assertEqual(status, 0)
        self.assertEqual(out.splitlines(), [
            "violations = 3",
            "setup_slack_slow_ns = 0.2307",
            "hold_slack_slow_ns = -0.0412",
            "setup_slack_fast_ns = 2.1038",
            "hold_slack_fast_ns = 0.1327",
            "code_window_slow_ns = 0.6503",
            "code_window_fast_ns = 0.1928",
            "code_window_ns = 0.6503",
        ])

    def test_log_without_code_arrivals_fails(self):
        status, out = self.run_main(CASES / "timing_slow.log")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")

    def test_missing_report(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out = self.run_main(Path(folder) / "timing_slow.log")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")


if __name__ == "__main__":
    unittest.main()
