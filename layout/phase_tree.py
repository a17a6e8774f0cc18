import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
RPM = (86, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# RULES, um
CUT = 0.17            # licon and mcon
PITCH = 0.43          # contact to contact across one gate
SIDE = 0.145          # diffusion beyond the outer contact centre
WELL_TO_NDIFF = 0.34
WELL_OVER_PDIFF = 0.18
RES_SPACE = 0.53      # high-resistance poly to any diffusion, with the implant margin

# ROW FRAME, P half; the N half is its mirror image about y = 0
N_EDGE = 0.49         # nfets grow up from here, clear of the substrate tap
TRACK = 2.27          # in, mid and out
KEEP = 2.79           # keeper gates, fed across the centre
P_TOP = 5.87
N_TOP = 1.79          # widest nfet and pfet against the gap
P_BOTTOM = 3.27
HALF = 6.36           # the vdd rail and the row boundary
RAIL = 0.25

# STAGE CELL, x positions
INV1 = 0.3
KEEP1 = 1.72
ZONE = 2.815          # inner varactor zone, clear of both wells
INV2 = 7.05
KEEP2 = 8.47
OUTVAR = 9.315
RESISTOR = 11.41
WIDTH = 12.935
LOW_PAD = 4.8
LOW_UNIT = 2.75      # the lower P unit clears the N unit's contact
LOCAL = 4.4           # vctrl or the local node, above both nfet rows
CROSS = 0.23          # offset of a crossing riser from its keeper's gate contact

# GAP BETWEEN COLUMNS
GAP = 3.2
LOAD = 0.45
RISER_P = 0.4       # P and N risers far apart, since twins switch in opposition
RISER_N = 2.6
EDGE = 3.1
PASS = 5.3            # leaf run over the tap column, on metal 3


def nm(value):
    return int(round(value * 1000))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def cuts(start, stop, pitch, size=CUT):
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2, 0.01)
    return [snap(first + i * pitch) for i in range(count)]


# NETLIST
def read_subckts(*paths):
    subckts = {}
    name = None
    for path in paths:
        for line in open(path):
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                subckts[name] = {"ports": words[2:], "devices": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                params = dict(re.findall(r"(\w+)=([\d.e+-]+)", line))
                nets = [word for word in words[1:] if "=" not in word]
                subckts[name]["devices"].append({
                    "name": words[0], "nets": nets[:-1], "model": nets[-1],
                    "w": float(params.get("w", 0)), "l": float(params.get("l", 0))})
    return subckts


def sizes(subckt):
    """Device sizes by role, so that the drawing follows the schematic."""
    found = {}
    for device in subckt["devices"]:
        found[device["name"][1:]] = (device["w"], device["l"])
    return found


# DRAWING
class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(
            db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))


class Half:
    """Draws in one half of a cell, with y mirrored for the N half."""

    def __init__(self, cell, sign):
        self.cell = cell
        self.sign = sign

    def box(self, layer, x0, y0, x1, y1):
        self.cell.box(layer, x0, self.sign * y0, x1, self.sign * y1)

    def square(self, layer, x, y, size):
        self.cell.square(layer, x, self.sign * y, size)


