"""Draws the output buffer in sky130A layers and writes build/gds/output_buffer.gds."""

import math
import sys
from pathlib import Path

from devices import Cell, Row, capacitor, grid, island, pair_strips, resistor, resistor_markers, tap_stripes, write

# current limits at 125 C: the kit's figures at Tj = 90 C (technology LEF of the standard
# cells) taken at 0.37 times
DERATE = 0.37
CUT_MA = {"via1": 0.29 * DERATE, "via2": 0.48 * DERATE, "via3": 0.48 * DERATE}
WIRE_MA_PER_UM = {"met1": 2.8 * DERATE, "met2": 2.8 * DERATE, "met3": 6.8 * DERATE}

# branch currents at 1.8 times tt (ff_hot), mA
BRANCH_MA = {
    "follower": 2.7,  # each side, vdd to its output
    "sink": 2.7,  # each side, its output to vss
    "diode": 0.045,  # ib to vss
}
FINGER_MA = {"follower": BRANCH_MA["follower"] / 20, "sink": BRANCH_MA["sink"] / 40, "diode": BRANCH_MA["diode"]}
SPINE_MA = {
    "vdd": 2 * BRANCH_MA["follower"],
    "vss": 2 * BRANCH_MA["sink"] + BRANCH_MA["diode"],
    "outp": BRANCH_MA["follower"],
    "outn": BRANCH_MA["follower"],
    "ib": BRANCH_MA["diode"],
}

# spines by net: every common-mode net on the axis or mirrored about it, side A left of it
SPINES = {
    "vdd": [0.0], "ib": [0.0], "vss": [-9.0, 9.0],
    "outp": [-6.0], "outn": [6.0], "inp": [-4.2], "inn": [4.2],
    "gatea": [-2.0], "gateb": [2.0], "mida": [-3.1], "midb": [3.1],
}
PORTS = ["inp", "inn", "outp", "outn", "ib", "vdd", "vss"]
FILTER_LENGTH = 2.8

# tracks of each channel, bottom up; a row's terminals take the nearest level holding their net,
# and a level that no terminal takes is a shield across the channel. The rows on either side of
# a channel never share a track, since their stubs would meet. The follower gates get one shield
# only: the filter's grounded capacitor is the follower's own gate, and every femtofarad on it
# lowers the pole pair.
CHANNELS = [
    [["outp"], ["vss"], ["outn"], ["ib"]],
    [["vss"], ["ib"], ["ib"], ["vss"]],
    [["outp"], ["vss"], ["outn"], ["outn"], ["vdd"], ["outp"], ["vss"]],
    [["gatea"], ["vss"], ["gateb"], ["inp", "gatea", "gateb", "inn"]],
]
PARTNERS = [("outp", "outn"), ("gatea", "gateb"), ("mida", "midb"), ("inp", "inn")]


def width_for(current, layer, least):
    return max(least, math.ceil(current / WIRE_MA_PER_UM[layer] / 0.05 - 1e-9) * 0.05)


def cuts_for(current, layer):
    return max(1, math.ceil(current / CUT_MA[layer] - 1e-9))


def mirrored(half):
    """A pattern whose mirror image swaps the sides, so that every finger of one side has a
    finger of the other with its diffusion distances exchanged."""
    swap = {"A": "B", "B": "A"}
    return half + "".join(swap[side] for side in reversed(half))



def island_width(fingers, length):
    return 0.29 + (fingers + 2) * (length + 0.33)


def matched_island(row, currents, kind, width, length, strips, gates, role, signs):
    """An island with a dummy at each end; records each strip's current, positive into the wire."""
    start = len(row.terminals)
    island(row, kind, width, length, strips, gates, dummy="vss")
    fingers = [0.0] + [FINGER_MA[role]] * len(gates) + [0.0]
    for index in range(len(strips) + 2):
        net, x, _, _, _ = row.terminals[start + index]
        left = fingers[index - 1] if index > 0 else 0.0
        right = fingers[index] if index < len(fingers) else 0.0
        currents[(row.name, net, round(x, 3))] = signs[net] * (left + right)


def widen_strips(row, currents):
    """Strip metal wide enough for its current where the island's own is not."""
    for index, (layer, x1, y1, x2, y2) in enumerate(row.shapes):
        if layer != "met1" or abs(x2 - x1 - 0.23) > 1e-6:
            continue
        centre = round((x1 + x2) / 2, 3)
        current = max([abs(i) for (name, _, x), i in currents.items() if name == row.name and x == centre] or [0.0])
        half = width_for(current, "met1", 0.23) / 2
        row.shapes[index] = (layer, centre - half, y1, centre + half, y2)


