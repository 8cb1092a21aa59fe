"""Draws the input stage in sky130A layers and writes build/gds/input_stage.gds."""

import math
import sys
from pathlib import Path

from devices import Cell, Row, contacts, grid, island, pair_strips, resistor, resistor_markers, tap_stripes, write

# Current limits at Tj = 90 C from the kit's technology LEF of the standard cells (mA per cut,
# mA per um of width), derated to 0.37 of those for Tj = 125 C.
DERATE = 0.37
LIMIT = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "met1": 2.8, "met2": 2.8, "met3": 6.8}

# Branch currents in mA at tt. The layout is sized for SCALE times these, because the
# constant-gm core lifts every current to about 1.8 x tt at ff_hot.
SCALE = 1.8
BRANCHES = {
    "input half (M1A, M1B; sa, sb)": 1.2,
    "auxiliary half (MXA, MXB; xa, xb)": 0.4,
    "load half (four units; outn, outp)": 1.6,
    "load unit": 0.4,
    "tail reference (MB; ib)": 0.025,
    "supply (vdd, vss)": 3.225,
}

PARTNER = {"outn": "outp", "sa": "sb", "xa": "xb", "inp": "inn", "auxp": "auxn", "Xfa": "Xfb", "cpa": "cpb"}
PARTNER.update({f"Ma{k}": f"Mb{k}" for k in range(1, 5)})
PARTNER.update({f"Xa{k}": f"Xb{k}" for k in range(1, 5)})
PARTNER.update({"Xa4_1": "Xb4_1", "Xa5_1": "Xb5_1", "Xa5_2": "Xb5_2"})
PARTNER.update({b: a for a, b in list(PARTNER.items())})
SIDE_A = {"outn", "sa", "xa", "inp", "auxp", "Xfa", "cpa"} | {n for n in PARTNER if n.startswith(("Ma", "Xa"))}
POWER = ("vss", "vdd")
SOURCES = ("sa", "sb")
PORTS = ["inp", "inn", "outp", "outn", "b2", "b3", "b4", "auxp", "auxn", "ib", "vdd", "vss"]


def mirror(net):
    return PARTNER.get(net, net)


def amps(row, start, per_finger, strips):
    """Currents of the strip terminals just drawn: per_finger for each finger beside the strip,
    none for a dummy's."""
    fingers = len(strips) - 1
    for index in range(len(strips)):
        beside = sum(1 for finger in (index - 1, index) if 0 <= finger < fingers)
        row.current[start + index] = beside * per_finger


def fingers(row, kind, width, length, strips, gates, per_finger=0.0, dummy=None, strip=0.23, outer=None):
    start = len(row.terminals)
    x0 = row.cursor
    island(row, kind, width, length, strips, gates, dummy=dummy, strap=strip, outer=outer)
    offset = 1 if dummy is not None else 0
    amps(row, start + offset, per_finger, strips)
    pitch = length + 0.17 + 0.16
    for index, gate in enumerate(gates):
        left = x0 + 0.31 + (index + offset) * pitch
        row.spans.append(((left, left + length), gate))


def new_row(name):
    row = Row(name)
    row.current = {}
    row.spans = []
    row.units = []
    row.cursor = 0.0
    return row


def mirrored(row, left, gap, draw):
    """Draws the elements of the left half, a gap on the axis, then their mirror image with
    every net swapped for its partner. Each element is (function, arguments with nets)."""
    for element in left:
        draw(row, element)
    row.axis = row.cursor - 0.7 + gap / 2 if row.shapes else row.cursor
    row.cursor = row.axis + gap / 2
    for element in reversed(left):
        draw(row, flip(element))


def flip(element):
    kind, values = element
    values = dict(values)
    if "strips" in values:
        values["strips"] = [mirror(n) for n in reversed(values["strips"])]
        values["gates"] = [mirror(n) for n in reversed(values["gates"])]
    for key in ("bottom", "top"):
        if key in values:
            values[key] = mirror(values[key])
    return kind, values


