# Matched leaf layouts

import math
import os
import sys

import klayout.db as kdb

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "urpm": (79, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

# cut size and space
CUT = {
    "licon": (0.17, 0.19),
    "mcon": (0.17, 0.19),
    "via": (0.15, 0.17),
    "via2": (0.2, 0.2),
}
GRID = 0.005

# shared routing and ring
BUS_WIDTH = 0.5
BUS_PITCH = 0.9
TAP_WIDTH = 0.41
RING_GAP = 0.6

# mirror unit, gate length drawn vertically
MIRROR_W = 5.0
MIRROR_L = 20.0
MIRROR_GAP = 0.8
MIRROR_CENTROID = ["D1", "D2", "D3", "D3", "D2", "D1", "D1", "D2", "D3", "D3", "D2", "D1"]
MIRROR_ORDER = ["dummy"] + MIRROR_CENTROID * 2 + ["dummy"]

# pair finger, gate length drawn horizontally
PAIR_W = 16.0
PAIR_L = 4.0
PAIR_COLUMN = 0.5
PAIR_FINGERS = ["dummy"] + ["A", "A", "B", "B", "B", "B", "A", "A"] * 2 + ["dummy"]

# core PNP array, top row first (D dummy, 1 Q1, 2 Q2)
PNP_CELL = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
PNP_DIR = "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp"
PNP_ARRAY = [
    "DDDDDDDDD",
    "D2222222D",
    "D2222222D",
    "D221D122D",
    "D2222222D",
    "D2222222D",
    "DDDDDDDDD",
]
PNP_ROWS = len(PNP_ARRAY)
PNP_COLUMNS = len(PNP_ARRAY[0])
PNP_SIZE = 3.98
# Neighbouring collector rings abut at this pitch, and the base wells sit
# exactly 1.27 um apart (nwell.2a).
PNP_PITCH = 3.72

# core resistor units
UNIT_W = 5.73
R2_L = 44.54
R1_L = 27.19
# an even count, so both ends of R1 reach the lanes above the block
R1_UNITS = 4
HEAD = 2.08
UNIT_GAP = 0.6
UNIT_PITCH = UNIT_W + UNIT_GAP
IMPLANT_MARGIN = 0.2

# core routing
LANE_W = 0.8
LANE_PITCH = 1.6
STUB_W = 0.8
ARRAY_TO_BLOCK = 2.0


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

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(kdb.DText(text, kdb.DTrans(snap(x), snap(y))))

    def cuts(self, layer, x1, y1, x2, y2, margin=0.0):
        # fill a box with a centred array of square cuts
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        size, space = CUT[layer]
        pitch = size + space
        columns = max(1, int(math.floor((x2 - x1 - 2 * margin + space) / pitch + 1e-9)))
        rows = max(1, int(math.floor((y2 - y1 - 2 * margin + space) / pitch + 1e-9)))
        left = (x1 + x2) / 2 - (columns * pitch - space) / 2
        bottom = (y1 + y2) / 2 - (rows * pitch - space) / 2

        # snap the array origin once, so that rounding never closes the space between two cuts
        left, bottom = snap(left), snap(bottom)
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * pitch)
                y = snap(bottom + row * pitch)
                self.rect(layer, x, y, x + size, y + size)
        return (snap(left), snap(bottom), snap(left + columns * pitch - space), snap(bottom + rows * pitch - space))

    def diff_contacts(self, x1, y1, x2, y2):
        # contact row on diffusion or tap, up to met1
        array = self.cuts("licon", x1, y1, x2, y2)
        self.rect("li1", array[0] - 0.08, array[1] - 0.08, array[2] + 0.08, array[3] + 0.08)
        self.cuts("mcon", x1, y1, x2, y2)
        self.rect("met1", x1 - 0.06, y1 - 0.06, x2 + 0.06, y2 + 0.06)

    def poly_contact(self, x, y, via=False):
        # one poly contact centred at (x, y), up to met1 and optionally met2
        x, y = snap(x), snap(y)
        half = CUT["licon"][0] / 2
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
        half = CUT["via"][0] / 2
        self.rect("via", x - half, y - half, x + half, y + half)
        self.rect("met1", x - half - 0.085, y - half - 0.085, x + half + 0.085, y + half + 0.085)
        self.rect("met2", x - half - 0.085, y - half - 0.085, x + half + 0.085, y + half + 0.085)

    def via_stack(self, x, y, top="met2"):
        # square of via cuts from met1 up to met2 or met3
        self.cuts("via", x - 0.415, y - 0.415, x + 0.415, y + 0.415, margin=0.085)
        self.square("met2", x, y, 0.83)
        if top == "met3":
            self.cuts("via2", x - 0.415, y - 0.415, x + 0.415, y + 0.415, margin=0.085)
            self.square("met3", x, y, 0.83)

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

    # draw the units with their drain and source rows
    for left, net in zip(lefts, MIRROR_ORDER):
        canvas.rect("diff", left, gate_bottom - depth, left + MIRROR_W, gate_top + depth)
        canvas.diff_contacts(left + 0.06, drain_y - 0.085, left + MIRROR_W - 0.06, drain_y + 0.085)
        canvas.diff_contacts(left + 0.06, source_y - 0.085, left + MIRROR_W - 0.06, source_y + 0.085)
    canvas.rect("psdm", -0.125, gate_bottom - depth - 0.125, right_edge + 0.125, gate_top + depth + 0.125)

    # run one gate line over every unit
    first, last = lefts[1], lefts[-2] + MIRROR_W
    canvas.rect("poly", first - 0.13, gate_bottom, last + 0.13, gate_top)
    gate_mid = (gate_bottom + gate_top) / 2
    for index in range(1, len(MIRROR_ORDER) - 2):
        canvas.poly_contact(lefts[index] + MIRROR_W + MIRROR_GAP / 2, gate_mid, via=True)

    # drop the drains onto buses below the row
    nets = ["D1", "D2", "D3"]
    bus_y = {net: drain_y - 1.0 - index * BUS_PITCH for index, net in enumerate(nets)}
    lowest = min(bus_y.values()) - BUS_WIDTH / 2
    for left, net in zip(lefts, MIRROR_ORDER):
        if net == "dummy":
            continue
        middle = left + MIRROR_W / 2
        canvas.rect("met1", middle - 0.2, lowest, middle + 0.2, drain_y)
        canvas.via(middle, bus_y[net])

    # ring the row with VDD taps, which also hold the sources
    ring = canvas.tap_ring(-RING_GAP - 0.6, lowest - RING_GAP, right_edge + RING_GAP + 0.6, gate_top + depth + RING_GAP)
    canvas.rect("met1", 0.0, source_y - 0.145, right_edge, ring[3] - 0.12)

    # tie the dummies to VDD through their gates and drains
    for left, outward in ((lefts[0], -1), (lefts[-1], 1)):
        edge = left if outward < 0 else left + MIRROR_W
        inner = left + MIRROR_W if outward < 0 else left
        contact_x = edge + outward * 0.45
        canvas.rect("poly", inner - outward * 0.13, gate_bottom, contact_x + outward * 0.165, gate_top)
        canvas.poly_contact(contact_x, gate_mid)
        ring_x = ring[0] + TAP_WIDTH / 2 if outward < 0 else ring[2] - TAP_WIDTH / 2
        canvas.rect("li1", contact_x, gate_mid - 0.165, ring_x, gate_mid + 0.165)
        canvas.rect("met1", inner, drain_y - 0.145, ring_x, drain_y + 0.145)

    # lead the ports out over the ring on met2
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

    # assign column nets, each A or B finger pair shares its drain
    column_nets = ["S"]
    drains = {"A": "D1", "B": "D2"}
    for finger in PAIR_FINGERS:
        if finger == "dummy":
            column_nets.append("S")
        else:
            previous = column_nets[-1]
            column_nets.append("S" if previous != "S" else drains[finger])

    # draw the diffusion strip and its contact columns
    canvas.rect("diff", 0.0, 0.0, right_edge, PAIR_W)
    canvas.rect("psdm", -0.125, -0.125, right_edge + 0.125, PAIR_W + 0.125)
    canvas.rect("lvtn", -0.3, -0.3, right_edge + 0.3, PAIR_W + 0.3)
    for left in columns:
        middle = left + PAIR_COLUMN / 2
        canvas.diff_contacts(middle - 0.085, 0.06, middle + 0.085, PAIR_W - 0.06)

    # draw the gates, G1 contacts below and G2 and dummy contacts above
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

    # tie the dummy gates to the neighbouring source columns
    for index, finger in enumerate(PAIR_FINGERS):
        if finger == "dummy":
            canvas.rect("met1", columns[index], pad_high - 0.2, columns[index + 1] + PAIR_COLUMN, pad_high + 0.2)

    # run the buses above the strip
    nets = ["S", "D1", "D2"]
    bus_y = {net: pad_high + 1.0 + index * BUS_PITCH for index, net in enumerate(nets)}
    highest = max(bus_y.values()) + BUS_WIDTH / 2
    for left, net in zip(columns, column_nets):
        middle = left + PAIR_COLUMN / 2
        canvas.rect("met1", middle - 0.2, PAIR_W - 0.1, middle + 0.2, highest)
        canvas.via(middle, bus_y[net])

    # ring the strip with taps on S
    ring = canvas.tap_ring(-RING_GAP - 0.6, pad_low - RING_GAP - 0.6, right_edge + RING_GAP + 0.6, highest + RING_GAP)
    for x in (ring[0] + TAP_WIDTH / 2, ring[2] - TAP_WIDTH / 2):
        canvas.via(x, bus_y["S"])

    # lead the ports out over the ring on met2
    span = (ring[0] - 0.18, ring[2] + 0.18)
    for net, y in list(bus_y.items()) + [("G1", pad_low), ("G2", pad_high)]:
        canvas.rect("met2", span[0], y - BUS_WIDTH / 2, span[1], y + BUS_WIDTH / 2)
        canvas.label("met2_label", net, span[0] + 0.3, y)
    return canvas.cell


