#!/usr/bin/env python3
"""Draws namra_ref8t, an 8T two-port cell under namra_bitcell's rules, for the area comparison."""
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import namra_array as rules  # noqa: E402
from namra_array import (CONTACT, CONTACT_TO_GATE, DIFF_END, DIFF_SPACE, GRID, IMPLANT,  # noqa: E402
                         LAYERS, LI_END, MET3_HALF, NPC_ENCLOSURE, POLY_END, POLY_SPACE, TAP_HALF,
                         VIA, WELL, Canvas, device, mcon, snap, stack)

WIDTH = 0.42
LENGTH = 0.15
# poly enclosure of a gate licon, the narrow side across the gate and the wide side along it
POLY_SIDE = 0.05
POLY_WIDE = 0.08
POLY_TO_DIFF = 0.075
LICON_TO_DIFF = 0.19
LI_WIDE = 0.08
VIA_WIDE = 0.085
MET2_HALF = 0.13
MET2_SPACE = 0.14
STACK_MET2 = 0.37         # met2 pad of namra_array's stack


class Geometry:
    """Every coordinate of the unmirrored cell. The read stack takes the bottom row, the write
    NMOS the middle row and the PMOS the top row, with the p tap on the bottom edge, the n tap
    on the top edge and the word line stacks on the side edges."""

    def __init__(self):
        pitch = CONTACT + 2 * CONTACT_TO_GATE + LENGTH

        # write row columns
        self.columns = [DIFF_SPACE / 2 + DIFF_END + k * pitch for k in range(5)]
        self.gates = [(column + CONTACT + CONTACT_TO_GATE, column + CONTACT + CONTACT_TO_GATE + LENGTH)
                      for column in self.columns[:4]]
        self.width = self.columns[4] + CONTACT + DIFF_END + DIFF_SPACE / 2

        # read row under PD1's gate
        self.read_gate = (self.gates[1][0] - POLY_SPACE - LENGTH, self.gates[1][0] - POLY_SPACE)
        self.rbl_column = self.read_gate[0] - CONTACT_TO_GATE - CONTACT

        # rows bottom up
        # The 0.565 gap carries the RWL poly bar under the ends of the write gates, and 0.595
        # keeps the gate contacts 0.235 from p diffusion (licon.9 with psdm.5a).
        self.y_read = TAP_HALF + DIFF_SPACE
        self.y_read_top = self.y_read + WIDTH
        self.y_write = self.y_read_top + 0.565
        self.y_write_top = self.y_write + WIDTH
        self.y_pmos = self.y_write_top + 0.595
        self.y_pmos_top = self.y_pmos + WIDTH
        self.height = self.y_pmos_top + 0.65 + TAP_HALF

        # gate contacts
        # RWL's licon sits 0.17 over the read row and 0.12 aside, 0.19 from its corner (licon.14).
        self.y_wwl = self.y_write_top + LICON_TO_DIFF + CONTACT / 2
        self.y_rwl = self.y_read_top + 0.255
        self.y_qb_gate = self.y_pmos_top + 0.32
        self.y_rwl_bar = (self.y_read_top + POLY_TO_DIFF, self.y_read_top + POLY_TO_DIFF + LENGTH)

        self.x_pd2_contact = sum(self.gates[2]) / 2

        # bit lines
        # WBLB's via sits below the write row, where the qb strap does not reach.
        edge_clear = STACK_MET2 / 2 + MET2_SPACE + MET2_HALF
        self.x_rbl = edge_clear
        self.x_wblb = self.width - edge_clear
        self.x_wbl = (self.x_rbl + self.x_wblb) / 2
        self.y_wblb_via = self.y_write - 0.24


def gate_contact(canvas, x, y):
    """Poly pad narrow across the gate, for gates at the contacted pitch, with its licon and li."""
    half = CONTACT / 2
    canvas.rect("poly", x - half - POLY_SIDE, y - half - POLY_WIDE, x + half + POLY_SIDE, y + half + POLY_WIDE)
    canvas.square("licon", x, y, CONTACT)
    canvas.rect("li", x - half - LI_WIDE, y - half, x + half + LI_WIDE, y + half)