def draw_element(row, element):
    kind, values = element
    if kind == "gap":
        row.cursor += values["width"]
    elif kind == "res":
        row.units.append((resistor(row, values["bottom"], values["top"], values["length"], values["width"]),
                          values["length"], values["width"]))
        row.current[len(row.terminals) - 2] = values.get("current", 0.0)
        row.current[len(row.terminals) - 1] = values.get("current", 0.0)
    else:
        fingers(row, *values["device"], values["strips"], values["gates"], values.get("per_finger", 0.0),
                values.get("dummy"), values.get("strip", 0.23), values.get("outer"))


def fet(device, strips, gates, per_finger=0.0, dummy=None, strip=0.23, outer=None):
    return "fet", {"device": device, "strips": strips, "gates": gates, "per_finger": per_finger,
                   "dummy": dummy, "strip": strip, "outer": outer}


def res(bottom, top, length, width=5.73, current=0.0):
    return "res", {"bottom": bottom, "top": top, "length": length, "width": width, "current": current}


def gap(width):
    return "gap", {"width": width}



# Rows, bottom up

def decode_rows():
    n, p = ("n", 1.0, 0.15), ("p", 1.0, 0.15)
    nmos = [
        ("b4n", "vss", "b4", 1), ("sw0n", "g00", "b4", 2), ("g00", "vss", "b3", 2), ("sw0", "vss", "sw0n", 2),
        ("low23", "vss", "b3", 1), ("low23", "vss", "b2", 1), ("sw1", "vss", "b4n", 2), ("sw1", "vss", "low23", 2),
        ("sw2", "vss", "b4n", 2), ("high23n", "g3a0", "b3", 2), ("g3a0", "vss", "b2", 2),
        ("sw3", "g30", "b4n", 2), ("g30", "vss", "high23n", 2), ("sw4n", "vss", "b4", 1), ("sw4n", "vss", "b3", 1),
        ("sw4", "vss", "sw4n", 2),
    ]
    pmos = [
        ("b4n", "vdd", "b4", 2), ("sw0n", "vdd", "b4", 2), ("sw0n", "vdd", "b3", 2), ("sw0", "vdd", "sw0n", 4),
        ("low23", "g1a0", "b3", 4), ("g1a0", "vdd", "b2", 4), ("sw1", "g10", "b4n", 4), ("g10", "vdd", "low23", 4),
        ("sw2", "vdd", "b4n", 4), ("high23n", "vdd", "b3", 2), ("high23n", "vdd", "b2", 2),
        ("sw3", "vdd", "b4n", 4), ("sw3", "vdd", "high23n", 4), ("sw4n", "g40", "b4", 4), ("g40", "vdd", "b3", 4),
        ("sw4", "vdd", "sw4n", 4),
    ]
    rows = []
    for name, kind, rail, tap, devices in (("decode_n", "n", "vss", "p", nmos), ("decode_p", "p", "vdd", "n", pmos)):
        row = new_row(name)
        for drain, source, gate, width in devices:
            fingers(row, kind, width, 0.15, [drain, source], [gate])
        row.axis = (row.cursor - 0.7) / 2
        tap_stripes(row, tap, rail)
        rows.append(row)
    return rows


def switch_row():
    """Each switch joins a node of the A ladder to its partner; all of them sit on the axis."""
    row = new_row("switches")
    left = [
        fet(("nlvt", 1.0, 0.15), ["Xa4", "Xb4"], ["sw4"]),
        fet(("nlvt", 2.0, 0.15), ["Xa2", "Xb2"], ["sw2"]),
        fet(("nlvt", 6.67, 0.15), ["Xfa", "Xfb"], ["sw0"]),
        fet(("nlvt", 6.0, 0.15), ["Ma4", "Mb4", "Ma4"], ["sw4", "sw4"]),
        fet(("nlvt", 8.0, 0.15), ["Ma2", "Mb2", "Ma2", "Mb2"], ["sw2"] * 3),
    ]
    right = [
        fet(("nlvt", 8.0, 0.15), ["Ma1", "Mb1"] * 3, ["sw1"] * 5),
        fet(("nlvt", 8.0, 0.15), ["Mb3", "Ma3", "Mb3"], ["sw3", "sw3"]),
        fet(("nlvt", 3.33, 0.15), ["Xa1", "Xb1"], ["sw1"]),
        fet(("nlvt", 1.33, 0.15), ["Xa3", "Xb3"], ["sw3"]),
    ]
    for element in left:
        draw_element(row, element)
    middle = row.cursor
    draw_element(row, fet(("nlvt", 8.0, 0.15), ["sa", "sb"] * 5 + ["sa"], ["sw0"] * 10))
    row.axis = (middle + row.cursor - 0.7) / 2
    for element in right:
        draw_element(row, element)
    tap_stripes(row, "p", "vss")
    return row


