# ----------------------------------------------------------------------
# layout/pump_chain.py
# Drawn layout of the two interleaved pump chains
# ----------------------------------------------------------------------
"""Write the pump_chain layout with klayout.db.

    $PYTHON_EXE layout/pump_chain.py build/gds/pump_chain.gds [picture.png]
"""

import sys

import klayout.db as db

# ---------------------------------------------------------------- layers
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ---------------------------------------------------------------- sizes
# Pump and boost units as in the schematics. A single unit has the
# capacitance of the pair, area and perimeter terms of the kit's model.
PAIR_PUMP = 41.6
SINGLE_PUMP = 29.37
PAIR_BOOST = 7.55
SINGLE_BOOST = 5.29
OUTPUT_BOOST = 5.25
LOW_STAGES = 4

W_TRANSFER = 10.0
W_AUX = 1.0
W_PRECHARGE = 6.0

# A phase bus carries 29 mA peak and 3.0 mA RMS (ph1 at ff_hot, extracted
# chain driven by the clock generator, VHV held at 7.2 V), and each half
# about half of that. 5 um of met4 keeps the drop along a half under
# 30 mV at the peak, far inside the kit's 14.9 mA/um RMS.
BUS_WIDTH = 5.0
BUS_GAP = 1.5
PUMP_STRAP = 3.0

# ---------------------------------------------------------------- tile plan
# x from the outer edge of chain A toward the phase buses, y from the
# bottom of a tile. The chain B tiles are mirror images about the centre.
VSS_TRUNK = (0.5, 2.5)
VDD_TRUNK = (3.0, 5.0)
LINK = (5.5, 6.5)
STACK = (8.0, 10.4)
BOOST_X = 8.0
CAP_X = 20.0
Y0 = 6.5
PRECHARGE_X = CAP_X + 2.0
ISLAND_X = PRECHARGE_X + 1.21 + 3.0 + 0.6
CHANNEL_X = 108.0
CENTRE_X = CHANNEL_X + 2.0 + 3 * (BUS_WIDTH + BUS_GAP) + BUS_WIDTH + 1.0
TILE_GAP = 2.0


def bus_x(position):
    left = CHANNEL_X + 2.0 + (position - 1) * (BUS_WIDTH + BUS_GAP)
    return left, left + BUS_WIDTH


