"""Layout of id_array and id_array_cc, the 8 x 16 ID cells in their ring of dummies, written as GDS."""

import argparse
import math
from pathlib import Path

import klayout.db as db

# Device sizes of id_cell, (W, L) in um as in spice/id_cell.spice
DEVICES = {
    "pair": (0.15, 0.13),       # XMN1 XMN2
    "reset_n": (0.30, 1.00),    # XMR1 XMR2
    "switch_p": (1.00, 0.13),   # XMP1 XMP3
    "reset_p": (0.70, 2.24),    # XMP2 XMP4
    "sense": (0.15, 0.13),      # XMS1 XMS2
    "access": (0.15, 0.13),     # XMA1 XMA2
}

# The common-centroid cell splits each device of the pair into two fingers of the same size
DEVICES_CC = dict(DEVICES, reset_n=(0.60, 2.00), switch_p=(0.50, 0.13), reset_p=(1.00, 3.20))

ROWS, COLUMNS = 8, 16

# GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
NWELL = (31, 0)

# Rules of the kit's deck, in nm
GRID = 5
ACT_SPACE = 210
ACT_EXTENSION = 230      # Act.c, also where a diffusion narrows beside a gate
POLY_SPACE = 180
ENDCAP = 180
POLY_ACT = 70
CONT_SIZE = 160
CONT_SPACE = 180
CONT_ACT = 70
CONT_POLY = 70
POLY_CONT_ACT = 140      # Cnt.e
CONT_GATE = 110          # Cnt.f
PAD = CONT_SIZE + 2 * CONT_ACT
M1_SPACE = 180
M1_END = 50
M1_AREA = 90000
VIA = 190
METAL_VIA = 10
VIA_APART = 300          # Magic reads vias closer than 0.22 um as one cut, so ours keep this gap
M2_WIDTH = 200
BAR_HALF = VIA // 2 + METAL_VIA
M2_SPACE = 210
M2_AREA = 144000
NW_ACT = 310             # NW.c and NW.d
NW_TAP = 240             # NW.e
PSD_GATE = 300           # pSD.i and pSD.j
PSD_ACT = 180            # pSD.c
PSD_TAP = 30             # pSD.c1 and pSD.d1

# Cell frame
TAP_HALF = 150
RAIL_HALF = 110
TAP_PITCH = 500
HALF = CONT_SIZE // 2

