# ------------------------------------------------------------------------------
# baoread_column.py    Column slice layout, sixteen cells and periphery
# ------------------------------------------------------------------------------

import os
import sys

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

WIDTH = 3.70          # column pitch
CELL_HEIGHT = 3.26    # row pitch of the array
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
        square(cell, "m1", x, y, 0.32)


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


# ------------------------------------------------------------------------------
# Rails with taps
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Bit cell
# ------------------------------------------------------------------------------
# VSS rail at the bottom edge and VDD rail at the top edge, each shared with the
# mirrored row beside it. Word lines run on metal 1, bitlines on metal 2.

WWL_Y = 0.465
RWL_Y = 2.84
Q_TRACK = 1.435
QB_TRACK = 1.775


def draw_bitcell():
    cell = layout.create_cell("baoread_bitcell")
    height = CELL_HEIGHT

    # storage core and access devices
    core, (ax1, pd1, pd2, ax2), _ = strip(cell, 0.14, 0.74, 0.42, [0.15] * 4, [True] * 5)
    wbl, q_n, vss_n, qb_n, wblb = core
    loads, _, _ = strip(cell, 0.14 + 0.43, 2.10, 0.42, [0.15] * 2, [True] * 3)
    q_p, vdd_p, qb_p = loads

    # read stack
    stack, (rs1, rs2), _ = strip(cell, 2.42, 0.60, 0.84, [0.15, 0.15], [True, 0.27, True])
    vss_r, _, rbl = stack

    # gates
    for x in (pd1, pd2):
        extend_gate(cell, x, 0.15, 1.29, 1.97)
    extend_gate(cell, rs1, 0.15, 1.50, 1.70)
    extend_gate(cell, rs2, 0.15, 1.50, 2.75)
    for x in (ax1, ax2):
        polycon(cell, x, WWL_Y, li_wide=True)
        mcon(cell, x, WWL_Y, pad=False)
    polycon(cell, pd2, Q_TRACK, li_wide=True)
    polycon(cell, pd1 - 0.05, QB_TRACK, li_wide=True)
    polycon(cell, rs1, QB_TRACK, li_wide=True)
    polycon(cell, rs2, RWL_Y, li_wide=True)
    mcon(cell, rs2, RWL_Y, pad=False)
    box(cell, "npc", pd1 - 0.235, Q_TRACK - 0.185, pd2 + 0.185, QB_TRACK + 0.185)

    # cross coupling
    box(cell, "li", q_n - 0.085, 1.0, q_n + 0.085, Q_TRACK + 0.085)
    box(cell, "li", q_n - 0.085, Q_TRACK - 0.085, pd2 + 0.165, Q_TRACK + 0.085)
    box(cell, "li", qb_p - 0.085, QB_TRACK - 0.085, qb_p + 0.085, 2.20)
    box(cell, "li", pd1 - 0.215, QB_TRACK - 0.085, rs1 + 0.165, QB_TRACK + 0.085)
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
    for x, y in ((wbl, 0.95), (wblb, 0.95), (rbl, 1.02)):
        mcon(cell, x, y, pad=False)
        via(cell, x, y, m2pad=False)
        box(cell, "m2", x - M2_WIDTH / 2, 0.0, x + M2_WIDTH / 2, height)

    # word lines
    box(cell, "m1", 0.0, WWL_Y - 0.115, WIDTH, WWL_Y + 0.115)
    box(cell, "m1", 0.0, RWL_Y - 0.115, WIDTH, RWL_Y + 0.115)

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
            wwl, rwl = row * CELL_HEIGHT + WWL_Y, row * CELL_HEIGHT + RWL_Y
        else:
            trans = db.DCplxTrans(1.0, 0.0, True, 0.0, (row + 1) * CELL_HEIGHT)
            wwl, rwl = (row + 1) * CELL_HEIGHT - WWL_Y, (row + 1) * CELL_HEIGHT - RWL_Y
        top.insert(db.DCellInstArray(bitcell.cell_index(), trans))
        label(top, "m1", f"WWL{row}", 0.10, wwl)
        label(top, "m1", f"RWL{row}", 0.10, rwl)


