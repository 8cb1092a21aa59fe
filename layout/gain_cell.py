"""Draws the gain cell in sky130A layers and writes build/gds/gain_cell.gds."""

import sys
from pathlib import Path

from devices import Cell, Row, capacitor, grid, resistor, resistor_markers, transistor_row


def pair_strips(pattern, shared, sides):
    """Strips and gates of two-finger units on one shared strip; sides maps A and B to the
    unit's drain and gate."""
    strips, gates = [shared], []
    for side in pattern:
        drain, gate = sides[side]
        strips += [drain, shared]
        gates += [gate, gate]
    return strips, gates


def build():
    # rows A1 and A2: every tail and sink, gate ib, in 8 um fingers like the diode, so that the
    # mirror ratios are the schematic's; each large tail is split over the two rows
    tails = ["t2", "vss"] * 20 + ["t1", "vss"] * 6
    sinks = ["fa", "vss", "fa", "vss"] + tails + ["fb", "vss", "fb"]
    tail = ("n", 8, 0.5)
    rows = [
        transistor_row("tails1", "p", "vss", [(*tail, ["vss"] + tails, ["ib"] * len(tails))]),
        transistor_row("tails2", "p", "vss", [
            (*tail, ["ta", "vss", "ib"], ["ib"] * 2),
            (*tail, sinks, ["ib"] * (len(sinks) - 1)),
            (*tail, ["vss", "tb"], ["ib"]),
        ]),
    ]

    # row B: Gm2 pair, common centroid ABBA ABBA ABBA on one shared tail strip
    strips, gates = pair_strips("ABBAABBAABBA", "t2", {"A": ("outn", "xa"), "B": ("outp", "xb")})
    rows.append(transistor_row("gm2", "p", "vss", [("n", 8, 0.25, strips, gates)]))

    # row C: Gm1 pair, lvt, A BB AA BB A; the two sides have their own source legs
    islands = []
    for side, units in (("A", 1), ("B", 2), ("A", 2), ("B", 2), ("A", 1)):
        source, drain, gate = ("s1a", "xa", "inp") if side == "A" else ("s1b", "xb", "inn")
        islands.append(("nlvt", 6, 0.15, [source] + [drain, source] * units, [gate] * (2 * units)))
    rows.append(transistor_row("gm1", "p", "vss", islands))

    # row D: followers outside, DDA pairs inside, each pair ABBA about its own tail
    follower, dda = ("nlvt", 3, 0.15), ("n", 2, 1.0)
    rows.append(transistor_row("dda", "p", "vss", [
        (*follower, ["fa", "vdd"], ["outn"]),
        (*dda, ["vss", "vss"], ["vss"]),
        (*dda, ["d1", "ta", "cmo", "ta", "d1"], ["outp", "xa", "xa", "outp"]),
        (*dda, ["d1", "tb", "cmo", "tb", "d1"], ["outn", "xb", "xb", "outn"]),
        (*dda, ["vss", "vss"], ["vss"]),
        (*follower, ["vdd", "fb"], ["outp"]),
    ]))

    # row E: resistors, R1 and R2 interdigitated, the A and B halves mirrored
    row = Row("resistors")
    row.cursor = 1.0
    units = [
        ("t1", "s1a"), ("t1", "s1a"),
        ("rfa1", "outn"), ("rfa1", "rfa2"), ("xa", "rfa2"),
        ("r1a1", "vdd"), ("r1a1", "r1a2"), ("xa", "r1a2"),
        ("r1b1", "vdd"), ("r1b1", "r1b2"), ("xb", "r1b2"),
        ("outn", "vdd"), ("outp", "vdd"),
        ("xb", "r1b4"), ("r1b3", "r1b4"), ("r1b3", "vdd"),
        ("xa", "r1a4"), ("r1a3", "r1a4"), ("r1a3", "vdd"),
        ("xb", "rfb2"), ("rfb1", "rfb2"), ("rfb1", "outp"),
        ("t1", "s1b"), ("t1", "s1b"),
    ]
    first = row.cursor
    for bottom, top in units:
        last = resistor(row, bottom, top)
    resistor_markers(row, first, last)
    row.cursor += 0.5
    rows.append(row)

    # row F: PMOS in one n-well; sources ABBA ABBA, DDA loads ABBA, Rf devices outside
    rf = ("plvt", 5.335, 0.35)
    strips, gates = pair_strips("ABBAABBA", "vdd", {"A": ("outn", "cmi"), "B": ("outp", "cmi")})
    rows.append(transistor_row("pmos", "n", "vdd", [
        (*rf, ["xa", "outn", "xa", "outn"], ["vctrl"] * 3),
        ("plvt", 5, 1.0, ["vdd", "d1", "vdd", "cmo", "vdd", "cmo", "vdd", "d1", "vdd"], ["d1"] * 8),
        ("plvt", 12, 0.5, strips, gates),
        (*rf, ["outp", "xb", "outp", "xb"], ["vctrl"] * 3),
    ]))
    return rows


