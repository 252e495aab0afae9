#!/usr/bin/env python3
"""Draws namra_bitcell and the 16 x 16 namra_array on sky130 with gdstk."""
import math
import re
import sys
from pathlib import Path

import gdstk

CELL_NETLIST = Path(__file__).resolve().parents[1] / "spice" / "namra_bitcell.sp"


def cell_sizes(text):
    """W and L in um of every device of the cell netlist, by name (MN1, ...)."""
    sizes = {}
    for line in text.splitlines():
        match = re.match(r"\s*X(M\w+)\s.*\bw=([\d.]+)\s+l=([\d.]+)", line, re.I)
        if match:
            sizes[match.group(1).upper()] = (float(match.group(2)), float(match.group(3)))
            fingers = re.search(r"\bm=(\d+)\b", line)
            if fingers:
                sizes[match.group(1).upper() + "_FINGERS"] = int(fingers.group(1))
    missing = {"MN1", "MN2", "MN3", "MN4", "MP1", "MP2"} - set(sizes)
    if missing:
        raise ValueError(f"no size in the cell netlist for {sorted(missing)}")
    return sizes


# device sizes from the cell netlist, so the drawn cell cannot keep an old size
SIZES = cell_sizes(CELL_NETLIST.read_text())
MN1_W, MN1_L = SIZES["MN1"]
MN3_W, MN3_L = SIZES["MN3"]
MP1_W, MP1_L = SIZES["MP1"]
MN4_W, MN4_L = SIZES["MN4"]
MP2_W, MP2_L = SIZES["MP2"]
MN2_W, MN2_L = SIZES["MN2"]
# one drawn finger of MN4_W for each of the netlist's m, so the schematic simulates the drawn finger
MN4_FINGERS = SIZES.get("MN4_FINGERS", 1)

ROWS = 16
COLUMNS = 16

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met1_label": (68, 5), "met1_pin": (68, 16), "met2_label": (69, 5), "met2_pin": (69, 16),
    "met3_label": (70, 5), "met3_pin": (70, 16),
}

