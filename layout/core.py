"""iq_core layout"""

import os
import sys

import klayout.db as db

PNP_CELL = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
PNP_GDS = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"),
    "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp",
    PNP_CELL + ".gds",
)

LAYERS = {
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "psdm": (94, 20),
    "npc": (95, 20),
    "urpm": (79, 20),
}

# PNP array from the top row (D dummy, 1 Q1, 2 Q2)
ARRAY = [
    "DDDDD",
    "D222D",
    "D212D",
    "D222D",
    "DDDDD",
]
PNP_SIZE = 3.98
# Neighbouring collector rings abut at this pitch, and the base wells sit
# exactly 1.27 um apart (nwell.2a).
PNP_PITCH = 3.72

# resistor units
UNIT_W = 5.73
R2_L = 44.54
R1_L = 43.5
HEAD = 2.08
UNIT_GAP = 0.6
UNIT_PITCH = UNIT_W + UNIT_GAP
IMPLANT_MARGIN = 0.2

# routing
LANE_W = 0.8
LANE_PITCH = 1.6
STUB_W = 0.8
ARRAY_TO_BLOCK = 2.0


def on_grid(value):
    """Database units on the kit's 5 nm grid."""
    return 5 * round(value / 0.005)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(
            on_grid(min(x1, x2)),
            on_grid(min(y1, y2)),
            on_grid(max(x1, x2)),
            on_grid(max(y1, y2)),
        )
        self.cell.shapes(self.index[layer]).insert(shape)

    def label(self, layer, text, x, y):
        where = db.Trans(on_grid(x), on_grid(y))
        self.cell.shapes(self.index[layer]).insert(db.Text(text, where))

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin):
        """Fill a box with a centred array of square cuts."""
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        pitch = size + space
        columns = max(1, int((x2 - x1 - 2 * margin + space) / pitch + 1e-6))
        rows = max(1, int((y2 - y1 - 2 * margin + space) / pitch + 1e-6))
        left = (x1 + x2 - (columns * pitch - space)) / 2
        bottom = (y1 + y2 - (rows * pitch - space)) / 2
        for row in range(rows):
            for column in range(columns):
                x = on_grid(left + column * pitch) / 1000
                y = on_grid(bottom + row * pitch) / 1000
                self.box(layer, x, y, x + size, y + size)

    def mcons(self, x1, y1, x2, y2):
        self.cuts("mcon", x1, y1, x2, y2, 0.17, 0.19, 0.06)

    def via1s(self, x1, y1, x2, y2):
        self.cuts("via1", x1, y1, x2, y2, 0.15, 0.17, 0.085)

    def via2s(self, x1, y1, x2, y2):
        self.cuts("via2", x1, y1, x2, y2, 0.2, 0.2, 0.085)

    def square(self, layer, x, y, size):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)


def resistor_unit(drawing, x, length):
    """One straight res_xhigh_po unit centred on (x, 0), heads at both ends."""
    half_w = UNIT_W / 2
    half_l = length / 2
    drawing.box("poly", x - half_w, -half_l - HEAD, x + half_w, half_l + HEAD)
    drawing.box("poly_res", x - half_w, -half_l, x + half_w, half_l)

    for sign in (1, -1):
        inner = sign * half_l
        outer = sign * (half_l + HEAD)

        # cut 0.19 x 2.0 contact slots
        for slot in range(8):
            left = x - 2.58 + 0.71 * slot
            drawing.box("licon", left, inner, left + 0.19, inner + sign * 2.0)

        drawing.box("li", x - half_w, inner - sign * 0.08, x + half_w, outer)
        drawing.box("met1", x - half_w, inner - sign * 0.08, x + half_w, outer)
        drawing.mcons(x - half_w, inner, x + half_w, outer)


def head_end(length, end):
    """Outer edge of a unit's head, end is +1 (top) or -1 (bottom)."""
    return end * (length / 2 + HEAD)


def lane_y(end, lane):
    """Centre of a routing lane outside the heads of the long units."""
    return end * (R2_L / 2 + HEAD + UNIT_GAP + LANE_W / 2 + (lane - 1) * LANE_PITCH)


def stub(drawing, x, length, end, lane):
    y_head = head_end(length, end) - end * 0.2
    y_lane = lane_y(end, lane) + end * LANE_W / 2
    drawing.box("met1", x - STUB_W / 2, y_head, x + STUB_W / 2, y_lane)


def lane(drawing, x1, x2, end, number, layer="met1"):
    y = lane_y(end, number)
    drawing.box(layer, min(x1, x2) - STUB_W / 2, y - LANE_W / 2,
                max(x1, x2) + STUB_W / 2, y + LANE_W / 2)


def r2_positions():
    """Slots of the R2 (A) and R2' (B) units, AB BA pairs after a dummy."""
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


