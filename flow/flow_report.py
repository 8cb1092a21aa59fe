"""Violations and slacks of the sequencer's final layout, read from the flow's reports."""

import argparse
import math
import re
import sys
from pathlib import Path


class Unusable(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise Unusable(f"missing report {path}")
    return path.read_text()


def drc_count(report_text, route_log_text):
    """Markers in the detailed router's DRC report, which must agree with its last count."""
    markers = sum(1 for line in report_text.splitlines() if line.strip().startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)\.", route_log_text)
    if not counts:
        raise Unusable("route log has no final violation count")
    if int(counts[-1]) != markers:
        raise Unusable(f"route log counts {counts[-1]} violations, DRC report lists {markers}")
    return markers


def antenna_count(log_text):
    """Nets and pins that break the antenna rule, from the checker's last summary."""
    nets = re.findall(r"Found (\d+) net violations\.", log_text)
    pins = re.findall(r"Found (\d+) pin violations\.", log_text)
    if not nets or not pins:
        raise Unusable("antenna check printed no summary")
    net_count, pin_count = int(nets[-1]), int(pins[-1])
    if (net_count == 0) != (pin_count == 0):
        raise Unusable(f"antenna summary disagrees: {net_count} nets, {pin_count} pins")
    return net_count


def worst_slacks(timing_text):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", timing_text, re.MULTILINE)
        if len(found) != 1:
            raise Unusable(f"expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise Unusable(f"unreadable slack '{found[0]}'") from None
        if not math.isfinite(value):
            raise Unusable(f"slack {found[0]}: no constrained path")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


CODE_BITS = 5


def code_window(timing_text):
    """Latest less earliest arrival in ns of any code bit at its port, from the 'code arrival'
    lines, one for each bit and side."""
    arrivals = {"min": {}, "max": {}}
    for side, port, value in re.findall(r"^code arrival (\S+) (\S+) (\S+)\s*$", timing_text, re.MULTILINE):
        if side not in arrivals:
            raise Unusable(f"code arrival of unknown side '{side}'")
        if port in arrivals[side]:
            raise Unusable(f"two {side} arrivals for {port}")
        try:
            arrivals[side][port] = float(value)
        except ValueError:
            raise Unusable(f"unreadable arrival '{value}' at {port}") from None
        if not math.isfinite(arrivals[side][port]):
            raise Unusable(f"arrival {value} at {port}: no constrained path")
    expected = {f"code[{bit}]" for bit in range(CODE_BITS)}
    for side, found in arrivals.items():
        if set(found) != expected:
            raise Unusable(f"{side} arrivals for {sorted(found)}, not for the {CODE_BITS} code bits")
    return max(arrivals["max"].values()) - min(arrivals["min"].values())


def figures(drc, route_log, antenna_report, slow, fast):
    """The antenna checker's summary goes to the route log, beside its report of nets."""
    read(antenna_report)
    log = read(route_log)
    slow_text, fast_text = read(slow), read(fast)
    setup_slow, hold_slow = worst_slacks(slow_text)
    setup_fast, hold_fast = worst_slacks(fast_text)
    window_slow, window_fast = code_window(slow_text), code_window(fast_text)
    return [
        ("violations", drc_count(read(drc), log) + antenna_count(log)),
        ("setup_slack_slow_ns", setup_slow),
        ("hold_slack_slow_ns", hold_slow),
        ("setup_slack_fast_ns", setup_fast),
        ("hold_slack_fast_ns", hold_fast),
        ("code_window_slow_ns", window_slow),
        ("code_window_fast_ns", window_fast),
        ("code_window_ns", max(window_slow, window_fast)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--antenna-report", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    args = parser.parse_args(argv)
    try:
        rows = figures(args.drc, args.route_log, args.antenna_report, args.slow, args.fast)
    except Unusable as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