# sky130 rules used below
GRID = 0.005
CONTACT = 0.17            # licon and mcon
CONTACT_PITCH = 0.34
CONTACT_TO_GATE = 0.055
DIFF_END = 0.06           # diffusion beyond the last contact
DIFF_SIDE = 0.04
DIFF_SPACE = 0.27
POLY_END = 0.13
POLY_SPACE = 0.21
POLY_PAD = 0.165          # half of a poly or li pad across a contact, 0.08 beyond it
NPC_ENCLOSURE = 0.1
LI_END = 0.085
IMPLANT = 0.125
WELL = 0.18
TAP_HALF = 0.17
VIA = 0.15
VIA2 = 0.2
MET3_HALF = 0.2
MCON_PITCH = 0.48
FINGER_PITCH = CONTACT + 2 * CONTACT_TO_GATE + MN4_L


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, datatype = LAYERS[layer + "_label"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def contact_rows(y0, width):
    count = max(1, int((width - 2 * DIFF_SIDE - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
    span = count * CONTACT_PITCH - (CONTACT_PITCH - CONTACT)
    start = snap(y0 + (width - span) / 2)
    return [start + k * CONTACT_PITCH for k in range(count)]


def device(canvas, x, y0, width, terminals, lengths):
    """Diffusion with contact columns and gates in between, the first column's left edge at x.

    Returns the left edges of the contact columns, the gate spans and the contact rows."""
    columns, gates = [], []
    for index, net in enumerate(terminals):
        columns.append(x)
        x += CONTACT + CONTACT_TO_GATE
        if index < len(lengths):
            gates.append((x, x + lengths[index]))
            x += lengths[index] + CONTACT_TO_GATE
    canvas.rect("diff", columns[0] - DIFF_END, y0, columns[-1] + CONTACT + DIFF_END, y0 + width)
    rows = contact_rows(y0, width)
    for column in columns:
        for row in rows:
            canvas.rect("licon", column, row, column + CONTACT, row + CONTACT)
        canvas.rect("li", column, rows[0] - LI_END, column + CONTACT, rows[-1] + CONTACT + LI_END)
    return columns, gates, rows


def poly_contact(canvas, x, y, li_right=None):
    """Poly pad with its licon centred at (x, y), NPC around it and an li pad over it."""
    half = CONTACT / 2
    canvas.rect("poly", x - POLY_PAD, y - half - 0.05, x + POLY_PAD, y + half + 0.05)
    canvas.rect("licon", x - half, y - half, x + half, y + half)
    canvas.rect("npc", x - half - NPC_ENCLOSURE, y - half - NPC_ENCLOSURE,
                x + half + NPC_ENCLOSURE, y + half + NPC_ENCLOSURE)
    canvas.rect("li", x - POLY_PAD, y - half, li_right if li_right else x + POLY_PAD, y + half)


def mcon(canvas, x, y):
    canvas.square("mcon", x, y, CONTACT)
    canvas.rect("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def stack(canvas, x, y):
    """mcon, via and via2 stacked at (x, y) from li up to met3."""
    canvas.square("mcon", x, y, CONTACT)
    canvas.square("met1", x, y, 0.32)
    canvas.square("via", x, y, VIA)
    canvas.square("met2", x, y, 0.37)
    canvas.square("via2", x, y, VIA2)


class Geometry:
    """Every coordinate of the unmirrored cell: WWL shared on the left edge, VSS on the right,
    the p tap on the bottom edge and the n tap on the top edge."""

    def __init__(self):
        finger_width = MN4_W
        self.finger_width = finger_width

        # rows of diffusion, bottom up
        # The gaps hold the poly contacts. 0.75 fits MN1's WWL pad under the end of MN3's gate, and
        # 0.6 and 0.65 keep the RWL and n2 contacts 0.235 from p diffusion (licon.9 with psdm.5a).
        self.y2 = TAP_HALF + DIFF_SPACE
        self.y2_top = self.y2 + max(MN1_W, finger_width)
        self.y3 = self.y2_top + 0.75
        self.y3_top = self.y3 + max(MN3_W, MN2_W)
        self.y4 = self.y3_top + 0.6
        self.y4_top = self.y4 + max(MP1_W, MP2_W)
        self.height = self.y4_top + 0.65 + TAP_HALF

        # contacts between the rows
        self.y_wwl = self.y2_top + 0.275
        self.y_rwl = self.y3_top + 0.275
        self.y_n2_gate = self.y4_top + 0.32

        # MN1 at the left of row 2, MN3 and MP1 on the left edge of rows 3 and 4
        self.mn1_x = DIFF_SPACE / 2 + DIFF_END
        self.mn1_gate = (self.mn1_x + CONTACT + CONTACT_TO_GATE,
                         self.mn1_x + CONTACT + CONTACT_TO_GATE + MN1_L)
        self.mn1_drain = self.mn1_gate[1] + CONTACT_TO_GATE
        self.mn3_drain = CONTACT / 2 + 2 * CONTACT_TO_GATE + MN3_L
        self.x_wwl = min(self.mn1_gate[1] - POLY_PAD, self.mn3_drain - 0.17 - POLY_PAD - 0.06)
        self.x_wbl = self.mn1_x + CONTACT / 2

        # MN2 in row 3 between MN3 and MP2's gate, the RWL stack clear of the RBL line in met2
        self.mn2_x = max(self.mn3_drain + CONTACT + DIFF_END + DIFF_SPACE, self.x_wwl + 0.6) + DIFF_END
        self.x_rbl = self.mn2_x + CONTACT / 2
        self.x_rwl = self.x_rbl + 0.13 + 0.14 + 0.185 + 0.1

        # n1 gate contact right of MN1's gate; the MN4 fingers end on the right edge, whose VSS
        # column the mirrored neighbour shares
        self.x_n1_gate = self.mn1_gate[1] + POLY_SPACE + POLY_PAD
        n1_li_right = self.x_n1_gate + POLY_PAD
        mn1_right = self.mn1_drain + CONTACT + DIFF_END
        mn4_span = CONTACT / 2 + MN4_FINGERS * FINGER_PITCH
        mp2_span = CONTACT / 2 + CONTACT + 2 * CONTACT_TO_GATE + MP2_L
        # the n2 riser in met1 starts at MP2's or MN4's first n2 column, 0.14 clear of the RWL stack's pad
        riser_lowest = self.x_rwl + 0.16 + 0.14 + 0.03
        self.width = max(max(mn1_right + DIFF_SPACE + DIFF_END, n1_li_right + 0.09) + mn4_span,
                         riser_lowest + max(mp2_span, mn4_span))
        self.mn4_x = self.width - mn4_span

        # MP2 on the right edge of row 4
        self.mp2_x = self.width - mp2_span


def draw_bitcell(library):
    g = Geometry()
    cell = library.new_cell("namra_bitcell")
    canvas = Canvas(cell)
    width, height = g.width, g.height

    # row 2: MN1 and the MN4 fingers, tops aligned
    mn1_cols, mn1_gates, mn1_rows = device(canvas, g.mn1_x, g.y2_top - MN1_W, MN1_W,
                                           ["WBL", "n1"], [MN1_L])
    # VSS on the right edge, shared with the mirrored neighbour, and alternating leftwards
    mn4_nets = ["VSS" if (MN4_FINGERS - k) % 2 == 0 else "n2" for k in range(MN4_FINGERS + 1)]
    mn4_cols, mn4_gates, mn4_rows = device(canvas, g.mn4_x, g.y2_top - g.finger_width, g.finger_width,
                                           mn4_nets, [MN4_L] * MN4_FINGERS)

    # row 3: MN3 on the left edge and MN2, tops aligned
    mn3_cols, mn3_gates, mn3_rows = device(canvas, -CONTACT / 2, g.y3_top - MN3_W, MN3_W,
                                           ["WWL", "n1"], [MN3_L])
    mn2_cols, mn2_gates, mn2_rows = device(canvas, g.mn2_x, g.y3_top - MN2_W, MN2_W,
                                           ["RBL", "n2"], [MN2_L])

    # row 4: MP1 on the left edge and MP2 on the right edge
    mp1_cols, mp1_gates, mp1_rows = device(canvas, -CONTACT / 2, g.y4, MP1_W, ["VDD", "n1"], [MP1_L])
    mp2_cols, mp2_gates, mp2_rows = device(canvas, g.mp2_x, g.y4, MP2_W, ["n2", "VDD"], [MP2_L])

    # taps, rails and implants
    for y, tap_implant in ((0.0, "psdm"), (height, "nsdm")):
        canvas.rect("tap", 0, y - TAP_HALF, width, y + TAP_HALF)
        canvas.rect("li", 0, y - CONTACT / 2, width, y + CONTACT / 2)
        canvas.rect("met1", 0, y - TAP_HALF, width, y + TAP_HALF)
        count = int((width - 0.5 - CONTACT) / CONTACT_PITCH) + 1
        start = snap((width - (count - 1) * CONTACT_PITCH) / 2)
        for k in range(count):
            canvas.square("licon", start + k * CONTACT_PITCH, y, CONTACT)
        count = int((width - 0.5 - CONTACT) / MCON_PITCH) + 1
        start = snap((width - (count - 1) * MCON_PITCH) / 2)
        for k in range(count):
            canvas.square("mcon", start + k * MCON_PITCH, y, CONTACT)
    split_low = (TAP_HALF + g.y2) / 2
    split_high = g.y4_top + 0.65 / 2
    canvas.rect("psdm", -0.3, -split_low, width + 0.3, split_low)
    canvas.rect("nsdm", -0.3, split_low, width + 0.3, g.y3_top + IMPLANT)
    canvas.rect("psdm", -0.3, g.y4 - IMPLANT, width + 0.3, split_high)
    canvas.rect("nsdm", -0.3, split_high, width + 0.3, height)
    canvas.rect("nwell", -0.33, g.y4 - WELL, width + 0.33, height)

    # MN1 gate and its WWL contact, joined in li to MN3's source on the left edge
    canvas.rect("poly", mn1_gates[0][0], g.y2_top - MN1_W - POLY_END, mn1_gates[0][1], g.y2_top + 0.41)
    poly_contact(canvas, g.x_wwl, g.y_wwl)
    canvas.rect("li", -CONTACT / 2, g.y_wwl - CONTACT / 2, g.x_wwl, g.y_wwl + CONTACT / 2)
    canvas.rect("li", -CONTACT / 2, g.y_wwl - CONTACT / 2, CONTACT / 2, mn3_rows[-1] + CONTACT)
    stack(canvas, g.x_wwl, g.y_wwl)

    # n1: drains of MN1, MN3 and MP1 in li, gates of MN4 and MP2 in poly
    n1_left = mn3_cols[1]
    canvas.rect("li", n1_left, g.y_wwl - CONTACT / 2, n1_left + CONTACT, mp1_rows[0])
    canvas.rect("li", mp1_cols[1], g.y3_top, mp1_cols[1] + CONTACT, mp1_rows[0])
    # MP1 shorter than MN3 puts its drain left of MN3's, so an li bar joins the two in the gap
    canvas.rect("li", min(mp1_cols[1], n1_left), g.y3_top + 0.2, max(mp1_cols[1], n1_left) + CONTACT, g.y3_top + 0.37)
    canvas.rect("li", mn1_cols[1], mn1_rows[-1], mn1_cols[1] + CONTACT, g.y_wwl + CONTACT / 2)
    canvas.rect("li", n1_left, g.y_wwl - CONTACT / 2, g.x_n1_gate, g.y_wwl + CONTACT / 2)
    poly_contact(canvas, g.x_n1_gate, g.y_wwl)
    bar_low, bar_high = g.y_wwl - CONTACT / 2 - 0.05, g.y_wwl + CONTACT / 2 + 0.05
    canvas.rect("poly", g.x_n1_gate - POLY_PAD, bar_low, mp2_gates[0][1], bar_high)
    for left, right in mn4_gates:
        canvas.rect("poly", left, g.y2_top - g.finger_width - POLY_END, right, bar_high)
    canvas.rect("poly", mp2_gates[0][0], bar_low, mp2_gates[0][1], g.y4 + MP2_W + POLY_END)

    # n2: MN4, MN2 and MP2 drains in met1, gates of MN3 and MP1 in poly
    gate_left = mn3_gates[0][0]
    # MN3's gate stops 0.1 short of MP1's diffusion, which only MP1's own gate crosses
    canvas.rect("poly", gate_left, g.y3_top - MN3_W - POLY_END, mn3_gates[0][1], g.y4 - 0.1)
    canvas.rect("poly", gate_left, g.y3_top, mp1_gates[0][1], g.y4 + MP1_W)
    canvas.rect("poly", gate_left, g.y4, mp1_gates[0][1], g.y_n2_gate)
    x_n2_gate = max(gate_left + MP1_L / 2, CONTACT / 2 + 0.17 + POLY_PAD)
    poly_contact(canvas, x_n2_gate, g.y_n2_gate)
    mcon(canvas, x_n2_gate, g.y_n2_gate)

    n2_columns = [column for column, net in zip(mn4_cols, mn4_nets) if net == "n2"]
    riser = min(n2_columns, key=lambda column: abs(column - mp2_cols[0]))
    y_strip = mn4_rows[len(mn4_rows) // 2] + CONTACT / 2
    for column in n2_columns:
        mcon(canvas, column + CONTACT / 2, y_strip)
    canvas.rect("met1", n2_columns[0] + CONTACT / 2 - 0.115, y_strip - 0.145,
                n2_columns[-1] + CONTACT / 2 + 0.115, y_strip + 0.145)
    riser_left = min(riser, mp2_cols[0]) - 0.03
    riser_right = max(riser, mp2_cols[0]) + CONTACT + 0.03
    canvas.rect("met1", riser_left, y_strip, riser_right, g.y_n2_gate + 0.145)
    y_mn2 = mn2_rows[0] + CONTACT / 2
    mcon(canvas, mn2_cols[1] + CONTACT / 2, y_mn2)
    canvas.rect("met1", mn2_cols[1] + CONTACT / 2 - 0.115, y_mn2 - 0.145, riser_right, y_mn2 + 0.145)
    mcon(canvas, mp2_cols[0] + CONTACT / 2, mp2_rows[0] + CONTACT / 2)
    canvas.rect("met1", x_n2_gate - 0.115, g.y_n2_gate - 0.145, riser_right, g.y_n2_gate + 0.145)

    # MN2 gate and its RWL contact
    mn2_gate_middle = (mn2_gates[0][0] + mn2_gates[0][1]) / 2
    canvas.rect("poly", mn2_gates[0][0], g.y3_top - MN2_W - POLY_END, mn2_gates[0][1], g.y_rwl)
    poly_contact(canvas, mn2_gate_middle, g.y_rwl, li_right=g.x_rwl + CONTACT / 2)
    stack(canvas, g.x_rwl, g.y_rwl)

    # sources to the rails
    for column, net in zip(mn4_cols, mn4_nets):
        if net == "VSS":
            canvas.rect("li", column, 0, column + CONTACT, mn4_rows[-1] + CONTACT)
    canvas.rect("li", mp1_cols[0], mp1_rows[0], mp1_cols[0] + CONTACT, height)
    canvas.rect("li", mp2_cols[1], mp2_rows[0], mp2_cols[1] + CONTACT, height)

    # bit lines in met2, word lines in met3
    y_wbl = mn1_rows[0] + CONTACT / 2
    canvas.square("mcon", g.x_wbl, y_wbl, CONTACT)
    canvas.rect("met1", g.x_wbl - 0.13, y_wbl - 0.175, g.x_wbl + 0.13, y_wbl + 0.175)
    canvas.square("via", g.x_wbl, y_wbl, VIA)
    canvas.square("mcon", g.x_rbl, y_mn2, CONTACT)
    canvas.rect("met1", g.x_rbl - 0.13, y_mn2 - 0.175, g.x_rbl + 0.13, y_mn2 + 0.175)
    canvas.square("via", g.x_rbl, y_mn2, VIA)
    for x in (g.x_wbl, g.x_rbl):
        canvas.rect("met2", x - 0.13, 0, x + 0.13, height)
    for y in (g.y_wwl, g.y_rwl):
        canvas.rect("met3", 0, y - MET3_HALF, width, y + MET3_HALF)

    return cell, g


def draw_array(library, bitcell, g):
    top = library.new_cell("namra_array")
    canvas = Canvas(top)
    width, height = g.width, g.height
    for row in range(ROWS):
        for column in range(COLUMNS):
            flip_x, flip_y = column % 2 == 1, row % 2 == 1
            origin = ((column + flip_x) * width, (row + flip_y) * height)
            rotation = math.pi if flip_x else 0
            top.add(gdstk.Reference(bitcell, origin, rotation=rotation, x_reflection=flip_x != flip_y))

    # supply straps on the left edge join every rail
    vss_x, vdd_x = -1.05, -1.85
    array_height = ROWS * height
    canvas.rect("met2", vss_x - 0.15, -TAP_HALF, vss_x + 0.15, array_height + TAP_HALF)
    canvas.rect("met2", vdd_x - 0.15, height - TAP_HALF, vdd_x + 0.15, (ROWS - 1) * height + TAP_HALF)
    for k in range(ROWS + 1):
        y = k * height
        strap = vss_x if k % 2 == 0 else vdd_x
        canvas.rect("met1", strap - 0.16, y - TAP_HALF, 0, y + TAP_HALF)
        canvas.square("via", strap, y, VIA)
    canvas.rect("met1_pin", vss_x - 0.15, -TAP_HALF, 0, TAP_HALF)
    canvas.label("met1", "VSS", -0.5, 0)
    canvas.rect("met1_pin", vdd_x - 0.15, height - TAP_HALF, 0, height + TAP_HALF)
    canvas.label("met1", "VDD", -0.5, height)

    # word line pins on the left edge, bit line pins on the bottom edge
    for row in range(ROWS):
        base, sign = (row + 1) * height if row % 2 else row * height, -1 if row % 2 else 1
        for name, y in (("WWL", g.y_wwl), ("RWL", g.y_rwl)):
            y_pin = base + sign * y
            canvas.rect("met3_pin", 0, y_pin - MET3_HALF, 0.6, y_pin + MET3_HALF)
            canvas.label("met3", f"{name}{row}", 0.3, y_pin)
    for column in range(COLUMNS):
        base, sign = ((column + 1) * width, -1) if column % 2 else (column * width, 1)
        for name, x in (("WBL", g.x_wbl), ("RBL", g.x_rbl)):
            x_pin = base + sign * x
            canvas.rect("met2_pin", x_pin - 0.13, 0, x_pin + 0.13, 0.6)
            canvas.label("met2", f"{name}{column}", x_pin, 0.3)
    return top


def build(path):
    library = gdstk.Library("namra", unit=1e-6, precision=1e-9)
    bitcell, g = draw_bitcell(library)
    draw_array(library, bitcell, g)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return g


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/namra_array.gds")
    g = build(out)
    print(f"namra_bitcell {g.width:.3f} x {g.height:.3f} um, {g.width * g.height:.2f} um2 a bit")