def draw_resistors(drawing, x0):
    def slot_x(slot):
        return x0 + slot * UNIT_PITCH

    string_a, string_b = r2_positions()
    dummies = [0, 31, 34]
    r1_slots = [32, 33]
    lengths = {slot: R2_L for slot in range(35)}
    for slot in r1_slots:
        lengths[slot] = R1_L

    # draw every unit
    print("resistors: 35 units")
    for slot in range(35):
        resistor_unit(drawing, slot_x(slot), lengths[slot])

    # cover the block with implants
    half_w = UNIT_W / 2
    top = R2_L / 2 + HEAD
    drawing.box("psdm", slot_x(0) - half_w - 0.11, -top - 0.11, slot_x(34) + half_w + 0.11, top + 0.11)
    drawing.box("npc", slot_x(0) - half_w - 0.095, -top - 0.095, slot_x(34) + half_w + 0.095, top + 0.095)
    drawing.box("urpm", slot_x(0) - half_w - IMPLANT_MARGIN, -top - IMPLANT_MARGIN,
                slot_x(34) + half_w + IMPLANT_MARGIN, top + IMPLANT_MARGIN)

    # link the units in series
    # Odd units join the next one at the bottom and even units at the top.
    nets = {}
    for name, slots in (("A", string_a), ("B", string_b)):
        for unit in range(1, 15):
            this, after = slots[unit - 1], slots[unit]
            end = -1 if unit % 2 else 1
            if abs(this - after) == 1:
                y = head_end(R2_L, end)
                drawing.box("met1", slot_x(min(this, after)), y - end * 2.16,
                            slot_x(max(this, after)), y)
            else:
                stub(drawing, slot_x(this), R2_L, end, 1)
                stub(drawing, slot_x(after), R2_L, end, 1)
                lane(drawing, slot_x(this), slot_x(after), end, 1)
            nets[(name, unit)] = (this, after, end)

    # find the tap points
    def tap_point(name, unit):
        this, after, end = nets[(name, unit)]
        x = (slot_x(this) + slot_x(after)) / 2
        if abs(this - after) == 1:
            return x, head_end(R2_L, end) - end * 1.0
        return x, lane_y(end, 1)

    taps = {
        "S1": tap_point("A", 4),
        "S2": tap_point("B", 4),
        "SU": tap_point("A", 7),
    }

    # link R1a and R1b
    y = head_end(R1_L, -1)
    drawing.box("met1", slot_x(32), y, slot_x(33), y + 2.16)

    # short the dummies to VSS
    for slot in dummies:
        x = slot_x(slot)
        drawing.box("met1", x - 0.5, -R2_L / 2, x + 0.5, R2_L / 2)
        stub(drawing, x, R2_L, -1, 2)

    # tie the string bottoms to VSS
    for slot in (string_a[-1], string_b[-1]):
        stub(drawing, slot_x(slot), R2_L, -1, 2)

    # join V2 over the block
    stub(drawing, slot_x(string_b[0]), R2_L, 1, 3)
    stub(drawing, slot_x(32), R1_L, 1, 3)
    lane(drawing, slot_x(string_b[0]), slot_x(32), 1, 3)

    # lead V1 and E2 out
    stub(drawing, slot_x(string_a[0]), R2_L, 1, 2)
    stub(drawing, slot_x(33), R1_L, 1, 4)

    return {
        "v1": slot_x(string_a[0]),
        "v2": (slot_x(string_b[0]) + slot_x(32)) / 2,
        "e2": slot_x(33),
        "right": slot_x(34) + half_w,
        "taps": taps,
    }