def flip(row):
    """Turns a row upside down, so that its strips leave downwards and its gates upwards."""
    row.shapes = [(layer, x1, -y2, x2, -y1) for layer, x1, y1, x2, y2 in row.shapes]
    row.terminals = [(net, x, -y, "down" if direction == "up" else "up", width)
                     for net, x, y, direction, width in row.terminals]


def build(currents):
    sink = ("n", 6, 0.5)
    sink_sides = {"A": ("outp", "ib"), "B": ("outn", "ib")}
    sink_signs = {"outp": -1, "outn": -1, "vss": 1}

    # first sink row: ten units of each side in two islands about the diode; each island's
    # centroid leans a fifth of a unit towards side A, and the second row's towards B
    row = Row("sinks1")
    short = mirrored("ABBAB")
    diode = island_width(1, 0.5)
    row.cursor = -(2 * island_width(20, 0.5) + diode + 1.4) / 2
    matched_island(row, currents, *sink, *pair_strips(short, "vss", sink_sides), "sink", sink_signs)
    matched_island(row, currents, "n", 4, 0.5, ["vss", "ib"], ["ib"], "diode", {"vss": 1, "ib": -1})
    matched_island(row, currents, *sink, *pair_strips(short, "vss", sink_sides), "sink", sink_signs)
    rows = [row]

    # second sink row: twenty units in one island
    long = mirrored("ABBAABBAAB")
    row = Row("sinks2")
    row.cursor = -island_width(40, 0.5) / 2
    matched_island(row, currents, *sink, *pair_strips(long, "vss", sink_sides), "sink", sink_signs)
    rows.append(row)

    # followers: twenty units on shared drains
    row = Row("followers")
    row.cursor = -island_width(40, 0.25) / 2
    matched_island(row, currents, "nlvt", 6, 0.25, *pair_strips(long, "vdd", {"A": ("outp", "gatea"), "B": ("outn", "gateb")}),
                   "follower", {"vdd": -1, "outp": 1, "outn": 1})
    rows.append(row)

    for row in rows:
        tap_stripes(row, "p", "vss")
        widen_strips(row, currents)
    flip(rows[0])
    flip(rows[2])

    # filter resistors, R2 of each side next to the axis
    row = Row("resistors")
    for centre, bottom, top in ((-4.2, "inp", "mida"), (-2.0, "gatea", "mida"), (2.0, "gateb", "midb"), (4.2, "inn", "midb")):
        row.cursor = centre - 0.705
        resistor(row, bottom, top, FILTER_LENGTH)
    resistor_markers(row, -4.905, -2.705, FILTER_LENGTH)
    resistor_markers(row, 1.295, 3.495, FILTER_LENGTH)
    rows.append(row)
    return rows


def track_current(terminals, spines):
    """Largest current along a track fed by its terminals and drained by its spines."""
    ordered = sorted(terminals)
    left = [current for x, current in ordered if x < spines[0]]
    right = [current for x, current in ordered if x > spines[-1]]
    middle = [abs(current) for x, current in ordered if spines[0] <= x <= spines[-1]]
    worst = sum(middle) if len(spines) > 1 else 0.0
    for part in (left, list(reversed(right))):
        total = 0.0
        for current in part:
            total += current
            worst = max(worst, abs(total))
    return worst


def spine_width(net):
    return width_for(SPINE_MA.get(net, 0.0), "met3", 0.4)


def via2_columns(net):
    return int((spine_width(net) - 0.33) / 0.4 + 1e-9) + 1