def resistor_row(name, left, gap_width=1.6):
    row = new_row(name)
    mirrored(row, left, gap_width, draw_element)
    first = row.units[0][0]
    last, _, width = row.units[-1]
    resistor_markers(row, first, last, max(length for _, length, _ in row.units), width)
    return row


def ladder_rows():
    # Each side of the main ladder: rung 1 is three units and rung 2 two, in parallel; each
    # rung's ends alternate so that a node joins neighbouring units on one track.
    short = resistor_row("ladder_short", [
        res("Ma2", "Ma1", 1.11), res("Ma2", "Ma1", 1.11),
        res("sa", "Ma1", 0.78), res("sa", "Ma1", 0.78), res("sa", "Ma1", 0.78),
    ])
    long = resistor_row("ladder_long", [
        res("Xa1", "Xfa", 7.03), res("xa", "Xfa", 5.64),
        res("Ma3", "Ma2", 0.8), res("Ma3", "Ma4", 2.95), res("Mc", "Ma4", 5.43),
    ])
    # the auxiliary ladder's long rungs in series units of one width, which LVS adds up
    narrow = resistor_row("ladder_narrow", [
        res("Xa1", "Xa2", 2.34, 1.41), res("Xa3", "Xa2", 5.01, 1.41),
        res("Xa3", "Xa4_1", 5.67, 1.41), res("Xa4", "Xa4_1", 5.67, 1.41),
        res("Xa4", "Xa5_2", 6.215, 1.41), res("Xa5_1", "Xa5_2", 6.215, 1.41), res("Xa5_1", "Xc", 6.215, 1.41),
    ])
    return [short, long, narrow]


def tail_row():
    """Tails in units of two 4 um fingers on a shared vss strip, A B B A and XA XB XB XA in each
    half, the halves mirrored about the reference diode."""
    tail = ("n", 4, 0.25)
    finger = 1.2 * SCALE / 24
    sides = {"A": ("sa", "ib"), "B": ("sb", "ib"), "C": ("xa", "ib"), "D": ("xb", "ib")}
    row = new_row("tails")
    strips, gates = pair_strips("ABBA" * 3 + "CDDC", "vss", sides)
    left = fet(tail, strips, gates, finger, dummy="vss")
    draw_element(row, left)
    draw_element(row, fet(("n", 2, 0.25), ["vss", "ib"], ["ib"], 0.025 * SCALE, dummy="vss", outer="vss"))
    row.axis = None
    draw_element(row, flip(left))
    diffs = [s for s in row.shapes if s[0] == "diff"]
    middle = diffs[1]
    row.axis = (middle[1] + middle[3]) / 2
    tap_stripes(row, "p", "vss")
    return row


def output_switch_row():
    """The switch between the bottom plates of the output capacitors, on the axis."""
    row = new_row("output_switch")
    draw_element(row, fet(("nlvt", 2.0, 0.15), ["cpa", "cpb"], ["sw4n"]))
    row.axis = (row.cursor - 0.7) / 2
    tap_stripes(row, "p", "vss")
    return row


