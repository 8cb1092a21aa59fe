"""Draws the gain cell in sky130A layers: gain_cell.py [OUT.gds]."""

import math
import sys
from pathlib import Path

from devices import Cell, Row, capacitor, island, pair_strips, resistor, resistor_markers, tap_stripes, write

# Every row is drawn as its A half from the left edge, its common islands on the axis and the
# B half as the mirror image of the A half with each net swapped for its partner.
PARTNER = {"xa": "xb", "outn": "outp", "inp": "inn", "s1a": "s1b", "fa": "fb", "ta": "tb",
           "r1a1": "r1b1", "r1a2": "r1b2", "r1a3": "r1b3", "r1a4": "r1b4", "rfa1": "rfb1", "rfa2": "rfb2", "ca": "cb"}
PARTNER.update({b: a for a, b in list(PARTNER.items())})
SUPPLIES = ("vdd", "vss")
PORTS = ["inp", "inn", "outp", "outn", "vctrl", "ccen", "cmo", "cmi", "ib", "vdd", "vss"]

# current limits at Tj = 90 C from the standard cells' technology LEF (mA per cut, mA per um of
# width), derated to 125 C by Black's equation with Ea = 0.7 eV and n = 2: exp(0.7 eV / 2k
# (1/398 K - 1/363 K)) = 0.37
DERATING = 0.37
LIMIT = {layer: value * DERATING for layer, value in {
    "mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48,
    "met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8}.items()}

# branch currents, mA at tt per finger or per resistor unit, and the ff_hot factor on them,
# since the bias core gives about 1.8 times the tt currents there
FF_HOT = 1.8
TAIL, GM1, GM2, FOLLOWER, DDA, SOURCE = 0.025, 0.6 / 16, 2.0 / 24, 0.075, 0.025 / 4, 0.7 / 8
R1_UNIT, R2_UNIT, LEG_UNIT = 0.15, 0.3, 0.15

# name, top plate, bottom plate, drawn side, and the side it may grow to (um), at which the
# cell was drawn once and passed DRC; Cc grows leftwards, away from Cf
CAPACITORS = [("xcca", "ca", "inp", 4.3, 4.8), ("xcfa", "outn", "xa", 1.8, 2.0)]


def swap(net):
    return PARTNER.get(net, net)


def mirror_item(item):
    if item[0] == "resistor":
        _, bottom, top, current = item
        return ("resistor", swap(bottom), swap(top), current)
    kind, device, width, length, strips, gates, *sizes = item
    return (kind, device, width, length, [swap(n) for n in reversed(strips)],
            [swap(n) for n in reversed(gates)], *sizes)


def halves(units):
    """A/B order of units on one shared strip: the A half on the left, B on the right. An
    interleaved order would run each side's tracks across the axis beside its partner's, and
    no stack of tracks then treats the two alike."""
    return "A" * (units // 2) + "B" * (units // 2)



def draw_row(name, rail, tap, half, centre, flip=False):
    """Draws the A half, the centre and the mirrored B half; loads holds the current of each
    terminal (mA at ff_hot)."""
    row = Row(name)
    row.loads = []
    row.cursor = 1.5
    items = [(item, "right") for item in half] + [(item, "inward") for item in centre] \
        + [(mirror_item(item), "left") for item in reversed(half)]
    first_resistor = None
    for item, lean in items:
        start = len(row.terminals)
        if item[0] == "resistor":
            _, bottom, top, current = item
            left = resistor(row, bottom, top)
            first_resistor = left if first_resistor is None else first_resistor
            last_resistor = left
            row.loads += [current * FF_HOT] * 2
            continue
        _, kind, width, length, strips, gates, current, strap, *pad = item
        island(row, kind, width, length, strips, gates, dummy=rail, strap=strap, lean=lean, pad=pad[0] if pad else 0.29,
               outer=rail)
        fingers = [0.0, 0.0] + [current * FF_HOT] * len(gates) + [0.0, 0.0]
        row.loads += [fingers[k] + fingers[k + 1] for k in range(len(gates) + 3)]
        row.loads += [0.0] * (len(row.terminals) - start - len(gates) - 3)
    if first_resistor is not None:
        resistor_markers(row, first_resistor, last_resistor)
        row.cursor += 0.5
    else:
        tap_stripes(row, tap, rail)
    row.loads += [0.0] * (len(row.terminals) - len(row.loads))
    row.nwell = tap == "n"
    if flip:
        row.shapes = [(layer, x1, -y2, x2, -y1) for layer, x1, y1, x2, y2 in row.shapes]
        row.terminals = [(net, x, -y, "down" if d == "up" else "up", w) for net, x, y, d, w in row.terminals]
    return row


def build():
    rows = []

    # tails, gate ib, 8 um fingers like the diode so that the mirror ratios are the schematic's;
    # the diode ends the lower bank and the sinks end the upper one
    bank = ["ib", "vss"] + ["t2", "vss"] * 11 + ["t1", "vss"] * 6 + ["t2", "vss"] * 11
    rows.append(draw_row("tails1", "vss", "p", [], [("island", "n", 8, 0.5, bank, ["ib"] * (len(bank) - 1), TAIL, 0.32)]))
    bank = ["vss"] + ["t1", "vss"] * 3 + ["t2", "vss"] * 18 + ["t1", "vss"] * 3
    rows.append(draw_row("tails2", "vss", "p",
                         [("island", "n", 8, 0.5, ["fa", "vss", "fa", "vss", "ta"], ["ib"] * 4, TAIL, 0.23)],
                         [("island", "n", 8, 0.5, bank, ["ib"] * (len(bank) - 1), TAIL, 0.32)]))

    # resistors: R1 strings and Rf0 end on X at the top, R2 and the Gm1 legs beside the axis
    rows.append(draw_row("resistors", "vss", None, [
        ("resistor", "vdd", "r1a3", R1_UNIT), ("resistor", "r1a4", "r1a3", R1_UNIT), ("resistor", "r1a4", "xa", R1_UNIT),
        ("resistor", "vdd", "r1a1", R1_UNIT), ("resistor", "r1a2", "r1a1", R1_UNIT), ("resistor", "r1a2", "xa", R1_UNIT),
        ("resistor", "rfa2", "xa", 0.0), ("resistor", "rfa2", "rfa1", 0.0), ("resistor", "outn", "rfa1", 0.0),
        ("resistor", "t1", "s1a", LEG_UNIT), ("resistor", "t1", "s1a", LEG_UNIT),
        ("resistor", "vdd", "outn", R2_UNIT),
    ], []))

    # NMOS core, drawn upside down so that its strips meet the resistors' tops: Cc switch,
    # follower, DDA pair, Gm1 half, and the Gm2 pair on the axis.
    # A Gm2 strip carries two fingers, 0.30 mA at ff_hot, and needs 0.29 um of met1 at 125 C
    # (a PMOS-source strip 0.315 mA and 0.30 um), so those straps are 0.32 and 0.34 um. The
    # check holds every met1 shape of a net to that, so the outputs' gate contacts get 0.32 um
    # pads and the tail banks' t2 straps 0.32 um too.
    strips, gates = pair_strips(halves(12), "t2", {"A": ("outn", "xa"), "B": ("outp", "xb")})
    rows.append(draw_row("core", "vss", "p", [
        ("island", "nlvt", 4, 0.15, ["fa", "ca", "fa"], ["ccen"] * 2, 0.0, 0.23),
        ("island", "nlvt", 3, 0.15, ["vdd", "fa"], ["outn"], FOLLOWER, 0.23, 0.32),
        ("island", "n", 2, 1.0, ["d1", "ta", "cmo", "ta", "d1"], ["outp", "xa", "xa", "outp"], DDA, 0.23, 0.32),
        ("island", "nlvt", 6, 0.15, ["s1a", "xa"] * 4 + ["s1a"], ["inp"] * 8, GM1, 0.23),
    ], [("island", "n", 8, 0.25, strips, gates, GM2, 0.32)], flip=True))

    # PMOS in one n-well, upside down too: DDA loads, the Rf device and the sources on the axis
    strips, gates = pair_strips(halves(8), "vdd", {"A": ("outn", "cmi"), "B": ("outp", "cmi")})
    rows.append(draw_row("pmos", "vdd", "n", [
        ("island", "plvt", 5, 1.0, ["vdd", "d1", "vdd", "cmo", "vdd"], ["d1"] * 4, DDA, 0.23),
        ("island", "plvt", 5.335, 0.35, ["xa", "outn", "xa", "outn"], ["vctrl"] * 3, 0.0, 0.23),
    ], [("island", "plvt", 12, 0.5, strips, gates, SOURCE, 0.34)], flip=True))
    return rows


# supply spines at both edges, centre and width (um)
EDGE = {"vss": (1.25, 2.1), "vdd": (3.75, 2.1)}
MARGIN = 4.8
TRACK = 0.32
SPINE = 0.4


def cuts_needed(current, layer):
    return max(1, math.ceil(current / LIMIT[layer] - 1e-9))


class Net:
    def __init__(self, name):
        self.name = name
        self.zones = {}  # channel, zone -> [(x, load, width, y, row)]
        self.spines = []  # x
        self.width = SPINE
        self.reach = None  # top of a capacitor's connection


def side(net):
    if net in ("xa", "outn", "inp", "s1a", "fa", "ta", "ca") or net.startswith(("r1a", "rfa")):
        return "A"
    if net in PARTNER:
        return "B"
    return "common"


def place(rows):
    """Centres the rows and gathers each net's terminals by channel and zone."""
    extents = [(min(s[1] for s in row.shapes), max(s[3] for s in row.shapes)) for row in rows]
    width = round((max(right - left for left, right in extents) + 2 * MARGIN) / 0.01) * 0.01
    axis = width / 2
    nets = {}
    for index, (row, (left, right)) in enumerate(zip(rows, extents)):
        shift = axis - (left + right) / 2
        row.shapes = [(layer, x1 + shift, y1, x2 + shift, y2) for layer, x1, y1, x2, y2 in row.shapes]
        row.terminals = [(net, x + shift, y, d, w) for net, x, y, d, w in row.terminals]
        row.fingers = [(g, a, b, l + shift, r + shift, dl + shift, dr + shift) for g, a, b, l, r, dl, dr in row.fingers]
        for (net, x, y, direction, w), load in zip(row.terminals, row.loads):
            zone = (index + 1, "lower") if direction == "up" else (index, "upper")
            nets.setdefault(net, Net(net)).zones.setdefault(zone, []).append((x, load, w, y, row))
    return width, axis, nets


def place_capacitors(width, axis, nets):
    """Cf with its top plate's spine just outside the Gm2 half, so that the output's tracks do
    not run over Gm1, and its bottom plate over X's spine; Cc beyond it in room for its largest
    size. Returns (name, top, bottom, size, left edge, side of the top spine) of the A half."""
    cf_name, cf_top, cf_bottom, cf_size, _ = CAPACITORS[1]
    strips = [t[0] for zone in nets[cf_top].zones.values() for t in zone if t[1] > 0]
    x0 = min(strips) - 0.8 - 1.74 - cf_size
    cc_name, cc_top, cc_bottom, cc_size, _ = CAPACITORS[0]
    right = x0 - 0.14 - 1.5 - 0.14
    return [(cf_name, cf_top, cf_bottom, cf_size, x0, 1), (cc_name, cc_top, cc_bottom, cc_size, right - cc_size, -1)]


def clear(spines, x, w, low, high):
    for ox, ow, olow, ohigh in spines:
        if abs(x - ox) < (w + ow) / 2 + 0.4 and low <= ohigh and olow <= high:
            return False
    return True


def place_spines(width, axis, nets, capacitors, channels):
    taken = []  # x, width, lowest channel, highest channel
    wanted = {}
    for name, net in nets.items():
        if len(net.zones) > 1 or name in PORTS or any({name, swap(name)} & set(c[1:3]) for c in capacitors):
            low = min(c for c, _ in net.zones)
            high = max(c for c, _ in net.zones)
            wanted[name] = [low, high]

    # widths from the largest current that a spine can carry between its tracks
    for name in wanted:
        net = nets[name]
        sums = [sum(t[1] for t in zone) for zone in net.zones.values()]
        current = max(max(sums), sum(sums) / 2)
        net.current = current
        count = 2 if name in EDGE or side(name) == "common" and name != "t2" else 1
        net.width = max(EDGE[name][1] if name in EDGE else SPINE, current / count / LIMIT["met3"] + 0.1)
        if name in LOOP:
            # wide enough for the via2 array in three lines, so that the gate tracks stay low
            net.width = max(net.width, 0.33 + 0.4 * (math.ceil(cuts_needed(current, "via2") / 3) - 1) + 0.1)
        net.width = round(net.width / 0.01) * 0.01

    for name, (x, w) in EDGE.items():
        nets[name].spines = [x, width - x]
        low, high = wanted[name]
        taken += [(x, w, low, high), (width - x, w, low, high)]

    for cap, top, bottom, size, x0, direction in capacitors:
        edge = x0 + size + 0.14 if direction > 0 else x0 - 0.14
        for net_name, x in ((top, edge + direction * 1.6), (bottom, x0 + size / 2)):
            for name, position in ((net_name, x), (PARTNER[net_name], width - x)):
                wanted[name][1] = channels
                nets[name].spines = [position]
                taken.append((position, nets[name].width, wanted[name][0], channels))

    order = sorted((n for n in wanted if not nets[n].spines and side(n) != "B"),
                   key=lambda n: (n != "t2", side(n) == "common", -(wanted[n][1] - wanted[n][0])))
    for name in order:
        net, (low, high) = nets[name], wanted[name]
        terminals = [t[0] for zone in net.zones.values() for t in zone]
        if side(name) == "A":
            middle = min(sum(terminals) / len(terminals), axis - net.width / 2 - 0.5)
            for step in range(4000):
                for x in (middle - step * 0.05, middle + step * 0.05):
                    x = round(x / 0.01) * 0.01
                    mirror = width - x
                    if x < axis - net.width / 2 - 0.3 and x > 4.5 and clear(taken, x, net.width, low, high) \
                            and clear(taken, mirror, net.width, low, high):
                        net.spines = [x]
                        nets[PARTNER[name]].spines = [mirror]
                        nets[PARTNER[name]].width = net.width
                        taken += [(x, net.width, low, high), (mirror, net.width, low, high)]
                        break
                if net.spines:
                    break
        else:
            if clear(taken, axis, net.width, low, high) and name == "t2":
                net.spines = [axis]
                taken.append((axis, net.width, low, high))
            else:
                for step in range(4000):
                    x = round((axis - 0.5 - step * 0.05) / 0.01) * 0.01
                    if x > 4.5 and clear(taken, x, net.width, low, high) and clear(taken, width - x, net.width, low, high):
                        net.spines = [x, width - x]
                        taken += [(x, net.width, low, high), (width - x, net.width, low, high)]
                        break
        if not net.spines:
            raise SystemExit(f"no place for the spine of {name}")
    return wanted


class Track:
    def __init__(self, net, terminals, spines):
        self.net = net
        self.terminals = terminals
        self.spines = spines
        self.junctions = {x: 0.0 for x in spines}
        through = 0.0 if spines else sum(t[1] for t in terminals) / 2
        for x in spines:
            nearest = [t for t in terminals if min(spines, key=lambda s: abs(s - t[0])) == x]
            self.junctions[x] = sum(t[1] for t in nearest)
            left = sum(t[1] for t in nearest if t[0] < x)
            through = max(through, left, self.junctions[x] - left)
        self.through = through
        self.via1 = max([cuts_needed(t[1], "via1") for t in terminals
                         if t[1] > 0 and (net.name not in LOOP or t[4].name != "resistors")], default=1)
        self.via2 = max([cuts_needed(c, "via2") for c in self.junctions.values() if c > 0], default=1)
        self.level = None

    def finish(self, through, via1, via2):
        """Sizes the track, its stubs and its via arrays for the largest current of its net."""
        xs = [t[0] for t in self.terminals] + self.spines
        self.x1, self.x2 = min(xs) - 0.3, max(xs) + 0.3
        self.width = max(TRACK, through / LIMIT["met2"] + 0.05)
        self.stubs = []
        for x, load, w, y, row in self.terminals:
            count = max(via1, cuts_needed(load, "via1")) if row.name == "resistors" else via1
            widest = 1.28 if row.name == "resistors" else max(w, 0.32)
            columns = max(1, min(count, int((widest - 0.32) / 0.32 + 1e-9) + 1))
            lines = math.ceil(count / columns)
            stub = max(w, columns * 0.32, load / LIMIT["met1"] + 0.02)
            self.stubs.append((x, y, row, stub, columns, lines))
            self.width = max(self.width, lines * 0.32)
            self.x1 = min(self.x1, x - max(stub / 2, columns * 0.16) - 0.1)
            self.x2 = max(self.x2, x + max(stub / 2, columns * 0.16) + 0.1)
        self.arrays = {x: via2 for x in self.spines}
        for x in self.spines:
            columns, lines = via2_grid(via2, self.net.width)
            self.width = max(self.width, lines * 0.4 - 0.2 + 0.17)
            self.x1 = min(self.x1, x - self.net.width / 2 - 0.1)
            self.x2 = max(self.x2, x + self.net.width / 2 + 0.1)


def via2_grid(count, spine_width):
    columns = max(1, min(count, int((spine_width - 0.33) / 0.4 + 1e-9) + 1))
    return columns, math.ceil(count / columns)


LOOP = ("xa", "outn", "xb", "outp")


def rank(name):
    # the switches' gate track runs the row's whole width, so vss shields it from the outputs
    if name == "ccen":
        return 6
    if name in SUPPLIES:
        return 5
    if name in LOOP:
        return 0 if side(name) == "A" else 4
    return {"A": 1, "common": 2, "B": 3}[side(name)]


def lanes_of(zone_tracks, axis, width, nearest_first):
    """Packs the tracks of one zone into lanes, the loop nodes nearest the row and the supplies
    farthest, so that few stubs cross the loop's tracks. Partners that stay on their own side
    share a lane; a track of one half never lies next to its partner's without a shield."""
    units = []
    paired = set()
    for track in zone_tracks:
        name = track.net.name
        if name in paired:
            continue
        partner = next((t for t in zone_tracks if t.net.name == PARTNER.get(name)), None)
        if partner and side(name) == "A" and track.x2 < axis - 0.2:
            units.append((rank(name), [track, partner]))
            paired.add(partner.net.name)
        else:
            units.append((rank(name), [track]))
    # X's track goes nearest the row where the output's track would otherwise lie across X's
    # stubs (the Gm2 and DDA gates), because each crossing couples the loop's two nodes
    named = {t.net.name: t for t in zone_tracks}
    order = {}
    if "xa" in named and "outn" in named:
        x, out = named["xa"], named["outn"]
        if sum(out.x1 < t[0] < out.x2 for t in x.terminals) > sum(x.x1 < t[0] < x.x2 for t in out.terminals):
            order = {"outn": 0.5, "outp": 3.5}
    units.sort(key=lambda unit: (order.get(unit[1][0].net.name, unit[0]), unit[1][0].net.name))
    lanes = []
    for _, unit in units:
        for lane in lanes:
            if all(t.x2 + 0.4 < u.x1 or u.x2 + 0.4 < t.x1 for t in lane for u in unit):
                lane.extend(unit)
                break
        else:
            lanes.append(list(unit))
    if not nearest_first:
        lanes.reverse()

    # shields between partners that would face each other, and room between X and the output
    # of one half, whose coupling lies across Rf like the MIM
    result = []
    for lane in lanes:
        if result:
            below = result[-1]
            overlapping = [(t.net.name, u.net.name) for t in below for u in lane if not (t.x2 < u.x1 or u.x2 < t.x1)]
            if any(PARTNER.get(a) == b for a, b in overlapping):
                result.append(["shield"])
            elif any({a, b} in ({"xa", "outn"}, {"xb", "outp"}) for a, b in overlapping):
                result.append(["gap"])
        result.append(lane)
    return result


def assemble(cell, rows, width, axis, nets, wanted, capacitors):
    channels = len(rows)
    zones = {}
    for name, net in nets.items():
        for zone, terminals in net.zones.items():
            spines = net.spines if name in wanted else []
            zones.setdefault(zone, []).append(Track(net, terminals, spines))

    # Every strap and array of a net is sized for the net's largest current, because the
    # current-density check holds each net's narrowest strap and smallest array to it. The
    # loop nodes' tracks keep their own widths, since their long gate tracks carry no current
    # and a wide one would load the loop, and their resistors' ends keep their own via1 arrays.
    largest = {}
    for track in (t for tracks in zones.values() for t in tracks):
        sizes = largest.setdefault(track.net.name, [0.0, 1, 1])
        sizes[:] = [max(sizes[0], track.through), max(sizes[1], track.via1), max(sizes[2], track.via2)]
    for track in (t for tracks in zones.values() for t in tracks):
        through, via1, via2 = largest[track.net.name]
        track.finish(track.through if track.net.name in LOOP else through, via1, via2)

    shields = []
    y = 0.0
    bounds = {}
    for index in range(channels + 1):
        start = y
        for part in ("lower", "upper"):
            y += 0.4
            for lane in lanes_of(zones.get((index, part), []), axis, width, part == "lower"):
                if lane == ["gap"]:
                    y += 0.7
                    continue
                if lane == ["shield"]:
                    shield = Track(nets["vss"], [], nets["vss"].spines)
                    shield.finish(*largest["vss"])
                    shield.x1, shield.x2 = 0.2, width - 0.2
                    shield.level = y + shield.width / 2
                    shields.append(shield)
                    y += shield.width + 0.3
                    continue
                height = max(t.width for t in lane)
                for t in lane:
                    t.level = y + height / 2
                y += height + 0.3
        y += 0.4
        bounds[index] = (start, y)
        if index < channels:
            row = rows[index]
            row.y = y - min(s[2] for s in row.shapes)
            y = row.y + max(s[4] for s in row.shapes)

    for row in rows:
        for layer, x1, y1, x2, y2 in row.shapes:
            cell.box(layer, x1, y1 + row.y, x2, y2 + row.y)
        if row.nwell:
            active = [s for s in row.shapes if s[0] in ("diff", "tap")]
            cell.box("nwell", min(s[1] for s in active) - 0.3, min(s[2] for s in active) + row.y - 0.3,
                     max(s[3] for s in active) + 0.3, max(s[4] for s in active) + row.y + 0.3)

    # capacitors above the top channel
    top = y + 2.0
    for cap, top_net, bottom_net, size, x0, direction in capacitors:
        for x, net, bottom, turn in ((x0, top_net, bottom_net, direction),
                                     (width - x0 - size, PARTNER[top_net], PARTNER[bottom_net], -direction)):
            spine, middle = capacitor(cell, x, top, size, net, turn)
            nets[net].reach = middle + 0.3
            nets[bottom].reach = top + 0.3

    # tracks, stubs and vias
    all_tracks = [t for tracks in zones.values() for t in tracks] + shields
    for track in all_tracks:
        half = track.width / 2
        cell.box("met2", track.x1, track.level - half, track.x2, track.level + half)
        for x in track.spines:
            count = track.arrays.get(x, 1)
            columns, lines = via2_grid(count, track.net.width)
            for column in range(columns):
                for line in range(lines):
                    cx = x + (column - (columns - 1) / 2) * 0.4
                    cy = track.level + (line - (lines - 1) / 2) * 0.4
                    cell.box("via2", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
        for (x, y0, row, stub, columns, lines) in track.stubs:
            start = y0 + row.y
            cell.box("met1", x - stub / 2, min(start, track.level), x + stub / 2, max(start, track.level))
            pad_half_x = max(stub / 2, columns * 0.16)
            cell.box("met1", x - pad_half_x, track.level - lines * 0.16, x + pad_half_x, track.level + lines * 0.16)
            for column in range(columns):
                for line in range(lines):
                    cx = x + (column - (columns - 1) / 2) * 0.32
                    cy = track.level + (line - (lines - 1) / 2) * 0.32
                    cell.box("via1", cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)

    # spines from their lowest to their highest track, or up to a capacitor
    levels = {}
    for track in all_tracks:
        levels.setdefault(track.net.name, []).append(track)
    for name in wanted:
        net = nets[name]
        tracks = levels[name]
        bottom = min(t.level - t.width / 2 for t in tracks)
        top_end = max(t.level + t.width / 2 for t in tracks)
        if top_end - bottom < 1.0:
            bottom, top_end = (bottom + top_end) / 2 - 0.5, (bottom + top_end) / 2 + 0.5
        for x in net.spines:
            cell.box("met3", x - net.width / 2, bottom, x + net.width / 2, top_end)
            if net.reach is not None:
                # at most 0.8 um wide, so that it keeps 1.34 um from the other plate's capm
                reach = min(net.width, 0.8)
                cell.box("met3", x - reach / 2, top_end - 0.5, x + reach / 2, net.reach)
        # every spine is labelled, since the current-density check finds its nets by name
        for x in net.spines:
            middle = (bottom + top_end) / 2
            cell.text("met3_label", name, x, middle)
            if name in PORTS:
                cell.box("met3_pin", x - 0.2, middle - 0.2, x + 0.2, middle + 0.2)
                cell.text("met3_pin", name, x, middle)
    return y


def main(arguments):
    out = Path(arguments[0] if arguments else "build/gds/gain_cell.gds")
    cell = Cell("gain_cell")
    rows = build()
    width, axis, nets = place(rows)
    capacitors = place_capacitors(width, axis, nets)
    wanted = place_spines(width, axis, nets, capacitors, len(rows))
    assemble(cell, rows, width, axis, nets, wanted, capacitors)
    write(cell, out)


if __name__ == "__main__":
    main(sys.argv[1:])
