#!/usr/bin/env python3
# ==============================================================================
# rmsdet_dac.py -- common-centroid layout of the offset DAC
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from drawing import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, Drawing, Mos, Rows  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rmsdet_dac.gds"

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
SIZE = {
    # name     kind     w        l        ng
    "piece":  ("pmos", "3.6u",  "12u",   1),    # 16 units
    "diode3": ("pmos", "10.8u", "1.875u", 3),   # XDD, lower part
    "diode2": ("pmos", "7.2u",  "1.875u", 2),   # XDD, upper part
    "unit":   ("pmos", "0.3u",  "4u",    1),    # sub-diode and sub-unit finger
    "XNF":    ("nmos", "0.6u",  "16u",   1),
    "XNM":    ("nmos", "0.6u",  "16.2u", 1),
    "XDOFF":  ("pmos", "1u",    "0.13u", 1),
    "XSOFF":  ("pmos", "1u",    "0.13u", 1),
    "XSP8":   ("pmos", "4u",    "0.13u", 1),
    "XSN8":   ("pmos", "4u",    "0.13u", 1),
    "XSP7":   ("pmos", "2u",    "0.13u", 1),
    "XSN7":   ("pmos", "2u",    "0.13u", 1),
    "XSP6":   ("pmos", "1u",    "0.13u", 1),
    "XSN6":   ("pmos", "1u",    "0.13u", 1),
}
for bit in range(6):
    SIZE[f"XSP{bit}"] = SIZE[f"XSN{bit}"] = ("pmos", "0.5u", "0.13u", 1)

QUIET = {"idac", "feed", "sub"}   # mirror gates, a free track either side

dac = Drawing("rmsdet_dac")
rect, via, label = dac.rect, dac.via, dac.label


def mos(name, x, y, mirror=False):
    kind, w, l, ng = SIZE[name]
    return Mos(dac, kind, w, l, ng, x, y, mirror)


def activ(name):
    kind, w, l, ng = SIZE[name]
    return dac.pcell(kind, w=w, l=l, ng=str(ng)).dbbox(dac.layer(ACTIV))


# ------------------------------------------------------------------------------
# Main array
# ------------------------------------------------------------------------------
# Five rows of pieces, each bit point-symmetric about b4 in the middle. D is
# part of the diode XDD, three fingers below and two above, and F one of the
# two feed pieces of XBF.
# Every row ends in a dummy piece. The source and drain buses run on Metal2
# over the pieces, the gate bus above each row.
MAP = """
    7 8 6 D 8 7 8
    8 8 8 F 7 8 6
    8 7 5 4 5 7 8
    6 8 7 F 8 8 8
    8 7 8 D 6 8 7
"""
ARRAY_X    = 2.8
ARRAY_Y    = 15.2
ROW_PITCH  = 4.8
PIECE_GAP  = 0.72
TRACK      = (0.2, 1.0, 1.8, 2.6, 3.4)   # over the diffusion
GATE_TRACK = 4.2
DRAIN      = {"F": "feed", **{str(bit): f"c{bit}" for bit in range(4, 9)}}

map_rows = [line.split() for line in MAP.strip().splitlines()][::-1]
piece_w = activ("piece").width()
diode_w = max(activ("diode3").width(), activ("diode2").width(), piece_w)
centre = len(map_rows[0]) // 2 + 1
column_x, x = [], ARRAY_X
for index in range(len(map_rows[0]) + 2):
    column_x.append(x)
    x += (diode_w if index == centre else piece_w) + PIECE_GAP
array_right = x - PIECE_GAP

rows = Rows(dac, SIZE, array_right, quiet=QUIET)
rail = rows.rail

for row, cells in enumerate(map_rows):
    y = ARRAY_Y + row * ROW_PITCH
    nets = ["vdd"] + sorted({DRAIN[cell] for cell in cells if cell in DRAIN}, reverse=True)
    tracks = {net: rail(net, y + offset) for net, offset in zip(nets, TRACK)}
    gate = rail("idac", y + GATE_TRACK)

    for index, cell in enumerate(["-"] + cells + ["-"]):
        x = column_x[index]
        if cell == "D":
            name = "diode3" if row == 0 else "diode2"
            unit = mos(name, x + round((diode_w - activ(name).width()) / 2, 2), y)
            for strip in unit.strips[0::2]:
                tracks["vdd"].via(strip)
            drains = unit.strips[1::2]
            for strip in drains:
                rect(METAL1, strip - 0.08, unit.top - 0.1, strip + 0.08, unit.top + 0.4)
            # With three fingers the last drain lies beyond the gate head
            rect(METAL1, drains[0] - 0.08, unit.top + 0.35, drains[-1] + 0.08, unit.top + 0.61)
            unit.gate_to(gate)
            continue

        if index == centre:
            x += (diode_w - piece_w) / 2
        unit = mos("piece", x, y)
        if cell == "-":
            unit.dummy(tracks["vdd"])
            continue
        source, drain = unit.strips
        tracks["vdd"].via(source)
        tracks[DRAIN[cell]].via(drain)
        unit.gate_to(gate)