TRACK_WIDTH = {"vss": 0.6, "vdd": 0.6, "t1": 0.5, "t2": 0.5}
SPINE_WIDTH = {"vss": 1.6, "vdd": 1.6, "t2": 0.8, "t1": 0.6}
PORTS = ["inp", "inn", "outp", "outn", "vctrl", "cmo", "cmi", "ib", "vdd", "vss"]
CAPACITORS = [  # name, top plate, bottom plate, size, side of the top net's spine
    ("xcca", "fa", "inp", 2.17, -1), ("xcfa", "outn", "xa", 2.0, -1),
    ("xcfb", "outp", "xb", 2.0, 1), ("xccb", "fb", "inn", 2.17, 1),
]


def track_heights(nets):
    """Offsets of the tracks of one zone, bottom up, and the zone's height."""
    offsets, y = {}, 0.0
    for net in nets:
        width = TRACK_WIDTH.get(net, 0.32)
        offsets[net] = y + width / 2
        y += width + 0.2
    return offsets, y


def assemble(cell, rows):
    """Stacks the rows over channels of met2 tracks and returns the tracks and met1 stubs."""
    extents = {row.name: (min(shape[1] for shape in row.shapes), max(shape[3] for shape in row.shapes)) for row in rows}
    width = max(right - left for left, right in extents.values()) + 2.0
    for row in rows:
        left, right = extents[row.name]
        shift = (width - (right - left)) / 2 - left
        row.shapes = [(layer, x1 + shift, y1, x2 + shift, y2) for layer, x1, y1, x2, y2 in row.shapes]
        row.terminals = [(net, x + shift, y, d, w) for net, x, y, d, w in row.terminals]

    # Each channel's lower zone takes the strips from the row below, its upper zone the gates
    # from the row above, so that their stubs never cross.
    placed = []  # (net, y, row, direction)
    y = 0.0
    for index in range(len(rows) + 1):
        below = rows[index - 1] if index > 0 else None
        above = rows[index] if index < len(rows) else None
        for row, direction in ((below, "up"), (above, "down")):
            nets = sorted({t[0] for t in row.terminals if t[3] == direction}) if row else []
            offsets, height = track_heights(nets)
            y += 0.4
            placed += [(net, y + offsets[net], row, direction) for net in nets]
            y += height
        y += 0.4
        if above:
            above.y = y - min(shape[2] for shape in above.shapes)
            y = above.y + max(shape[4] for shape in above.shapes)

    for row in rows:
        for layer, x1, y1, x2, y2 in row.shapes:
            cell.box(layer, x1, y1 + row.y, x2, y2 + row.y)
    tracks, stubs = [], []
    for net, level, row, direction in placed:
        ends = [t for t in row.terminals if t[0] == net and t[3] == direction]
        tracks.append([net, level, min(t[1] for t in ends), max(t[1] for t in ends)])
        stubs += [(net, t[1], t[2] + row.y, level, t[4]) for t in ends]
    return width, y, tracks, stubs


