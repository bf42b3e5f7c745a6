# Mirror and input pair layout

import math
import os
import sys

import klayout.db as kdb

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

CUT = {"licon": 0.17, "mcon": 0.17, "via": 0.15}
CUT_SPACE = {"licon": 0.19, "mcon": 0.19, "via": 0.17}
GRID = 0.005

# mirror unit, gate length drawn vertically
MIRROR_W = 5.0
MIRROR_L = 10.0
MIRROR_GAP = 0.8
MIRROR_ORDER = ["dummy", "D1", "D2", "D3", "D3", "D2", "D1", "D1", "D2", "D3", "D3", "D2", "D1", "dummy"]

# pair finger, gate length drawn horizontally
PAIR_W = 16.0
PAIR_L = 6.25
PAIR_COLUMN = 0.5
PAIR_FINGERS = ["dummy", "A", "A", "B", "B", "B", "B", "A", "A", "dummy"]

BUS_WIDTH = 0.5
BUS_PITCH = 0.9
TAP_WIDTH = 0.41
RING_GAP = 0.6


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = kdb.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(kdb.DText(text, kdb.DTrans(snap(x), snap(y))))

    def cuts(self, layer, x1, y1, x2, y2):
        # fill a box with a centred array of square cuts
        size = CUT[layer]
        pitch = size + CUT_SPACE[layer]
        columns = max(1, int(math.floor((x2 - x1 - size) / pitch + 1e-9)) + 1)
        rows = max(1, int(math.floor((y2 - y1 - size) / pitch + 1e-9)) + 1)
        left = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * pitch)
                y = snap(bottom + row * pitch)
                self.rect(layer, x, y, x + size, y + size)
        return (snap(left), snap(bottom), snap(left + (columns - 1) * pitch + size), snap(bottom + (rows - 1) * pitch + size))

    def diff_contacts(self, x1, y1, x2, y2):
        # contact row on diffusion or tap, up to met1
        array = self.cuts("licon", x1, y1, x2, y2)
        self.rect("li1", array[0] - 0.08, array[1] - 0.08, array[2] + 0.08, array[3] + 0.08)
        self.cuts("mcon", x1, y1, x2, y2)
        self.rect("met1", x1 - 0.06, y1 - 0.06, x2 + 0.06, y2 + 0.06)

    def poly_contact(self, x, y, via=False):
        # one poly contact centred at (x, y), up to met1 and optionally met2
        x, y = snap(x), snap(y)
        half = CUT["licon"] / 2
        self.rect("poly", x - half - 0.08, y - half - 0.08, x + half + 0.08, y + half + 0.08)
        self.rect("licon", x - half, y - half, x + half, y + half)
        self.rect("npc", x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
        self.rect("li1", x - half - 0.08, y - half - 0.08, x + half + 0.08, y + half + 0.08)
        self.rect("mcon", x - half, y - half, x + half, y + half)
        self.rect("met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if via:
            self.via(x, y)

    def via(self, x, y):
        x, y = snap(x), snap(y)
        half = CUT["via"] / 2
        self.rect("via", x - half, y - half, x + half, y + half)
        self.rect("met1", x - half - 0.085, y - half - 0.085, x + half + 0.085, y + half + 0.085)
        self.rect("met2", x - half - 0.085, y - half - 0.085, x + half + 0.085, y + half + 0.085)

    def tap_ring(self, x1, y1, x2, y2):
        # n-tap ring with li1 and met1 on it, inner edges at the given box
        outer = (x1 - TAP_WIDTH, y1 - TAP_WIDTH, x2 + TAP_WIDTH, y2 + TAP_WIDTH)
        sides = [
            (outer[0], outer[1], outer[2], y1),
            (outer[0], y2, outer[2], outer[3]),
            (outer[0], y1, x1, y2),
            (x2, y1, outer[2], y2),
        ]
        for side in sides:
            self.rect("tap", *side)
        inset = 0.12
        self.diff_contacts(outer[0] + inset, outer[1] + inset, outer[2] - inset, y1 - inset)
        self.diff_contacts(outer[0] + inset, y2 + inset, outer[2] - inset, outer[3] - inset)
        self.diff_contacts(outer[0] + inset, y1 + 0.3, x1 - inset, y2 - 0.3)
        self.diff_contacts(x2 + inset, y1 + 0.3, outer[2] - inset, y2 - 0.3)
        for left, right in ((outer[0] + inset, x1 - inset), (x2 + inset, outer[2] - inset)):
            self.rect("li1", left, outer[1] + inset, right, outer[3] - inset)
            self.rect("met1", left - 0.06, outer[1] + inset, right + 0.06, outer[3] - inset)
        self.rect("nsdm", outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y1 + 0.125)
        self.rect("nsdm", outer[0] - 0.125, y2 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
        self.rect("nsdm", outer[0] - 0.125, outer[1] - 0.125, x1 + 0.125, outer[3] + 0.125)
        self.rect("nsdm", x2 - 0.125, outer[1] - 0.125, outer[2] + 0.125, outer[3] + 0.125)
        self.rect("nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
        return outer


def draw_mirror(layout):
    canvas = Canvas(layout, "iq_mirror")
    pitch = MIRROR_W + MIRROR_GAP
    depth = 0.30
    gate_bottom = 0.0
    gate_top = MIRROR_L
    drain_y = gate_bottom - 0.155
    source_y = gate_top + 0.155
    lefts = [index * pitch for index in range(len(MIRROR_ORDER))]
    right_edge = lefts[-1] + MIRROR_W

    # units with their drain and source rows
    for left, net in zip(lefts, MIRROR_ORDER):
        canvas.rect("diff", left, gate_bottom - depth, left + MIRROR_W, gate_top + depth)
        canvas.diff_contacts(left + 0.06, drain_y - 0.085, left + MIRROR_W - 0.06, drain_y + 0.085)
        canvas.diff_contacts(left + 0.06, source_y - 0.085, left + MIRROR_W - 0.06, source_y + 0.085)
    canvas.rect("psdm", -0.125, gate_bottom - depth - 0.125, right_edge + 0.125, gate_top + depth + 0.125)

    # one gate line over the twelve units
    first, last = lefts[1], lefts[-2] + MIRROR_W
    canvas.rect("poly", first - 0.13, gate_bottom, last + 0.13, gate_top)
    gate_mid = (gate_bottom + gate_top) / 2
    for index in range(1, len(MIRROR_ORDER) - 2):
        canvas.poly_contact(lefts[index] + MIRROR_W + MIRROR_GAP / 2, gate_mid, via=True)

    # drain buses below the row
    nets = ["D1", "D2", "D3"]
    bus_y = {net: drain_y - 1.0 - index * BUS_PITCH for index, net in enumerate(nets)}
    lowest = min(bus_y.values()) - BUS_WIDTH / 2
    for left, net in zip(lefts, MIRROR_ORDER):
        if net == "dummy":
            continue
        middle = left + MIRROR_W / 2
        canvas.rect("met1", middle - 0.2, lowest, middle + 0.2, drain_y)
        canvas.via(middle, bus_y[net])

    # tap ring on VDD, which also holds the sources
    ring = canvas.tap_ring(-RING_GAP - 0.6, lowest - RING_GAP, right_edge + RING_GAP + 0.6, gate_top + depth + RING_GAP)
    canvas.rect("met1", 0.0, source_y - 0.145, right_edge, ring[3] - 0.12)

    # dummies tied to VDD through their gates and drains
    for left, outward in ((lefts[0], -1), (lefts[-1], 1)):
        edge = left if outward < 0 else left + MIRROR_W
        inner = left + MIRROR_W if outward < 0 else left
        contact_x = edge + outward * 0.45
        canvas.rect("poly", inner - outward * 0.13, gate_bottom, contact_x + outward * 0.165, gate_top)
        canvas.poly_contact(contact_x, gate_mid)
        ring_x = ring[0] + TAP_WIDTH / 2 if outward < 0 else ring[2] - TAP_WIDTH / 2
        canvas.rect("li1", contact_x, gate_mid - 0.165, ring_x, gate_mid + 0.165)
        canvas.rect("met1", inner, drain_y - 0.145, ring_x, drain_y + 0.145)

    # port lines on met2, out over the ring
    span = (ring[0] - 0.18, ring[2] + 0.18)
    for net, y in bus_y.items():
        canvas.rect("met2", span[0], y - BUS_WIDTH / 2, span[1], y + BUS_WIDTH / 2)
        canvas.label("met2_label", net, span[0] + 0.3, y)
    canvas.rect("met2", span[0], gate_mid - BUS_WIDTH / 2, span[1], gate_mid + BUS_WIDTH / 2)
    canvas.label("met2_label", "VG", span[0] + 0.3, gate_mid)
    canvas.label("met1_label", "VDD", (ring[0] + ring[2]) / 2, ring[3] - TAP_WIDTH / 2)
    return canvas.cell


def draw_pair(layout):
    canvas = Canvas(layout, "iq_pair")
    pitch = PAIR_COLUMN + PAIR_L
    columns = [index * pitch for index in range(len(PAIR_FINGERS) + 1)]
    right_edge = columns[-1] + PAIR_COLUMN

    # column nets, each A or B finger pair shares its drain
    column_nets = ["S"]
    drains = {"A": "D1", "B": "D2"}
    for finger in PAIR_FINGERS:
        if finger == "dummy":
            column_nets.append("S")
        else:
            previous = column_nets[-1]
            column_nets.append("S" if previous != "S" else drains[finger])

    # diffusion strip and its contact columns
    canvas.rect("diff", 0.0, 0.0, right_edge, PAIR_W)
    canvas.rect("psdm", -0.125, -0.125, right_edge + 0.125, PAIR_W + 0.125)
    canvas.rect("lvtn", -0.3, -0.3, right_edge + 0.3, PAIR_W + 0.3)
    for left in columns:
        middle = left + PAIR_COLUMN / 2
        canvas.diff_contacts(middle - 0.085, 0.06, middle + 0.085, PAIR_W - 0.06)

    # gates, G1 contacts below and G2 and dummy contacts above
    pad_low = -0.4
    pad_high = PAIR_W + 0.4
    for index, finger in enumerate(PAIR_FINGERS):
        x1 = columns[index] + PAIR_COLUMN
        x2 = x1 + PAIR_L
        low = pad_low - 0.165 if finger == "A" else -0.13
        high = PAIR_W + 0.13 if finger == "A" else pad_high + 0.165
        canvas.rect("poly", x1, low, x2, high)
        y = pad_low if finger == "A" else pad_high
        for step in range(5):
            canvas.poly_contact(x1 + 0.6 + step * (PAIR_L - 1.2) / 4, y, via=finger != "dummy")
        canvas.rect("met1", x1 + 0.35, y - 0.2, x2 - 0.35, y + 0.2)

    # dummy gates onto the neighbouring source columns
    for index, finger in enumerate(PAIR_FINGERS):
        if finger == "dummy":
            canvas.rect("met1", columns[index], pad_high - 0.2, columns[index + 1] + PAIR_COLUMN, pad_high + 0.2)

    # buses above the strip
    nets = ["S", "D1", "D2"]
    bus_y = {net: pad_high + 1.0 + index * BUS_PITCH for index, net in enumerate(nets)}
    highest = max(bus_y.values()) + BUS_WIDTH / 2
    for left, net in zip(columns, column_nets):
        middle = left + PAIR_COLUMN / 2
        canvas.rect("met1", middle - 0.2, PAIR_W - 0.1, middle + 0.2, highest)
        canvas.via(middle, bus_y[net])

    # tap ring on S
    ring = canvas.tap_ring(-RING_GAP - 0.6, pad_low - RING_GAP - 0.6, right_edge + RING_GAP + 0.6, highest + RING_GAP)
    for x in (ring[0] + TAP_WIDTH / 2, ring[2] - TAP_WIDTH / 2):
        canvas.via(x, bus_y["S"])

    # port lines on met2, out over the ring
    span = (ring[0] - 0.18, ring[2] + 0.18)
    for net, y in list(bus_y.items()) + [("G1", pad_low), ("G2", pad_high)]:
        canvas.rect("met2", span[0], y - BUS_WIDTH / 2, span[1], y + BUS_WIDTH / 2)
        canvas.label("met2_label", net, span[0] + 0.3, y)
    return canvas.cell


def main():
    outdir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(outdir, exist_ok=True)
    for name, draw in (("iq_mirror", draw_mirror), ("iq_pair", draw_pair)):
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        path = os.path.join(outdir, name + ".gds")
        layout.write(path)
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um -> {path}")


if __name__ == "__main__":
    main()