def resistor_unit(canvas, x, length):
    # one straight res_xhigh_po unit centred on (x, 0), heads at both ends
    half_w = UNIT_W / 2
    half_l = length / 2
    canvas.rect("poly", x - half_w, -half_l - HEAD, x + half_w, half_l + HEAD)
    canvas.rect("poly_res", x - half_w, -half_l, x + half_w, half_l)

    for sign in (1, -1):
        inner = sign * half_l
        outer = sign * (half_l + HEAD)

        # cut 0.19 x 2.0 contact slots
        for slot in range(8):
            left = x - 2.58 + 0.71 * slot
            canvas.rect("licon", left, inner, left + 0.19, inner + sign * 2.0)

        canvas.rect("li1", x - half_w, inner - sign * 0.08, x + half_w, outer)
        canvas.rect("met1", x - half_w, inner - sign * 0.08, x + half_w, outer)
        canvas.cuts("mcon", x - half_w, inner, x + half_w, outer, margin=0.06)


def head_end(length, end):
    # outer edge of a unit's head, end +1 at the top and -1 at the bottom
    return end * (length / 2 + HEAD)


def lane_y(end, lane):
    # centre of a routing lane outside the heads of the long units
    return end * (R2_L / 2 + HEAD + UNIT_GAP + LANE_W / 2 + (lane - 1) * LANE_PITCH)