def npc(canvas, x, y):
    reach = CONTACT / 2 + NPC_ENCLOSURE
    canvas.rect("npc", x - reach, y - reach, x + reach, y + reach)


def draw_cell(library):
    g = Geometry()
    cell = library.new_cell("namra_ref8t")
    canvas = Canvas(cell)
    width, height = g.width, g.height
    c = g.columns

    # write row and PMOS row
    write_cols, write_gates, write_rows = device(canvas, c[0], g.y_write, WIDTH,
                                                 ["WBL", "q", "VSS", "qb", "WBLB"], [LENGTH] * 4)
    pmos_cols, pmos_gates, pmos_rows = device(canvas, c[1], g.y_pmos, WIDTH, ["q", "VDD", "qb"], [LENGTH] * 2)

    # read row, its middle node uncontacted
    read_rows = rules.contact_rows(g.y_read, WIDTH)
    canvas.rect("diff", g.rbl_column - DIFF_END, g.y_read, c[2] + CONTACT + DIFF_END, g.y_read_top)
    for column in (g.rbl_column, c[2]):
        for row in read_rows:
            canvas.rect("licon", column, row, column + CONTACT, row + CONTACT)
        canvas.rect("li", column, read_rows[0] - LI_END, column + CONTACT, read_rows[-1] + CONTACT + LI_END)

    # taps, rails and implants
    for y in (0.0, height):
        canvas.rect("tap", 0, y - TAP_HALF, width, y + TAP_HALF)
        canvas.rect("li", 0, y - CONTACT / 2, width, y + CONTACT / 2)
        canvas.rect("met1", 0, y - TAP_HALF, width, y + TAP_HALF)
        count = int((width - 0.5 - CONTACT) / rules.CONTACT_PITCH) + 1
        start = snap((width - (count - 1) * rules.CONTACT_PITCH) / 2)
        for k in range(count):
            canvas.square("licon", start + k * rules.CONTACT_PITCH, y, CONTACT)
        count = int((width - 0.5 - CONTACT) / rules.MCON_PITCH) + 1
        start = snap((width - (count - 1) * rules.MCON_PITCH) / 2)
        for k in range(count):
            canvas.square("mcon", start + k * rules.MCON_PITCH, y, CONTACT)
    split_low = (TAP_HALF + g.y_read) / 2
    split_high = g.y_pmos_top + 0.65 / 2
    canvas.rect("psdm", -0.3, -split_low, width + 0.3, split_low)
    canvas.rect("nsdm", -0.3, split_low, width + 0.3, g.y_write_top + IMPLANT)
    canvas.rect("psdm", -0.3, g.y_pmos - IMPLANT, width + 0.3, split_high)
    canvas.rect("nsdm", -0.3, split_high, width + 0.3, height)
    canvas.rect("nwell", -0.33, g.y_pmos - WELL, width + 0.33, height)

    # gate lines
    # PD1's line runs from RPD in the read row through PU1 to its qb contact above the PMOS row.
    bottom = g.y_write - POLY_END
    for (left, right), low, high in ((write_gates[0], bottom, g.y_wwl),
                                     (write_gates[1], g.y_read - POLY_END, g.y_qb_gate),
                                     (write_gates[2], bottom, g.y_pmos_top + POLY_END),
                                     (write_gates[3], bottom, g.y_wwl),
                                     (g.read_gate, g.y_read - POLY_END, g.y_rwl_bar[1])):
        canvas.rect("poly", left, low, right, high)

    # WWL bars to the side edges
    # Both WWL contacts sit on the cell edges and are shared with the neighbours, as namra_bitcell
    # shares its WWL contact on its left edge.
    for x_gate, x_edge in ((write_gates[0][1], 0), (write_gates[3][0], width)):
        canvas.rect("poly", x_gate, g.y_wwl - CONTACT / 2 - POLY_SIDE, x_edge, g.y_wwl + CONTACT / 2 + POLY_SIDE)
        gate_contact(canvas, x_edge, g.y_wwl)
        npc(canvas, x_edge, g.y_wwl)

    # RWL bar to the left edge
    canvas.rect("poly", -CONTACT / 2 - POLY_SIDE, g.y_rwl_bar[0], g.read_gate[1], g.y_rwl_bar[1])
    gate_contact(canvas, 0, g.y_rwl)
    npc(canvas, 0, g.y_rwl)

    # word line stacks
    for x, y in ((0, g.y_wwl), (width, g.y_wwl), (0, g.y_rwl)):
        stack(canvas, x, y)
        canvas.square("met3", x, y, 2 * MET3_HALF)

    # q strap in li
    q_left = write_cols[1]
    canvas.rect("li", q_left, write_rows[0], q_left + CONTACT, pmos_rows[-1] + CONTACT)
    gate_contact(canvas, g.x_pd2_contact, g.y_wwl)
    canvas.rect("li", q_left, g.y_wwl - CONTACT / 2, g.x_pd2_contact, g.y_wwl + CONTACT / 2)
    npc(canvas, g.x_pd2_contact, g.y_wwl)

    # qb strap in met1
    # PD2's contact leaves no room for an li strap on the qb column, so qb rises in met1 and
    # reaches PD1's gate over the PMOS row.
    qb_middle = write_cols[3] + CONTACT / 2
    y_write_mcon = write_rows[0] + CONTACT / 2
    y_pmos_mcon = pmos_rows[0] + CONTACT / 2
    mcon(canvas, qb_middle, y_write_mcon)
    mcon(canvas, qb_middle, y_pmos_mcon)
    canvas.rect("met1", qb_middle - 0.115, y_write_mcon, qb_middle + 0.115, y_pmos_mcon)
    x_qb_gate = sum(write_gates[1]) / 2
    gate_contact(canvas, x_qb_gate, g.y_qb_gate)
    npc(canvas, x_qb_gate, g.y_qb_gate)
    canvas.rect("li", x_qb_gate, g.y_qb_gate - CONTACT / 2, pmos_cols[2] + CONTACT, g.y_qb_gate + CONTACT / 2)
    canvas.rect("li", pmos_cols[2], pmos_rows[0], pmos_cols[2] + CONTACT, g.y_qb_gate + CONTACT / 2)

    # supplies
    # VDD climbs in met1 because the qb bar crosses its column in li.
    canvas.rect("li", c[2], 0, c[2] + CONTACT, write_rows[-1] + CONTACT)
    vdd_middle = pmos_cols[1] + CONTACT / 2
    mcon(canvas, vdd_middle, y_pmos_mcon)
    canvas.rect("met1", vdd_middle - 0.115, y_pmos_mcon, vdd_middle + 0.115, height)

    # bit lines
    y_rbl = read_rows[0] + CONTACT / 2
    wblb_middle = write_cols[4] + CONTACT / 2
    canvas.rect("li", write_cols[4], g.y_wblb_via - CONTACT / 2, write_cols[4] + CONTACT, write_rows[-1] + CONTACT)
    for contact_x, via_x, y in ((g.rbl_column + CONTACT / 2, g.x_rbl, y_rbl),
                                (write_cols[0] + CONTACT / 2, g.x_wbl, y_write_mcon),
                                (wblb_middle, g.x_wblb, g.y_wblb_via)):
        canvas.square("mcon", contact_x, y, CONTACT)
        reach = VIA / 2 + VIA_WIDE
        canvas.rect("met1", min(contact_x, via_x) - 0.13, y - reach, max(contact_x, via_x) + 0.13, y + reach)
        canvas.square("via", via_x, y, VIA)
    for x in (g.x_rbl, g.x_wbl, g.x_wblb):
        canvas.rect("met2", x - MET2_HALF, 0, x + MET2_HALF, height)
    for y in (g.y_wwl, g.y_rwl):
        canvas.rect("met3", 0, y - MET3_HALF, width, y + MET3_HALF)

    # ports
    for name, x in (("WBL", g.x_wbl), ("WBLB", g.x_wblb), ("RBL", g.x_rbl)):
        canvas.rect("met2_pin", x - MET2_HALF, height / 2 - 0.3, x + MET2_HALF, height / 2 + 0.3)
        canvas.label("met2", name, x, height / 2)
    for name, y in (("WWL", g.y_wwl), ("RWL", g.y_rwl)):
        canvas.rect("met3_pin", width / 2 - 0.3, y - MET3_HALF, width / 2 + 0.3, y + MET3_HALF)
        canvas.label("met3", name, width / 2, y)
    for name, y in (("VSS", 0.0), ("VDD", height)):
        canvas.rect("met1_pin", width / 2 - 0.3, y - TAP_HALF, width / 2 + 0.3, y + TAP_HALF)
        canvas.label("met1", name, width / 2, y)
    return cell, g