def pair_row(name, left, gap_index, a_gate, b_gate):
    """A common-centroid pair: the left half's islands, then their mirror image. One gap of the
    left half (gap_index, or None for the gap on the axis) is widened until both sides share one
    centroid along the row."""
    def build(spread):
        row = new_row(name)
        elements = list(left)
        if gap_index is not None:
            elements.insert(gap_index, gap(spread))
        mirrored(row, elements, 1.4 + (spread if gap_index is None else 0.0), draw_element)
        return row

    def error(spread):
        a, b = gate_centroids(build(spread), a_gate, b_gate)
        return a - b

    low, high = 0.0, 30.0
    if error(low) * error(high) > 0:
        raise SystemExit(f"{name}: no gap brings the two centroids together")
    for _ in range(60):
        middle = (low + high) / 2
        if error(middle) * error(low) > 0:
            low = middle
        else:
            high = middle
    row = build(grid(low))
    tap_stripes(row, "p", "vss")
    return row


def gate_centroids(row, a_gate, b_gate):
    """Centroids of the fingers under a_gate and b_gate, from the poly fingers of each island."""
    sums = {a_gate: [0.0, 0], b_gate: [0.0, 0]}
    for (x1, x2), net in row.spans:
        if net in sums:
            sums[net][0] += (x1 + x2) / 2
            sums[net][1] += 1
    return tuple(sums[n][0] / sums[n][1] for n in (a_gate, b_gate))


def load_row():
    """Four units a side, A B B A in the left half and its mirror image in the right."""
    unit = 0.4 * SCALE
    left = [res("outn", "vdd", 3.2, 1.41, unit), res("outp", "vdd", 3.2, 1.41, unit),
            res("outp", "vdd", 3.2, 1.41, unit), res("outn", "vdd", 3.2, 1.41, unit)]
    return resistor_row("loads", left, 0.79)


def build():
    pair = ("nlvt", 6, 0.15)
    finger = 1.2 * SCALE / 15
    four = fet(pair, ["sa", "outn", "sa", "outn", "sa"], ["inp"] * 4, finger, "vss", 0.285, "vss")
    seven_b = fet(pair, ["sb", "outp"] * 4, ["inn"] * 7, finger, "vss", 0.285, "vss")
    two = fet(pair, ["xa", "outn", "xa"], ["auxp"] * 2, finger, "vss", 0.285, "vss")
    three_b = fet(pair, ["xb", "outp", "xb", "outp"], ["auxn"] * 3, finger, "vss", 0.285, "vss")
    # the main ladder's rows on both sides of the switches, the tails and the pair above them
    # so that sa and sb stay short; the auxiliary ladder carries only the slow correction
    short, long, narrow = ladder_rows()
    rows = decode_rows() + [narrow, long, switch_row(), short, tail_row()]
    rows.append(pair_row("pair", [four, seven_b, four], 2, "inp", "inn"))
    rows.append(pair_row("auxiliary", [two, three_b], None, "auxp", "auxn"))
    rows.append(load_row())
    rows.append(output_switch_row())
    return rows


# Routing: met2 tracks in the channels between rows, met3 spines across them, vss and vdd on
# spines at both edges

def limit(layer):
    return LIMIT[layer] * DERATE


def cuts_needed(current, layer):
    return max(1, math.ceil(current / limit(layer) - 1e-9))


def via1_rows(current, width):
    """Rows of via1 cuts that a stub of this width needs for its current."""
    columns = len(contacts(-max(width, 0.32) / 2, max(width, 0.32) / 2, 0.15, 0.32, 0.085))
    return math.ceil(cuts_needed(current, "via1") / columns)


def order(nets, direction="up"):
    """A side first, common nets in the middle, B side last in the same order as A, so that
    the stubs of each side cross the same kinds of track. The sources sa and sb take the two
    tracks next to the row, because every femtofarad on them bypasses the degeneration."""
    near = [n for n in SOURCES if n in nets]
    if near:
        rest = order(set(nets) - set(near), direction) if set(nets) - set(near) else []
        return near + rest if direction == "up" else rest + near
    names = sorted({n if n in SIDE_A else mirror(n) for n in nets if n in PARTNER})
    first = [n for n in names if n in nets]
    last = [mirror(n) for n in names if mirror(n) in nets]
    middle = sorted(n for n in nets if n not in PARTNER)
    if first and last and not middle:
        middle = ["vss"]
    return first + middle + last