array_top = ARRAY_Y + (len(map_rows) - 1) * ROW_PITCH + activ("piece").height()
TIE_LOW, TIE_HIGH = ARRAY_Y - 1.2, array_top + 1.2

# ------------------------------------------------------------------------------
# Sub-array
# ------------------------------------------------------------------------------
# Thirty-two sub-diode fingers (D) and fifteen sub-units in one row, mirrored
# about b0. The fingers stand on end, sources down on a vdd bar and drains up
# to buses above. One poly plate joins the gates.
SUB_HALF  = "DD3DD2DD3DD1DD3DD2DD3DD"
SUB_ORDER = "-" + SUB_HALF + "0" + SUB_HALF[::-1] + "-"
SUB_X     = 2.8
SUB_Y     = 2.85
SUB_PITCH = 0.9
SUB_TIE   = SUB_Y - 0.95
SUB_RAIL  = 9.85    # drain buses, clear of the power-down switches' gate bus
SUB_NET   = {"D": "sub", **{str(bit): f"c{bit}" for bit in range(4)}}

kind, w, l, ng = SIZE["unit"]
unit_cell = dac.pcell(kind, w=w, l=l, ng=str(ng))
unit_activ = activ("unit")
sub_top = SUB_Y + unit_activ.width()
sub_middle = SUB_Y + 3.34   # gate bus, above the power-down switches' vdd bus
# A vdd bus between sub and the bit drains keeps the drains' step at the end
# of the wake hold off the sub gate.
sub_rails = {net: rail(net, SUB_RAIL + 0.75 * index) for index, net in enumerate(("sub", "vdd", "c3", "c2", "c1", "c0"))}
sub_gate = rail("sub", sub_middle)

# Fingers turned a quarter, source strip at the bottom
fingers = [SUB_X + index * SUB_PITCH for index in range(len(SUB_ORDER))]
for x in fingers:
    dac.place(unit_cell, db.DTrans(db.DTrans.R90, db.DVector(x + unit_activ.top, SUB_Y - unit_activ.left)))

# Gate plate, a contact in every gap
inner = fingers[1:-1]
rect(GATPOLY, inner[0] - 0.18, SUB_Y + 0.34, inner[-1] + 0.48, sub_top - 0.34)
for x in inner[:-1]:
    dac.contacts(x + 0.52, sub_middle - 0.08, x + 0.68, sub_middle + 0.08)
    sub_gate.via(x + 0.6)

# Drains up to their buses
sub_rails["vdd"].left = fingers[0]
for x, role in zip(inner, SUB_ORDER[1:-1]):
    net = SUB_NET[role]
    rect(METAL1, x + 0.05, sub_top - 0.23, x + 0.25, sub_rails[net].y)
    sub_rails[net].via(x + 0.15)

# Dummies, gates on poly tabs outside the row
sub_left, sub_right = fingers[0], fingers[-1]
rect(GATPOLY, sub_left - 0.42, sub_middle - 0.3, sub_left, sub_middle + 0.3)
rect(GATPOLY, sub_right + 0.3, sub_middle - 0.3, sub_right + 0.72, sub_middle + 0.3)
rect(CONT, sub_left - 0.3, sub_middle - 0.08, sub_left - 0.14, sub_middle + 0.08)
rect(CONT, sub_right + 0.44, sub_middle - 0.08, sub_right + 0.6, sub_middle + 0.08)
rect(METAL1, sub_left - 0.5, SUB_Y, sub_left + 0.3, TIE_LOW + 0.5)   # also takes vdd up to the array's tie
rect(METAL1, sub_right, SUB_Y, sub_right + 0.8, sub_top)

# vdd bar on an N+ tie
dac.tap(sub_left - 0.5, SUB_TIE, sub_right + 0.8, SUB_TIE + 0.5, False)
rect(METAL1, sub_left - 0.5, SUB_TIE, sub_right + 0.8, SUB_Y + 0.23)

# ------------------------------------------------------------------------------
# NMOS mirror
# ------------------------------------------------------------------------------
# XNF and XNM side by side outside the well, between the sub-array and the
# power-down switches, so that feed and sub run short to the channel. Their
# sources sit together in the middle and drop to the ring.
NMOS_X, NMOS_Y = 52.0, 2.0


def facing_pair(left_name, right_name, x, y, gate_net, rise):
    """Two devices facing each other across their sources, one gate bus above."""
    left = mos(left_name, x, y, mirror=True)
    right = mos(right_name, left.right + 0.72, y)
    gate = rail(gate_net, y + rise)
    for unit in (left, right):
        unit.gate_to(gate)
    return left, right