# ------------------------------------------------------------------------------
# Periphery rows
# ------------------------------------------------------------------------------
# Each row is drawn with VSS at its bottom edge and VDD at its top edge, and is
# mirrored where needed so that neighbouring rows share a rail.

RBL_X = 3.415
WBL_X = 0.285
WBLB_X = 2.005
DL_X = 2.95
VREF_X = 0.285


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


def draw_precharge():
    cell = layout.create_cell("baoread_precharge")
    height = 4.41

    # keeper inverter and keeper
    (kb, vss), (gate,), _ = strip(cell, 0.185, 0.42, 0.42, [0.15], [True, True])
    (_, vdd, rbl_p), _, _ = strip(cell, 0.185, 1.775, 0.42, [0.15, 2.0], [True] * 3)
    extend_gate(cell, gate, 0.15, 0.50, 1.70)

    # precharge
    (vdd_pre, rbl_pre), (pre,), _ = strip(cell, 2.465, 2.67, 1.0, [0.15], [True, True])

    # RBL into the keeper inverter, jogged clear of KB
    box(cell, "poly", gate - 0.075, 0.95, 0.925, 1.28)
    polycon(cell, 0.79, 1.115, li_wide=True)
    mcon(cell, 0.79, 1.115, pad=False)
    box(cell, "m1", 0.63, 0.985, RBL_X + 0.16, 1.245)
    via(cell, RBL_X, 1.115, m1pad=False)

    # KB to the keeper gate
    box(cell, "li", kb - 0.085, 0.50, kb + 0.085, 2.10)
    box(cell, "poly", 1.765, 1.29, 2.035, 1.70)
    polycon(cell, 1.90, 1.455, li_wide=True)
    box(cell, "li", kb - 0.085, 1.37, 2.065, 1.54)

    # RBL from keeper and precharge to metal 2
    box(cell, "li", rbl_p - 0.085, 1.85, rbl_p + 0.085, 3.50)
    mcon(cell, rbl_pre, 3.17, pad=False)
    box(cell, "m1", rbl_pre - 0.16, 3.01, RBL_X + 0.16, 3.33)
    via(cell, RBL_X, 3.17, m1pad=False)

    # PREB
    box(cell, "poly", pre - 0.075, 3.79, 3.295, 4.155)
    polycon(cell, 3.16, 3.99, li_wide=True)
    mcon(cell, 3.16, 3.99, pad=False)
    box(cell, "m1", 0.0, 3.875, WIDTH, 4.105)

    # supplies
    box(cell, "li", vss - 0.085, 0.0, vss + 0.085, 0.55)
    box(cell, "li", vdd - 0.085, 1.90, vdd + 0.085, height)
    box(cell, "li", vdd_pre - 0.085, 3.0, vdd_pre + 0.085, height)

    # bitlines pass through
    for x in (WBL_X, WBLB_X, RBL_X):
        box(cell, "m2", x - M2_WIDTH / 2, 0.0, x + M2_WIDTH / 2, height)
    wells(cell, (0.295, 0.965), (1.65, 3.795), 1.595, height)
    return cell, height


WDE_Y = 0.465
WDE_JUMPER_X = 1.30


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

    for x in (WBLB_X, RBL_X):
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

    for x in (DL_X, RBL_X):
        box(cell, "m2", x - M2_WIDTH / 2, 0.0, x + M2_WIDTH / 2, height)
    wells(cell, (0.615, 2.865), (3.21, 4.46), 3.155, height)
    return cell, height


# ------------------------------------------------------------------------------
# StrongARM latch
# ------------------------------------------------------------------------------
# The input pair is a cross quad (U below, T above), and each cross-coupled
# pair is split A B A about a common centre, every strip with its drain on the
# same side. Dummies close every matched strip at both ends, and their gate,
# source and drain sit on the rail, so LVS drops them.

