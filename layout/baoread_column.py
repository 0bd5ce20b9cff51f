# ------------------------------------------------------------------------------
# baoread_column.py    Column slice layout, sixteen cells and periphery
# ------------------------------------------------------------------------------

import os
import sys
from collections import defaultdict

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":  (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc":   (95, 20), "li":   (67, 20), "mcon": (67, 44),
    "m1":    (68, 20), "via":   (68, 44), "m2":   (69, 20), "via2": (69, 44),
    "m3":    (70, 20), "via3":  (70, 44), "m4":   (71, 20), "nsdm": (93, 44),
    "psdm":  (94, 20), "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}

CUT = 0.17            # licon and mcon
GATE_GAP = 0.055      # licon to gate
END = 0.06            # diff beyond the last licon
M2_WIDTH = 0.26

WIDTH = 4.55          # column pitch
CELL_HEIGHT = 3.605   # row pitch of the array
ROWS = 16

layout = db.Layout()
layout.dbu = 0.001


def index(name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(index(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, name, text, x, y):
    layer = layout.layer(*TEXT[name])
    cell.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------

def licons(cell, x, y1, y2):
    """Column of diffusion contacts between y1 and y2 with its local interconnect."""
    count = max(1, int((y2 - y1 - 2 * END - CUT) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34
    middle = (y1 + y2) / 2
    for k in range(count):
        square(cell, "licon", x, middle - span / 2 + k * 0.34, CUT)
    top = middle + span / 2 + CUT / 2
    bottom = middle - span / 2 - CUT / 2
    box(cell, "li", x - CUT / 2, bottom - 0.08, x + CUT / 2, top + 0.08)
    return middle


def polycon(cell, x, y, li_wide=False):
    """Poly contact with its pad, nitride cut and local interconnect."""
    square(cell, "licon", x, y, CUT)
    box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    if li_wide:
        box(cell, "li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    else:
        box(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    square(cell, "npc", x, y, 0.37)


def mcon(cell, x, y, pad=True):
    square(cell, "mcon", x, y, CUT)
    if pad:
        box(cell, "m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via(cell, x, y, m1pad=True, m2pad=True):
    square(cell, "via", x, y, 0.15)
    if m1pad:
        square(cell, "m1", x, y, 0.32)
    if m2pad:
        square(cell, "m2", x, y, 0.32)


def via2(cell, x, y, m2_width=0.37):
    square(cell, "via2", x, y, 0.20)
    box(cell, "m2", x - m2_width / 2, y - 0.185, x + m2_width / 2, y + 0.185)
    square(cell, "m3", x, y, 0.33)


# ------------------------------------------------------------------------------
# Transistor strips
# ------------------------------------------------------------------------------

def strip(cell, x, y, w, gates, contacts, ends=(END, END)):
    """Horizontal diffusion from x, bottom y, width w.

    gates: gate lengths, left to right. contacts: one entry a diffusion region,
    True for a contact column, a number for an uncontacted gap, or a number in
    a list for a contact column with that much more room on its right. Returns
    the contact centres, gate centres and right end."""
    columns, centres = [], []
    position = x
    for k, region in enumerate(contacts):
        if region is True or isinstance(region, list):
            position += ends[0] if k == 0 else GATE_GAP
            columns.append(position + CUT / 2)
            position += CUT + (ends[1] if k == len(contacts) - 1 else GATE_GAP)
            if isinstance(region, list):
                position += region[0]
        else:
            columns.append(None)
            position += region
        if k < len(gates):
            centres.append(position + gates[k] / 2)
            box(cell, "poly", position, y - 0.13, position + gates[k], y + w + 0.13)
            position += gates[k]
    box(cell, "diff", x, y, position, y + w)
    for column in columns:
        if column is not None:
            licons(cell, column, y, y + w)
    return columns, centres, position


def extend_gate(cell, centre, length, y1, y2):
    box(cell, "poly", centre - length / 2, y1, centre + length / 2, y2)


def rail(cell, y, kind, x1=0.0, x2=WIDTH):
    """Supply rail on metal 1 over a tap strip; kind is 'p' (VSS) or 'n' (VDD)."""
    box(cell, "m1", x1, y - 0.14, x2, y + 0.14)
    box(cell, "li", x1, y - 0.085, x2, y + 0.085)
    box(cell, "tap", x1 + 0.2, y - 0.145, x2 - 0.2, y + 0.145)
    box(cell, "psdm" if kind == "p" else "nsdm", x1, y - 0.27, x2, y + 0.27)
    if kind == "n":
        box(cell, "nwell", x1, y - 0.33, x2, y + 0.33)
    count = int((x2 - x1 - 0.81) / 0.6) + 1
    pitch = (x2 - x1 - 0.81) / max(count - 1, 1)
    for k in range(count):
        xc = round((x1 + 0.405 + pitch * k) / 0.005) * 0.005
        square(cell, "licon", xc, y, CUT)
        square(cell, "mcon", xc, y, CUT)


def stub(cell, x1, x2, y):
    box(cell, "m1", min(x1, x2) - 0.16, y - 0.13, max(x1, x2) + 0.16, y + 0.13)


def vline(cell, x, y1, y2, layer="m2", width=M2_WIDTH):
    box(cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def up_to_m3(cell, x, y, m1pad=True):
    """Metal 1 to metal 3 at one point."""
    if m1pad:
        box(cell, "m1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    square(cell, "via", x, y, 0.15)
    box(cell, "m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    square(cell, "via2", x, y, 0.20)
    square(cell, "m3", x, y, 0.33)


def close_npc(cell):
    """Nitride cuts closer than their spacing rule are replaced by the box around them."""
    layer = index("npc")
    groups = db.Region(cell.shapes(layer)).sized(140).merged()
    cell.shapes(layer).clear()
    for group in groups.each():
        cell.shapes(layer).insert(group.bbox().enlarged(-140, -140))


# ------------------------------------------------------------------------------
# Bit cell
# ------------------------------------------------------------------------------
# VSS rail at the bottom edge and VDD rail at the top edge, each shared with the
# mirrored row beside it. Word lines run on metal 1, bitlines on metal 2.

WWL_Y = 0.465
RWL_Y = 2.84
RWLB_Y = 3.21
Q_TRACK = 1.435
QB_TRACK = 1.775
WBL_X = 0.285
WBLB_X = 2.005
RBL_X = 2.565
RBLB_X = 4.265


def draw_bitcell():
    cell = layout.create_cell("baoread_bitcell")
    height = CELL_HEIGHT

    # storage core and access devices
    core, (ax1, pd1, pd2, ax2), _ = strip(cell, 0.14, 0.74, 0.42, [0.15] * 4, [True] * 5)
    wbl, q_n, vss_n, qb_n, wblb = core
    loads, _, _ = strip(cell, 0.14 + 0.43, 2.10, 0.42, [0.15] * 2, [True] * 3)
    q_p, vdd_p, qb_p = loads

    # both read stacks in one strip about a shared VSS contact
    stack, (rwl, qa, qb, rwlb), _ = strip(cell, 2.42, 0.60, 0.84, [0.15] * 4, [True, 0.27, True, 0.27, True])
    rbl, _, vss_r, _, rblb = stack

    # gates
    for x in (pd1, pd2):
        extend_gate(cell, x, 0.15, 1.29, 1.97)
    for x in (qa, qb):
        extend_gate(cell, x, 0.15, 1.50, 1.70)
    box(cell, "poly", qa - 0.075, QB_TRACK - 0.165, qb + 0.075, QB_TRACK + 0.165)
    extend_gate(cell, rwl, 0.15, 1.50, RWL_Y)
    extend_gate(cell, rwlb, 0.15, 1.50, RWLB_Y - 0.03)
    for x in (ax1, ax2):
        polycon(cell, x, WWL_Y, li_wide=True)
        mcon(cell, x, WWL_Y, pad=False)
    polycon(cell, pd2, Q_TRACK, li_wide=True)
    polycon(cell, pd1 - 0.05, QB_TRACK, li_wide=True)
    polycon(cell, vss_r, QB_TRACK, li_wide=True)
    polycon(cell, rwl, RWL_Y, li_wide=True)
    mcon(cell, rwl, RWL_Y, pad=False)

    # RWLB contact pulled down off its track to clear the VDD tap
    polycon(cell, rwlb, RWLB_Y - 0.03, li_wide=True)
    box(cell, "li", rwlb - 0.165, RWLB_Y - 0.115, rwlb + 0.165, RWLB_Y + 0.095)
    mcon(cell, rwlb, RWLB_Y, pad=False)
    box(cell, "npc", pd1 - 0.235, Q_TRACK - 0.185, pd2 + 0.185, QB_TRACK + 0.185)

    # cross coupling
    box(cell, "li", q_n - 0.085, 1.0, q_n + 0.085, Q_TRACK + 0.085)
    box(cell, "li", q_n - 0.085, Q_TRACK - 0.085, pd2 + 0.165, Q_TRACK + 0.085)
    box(cell, "li", qb_p - 0.085, QB_TRACK - 0.085, qb_p + 0.085, 2.20)
    box(cell, "li", pd1 - 0.215, QB_TRACK - 0.085, vss_r + 0.165, QB_TRACK + 0.085)
    for x in (q_n, qb_n):
        mcon(cell, x, 0.95, pad=False)
        mcon(cell, x, 2.31, pad=False)
        box(cell, "m1", x - 0.115, 0.805, x + 0.115, 2.455)

    # supplies
    box(cell, "li", vss_n - 0.085, 0.0, vss_n + 0.085, 0.80)
    box(cell, "li", vss_r - 0.085, 0.0, vss_r + 0.085, 0.80)
    box(cell, "li", vdd_p - 0.085, 2.40, vdd_p + 0.085, height)
    rail(cell, 0.0, "p")
    rail(cell, height, "n")

    # bitlines
    for x, y in ((wbl, 0.95), (wblb, 0.95), (rbl, 1.02), (rblb, 1.02)):
        mcon(cell, x, y, pad=False)
        via(cell, x, y, m2pad=False)
        box(cell, "m2", x - M2_WIDTH / 2, 0.0, x + M2_WIDTH / 2, height)

    # word lines
    for y in (WWL_Y, RWL_Y, RWLB_Y):
        box(cell, "m1", 0.0, y - 0.115, WIDTH, y + 0.115)

    # wells and implants
    box(cell, "nsdm", 0.0, 0.475, WIDTH, 1.565)
    box(cell, "psdm", 0.0, 1.975, WIDTH, 2.645)
    box(cell, "nwell", 0.0, 1.80, WIDTH, height)
    return cell


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def place_array(top, bitcell):
    for row in range(ROWS):
        if row % 2 == 0:
            trans = db.DCplxTrans(1.0, 0.0, False, 0.0, row * CELL_HEIGHT)
            at = lambda local: row * CELL_HEIGHT + local
        else:
            trans = db.DCplxTrans(1.0, 0.0, True, 0.0, (row + 1) * CELL_HEIGHT)
            at = lambda local: (row + 1) * CELL_HEIGHT - local
        top.insert(db.DCellInstArray(bitcell.cell_index(), trans))
        label(top, "m1", f"WWL{row}", 0.10, at(WWL_Y))
        label(top, "m1", f"RWL{row}", 0.10, at(RWL_Y))
        label(top, "m1", f"RWLB{row}", 0.10, at(RWLB_Y))


# ------------------------------------------------------------------------------
# Periphery rows
# ------------------------------------------------------------------------------
# Each row is drawn with VSS at its bottom edge and VDD at its top edge, and is
# mirrored where needed so that neighbouring rows share a rail. Port A's rows
# lie below the array and port B's above it, so each read bitline reaches its
# own sense amplifier without crossing the other.

BL_X = 3.885          # read bitline through the periphery
DL_X = 2.95
PREB_Y = 3.99
PREB_M3_X = 3.20


def wells(cell, nsdm, psdm, nwell_bottom, height):
    box(cell, "nsdm", 0.0, nsdm[0], WIDTH, nsdm[1])
    box(cell, "psdm", 0.0, psdm[0], WIDTH, psdm[1])
    box(cell, "nwell", 0.0, nwell_bottom, WIDTH, height)
    rail(cell, 0.0, "p")
    rail(cell, height, "n")


def stack(cell, x, y, m1pad=True):
    """Diffusion or poly contact up to metal 2."""
    mcon(cell, x, y, pad=m1pad)
    via(cell, x, y, m1pad=m1pad)


def draw_precharge(name, array_x, passes):
    cell = layout.create_cell(name)
    height = 4.41

    # keeper inverter and keeper
    (kb, vss), (gate,), _ = strip(cell, 0.185, 0.42, 0.42, [0.15], [True, True])
    (_, vdd, bl_p), _, _ = strip(cell, 0.185, 1.775, 0.42, [0.15, 2.0], [True] * 3)
    extend_gate(cell, gate, 0.15, 0.50, 1.70)

    # precharge
    (vdd_pre, bl_pre), (pre,), _ = strip(cell, 2.465, 2.67, 1.0, [0.15], [True, True])

    # bitline into the keeper inverter, jogged clear of KB
    box(cell, "poly", gate - 0.075, 0.95, 0.925, 1.28)
    polycon(cell, 0.79, 1.115, li_wide=True)
    mcon(cell, 0.79, 1.115, pad=False)
    box(cell, "m1", 0.63, 0.985, BL_X + 0.16, 1.245)
    via(cell, BL_X, 1.115, m1pad=False)

    # KB to the keeper gate
    box(cell, "li", kb - 0.085, 0.50, kb + 0.085, 2.10)
    box(cell, "poly", 1.765, 1.29, 2.035, 1.70)
    polycon(cell, 1.90, 1.455, li_wide=True)
    box(cell, "li", kb - 0.085, 1.37, 2.065, 1.54)

    # bitline from keeper and precharge to metal 2
    box(cell, "li", bl_p - 0.085, 1.85, bl_p + 0.085, 3.50)
    mcon(cell, bl_pre, 3.17, pad=False)
    box(cell, "m1", bl_pre - 0.16, 3.01, BL_X + 0.16, 3.33)
    via(cell, BL_X, 3.17, m1pad=False)

    # PREB, also up to metal 3 for the other port's row
    box(cell, "poly", pre - 0.075, 3.79, 3.295, 4.155)
    polycon(cell, 3.16, PREB_Y, li_wide=True)
    mcon(cell, 3.16, PREB_Y, pad=False)
    box(cell, "m1", 0.0, PREB_Y - 0.115, WIDTH, PREB_Y + 0.115)
    up_to_m3(cell, PREB_M3_X, PREB_Y)

    # supplies
    box(cell, "li", vss - 0.085, 0.0, vss + 0.085, 0.55)
    box(cell, "li", vdd - 0.085, 1.90, vdd + 0.085, height)
    box(cell, "li", vdd_pre - 0.085, 3.0, vdd_pre + 0.085, height)

    # bitline from the array's track to the periphery's
    vline(cell, array_x, 0.0, 0.68)
    box(cell, "m2", min(array_x, BL_X) - 0.13, 0.42, max(array_x, BL_X) + 0.13, 0.68)
    vline(cell, BL_X, 0.42, height)
    for x in passes:
        vline(cell, x, 0.0, height)
    wells(cell, (0.295, 0.965), (1.65, 3.795), 1.595, height)
    return cell, height


WDE_Y = 0.465
WDE_JUMPER_X = 4.345


def nand_gates(cell, g1, g2, top):
    """WDE contact under the first gate, both gates carried up to the pull-ups."""
    polycon(cell, g1, WDE_Y, li_wide=True)
    mcon(cell, g1, WDE_Y, pad=False)
    for x in (g1, g2):
        extend_gate(cell, x, 0.15, 2.80, top)


def draw_write_true():
    cell = layout.create_cell("baoread_write_true")
    height = 5.09

    # WBL nand and data inverter
    (wbl_n, _, vss), (g1, g2), _ = strip(cell, 0.18, 0.74, 2.0, [0.15, 0.15], [True, 0.28, True])
    (vdd1, wbl_p, vdd2), _, _ = strip(cell, 0.18, 3.675, 1.0, [0.15, 0.15], [True] * 3)
    (vss_i, dlb_n), (inv,), _ = strip(cell, 1.60, 0.74, 0.42, [0.15], [True, True])
    (vdd_i, dlb_p), _, _ = strip(cell, 1.60, 3.675, 0.84, [0.15], [True, True])
    nand_gates(cell, g1, g2, 3.60)
    extend_gate(cell, inv, 0.15, 1.20, 3.60)

    # DL in, jogged clear of DLB
    box(cell, "poly", 1.505, 2.85, inv + 0.075, 3.18)
    polycon(cell, 1.64, 3.015, li_wide=True)
    mcon(cell, 1.64, 3.015, pad=False)
    box(cell, "m1", 1.48, 2.885, DL_X + 0.16, 3.145)
    via(cell, DL_X, 3.015, m1pad=False)
    box(cell, "m2", DL_X - M2_WIDTH / 2, 0.0, DL_X + M2_WIDTH / 2, 3.175)

    # DLB to the nand
    box(cell, "li", dlb_n - 0.085, 0.80, dlb_n + 0.085, 4.00)
    polycon(cell, g2, 3.355, li_wide=True)
    box(cell, "li", g2 - 0.165, 3.27, dlb_n + 0.085, 3.44)

    # WBL
    mcon(cell, wbl_n, 1.74, pad=False)
    via(cell, WBL_X, 1.74, m1pad=False)
    box(cell, "m1", 0.125, 1.58, 0.485, 1.90)
    mcon(cell, wbl_p, 4.175, pad=False)
    via(cell, WBL_X, 4.175, m1pad=False)
    box(cell, "m1", 0.125, 4.015, wbl_p + 0.16, 4.335)
    box(cell, "m2", WBL_X - M2_WIDTH / 2, 1.58, WBL_X + M2_WIDTH / 2, height)

    # WDE, joined to the complement driver across the VSS rail
    box(cell, "m1", 0.0, WDE_Y - 0.115, WIDTH, WDE_Y + 0.115)
    via(cell, WDE_JUMPER_X, WDE_Y)
    box(cell, "m2", WDE_JUMPER_X - M2_WIDTH / 2, 0.0, WDE_JUMPER_X + M2_WIDTH / 2, WDE_Y)

    # supplies
    for x in (vss, vss_i):
        box(cell, "li", x - 0.085, 0.0, x + 0.085, 1.0)
    for x in (vdd1, vdd2, vdd_i):
        box(cell, "li", x - 0.085, 4.0, x + 0.085, height)

    for x in (WBLB_X, BL_X):
        box(cell, "m2", x - M2_WIDTH / 2, 0.0, x + M2_WIDTH / 2, height)
    wells(cell, (0.615, 2.865), (3.55, 4.80), 3.495, height)
    return cell, height


def draw_write_complement():
    cell = layout.create_cell("baoread_write_complement")
    height = 4.75

    # WBLB nand
    (wblb_n, _, vss), (g1, g2), _ = strip(cell, 1.90, 0.74, 2.0, [0.15, 0.15], [True, 0.28, True])
    (vdd1, wblb_p, vdd2), _, _ = strip(cell, 1.90, 3.335, 1.0, [0.15, 0.15], [True] * 3)
    nand_gates(cell, g1, g2, 3.26)

    # DL in
    polycon(cell, g2, 3.015, li_wide=True)
    mcon(cell, g2, 3.015, pad=False)
    box(cell, "m1", g2 - 0.16, 2.885, DL_X + 0.16, 3.145)
    via(cell, DL_X, 3.015, m1pad=False)
    box(cell, "m2", DL_X - M2_WIDTH / 2, 0.0, DL_X + M2_WIDTH / 2, 3.175)

    # WBLB
    mcon(cell, wblb_n, 1.74, pad=False)
    via(cell, WBLB_X, 1.74, m1pad=False)
    box(cell, "m1", WBLB_X - 0.16, 1.58, wblb_n + 0.16, 1.90)
    mcon(cell, wblb_p, 3.835, pad=False)
    via(cell, WBLB_X, 3.835, m1pad=False)
    box(cell, "m1", WBLB_X - 0.16, 3.675, wblb_p + 0.16, 3.995)
    box(cell, "m2", WBLB_X - M2_WIDTH / 2, 0.0, WBLB_X + M2_WIDTH / 2, 3.995)

    # WDE
    box(cell, "m1", 0.0, WDE_Y - 0.115, WIDTH, WDE_Y + 0.115)
    via(cell, WDE_JUMPER_X, WDE_Y)
    box(cell, "m2", WDE_JUMPER_X - M2_WIDTH / 2, 0.0, WDE_JUMPER_X + M2_WIDTH / 2, WDE_Y)

    # supplies
    box(cell, "li", vss - 0.085, 0.0, vss + 0.085, 1.0)
    for x in (vdd1, vdd2):
        box(cell, "li", x - 0.085, 3.6, x + 0.085, height)

    box(cell, "m2", BL_X - M2_WIDTH / 2, 0.0, BL_X + M2_WIDTH / 2, height)
    wells(cell, (0.615, 2.865), (3.21, 4.46), 3.155, height)
    return cell, height


# ------------------------------------------------------------------------------
# StrongARM latch and output buffers
# ------------------------------------------------------------------------------
# Every matched pair is a column of four 0.5 um fingers, A B B A from the
# bottom, all with the drain on the same side. A's gate is contacted below and
# above the column and B's once between its two fingers. Dummy islands flank
# each column, their gate and both ends on the rail, so LVS drops them. The two
# output buffers share a pull-down strip at the bottom and a pull-up strip at
# the top, mirror images about the supply contact, and each takes its input at
# the end of its own column, so OUTP and OUTN see the same load.

STACK_X = 1.86        # left edge of every finger
TAIL_X = 1.065
OUTP_X = 1.505
OUTN_X = 1.985
DP_X = 2.565
DN_X = 3.425
DRAIN_X = 2.565       # right-hand contact of every finger
RISER_X = 4.25        # read bitline on metal 3 through the latch
SAE_X = 2.995         # metal 3 midway between DP and DN
GUARD_X = 2.905       # VSS on metal 2 between DP and DN
VDD_X = 4.25          # metal 1 supply spine of the p side
SP_X = 0.755          # metal 3 down to the SR latch
SN_X = 2.175
BUFFER_X = 1.17
TIGHT = (0.04, 0.04)
CLEAR = 0.285         # poly contact centre to the nearest diffusion
CLEAR_P = 0.33        # the same to p diffusion, which Magic holds wider
SAE_Y = 1.93
VREF_Y = 5.315        # set by the input column below


def finger(cell, y, w=0.5, gate=0.3, ends=TIGHT):
    (left, right), (centre,), _ = strip(cell, STACK_X, y, w, [gate], [True, True], ends=ends)
    return left, right, centre


def abba(cell, bottom, clear=CLEAR):
    """Fingers A B B A above a gate contact row; returns their bottoms and the contact rows."""
    a1 = bottom + clear
    b1 = a1 + 0.5 + 0.47
    b2 = b1 + 0.5 + 2 * clear
    a2 = b2 + 0.5 + 0.47
    rows = (bottom, b1 + 0.5 + clear, a2 + 0.5 + clear)
    for y in (a1, b1, b2, a2):
        _, _, centre = finger(cell, y)
    extend_gate(cell, centre, 0.3, rows[0], a1)
    extend_gate(cell, centre, 0.3, b1 + 0.5, b2)
    extend_gate(cell, centre, 0.3, a2 + 0.5, rows[2])
    for y in rows:
        polycon(cell, centre, y)
        mcon(cell, centre, y)
    return (a1, b1, b2, a2), rows, centre


def dummy_island(cell, x, y, h, tie_y, rail_y):
    """Dummy finger beside a column, gate and both ends tied to the rail at rail_y."""
    (left, right), (centre,), _ = strip(cell, x, y, h, [0.3], [True, True], ends=TIGHT)
    edge = left if x < WIDTH / 2 else right
    extend_gate(cell, centre, 0.3, min(y, tie_y), max(y + h, tie_y))
    polycon(cell, centre, tie_y, li_wide=True)
    box(cell, "li", left - 0.085, tie_y - 0.085, right + 0.085, tie_y + 0.085)
    for column in (left, right):
        box(cell, "li", column - 0.085, min(tie_y, y), column + 0.085, max(tie_y, y + h))
    box(cell, "li", edge - 0.085, min(tie_y, rail_y), edge + 0.085, max(tie_y, rail_y))


def draw_strongarm():
    cell = layout.create_cell("baoread_strongarm")
    reach = defaultdict(list)

    def land(column, x, y):
        mcon(cell, x, y)
        if abs(x - column) > 1e-6:
            side = 1 if column > x else -1
            box(cell, "m1", min(x - 0.145 * side, column + 0.16 * side), y - 0.13,
                max(x - 0.145 * side, column + 0.16 * side), y + 0.13)
        via(cell, column, y, m1pad=False, m2pad=False)
        reach[column].append(y)

    def supply(x, y):
        mcon(cell, x, y, pad=False)
        box(cell, "m1", x - 0.145, y - 0.13, VDD_X + 0.13, y + 0.13)

    def outputs(k, y, rows, gate):
        """Drain and gates of one cross-coupled finger. OUTN's stubs are drawn as
        long as OUTP's, although its column lies over the drains, so that both
        outputs carry the same metal."""
        land(OUTN_X if k in (0, 3) else OUTP_X, STACK_X + 0.125, y + 0.25)
        if k in (0, 3):
            box(cell, "m1", OUTP_X - 0.16, y + 0.12, OUTN_X, y + 0.38)
        if k == 0:
            for row in (rows[0], rows[2]):
                stub(cell, gate, OUTP_X, row)
                via(cell, OUTP_X, row, m1pad=False, m2pad=False)
            stub(cell, gate, OUTP_X, rows[1])
            via(cell, OUTN_X, rows[1], m1pad=False, m2pad=False)

    def drain(k, y):
        """Drain of one finger. DP's landing runs as far as DN's, so both
        drains carry the same metal beside the gate rows."""
        land(DP_X if k in (0, 3) else DN_X, DRAIN_X, y + 0.25)
        box(cell, "m1", DRAIN_X - 0.145, y + 0.12, DN_X + 0.16, y + 0.38)

    def buffers(y, gate_y):
        w = 0.42 if y < gate_y else 0.84
        (sp, rail_contact, sn), (gp, gn), _ = strip(cell, BUFFER_X, y, w, [0.15, 0.15], [True] * 3)
        middle = y + w / 2
        for gate, column in ((gp, OUTP_X), (gn, OUTN_X)):
            extend_gate(cell, gate, 0.15, min(gate_y, y), max(gate_y, y + w))
            box(cell, "poly", min(gate, column) - 0.075, gate_y - 0.1, max(gate, column) + 0.075, gate_y + 0.1)
            polycon(cell, column, gate_y)
            mcon(cell, column, gate_y)
            via(cell, column, gate_y, m1pad=False, m2pad=False)
            reach[column].append(gate_y)
        mcon(cell, sp, middle)
        stub(cell, sp, SP_X, middle)
        up_to_m3(cell, SP_X, middle)
        mcon(cell, sn, middle)
        up_to_m3(cell, SN_X, middle)
        return rail_contact, middle

    # ---------------------------------------------------------------- N side
    # buffer pull-downs, gates contacted above
    vss_b, _ = buffers(0.775, 0.775 + 0.42 + 0.295)
    box(cell, "li", vss_b - 0.085, 0.0, vss_b + 0.085, 0.9)

    # tail on SAE
    tail_y = SAE_Y + CLEAR
    (tail, vss_t), (tail_gate,), _ = strip(cell, 2.01, tail_y, 0.55, [0.5], [True, True])
    extend_gate(cell, tail_gate, 0.5, SAE_Y, tail_y)
    polycon(cell, tail_gate, SAE_Y)
    mcon(cell, tail_gate, SAE_Y)
    box(cell, "m1", 0.0, SAE_Y - 0.13, WIDTH, SAE_Y + 0.13)
    up_to_m3(cell, SAE_X, SAE_Y, m1pad=False)
    box(cell, "li", vss_t - 0.085, 0.0, vss_t + 0.085, tail_y + 0.3)
    land(TAIL_X, tail, tail_y + 0.275)

    # input pair: A is xinp on RBL, B is xinn on VREF, both with TAIL on the left
    fingers, (low, vref_y, high), gate = abba(cell, tail_y + 0.55 + 0.51)
    for k, y in enumerate(fingers):
        land(TAIL_X, STACK_X + 0.125, y + 0.25)
        drain(k, y)
    # RBL climbs on metal 3, well clear of the DN column, and its lower stub
    # reaches back over the tail landings as VREF does
    stub(cell, TAIL_X, RISER_X, low)
    up_to_m3(cell, RISER_X, low, m1pad=False)
    stub(cell, gate, RISER_X, high)
    up_to_m3(cell, RISER_X, high, m1pad=False)
    box(cell, "m1", 0.0, vref_y - 0.13, WIDTH, vref_y + 0.13)
    assert abs(vref_y - VREF_Y) < 1e-6
    input_bottom = fingers[0]

    # cross-coupled nfets: A is xcnp (OUTN, gate OUTP, DP), B is xcnn (OUTP, gate OUTN, DN)
    fingers, rows, gate = abba(cell, high + 0.54)
    for k, y in enumerate(fingers):
        outputs(k, y, rows, gate)
        drain(k, y)
    high = rows[2]
    n_top = fingers[3] + 0.5
    for x in (0.76, 2.96):
        dummy_island(cell, x, input_bottom, n_top - input_bottom, input_bottom - CLEAR, 0.0)

    # VSS guard between the drain columns, taken from the tail source. It is
    # set nearer DP because the outer edge of DN already faces the dummy island.
    guard_y = tail_y + 0.235
    mcon(cell, vss_t, guard_y, pad=False)
    via(cell, GUARD_X, guard_y)
    vline(cell, GUARD_X, guard_y, fingers[3] + 0.41, width=0.14)

    # ---------------------------------------------------------------- P side
    # input resets, DP [SAE] VDD [SAE] DN, and the SAE bar shared with the
    # output resets
    reset_y = n_top + CLEAR + CLEAR_P
    (dp_r, vdd_r, dn_r), (rip, rin), _ = strip(cell, DRAIN_X - 0.145, reset_y, 0.42, [0.15, 0.15], [True] * 3)
    land(DP_X, dp_r, reset_y + 0.21)
    land(DN_X, dn_r, reset_y + 0.21)
    bar_y = reset_y + 0.42 + CLEAR_P
    output_reset = STACK_X + 0.125 + 0.215
    for x in (rip, rin):
        extend_gate(cell, x, 0.15, reset_y + 0.42, bar_y)
    box(cell, "poly", output_reset - 0.075, bar_y - 0.165, rin + 0.075, bar_y + 0.165)
    polycon(cell, 2.47, bar_y, li_wide=True)
    mcon(cell, 2.47, bar_y, pad=False)

    # SAE climbs on metal 3 midway between DP and DN, clear of both outputs,
    # and its landing on the bar spans both reset drains
    box(cell, "m1", 2.47 - 0.145, bar_y - 0.13, DN_X + 0.16, bar_y + 0.13)
    square(cell, "via", SAE_X, bar_y, 0.15)
    via2(cell, SAE_X, bar_y, m2_width=0.28)
    vline(cell, SAE_X, SAE_Y - 0.165, bar_y + 0.165, layer="m3", width=0.30)

    # output resets, xrsn then xrsp, on one gate
    first = bar_y + CLEAR_P
    second = first + 0.84 + 0.27
    for y, column in ((first, OUTN_X), (second, OUTP_X)):
        left, right, _ = finger(cell, y, w=0.84, gate=0.15, ends=(0.04, 0.06))
        land(column, left, y + 0.42)
        box(cell, "m1", OUTP_X - 0.16, y + 0.29, OUTN_X, y + 0.55)
        supply(right, y + 0.42)
    extend_gate(cell, output_reset, 0.15, bar_y, second)

    # the input resets take VDD from the first output reset supply, because the
    # SAE landing holds the bar row
    vdd_y = first + 0.42
    box(cell, "li", vdd_r - 0.085, reset_y + 0.1, vdd_r + 0.085, vdd_y + 0.085)
    mcon(cell, vdd_r, vdd_y, pad=False)

    # cross-coupled pfets: A is xcpp (OUTN, gate OUTP), B is xcpn (OUTP, gate OUTN)
    fingers, rows, gate = abba(cell, second + 0.84 + 0.505, CLEAR_P)
    for k, y in enumerate(fingers):
        outputs(k, y, rows, gate)
        supply(DRAIN_X, y + 0.25)
    high = rows[2]
    p_bottom, p_top = fingers[0], fingers[3] + 0.5

    # buffer pull-ups, gates contacted below
    gate_y = high + 0.54
    buffer_y = gate_y + CLEAR_P
    height = round(buffer_y + 0.84 + 0.415, 3)
    vdd_b, p_middle = buffers(buffer_y, gate_y)
    box(cell, "li", vdd_b - 0.085, buffer_y + 0.4, vdd_b + 0.085, height)
    for x in (0.76, 2.96):
        dummy_island(cell, x, p_bottom, p_top - p_bottom, high, height)

    # metal 2 columns, the read bitline out to the top edge
    for column, ys in reach.items():
        vline(cell, column, min(ys) - 0.16, max(ys) + 0.16)
    top = height - 0.5
    vline(cell, RISER_X, low - 0.165, top + 0.165, layer="m3", width=0.30)
    box(cell, "m3", BL_X - 0.165, top - 0.165, RISER_X + 0.15, top + 0.165)
    via2(cell, BL_X, top)
    vline(cell, BL_X, top, height)
    vline(cell, VDD_X, vdd_y - 0.13, height, layer="m1")
    vline(cell, SP_X, 0.0, p_middle + 0.165, layer="m3", width=0.30)
    vline(cell, SN_X, 0.0, p_middle + 0.165, layer="m3", width=0.30)

    close_npc(cell)
    wells(cell, (0.65, n_top + 0.125), (reset_y - 0.125, height - 0.29), n_top + 0.34, height)
    return cell, height


# ------------------------------------------------------------------------------
# SR latch and Q driver
# ------------------------------------------------------------------------------
# Two NOR gates side by side, HT on the left and HB on the right, and the Q
# inverter beside them. The two pull-down drains of each gate are joined on
# metal 1 and its pull-up drain on metal 2. The cross links run on metal 1 at
# two heights.

Q_X = 3.81


def draw_output():
    cell = layout.create_cell("baoread_output")

    # pull-downs
    (ht_a, vss_t, ht_b), (sp, hb_t), _ = strip(cell, 0.395, 0.74, 0.42, [0.15] * 2, [True] * 3)
    (hb_a, vss_b, hb_b), (sn, ht_g), _ = strip(cell, 1.815, 0.74, 0.42, [0.15] * 2, [True] * 3)
    (vss_q, q_n), (q_gate,), _ = strip(cell, 3.235, 0.74, 0.5, [0.15], [True, True])

    # gate contact rows and pull-ups
    row_a = 1.24 + CLEAR
    row_b = row_a + 0.5
    row_c = row_b + 0.5
    p_y = row_c + CLEAR_P
    (vdd_t, _, ht_p), _, _ = strip(cell, 0.395, p_y, 1.26, [0.15] * 2, [True, 0.28, True])
    (vdd_b, _, hb_p), _, _ = strip(cell, 1.815, p_y, 1.26, [0.15] * 2, [True, 0.28, True])
    (vdd_q, q_p), _, _ = strip(cell, 3.235, p_y, 1.0, [0.15], [True, True])
    for x in (sp, hb_t, sn, ht_g):
        extend_gate(cell, x, 0.15, 1.16, p_y)
    extend_gate(cell, q_gate, 0.15, 1.24, p_y)
    height = round(p_y + 1.26 + 0.415, 3)
    n_middle, p_middle = 0.95, p_y + 0.63

    # SP and SN from metal 3
    for x in (sp, sn):
        polycon(cell, x, row_a)
        mcon(cell, x, row_a)
        up_to_m3(cell, x, row_a)
        vline(cell, x, 0.0, row_a + 0.165, layer="m3", width=0.30)

    # HT: both pull-down drains on metal 1, the pull-up on metal 2, to the HB gate
    for a, b, p in ((ht_a, ht_b, ht_p), (hb_a, hb_b, hb_p)):
        mcon(cell, a, n_middle)
        mcon(cell, b, n_middle)
        stub(cell, a, b, n_middle)
        via(cell, b, n_middle, m1pad=False, m2pad=True)
        mcon(cell, p, p_middle)
        via(cell, p, p_middle, m1pad=False, m2pad=True)
        vline(cell, p, n_middle, p_middle)
    polycon(cell, ht_g, row_b, li_wide=True)
    mcon(cell, ht_g, row_b)
    via(cell, ht_b, row_b, m1pad=False, m2pad=False)
    stub(cell, ht_b, ht_g, row_b)

    # HB to the HT gate and the Q inverter
    for x in (hb_t, q_gate):
        polycon(cell, x, row_c, li_wide=True)
        mcon(cell, x, row_c)
    via(cell, hb_b, row_c, m1pad=False, m2pad=False)
    stub(cell, hb_t, q_gate, row_c)

    # Q out on metal 2
    for y in (0.99, p_y + 0.5):
        mcon(cell, q_n, y)
        via(cell, q_n, y, m1pad=False, m2pad=True)
    vline(cell, Q_X, 0.99 - 0.16, height)

    # supplies
    for x in (vss_t, vss_b, vss_q):
        box(cell, "li", x - 0.085, 0.0, x + 0.085, 1.0)
    for x in (vdd_t, vdd_b, vdd_q):
        box(cell, "li", x - 0.085, p_y + 0.5, x + 0.085, height)

    box(cell, "npc", 0.57, row_a - 0.185, 3.78, row_c + 0.185)
    wells(cell, (0.615, 1.365), (p_y - 0.125, height - 0.29), p_y - 0.18, height)
    return cell, height


# ------------------------------------------------------------------------------
# Slice
# ------------------------------------------------------------------------------

VDD_STRAP_X = 0.80
VSS_STRAP_X = 1.49


def place_chain(top, cells, y, direction):
    """Rows from y away from the array; returns each row's local origin and sense, and the far end."""
    placed = []
    for k, (cell, height) in enumerate(cells):
        mirrored = (k % 2 == 0) == (direction < 0)
        if direction < 0:
            origin = y if mirrored else y - height
        else:
            origin = y + height if mirrored else y
        sign = -1.0 if mirrored else 1.0
        top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, 0.0, mirrored, 0.0, origin)))
        placed.append((origin, sign, height))
        y += direction * height
    return placed, y


def main(path):
    top = layout.create_cell("baoread_column")
    bitcell = draw_bitcell()
    place_array(top, bitcell)
    array_top = ROWS * CELL_HEIGHT

    strongarm = draw_strongarm()
    output = draw_output()
    port_a = [draw_precharge("baoread_precharge", RBL_X, (WBL_X, WBLB_X)), draw_write_true(),
              draw_write_complement(), strongarm, output]
    port_b = [draw_precharge("baoread_precharge_b", RBLB_X, ()), strongarm, output]
    below, bottom = place_chain(top, port_a, 0.0, -1.0)
    above, summit = place_chain(top, port_b, array_top, 1.0)

    def at(row, local):
        origin, sign, _ = row
        return origin + sign * local

    # supply straps on metal 4, tied to every rail
    rails = {round(k * CELL_HEIGHT, 3): "VSS" if k % 2 == 0 else "VDD" for k in range(ROWS + 1)}
    for row in below + above:
        rails[round(at(row, 0.0), 3)] = "VSS"
        rails[round(at(row, row[2]), 3)] = "VDD"
    strap_x = {"VDD": VDD_STRAP_X, "VSS": VSS_STRAP_X}
    for y, net in sorted(rails.items()):
        x = strap_x[net]
        up_to_m3(top, x, y, m1pad=False)
        box(top, "m3", x - 0.19, y - 0.32, x + 0.19, y + 0.32)
        square(top, "via3", x, y, 0.20)
    for x in strap_x.values():
        box(top, "m4", x - 0.17, bottom - 0.2, x + 0.17, summit + 0.2)

    # PREB from port A's row to port B's on metal 3
    vline(top, PREB_M3_X, at(below[0], PREB_Y) - 0.165, at(above[0], PREB_Y) + 0.165, layer="m3", width=0.30)

    # ports
    label(top, "m1", "PREB", 0.10, at(below[0], PREB_Y))
    label(top, "m1", "WDE", 0.10, at(below[1], WDE_Y))
    label(top, "m2", "DL", DL_X, at(below[1], 1.0))
    label(top, "m1", "SAE", 0.10, at(below[3], SAE_Y))
    label(top, "m1", "VREF", 0.10, at(below[3], VREF_Y))
    label(top, "m1", "SAEB", 0.10, at(above[1], SAE_Y))
    label(top, "m1", "VREFB", 0.10, at(above[1], VREF_Y))
    label(top, "m2", "Q", Q_X, bottom + 0.10)
    label(top, "m2", "BQ", Q_X, summit - 0.10)
    label(top, "m1", "VSS", 0.10, 0.0)
    label(top, "m1", "VDD", 0.10, CELL_HEIGHT)

    # bitlines, probed by the benches
    label(top, "m2", "RBL", RBL_X, 1.5)
    label(top, "m2", "RBLB", RBLB_X, 1.5)
    label(top, "m2", "WBL", WBL_X, 1.5)
    label(top, "m2", "WBLB", WBLB_X, 1.5)

    box(top, "boundary", 0.0, bottom, WIDTH, summit)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"slice {WIDTH:.2f} x {summit - bottom:.2f} um, cell {WIDTH:.2f} x {CELL_HEIGHT:.3f} um, "
          f"periphery {summit - bottom - array_top:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1])
