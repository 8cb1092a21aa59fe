"""Device-drawing functions that the block scripts share: islands of fingers, tap stripes,
res_high_po units and MIM capacitors in sky130A layers."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "met3_label": (70, 5), "met3_pin": (70, 16),
}

# Devices: one island is a row of fingers on one diffusion. strips holds the net of each
# source or drain strip from left to right and gates the net of each finger between them.
# Gates leave downwards to the channel below the row, strips upwards to the channel above.
GAP = 0.08  # licon to gate
LICON = 0.17


def grid(value):
    return round(value / 0.005) * 0.005


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.index[layer]).insert(
            db.Box(round(grid(x1) * 1000), round(grid(y1) * 1000), round(grid(x2) * 1000), round(grid(y2) * 1000)))

    def text(self, layer, name, x, y):
        self.top.shapes(self.index[layer]).insert(db.Text(name, db.Trans(round(x * 1000), round(y * 1000))))


class Row:
    """Shapes and terminals of one row, in coordinates relative to the row's bottom."""

    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.terminals = []  # (net, x, y, direction, width)
        self.fingers = []  # (gate, left strip, right strip, gate left, gate right, diffusion left, diffusion right)
        self.cursor = 0.0

    def add(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, x1, y1, x2, y2))

    def terminal(self, net, x, y, direction, width):
        self.terminals.append((net, x, y, direction, width))


def contacts(start, stop, size, pitch, margin):
    """Centres of a column of square cuts between start and stop with the given end margin."""
    count = int((stop - start - 2 * margin - size) / pitch + 1e-9) + 1
    span = (count - 1) * pitch
    first = (start + stop) / 2 - span / 2
    return [grid(first + k * pitch) for k in range(count)]