SAE_Y = 0.465
SAE_TOP_Y = 9.88
SAE_X = 1.85
VREF_Y = 1.435
OUTN_X = 0.285
OUTP_X = 0.695
DN_X = 1.27
DP_X = 2.43
TAIL_X = 1.85
OUTN_M3 = 0.285
OUTP_M3 = 0.92
OUTN_DROP_Y = 5.05
OUTP_DROP_Y = 2.90


def stub(cell, x1, x2, y):
    box(cell, "m1", min(x1, x2) - 0.16, y - 0.13, max(x1, x2) + 0.16, y + 0.13)


def vline(cell, x, y1, y2, layer="m2", width=M2_WIDTH):
    box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def dummy_island(cell, x, y, w, gate, tie_y, ends):
    """Dummy device tied to VSS, its column at the slice edge run down to the rail."""
    (left, right), (centre,), _ = strip(cell, x, y, w, [gate], [True, True], ends=ends)
    edge, inner = (left, right) if x < WIDTH / 2 else (right, left)
    polycon(cell, centre, tie_y, li_wide=True)
    box(cell, "poly", centre - gate / 2, y, centre + gate / 2, tie_y)
    box(cell, "li", left - 0.085, tie_y - 0.085, right + 0.085, tie_y + 0.085)
    box(cell, "li", inner - 0.085, y, inner + 0.085, tie_y)
    box(cell, "li", edge - 0.085, 0.0, edge + 0.085, tie_y)


