#!/usr/bin/env python3
"""Figures of the block decks (bench/block_*.sp): which device limits first.

block_measure.py cell3 TABLE   the stepped sine through cell 2, cell 3 and the buffer:
    per segment the gain of each stage and the current swing of each device, as a share of its
    rest current; then the input amplitude of cell 3 and the output of the buffer where each
    stage's gain has fallen 1 dB, and the device that swung furthest there.
Figures print as 'name = value'.
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import Unusable, column, fundamental, print_figures, read_table  # noqa: E402

FREQUENCY = 100e6
SEGMENT = 40e-9
SETTLE = 20e-9


def segments(table, count):
    time = table["time"]
    for k in range(count):
        start, stop = k * SEGMENT + SETTLE, (k + 1) * SEGMENT
        picked = [i for i, t in enumerate(time) if start <= t < stop]
        yield k, start, stop, picked


def crossing(levels, drops, limit=1.0):
    """Interpolated level (log) where the drop first reaches the limit, or None where the
    stage never loses that much within the sweep."""
    for (l0, d0), (l1, d1) in zip(zip(levels, drops), zip(levels[1:], drops[1:])):
        if d1 >= limit > d0:
            share = (limit - d0) / (d1 - d0)
            return math.exp(math.log(l0) + share * (math.log(l1) - math.log(l0)))
    return None


def cell3(path):
    table = read_table(path)
    time = column(table, "time", path)
    for name in ("i_in", "i_c3", "i_bf", "o_bf"):
        column(table, name, path)
    count = int(round(time[-1] / SEGMENT))
    if count < 2:
        raise Unusable(f"{path}: fewer than two segments")
    devices = [name for name in table if name.startswith(("c2_", "c3_"))]
    if not devices:
        raise Unusable(f"{path}: no device currents")
    rest = {}
    rows = []
    for k, start, stop, picked in segments(table, count):
        amplitude = {name: fundamental(time, table[name], FREQUENCY, start, stop) for name in ("i_in", "i_c3", "i_bf", "o_bf")}
        if k == 0:
            rest = {name: abs(sum(table[name][i] for i in picked) / len(picked)) for name in devices}
            if not all(rest.values()):
                raise Unusable(f"{path}: a device carries no current at rest")
        swing = {}
        for name in devices:
            values = [abs(table[name][i]) for i in picked]
            swing[name] = (max(rest[name] - min(values), max(values) - rest[name]) / rest[name], min(values) / rest[name])
        rows.append((amplitude, swing))
    print(f"{'seg':>3} {'c2 in mVpk':>10} {'c2 dB':>6} {'c3 in mVpk':>10} {'c3 dB':>6} {'c3 out mVppd':>12} {'buf dB':>6} {'out mVppd':>9}")
    for k, (a, _) in enumerate(rows):
        print(f"{k:3d} {1e3 * a['i_in']:10.2f} {20 * math.log10(a['i_c3'] / a['i_in']):6.2f} {1e3 * a['i_c3']:10.1f} "
              f"{20 * math.log10(a['i_bf'] / a['i_c3']):6.2f} {2e3 * a['i_bf']:12.1f} {20 * math.log10(a['o_bf'] / a['i_bf']):6.2f} {2e3 * a['o_bf']:9.1f}")
    print("current swing, largest excursion from rest as a share of rest (least current / rest in brackets)")
    print(f"{'seg':>3} " + " ".join(f"{name:>14}" for name in devices))
    for k, (_, s) in enumerate(rows):
        print(f"{k:3d} " + " ".join(f"{s[name][0]:6.2f} ({s[name][1]:4.2f})" for name in devices))
    print("rest currents uA: " + " ".join(f"{name}={1e6 * rest[name]:.0f}" for name in devices))
    figures = {}

    def point(name, levels, gains):
        value = crossing(levels, [gains[0] - g for g in gains])
        if value is None:
            print(f"block_measure: {name}: the stage loses under 1 dB up to {2e3 * max(levels):.1f} mVppd", file=sys.stderr)
        else:
            figures[name] = 2e3 * value

    g2 = [20 * math.log10(a["i_c3"] / a["i_in"]) for a, _ in rows]
    g3 = [20 * math.log10(a["i_bf"] / a["i_c3"]) for a, _ in rows]
    gb = [20 * math.log10(a["o_bf"] / a["i_bf"]) for a, _ in rows]
    gt = [20 * math.log10(a["o_bf"] / a["i_in"]) for a, _ in rows]
    point("cell3_in_p1db_mvppd", [a["i_c3"] for a, _ in rows], g3)
    point("cell3_out_p1db_mvppd", [a["i_bf"] for a, _ in rows], g3)
    point("cell2_out_p1db_mvppd", [a["i_c3"] for a, _ in rows], g2)
    point("buffer_out_p1db_mvppd", [a["o_bf"] for a, _ in rows], gb)
    point("block_out_p1db_mvppd", [a["o_bf"] for a, _ in rows], gt)
    figures["cell3_gain_db"] = g3[0]
    figures["cell2_gain_db"] = g2[0]
    figures["buffer_gain_db"] = gb[0]
    return figures


def main(arguments):
    if len(arguments) != 2 or arguments[0] != "cell3":
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figures = cell3(arguments[1])
    except Unusable as error:
        print(f"block_measure: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