class Track:
    def __init__(self, net, x1, x2, current, stubs, segment=None, floor=0.0):
        """current enters the spine; segment is the most that any piece of the track carries
        (all of current until the spines are known)."""
        self.net, self.x1, self.x2, self.current, self.stubs = net, x1, x2, current, stubs
        self.segment = current if segment is None else segment
        need = max([via1_rows(s[3], s[2]) for s in stubs] or [1])
        self.width = max(0.32, self.segment / limit("met2"), need * 0.32 - 0.17 + 0.17, floor)
        self.width = grid(self.width + 0.0049)
        self.y = 0.0


def channel(below, above, sizes):
    """The tracks of one channel, bottom up: the strips of the row below, then the gates and
    lower ends of the row above. sizes maps a net to the largest current in one piece of its
    track and the track's least width, from a first pass."""
    tracks = []
    for row, direction in ((below, "up"), (above, "down")):
        if row is None:
            continue
        nets = {}
        for index, (net, x, y, way, width) in enumerate(row.terminals):
            if way == direction:
                nets.setdefault(net, []).append((x, y, width, row.current.get(index, 0.0), row))
        placed = set()
        for net in order(set(nets), direction):
            stubs = nets.get(net, []) if net not in placed else []
            placed.add(net)
            current = sum(s[3] for s in stubs)
            if net in POWER:
                current /= 2
            xs = [s[0] for s in stubs] or [0.0]
            segment, floor = sizes.get((direction, net), (None, 0.0))
            tracks.append(Track(net, min(xs), max(xs), current, stubs, segment, floor))
            tracks[-1].zone = direction
    # a shield between partners that meet at the zones' boundary
    for index in range(len(tracks) - 1, 0, -1):
        if PARTNER.get(tracks[index].net) == tracks[index - 1].net:
            tracks.insert(index, Track("vss", 0.0, 0.0, 0.0, []))
            tracks[index].zone = "shield"
    return tracks


def assemble(rows, sizes=None):
    for row in rows:
        shift = -row.axis
        row.shapes = [(layer, x1 + shift, y1, x2 + shift, y2) for layer, x1, y1, x2, y2 in row.shapes]
        row.terminals = [(net, x + shift, y, d, w) for net, x, y, d, w in row.terminals]
    channels = []
    y = 0.0
    for index in range(len(rows) + 1):
        below = rows[index - 1] if index > 0 else None
        above = rows[index] if index < len(rows) else None
        tracks = channel(below, above, (sizes or {}).get(index, {}))
        y += 0.5
        previous = None
        for track in tracks:
            space = 0.3 if previous and max(previous.width, track.width) > 1.5 else 0.2
            if previous:
                y += space
            track.y = y + track.width / 2
            y += track.width
            previous = track
        y += 0.5
        channels.append(tracks)
        if above:
            above.y = y - min(s[2] for s in above.shapes)
            y = above.y + max(s[4] for s in above.shapes)
    return channels, y


class Spine:
    def __init__(self, net, x, bottom, top, width, keep=None):
        """keep is the width kept clear of other spines, which takes the via2 pads."""
        self.net, self.x, self.bottom, self.top, self.width = net, x, bottom, top, width
        self.keep = max(width, keep or 0.0)


def pad_width(track, width):
    rows = len(contacts(track.y - track.width / 2, track.y + track.width / 2, 0.2, 0.4, 0.07))
    return grid(max(width, math.ceil(cuts_needed(track.current, "via2") / rows) * 0.4 - 0.2 + 0.17) + 0.0049)


def clear(spines, net, x, bottom, top, width, edge):
    if abs(x) + width / 2 > edge:
        return False
    for other in spines:
        if abs(x - other.x) < (width + other.keep) / 2 + 0.3 and bottom < other.top + 0.3 and other.bottom < top + 0.3:
            return False
    return True