def stub(canvas, x, length, end, lane):
    y_head = head_end(length, end) - end * 0.2
    y_lane = lane_y(end, lane) + end * LANE_W / 2
    canvas.rect("met1", x - STUB_W / 2, y_head, x + STUB_W / 2, y_lane)


def lane(canvas, x1, x2, end, number, layer="met1"):
    y = lane_y(end, number)
    canvas.rect(layer, min(x1, x2) - STUB_W / 2, y - LANE_W / 2, max(x1, x2) + STUB_W / 2, y + LANE_W / 2)


def r2_positions():
    # slots of the R2 (A) and R2' (B) units, AB BA pairs after a dummy
    string_a = []
    string_b = []
    for unit in range(1, 16):
        first, second = 2 * unit - 1, 2 * unit
        if unit % 2:
            string_a.append(first)
            string_b.append(second)
        else:
            string_b.append(first)
            string_a.append(second)
    return string_a, string_b


def draw_resistors(canvas, x0):
    def slot_x(slot):
        return x0 + slot * UNIT_PITCH

    string_a, string_b = r2_positions()
    r1_slots = list(range(32, 32 + R1_UNITS))
    last = r1_slots[-1] + 1
    dummies = [0, 31, last]
    lengths = {slot: R2_L for slot in range(last + 1)}
    for slot in r1_slots:
        lengths[slot] = R1_L

    # draw every unit
    print(f"iq_core: resistors, {last + 1} units")
    for slot in range(last + 1):
        resistor_unit(canvas, slot_x(slot), lengths[slot])

    # cover the block with implants
    half_w = UNIT_W / 2
    top = R2_L / 2 + HEAD
    canvas.rect("psdm", slot_x(0) - half_w - 0.11, -top - 0.11, slot_x(last) + half_w + 0.11, top + 0.11)
    canvas.rect("npc", slot_x(0) - half_w - 0.095, -top - 0.095, slot_x(last) + half_w + 0.095, top + 0.095)
    canvas.rect("urpm", slot_x(0) - half_w - IMPLANT_MARGIN, -top - IMPLANT_MARGIN,
                slot_x(last) + half_w + IMPLANT_MARGIN, top + IMPLANT_MARGIN)

    # link the units in series
    # Odd units join the next one at the bottom and even units at the top.
    nets = {}
    for name, slots in (("A", string_a), ("B", string_b)):
        for unit in range(1, 15):
            this, after = slots[unit - 1], slots[unit]
            end = -1 if unit % 2 else 1
            if abs(this - after) == 1:
                y = head_end(R2_L, end)
                canvas.rect("met1", slot_x(min(this, after)), y - end * 2.16, slot_x(max(this, after)), y)
            else:
                stub(canvas, slot_x(this), R2_L, end, 1)
                stub(canvas, slot_x(after), R2_L, end, 1)
                lane(canvas, slot_x(this), slot_x(after), end, 1)
            nets[(name, unit)] = (this, after, end)

    # find the tap points
    def tap_point(name, unit):
        this, after, end = nets[(name, unit)]
        x = (slot_x(this) + slot_x(after)) / 2
        if abs(this - after) == 1:
            return x, head_end(R2_L, end) - end * 1.0
        return x, lane_y(end, 1)

    taps = {
        "S1": tap_point("A", 2),
        "S2": tap_point("B", 2),
        "SU": tap_point("A", 7),
    }

    # link the R1 units, alternately at the bottom and the top
    for index, slot in enumerate(r1_slots[:-1]):
        end = -1 if index % 2 == 0 else 1
        y = head_end(R1_L, end)
        canvas.rect("met1", slot_x(slot), y, slot_x(slot + 1), y - end * 2.16)

    # short the dummies to VSS
    for slot in dummies:
        x = slot_x(slot)
        canvas.rect("met1", x - 0.5, -R2_L / 2, x + 0.5, R2_L / 2)
        stub(canvas, x, R2_L, -1, 2)

    # tie the string bottoms to VSS
    for slot in (string_a[-1], string_b[-1]):
        stub(canvas, slot_x(slot), R2_L, -1, 2)

    # join V2 over the block
    stub(canvas, slot_x(string_b[0]), R2_L, 1, 3)
    stub(canvas, slot_x(r1_slots[0]), R1_L, 1, 3)
    lane(canvas, slot_x(string_b[0]), slot_x(r1_slots[0]), 1, 3)

    # lead V1 and E2 out
    stub(canvas, slot_x(string_a[0]), R2_L, 1, 2)
    stub(canvas, slot_x(r1_slots[-1]), R1_L, 1, 4)

    return {
        "v1": slot_x(string_a[0]),
        "v2": (slot_x(string_b[0]) + slot_x(r1_slots[0])) / 2,
        "e2": slot_x(r1_slots[-1]),
        "right": slot_x(last) + half_w,
        "taps": taps,
    }