# Array edge, in nm from the outer cells
BUS_WIDTH = 1000
BUS_SPACE = 400
GROUND_BUS = 1100        # both supply buses stand on each side, VSS nearer the cells
SUPPLY_BUS = GROUND_BUS + BUS_WIDTH + BUS_SPACE
RESET_WIDTH = 400
RESET_BUS = SUPPLY_BUS + BUS_WIDTH // 2 + BUS_SPACE + RESET_WIDTH // 2
ROW_PORT = -(SUPPLY_BUS + BUS_WIDTH // 2 + 700)
EDGE_BELOW = -1000
JOIN_WIDTH = 1000
GROUND_JOIN = 1000       # above the top rail, Metal2
SUPPLY_JOIN = GROUND_JOIN + JOIN_WIDTH + 300  # Metal3, above the ends of the VSS buses


def to_nm(value):
    return int(round(value * 1000))


def on_grid(value):
    return GRID * math.ceil(value / GRID)


def gate_gap(width):
    """Contact to gate. A device narrower than a contact pad keeps the pad's corner off its gate."""
    return CONT_ACT + POLY_ACT if width < PAD else CONT_GATE


def pad_length(length, width, area):
    return max(length, on_grid(area / width))


class CellPlan:
    """Coordinates of the unit cell in nm.

    u is the distance from the centre line and y the height above the VSS rail. Q is on the left and
    QB on the right. Every shape of one side has its mirror image on the other, except where the two
    nodes cross, which is point-symmetric instead.
    """

    def __init__(self, devices, common_centroid=False):
        self.size = {role: (to_nm(w), to_nm(l)) for role, (w, l) in devices.items()}
        w_pair, l_pair = self.size["pair"]
        w_reset_n, l_reset_n = self.size["reset_n"]
        w_switch, l_switch = self.size["switch_p"]
        w_reset_p, l_reset_p = self.size["reset_p"]
        w_sense, l_sense = self.size["sense"]
        w_access, l_access = self.size["access"]

        # cross-coupled lines: one poly column per side gates the sense device, the pair and the switch
        self.line_in = HALF + max(gate_gap(w_pair), gate_gap(w_sense), gate_gap(w_switch))
        self.line_lengths = {"sense": l_sense, "pair": l_pair, "switch_p": l_switch}
        self.line_width = min(self.line_lengths.values())

        # read strip, from the centre out
        self.access_in = self.line_in + l_sense + POLY_SPACE
        self.access_out = self.access_in + l_access
        self.bit_u = self.access_out + gate_gap(w_access) + HALF
        read_out = self.bit_u + HALF + CONT_ACT

        # latch strip
        self.node_u = self.line_in + l_pair + gate_gap(w_pair) + HALF
        self.reset_n_in = max(self.node_u + HALF + gate_gap(w_reset_n), self.access_out + POLY_SPACE)
        self.reset_n_out = self.reset_n_in + l_reset_n
        self.ground_u = self.reset_n_out + gate_gap(w_reset_n) + HALF
        self.latch_out = self.ground_u + HALF + CONT_ACT

        # pMOS strip; where the two widths differ, the diffusion narrows between the gates
        self.switch_out = self.line_in + l_switch
        self.reset_p_in = self.switch_out + (POLY_SPACE if w_switch == w_reset_p else ACT_EXTENSION + POLY_ACT)
        self.reset_p_out = self.reset_p_in + l_reset_p
        self.drain_u = self.reset_p_out + gate_gap(w_reset_p) + HALF
        self.p_out = self.drain_u + HALF + CONT_ACT

        # A VDDI shield on the cell edge keeps the pMOS drains of neighbouring cells apart. Without it
        # an edge cell's node coupled to the dummy beside it, which held that cell 3 mV off balance.
        self.half_width = on_grid(max(read_out, self.latch_out, self.p_out + ACT_SPACE / 2,
                                      self.drain_u + HALF + M1_SPACE + HALF))

        # the crossing contacts sit toward the centre so that the far node's leg clears each run
        self.cross_u = self.node_u - HALF - M1_SPACE - HALF - M1_END

        # row line bar and its contacts above the tap
        self.row_contact = TAP_HALF + POLY_CONT_ACT + HALF
        bar_low = self.row_contact - HALF - CONT_POLY
        self.row_bar = (bar_low, bar_low + l_access)
        self.row_pad_top = self.row_contact + HALF + CONT_POLY
        self.row_track = max(self.row_contact, M2_WIDTH + M2_SPACE)
        self.row_contact_u = self.bit_u

        # read strip height
        self.line_bottom = self.row_bar[1] + POLY_SPACE
        read_channel = max(self.line_bottom + ENDCAP, self.row_pad_top + POLY_ACT + (PAD - w_sense) // 2)
        self.read_y = read_channel + max(w_sense, w_access) // 2
        self.read_half = max(w_sense, w_access, PAD) // 2
        self.read_out = read_out

        # bit line stack above the row line pad
        self.row_pad = (self.row_contact - HALF, self.row_track + VIA // 2 + METAL_VIA)
        self.bit_via = max(self.row_track + M2_WIDTH + M2_SPACE, self.row_track + VIA + VIA_APART, self.read_y)
        self.bit_pad = (min(self.read_y - HALF, self.bit_via - VIA // 2 - METAL_VIA),
                        self.bit_via + VIA // 2 + METAL_VIA)
        if self.bit_pad[0] < self.row_pad[1] + M1_SPACE:
            raise ValueError("the row line pad and the bit line pad collide")

        # latch strip height
        read_top = self.read_y + self.read_half
        access_top = self.read_y + w_access // 2 + ENDCAP
        self.latch_half = max(w_reset_n, PAD) // 2
        latch_bottom = max(read_top + ACT_SPACE, access_top + POLY_ACT,
                           read_top + POLY_ACT + ENDCAP + self.latch_half - w_reset_n // 2)
        self.latch_y = latch_bottom + self.latch_half
        self.latch_top = self.latch_y + self.latch_half

        self.common_centroid = common_centroid
        self.cell_name = "id_cell_cc" if common_centroid else "id_cell"
        self.array_name = self.cell_name.replace("cell", "array")

        # Q crosses to the far line below QB. Both runs lie between two VSS bars, the lower one on the
        # pair's source contact and the upper one strapped to it in Metal2 across the middle of both runs,
        # so that the crossing is point-symmetric in its nets as well as in its shapes.
        self.run_q = max(self.latch_top + POLY_CONT_ACT + HALF, self.latch_y + HALF + M1_SPACE + HALF)
        self.ground_bar = min(self.latch_y - HALF + BAR_HALF, self.run_q - HALF - M1_SPACE - BAR_HALF)
        if self.ground_bar + BAR_HALF < self.latch_y + HALF:
            raise ValueError("the lower VSS bar leaves the pair's source contact uncovered")
        pad_gap = 2 * (self.cross_u - PAD // 2)
        rise = math.ceil(math.sqrt(max(POLY_SPACE ** 2 - pad_gap ** 2, 0)))
        self.run_qb = self.run_q + max(PAD + rise, CONT_SIZE + M1_SPACE)
        self.shield_bar = self.run_qb + self.run_q - self.ground_bar
        if common_centroid:
            self.place_second_pair()
            nmos_top = self.pair_y + self.latch_half
            self.p_bottom = max(nmos_top + 2 * NW_ACT, nmos_top + 2 * PSD_GATE)
            self.supply_contact = self.p_bottom + CONT_ACT + HALF
        else:
            self.pair_y = None
            self.reset_column = min(self.reset_n_in, self.reset_p_in)
            self.supply_contact = self.shield_bar + BAR_HALF + M1_SPACE + HALF
            self.p_bottom = max(self.run_qb + HALF + POLY_CONT_ACT, self.run_qb + PAD // 2 + POLY_ACT,
                                self.latch_top + 2 * NW_ACT, self.latch_top + 2 * PSD_GATE)

        # pMOS strip height
        if self.supply_contact - HALF - CONT_ACT < self.p_bottom:
            raise ValueError("the VDDI contact of the switches falls below the pMOS diffusion")
        self.switch_span = (self.p_bottom, self.p_bottom + w_switch)
        self.reset_p_span = (self.p_bottom, self.p_bottom + w_reset_p)
        self.drain_y = self.p_bottom + max(w_reset_p, PAD) // 2
        p_top = self.p_bottom + max(w_switch, w_reset_p)
        self.nwell_bottom = self.p_bottom - NW_ACT
        self.psd_span = (self.p_bottom - max(PSD_GATE, PSD_ACT), p_top + PSD_GATE)

        # reset contact above the reset pMOS, below the n-tap
        self.reset_contact_u = (self.reset_p_in + self.reset_p_out) // 2
        self.reset_contact = self.reset_p_span[1] + POLY_CONT_ACT + HALF
        # The reset track's vias keep their space to the rail's via stack at the array's edge, which
        # also keeps the reset contact's pad clear of the VDDI rail.
        top = max(self.psd_span[1] + PSD_TAP, self.reset_contact + HALF + POLY_CONT_ACT,
                  self.reset_contact + VIA + VIA_APART - TAP_HALF)
        self.height = on_grid(top + TAP_HALF)

    def place_second_pair(self):
        """Heights of the common-centroid cell above the crossing.

        Each pair device has a second finger in a strip above, at the mirror position, so on each side
        the node column and the line change nets on the way up: the column's net turns into the line
        in Metal1 and the line's net slips out under the column in poly and becomes the column.
        """
        self.swap_u = self.line_in + self.line_width // 2
        self.swap_m = max(self.shield_bar + BAR_HALF + M1_SPACE + HALF,
                          self.run_qb + PAD // 2 + POLY_SPACE + PAD // 2)
        self.jog_u = self.swap_u + PAD // 2 + POLY_SPACE + self.line_width // 2
        self.swap_p = self.swap_m + PAD + POLY_SPACE
        if self.swap_p - HALF - M1_END < self.swap_m + HALF + M1_END + M1_SPACE:
            raise ValueError("the two Metal1 ends of a side swap collide")

        # the RST poly rises outside the swap pads
        self.reset_column = max(self.reset_n_in, self.jog_u + PAD // 2 + POLY_SPACE)

        # upper pair strip
        self.pair_y = max(self.swap_p + HALF + POLY_CONT_ACT + self.latch_half,
                          self.swap_p + PAD // 2 + POLY_ACT + self.latch_half)


class Shapes:
    """One cell's shapes. both() takes the left half in u and draws it on both sides of the centre line."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.devices = {}

    def device(self, name, u, y):
        """Gate centre of one MOS device of the schematic, in the cell's own nm."""
        self.devices[name] = (u, y)

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def both(self, layer, u1, y1, u2, y2):
        self.box(layer, -u1, y1, -u2, y2)
        self.box(layer, u1, y1, u2, y2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(text, x, y))

    def contact(self, x, y):
        self.box(CONT, x - HALF, y - HALF, x + HALF, y + HALF)

    def via(self, layer, x, y):
        self.box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def draw_cell(layout, plan, cell=None):
    """The unit cell's shapes, without its row and reset vias. Returns the Shapes with their devices."""
    cell = cell or Shapes(layout, plan.cell_name)
    half_width, height = plan.half_width, plan.height
    w_pair, _ = plan.size["pair"]
    w_reset_n, _ = plan.size["reset_n"]
    w_switch, _ = plan.size["switch_p"]
    w_reset_p, _ = plan.size["reset_p"]
    w_sense, _ = plan.size["sense"]
    w_access, _ = plan.size["access"]

    # wells, implant, taps and rails
    cell.box(NWELL, -half_width, plan.nwell_bottom, half_width, height)
    cell.box(PSD, -half_width, plan.psd_span[0], half_width, plan.psd_span[1])
    cell.box(PSD, -half_width, -TAP_HALF - PSD_TAP, half_width, TAP_HALF + PSD_TAP)
    for y in (0, height):
        cell.box(ACTIV, -half_width, y - TAP_HALF, half_width, y + TAP_HALF)
        cell.box(METAL1, -half_width, y - RAIL_HALF, half_width, y + RAIL_HALF)
        for step in range(0, half_width - HALF - CONT_SPACE // 2 + 1, TAP_PITCH):
            for x in {step, -step}:
                cell.contact(x, y)
    cell.both(METAL1, half_width - HALF, plan.nwell_bottom, half_width + HALF, height)

    # read strip
    y = plan.read_y
    middle = (plan.line_in + plan.line_lengths["sense"] + plan.access_in) // 2
    cell.box(ACTIV, -PAD // 2, y - plan.read_half, PAD // 2, y + plan.read_half)
    cell.both(ACTIV, 0, y - w_sense // 2, middle, y + w_sense // 2)
    cell.both(ACTIV, middle, y - w_access // 2, plan.bit_u, y + w_access // 2)
    cell.both(ACTIV, plan.bit_u - PAD // 2, y - plan.read_half, plan.read_out, y + plan.read_half)
    cell.contact(0, y)
    for sign in (-1, 1):
        cell.contact(sign * plan.bit_u, y)

    # row line
    bar_low, bar_high = plan.row_bar
    pad_out = plan.row_contact_u + PAD // 2
    cell.box(GATPOLY, -pad_out, bar_low, pad_out, bar_high)
    cell.both(GATPOLY, plan.access_in, bar_low, pad_out, plan.row_pad_top)
    cell.both(GATPOLY, plan.access_in, bar_low, plan.access_out, y + w_access // 2 + ENDCAP)
    for sign in (-1, 1):
        cell.contact(sign * plan.row_contact_u, plan.row_contact)
    length = pad_length(CONT_SIZE + 2 * M1_END, plan.row_pad[1] - plan.row_pad[0], M1_AREA)
    cell.both(METAL1, plan.row_contact_u - length // 2, plan.row_pad[0], plan.row_contact_u + length // 2,
              plan.row_pad[1])

    # bit line contacts, stacked up to the bit lines
    length = pad_length(VIA + 2 * M1_END, plan.bit_pad[1] - plan.bit_pad[0], M1_AREA)
    cell.both(METAL1, plan.bit_u - length // 2, plan.bit_pad[0], plan.bit_u + length // 2, plan.bit_pad[1])
    length = pad_length(VIA + 2 * M1_END, M2_WIDTH, M2_AREA)
    cell.both(METAL2, plan.bit_u - length // 2, plan.bit_via - M2_WIDTH // 2, plan.bit_u + length // 2,
              plan.bit_via + M2_WIDTH // 2)
    for sign in (-1, 1):
        cell.via(VIA1, sign * plan.bit_u, plan.bit_via)
        cell.via(VIA2, sign * plan.bit_u, plan.bit_via)
    cell.both(METAL3, plan.bit_u - M2_WIDTH // 2, 0, plan.bit_u + M2_WIDTH // 2, height)

    # latch strip
    y = plan.latch_y
    cell.box(ACTIV, -PAD // 2, y - plan.latch_half, PAD // 2, y + plan.latch_half)
    cell.both(ACTIV, 0, y - w_pair // 2, plan.node_u, y + w_pair // 2)
    cell.both(ACTIV, plan.node_u - PAD // 2, y - plan.latch_half, plan.node_u + PAD // 2, y + plan.latch_half)
    cell.both(ACTIV, plan.node_u, y - w_reset_n // 2, plan.latch_out, y + w_reset_n // 2)
    cell.both(ACTIV, plan.ground_u - PAD // 2, y - plan.latch_half, plan.latch_out, y + plan.latch_half)
    cell.contact(0, y)
    for u in (plan.node_u, plan.ground_u):
        for sign in (-1, 1):
            cell.contact(sign * u, y)

    # ground columns; the centre one ends in the lower VSS bar of the crossing
    bar = plan.cross_u + HALF + M1_END
    cell.box(METAL1, -HALF, 0, HALF, y + HALF)
    for centre in (plan.ground_bar, plan.shield_bar):
        cell.box(METAL1, -bar, centre - BAR_HALF, bar, centre + BAR_HALF)
        cell.via(VIA1, 0, centre)
    cell.box(METAL2, -M2_WIDTH // 2, plan.ground_bar - VIA // 2 - M1_END, M2_WIDTH // 2,
             plan.shield_bar + VIA // 2 + M1_END)
    if plan.common_centroid:
        draw_second_pair(cell, plan)
    cell.both(METAL1, plan.ground_u - HALF, 0, plan.ground_u + HALF, y + HALF)
    cell.both(METAL1, plan.ground_u - HALF - M1_END, y - HALF, plan.ground_u + HALF + M1_END, y + HALF)

    # pMOS strip
    switch_low, switch_high = plan.switch_span
    reset_low, reset_high = plan.reset_p_span
    narrows_at = plan.switch_out + ACT_EXTENSION if w_reset_p < w_switch else plan.reset_p_in
    widens_at = plan.reset_p_in - ACT_EXTENSION if w_reset_p > w_switch else plan.switch_out
    cell.both(ACTIV, 0, switch_low, narrows_at, switch_high)
    cell.both(ACTIV, widens_at, reset_low, plan.p_out, reset_high)
    cell.both(ACTIV, plan.drain_u - PAD // 2, reset_low, plan.p_out, reset_low + max(w_reset_p, PAD))
    for sign in (-1, 1):
        cell.contact(sign * plan.drain_u, plan.drain_y)
    pitch = CONT_SIZE + CONT_SPACE
    for i in range((switch_high - CONT_ACT - HALF - plan.supply_contact) // pitch + 1):
        cell.contact(0, plan.supply_contact + i * pitch)
    cell.box(METAL1, -HALF - M1_END, plan.supply_contact - HALF, HALF + M1_END, plan.supply_contact + HALF)
    cell.box(METAL1, -HALF, plan.supply_contact, HALF, height)

    # cross-coupled lines; in the common-centroid cell each is cut where the runs change its net
    gates = [("sense", plan.read_y - w_sense // 2, plan.read_y + w_sense // 2),
             ("pair", plan.latch_y - w_pair // 2, plan.latch_y + w_pair // 2),
             ("switch_p", switch_low, switch_high)]
    if plan.common_centroid:
        gates.append(("pair", plan.pair_y - w_pair // 2, plan.pair_y + w_pair // 2))
        cell.both(GATPOLY, plan.line_in, plan.line_bottom, plan.line_in + plan.line_width,
                  plan.run_qb + plan.line_width // 2)
        cell.both(GATPOLY, plan.line_in, plan.swap_m, plan.line_in + plan.line_width, switch_high + ENDCAP)
    else:
        cell.both(GATPOLY, plan.line_in, plan.line_bottom, plan.line_in + plan.line_width, switch_high + ENDCAP)
    for role, low, high in gates:
        cell.both(GATPOLY, plan.line_in, low - ENDCAP, plan.line_in + plan.line_lengths[role], high + ENDCAP)

    # reset gates, the nMOS below and the pMOS above in one shape, which in the common-centroid cell
    # rises outside the swap and widens only at the pMOS
    cell.both(GATPOLY, plan.reset_n_in, plan.latch_y - w_reset_n // 2 - ENDCAP, plan.reset_n_out,
              plan.latch_y + w_reset_n // 2 + ENDCAP)
    outer = max(plan.reset_n_out, plan.reset_p_out)
    cell.both(GATPOLY, plan.reset_column, plan.latch_top + POLY_ACT, outer, reset_high + ENDCAP)
    cell.both(GATPOLY, plan.reset_p_in, reset_low - ENDCAP, outer, reset_high + ENDCAP)
    u = plan.reset_contact_u
    cell.both(GATPOLY, u - PAD // 2, reset_high, u + PAD // 2, plan.reset_contact + HALF + CONT_POLY)
    for sign in (-1, 1):
        cell.contact(sign * u, plan.reset_contact)
    low, high = plan.reset_contact - VIA // 2 - METAL_VIA, plan.reset_contact + VIA // 2 + METAL_VIA
    length = pad_length(VIA + 2 * M1_END, high - low, M1_AREA)
    cell.both(METAL1, u - length // 2, low, u + length // 2, high)

    # Q and QB, each from its latch contact up to the pMOS drain row and across to the far line
    for sign, node, run in ((-1, "Q", plan.run_q), (1, "QB", plan.run_qb)):
        line_pad(cell, plan, -sign * plan.cross_u, run, -sign)
        cell.box(METAL1, sign * (plan.node_u + HALF), run - HALF, -sign * (plan.cross_u + HALF + M1_END),
                 run + HALF)
        if not plan.common_centroid:
            cell.box(METAL1, sign * (plan.node_u - HALF), y - HALF - M1_END, sign * (plan.node_u + HALF),
                     plan.drain_y + HALF)
    if plan.common_centroid:
        draw_swap(cell, plan)
    for sign, node in ((-1, "Q"), (1, "QB")):
        cell.box(METAL1, sign * (plan.node_u - HALF), plan.drain_y - HALF, sign * (plan.drain_u + HALF),
                 plan.drain_y + HALF)
        cell.box(METAL1, sign * (plan.drain_u - HALF), plan.drain_y - HALF - M1_END, sign * (plan.drain_u + HALF),
                 plan.drain_y + HALF + M1_END)
        cell.label(METAL1_LABEL, node, sign * plan.node_u, y)

    # row and reset tracks
    for track in (plan.row_track, plan.reset_contact):
        cell.box(METAL2, -half_width, track - M2_WIDTH // 2, half_width, track + M2_WIDTH // 2)

    # gate centres; Q is on the left with BLB, QB on the right with BL
    sense = plan.line_in + plan.line_lengths["sense"] // 2
    access = (plan.access_in + plan.access_out) // 2
    pair = plan.line_in + plan.line_lengths["pair"] // 2
    reset_n = (plan.reset_n_in + plan.reset_n_out) // 2
    switch = plan.line_in + plan.line_lengths["switch_p"] // 2
    reset_p = (plan.reset_p_in + plan.reset_p_out) // 2
    places = [(sense, plan.read_y), (access, plan.read_y), (pair, plan.latch_y), (reset_n, plan.latch_y),
              (switch, sum(plan.switch_span) // 2), (reset_p, sum(plan.reset_p_span) // 2)]
    if plan.common_centroid:
        places.append((pair, plan.pair_y))
        # above the runs the left side drives QB, so its pull-up stack is that of QB
        sides = ((-1, ("XMS2", "XMA2", "XMN1A", "XMR1", "XMP3", "XMP4", "XMN2B")),
                 (1, ("XMS1", "XMA1", "XMN2A", "XMR2", "XMP1", "XMP2", "XMN1B")))
    else:
        sides = ((-1, ("XMS2", "XMA2", "XMN1", "XMR1", "XMP1", "XMP2")),
                 (1, ("XMS1", "XMA1", "XMN2", "XMR2", "XMP3", "XMP4")))
    for sign, names in sides:
        for name, (u, y) in zip(names, places):
            cell.device(name, sign * u, y)
    return cell


def line_pad(cell, plan, u, y, side):
    """A contact on the line of the given side, through a pad centred at u."""
    cell.box(GATPOLY, u - PAD // 2, y - PAD // 2, u + PAD // 2, y + PAD // 2)
    cell.box(GATPOLY, u, y - PAD // 2, side * (plan.line_in + plan.line_width // 2), y + PAD // 2)
    cell.contact(u, y)


def via_pad(cell, y, top=None):
    """A Metal1 landing for a via at the centre line, reaching up to top if given."""
    length = pad_length(VIA + 2 * M1_END, 2 * BAR_HALF, M1_AREA)
    cell.box(METAL1, -length // 2, y - BAR_HALF, length // 2, max(y + BAR_HALF, top or y))
    cell.via(VIA1, 0, y)


def draw_second_pair(cell, plan):
    """Upper pair strip of the common-centroid cell.

    Its source takes VSS from the ground columns at the cell's sides through a Metal2 bar, because a
    strap up the middle would lie on the Q strap and load Q alone.
    """
    w_pair, _ = plan.size["pair"]
    y = plan.pair_y
    cell.box(ACTIV, -PAD // 2, y - plan.latch_half, PAD // 2, y + plan.latch_half)
    cell.both(ACTIV, 0, y - w_pair // 2, plan.node_u, y + w_pair // 2)
    cell.both(ACTIV, plan.node_u - PAD // 2, y - plan.latch_half, plan.node_u + PAD // 2, y + plan.latch_half)
    for u in (-plan.node_u, 0, plan.node_u):
        cell.contact(u, y)
    via_pad(cell, y)
    cell.both(METAL1, plan.ground_u - HALF, plan.latch_y, plan.ground_u + HALF, y)
    cell.both(METAL1, plan.ground_u - VIA // 2 - M1_END, y - BAR_HALF, plan.ground_u + VIA // 2 + M1_END,
              y + BAR_HALF)
    for u in (-plan.ground_u, plan.ground_u):
        cell.via(VIA1, u, y)
    end = plan.ground_u + VIA // 2 + M1_END
    cell.box(METAL2, -end, y - M2_WIDTH // 2, end, y + M2_WIDTH // 2)


def draw_swap(cell, plan):
    """Both sides of the common-centroid cell, where the node column and the line exchange nets."""
    node, line, jog = plan.node_u, plan.swap_u, plan.jog_u
    y = plan.latch_y

    # the column's net runs up to a pad on the upper line
    cell.both(METAL1, node - HALF, y - HALF - M1_END, node + HALF, plan.swap_m + HALF)
    cell.both(METAL1, line - HALF - M1_END, plan.swap_m - HALF, node + HALF, plan.swap_m + HALF)
    for sign in (-1, 1):
        line_pad(cell, plan, sign * line, plan.swap_m, sign)

    # the line's net turns out under the column in poly and rises to the upper column
    low = plan.run_qb - plan.line_width // 2
    cell.both(GATPOLY, plan.line_in + plan.line_width, low, jog + plan.line_width // 2, low + plan.line_width)
    cell.both(GATPOLY, jog - plan.line_width // 2, low, jog + plan.line_width // 2, plan.swap_p)
    cell.both(GATPOLY, jog - PAD // 2, plan.swap_p - PAD // 2, jog + PAD // 2, plan.swap_p + PAD // 2)
    for sign in (-1, 1):
        cell.contact(sign * jog, plan.swap_p)
    cell.both(METAL1, node - HALF, plan.swap_p - HALF - M1_END, jog + HALF, plan.swap_p + HALF + M1_END)
    cell.both(METAL1, node - HALF, plan.swap_p, node + HALF, plan.drain_y + HALF)


def draw_tracks(layout, plan):
    """Core cells reach the row and reset tracks through vias."""
    core = Shapes(layout, plan.cell_name + "_tracks")
    for sign in (-1, 1):
        core.via(VIA1, sign * plan.row_contact_u, plan.row_track)
        core.via(VIA1, sign * plan.reset_contact_u, plan.reset_contact)
    return core.cell


def draw_held(layout, plan):
    """Dummies tie their row and reset gates to the rails instead."""
    held = Shapes(layout, plan.cell_name + "_held")
    held.both(METAL1, plan.row_contact_u - HALF, 0, plan.row_contact_u + HALF, plan.row_contact)
    held.both(METAL1, plan.reset_contact_u - HALF, plan.reset_contact, plan.reset_contact_u + HALF, plan.height)
    return held.cell


def draw_unit(layout, plan):
    """The unit cell alone as its own top cell, wired as a core cell of the array, with its ports labelled."""
    unit = Shapes(layout, plan.cell_name)
    draw_cell(layout, plan, unit)
    unit.cell.insert(db.CellInstArray(draw_tracks(layout, plan).cell_index(), db.Trans()))
    half_width, height = plan.half_width, plan.height

    # well, implant and shield ends that the neighbouring cells give in the array
    unit.box(NWELL, -half_width - NW_ACT - NW_TAP, plan.nwell_bottom, half_width + NW_ACT + NW_TAP,
             height + TAP_HALF + NW_TAP)
    unit.box(PSD, -half_width - 2 * PSD_TAP, -TAP_HALF - PSD_TAP, half_width + 2 * PSD_TAP, TAP_HALF + PSD_TAP)
    unit.both(METAL1, half_width - HALF, height, half_width + HALF, height + RAIL_HALF)

    # ports
    unit.label(METAL1_LABEL, "VSS", 0, 0)
    unit.label(METAL1_LABEL, "VDDI", 0, height)
    unit.label(METAL2_LABEL, "RWL", 0, plan.row_track)
    unit.label(METAL2_LABEL, "RST", 0, plan.reset_contact)
    for name, sign in (("BL", 1), ("BLB", -1)):
        unit.label(METAL3_LABEL, name, sign * plan.bit_u, height // 2)
    return unit.cell


def placements(plan):
    """(grid row, grid column, transformation) of every cell of the 10 x 18 grid, dummies included."""
    width, height = 2 * plan.half_width, plan.height
    for row in range(ROWS + 2):
        for column in range(COLUMNS + 2):
            flipped, mirrored = row % 2 == 1, column % 2 == 1
            yield row, column, db.Trans(2 if mirrored else 0, flipped != mirrored, column * width + plan.half_width,
                                        (row + flipped) * height)


def via_stack(shapes, x, y):
    """A rail into its bus: two cuts of each via, on a Metal2 pad."""
    pitch = VIA + VIA_APART
    length = pitch + VIA + 2 * M1_END
    shapes.box(METAL2, x - length // 2, y - M2_WIDTH // 2, x + length // 2, y + M2_WIDTH // 2)
    for dx in (-pitch // 2, pitch - pitch // 2):
        shapes.via(VIA1, x + dx, y)
        shapes.via(VIA2, x + dx, y)


def draw_array(layout, plan):
    top = Shapes(layout, plan.array_name)
    unit = draw_cell(layout, plan).cell
    tracks, held = draw_tracks(layout, plan), draw_held(layout, plan)
    width, height = 2 * plan.half_width, plan.height
    grid_rows, grid_columns = ROWS + 2, COLUMNS + 2
    right, above = grid_columns * width, grid_rows * height

    # cells, odd rows flipped to share rails and odd columns mirrored
    for row, column, trans in placements(plan):
        tie = held if column in (0, grid_columns - 1) else tracks
        for child in (unit, tie):
            top.cell.insert(db.CellInstArray(child.cell_index(), trans))

    # wells and implant past the outer columns
    well = height - plan.nwell_bottom
    implant = (height - plan.psd_span[1], height - plan.psd_span[0])
    for edge, outward in ((0, -1), (right, 1)):
        for boundary in range(1, grid_rows, 2):
            y = boundary * height
            top.box(NWELL, edge, y - well, edge + outward * (NW_ACT + NW_TAP), y + well)
            for side in (-1, 1):
                top.box(PSD, edge, y + side * implant[0], edge + outward * PSD_ACT, y + side * implant[1])
        for boundary in range(0, grid_rows + 1, 2):
            y = boundary * height
            top.box(PSD, edge, y - TAP_HALF - PSD_TAP, edge + outward * 2 * PSD_TAP, y + TAP_HALF + PSD_TAP)

    # Supply buses on both sides, so that every rail is fed from both of its ends. The VSS buses are
    # joined in Metal2 and the VDDI buses in Metal3 above the array.
    bottom = EDGE_BELOW
    ground_join, supply_join = above + GROUND_JOIN, above + SUPPLY_JOIN
    ground_top = ground_join + JOIN_WIDTH // 2
    supply_top = supply_join + JOIN_WIDTH // 2
    sides = ((-1, 0), (1, right))
    for side, edge in sides:
        for offset, bus_top in ((GROUND_BUS, ground_top), (SUPPLY_BUS, supply_top)):
            x = edge + side * offset
            top.box(METAL3, x - BUS_WIDTH // 2, bottom, x + BUS_WIDTH // 2, bus_top)
    for name, offset in (("VSS", GROUND_BUS), ("VDDI", SUPPLY_BUS)):
        top.label(METAL3_LABEL, name, -offset, bottom + 100)
    for boundary in range(grid_rows + 1):
        offset, y = (GROUND_BUS if boundary % 2 == 0 else SUPPLY_BUS), boundary * height
        for side, edge in sides:
            x = edge + side * offset
            top.box(METAL1, edge, y - RAIL_HALF, x + side * BUS_WIDTH // 2, y + RAIL_HALF)
            via_stack(top, x, y)
    stub = BUS_WIDTH - 2 * METAL_VIA
    top.box(METAL2, -GROUND_BUS - stub // 2, ground_join - JOIN_WIDTH // 2, right + GROUND_BUS + stub // 2,
            ground_join + JOIN_WIDTH // 2)
    top.box(METAL3, -SUPPLY_BUS - BUS_WIDTH // 2, supply_join - JOIN_WIDTH // 2, right + SUPPLY_BUS + BUS_WIDTH // 2,
            supply_top)
    pitch = VIA + VIA_APART
    for x in (-GROUND_BUS, right + GROUND_BUS):
        for dx in (-pitch // 2, pitch - pitch // 2):
            for dy in (-pitch // 2, pitch - pitch // 2):
                top.via(VIA2, x + dx, ground_join + dy)

    # row and reset tracks; the dummy rows hold theirs at VSS and VDDI
    reset_x = right + RESET_BUS
    top.box(METAL3, reset_x - RESET_WIDTH // 2, bottom, reset_x + RESET_WIDTH // 2, above)
    top.label(METAL3_LABEL, "RST", reset_x, bottom + 100)
    for row in range(grid_rows):
        base, sign = ((row + 1) * height, -1) if row % 2 else (row * height, 1)
        row_y, reset_y = base + sign * plan.row_track, base + sign * plan.reset_contact
        if 1 <= row <= ROWS:
            top.box(METAL2, ROW_PORT, row_y - M2_WIDTH // 2, 0, row_y + M2_WIDTH // 2)
            top.label(METAL2_LABEL, f"RWL{row - 1}", ROW_PORT + 100, row_y)
            top.box(METAL2, right, reset_y - M2_WIDTH // 2, reset_x + RESET_WIDTH // 2, reset_y + M2_WIDTH // 2)
            top.via(VIA2, reset_x, reset_y)
        else:
            for offset, y in ((GROUND_BUS, row_y), (SUPPLY_BUS, reset_y)):
                top.box(METAL2, -offset - VIA // 2 - M1_END, y - M2_WIDTH // 2, 0, y + M2_WIDTH // 2)
                top.via(VIA2, -offset, y)

    # bit lines: the core columns leave at the bottom, the dummy columns rise into the VDDI join
    for column in range(grid_columns):
        centre = column * width + plan.half_width
        for name, side in (("BL", 1), ("BLB", -1)):
            x = centre + (-side if column % 2 else side) * plan.bit_u
            if column in (0, grid_columns - 1):
                top.box(METAL3, x - M2_WIDTH // 2, above, x + M2_WIDTH // 2, supply_join)
            else:
                top.box(METAL3, x - M2_WIDTH // 2, bottom, x + M2_WIDTH // 2, 0)
                top.label(METAL3_LABEL, f"{name}{column - 1}", x, bottom + 100)
    return top.cell


VARIANTS = {"id_array": (DEVICES, False), "id_array_cc": (DEVICES_CC, True)}


def plan_of(variant):
    devices, common_centroid = VARIANTS[variant]
    return CellPlan(devices, common_centroid)


def device_positions(variant="id_array"):
    """Gate centre in um, in the array's coordinates, of every MOS device of every core cell.

    Returns {(row, column): {device: (x, y)}}, where the core cell (row, column) is XR<row>C<column> of
    the array's netlist. The positions come from the same transformations that place the cells.
    """
    plan = plan_of(variant)
    devices = draw_cell(db.Layout(), plan).devices
    positions = {}
    for row, column, trans in placements(plan):
        if 1 <= row <= ROWS and 1 <= column <= COLUMNS:
            positions[row - 1, column - 1] = {
                name: ((trans * db.Point(u, y)).x / 1000, (trans * db.Point(u, y)).y / 1000)
                for name, (u, y) in devices.items()}
    return positions


def lever_arms(variant="id_array"):
    """Centroid of the Q-side pair device (XMN1 or its fingers) less that of the QB side (XMN2), in um."""
    arms = {}
    for cell, devices in device_positions(variant).items():
        sides = []
        for prefix in ("XMN1", "XMN2"):
            points = [xy for name, xy in devices.items() if name.startswith(prefix)]
            sides.append([sum(axis) / len(points) for axis in zip(*points)])
        arms[cell] = (sides[0][0] - sides[1][0], sides[0][1] - sides[1][1])
    return arms


def write(path, draw, plan):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, plan)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS of both arrays and of their unit cells alone.")
    parser.add_argument("folder", nargs="?", default="build/gds")
    args = parser.parse_args(argv)
    for variant in VARIANTS:
        plan = plan_of(variant)
        write(Path(args.folder, plan.array_name + ".gds"), draw_array, plan)
        write(Path(args.folder, plan.cell_name + ".gds"), draw_unit, plan)


if __name__ == "__main__":
    main()