def assemble(cell, rows, currents):
    """Stacks the rows over their channels; returns the tracks and the stubs."""
    tracks, stubs = [], []
    y = 0.0
    for index, above in enumerate(rows):
        below = rows[index - 1] if index > 0 else None
        levels = CHANNELS[index]
        opened = len(stubs)
        entering = [(t, below, 0) for t in below.terminals if t[3] == "up"] if below else []
        entering += [(t, above, 1) for t in above.terminals if t[3] == "down"]

        # each terminal to the nearest level of its net on its own side
        members = {}
        for terminal, row, side in entering:
            order = range(len(levels)) if side == 0 else reversed(range(len(levels)))
            level = next((k for k in order if terminal[0] in levels[k]), None)
            if level is None:
                raise SystemExit(f"{row.name}: no track for {terminal[0]} in channel {index}")
            current = currents.get((row.name, terminal[0], round(terminal[1], 3)), 0.0)
            members.setdefault((level, terminal[0]), []).append((terminal, row, current))

        # shields across the rows
        left = min(min(shape[1] for shape in row.shapes) for row in (below, above) if row)
        right = max(max(shape[3] for shape in row.shapes) for row in (below, above) if row)
        shields = [(level, net) for level, nets in enumerate(levels) for net in nets if (level, net) not in members]
        for key in shields:
            members[key] = [((key[1], x, None, None, None), None, 0.0) for x in (left, right)]

        # track widths from current, via1 columns and via2 arrays
        sizes = {}
        for (level, net), group in members.items():
            spines = SPINES.get(net, [])
            flow = track_current([(t[1], current) for t, _, current in group], spines) if spines else 0.0
            cut1 = max(cuts_for(abs(current), "via1") for _, _, current in group)
            cut2 = cuts_for(sum(abs(current) for _, _, current in group), "via2")
            rows2 = math.ceil(cut2 / via2_columns(net)) if spines else 1
            sizes[(level, net)] = (width_for(flow, "met2", 0.32), 0.32 * cut1, 0.37 + 0.4 * (rows2 - 1), cut1, cut2)
        heights = [max([max(sizes[key][:3]) for key in sizes if key[0] == k] or [0.32]) for k in range(len(levels))]

        y += 0.4
        for level, height in enumerate(heights):
            centre = y + height / 2
            for (key_level, net), group in members.items():
                if key_level != level:
                    continue
                xs = [t[1] for t, _, _ in group] + [x + sign * spine_width(net) / 2 for x in SPINES.get(net, []) for sign in (-1, 1)]
                tracks.append((net, centre, min(xs) - 0.2, max(xs) + 0.2, height, sizes[(level, net)][4]))
                for terminal, row, current in group:
                    if row is None:
                        continue
                    stubs.append([net, terminal[1], terminal[2], row, centre, terminal[4], current, sizes[(level, net)][3], centre])
            y += height + 0.3

        # the follower gates' stubs all reach the farther gate track, so that each crosses the
        # other's track alike; on the outputs the longer stubs would cost more than they balance
        for first, second in [("gatea", "gateb")]:
            for row in (below, above):
                group = [stub for stub in stubs[opened:] if stub[3] is row and stub[0] in (first, second)]
                if row is None or not group:
                    continue
                far = max(stub[4] for stub in group) if row is below else min(stub[4] for stub in group)
                for stub in group:
                    stub[8] = far
        y += 0.1
        above.y = y - min(shape[2] for shape in above.shapes)
        y = above.y + max(shape[4] for shape in above.shapes)

    # a level's tracks must not meet each other
    for first in range(len(tracks)):
        for second in range(first + 1, len(tracks)):
            a, b = tracks[first], tracks[second]
            if a[0] != b[0] and a[1] == b[1] and a[2] < b[3] + 0.3 and b[2] < a[3] + 0.3:
                raise SystemExit(f"tracks of {a[0]} and {b[0]} meet")

    for row in rows:
        for layer, x1, y1, x2, y2 in row.shapes:
            cell.box(layer, x1, y1 + row.y, x2, y2 + row.y)
    return tracks, [(net, x, start + row.y, level, width, current, cuts, reach)
                    for net, x, start, row, level, width, current, cuts, reach in stubs]


def draw_stubs(cell, stubs):
    """Met1 from each terminal to its track, with a column of via1 cuts for its current."""
    shapes = []
    for net, x, start, level, width, current, cuts, reach in stubs:
        half = max(width_for(abs(current), "met1", width), 0.26) / 2
        span = 0.32 * (cuts - 1) / 2
        low, high = min(start, level - span - 0.16, reach - 0.16), max(start, level + span + 0.16, reach + 0.16)
        cell.box("met1", x - half, low, x + half, high)
        shapes.append((net, x - half, low, x + half, high))
        for k in range(cuts):
            centre = grid(level - span + 0.32 * k)
            cell.box("via1", x - 0.075, centre - 0.075, x + 0.075, centre + 0.075)
    for first in range(len(shapes)):
        for second in range(first + 1, len(shapes)):
            a, b = shapes[first], shapes[second]
            if a[0] != b[0] and a[1] < b[3] + 0.14 and b[1] < a[3] + 0.14 and a[2] < b[4] + 0.14 and b[2] < a[4] + 0.14:
                raise SystemExit(f"stubs of {a[0]} and {b[0]} meet at x={a[1]:.2f}")


