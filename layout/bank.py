# ------------------------------------------------------------------
# bank.py: drawn stage-2 bank of one path
# ------------------------------------------------------------------

import sys

import klayout.db as db

# ------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
LVTN    = (125, 44)
MET1PIN = (68, 16)
MET1TXT = (68, 5)
MET2PIN = (69, 16)
MET2TXT = (69, 5)

# ------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------

# Two rows of eleven columns mirror about y = 0: the positive side above,
# the negative side below. Columns are a dummy, caps 0 to 7, the read
# cap with its load, and a dummy.
PITCH   = 18.5
ROW_Y   = 1.6
COLUMNS = 11
CAPM_LO = 0.5
CAPM_HI = 11.5
CAPM_X0 = 3.75
CAPM_X1 = 14.75

# horizontal met1 buses, local y of their lower edges
BUS_VSS = 2.2
BUS_OUT = 3.4
BUS_VDD = 4.6
BUS_IN  = 7.6
BUS_W   = 0.4

# gate pads, local y of the contact centre
PAD_TOP    = 10.535
PAD_BOTTOM = 1.465

# local met1 lines between the buses, local y of their centres
LINE_MID   = 5.75
LINE_UPPER = 6.75

# column tracks on met2, local x of their centres
TRACK_PI    = 2.05
TRACK_PLATE = 6.1
TRACK_PO    = 7.5
TRACK_POB   = 12.85
TRACK_W     = 0.31

# device origins, local x of the diffusion's left edge
X_WRITE = 1.4
X_N     = 3.2
X_FOOT  = 6.4
X_P     = 9.35

# plate island in the channel, local y (below the row)
ISLAND_LO = -1.45
ISLAND_HI = -0.95

# source and drain strip beside a gate
SD = 0.4


# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

class Drawer:
    """Draws one column, in its own coordinates, into the top cell."""

    def __init__(self, layout, cell, x0, mirror):
        self.layout = layout
        self.cell = cell
        self.x0 = x0
        self.mirror = mirror

    def box(self, layer, x0, y0, x1, y1):
        if self.mirror:
            y0, y1 = -(y1 + ROW_Y), -(y0 + ROW_Y)
        else:
            y0, y1 = y0 + ROW_Y, y1 + ROW_Y
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(
            db.DBox(x0 + self.x0, y0, x1 + self.x0, y1))

    def label(self, layer, pin, text, x, y):
        self.box(pin, x - 0.07, y - 0.07, x + 0.07, y + 0.07)
        y = -(y + ROW_Y) if self.mirror else y + ROW_Y
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(x + self.x0, y)))


def square(d, layer, x, y, size):
    d.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def licon_column(d, x, y0, y1):
    """Diffusion contacts along a strip; returns the ends of its li."""
    count = int((y1 - y0 - 0.24 - 0.17) / 0.34) + 1
    span = (count - 1) * 0.34 + 0.17
    start = (y0 + y1 - span) / 2
    for k in range(count):
        d.box(LICON, x - 0.085, start + k * 0.34, x + 0.085, start + k * 0.34 + 0.17)
    return start - 0.08, start + span + 0.08


def mcon(d, x, y):
    square(d, MCON, x, y, 0.17)


def via1(d, x, y):
    square(d, VIA1, x, y, 0.15)
    d.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.box(MET2, x - 0.155, y - 0.16, x + 0.155, y + 0.16)


