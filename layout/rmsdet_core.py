#!/usr/bin/env python3
# ==============================================================================
# rmsdet_core.py -- common-centroid layout of the squarer core
# ==============================================================================

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rmsdet_core.gds"

# ------------------------------------------------------------------------------
# Layers and helpers
# ------------------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
LABEL   = 25

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
core = layout.create_cell("rmsdet_core")


def grid(value):
    return round(value / 0.005) * 0.005


def rect(layer, left, bottom, right, top):
    core.shapes(layout.layer(*layer)).insert(db.DBox(grid(left), grid(bottom), grid(right), grid(top)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y):
    core.shapes(layout.layer(metal[0], LABEL)).insert(db.DText(text, grid(x), grid(y)))


def contacts(left, bottom, right, top):
    """Fill the box with contacts at the minimum pitch; return their extent."""
    size, pitch = 0.16, 0.34
    columns = int((right - left - size) / pitch + 1e-6) + 1
    rows = int((top - bottom - size) / pitch + 1e-6) + 1
    x0 = grid(left + (right - left - size - (columns - 1) * pitch) / 2)
    y0 = grid(bottom + (top - bottom - size - (rows - 1) * pitch) / 2)
    for column in range(columns):
        for row in range(rows):
            rect(CONT, x0 + column * pitch, y0 + row * pitch, x0 + column * pitch + size, y0 + row * pitch + size)
    return x0, y0, x0 + (columns - 1) * pitch + size, y0 + (rows - 1) * pitch + size


def via(x, y, lower=1):
    cut, below, above = {1: (VIA1, METAL1, METAL2), 2: (VIA2, METAL2, METAL3)}[lower]
    square(cut, x, y, 0.19)
    square(below, x, y, 0.4)  # 0.4 um pads meet the 0.144 um2 minimum area of Metal2
    square(above, x, y, 0.4)


def tie(left, bottom, right, top):
    """P+ substrate tie: diffusion, implant, contacts, Metal1."""
    rect(ACTIV, left, bottom, right, top)
    rect(PSD, left - 0.18, bottom - 0.18, right + 0.18, top + 0.18)
    contacts(left + 0.07, bottom + 0.07, right - 0.07, top - 0.07)
    rect(METAL1, left, bottom, right, top)


class Mos:
    """One kit PCell placed with its diffusion's lower left at (x, y)."""

    def __init__(self, kind, w, l, ng, x, y, mirror=False):
        cell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
        activ = cell.dbbox(layout.layer(*ACTIV))
        if mirror:
            place = db.DTrans(db.DTrans.M90, db.DVector(x + activ.right, y - activ.bottom))
        else:
            place = db.DTrans(db.DVector(x - activ.left, y - activ.bottom))
        core.insert(db.DCellInstArray(cell.cell_index(), place))

        # Strips and gates in the PCell's own order: source first
        metal = sorted({(box.left + box.right) / 2 for box in map(db.Shape.dbbox, cell.shapes(layout.layer(*METAL1)).each())})
        poly = sorted({(box.left, box.right) for box in map(db.Shape.dbbox, cell.shapes(layout.layer(*GATPOLY)).each())})
        self.strips = [(place * db.DPoint(centre, 0)).x for centre in metal]
        self.gates = [sorted((place * db.DPoint(edge, 0)).x for edge in pair) for pair in poly]
        self.bottom, self.top = y, y + activ.height()

    def gate_head(self):
        """Poly contacts above all gates, joined by one Metal1 pad; return its middle."""
        left, right = self.gates[0][0], self.gates[-1][1]
        middle = (left + right) / 2
        start = 0.15
        if right - left < 0.3:
            # A head wider than the gate starts beyond the endcap to keep Gat.d
            left, right, start = middle - 0.15, middle + 0.15, 0.18
        rect(GATPOLY, left, self.top + start, right, self.top + 0.75)
        x1, y1, x2, y2 = contacts(left + 0.07, self.top + 0.4, right - 0.07, self.top + 0.56)
        rect(METAL1, min(x1 - 0.05, middle - 0.2), y1 - 0.05, max(x2 + 0.05, middle + 0.2), y2 + 0.05)
        return middle

    def gate_to(self, bus_y):
        middle = self.gate_head()
        rect(METAL1, middle - 0.2, self.top + 0.35, middle + 0.2, bus_y)
        via(middle, bus_y)

    def dummy(self):
        """Short drain, gate and source with one Metal1 plate."""
        self.gate_head()
        rect(METAL1, min(self.strips) - 0.08, self.bottom, max(self.strips) + 0.08, self.top + 0.61)


def bus(metal, y, left, right, width=0.5):
    rect(metal, left, y - width / 2, right, y + width / 2)


# ------------------------------------------------------------------------------
# Tail array
# ------------------------------------------------------------------------------
# Nine 10u/4u fingers: four of XTS, four of XTR and the diode XTD in the
# middle, so all three share one centroid. The right half is mirrored, so the
# array is symmetric about the diode. Buses run over the fingers on Metal2.
TAIL_ORDER = ["dummy", "S", "R", "S", "R", "D", "R", "S", "R", "S", "dummy"]
TAIL_PITCH = 5.4   # 0.72 um between fingers keeps via pads and dummy plates apart
TAIL_X     = 1.2   # clear of the ring by more than the implant rules ask
TAIL_DRAIN = {"S": "vs_sig", "R": "vs_rep", "D": "icore"}
TAIL_BUS   = {"vss": 1.0, "vs_sig": 3.5, "vs_rep": 6.0, "icore": 8.5}
TAIL_GATE  = 11.2

tails = []
for index, role in enumerate(TAIL_ORDER):
    unit = Mos("nmos", "10u", "4u", "1", TAIL_X + index * TAIL_PITCH, 0.0, mirror=index > len(TAIL_ORDER) // 2)
    tails.append(unit)
    if role == "dummy":
        unit.dummy()
        via((unit.strips[0] + unit.strips[1]) / 2, TAIL_BUS["vss"])
        continue
    source, drain = unit.strips
    via(source, TAIL_BUS["vss"])
    via(drain, TAIL_BUS[TAIL_DRAIN[role]])
    unit.gate_to(TAIL_GATE)

tail_left, tail_right = TAIL_X, tails[-1].strips[0] + 0.15
centre = (tail_left + tail_right) / 2

# ------------------------------------------------------------------------------
# Pair array
# ------------------------------------------------------------------------------
# Each 10u/2u ng=2 device is two 5u/2u fingers, laid out in the order
# MS1 MR1 MS2 MR2 and mirrored, so signal and replica fingers alternate and
# the four devices share the array's centroid, above the tails' own.
PAIR_ORDER = ["dummy", "MS1", "MR1", "MS2", "MR2", "MR2", "MS2", "MR1", "MS1", "dummy"]
PAIR_PITCH = 3.4   # the tails' 0.72 um gap
PAIR_Y     = 13.2
PAIR_GATE  = {"MS1": "inp", "MS2": "inn", "MR1": "vcm", "MR2": "vcm"}
PAIR_BUS   = {"drain": 14.2, "vs_sig": 15.7, "vs_rep": 17.2, "inp": 19.6, "inn": 20.6, "vcm": 21.6}
TIE_Y      = 12.2   # substrate tie between the arrays, also the pair dummies' vss

pair_left = grid(centre - ((len(PAIR_ORDER) - 1) * PAIR_PITCH + 2.68) / 2)
pairs = []
for index, role in enumerate(PAIR_ORDER):
    unit = Mos("nmos", "5u", "2u", "1", pair_left + index * PAIR_PITCH, PAIR_Y, mirror=index >= len(PAIR_ORDER) // 2)
    pairs.append(unit)
    if role == "dummy":
        unit.dummy()
        rect(METAL1, min(unit.strips) - 0.08, TIE_Y, max(unit.strips) + 0.08, unit.bottom)
        continue
    source, drain = unit.strips
    via(source, PAIR_BUS["vs_sig" if role.startswith("MS") else "vs_rep"])
    via(drain, PAIR_BUS["drain"])
    unit.gate_to(PAIR_BUS[PAIR_GATE[role]])

pair_right = pairs[-1].strips[0] + 0.15
for net in ("inp", "inn", "vcm"):
    bus(METAL2, PAIR_BUS[net], pair_left, pair_right)
    label(METAL2, net, pair_left + 0.3, PAIR_BUS[net])

tie(0.0, TIE_Y - 0.25, tail_right, TIE_Y + 0.25)

# ------------------------------------------------------------------------------
# Header and clamp
# ------------------------------------------------------------------------------
# Beside the arrays, right of the risers. The header's drains sit on the
# pair drain bus, and the clamp's drain on the tail icore bus.
SIDE_X   = 64.0
HEADER_Y = 12.7
CLAMP_Y  = 8.0
EN_X     = 70.0

header = Mos("pmos", "40u", "0.13u", "8", SIDE_X, HEADER_Y)
for strip in header.strips[1::2]:
    via(strip, PAIR_BUS["drain"])
for strip in header.strips[0::2]:
    rect(METAL1, strip - 0.08, HEADER_Y - 0.85, strip + 0.08, HEADER_Y)
header_right = header.strips[-1] + 0.15

# N+ well tie under the sources, on the vdd bar
rect(ACTIV, SIDE_X, HEADER_Y - 1.4, header_right, HEADER_Y - 0.9)
contacts(SIDE_X + 0.07, HEADER_Y - 1.33, header_right - 0.07, HEADER_Y - 0.97)
rect(METAL1, SIDE_X, HEADER_Y - 1.45, header_right, HEADER_Y - 0.85)
rect(NWELL, SIDE_X - 0.31, HEADER_Y - 1.64, header_right + 0.31, HEADER_Y + 5.31)
label(METAL1, "vdd", SIDE_X + 0.3, HEADER_Y - 1.15)

header.gate_head()
header_gate_y = header.top + 0.48
via(header_right - 0.3, header_gate_y)

clamp = Mos("nmos", "1u", "0.13u", "1", SIDE_X, CLAMP_Y)
clamp_gate = clamp.gate_head()
clamp_gate_y = clamp.top + 0.48
via(clamp_gate, clamp_gate_y)
via(clamp.strips[1], TAIL_BUS["icore"])
rect(METAL1, clamp.strips[0] - 0.15, -1.2, clamp.strips[0] + 0.15, CLAMP_Y)

# en_off joins the two gates on Metal2 right of the header's well
bus(METAL2, header_gate_y, header_right - 0.5, EN_X + 0.25, 0.4)
bus(METAL2, clamp_gate_y, clamp_gate - 0.2, EN_X + 0.25, 0.4)
rect(METAL2, EN_X - 0.25, clamp_gate_y - 0.2, EN_X + 0.25, header_gate_y + 0.2)
label(METAL2, "en_off", EN_X, (clamp_gate_y + header_gate_y) / 2)

# ------------------------------------------------------------------------------
# Buses and risers
# ------------------------------------------------------------------------------
# vs_sig and vs_rep rise on Metal3 right of the tail array. The icore drain
# and gate buses join on Metal2 there too, where no other bus crosses.
RISER = {"vs_sig": 61.4, "vs_rep": 62.6}
ICORE_X = 60.6

bus(METAL2, TAIL_BUS["vss"], -0.5, tail_right)
via(-0.3, TAIL_BUS["vss"])
for net, x in RISER.items():
    bus(METAL2, TAIL_BUS[net], tail_left + TAIL_PITCH, x + 0.25)
    bus(METAL2, PAIR_BUS[net], pair_left + PAIR_PITCH, x + 0.25)
    via(x, TAIL_BUS[net], 2)
    via(x, PAIR_BUS[net], 2)
    rect(METAL3, x - 0.25, TAIL_BUS[net] - 0.25, x + 0.25, PAIR_BUS[net] + 0.25)
    label(METAL3, net, x, (TAIL_BUS[net] + PAIR_BUS[net]) / 2)

bus(METAL2, TAIL_BUS["icore"], tail_left + TAIL_PITCH, clamp.strips[1] + 0.2)
bus(METAL2, TAIL_GATE, tail_left + TAIL_PITCH, ICORE_X + 0.25)
rect(METAL2, ICORE_X - 0.25, TAIL_BUS["icore"], ICORE_X + 0.25, TAIL_GATE)
label(METAL2, "icore", ICORE_X, (TAIL_BUS["icore"] + TAIL_GATE) / 2)

bus(METAL2, PAIR_BUS["drain"], pair_left + PAIR_PITCH, header.strips[-2] + 0.2)

# ------------------------------------------------------------------------------
# Substrate ring
# ------------------------------------------------------------------------------
# A P+ ring on vss around the whole core keeps every N+ area well inside the
# 20 um of LU.b and ties the pair dummies and the clamp's source.
RING = (-0.6, -1.8, EN_X + 1.8, PAIR_BUS["vcm"] + 1.85)
left, bottom, right, top = RING
tie(left, bottom, right, bottom + 0.6)
tie(left, top - 0.6, right, top)
tie(left, bottom + 0.6, left + 0.6, top - 0.6)
tie(right - 0.6, bottom + 0.6, right, top - 0.6)
label(METAL1, "vss", left + 0.3, bottom + 0.3)

os.makedirs(os.path.dirname(os.path.abspath(OUTPUT)), exist_ok=True)
layout.write(OUTPUT)