def draw_senseamp():
    cell = layout.create_cell("baoread_strongarm")
    height = 15.855

    # ---------------------------------------------------------------- N side
    # tail on SAE, its drain left of the TAIL line so that the diffusion
    # clears the VREF gate contact of the input quad
    (vss_t, tail), (tail_gate,), _ = strip(cell, 0.755, 0.74, 0.55, [0.5], [True, True])
    polycon(cell, tail_gate, SAE_Y)
    mcon(cell, tail_gate, SAE_Y, pad=False)
    box(cell, "m1", 0.0, SAE_Y - 0.115, WIDTH, SAE_Y + 0.115)
    box(cell, "li", vss_t - 0.085, 0.0, vss_t + 0.085, 1.0)
    mcon(cell, tail, 0.95)
    stub(cell, tail, TAIL_X, 0.95)
    via(cell, TAIL_X, 0.95)

    # input quad: U is DP [RBL] TAIL [VREF] DN, T is DN [VREF] TAIL [RBL] DP
    tight = (0.04, 0.04)
    (dp_u, tail_u, dn_u), (rbl_u, vref_u), _ = strip(cell, 1.145, 2.11, 0.5, [0.3, 0.3], [True] * 3, ends=tight)
    (dn_t, tail_t, dp_t), (vref_t, rbl_t), _ = strip(cell, 1.145, 3.21, 0.5, [0.3, 0.3], [True] * 3, ends=tight)
    vline(cell, TAIL_X, 0.79, 3.62)
    stack(cell, tail_u, 2.36, m1pad=True)
    stack(cell, tail_t, 3.46, m1pad=True)

    # U gates: VREF on the full-width VREF line, RBL on the track above it
    extend_gate(cell, vref_u, 0.3, 1.50, 2.0)
    polycon(cell, vref_u, VREF_Y, li_wide=True)
    mcon(cell, vref_u, VREF_Y, pad=False)
    box(cell, "m1", 0.0, VREF_Y - 0.13, WIDTH, VREF_Y + 0.13)
    via(cell, VREF_X, VREF_Y, m1pad=False, m2pad=False)
    polycon(cell, rbl_u, 1.835, li_wide=True)
    mcon(cell, rbl_u, 1.835, pad=False)
    stub(cell, rbl_u, RBL_X, 1.835)
    via(cell, RBL_X, 1.835, m1pad=False)
    box(cell, "npc", 1.375, 1.25, 2.325, 2.02)

    # T gates: VREF to the left, RBL to the right, stubs of equal length
    for x in (vref_t, rbl_t):
        polycon(cell, x, 3.985, li_wide=True)
        mcon(cell, x, 3.985, pad=False)
    box(cell, "npc", 1.375, 3.80, 2.325, 4.71)
    stub(cell, VREF_X, vref_t, 3.985)
    stub(cell, rbl_t, RBL_X, 3.985)
    via(cell, VREF_X, 3.985, m1pad=False, m2pad=False)
    via(cell, RBL_X, 3.985, m1pad=False)
    vline(cell, VREF_X, 1.275, 4.145)
    vline(cell, RBL_X, 1.675, height)

    # diagonal links of the quad: DN on li, DP on metal 1
    box(cell, "li", dn_u - 0.085, 2.40, dn_u + 0.085, 2.995)
    box(cell, "li", dn_t - 0.085, 2.825, dn_u + 0.085, 2.995)
    box(cell, "li", dn_t - 0.085, 2.825, dn_t + 0.085, 3.40)
    mcon(cell, dp_t, 3.46, pad=False)
    mcon(cell, dp_u, 2.36, pad=False)
    box(cell, "m1", dp_t - 0.115, 2.795, dp_t + 0.115, 3.575)
    box(cell, "m1", dp_u - 0.115, 2.795, dp_t + 0.115, 3.025)
    box(cell, "m1", dp_u - 0.115, 2.215, dp_u + 0.115, 3.025)
    via(cell, dp_t, 3.46, m1pad=False)
    box(cell, "m1", dp_t - 0.16, 3.30, dp_t + 0.16, 3.62)
    stack(cell, dn_t, 3.46)
    vline(cell, DP_X, 3.30, 9.325)
    vline(cell, DN_X, 3.30, 9.325)

    # cross-coupled nfets as A B A: xcnp in two halves around xcnn, drain left
    # and source right in every strip
    (outn_a1, dp_a1), (outp_a1,), _ = strip(cell, 1.725, 4.80, 0.5, [0.3], [True, True], ends=tight)
    (outp_b, dn_b), (outn_b,), _ = strip(cell, 1.725, 6.08, 1.0, [0.3], [True, True], ends=tight)
    strip(cell, 1.725, 7.86, 0.5, [0.3], [True, True], ends=tight)

    # xcnp gates to OUTP, below the lower half and above the upper half
    for edge, pad_y in ((4.80, 4.525), (8.36, 8.635)):
        extend_gate(cell, outp_a1, 0.3, min(edge, pad_y), max(edge, pad_y))
        polycon(cell, outp_a1, pad_y, li_wide=True)
        mcon(cell, outp_a1, pad_y, pad=False)
        stub(cell, OUTP_X, outp_a1, pad_y)
        via(cell, OUTP_X, pad_y, m1pad=False, m2pad=False)

    # xcnp drains to OUTN, sources to DP
    for y in (5.05, 8.11):
        mcon(cell, outn_a1, y, pad=False)
        stub(cell, OUTN_X, outn_a1, y)
        via(cell, OUTN_X, y, m1pad=False, m2pad=False)
        stack(cell, dp_a1, y)

    # xcnn gate to OUTN through a jog below its strip
    box(cell, "poly", 1.415, 5.64, outn_b + 0.15, 5.97)
    polycon(cell, 1.55, 5.805, li_wide=True)
    mcon(cell, 1.55, 5.805, pad=False)
    stub(cell, OUTN_X, 1.55, 5.805)
    via(cell, OUTN_X, 5.805, m1pad=False, m2pad=False)

    # xcnn drain to OUTP, source to DN
    mcon(cell, outp_b, 6.92, pad=False)
    stub(cell, OUTP_X, outp_b, 6.92)
    via(cell, OUTP_X, 6.92, m1pad=False, m2pad=False)
    mcon(cell, dn_b, 6.24, pad=False)
    stub(cell, DN_X, dn_b, 6.24)
    via(cell, DN_X, 6.24, m1pad=False, m2pad=False)

    # N dummies beside every matched strip, their outer diffusion reaching the
    # slice edge so that it merges with the neighbouring slice's
    dummy_island(cell, 0.0, 2.11, 6.25, 0.3, 8.635, ends=(0.085, 0.04))
    dummy_island(cell, 2.825, 2.11, 6.25, 0.3, 8.635, ends=(0.04, 0.085))

    # ---------------------------------------------------------------- P side
    # input resets, DN [SAE] VDD [SAE] DP
    (dn_r, vdd_r, dp_r), (rin, rip), _ = strip(cell, 1.125, 9.14, 0.42, [0.15, 0.15], [True] * 3)
    stack(cell, dn_r, 9.35)
    mcon(cell, dp_r, 9.35, pad=False)
    via(cell, DP_X, 9.35, m1pad=False)
    box(cell, "m1", dp_r - 0.16, 9.19, DP_X + 0.16, 9.51)

    # SAE bar over the reset gates
    box(cell, "poly", 0.885, SAE_TOP_Y - 0.165, rip + 0.075, SAE_TOP_Y + 0.165)
    for x in (rin, rip):
        extend_gate(cell, x, 0.15, 9.59, 9.79)
    polycon(cell, 1.05, SAE_TOP_Y, li_wide=True)
    mcon(cell, 1.05, SAE_TOP_Y, pad=False)
    box(cell, "m1", 0.0, SAE_TOP_Y - 0.13, WIDTH, SAE_TOP_Y + 0.13)
    for y in (SAE_Y, SAE_TOP_Y):
        via(cell, SAE_X, y, m1pad=True, m2pad=False)
        via2(cell, SAE_X, y)
    vline(cell, SAE_X, SAE_Y, SAE_TOP_Y, layer="m3", width=0.30)

    # cross-coupled pfets as A B A: xcpp in two halves around xcpn, each strip
    # closed by dummies. The xcpp halves carry half of the OUTN reset each, and
    # the xcpn strip carries the OUTP reset.
    def pstrip(y, wide, reset):
        box(cell, "diff", 0.18, y, 1.595, y + wide)
        return strip(cell, 0.18, y, reset, [0.3, 0.3, 0.15, 0.3], [True, True, [0.045], True, True])

    a1_y, b_y, a2_y = 10.385, 12.25, 14.615
    a1_row, b_row, a2_row, tie_row = 11.205, 11.745, 14.295, 15.435
    (vdd_a, vdd_b, outn_a1, vdd_c, vdd_d), (dum_l, cpp, rsn, dum_r), _ = pstrip(a1_y, 0.5, 0.42)
    (_, _, outp_b, _, _), (_, cpn, rsp, _), _ = pstrip(b_y, 1.0, 0.84)
    (_, _, outn_a2, _, _), _, _ = pstrip(a2_y, 0.5, 0.42)

    # SAE on the resets and the right dummy run through all three strips
    extend_gate(cell, rsn, 0.15, SAE_TOP_Y, a2_y + 0.55)
    extend_gate(cell, dum_r, 0.3, a1_y, tie_row)
    extend_gate(cell, dum_l, 0.3, b_y, tie_row)
    extend_gate(cell, dum_l, 0.3, a1_y, a1_row)

    # xcpp gates to OUTP, next to each half on the side facing xcpn
    extend_gate(cell, cpp, 0.3, a1_y + 0.4, a1_row)
    extend_gate(cell, cpp, 0.3, a2_row, a2_y + 0.63)
    extend_gate(cell, cpn, 0.3, b_y + 0.9, b_y + 1.13)
    for y in (a1_row, a2_row):
        polycon(cell, cpp, y)
        mcon(cell, cpp, y, pad=False)
        stub(cell, OUTP_X, cpp, y)
        via(cell, OUTP_X, y, m1pad=False, m2pad=False)

    # xcpn gate to OUTN through a jog below its strip
    box(cell, "poly", 0.615, b_row - 0.165, cpn + 0.15, b_row + 0.165)
    extend_gate(cell, cpn, 0.3, b_row, b_y + 0.1)
    polycon(cell, 0.75, b_row)
    mcon(cell, 0.75, b_row, pad=False)
    stub(cell, OUTN_X, 0.75, b_row)
    via(cell, OUTN_X, b_row, m1pad=False, m2pad=False)

    # dummy ties
    for x, y in ((dum_l, a1_row), (dum_l, tie_row), (dum_r, tie_row)):
        polycon(cell, x, y)
    box(cell, "li", vdd_a - 0.085, a1_row - 0.165, dum_l + 0.085, a1_row + 0.165)
    box(cell, "li", vdd_a - 0.085, tie_row - 0.165, dum_l + 0.085, tie_row + 0.165)
    box(cell, "li", dum_r - 0.085, tie_row - 0.165, vdd_d + 0.085, tie_row + 0.165)
    box(cell, "npc", dum_l - 0.185, a1_row - 0.185, cpp + 0.185, b_row + 0.185)
    box(cell, "npc", dum_l - 0.185, tie_row - 0.185, dum_r + 0.185, tie_row + 0.185)

    # drains
    for x, y in ((outn_a1, a1_y + 0.25), (outn_a2, a2_y + 0.25)):
        mcon(cell, x, y, pad=False)
        stub(cell, OUTN_X, x, y)
        via(cell, OUTN_X, y, m1pad=False, m2pad=False)
    mcon(cell, outp_b, b_y + 0.25, pad=False)
    stub(cell, OUTP_X, outp_b, b_y + 0.25)
    via(cell, OUTP_X, b_y + 0.25, m1pad=False, m2pad=False)
    # OUTN and OUTP run at minimum width between via pads, which halves
    # their coupling along the 10 um that they share
    spans = {OUTN_X: (4.89, a2_y + 0.41), OUTP_X: (OUTP_DROP_Y - 0.13, a2_row + 0.16)}
    for x, (y1, y2) in spans.items():
        vline(cell, x, y1, y2, width=0.14)
    for shape in list(cell.shapes(index("via")).each()):
        centre = shape.dbox.center()
        for x, (y1, y2) in spans.items():
            if abs(centre.x - x) < 1e-6 and y1 <= centre.y <= y2:
                box(cell, "m2", centre.x - 0.13, centre.y - 0.16, centre.x + 0.13, centre.y + 0.16)

    # supplies of the p side
    for y, reset in ((a1_y, 0.42), (b_y, 0.84), (a2_y, 0.42)):
        middle = y + reset / 2
        box(cell, "li", vdd_a, middle - 0.085, vdd_b, middle + 0.085)
        box(cell, "li", vdd_c, middle - 0.085, vdd_d, middle + 0.085)
    box(cell, "li", vdd_a - 0.085, a1_y, vdd_a + 0.085, height)
    box(cell, "li", vdd_d - 0.085, 9.70, vdd_d + 0.085, height)
    box(cell, "li", vdd_r - 0.085, 9.29, vdd_r + 0.085, 9.87)
    box(cell, "li", vdd_r - 0.085, 9.70, vdd_d + 0.085, 9.87)

    # OUTN and OUTP down to the set-reset latch on metal 3. Both leave metal 2
    # at its lower end, so that the metal 3 pair runs beside each other for 5 um
    # and not for the whole cell.
    box(cell, "m2", OUTP_X - 0.13, OUTP_DROP_Y - 0.13, OUTP_M3 + 0.13, OUTP_DROP_Y + 0.13)
    via2(cell, OUTP_M3, OUTP_DROP_Y)
    via2(cell, OUTN_X, OUTN_DROP_Y, m2_width=0.28)
    vline(cell, OUTN_M3, 0.0, OUTN_DROP_Y + 0.165, layer="m3", width=0.30)
    vline(cell, OUTP_M3, 0.0, OUTP_DROP_Y + 0.165, layer="m3", width=0.30)

    # pass-through
    vline(cell, DL_X, 0.0, height)
    wells(cell, (0.615, 8.485), (9.015, 15.24), 8.70, height)
    return cell, height