def draw_array(canvas, pnp, x0, y0):
    print(f"iq_core: pnp array, {PNP_ROWS} x {PNP_COLUMNS}")

    def centre(row, column):
        return (x0 + column * PNP_PITCH + PNP_SIZE / 2, y0 + (PNP_ROWS - 1 - row) * PNP_PITCH + PNP_SIZE / 2)

    def cells_of(role):
        return [(row, column) for row in range(PNP_ROWS) for column in range(PNP_COLUMNS)
                if PNP_ARRAY[row][column] == role]

    # find the runs of neighbouring Q2 units in each row, which met2 joins without crossing Q1
    def q2_runs():
        runs = []
        for row in range(PNP_ROWS):
            start = None
            for column in range(PNP_COLUMNS + 1):
                inside = column < PNP_COLUMNS and PNP_ARRAY[row][column] == "2"
                if inside and start is None:
                    start = column
                elif not inside and start is not None:
                    runs.append((row, start, column - 1))
                    start = None
        return runs

    # place the units and tie each base to its collector
    dbu = canvas.layout.dbu
    for row in range(PNP_ROWS):
        for column in range(PNP_COLUMNS):
            left = x0 + column * PNP_PITCH
            bottom = y0 + (PNP_ROWS - 1 - row) * PNP_PITCH
            origin = kdb.Trans(round(left / dbu), round(bottom / dbu))
            canvas.cell.insert(kdb.CellInstArray(pnp.cell_index(), origin))
            mid = PNP_SIZE / 2
            for x1, y1, x2, y2 in ((3.0, mid - 0.2, 3.38, mid + 0.2),
                                   (0.6, mid - 0.2, 0.98, mid + 0.2),
                                   (mid - 0.2, 3.0, mid + 0.2, 3.38),
                                   (mid - 0.2, 0.6, mid + 0.2, 0.98)):
                canvas.rect("li1", left + x1, bottom + y1, left + x2, bottom + y2)

    # tie the dummy emitters to VSS
    for row, column in cells_of("D"):
        x, y = centre(row, column)
        left = x - PNP_SIZE / 2
        canvas.rect("met1", left + 0.2, y - 0.3, x, y + 0.3)
        canvas.cuts("mcon", left + 0.13, y - 0.3, left + 0.635, y + 0.3, margin=0.06)

    # join the Q2 emitters on met2, a line along each run of Q2 in a row and one down each outer Q2 column
    for row, column in cells_of("2"):
        canvas.via_stack(*centre(row, column))
    rows = sorted({row for row, _ in cells_of("2")})
    columns = sorted({column for _, column in cells_of("2")})
    corner_low = centre(rows[-1], columns[0])
    corner_high = centre(rows[0], columns[-1])
    for row, first, last in q2_runs():
        if first not in (columns[0], columns[-1]) and last not in (columns[0], columns[-1]):
            sys.exit(f"iq_core: Q2 run in row {row} reaches no outer Q2 column")
        x1, y = centre(row, first)
        x2 = centre(row, last)[0]
        canvas.rect("met2", x1 - LANE_W / 2, y - LANE_W / 2, x2 + LANE_W / 2, y + LANE_W / 2)
    for x in (corner_low[0], corner_high[0]):
        canvas.rect("met2", x - LANE_W / 2, corner_low[1] - LANE_W / 2, x + LANE_W / 2, corner_high[1] + LANE_W / 2)

    # lift the Q1 emitters to met3 and join them along their row
    q1 = cells_of("1")
    for row, column in q1:
        canvas.via_stack(*centre(row, column), top="met3")
    first, last = centre(*q1[0]), centre(*q1[-1])
    canvas.rect("met3", first[0] - LANE_W / 2, first[1] - LANE_W / 2, last[0] + LANE_W / 2, last[1] + LANE_W / 2)

    return {
        "q1": first,
        "e2": centre(rows[0], columns[0]),
        "top": y0 + (PNP_ROWS - 1) * PNP_PITCH + PNP_SIZE,
        "left": x0,
        "right": x0 + (PNP_COLUMNS - 1) * PNP_PITCH + PNP_SIZE,
    }