def draw_tile(library, cell, g):
    """Two rows by two columns, flipped the way namra_array flips its cells."""
    tile = library.new_cell("namra_ref8t_tile")
    canvas = Canvas(tile)
    for row in range(2):
        for column in range(2):
            flip_x, flip_y = column % 2 == 1, row % 2 == 1
            origin = ((column + flip_x) * g.width, (row + flip_y) * g.height)
            rotation = math.pi if flip_x else 0
            tile.add(gdstk.Reference(cell, origin, rotation=rotation, x_reflection=flip_x != flip_y))

    # VSS strap joining both p tap rails
    strap = -1.05
    canvas.rect("met2", strap - 0.15, -TAP_HALF, strap + 0.15, 2 * g.height + TAP_HALF)
    for y in (0.0, 2 * g.height):
        canvas.rect("met1", strap - 0.16, y - TAP_HALF, 0, y + TAP_HALF)
        canvas.square("via", strap, y, VIA)

    # ports
    for row in range(2):
        base, sign = (2 * g.height, -1) if row else (0.0, 1)
        for name, y in (("WWL", g.y_wwl), ("RWL", g.y_rwl)):
            canvas.rect("met3_pin", g.width - 0.3, base + sign * y - MET3_HALF, g.width + 0.3, base + sign * y + MET3_HALF)
            canvas.label("met3", f"{name}{row}", g.width, base + sign * y)
    for column in range(2):
        base, sign = (2 * g.width, -1) if column else (0.0, 1)
        for name, x in (("WBL", g.x_wbl), ("WBLB", g.x_wblb), ("RBL", g.x_rbl)):
            x_pin = base + sign * x
            canvas.rect("met2_pin", x_pin - MET2_HALF, g.height - 0.3, x_pin + MET2_HALF, g.height + 0.3)
            canvas.label("met2", f"{name}{column}", x_pin, g.height)
    for name, y in (("VSS", 0.0), ("VDD", g.height)):
        canvas.rect("met1_pin", g.width - 0.3, y - TAP_HALF, g.width + 0.3, y + TAP_HALF)
        canvas.label("met1", name, g.width, y)
    return tile