# ------------------------------------------------------------------------------
# Set-reset latch and Q driver
# ------------------------------------------------------------------------------

Q_X = 3.415
STRAP_LANDING_X = 2.48
VDD_STRAP_X = 2.25
VSS_STRAP_X = 3.10


def draw_output():
    cell = layout.create_cell("baoread_output")
    height = 3.93

    # two nands in shared strips and the Q inverter
    (set_n, _, vss, _, clr_n), (outn, clr, set_g, outp), _ = strip(
        cell, 0.18, 0.74, 0.64, [0.15] * 4, [True, 0.28, True, 0.28, True])
    (vdd1, set_p, vdd2, clr_p, vdd3), _, _ = strip(cell, 0.18, 2.515, 0.42, [0.15] * 4, [True] * 5)
    (vss_q, q_n), (inv,), _ = strip(cell, 2.46, 0.74, 0.5, [0.15], [True, True])
    (vdd_q, q_p), _, _ = strip(cell, 2.46, 2.515, 1.0, [0.15], [True, True])
    for x in (outn, clr, set_g, outp):
        extend_gate(cell, x, 0.15, 1.30, 2.60)
    extend_gate(cell, inv, 0.15, 1.20, 2.60)

    # OUTN and OUTP from metal 3
    for x in (outn, outp):
        extend_gate(cell, x, 0.15, 0.40, 0.80)
        polycon(cell, x, 0.465, li_wide=True)
        mcon(cell, x, 0.465, pad=False)
    stub(cell, OUTN_M3, outn, 0.465)
    via(cell, OUTN_M3, 0.465, m1pad=False, m2pad=False)
    via2(cell, OUTN_M3, 0.465)
    vline(cell, OUTN_M3, 0.0, 0.63, layer="m3", width=0.30)
    via(cell, outp, 0.465, m2pad=False)
    via2(cell, outp, 0.465)
    box(cell, "m3", OUTP_M3 - 0.15, 0.30, outp + 0.165, 0.63)
    vline(cell, OUTP_M3, 0.0, 0.63, layer="m3", width=0.30)

    # SET on the lower track, CLR on the upper track
    polycon(cell, set_g, 1.655, li_wide=True)
    box(cell, "li", set_n - 0.085, 1.30, set_n + 0.085, 1.74)
    box(cell, "li", set_n - 0.085, 1.57, set_g + 0.165, 1.74)
    mcon(cell, set_p, 1.655, pad=False)
    mcon(cell, set_p, 2.725, pad=False)
    box(cell, "m1", set_p - 0.115, 1.51, set_p + 0.115, 2.87)
    polycon(cell, clr, 2.195, li_wide=True)
    box(cell, "poly", 2.315, 2.03, inv + 0.075, 2.36)
    polycon(cell, 2.45, 2.195, li_wide=True)
    box(cell, "li", clr - 0.165, 2.11, 2.615, 2.28)
    box(cell, "li", clr_n - 0.085, 1.30, clr_n + 0.085, 2.28)
    box(cell, "li", clr_p - 0.085, 2.11, clr_p + 0.085, 2.60)
    box(cell, "npc", clr - 0.185, 1.47, set_g + 0.185, 2.38)

    # Q out on metal 2
    box(cell, "li", q_n - 0.085, 0.80, q_n + 0.085, 3.40)
    mcon(cell, q_n, 1.90, pad=False)
    stub(cell, q_n, Q_X, 1.90)
    via(cell, Q_X, 1.90, m1pad=False, m2pad=False)
    vline(cell, Q_X, 1.74, height)

    # supplies
    for x in (vss, vss_q):
        box(cell, "li", x - 0.085, 0.0, x + 0.085, 1.0)
    for x in (vdd1, vdd2, vdd3, vdd_q):
        box(cell, "li", x - 0.085, 2.60, x + 0.085, height)

    vline(cell, DL_X, 0.0, height)
    wells(cell, (0.615, 1.505), (2.39, 3.64), 2.335, height)
    return cell, height