def place_spines(width, tracks, fixed):
    """One met3 spine for each net that has more than one track, a port or a capacitor plate.
    fixed holds the spines that the capacitors set: net -> (x, top). The others take the free
    place nearest their tracks' middle; returns net -> (x, bottom, top)."""
    levels = {}
    for net, level, x1, x2 in tracks:
        levels.setdefault(net, []).append((level, x1, x2))
    wanted = [net for net in levels if len(levels[net]) > 1 or net in PORTS or net in fixed]
    spines = {}

    def clear(x, bottom, top, net):
        half = SPINE_WIDTH.get(net, 0.4) / 2
        for other, (ox, obottom, otop) in spines.items():
            ohalf = SPINE_WIDTH.get(other, 0.4) / 2
            if abs(x - ox) < half + ohalf + 0.3 and bottom < otop + 0.3 and obottom < top + 0.3:
                return False
        return 0.5 + half <= x <= width - 0.5 - half

    order = sorted(wanted, key=lambda net: (net not in fixed, -len(levels[net])))
    for net in order:
        bottom = min(level for level, _, _ in levels[net]) - 0.3
        top = max(level for level, _, _ in levels[net]) + 0.3
        if net in fixed:
            x, reach = fixed[net]
            top = max(top, reach)
            if not clear(x, bottom, top, net):
                raise SystemExit(f"spine of {net} at x={x:.2f} collides with another")
            spines[net] = (x, bottom, top)
            continue
        middle = sum((x1 + x2) / 2 for _, x1, x2 in levels[net]) / len(levels[net])
        for step in range(int(width / 0.05)):
            candidates = [middle + step * 0.05, middle - step * 0.05]
            found = [x for x in candidates if clear(grid(x), bottom, top, net)]
            if found:
                spines[net] = (grid(found[0]), bottom, top)
                break
        else:
            raise SystemExit(f"no place for the spine of {net}")
    return spines


def draw(cell, width, height, tracks, stubs, rows):
    # capacitors above the channels, mirrored about the middle; each bottom plate's net
    # rises to it on its own spine
    y0 = height + 2.0
    fixed = {}
    sizes = [size + 0.28 for _, _, _, size, _ in CAPACITORS]
    gaps = [3.4, 1.6, 3.4]
    span = sum(sizes) + sum(gaps)
    x = (width - span) / 2
    for (name, top_net, bottom_net, size, side), gap in zip(CAPACITORS, gaps + [0]):
        x0 = x + 0.14
        spine, middle = capacitor(cell, x0, y0, size, top_net, side)
        fixed[top_net] = (spine, middle + 0.3)
        fixed[bottom_net] = (x0 + size / 2, y0)
        x += size + 0.28 + gap
    spines = place_spines(width, tracks, fixed)

    # spines, tracks, stubs and their vias
    for net, (x, bottom, top) in spines.items():
        half = SPINE_WIDTH.get(net, 0.4) / 2
        cell.box("met3", x - half, bottom, x + half, top)
    for net, level, x1, x2 in tracks:
        half = TRACK_WIDTH.get(net, 0.32) / 2
        if net in spines:
            x = spines[net][0]
            x1, x2 = min(x1, x), max(x2, x)
            cell.box("via2", x - 0.1, level - 0.1, x + 0.1, level + 0.1)
        cell.box("met2", x1 - 0.2, level - half, x2 + 0.2, level + half)
    for net, x, start, level, stub in stubs:
        cell.box("met1", x - stub / 2, min(start, level - 0.16), x + stub / 2, max(start, level + 0.16))
        cell.box("met1", x - 0.16, level - 0.16, x + 0.16, level + 0.16)
        cell.box("via1", x - 0.075, level - 0.075, x + 0.075, level + 0.075)

    # n-well over the PMOS row
    for row in rows:
        active = [s for s in row.shapes if s[0] in ("diff", "tap")] if row.name == "pmos" else []
        if active:
            cell.box("nwell", min(s[1] for s in active) - 0.3, min(s[2] for s in active) + row.y - 0.3,
                     max(s[3] for s in active) + 0.3, max(s[4] for s in active) + row.y + 0.3)

    # port labels on their spines
    for net in PORTS:
        x, bottom, top = spines[net]
        y = (bottom + top) / 2
        cell.box("met3_pin", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        cell.text("met3_label", net, x, y)
        cell.text("met3_pin", net, x, y)


def main(arguments):
    out = Path(arguments[0] if arguments else "build/gds/gain_cell.gds")
    cell = Cell("gain_cell")
    rows = build()
    width, height, tracks, stubs = assemble(cell, rows)
    draw(cell, width, height, tracks, stubs, rows)
    out.parent.mkdir(parents=True, exist_ok=True)
    cell.layout.write(str(out))
    box = cell.top.bbox()
    print(f"{out}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