diode_n, mirror_n = facing_pair("XNF", "XNM", NMOS_X, NMOS_Y, "feed", 1.0)
rect(METAL1, diode_n.strips[0] - 0.08, 0.5, mirror_n.strips[0] + 0.08, NMOS_Y + 0.3)
rect(METAL1, diode_n.strips[1] - 0.08, NMOS_Y, diode_n.gates[0][0] + 0.4, diode_n.top + 0.61)
rail("sub", NMOS_Y + 0.15).via(mirror_n.strips[1])

# ------------------------------------------------------------------------------
# Power-down switches
# ------------------------------------------------------------------------------
# XDOFF and XSOFF share a vdd source. XSOFF's drain drops onto the sub-array's
# gate bus, which passes below.
OFF_X, OFF_Y = 112.0, 6.8

hold_main, hold_sub = facing_pair("XDOFF", "XSOFF", OFF_X, OFF_Y, "en_on", 2.3)

source_left, source_right = hold_main.strips[0], hold_sub.strips[0]
rect(METAL1, source_left - 0.08, OFF_Y - 2.2, source_right + 0.08, OFF_Y + 1.0)
rail("vdd", OFF_Y - 2.0).via((source_left + source_right) / 2)
rail("idac", OFF_Y + 0.5).via(hold_main.strips[1])
drain = hold_sub.strips[1]
rect(METAL1, drain - 0.08, sub_middle - 0.2, drain + 0.08, OFF_Y + 0.5)
sub_gate.via(drain)

# ------------------------------------------------------------------------------
# Bit switches
# ------------------------------------------------------------------------------
# One pair a bit right of the riser channel, b8 at the top. XSP and XSN face
# each other across their shared drain, which reaches its bit's riser on
# Metal4. inj_p and inj_n run down the column on Metal3.
CHANNEL_X     = array_right + 1.8
SWITCH_GAP    = 0.72
SWITCH_TOP    = 37.4
SWITCH_PITCH  = 2.8   # from one pair's diffusion to the top of the next
channel_right = rows.channel(CHANNEL_X)
SWITCH_X      = channel_right + 1.0
COLUMN_TIE    = SWITCH_X + 3.0
RING          = (0.0, 0.0, SWITCH_X + 5.6, TIE_HIGH + 2.0)

top = SWITCH_TOP
for bit in range(8, -1, -1):
    width = float(SIZE[f"XSP{bit}"][1][:-1])
    y = top - width
    plus = mos(f"XSP{bit}", SWITCH_X, y)
    minus = mos(f"XSN{bit}", plus.right + SWITCH_GAP, y, mirror=True)

    # Shared drain
    rect(METAL1, plus.strips[1] - 0.08, y - 0.75, minus.strips[1] + 0.08, y + width)
    middle = (plus.strips[1] + minus.strips[1]) / 2
    dac.stack(middle, y - 0.4, "Metal1", "Metal4")
    rows.hookups.append((f"c{bit}", y - 0.4, middle))

    for strip in (plus.strips[0], minus.strips[0]):
        via(strip, y + width / 2)
        via(strip, y + width / 2, 2)

    # XSN's gate bus sits higher, so that XSP's can pass over XSN's head
    for unit, rise, port in ((plus, 0.55, "dac_p_n"), (minus, 1.25, "dac_n_n")):
        gate_y = unit.top + rise
        middle = unit.gate_to(gate_y)
        rect(METAL2, middle - 0.2, gate_y - 0.2, RING[2], gate_y + 0.2)
        label(METAL2, f"{port}[{bit}]", RING[2] - 0.3, gate_y)
    top = y - SWITCH_PITCH

for net, x in (("inj_p", plus.strips[0]), ("inj_n", minus.strips[0])):
    rect(METAL3, x - 0.25, y, x + 0.25, RING[3])
    label(METAL3, net, x, RING[3] - 0.3)

# ------------------------------------------------------------------------------
# Ties, wells and ring
# ------------------------------------------------------------------------------
# N+ ties run below and above the array and down the switch column. A Metal1
# bar at the array's left joins them to the left dummies.
dac.tap(ARRAY_X - 0.6, TIE_LOW, array_right + 0.5, TIE_LOW + 0.5, False)
dac.tap(ARRAY_X - 0.6, TIE_HIGH, COLUMN_TIE + 0.5, TIE_HIGH + 0.5, False)
dac.tap(COLUMN_TIE, SUB_TIE, COLUMN_TIE + 0.5, TIE_HIGH, False)
rect(METAL1, ARRAY_X - 0.6, TIE_LOW, ARRAY_X + 0.2, TIE_HIGH + 0.5)

rect(NWELL, ARRAY_X - 1.2, TIE_LOW - 0.6, COLUMN_TIE + 1.0, TIE_HIGH + 0.8)
rect(NWELL, SUB_X - 1.2, SUB_TIE - 0.5, sub_right + 2.0, TIE_LOW)
rect(NWELL, OFF_X - 1.5, SUB_TIE - 0.5, COLUMN_TIE + 1.0, TIE_LOW)

rows.draw_channel()
dac.ring(*RING)
label(METAL1, "vss", RING[0] + 0.3, RING[1] + 0.3)
dac.write(OUTPUT)