def draw_array(drawing, pnp, x0, y0):
    """Place the 5 x 5 PNP array and wire bases, dummies and the Q2 ring."""
    print("pnp array: 5 x 5")

    def centre(row, column):
        return (x0 + column * PNP_PITCH + PNP_SIZE / 2,
                y0 + (4 - row) * PNP_PITCH + PNP_SIZE / 2)

    def cells_of(role):
        return [(row, column) for row in range(5) for column in range(5)
                if ARRAY[row][column] == role]

    to_dbu = drawing.layout.dbu
    for row in range(5):
        for column in range(5):
            origin = db.Trans(round((x0 + column * PNP_PITCH) / to_dbu),
                              round((y0 + (4 - row) * PNP_PITCH) / to_dbu))
            drawing.cell.insert(db.CellInstArray(pnp.cell_index(), origin))

            # tie the base to the collector
            left = x0 + column * PNP_PITCH
            bottom = y0 + (4 - row) * PNP_PITCH
            mid = PNP_SIZE / 2
            for x1, y1, x2, y2 in ((3.0, mid - 0.2, 3.38, mid + 0.2),
                                   (0.6, mid - 0.2, 0.98, mid + 0.2),
                                   (mid - 0.2, 3.0, mid + 0.2, 3.38),
                                   (mid - 0.2, 0.6, mid + 0.2, 0.98)):
                drawing.box("li", left + x1, bottom + y1, left + x2, bottom + y2)

    # tie dummy emitters to VSS
    for row, column in cells_of("D"):
        x, y = centre(row, column)
        left = x - PNP_SIZE / 2
        drawing.box("met1", left + 0.2, y - 0.3, x, y + 0.3)
        drawing.mcons(left + 0.13, y - 0.3, left + 0.635, y + 0.3)

    # join the Q2 emitters on a metal2 ring
    for row, column in cells_of("2"):
        x, y = centre(row, column)
        drawing.via1s(x - 0.415, y - 0.415, x + 0.415, y + 0.415)
        drawing.square("met2", x, y, 0.83)
    corner_low = centre(3, 1)
    corner_high = centre(1, 3)
    for y in (corner_low[1], corner_high[1]):
        drawing.box("met2", corner_low[0] - LANE_W / 2, y - LANE_W / 2,
                    corner_high[0] + LANE_W / 2, y + LANE_W / 2)
    for x in (corner_low[0], corner_high[0]):
        drawing.box("met2", x - LANE_W / 2, corner_low[1] - LANE_W / 2,
                    x + LANE_W / 2, corner_high[1] + LANE_W / 2)

    # lift the Q1 emitter to metal3
    x, y = centre(2, 2)
    drawing.via1s(x - 0.415, y - 0.415, x + 0.415, y + 0.415)
    drawing.square("met2", x, y, 0.83)
    drawing.via2s(x - 0.415, y - 0.415, x + 0.415, y + 0.415)
    drawing.square("met3", x, y, 0.83)

    return {
        "q1": centre(2, 2),
        "e2": centre(1, 1),
        "top": y0 + 4 * PNP_PITCH + PNP_SIZE,
        "bottom": y0,
        "left": x0,
        "right": x0 + 4 * PNP_PITCH + PNP_SIZE,
    }


def draw_core(layout):
    pnp_layout = db.Layout()
    pnp_layout.read(PNP_GDS)
    pnp = layout.create_cell(PNP_CELL)
    pnp.copy_tree(pnp_layout.cell(PNP_CELL))

    cell = layout.create_cell("iq_core")
    drawing = Drawing(layout, cell)

    # place the array and the block
    array_size = 4 * PNP_PITCH + PNP_SIZE
    array_y = R2_L / 2 + HEAD - array_size
    array = draw_array(drawing, pnp, 0.0, array_y)
    x0 = array["right"] + ARRAY_TO_BLOCK + UNIT_W / 2 + IMPLANT_MARGIN
    block = draw_resistors(drawing, x0)

    # route V1 to the top of R2
    q1_x, q1_y = array["q1"]
    y = lane_y(1, 2)
    drawing.box("met3", q1_x - LANE_W / 2, q1_y, q1_x + LANE_W / 2, y + 0.415)
    drawing.via2s(q1_x - 0.415, y - 0.415, q1_x + 0.415, y + 0.415)
    drawing.square("met2", q1_x, y, 0.83)
    drawing.via1s(q1_x - 0.415, y - 0.415, q1_x + 0.415, y + 0.415)
    lane(drawing, q1_x, block["v1"], 1, 2)

    # route E2 to the top of R1b
    e2_x, e2_y = array["e2"]
    y = lane_y(1, 4)
    drawing.box("met2", e2_x - LANE_W / 2, e2_y, e2_x + LANE_W / 2, y + 0.415)
    drawing.via1s(e2_x - 0.415, y - 0.415, e2_x + 0.415, y + 0.415)
    lane(drawing, e2_x, block["e2"], 1, 4)

    # run the VSS bus and strap
    y = lane_y(-1, 2)
    strap_left = array["left"] - 1.0
    drawing.box("met1", strap_left, y - LANE_W / 2, block["right"], y + LANE_W / 2)
    drawing.box("met1", strap_left, y - LANE_W / 2, array["left"] + 0.6, array["top"] - 0.13)

    # label the ports
    print("labels: V1 V2 S1 S2 SU VSS")
    drawing.label("met1_label", "V1", (q1_x + block["v1"]) / 2, lane_y(1, 2))
    drawing.label("met1_label", "V2", block["v2"], lane_y(1, 3))
    for name, (x, y) in block["taps"].items():
        drawing.label("met1_label", name, x, y)
    drawing.label("met1_label", "VSS", (strap_left + block["right"]) / 2, lane_y(-1, 2))

    return cell


def main():
    out_dir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out_dir, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    print("iq_core: drawing")
    cell = draw_core(layout)
    box = cell.dbbox()
    print("iq_core: %.2f x %.2f um" % (box.width(), box.height()))
    path = os.path.join(out_dir, "iq_core.gds")
    layout.write(path)
    print("iq_core: wrote %s" % path)


if __name__ == "__main__":
    main()