def island(row, kind, width, length, strips, gates, base=0.6, dummy=None, strap=0.23, lean="right", pad=0.29,
           outer=None):
    """Fingers on one diffusion at the row's cursor; kind is n, nlvt, p or plvt. With dummy (the
    net of their gates), one dummy finger ends the diffusion at each side, shorted to the end
    strip's net, so that the outer fingers of a matched island see the same diffusion beyond
    them as the inner ones; the schematic carries each dummy as a device with its drain and
    source on that net. With outer as well, each dummy's outer strip goes to that net instead
    (the rail, with dummy on it too), which makes the dummy an off device with its drain on the
    end strip's net. strap is the width of each strip's met1, wider for a strip that carries
    more than the kit's current per um, and pad the width of the met1 over each gate contact.
    Two single-finger runs of different gates side by side at L=0.15 put their bars and
    contacts too close; give such a device two fingers."""
    if dummy is not None:
        ends = (strips[0], strips[-1]) if outer is None else (outer, outer)
        strips = [ends[0]] + list(strips) + [ends[1]]
        gates = [dummy] + list(gates) + [dummy]
    x0 = row.cursor
    pitch = length + LICON + 2 * GAP
    count = len(gates)
    assert len(strips) == count + 1
    right = x0 + 0.29 + count * pitch
    top = base + width
    row.add("diff", x0, base, right, top)
    row.add("psdm" if kind in ("p", "plvt") else "nsdm", x0 - 0.125, base - 0.125, right + 0.125, top + 0.125)

    rows = contacts(base, top, LICON, 0.34, 0.06)
    cuts = contacts(rows[0] - 0.165, rows[-1] + 0.165, LICON, 0.36, 0.0)
    for index, net in enumerate(strips):
        centre = x0 + 0.145 + index * pitch
        for y in rows:
            row.add("licon", centre - 0.085, y - 0.085, centre + 0.085, y + 0.085)
        row.add("li", centre - 0.085, rows[0] - 0.165, centre + 0.085, rows[-1] + 0.165)
        for y in cuts:
            row.add("mcon", centre - 0.085, y - 0.085, centre + 0.085, y + 0.085)
        row.add("met1", centre - strap / 2, cuts[0] - 0.145, centre + strap / 2, cuts[-1] + 0.145)
        row.terminal(net, centre, cuts[0] - 0.145, "up", strap)

    # gate fingers and one bar for each run of fingers on the same net; a dummy's bar and
    # contact lean outwards, away from the next run's
    left_edges = [x0 + 0.23 + GAP + k * pitch for k in range(count)]
    for index, left in enumerate(left_edges):
        row.add("poly", left, base - 0.19, left + length, top + 0.13)
        row.fingers.append((gates[index], strips[index], strips[index + 1], left, left + length, x0, right))
    contacted = []
    start = 0
    while start < count:
        stop = start
        while stop + 1 < count and gates[stop + 1] == gates[start]:
            stop += 1
        centres = [left + length / 2 for left in left_edges[start:stop + 1]]
        if dummy is not None and start == stop == 0:
            bar_right = left_edges[0] + length
            bar_left = min(left_edges[0], bar_right - 0.33)
            centres = [bar_right - 0.165]
        elif dummy is not None and start == stop == count - 1:
            bar_left = left_edges[-1]
            bar_right = max(bar_left + length, bar_left + 0.33)
            centres = [bar_left + 0.165]
        else:
            bar_left = min(left_edges[start], centres[0] - 0.135)
            bar_right = max(left_edges[stop] + length, centres[-1] + 0.135)
            if bar_right - bar_left < 0.33:
                middle = (bar_left + bar_right) / 2
                bar_left, bar_right = middle - 0.165, middle + 0.165
        row.add("poly", bar_left, base - 0.52, bar_right, base - 0.19)
        for x in centres:
            row.add("licon", x - 0.085, base - 0.44, x + 0.085, base - 0.27)
        row.add("li", centres[0] - 0.165, base - 0.44, centres[-1] + 0.165, base - 0.27)
        middle = centres[len(centres) // 2]
        if len(centres) % 2 == 0 and (lean == "left" or lean == "inward" and middle > (x0 + right) / 2):
            middle = centres[len(centres) // 2 - 1]
        row.add("mcon", middle - 0.085, base - 0.44, middle + 0.085, base - 0.27)
        row.add("met1", middle - pad / 2, base - 0.47, middle + pad / 2, base - 0.24)
        row.terminal(gates[start], middle, base - 0.24, "down", pad)
        contacted += centres
        start = stop + 1

    # one npc over every gate contact of the island, since separate ones would sit too close
    row.add("npc", min(contacted) - 0.185, base - 0.54, max(contacted) + 0.185, base - 0.17)
    if kind in ("nlvt", "plvt"):
        row.add("lvtn", left_edges[0] - 0.18, base - 0.18, left_edges[-1] + length + 0.18, top + 0.18)
    row.cursor = right + 0.7
    return x0, right


def tap_stripes(row, kind, net, base=0.6):
    """Tap stripes along the row above its diffusions and below its gate bars, so that every
    diffusion lies within the latch-up distance of a tap; kind p ties the substrate, n the
    n-well. Each stripe is tied to net at both ends, above the row for the upper stripe and
    below it for the lower."""
    diffs = [shape for shape in row.shapes if shape[0] == "diff"]
    left = min(shape[1] for shape in diffs) - 1.0
    right = max(shape[3] for shape in diffs) + 1.0
    top = max(shape[4] for shape in diffs)
    implant = "nsdm" if kind == "n" else "psdm"
    for bottom, direction in ((top + 0.4, "up"), (base - 1.3, "down")):
        row.add("tap", left, bottom, right, bottom + 0.41)
        row.add(implant, left - 0.125, bottom - 0.125, right + 0.125, bottom + 0.535)
        middle = bottom + 0.205
        for x in contacts(left, right, LICON, 0.34, 0.12):
            row.add("licon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
        row.add("li", left + 0.04, middle - 0.085, right - 0.04, middle + 0.085)
        for x in (left + 0.205, right - 0.205):
            row.add("mcon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
            row.add("met1", x - 0.145, middle - 0.115, x + 0.145, middle + 0.115)
            y = middle + 0.115 if direction == "up" else middle - 0.115
            row.terminal(net, x, y, direction, 0.29)


def resistor(row, bottom, top, length=3.2, width=1.41):
    """One res_high_po unit standing upright; its ends leave down and up."""
    x0 = row.cursor
    head = 2.08
    total = length + 2 * head
    row.add("poly", x0, 0, x0 + width, total)
    row.add("polyres", x0, head, x0 + width, head + length)
    slots = contacts(x0, x0 + width, 0.19, 0.71, 0.255)
    columns = contacts(x0 + 0.05, x0 + width - 0.05, 0.17, 0.36, 0.03)
    for y1, y2 in ((0.08, head), (head + length, total - 0.08)):
        for x in slots:
            row.add("licon", x - 0.095, y1, x + 0.095, y2)
    for y1, y2 in ((0, head + 0.08), (head + length - 0.08, total)):
        row.add("li", x0, y1, x0 + width, y2)
        for y in contacts(y1, y2, LICON, 0.36, 0.0):
            for x in columns:
                row.add("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        row.add("met1", x0 + 0.05, y1 + 0.03, x0 + width - 0.05, y2 - 0.03)
    row.terminal(bottom, x0 + width / 2, 0.03, "down", 0.6)
    row.terminal(top, x0 + width / 2, total - 0.03, "up", 0.6)
    row.cursor = x0 + width + 0.79
    return x0


def resistor_markers(row, first, last, length=3.2, width=1.41):
    """Implant, resistor and npc markers over a group of units from first to last (left edges);
    width is the last unit's and length the longest one's."""
    total = length + 4.16
    row.add("psdm", first - 0.11, -0.11, last + width + 0.11, total + 0.11)
    row.add("rpm", first - 0.2, -0.2, last + width + 0.2, total + 0.2)
    row.add("npc", first - 0.095, -0.095, last + width + 0.095, total + 0.095)


def capacitor(cell, x0, y0, size, top_net, side):
    """A cap_mim_m3_1 with its bottom plate at (x0, y0). The top plate's met4 runs out on side
    (-1 left, +1 right) to a via3 on the top net's spine; returns that via's place."""
    cell.box("capm", x0, y0, x0 + size, y0 + size)
    cell.box("met3", x0 - 0.14, y0 - 0.14, x0 + size + 0.14, y0 + size + 0.14)
    centres = contacts(x0, x0 + size, 0.2, 0.4, 0.34)
    for x in centres:
        for y in contacts(y0, y0 + size, 0.2, 0.4, 0.34):
            cell.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.box("met4", x0 + 0.195, y0 + 0.195, x0 + size - 0.195, y0 + size - 0.195)
    # the top net's spine keeps 1.2 um from the bottom plate
    edge = x0 + size + 0.14 if side > 0 else x0 - 0.14
    spine = edge + side * 1.6
    middle = y0 + size / 2
    inner = x0 + size / 2
    cell.box("met4", inner, middle - 0.25, spine + side * 0.25, middle + 0.25)
    cell.box("via3", spine - 0.1, middle - 0.1, spine + 0.1, middle + 0.1)
    return spine, middle


def transistor_row(name, tap, rail, islands):
    """One row of islands (kind, finger width, length, strips, gates) from the left, with a
    dummy of the end islands' kind at each end, tap stripes and the rail."""
    row = Row(name)
    row.cursor = 1.5
    first, last = islands[0][:3], islands[-1][:3]
    for kind, width, length, strips, gates in [(*first, [rail, rail], [rail])] + islands + [(*last, [rail, rail], [rail])]:
        island(row, kind, width, length, strips, gates)
    tap_stripes(row, tap, rail)
    return row


def pair_strips(pattern, shared, sides):
    """Strips and gates of two-finger units on one shared strip; sides maps each letter of the
    pattern to the unit's own strip (drain or source) and gate."""
    strips, gates = [shared], []
    for side in pattern:
        own, gate = sides[side]
        strips += [own, shared]
        gates += [gate, gate]
    return strips, gates


def write(cell, out):
    """Writes the cell's GDS and prints its size."""
    out.parent.mkdir(parents=True, exist_ok=True)
    cell.layout.write(str(out))
    box = cell.top.bbox()
    print(f"{out}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")