def rail_box(cell):
    """The cell's own box (x0, y0, x1, y1) in um. Its two supply rails, the widest met1 shapes,
    give the x span, and their centre lines, where mirrored neighbours share the taps, the y span."""
    number, datatype = LAYERS["met1"]
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=number, datatype=datatype)]
    if not boxes:
        raise ValueError(f"{cell.name} has no met1")
    widest = max(x1 - x0 for (x0, _), (x1, _) in boxes)
    rails = [box for box in boxes if box[1][0] - box[0][0] > widest - GRID / 2]
    if len(rails) != 2:
        raise ValueError(f"{cell.name} has {len(rails)} full-width met1 rails, not 2")
    (a0, a1), (b0, b1) = sorted(rails, key=lambda box: box[0][1])
    if abs(a0[0] - b0[0]) > GRID / 2 or abs(a1[0] - b1[0]) > GRID / 2:
        raise ValueError(f"the rails of {cell.name} do not span the same x")
    return (round(a0[0], 4), round((a0[1] + a1[1]) / 2, 4), round(a1[0], 4), round((b0[1] + b1[1]) / 2, 4))


def box_area(box):
    x0, y0, x1, y1 = box
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty box {box}")
    return (x1 - x0) * (y1 - y0)


def build(path):
    library = gdstk.Library("namra_ref8t", unit=1e-6, precision=1e-9)
    cell, g = draw_cell(library)
    draw_tile(library, cell, g)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return g


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/namra_ref8t.gds")
    g = build(out)
    namra = rules.Geometry()
    area, namra_area = g.width * g.height, namra.width * namra.height
    print(f"namra_ref8t {g.width:.3f} x {g.height:.3f} um, {area:.2f} um2 a bit")
    print(f"namra_bitcell / namra_ref8t area {namra_area / area:.2f}")