def read_pnp(layout):
    # Read the kit's fixed unit where it lies and copy it into this layout only.
    # The kit's PCell library cannot draw it on this machine.
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), PNP_DIR, PNP_CELL + ".gds")
    if not os.path.isfile(path):
        sys.exit(f"iq_core: missing {path}")
    source = kdb.Layout()
    source.read(path)
    pnp = layout.create_cell(PNP_CELL)
    pnp.copy_tree(source.cell(PNP_CELL))
    return pnp


def draw_core(layout):
    pnp = read_pnp(layout)
    canvas = Canvas(layout, "iq_core")

    # place the array beside the resistor block
    array_size = (PNP_ROWS - 1) * PNP_PITCH + PNP_SIZE
    array = draw_array(canvas, pnp, 0.0, R2_L / 2 + HEAD - array_size)
    block = draw_resistors(canvas, array["right"] + ARRAY_TO_BLOCK + UNIT_W / 2 + IMPLANT_MARGIN)

    # route V1 to the top of R2
    q1_x, q1_y = array["q1"]
    y = lane_y(1, 2)
    canvas.rect("met3", q1_x - LANE_W / 2, q1_y, q1_x + LANE_W / 2, y + 0.415)
    canvas.via_stack(q1_x, y)
    canvas.cuts("via2", q1_x - 0.415, y - 0.415, q1_x + 0.415, y + 0.415, margin=0.085)
    lane(canvas, q1_x, block["v1"], 1, 2)

    # route E2 to the top of R1b
    e2_x, e2_y = array["e2"]
    y = lane_y(1, 4)
    canvas.rect("met2", e2_x - LANE_W / 2, e2_y, e2_x + LANE_W / 2, y + 0.415)
    canvas.cuts("via", e2_x - 0.415, y - 0.415, e2_x + 0.415, y + 0.415, margin=0.085)
    lane(canvas, e2_x, block["e2"], 1, 4)

    # run the VSS bus and strap
    y = lane_y(-1, 2)
    strap_left = array["left"] - 1.0
    canvas.rect("met1", strap_left, y - LANE_W / 2, block["right"], y + LANE_W / 2)
    canvas.rect("met1", strap_left, y - LANE_W / 2, array["left"] + 0.6, array["top"] - 0.13)

    # label the ports
    canvas.label("met1_label", "V1", (q1_x + block["v1"]) / 2, lane_y(1, 2))
    canvas.label("met1_label", "V2", block["v2"], lane_y(1, 3))
    for name, (x, y) in block["taps"].items():
        canvas.label("met1_label", name, x, y)
    canvas.label("met1_label", "VSS", (strap_left + block["right"]) / 2, lane_y(-1, 2))
    return canvas.cell


CELLS = {"iq_core": draw_core, "iq_mirror": draw_mirror, "iq_pair": draw_pair}


def main():
    out_dir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    names = sys.argv[2:] or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        sys.exit("unknown cell: " + " ".join(unknown))
    os.makedirs(out_dir, exist_ok=True)

    # draw each cell into its own GDS
    for name in names:
        print(f"{name}: drawing")
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = CELLS[name](layout)
        path = os.path.join(out_dir, name + ".gds")
        layout.write(path)
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um -> {path}")


if __name__ == "__main__":
    main()