def via1(target, x, y):
    target.square(VIA1, x, y, 0.15)
    target.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    target.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(target, x, y):
    target.square(VIA2, x, y, 0.2)
    target.box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    target.box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def mcon(target, x, y):
    target.square(MCON, x, y, CUT)
    target.box(MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def poly_contact(target, x, y):
    target.box(POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    target.square(LICON, x, y, CUT)
    target.square(NPC, x, y, 0.37)
    target.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    mcon(target, x, y)


def contact_column(target, x, y0, y1):
    for y in cuts(y0 + 0.06, y1 - 0.06, 0.34):
        target.square(LICON, x, y, CUT)
    top = cuts(y0 + 0.06, y1 - 0.06, 0.34)
    target.box(LI, x - 0.085, top[0] - 0.085 - 0.08, x + 0.085, top[-1] + 0.085 + 0.08)


def fet_row(half, x0, fingers, y0, y1, length=0.15):
    """Diffusion with fingers gates, contacts at x0 + k * pitch. Returns the contact x positions."""
    pitch = length + 2 * 0.055 + CUT
    xs = [snap(x0 + k * pitch) for k in range(fingers + 1)]
    half.box(DIFF, xs[0] - SIDE, y0, xs[-1] + SIDE, y1)
    for x in xs:
        contact_column(half, x, y0, y1)
    for k in range(fingers):
        gate = (xs[k] + xs[k + 1]) / 2
        half.box(POLY, gate - length / 2, y0 - 0.13, gate + length / 2, y1 + 0.13)
    return xs


def inverter(half, x0, fingers, wn, wp, gate_y):
    """nfet and pfet on one poly, drains joined on li1 across the gap, sources to the rails."""
    # Both devices sit against the gap, so that a narrow inverter keeps its
    # drain strip and its gate short; only the sources run out to the rails.
    n_bottom, n_top = N_TOP - wn, N_TOP
    p_bottom, p_top = P_BOTTOM, P_BOTTOM + wp
    xs = fet_row(half, x0, fingers, n_bottom, n_top)
    fet_row(half, x0, fingers, p_bottom, p_top)
    gates = [(xs[k] + xs[k + 1]) / 2 for k in range(fingers)]
    for gate in gates:
        half.box(POLY, gate - 0.075, n_top, gate + 0.075, p_bottom)
    for k, x in enumerate(xs):
        if k % 2 == 0:
            half.box(LI, x - 0.085, 0.0, x + 0.085, n_bottom + 0.2)
            half.box(LI, x - 0.085, p_top - 0.2, x + 0.085, HALF)
        else:
            half.box(LI, x - 0.085, n_bottom + 0.1, x + 0.085, p_top - 0.1)
    # the gate contact sits over the first source, which stays clear of the gap
    half.box(POLY, xs[0] - 0.075, gate_y - 0.075, gates[-1] + 0.075, gate_y + 0.075)
    poly_contact(half, xs[0], gate_y)
    return xs


def implants(half, x0, x1):
    """nsdm over the nfet row, psdm over the pfet row, and the well with its tap, for one device section."""
    half.box(NSDM, x0 - 0.125, N_EDGE - 0.125, x1 + 0.125, 2.53)
    half.box(PSDM, x0 - 0.125, 2.53, x1 + 0.125, P_TOP + 0.145)
    half.box(NWELL, x0 - WELL_OVER_PDIFF, 3.09, x1 + WELL_OVER_PDIFF, HALF + 0.4)
    half.box(TAP, x0, HALF - 0.22, x1, HALF + 0.22)
    half.box(NSDM, x0 - 0.125, P_TOP + 0.145, x1 + 0.125, HALF + 0.345)
    taps(half, x0, x1, HALF)


def taps(half, x0, x1, y):
    # cuts stay 0.1 um inside the ends, so that rows of abutting cells keep their spacing
    for x in cuts(x0 + 0.1, x1 - 0.1, 0.34):
        half.square(LICON, x, y, CUT)
    half.box(LI, x0, y - 0.165, x1, y + 0.165)
    for x in cuts(x0 + 0.1, x1 - 0.1, 0.36):
        half.square(MCON, x, y, CUT)


def substrate_taps(cell, x0, x1, implant=None):
    # Unless told otherwise, psdm reaches 0.125 um past both ends of the tap
    # (psd.5a), also where the tap abuts its neighbour's: any cell may end a row.
    cell.box(TAP, x0, -0.22, x1, 0.22)
    low, high = implant or (x0 - 0.125, x1 + 0.125)
    cell.box(PSDM, low, -0.345, high, 0.345)
    taps(cell, x0, x1, 0.0)


def rails(cell, width):
    cell.box(MET1, 0, -RAIL, width, RAIL)
    for sign in (1, -1):
        cell.box(MET1, 0, sign * HALF - RAIL, width, sign * HALF + RAIL)
        cell.box(MET2, 0, sign * HALF - RAIL, width, sign * HALF + RAIL)


# STAGE CELL
def stage_cell(layout, name, devices, lag, resistor):
    """One stage of either type; the lead stage's devices come with the lag's sizes, so that both share the lag's wiring."""
    cell = Cell(layout, name)
    rails(cell, WIDTH)
    substrate_taps(cell, 0.0, KEEP1 + PITCH + SIDE)
    substrate_taps(cell, INV2 - SIDE, RESISTOR - RES_SPACE, (INV2 - SIDE - 0.125, WIDTH))
    n1, p1 = devices["n1p"][0], devices["p1p"][0]
    n2, p2 = devices["n2p"][0], devices["p2p"][0]
    kn_out, kp_out = devices["kn2"][0], devices["kp2"][0]
    kn_mid, kp_mid = devices["kn4"][0], devices["kp4"][0]
    for sign in (1, -1):
        half = Half(cell, sign)

        # INPUT SECTION
        inv1 = inverter(half, INV1, 2, n1 / 2, p1 / 2, TRACK)
        keep1 = inverter(half, KEEP1, 1, kn_mid, kp_mid, KEEP)
        implants(half, inv1[0] - SIDE, keep1[-1] + SIDE)
        mcon(half, inv1[1], TRACK)
        mcon(half, keep1[1], TRACK)

        # OUTPUT SECTION
        inv2 = inverter(half, INV2, 2, n2 / 2, p2 / 2, TRACK)
        keep2 = inverter(half, KEEP2, 1, kn_out, kp_out, KEEP)
        implants(half, inv2[0] - SIDE, keep2[-1] + SIDE)
        mcon(half, inv2[1], TRACK)
        mcon(half, keep2[1], TRACK)

        # SIGNAL TRACKS
        half.box(MET1, 0, TRACK - 0.16, inv1[0] + 0.145, TRACK + 0.16)
        half.box(MET1, inv1[1] - 0.145, TRACK - 0.16, inv2[0] + 0.145, TRACK + 0.16)
        half.box(MET1, inv2[1] - 0.145, TRACK - 0.16, WIDTH, TRACK + 0.16)

        # KEEPER GATES FROM THE OTHER HALF
        # Both crossings rise beside the gate contact, one on each side, so that
        # P and N carry the same metal and cross each other once.
        for keeper in (keep1, keep2):
            x = keeper[0]
            riser = x - sign * CROSS
            half.box(MET1, min(x, riser) - 0.13, KEEP - 0.16, max(x, riser) + 0.13, KEEP + 0.16)
            via1(half, riser, KEEP)
            via1(half, riser, -TRACK)
            half.box(MET2, riser - 0.1, -TRACK, riser + 0.1, KEEP)

    zone(cell, devices, lag)
    filter_column(cell, lag, resistor)
    return cell


def zone(cell, devices, lag):
    """Inner varactors on mid_p and mid_n, and the lag's output varactors on out_p and out_n."""
    centre = snap((ZONE + INV2 - SIDE - WELL_OVER_PDIFF - WELL_TO_NDIFF) / 2)

    # A B B A from the top in the lag: the two N units join into one device
    # across the centre. The lead stage carries the same contacts, risers and source
    # and drain columns around its smaller units, so that only the gates differ.
    unit = snap(devices["lag_v1p"][0] / 2)
    sd = devices["lag_v1p"][1] / 2 + 0.055 + CUT / 2
    left, right = snap(centre - sd), snap(centre + sd)
    upper = (2.55, 2.55 + unit)
    lower = (LOW_UNIT, LOW_UNIT + unit)
    top, low = Half(cell, 1), Half(cell, -1)

    # GATE CONTACTS
    top.box(POLY, centre - 0.165, TRACK, centre + 0.165, upper[0])
    poly_contact(top, centre, TRACK)
    low.box(POLY, centre - 0.075, TRACK, centre + 0.075, unit if lag else 0.21)
    poly_contact(low, centre, TRACK)
    # the lower A unit is a P unit, fed from mid_p across the centre, and
    # mid_n has a riser of the same length beside it
    riser = snap(centre - 0.4)
    low.box(POLY, riser - 0.165, lower[1], riser + 0.165, LOW_PAD)
    poly_contact(low, riser, LOW_PAD)
    via1(low, riser, LOW_PAD)
    via1(cell, riser, TRACK)
    cell.box(MET2, riser - 0.1, -LOW_PAD, riser + 0.1, TRACK)
    twin = snap(2 * centre - riser)
    via1(cell, twin, -TRACK)
    via1(cell, twin, LOW_PAD)
    cell.box(MET2, twin - 0.1, -TRACK, twin + 0.1, LOW_PAD)

    # DEVICES
    if lag:
        length = devices["lag_v1p"][1]
        for half, (y0, y1) in ((top, upper), (low, lower)):
            half.box(DIFF, left - SIDE, y0, right + SIDE, y1)
            half.box(POLY, centre - length / 2, y0 - 0.13, centre + length / 2, y1 + 0.13)
            for x in (left, right):
                contact_column(half, x, y0, y1)
        cell.box(DIFF, left - SIDE, -unit, right + SIDE, unit)
        cell.box(POLY, centre - length / 2, -unit - 0.13, centre + length / 2, unit + 0.13)
        for x in (left, right):
            contact_column(cell, x, -unit, unit)
    else:
        width, length = devices["v1p"]
        small = length / 2 + 0.055 + CUT / 2
        for half, y0 in ((top, upper[0]), (cell, -width / 2)):
            y1 = y0 + width
            half.box(DIFF, centre - small - SIDE, y0, centre + small + SIDE, y1)
            half.box(POLY, centre - length / 2, y0 - 0.13, centre + length / 2, y1 + 0.13)
            for x in (snap(centre - small), snap(centre + small)):
                contact_column(half, x, y0, y1)
            middle = (y0 + y1) / 2
            half.box(LI, left, middle - 0.085, snap(centre - small), middle + 0.085)
            half.box(LI, snap(centre + small), middle - 0.085, right, middle + 0.085)
    cell.box(NSDM, KEEP1 + PITCH + SIDE + 0.125, -lower[1] - 0.125, INV2 - SIDE - 0.125, upper[1] + 0.125)

    # source and drain to the local node, or to vctrl in the lead stage; the left
    # column joins the right one under the centre rail
    cell.box(LI, left - 0.085, -0.085, right + 0.085, 0.085)
    for sign in (1, -1):
        half = Half(cell, sign)
        for x in (left, right):
            half.box(LI, x - 0.085, 0.0, x + 0.085, LOCAL + 0.165)
        mcon(half, right, LOCAL)
        via1(half, right, LOCAL)
        # the lag's upper line stops short of the resistor's vctrl end
        last = RESISTOR - 0.3 if lag and sign > 0 else RESISTOR + 0.5 + 0.13
        half.box(MET2, right - 0.13, LOCAL - 0.07, last, LOCAL + 0.07)

    # vss up to the plate over the cell
    via1(cell, ZONE - 0.3, 0.0)
    via2(cell, ZONE - 0.3, 0.0)
    plate = (ZONE - 0.6, -3.7, ZONE + 7.3, 3.7)
    cell.box(MET3, *plate)
    if lag:
        side, height = devices["filter_c"]
        capm = (plate[0] + 0.6, -height / 2, plate[0] + 0.6 + side, height / 2)
        cell.box(CAPM, *capm)
        cell.box(MET4, capm[0] + 0.195, capm[1] + 0.195, capm[2] - 0.195, capm[3] - 0.195)
        for x in cuts(capm[0] + 0.4, capm[2] - 0.4, 0.8, 0.2):
            for y in cuts(capm[1] + 0.4, capm[3] - 0.4, 0.8, 0.2):
                cell.square(VIA3, x, y, 0.2)
        # top plate to the local node through a metal-3 island, 1.2 um clear of the plate
        island = snap(plate[2] + 1.5)
        cell.box(MET4, capm[2] - 0.6, capm[1] + 0.2, island + 0.3, capm[1] + 0.8)
        cell.box(MET4, island - 0.3, -LOCAL - 0.3, island + 0.3, capm[1] + 0.8)
        cell.square(VIA3, island, -LOCAL, 0.2)
        cell.box(MET3, island - 0.25, -LOCAL - 0.25, island + 0.25, -LOCAL + 0.25)
        via2(cell, island, -LOCAL)

    # OUTPUT VARACTORS
    # The lead stage carries the lag's wiring here without the device, so that both
    # types load their outputs with the same metal.
    out_w, out_l = devices["lag_v2p"]
    sd = out_l / 2 + 0.055 + CUT / 2
    middle = snap(OUTVAR + SIDE + sd)
    for sign in (1, -1):
        half = Half(cell, sign)
        y0, y1 = N_EDGE, N_EDGE + out_w
        if lag:
            half.box(DIFF, middle - sd - SIDE, y0, middle + sd + SIDE, y1)
            half.box(POLY, middle - out_l / 2, y0 - 0.13, middle + out_l / 2, y1 + 0.13)
            half.box(NSDM, KEEP2 + PITCH + SIDE + 0.125, y0 - 0.125, middle + sd + SIDE + 0.125, y1 + 0.125)
        half.box(POLY, middle - 0.075, y1 if lag else y1 + 0.13, middle + 0.075, TRACK)
        poly_contact(half, middle, TRACK)
        for x in (snap(middle - sd), snap(middle + sd)):
            if lag:
                contact_column(half, x, y0, y1)
            half.box(LI, x - 0.085, y1 - 0.1 if lag else y0 + 0.075, x + 0.085, LOCAL + 0.165)
            mcon(half, x, LOCAL)
            via1(half, x, LOCAL)


def filter_column(cell, lag, resistor):
    x = RESISTOR + 0.5
    if not lag:
        for sign in (1, -1):
            half = Half(cell, sign)
            half.box(MET2, x - 0.13, LOCAL - 0.07, x + 0.13, HALF)
        return
    cell.cell.insert(db.CellInstArray(resistor.cell_index(), db.Trans(nm(RESISTOR), nm(-5.08))))
    top = Half(cell, 1)
    via1(top, x, 4.75)
    top.box(MET2, x - 0.13, 4.75, x + 0.13, HALF)
    low = Half(cell, -1)
    via1(low, x, 4.75)
    low.box(MET2, x - 0.13, LOCAL - 0.07, x + 0.13, 4.75)




def resistor_cell(layout, length, width):
    """High-resistance poly with slotted contacts, as the kit's generator draws it."""
    cell = Cell(layout, "filter_resistor")
    end = 2.08
    total = length + 2 * end
    cell.box(POLY, 0, 0, width, total)
    cell.box(POLY_RES, 0, end, width, end + length)
    cell.box(RPM, -0.2, -0.2, width + 0.2, total + 0.2)
    cell.box(PSDM, -0.11, -0.11, width + 0.11, total + 0.11)
    cell.box(NPC, -0.095, -0.095, width + 0.095, total + 0.095)
    for y0 in (0.0, total - end - 0.08):
        cell.box(LICON, width / 2 - 0.095, y0 + 0.08, width / 2 + 0.095, y0 + 2.08)
        cell.box(LI, 0, y0, width, y0 + 2.16)
        for y in cuts(y0 + 0.095 - 0.085 + 0.085, y0 + 2.065, 0.36):
            for x in (width / 2 - 0.18, width / 2 + 0.18):
                cell.square(MCON, x, y, CUT)
        cell.box(MET1, 0.05, y0 + 0.03, width - 0.05, y0 + 2.135)
    return cell.cell


# GAP BETWEEN COLUMNS
def gap_cell(layout, name, devices, load):
    cell = Cell(layout, name)
    rails(cell, GAP)
    substrate_taps(cell, 0.0, GAP)
    for sign in (1, -1):
        half = Half(cell, sign)
        if load:
            xs = inverter(half, LOAD, 2, devices["n"][0] / 2, devices["p"][0] / 2, TRACK)
            implants(half, xs[0] - SIDE, xs[-1] + SIDE)
        else:
            implants(half, LOAD - SIDE, LOAD + 2 * PITCH + SIDE)
    return cell


def filler_cell(layout, width):
    cell = Cell(layout, "filler_%d" % nm(width))
    rails(cell, width)
    substrate_taps(cell, 0.0, width)
    return cell


# FLOORPLAN
# Column by depth, row in leaf rows, so that every branch point lies midway
# between the two stages it drives. The columns before the leaves sit half a row
# off, and their rails with them: both groups have straps of their own.
PLACE = {"xinput": (0, 3.5)}
for chain, row in (("0", 1.5), ("1", 5.5)):
    for k in range(1, 5):
        PLACE["xbranch%s_%d" % (chain, k)] = (k, row)
for chain, row in (("00", 0.5), ("01", 2.5), ("10", 4.5), ("11", 6.5)):
    for k in range(1, 3):
        PLACE["xbranch%s_%d" % (chain, k)] = (4 + k, row)
for leaf in range(8):
    PLACE["xleaf%d" % leaf] = (7, leaf)
PLACE.update({"xreplica": (8, 7), "xguard": (8, 4), "xreference": (8, 0)})
COLUMNS = 9
ROWS = 8
LEAVES = 7            # first column on whole rows


def slots(column):
    if column < LEAVES:
        return [row + 0.5 for row in range(ROWS - 1)]
    return list(range(ROWS))


def build(netlist="cells/phase_tree.spice"):
    subckts = read_subckts(os.path.join(ROOT, netlist),
                           os.path.join(ROOT, "cells", "stage_lead.spice"),
                           os.path.join(ROOT, "cells", "stage_lag.spice"))
    tree = subckts["phase_tree"]
    stages = {d["name"]: d for d in tree["devices"] if d["model"] in ("stage_lead", "stage_lag")}
    loads = {d["nets"][0]: d["model"] for d in tree["devices"] if d["model"].startswith("tree_input")}
    missing = set(stages) - set(PLACE)
    if missing:
        sys.exit("layout: no place for " + " ".join(sorted(missing)))

    layout = db.Layout()
    layout.dbu = 0.001
    top = Cell(layout, "phase_tree")
    filters = [d for d in subckts["stage_lag"]["devices"] if d["model"].endswith("res_high_po")]
    resistor = resistor_cell(layout, filters[0]["l"], filters[0]["w"])
    lag = sizes(subckts["stage_lag"])
    cells = {model: stage_cell(layout, "cell_" + model.split("_")[1],
                               dict(sizes(subckts[model]), lag_v1p=lag["v1p"], lag_v2p=lag["v2p"]),
                               model == "stage_lag", resistor)
             for model in ("stage_lead", "stage_lag")}
    gaps = {model: gap_cell(layout, "gap_" + model, {d["name"][1:]: (d["w"], d["l"]) for d in subckts[model]["devices"]}, True)
            for model in sorted(set(loads.values()))}
    gaps[None] = gap_cell(layout, "gap_plain", None, False)
    filler = filler_cell(layout, WIDTH)
    gap_filler = filler_cell(layout, GAP)
    pitch = WIDTH + GAP

    def origin(column, row):
        return snap(column * pitch), snap(row * 2 * HALF)

    def place(cell, x, y):
        top.cell.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans(nm(x), nm(y))))

    # CELLS, AND EMPTY PLACES WITH THE RAILS RUNNING THROUGH
    taken = {}
    for name, (column, row) in PLACE.items():
        taken[(column, row)] = name
        place(cells[stages[name]["model"]], *origin(column, row))
    for column in range(COLUMNS):
        for row in slots(column):
            if (column, row) not in taken:
                place(filler, *origin(column, row))

    # GAPS: a load inverter where the schematic has a dummy input
    nets_at = {}
    for name, (column, row) in PLACE.items():
        nets = dict(zip(subckts[stages[name]["model"]]["ports"], stages[name]["nets"]))
        nets_at[(column, row)] = nets
    # The gap before the leaves joins the two groups of rails, so it holds no rails.
    for column in range(COLUMNS):
        if column == LEAVES - 1:
            continue
        for row in slots(column):
            x, y = origin(column, row)
            nets = nets_at.get((column, row))
            load = loads.get(nets["out_p"]) if nets else None
            place(gaps[load] if nets else gap_filler, x + WIDTH, y)

    # LINKS
    # A stage output runs on its track across the gap to the stage in the same
    # row, and on metal 3 in the gap to the stages in other rows.
    drivers = {}
    for (column, row), nets in nets_at.items():
        drivers[nets["out_p"]] = (column, row, 1)
        drivers[nets["out_n"]] = (column, row, -1)
    sinks = {}
    for (column, row), nets in nets_at.items():
        sinks.setdefault(nets["in_p"], []).append((column, row, 1))
        sinks.setdefault(nets["in_n"], []).append((column, row, -1))
    ports = tree["ports"]
    labels = []
    end = origin(COLUMNS, 0)[0]
    for net, (column, row, sign) in drivers.items():
        x, y = origin(column, row)
        gap = x + WIDTH
        riser = gap + (RISER_P if sign > 0 else RISER_N)
        own_y = y + sign * TRACK
        stacks, reach = [], [own_y]
        through = net in ports
        leaf = net in ports and column < COLUMNS - 1
        for sink_column, sink_row, sink_sign in sinks.get(net, []):
            if sink_column != column + 1:
                sys.exit("layout: %s skips a column" % net)
            sink_y = origin(sink_column, sink_row)[1] + sink_sign * TRACK
            if sink_sign == sign:
                top.box(MET1, gap, sink_y - 0.16, gap + GAP, sink_y + 0.16)
                through = through or sink_row == row
                if sink_row != row:
                    stacks.append(sink_y)
                continue
            # the reference takes its leaf with P and N swapped
            edge = gap + EDGE
            jog = sink_y + sink_sign * 0.6
            via1(top, edge, jog)
            top.box(MET1, edge - 0.13, min(jog, sink_y) - 0.16, edge + 0.13, max(jog, sink_y) + 0.16)
            top.box(MET1, edge - 0.13, sink_y - 0.16, gap + GAP, sink_y + 0.16)
            through = False
        if leaf:
            # Every leaf runs alike: its riser reaches past the twin's track to a
            # jog toward the tap column, which only the reference row connects.
            jog = y - sign * (TRACK + 0.6)
            via2(top, riser, jog)
            top.box(MET2, gap + RISER_P - 0.185, jog - 0.185, gap + EDGE + 0.13, jog + 0.185)
            reach.append(jog)
        top.box(MET1, gap, own_y - 0.16, gap + (GAP if through else GAP - 0.4 if leaf else RISER_N + 0.13), own_y + 0.16)
        reach += stacks
        if net in ports and column < COLUMNS - 1:
            # The leaves run on over the tap column to the right edge. Both runs
            # start at the P riser, so that P and N carry the same length.
            run = y + sign * PASS
            reach.append(run)
            top.box(MET3, gap + RISER_P - 0.15, run - 0.15, end, run + 0.15)
            labels.append((MET3, end - 0.3, run, net))
        elif net in ports:
            labels.append((MET1, end - 0.05, own_y, net))
        if len(reach) > 1:
            for ry in [own_y] + stacks:
                via1(top, riser, ry)
                via2(top, riser, ry)
            top.box(MET3, riser - 0.15, min(reach) - 0.2, riser + 0.15, max(reach) + 0.2)

    # SUPPLY STRAPS
    # Every row has rails of its own, joined by metal-3 straps, left of the tree
    # for the columns before the leaves and right of it for the rest: vctrl
    # nearest, since its rails are on metal 2 over the vdd rails. Metal-4 bars
    # above the tree join the two sides.
    bars = origin(0, ROWS - 1)[1] + HALF + 0.8
    for side, edge, columns in ((-1, 0.0, range(LEAVES)), (1, end, range(LEAVES, COLUMNS))):
        rows = slots(columns[0])
        low, high = origin(0, rows[0])[1] - HALF, origin(0, rows[-1])[1] + HALF
        for offset, level in ((1.0, 0), (2.0, 1), (3.0, 2)):
            x = edge + side * offset
            y = bars + 0.7 * level
            top.box(MET3, x - 0.2, low - 0.2, x + 0.2, max(high + 0.2, y + 0.2))
            top.square(VIA3, x, y, 0.2)
            top.box(MET4, x - 0.18, y - 0.18, x + 0.18, y + 0.18)
        reach = edge + side * 3.3
        for row in rows:
            centre = origin(0, row)[1]
            top.box(MET1, min(edge, edge + side * 2.3), centre - RAIL, max(edge, edge + side * 2.3), centre + RAIL)
            via1(top, edge + side * 2.0, centre)
            via2(top, edge + side * 2.0, centre)
        for y in [origin(0, row)[1] - HALF for row in rows] + [high]:
            top.box(MET2, min(edge, edge + side * 1.3), y - RAIL, max(edge, edge + side * 1.3), y + RAIL)
            via2(top, edge + side * 1.0, y)
            top.box(MET1, min(edge, reach), y - RAIL, max(edge, reach), y + RAIL)
            via1(top, edge + side * 3.0, y)
            via2(top, edge + side * 3.0, y)
    for level in range(3):
        top.box(MET4, -1.18 - level, bars + 0.7 * level - 0.18, end + 1.18 + level, bars + 0.7 * level + 0.18)

    # PORTS
    x, y = origin(*PLACE["xinput"])
    labels += [(MET1, x + 0.05, y + TRACK, "in_p"), (MET1, x + 0.05, y - TRACK, "in_n")]
    labels += [(MET1, 0.1, HALF, "vss"), (MET1, 0.1, 0.0, "vdd"), (MET2, 0.1, 2 * HALF, "vctrl")]
    for layer, lx, ly, text in labels:
        top.label(layer, lx, ly, text)
    missing = [port for port in ports if port not in {text for _, _, _, text in labels}]
    if missing:
        sys.exit("layout: ports without a label: " + " ".join(missing))
    return layout, top


def main():
    out = os.path.join(ROOT, "build", "gds", "phase_tree.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout, top = build()
    layout.write(out)
    box = top.cell.dbbox()
    print("layout: wrote %s, %.1f x %.1f um, %.0f um2" % (out, box.width(), box.height(), box.width() * box.height()))


if __name__ == "__main__":
    main()