# Bus positions from the capacitors toward the centre. Chain B sees its
# mirror image, so its positions carry ph2, ph1, ph3, ph4.
BUS_A = {"ph1": 1, "ph2": 2, "ph4": 3, "ph3": 4}
BUS_B = {"ph2": 1, "ph1": 2, "ph3": 3, "ph4": 4}


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """An array of square cuts centred in the box."""
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        sx = x1 + (x2 - x1 - (nx - 1) * pitch - size) / 2
        sy = y1 + (y2 - y1 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x = round((sx + i * pitch) * 200) / 200
                y = round((sy + j * pitch) * 200) / 200
                self.box(layer, x, y, x + size, y + size)

    # ------------------------------------------------------------ vias
    def via1(self, x1, y1, x2, y2):
        self.box("met1", x1, y1, x2, y2)
        self.box("met2", x1, y1, x2, y2)
        self.cuts("via1", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.15, 0.32)

    def via2(self, x1, y1, x2, y2):
        self.box("met2", x1, y1, x2, y2)
        self.box("met3", x1, y1, x2, y2)
        self.cuts("via2", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.2, 0.4)

    def via3(self, x1, y1, x2, y2):
        self.box("met3", x1, y1, x2, y2)
        self.box("met4", x1, y1, x2, y2)
        self.cuts("via3", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.2, 0.4)

    # ------------------------------------------------------------ devices
    def contact_strip(self, x, y1, y2):
        """li and met1 over a column of diffusion contacts centred on x."""
        self.box("li", x - 0.085, y1 - 0.02, x + 0.085, y2 + 0.02)
        self.cuts("licon", x - 0.085, y1 + 0.155, x + 0.085, y2 - 0.155, 0.17, 0.34)
        self.cuts("mcon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, 0.17, 0.36)

    def nfet(self, x, y, width, gate_on_top=True):
        """nfet_g5v0d10v5, l=0.5, gate along y, one contact at either end.

        Returns the x of the left and right contact columns.
        """
        self.box("diff", x - 0.54, y, x + 0.54, y + width)
        self.box("poly", x - 0.25, y - 0.44, x + 0.25, y + width + 0.44)
        left, right = x - 0.395, x + 0.395
        self.contact_strip(left, y, y + width)
        self.contact_strip(right, y, y + width)
        if gate_on_top:
            head = y + width + 0.19
            pad = (y + width + 0.16, y + width + 0.50)
        else:
            head = y - 0.36
            pad = (y - 0.50, y - 0.16)
        self.box("licon", x - 0.085, head, x + 0.085, head + 0.17)
        self.box("npc", x - 0.185, head - 0.1, x + 0.185, head + 0.27)
        self.box("li", x - 0.25, head, x + 0.25, head + 0.17)
        self.box("mcon", x - 0.085, head, x + 0.085, head + 0.17)
        self.via1(x - 0.16, pad[0], x + 0.16, pad[1])
        return left, right

    def tap_ring(self, x1, y1, x2, y2, width, implant):
        """Tap ring whose tap is the given box edge inward by width."""
        sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                 (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
        for sx1, sy1, sx2, sy2 in sides:
            self.box("tap", sx1, sy1, sx2, sy2)
            self.box(implant, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
        half = width / 2
        cx1, cy1, cx2, cy2 = x1 + half, y1 + half, x2 - half, y2 - half
        for sx1, sy1, sx2, sy2 in [(cx1, cy1, cx2, cy1), (cx1, cy2, cx2, cy2),
                                   (cx1, cy1, cx1, cy2), (cx2, cy1, cx2, cy2)]:
            self.box("li", sx1 - 0.085, sy1 - 0.085, sx2 + 0.085, sy2 + 0.085)
        self.cuts("licon", cx1 + 0.3, cy1 - 0.085, cx2 - 0.3, cy1 + 0.085, 0.17, 0.5)
        self.cuts("licon", cx1 + 0.3, cy2 - 0.085, cx2 - 0.3, cy2 + 0.085, 0.17, 0.5)
        self.cuts("licon", cx1 - 0.085, cy1 + 0.3, cx1 + 0.085, cy2 - 0.3, 0.17, 0.5)
        self.cuts("licon", cx2 - 0.085, cy1 + 0.3, cx2 + 0.085, cy2 - 0.3, 0.17, 0.5)
        return cx1, cy1, cx2, cy2

    # ------------------------------------------------------------ capacitors
    def mim(self, x, y, side, tab=None):
        """One cap_mim_m3_1 unit, capm corner at (x, y).

        tab adds a strip of bottom plate on that side ("n" or "e"),
        1.4 um deep, for a via3 column from the next unit's top plate.
        Returns the box of the top plate.
        """
        self.box("capm", x, y, x + side, y + side)
        x1, y1, x2, y2 = x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2
        if tab == "e":
            x2 = x + side + 1.4
        if tab == "n":
            y2 = y + side + 1.4
        self.box("met3", x1, y1, x2, y2)
        top = (x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)
        self.box("met4", *top)
        pitch = 2.0 if side > 10 else 0.8
        self.cuts("via3", x + 0.4, y + 0.4, x + side - 0.4, y + side - 0.4, 0.2, pitch)
        if tab == "e":
            self.cuts("via3", x + side + 0.6, y + 0.4, x + side + 0.8, y + side - 0.4, 0.2, 0.4)
        if tab == "n":
            self.cuts("via3", x + 0.4, y + side + 0.6, x + side - 0.4, y + side + 0.8, 0.2, 0.4)
        return top


# ---------------------------------------------------------------- island
def island(draw):
    """Transfer and auxiliary devices in their own p-well over deep n-well.

    Returns the y of the lines that leave it: gate, in and out.
    """
    y0 = Y0
    left = ISLAND_X
    tap_x = left + 1.03 + 1.0 + 0.185
    transfer_x = tap_x + 0.185 + 1.0 + 0.54
    aux_x = transfer_x + 2.08
    right = aux_x + 0.54 + 1.0 + 1.03
    bottom, top = y0 - 2.63, y0 + W_TRANSFER + 2.63

    # deep n-well, its n-well ring and the ring tap
    draw.box("dnwell", left, bottom, right, top)
    draw.box("nwell", left - 0.6, bottom - 0.6, right + 0.6, bottom + 1.03)
    draw.box("nwell", left - 0.6, top - 1.03, right + 0.6, top + 0.6)
    draw.box("nwell", left - 0.6, bottom - 0.6, left + 1.03, top + 0.6)
    draw.box("nwell", right - 1.03, bottom - 0.6, right + 0.6, top + 0.6)
    draw.box("hvi", left - 0.8, bottom - 0.8, right + 0.8, top + 0.8)
    cx1, cy1, cx2, cy2 = draw.tap_ring(left - 0.215, bottom - 0.215,
                                       right + 0.215, top + 0.215, 0.37, "nsdm")
    for x1, y1, x2, y2 in [(cx1, cy1, cx2, cy1), (cx1, cy2, cx2, cy2),
                           (cx1, cy1, cx1, cy2), (cx2, cy1, cx2, cy2)]:
        draw.cuts("mcon", x1 - 0.085 + 0.3 * (x1 != x2), y1 - 0.085 + 0.3 * (y1 != y2),
                  x2 + 0.085 - 0.3 * (x1 != x2), y2 + 0.085 - 0.3 * (y1 != y2), 0.17, 0.5)
        draw.box("met1", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)

    # p-well tap, tied to the ring at the bottom
    draw.box("tap", tap_x - 0.185, y0, tap_x + 0.185, y0 + W_TRANSFER)
    draw.box("psdm", tap_x - 0.31, y0 - 0.125, tap_x + 0.31, y0 + W_TRANSFER + 0.125)
    draw.contact_strip(tap_x, y0, y0 + W_TRANSFER)
    draw.box("met1", tap_x - 0.16, cy1, tap_x + 0.16, y0 + W_TRANSFER)

    # transfer and auxiliary devices share their implants
    draw.box("nsdm", transfer_x - 0.665, y0 - 0.125, aux_x + 0.665, y0 + W_TRANSFER + 0.125)
    draw.box("hvntm", transfer_x - 0.725, y0 - 0.185, aux_x + 0.725, y0 + W_TRANSFER + 0.185)
    source, drain = draw.nfet(transfer_x, y0, W_TRANSFER, gate_on_top=True)
    aux_drain, aux_source = draw.nfet(aux_x, y0, W_AUX, gate_on_top=False)

    gate_y = (y0 + W_TRANSFER + 0.15, y0 + W_TRANSFER + 0.65)
    out_y = (y0 - 0.6, y0 - 0.1)
    in_y = (y0 + 2.75, y0 + 3.25)

    # source to the ring, drain to the out line
    draw.box("met1", source - 0.16, cy1, source + 0.16, y0 + W_TRANSFER)
    draw.box("met1", drain - 0.16, out_y[0], drain + 0.16, y0 + W_TRANSFER)
    draw.via1(drain - 0.16, out_y[0], drain + 0.16, out_y[1])

    # auxiliary drain up to the gate line, source up to the ring
    draw.box("met1", aux_drain - 0.16, y0, aux_drain + 0.16, gate_y[1])
    draw.via1(aux_drain - 0.16, gate_y[0], aux_drain + 0.16, gate_y[1])
    draw.box("met1", aux_source - 0.16, y0, aux_source + 0.16, cy2)

    # lines toward the stacks on the left
    draw.box("met2", STACK[0], gate_y[0], aux_drain + 0.16, gate_y[1])
    draw.box("met2", LINK[0], out_y[0], aux_x + 0.16, out_y[1])
    draw.via1(cx1 - 0.2, in_y[0], cx1 + 0.2, in_y[1])
    return gate_y, in_y, out_y


# ---------------------------------------------------------------- precharge
def precharge(draw, out_y):
    y0 = Y0
    x = PRECHARGE_X
    draw.box("nsdm", x - 0.665, y0 - 0.125, x + 0.665, y0 + W_PRECHARGE + 0.125)
    draw.box("hvntm", x - 0.725, y0 - 0.185, x + 0.725, y0 + W_PRECHARGE + 0.185)
    source, drain = draw.nfet(x, y0, W_PRECHARGE, gate_on_top=True)
    ring = (x - 1.21, y0 - 1.11, x + 1.21, y0 + W_PRECHARGE + 1.11)
    cx1, cy1, cx2, cy2 = draw.tap_ring(*ring, 0.29, "psdm")
    draw.box("hvi", ring[0] - 0.185, ring[1] - 0.185, ring[2] + 0.185, ring[3] + 0.185)

    # source and gate to vdd, drain down to the out line
    pad_y = (y0 + W_PRECHARGE + 0.16, y0 + W_PRECHARGE + 0.50)
    draw.box("met1", source - 0.16, y0, source + 0.16, pad_y[1])
    draw.box("met1", source - 0.16, pad_y[0], x + 0.16, pad_y[1])
    draw.box("met1", VDD_TRUNK[0], pad_y[0], x, pad_y[1])
    draw.via1(VDD_TRUNK[0], pad_y[0] - 0.1, VDD_TRUNK[1], pad_y[1] + 0.1)
    draw.box("met1", drain - 0.16, out_y[0], drain + 0.16, y0 + W_PRECHARGE)
    draw.via1(drain - 0.16, out_y[0], drain + 0.16, out_y[1])

    # guard ring to vss along its bottom side
    draw.cuts("mcon", cx1 + 0.3, cy1 - 0.085, cx2 - 0.3, cy1 + 0.085, 0.17, 0.5)
    vss_y = (y0 - 1.15, y0 - 0.8)
    draw.box("met1", VSS_TRUNK[0], vss_y[0], cx2 + 0.2, vss_y[1])
    draw.via1(VSS_TRUNK[0], vss_y[0] - 0.1, VSS_TRUNK[1], vss_y[1] + 0.1)


# ---------------------------------------------------------------- stacks
def stack_to_met2(draw, y1, y2):
    """met4 down to met2 at the stack column."""
    draw.via3(STACK[0], y1, STACK[1], y2)
    draw.via2(STACK[0], y1, STACK[1], y2)


def boost_line(draw, tab_x, y, bus):
    """Boost strap on met2 from a bottom-plate tab to its phase bus."""
    draw.via2(tab_x, y - 0.5, tab_x + 1.0, y + 0.5)
    left, right = bus_x(bus)
    draw.box("met2", tab_x, y - 0.5, right, y + 0.5)
    draw.via2(left, y - 1.0, right, y + 1.0)
    draw.via3(left, y - 1.0, right, y + 1.0)


def pump_strap(draw, plate_x, y, bus):
    left, right = bus_x(bus)
    draw.box("met3", plate_x, y - PUMP_STRAP / 2, right, y + PUMP_STRAP / 2)
    draw.via3(left, y - PUMP_STRAP / 2, right, y + PUMP_STRAP / 2)


# ---------------------------------------------------------------- tiles
def stage_tile(draw, single, pump_bus, boost_bus):
    """One pump stage. Returns its height."""
    pump = SINGLE_PUMP if single else PAIR_PUMP
    height = pump + 3.0
    gate_y, in_y, out_y = island(draw)
    precharge(draw, out_y)
    draw.box("met2", LINK[0], in_y[0], ISLAND_X - 0.03 + 0.2, in_y[1])

    # pump capacitor, out at the top plate of the unit nearest the devices
    out_plate = draw.mim(CAP_X, 1.5, pump, tab=None if single else "e")
    draw.box("met4", STACK[0], Y0 - 1.1, out_plate[0] + 0.1, Y0 + 0.4)
    stack_to_met2(draw, Y0 - 1.1, Y0 + 0.4)
    if single:
        plate_right = CAP_X + pump + 0.2
    else:
        second = CAP_X + pump + 2.8
        mid_plate = draw.mim(second, 1.5, pump)
        draw.box("met4", CAP_X + pump + 0.435, mid_plate[1], mid_plate[0] + 0.1, mid_plate[3])
        plate_right = second + pump + 0.2
    pump_strap(draw, plate_right - 0.1, height / 2, pump_bus)

    # boost capacitor in the column beside the stacks
    boost = SINGLE_BOOST if single else PAIR_BOOST
    base = Y0 + 13.5
    gate_plate = draw.mim(BOOST_X, base, boost, tab=None if single else "n")
    draw.box("met4", STACK[0], gate_y[0] - 0.5, STACK[1], gate_plate[1] + 0.1)
    stack_to_met2(draw, gate_y[0] - 0.5, gate_y[1] + 0.5)
    if single:
        top_unit = base
    else:
        top_unit = base + boost + 2.8
        mid_plate = draw.mim(BOOST_X, top_unit, boost)
        draw.box("met4", mid_plate[0], base + boost + 0.435, mid_plate[2], mid_plate[1] + 0.1)
    draw.box("met3", BOOST_X + boost, top_unit - 0.2, BOOST_X + boost + 1.6, top_unit + boost + 0.2)
    boost_line(draw, BOOST_X + boost + 0.5, top_unit + boost / 2, boost_bus)
    return height


def output_tile(draw, boost_bus):
    """Output transfer device with its stack of three boost units."""
    gate_y, in_y, out_y = island(draw)
    draw.box("met2", LINK[0], in_y[0], ISLAND_X - 0.03 + 0.2, in_y[1])
    side = OUTPUT_BOOST
    base = Y0 + 13.5
    pitch = side + 2.8
    gate_plate = draw.mim(BOOST_X, base, side, tab="n")
    draw.box("met4", STACK[0], gate_y[0] - 0.5, STACK[1], gate_plate[1] + 0.1)
    stack_to_met2(draw, gate_y[0] - 0.5, gate_y[1] + 0.5)
    middle = draw.mim(BOOST_X, base + pitch, side, tab="n")
    draw.box("met4", middle[0], base + side + 0.435, middle[2], middle[1] + 0.1)
    upper = draw.mim(BOOST_X, base + 2 * pitch, side)
    draw.box("met4", upper[0], base + pitch + side + 0.435, upper[2], upper[1] + 0.1)
    draw.box("met3", BOOST_X + side, base + 2 * pitch - 0.2, BOOST_X + side + 1.6,
             base + 2 * pitch + side + 0.2)
    boost_line(draw, BOOST_X + side + 0.5, base + 2 * pitch + side / 2, boost_bus)
    return base + 2 * pitch + side + 1.5


# ---------------------------------------------------------------- chain
def build(layout):
    top = layout.create_cell("pump_chain")
    tiles = {}

    def tile(name, maker):
        if name not in tiles:
            cell = layout.create_cell(name)
            tiles[name] = (cell, maker(Drawing(layout, cell)))
        return tiles[name]

    # Odd stages of chain A pump on ph1 and boost on ph4, even ones on
    # ph2 and ph3; chain B in antiphase. Bus positions are the same for a
    # stage of A and its mirror in B, which keeps their strays equal.
    plan = []
    for stage in range(1, 9):
        single = stage <= LOW_STAGES
        odd = stage % 2 == 1
        pump_pos = BUS_A["ph1"] if odd else BUS_A["ph2"]
        boost_pos = BUS_A["ph4"] if odd else BUS_A["ph3"]
        name = f"stage_{'single' if single else 'pair'}_{pump_pos}{boost_pos}"
        plan.append(tile(name, lambda d, s=single, p=pump_pos, b=boost_pos:
                         stage_tile(d, s, p, b)))
    plan.append(tile("stage_output", lambda d: output_tile(d, BUS_A["ph4"])))

    draw = Drawing(layout, top)
    mirror = db.DTrans(db.DTrans.M90, db.DVector(2 * CENTRE_X, 0))
    y = 0.0
    positions = []
    for cell, height in plan:
        y -= height + TILE_GAP
        positions.append((y, height))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, y))))
        top.insert(db.DCellInstArray(cell.cell_index(), mirror * db.DTrans(db.DVector(0, y))))
    bottom = y

    def both(layer, x1, y1, x2, y2):
        draw.box(layer, x1, y1, x2, y2)
        draw.box(layer, 2 * CENTRE_X - x2, y1, 2 * CENTRE_X - x1, y2)

    # links from each out line to the next in line, and vdd into stage 1
    for (y_upper, _), (y_lower, _) in zip(positions, positions[1:]):
        both("met2", LINK[0], y_lower + Y0 + 2.75, LINK[1], y_upper + Y0 - 0.1)
    first = positions[0][0]
    both("met2", VDD_TRUNK[0], first + Y0 + 2.75, LINK[1], first + Y0 + 3.25)

    # supply trunks, joined above the chains
    summit = 2.0
    floor = bottom - 22.0
    both("met2", VSS_TRUNK[0], floor, VSS_TRUNK[1], summit + 4.0)
    both("met2", VDD_TRUNK[0], floor, VDD_TRUNK[1], summit + 1.5)
    draw.box("met2", VDD_TRUNK[0], summit, 2 * CENTRE_X - VDD_TRUNK[0], summit + 1.5)
    draw.box("met1", VSS_TRUNK[0], summit + 2.5, 2 * CENTRE_X - VSS_TRUNK[0], summit + 4.0)
    for x1, x2 in [VSS_TRUNK, (2 * CENTRE_X - VSS_TRUNK[1], 2 * CENTRE_X - VSS_TRUNK[0])]:
        draw.via1(x1, summit + 2.5, x2, summit + 4.0)

    # output: both out lines down to one vhv strap
    last = positions[-1][0]
    vhv_y = (bottom - 4.0, bottom - 2.5)
    both("met2", LINK[0], vhv_y[0], LINK[1], last + Y0 - 0.1)
    draw.box("met2", LINK[0], vhv_y[0], 2 * CENTRE_X - LINK[0], vhv_y[1])

    # phase buses, each half joined to its partner below the chains
    strap_y = bottom - 8.0
    for phase in ("ph1", "ph2", "ph3", "ph4"):
        a_left, a_right = bus_x(BUS_A[phase])
        b_left, b_right = bus_x(BUS_B[phase])
        b_left, b_right = 2 * CENTRE_X - b_right, 2 * CENTRE_X - b_left
        y1, y2 = strap_y - 3.0, strap_y
        draw.box("met4", a_left, floor, a_right, 0.0)
        draw.box("met4", b_left, y1, b_right, 0.0)
        draw.box("met3", a_left, y1, b_right, y2)
        draw.via3(a_left, y1, a_right, y2)
        draw.via3(b_left, y1, b_right, y2)
        draw.label("met4", phase, (a_left + a_right) / 2, floor + 1.0)
        strap_y -= 4.5

    # ports
    draw.label("met2", "vhv", CENTRE_X, (vhv_y[0] + vhv_y[1]) / 2)
    draw.label("met2", "vdd", sum(VDD_TRUNK) / 2, floor + 1.0)
    draw.label("met2", "vss", sum(VSS_TRUNK) / 2, floor + 1.0)
    return top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pump_chain.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout)
    layout.write(out)
    if len(sys.argv) > 2:
        picture(out, sys.argv[2])


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 640)


if __name__ == "__main__":
    main()