# ------------------------------------------------------------------------------
# Slice
# ------------------------------------------------------------------------------

PERIPHERY = (draw_precharge, draw_write_true, draw_write_complement, draw_senseamp, draw_output)


def main(path):
    top = layout.create_cell("baoread_column")
    bitcell = draw_bitcell()
    place_array(top, bitcell)

    # periphery rows below the array, every other row mirrored to share rails
    y = 0.0
    origins = {}
    for k, draw in enumerate(PERIPHERY):
        cell, height = draw()
        if k % 2 == 0:
            trans = db.DCplxTrans(1.0, 0.0, True, 0.0, y)
            origins[draw.__name__] = (y, -1.0, height)
        else:
            trans = db.DCplxTrans(1.0, 0.0, False, 0.0, y - height)
            origins[draw.__name__] = (y - height, 1.0, height)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        y -= height
    bottom = y

    # supply straps on metal 4, tied to every rail
    rails = {round(k * CELL_HEIGHT, 3): "VSS" if k % 2 == 0 else "VDD" for k in range(ROWS + 1)}
    for origin, sign, height in origins.values():
        rails[round(origin, 3)] = "VSS"
        rails[round(origin + sign * height, 3)] = "VDD"
    strap_x = {"VDD": VDD_STRAP_X, "VSS": VSS_STRAP_X}
    for y, net in sorted(rails.items()):
        via(top, STRAP_LANDING_X, y, m1pad=False)
        via2(top, STRAP_LANDING_X, y)
        x = strap_x[net]
        box(top, "m3", min(x - 0.45, STRAP_LANDING_X - 0.195), y - 0.165, max(x, STRAP_LANDING_X) + 0.195, y + 0.165)
        square(top, "via3", x, y, 0.20)
    for net, x in strap_x.items():
        box(top, "m4", x - 0.17, bottom - 0.2, x + 0.17, ROWS * CELL_HEIGHT + 0.2)

    def at(row, local):
        origin, sign, _ = origins[row]
        return origin + sign * local

    # ports
    label(top, "m1", "PREB", 0.10, at("draw_precharge", 3.99))
    label(top, "m1", "WDE", 0.10, at("draw_write_true", WDE_Y))
    label(top, "m1", "SAE", 0.10, at("draw_senseamp", SAE_Y))
    label(top, "m1", "VREF", 0.10, at("draw_senseamp", VREF_Y))
    label(top, "m1", "VSS", 0.10, 0.0)
    label(top, "m1", "VDD", 0.10, CELL_HEIGHT)
    label(top, "m2", "DL", DL_X, bottom + 0.10)
    label(top, "m2", "Q", Q_X, bottom + 0.10)

    # bitlines, probed by the benches
    label(top, "m2", "RBL", RBL_X, 1.5)
    label(top, "m2", "WBL", WBL_X, 1.5)
    label(top, "m2", "WBLB", WBLB_X, 1.5)

    box(top, "boundary", 0.0, bottom, WIDTH, ROWS * CELL_HEIGHT)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"slice {WIDTH:.2f} x {ROWS * CELL_HEIGHT - bottom:.2f} um, cell {WIDTH:.2f} x {CELL_HEIGHT:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1])
