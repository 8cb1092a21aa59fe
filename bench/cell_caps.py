"""Capacitance of the gain cell's loop nodes and the balance of its differential pairs, read from
the extracted netlist: cell_caps.py [NETLIST] (default $SIGNOFF_NETLIST)."""

import os
import re
import sys
from collections import Counter

CELL = "gain_cell"
LOOP = ["xa", "xb", "outp", "outn"]
PAIRS = [("xa", "xb"), ("outn", "outp"), ("inp", "inn"), ("fa", "fb"), ("ca", "cb"), ("s1a", "s1b"), ("ta", "tb")]
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class Unusable(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?", text.lower())
    if not match:
        raise Unusable(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def node_capacitance(lines, cell=CELL):
    """Total capacitance of every net of the cell's subcircuit, in F, from its capacitors."""
    totals = Counter()
    inside = found = False
    count = 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head.startswith("c"):
            if len(words) < 4:
                raise Unusable(f"a capacitor line that cannot be read: {line.strip()}")
            value = number(words[3])
            totals[words[1]] += value
            totals[words[2]] += value
            count += 1
    if not found:
        raise Unusable(f"no subcircuit {cell}")
    if count == 0:
        raise Unusable(f"no capacitor in {cell}")
    return totals


def mismatch(totals, pairs=PAIRS):
    """Each pair's difference in percent of its smaller side, and the worst pair."""
    result = {}
    for first, second in pairs:
        if totals.get(first, 0) <= 0 or totals.get(second, 0) <= 0:
            raise Unusable(f"no capacitance on {first} or {second}")
        result[(first, second)] = 100 * abs(totals[first] - totals[second]) / min(totals[first], totals[second])
    worst = max(result, key=result.get)
    return result, worst


def main(arguments):
    path = arguments[0] if arguments else os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.isfile(path):
        print(f"cell_caps: no netlist at '{path}'", file=sys.stderr)
        return 1
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        totals = node_capacitance(lines)
        pairs, worst = mismatch(totals)
    except Unusable as error:
        print(f"cell_caps: {path}: {error}", file=sys.stderr)
        return 1
    for net in LOOP:
        print(f"cap_{net}_ff = {totals[net] * 1e15:.2f}")
    for (first, second), percent in pairs.items():
        print(f"# {first} {totals[first] * 1e15:.2f} fF, {second} {totals[second] * 1e15:.2f} fF")
        print(f"mismatch_{first}_{second}_pct = {percent:.2f}")
    print(f"# worst pair {worst[0]}/{worst[1]}")
    print(f"pair_mismatch_pct = {pairs[worst]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