def via2_array(cell, net, x, level, cuts):
    columns = min(via2_columns(net), cuts)
    rows = math.ceil(cuts / columns)
    for column in range(columns):
        for row in range(rows):
            cx = grid(x + 0.4 * (column - (columns - 1) / 2))
            cy = grid(level + 0.4 * (row - (rows - 1) / 2))
            cell.box("via2", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


def draw(cell, rows, tracks, stubs):
    # capacitors above the resistors, mirrored; each top plate reaches its filter node's spine
    resistors = rows[-1]
    head = resistors.y + FILTER_LENGTH + 4.16
    y0 = resistors.y + max(shape[4] for shape in resistors.shapes) + 1.8
    extents = {}
    for x0, top_net, side in ((-11.84, "mida", 1), (4.84, "midb", -1)):
        spine, middle = capacitor(cell, x0, y0, 7.0, top_net, side)
        assert abs(spine - SPINES[top_net][0]) < 1e-6
        extents[top_net] = (head - 0.81, middle + 0.3)
    top = y0 + 7.0 + 0.64

    # filter nodes: the two resistor heads joined in met1, a via stack up to the spine
    for left, x in ((-4.855, -3.1), (1.345, 3.1)):
        cell.box("met1", left, head - 1.16, left + 3.51, head - 0.03)
        cell.box("via1", x - 0.075, head - 0.635, x + 0.075, head - 0.485)
        cell.box("met2", x - 0.185, head - 0.745, x + 0.185, head - 0.375)
        cell.box("via2", x - 0.1, head - 0.66, x + 0.1, head - 0.46)

    # spines over their tracks; the outputs rise into their plates and vdd runs to the top
    # between the two halves
    reach = {"outp": y0 + 1.0, "outn": y0 + 1.0, "vdd": top}
    for net in SPINES:
        if net not in extents:
            levels = [(level, width) for name, level, _, _, width, _ in tracks if name == net]
            extents[net] = (min(level - max(width / 2, 0.3) for level, width in levels),
                            max(reach.get(net, 0.0), max(level + max(width / 2, 0.3) for level, width in levels)))
    # partners' spines reach equally far, so that each crosses the same tracks
    for first, second in PARTNERS:
        both = extents[first] + extents[second]
        extents[first] = extents[second] = (min(both), max(both))
    spines = []
    for net, positions in SPINES.items():
        bottom, upper = extents[net]
        for x in positions:
            half = spine_width(net) / 2
            cell.box("met3", x - half, bottom, x + half, upper)
            spines.append((net, x - half, bottom, x + half, upper))
    for first in range(len(spines)):
        for second in range(first + 1, len(spines)):
            a, b = spines[first], spines[second]
            if a[0] != b[0] and a[1] < b[3] + 0.4 and b[1] < a[3] + 0.4 and a[2] < b[4] + 0.4 and b[2] < a[4] + 0.4:
                raise SystemExit(f"spines of {a[0]} and {b[0]} meet")

    for net, level, x1, x2, width, cuts in tracks:
        cell.box("met2", x1, level - width / 2, x2, level + width / 2)
        for x in SPINES.get(net, []):
            via2_array(cell, net, x, level, cuts)
    draw_stubs(cell, stubs)

    # port labels on their spines
    for net in PORTS:
        for _, x1, bottom, x2, upper in [s for s in spines if s[0] == net][:1]:
            x, y = (x1 + x2) / 2, (bottom + upper) / 2
            cell.box("met3_pin", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            cell.text("met3_label", net, x, y)
            cell.text("met3_pin", net, x, y)


def main(arguments):
    out = Path(arguments[0] if arguments else "build/gds/output_buffer.gds")
    cell = Cell("output_buffer")
    currents = {}
    rows = build(currents)
    tracks, stubs = assemble(cell, rows, currents)
    draw(cell, rows, tracks, stubs)
    write(cell, out)


if __name__ == "__main__":
    main(sys.argv[1:])