def spine_width(net, tracks):
    current = max(t.current for t in tracks)
    return grid(max(0.4, current / limit("met3")) + 0.0049)


def sizing(channels, spines):
    """For each track, the largest current in one piece of it with the spines where they now
    lie, and the width that its via2 array into a spine needs."""
    spine_of = {}
    for spine in spines:
        spine_of.setdefault(spine.net, []).append(spine)
    sizes = {}
    for index, tracks in enumerate(channels):
        for track in tracks:
            if track.net in POWER or track.net not in spine_of or not track.stubs:
                continue
            spine = spine_of[track.net][0]
            left = sum(s[3] for s in track.stubs if s[0] < spine.x)
            right = sum(s[3] for s in track.stubs if s[0] >= spine.x)
            sizes.setdefault(index, {})[(track.zone, track.net)] = (max(left, right), 0.0)
    return sizes


def place_spines(channels, edge):
    by_net = {}
    for tracks in channels:
        for track in tracks:
            if track.net not in POWER:
                by_net.setdefault(track.net, []).append(track)
    wanted = [n for n in by_net if len(by_net[n]) > 1 or n in PORTS]
    pairs = sorted({n for n in wanted if n in SIDE_A and mirror(n) in wanted})
    singles = sorted(n for n in wanted if n not in pairs and mirror(n) not in pairs)
    spines = []

    def extent(net):
        tracks = by_net[net]
        bottom = min(t.y - t.width / 2 for t in tracks) - 0.1
        top = max(t.y + t.width / 2 for t in tracks) + 0.1
        if top - bottom < 1.0:
            middle = (top + bottom) / 2
            bottom, top = middle - 0.5, middle + 0.5
        return bottom, top

    def middle(net):
        return sum((t.x1 + t.x2) / 2 for t in by_net[net]) / len(by_net[net])

    for net in sorted(pairs, key=lambda n: -(extent(n)[1] - extent(n)[0])):
        partner = mirror(net)
        width = max(spine_width(net, by_net[net]), spine_width(partner, by_net[partner]))
        keep = max(pad_width(t, width) for t in by_net[net] + by_net[partner])
        bottom = min(extent(net)[0], extent(partner)[0])
        top = max(extent(net)[1], extent(partner)[1])
        start = max(1.2, (abs(middle(net)) + abs(middle(partner))) / 2)
        for step in range(4000):
            x = grid(start + (step // 2) * 0.05 * (1 if step % 2 == 0 else -1))
            if x < 1.2:
                continue
            if clear(spines, net, -x, bottom, top, keep, edge) and clear(spines, partner, x, bottom, top, keep, edge):
                spines += [Spine(net, -x, bottom, top, width, keep), Spine(partner, x, bottom, top, width, keep)]
                break
        else:
            raise SystemExit(f"no place for the spines of {net} and {partner}")
    for net in sorted(singles, key=lambda n: -(extent(n)[1] - extent(n)[0])):
        width = spine_width(net, by_net[net])
        keep = max(pad_width(t, width) for t in by_net[net])
        bottom, top = extent(net)
        start = middle(net)
        for step in range(4000):
            x = grid(start + (step // 2) * 0.05 * (1 if step % 2 == 0 else -1))
            if clear(spines, net, x, bottom, top, keep, edge):
                spines.append(Spine(net, x, bottom, top, width, keep))
                break
        else:
            raise SystemExit(f"no place for the spine of {net}")
    return spines


def via_array(cell, layer, x1, y1, x2, y2, size, pitch, margin):
    count = 0
    for x in contacts(x1, x2, size, pitch, margin):
        for y in contacts(y1, y2, size, pitch, margin):
            cell.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            count += 1
    return count


def all_spines(rows, channels, height):
    half = max(max(abs(s[1]), abs(s[3])) for row in rows for s in row.shapes)
    supply = {"vss": grid(half + 1.8), "vdd": grid(half + 4.6)}
    spines = place_spines(channels, half + 0.5)
    power = {}
    for tracks in channels:
        for track in tracks:
            if track.net in POWER:
                power[track.net] = max(power.get(track.net, 0.0), track.current)
    for net, x in supply.items():
        width = grid(max(1.6, power[net] / limit("met3")) + 0.0049)
        for side in (-1, 1):
            spines.append(Spine(net, side * x, 0.0, height, width))
    return spines


def draw(cell, rows, channels, height):
    spines = all_spines(rows, channels, height)
    spine_of = {}
    for spine in spines:
        spine_of.setdefault(spine.net, []).append(spine)

    for row in rows:
        for layer, x1, y1, x2, y2 in row.shapes:
            cell.box(layer, x1, y1 + row.y, x2, y2 + row.y)
        if row.name == "decode_p":
            active = [s for s in row.shapes if s[0] in ("diff", "tap")]
            cell.box("nwell", min(s[1] for s in active) - 0.3, min(s[2] for s in active) + row.y - 0.3,
                     max(s[3] for s in active) + 0.3, max(s[4] for s in active) + row.y + 0.3)

    shortfall = []
    final = sizing(channels, spines)
    for index, tracks in enumerate(channels):
        for track in tracks:
            if (track.zone, track.net) in final.get(index, {}):
                segment, floor = final[index][(track.zone, track.net)]
                if track.width + 1e-6 < segment / limit("met2"):
                    shortfall.append(f"{track.net} met2 {track.width:.2f} um for {segment:.2f} mA")
    for tracks in channels:
        # each stub reaches as far as its partner's, so that the stubs of the two sides run
        # beside their neighbours for the same length
        level = {(t.zone, t.net): t for t in tracks}
        for track in tracks:
            partner = level.get((track.zone, PARTNER.get(track.net)))
            reach = track
            if partner:
                up = track.zone == "up"
                reach = max(track, partner, key=lambda t: t.y) if up else min(track, partner, key=lambda t: t.y)
            ends = [track.x1, track.x2] + [s.x for s in spine_of.get(track.net, [])]
            x1, x2 = min(ends), max(ends)
            for x, _, width, current, _ in track.stubs:
                pad = max(width, grid(current / limit("met1") + 0.0049), 0.32) / 2
                x1, x2 = min(x1, x - pad + 0.2), max(x2, x + pad - 0.2)
            top, bottom = track.y + track.width / 2, track.y - track.width / 2
            for spine in spine_of.get(track.net, []):
                if spine.bottom <= track.y <= spine.top:
                    # a met3 pad along the track beside the spine holds the via2 array
                    need = cuts_needed(track.current, "via2")
                    half = pad_width(track, spine.width) / 2
                    others = [o for o in spines if o is not spine]
                    if not clear(others, track.net, spine.x, bottom, top, 2 * half, 1e9):
                        shortfall.append(f"{track.net} via2 pad at x={spine.x:.2f} meets another spine")
                    cell.box("met3", spine.x - half, bottom, spine.x + half, top)
                    x1, x2 = min(x1, spine.x - half), max(x2, spine.x + half)
                    got = via_array(cell, "via2", spine.x - half, bottom, spine.x + half, top, 0.2, 0.4, 0.07)
                    if got < need:
                        shortfall.append(f"{track.net} via2 {got} < {need}")
            cell.box("met2", x1 - 0.2, bottom, x2 + 0.2, top)
            for x, y, width, current, row in track.stubs:
                stub = max(width, grid(current / limit("met1") + 0.0049))
                start = y + row.y
                pad = max(stub, 0.32)
                far_top, far_bottom = reach.y + reach.width / 2, reach.y - reach.width / 2
                cell.box("met1", x - stub / 2, min(start, bottom, far_bottom), x + stub / 2, max(start, top, far_top))
                cell.box("met1", x - pad / 2, bottom, x + pad / 2, top)
                need = cuts_needed(current, "via1")
                got = via_array(cell, "via1", x - pad / 2, bottom, x + pad / 2, top, 0.15, 0.32, 0.085)
                if got < need:
                    shortfall.append(f"{track.net} via1 {got} < {need}")
    for spine in spines:
        cell.box("met3", spine.x - spine.width / 2, spine.bottom, spine.x + spine.width / 2, spine.top)
    if shortfall:
        raise SystemExit("current limits not met: " + ", ".join(shortfall))

    output_capacitors(cell, channels[-1], spine_of)

    # port labels on their spines, the supplies on the left ones
    for net in PORTS:
        spine = min(spine_of[net], key=lambda s: s.x)
        y = (spine.bottom + spine.top) / 2
        cell.box("met3_pin", spine.x - 0.2, y - 0.2, spine.x + 0.2, y + 0.2)
        cell.text("met3_label", net, spine.x, y)
        cell.text("met3_pin", net, spine.x, y)
    return spines


CAPACITOR = 11.0  # side of each output capacitor (um)
CAPACITOR_X = 14.0  # inner edge of each capacitor from the axis


def output_capacitors(cell, tracks, spine_of):
    """The two MIM capacitors of the low codes' output pole, in the switch row's channel and
    mirrored about the axis. Each bottom plate has a tab on the end of its switch track, which
    is carried out to it; each top plate runs on met4 to its output's spine."""
    level = {t.net: t for t in tracks}
    for side, bottom_net, top_net in ((-1, "cpa", "outn"), (1, "cpb", "outp")):
        track = level[bottom_net]
        inner = side * CAPACITOR_X
        outer = side * (CAPACITOR_X + CAPACITOR)
        x0, x1 = sorted((inner, outer))
        y0 = min(level[n].y - level[n].width / 2 for n in ("cpa", "cpb")) - 0.6
        y1 = y0 + CAPACITOR
        cell.box("capm", x0, y0, x1, y1)
        cell.box("met3", x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + 0.14)
        for x in contacts(x0, x1, 0.2, 0.4, 0.34):
            for y in contacts(y0, y1, 0.2, 0.4, 0.34):
                cell.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        cell.box("met4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)

        # bottom plate on the track's end, by a tab clear of the capacitor, since no via2 may
        # sit under it
        reach = track.x1 if side < 0 else track.x2
        tab = inner - side * 1.6
        cell.box("met3", inner, track.y - 0.3, tab, track.y + 0.3)
        cell.box("met2", reach, track.y - track.width / 2, inner - side * 0.2, track.y + track.width / 2)
        left, right = sorted((inner - side * 0.4, tab + side * 0.3))
        via_array(cell, "via2", left, track.y - track.width / 2, right, track.y + track.width / 2, 0.2, 0.4, 0.065)

        # top plate to the output's spine, near its upper end
        spine = min(spine_of[top_net], key=lambda q: abs(q.x))
        middle = (y0 + y1) / 2
        cell.box("met4", spine.x - 0.4, middle - 0.25, inner + side * 0.7, middle + 0.25)
        landing = spine.top - 0.6
        cell.box("met4", spine.x - 0.4, landing - 0.4, spine.x + 0.4, middle + 0.25)
        via_array(cell, "via3", spine.x - 0.4, landing - 0.4, spine.x + 0.4, landing + 0.4, 0.2, 0.4, 0.1)


def drawn():
    """The drawn cell. Each pass places the spines and sizes every track for the current in
    each piece of it with the spines where they lie; a piece's size never shrinks, so the
    passes settle."""
    cell = Cell("input_stage")
    sizes = {}
    for _ in range(6):
        rows = build()
        channels, height = assemble(rows, sizes)
        found = sizing(channels, all_spines(rows, channels, height))
        grown = False
        for index, table in found.items():
            for key, (segment, floor) in table.items():
                old = sizes.setdefault(index, {}).get(key, (0.0, 0.0))
                if segment > old[0] + 1e-9:
                    sizes[index][key] = (segment, floor)
                    grown = True
        if not grown:
            break
    draw(cell, rows, channels, height)
    return cell


def main(arguments):
    out = Path(arguments[0] if arguments else "build/gds/input_stage.gds")
    cell = drawn()
    write(cell, out)


if __name__ == "__main__":
    main(sys.argv[1:])