def li_to_met1(d, x, y):
    """An mcon on an li strip with its met1 landing."""
    mcon(d, x, y)
    d.box(MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def gate_pad(d, x, y):
    """Poly contact with its li and met1 landing, centred at (x, y)."""
    square(d, POLY, x, y, 0.37)
    square(d, LICON, x, y, 0.17)
    square(d, NPC, x, y, 0.37)
    d.box(LI, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    mcon(d, x, y)
    d.box(MET1, x - 0.13, y - 0.185, x + 0.13, y + 0.185)


def mos(d, x, y, w, l, fingers=1):
    """One transistor, or fingers sharing their drains, poly vertical.

    Returns the centres of the source and drain strips, left to right,
    and the gate spans.
    """
    length = SD * (fingers + 1) + l * fingers
    d.box(DIFF, x, y, x + length, y + w)
    strips, gates = [], []
    for k in range(fingers + 1):
        left = x + k * (SD + l)
        centre = left + SD / 2
        strips.append(centre)
        low, high = licon_column(d, centre, y, y + w)
        d.box(LI, centre - 0.085, low, centre + 0.085, high)
        if k < fingers:
            gate = (left + SD, left + SD + l)
            gates.append(gate)
            d.box(POLY, gate[0], y - 0.13, gate[1], y + w + 0.13)
    return strips, gates


def li_strip(d, x, y0, y1):
    d.box(LI, x - 0.085, y0, x + 0.085, y1)


def track(d, x, y0, y1):
    d.box(MET2, x - TRACK_W / 2, y0, x + TRACK_W / 2, y1)


def bus(d, y):
    d.box(MET1, 0.0, y, PITCH, y + BUS_W)


# ------------------------------------------------------------------
# Column parts
# ------------------------------------------------------------------

def mim(d, plate_vias):
    """The MIM of a column on the row's met3 sheet, and its top-plate vias."""
    d.box(CAPM, CAPM_X0, CAPM_LO, CAPM_X1, CAPM_HI)
    for x, y in plate_vias:
        square(d, VIA3, x, y, 0.2)


def sheet(d, left, right):
    d.box(MET3, left, CAPM_LO - 0.14, right, CAPM_HI + 0.14)


def plate_island(d, x):
    """Top plate taken down to met2 through an island in the channel."""
    d.box(MET3, x - 0.3, ISLAND_LO, x + 0.6, ISLAND_HI)
    centre = (ISLAND_LO + ISLAND_HI) / 2
    square(d, VIA2, x, centre, 0.2)
    square(d, VIA3, x + 0.4, centre, 0.2)
    d.box(MET4, x + 0.2, centre - 0.165, x + 0.6, CAPM_LO + 0.465)
    square(d, VIA3, x + 0.4, CAPM_LO + 0.3, 0.2)
    d.box(MET2, x - 0.155, centre - 0.185, x + 0.155, centre + 0.185)


def buses(d):
    for y in (BUS_VSS, BUS_OUT, BUS_VDD, BUS_IN):
        bus(d, y)


def taps(d):
    """Substrate tap on the left, well tap on the right, both strips."""
    d.box(TAP, 0.55, 2.0, 0.96, 10.0)
    d.box(PSDM, 0.425, 1.875, 1.085, 10.125)
    low, high = licon_column(d, 0.755, 2.0, 10.0)
    d.box(LI, 0.67, low, 0.84, high)
    li_to_met1(d, 0.755, BUS_VSS + BUS_W / 2)

    x = PITCH - 1.245
    d.box(TAP, x - 0.205, 2.0, x + 0.205, 10.0)
    d.box(NSDM, x - 0.33, 1.875, x + 0.33, 10.125)
    low, high = licon_column(d, x, 2.0, 10.0)
    d.box(LI, x - 0.085, low, x + 0.085, high)
    li_to_met1(d, x, BUS_VDD + BUS_W / 2)


def inverter(d, write):
    """Dynamic inverter with footer and header, and the write switch."""
    y_vss = BUS_VSS + BUS_W / 2
    y_out = BUS_OUT + BUS_W / 2
    y_vdd = BUS_VDD + BUS_W / 2
    y_in = BUS_IN + BUS_W / 2

    # implants and wells
    d.box(NSDM, 1.275, 1.875, 8.725, 10.125)
    d.box(LVTN, 1.25, 1.1, 8.78, 10.9)
    d.box(PSDM, 9.225, 1.875, 16.475, 10.125)
    d.box(NWELL, 9.16, 1.7, 17.7, 10.3)

    # write switch, drain on the row input, source on the plate
    if write:
        (drain, source), ((g0, g1),) = mos(d, X_WRITE, 6.0, 4.0, 0.5)
        d.box(POLY, g0, 10.0, g1, PAD_TOP + 0.185)
        gate_pad(d, TRACK_PI, PAD_TOP)
        via1(d, TRACK_PI, PAD_TOP)
        li_to_met1(d, drain, y_in)
        li_strip(d, source, 9.5, PAD_TOP + 0.165)
        li_to_met1(d, source, PAD_TOP)

    # inverter NMOS, two 6 um fingers with their sources on vss
    (source_a, foot, source_b), gates = mos(d, X_N, 4.0, 6.0, 0.75, fingers=2)
    for g0, g1 in gates:
        d.box(POLY, g0, 10.0, g1, PAD_TOP)
    d.box(POLY, gates[0][0], PAD_TOP - 0.185, gates[1][1], PAD_TOP + 0.185)
    gate_pad(d, foot, PAD_TOP)
    for x in (source_a, source_b):
        li_strip(d, x, y_vss - 0.15, 4.3)
        li_to_met1(d, x, y_vss)
    gate_n = foot

    # footer, two 8 um fingers on one drain, drain on the read node
    (foot_a, drain, foot_b), gates = mos(d, X_FOOT, 2.0, 8.0, 0.5, fingers=2)
    for g0, g1 in gates:
        d.box(POLY, g0, PAD_BOTTOM, g1, 2.0)
    d.box(POLY, gates[0][0], PAD_BOTTOM - 0.185, gates[1][1], PAD_BOTTOM + 0.185)
    gate_pad(d, TRACK_PO, PAD_BOTTOM)
    li_to_met1(d, drain, y_out)
    for x in (foot, foot_a, foot_b):
        li_to_met1(d, x, LINE_MID)
    d.box(MET1, foot - 0.115, LINE_MID - 0.15, foot_b + 0.115, LINE_MID + 0.15)

    # Header and PMOS stack in one diffusion of twelve 8 um fingers. Strips
    # run out, mid, upper, vdd, upper, mid, out and back again, so the
    # header (out to mid), the PMOS (mid to upper) and the stack's second
    # device (upper to vdd) each get four fingers.
    strips, gates = mos(d, X_P, 2.0, 8.0, 0.15, fingers=12)
    nets = ["out", "mid", "upper", "vdd", "upper", "mid", "out",
            "mid", "upper", "vdd", "upper", "mid", "out"]
    header = [0, 5, 6, 11]
    for k, (g0, g1) in enumerate(gates):
        if k in header:
            d.box(POLY, g0, PAD_BOTTOM, g1, 2.0)
        else:
            d.box(POLY, g0, 10.0, g1, PAD_TOP)
    d.box(POLY, gates[1][0], PAD_TOP - 0.185, gates[-2][1], PAD_TOP + 0.185)
    d.box(POLY, gates[header[0]][0], PAD_BOTTOM - 0.185,
          gates[header[-1]][1], PAD_BOTTOM + 0.185)
    gate_pad(d, strips[6], PAD_TOP)
    gate_pad(d, TRACK_POB, PAD_BOTTOM)
    rows = {"out": y_out, "vdd": y_vdd, "mid": LINE_MID, "upper": LINE_UPPER}
    for x, net in zip(strips, nets):
        li_to_met1(d, x, rows[net])
    for net, y in (("mid", LINE_MID), ("upper", LINE_UPPER)):
        xs = [x for x, name in zip(strips, nets) if name == net]
        d.box(MET1, xs[0] - 0.115, y - 0.15, xs[-1] + 0.115, y + 0.15)

    # gate wire of N and P, from the write switch source
    left = (2.5 if write else gate_n) - 0.145
    d.box(MET1, left, PAD_TOP - 0.16, strips[6] + 0.13, PAD_TOP + 0.16)


# ------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------

def cap_column(d):
    """Write switch and dynamic inverter under the cap's own MIM."""
    top = CAPM_HI + 0.5
    axis = -ROW_Y
    sheet(d, 0.0, PITCH)
    mim(d, [(TRACK_PLATE + 0.4, CAPM_LO + 0.3)])
    buses(d)
    taps(d)
    inverter(d, write=True)

    # pi, po and pob run through both rows
    track(d, TRACK_PI, axis, top)
    track(d, TRACK_PO, axis, top)
    via1(d, TRACK_PO, PAD_BOTTOM)
    track(d, TRACK_POB, axis, top)
    via1(d, TRACK_POB, PAD_BOTTOM)

    # plate down to the channel, up to the gate wire
    plate_island(d, TRACK_PLATE)
    track(d, TRACK_PLATE, ISLAND_LO + 0.065, PAD_TOP + 0.16)
    via1(d, TRACK_PLATE, PAD_TOP)


def load_column(d):
    """Self-biased load under the read-node MIM, gates on the load port."""
    top = CAPM_HI + 0.5
    sheet(d, 0.0, PITCH)
    mim(d, [(TRACK_PLATE + 0.4, CAPM_LO + 0.3)])
    buses(d)
    taps(d)
    inverter(d, write=False)

    # footer gate on vdd, header gate on vss
    track(d, TRACK_PO, PAD_BOTTOM - 0.16, BUS_VDD + BUS_W / 2 + 0.16)
    via1(d, TRACK_PO, PAD_BOTTOM)
    via1(d, TRACK_PO, BUS_VDD + BUS_W / 2)
    track(d, TRACK_POB, PAD_BOTTOM - 0.16, BUS_VSS + BUS_W / 2 + 0.16)
    via1(d, TRACK_POB, PAD_BOTTOM)
    via1(d, TRACK_POB, BUS_VSS + BUS_W / 2)

    # read-node plate onto the output bus, gate wire out to the load port
    plate_island(d, TRACK_PLATE)
    track(d, TRACK_PLATE, ISLAND_LO + 0.065, BUS_OUT + BUS_W / 2 + 0.16)
    via1(d, TRACK_PLATE, BUS_OUT + BUS_W / 2)
    track(d, TRACK_PLATE, PAD_TOP - 0.16, top)
    via1(d, TRACK_PLATE, PAD_TOP)


def dummy_column(d, outer):
    """Dummy MIM with both plates on the sheet, and the row-to-row straps.

    outer is the local x of the array's edge in this column (0 or PITCH).
    """
    axis = -ROW_Y
    left, right = (CAPM_LO - 0.14, PITCH) if outer == 0.0 else (0.0, PITCH - CAPM_LO + 0.14)
    sheet(d, left, right)
    d.box(MET3, 1.0, -0.5, PITCH - 1.0, CAPM_LO)
    mim(d, [(6.7, CAPM_LO + 0.3)])
    square(d, VIA3, 6.7, -0.2, 0.2)
    d.box(MET4, 6.5, -0.365, 6.9, CAPM_LO + 0.465)

    # supplies joined across the channel, sheet onto vss
    x_vss, x_vdd = 3.0, 4.5
    track(d, x_vss, axis, BUS_VSS + BUS_W / 2 + 0.16)
    via1(d, x_vss, BUS_VSS + BUS_W / 2)
    square(d, VIA2, x_vss, -0.2, 0.2)
    track(d, x_vdd, axis, BUS_VDD + BUS_W / 2 + 0.16)
    via1(d, x_vdd, BUS_VDD + BUS_W / 2)

    # buses end at the row's edge, where the ports are labelled
    x0, x1 = (CAPM_LO, PITCH) if outer == 0.0 else (0.0, PITCH - CAPM_LO)
    for y in (BUS_VSS, BUS_OUT, BUS_VDD, BUS_IN):
        d.box(MET1, x0, y, x1, y + BUS_W)


# ------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------

def bank():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bank")

    for mirror, net_in, net_out, net_load in (
            (False, "inp", "outn", "loadn"),
            (True, "inn", "outp", "loadp")):
        for column in range(COLUMNS):
            d = Drawer(layout, top, column * PITCH, mirror)
            if column in (0, COLUMNS - 1):
                dummy_column(d, 0.0 if column == 0 else PITCH)
            elif column == COLUMNS - 2:
                load_column(d)
                d.label(MET2TXT, MET2PIN, net_load, TRACK_PLATE, CAPM_HI + 0.3)
            else:
                cap_column(d)
                if not mirror:
                    index = column - 1
                    d.label(MET2TXT, MET2PIN, f"pi{index}", TRACK_PI, CAPM_HI + 0.3)
                    d.label(MET2TXT, MET2PIN, f"po{index}", TRACK_PO, CAPM_HI + 0.3)
                    d.label(MET2TXT, MET2PIN, f"pob{index}", TRACK_POB, CAPM_HI + 0.3)

        # row ports at the left edge
        d = Drawer(layout, top, 0.0, mirror)
        d.label(MET1TXT, MET1PIN, net_in, CAPM_LO + 0.3, BUS_IN + BUS_W / 2)
        d.label(MET1TXT, MET1PIN, net_out, CAPM_LO + 0.3, BUS_OUT + BUS_W / 2)
        if not mirror:
            d.label(MET1TXT, MET1PIN, "vdd", CAPM_LO + 0.3, BUS_VDD + BUS_W / 2)
            d.label(MET1TXT, MET1PIN, "vss", CAPM_LO + 0.3, BUS_VSS + BUS_W / 2)

    return layout


if __name__ == "__main__":
    bank().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bank.gds")
