#!/usr/bin/env python3
# ==============================================================================
# rmsdet_core.py -- common-centroid layout of the squarer core
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import ACTIV, METAL1, METAL2, METAL3, NWELL, Drawing, Mos, grid  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rmsdet_core.gds"

core = Drawing("rmsdet_core")
rect, via, bus, label = core.rect, core.via, core.bus, core.label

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
    unit = Mos(core, "nmos", "10u", "4u", "1", TAIL_X + index * TAIL_PITCH, 0.0, mirror=index > len(TAIL_ORDER) // 2)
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
    unit = Mos(core, "nmos", "5u", "2u", "1", pair_left + index * PAIR_PITCH, PAIR_Y, mirror=index >= len(PAIR_ORDER) // 2)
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

core.tap(0.0, TIE_Y - 0.25, tail_right, TIE_Y + 0.25)

# ------------------------------------------------------------------------------
# Header and clamp
# ------------------------------------------------------------------------------
# Beside the arrays, right of the risers. The header's drains sit on the
# pair drain bus, and the clamp's drain on the tail icore bus.
SIDE_X   = 64.0
HEADER_Y = 12.7
CLAMP_Y  = 8.0
EN_X     = 70.0

header = Mos(core, "pmos", "40u", "0.13u", "8", SIDE_X, HEADER_Y)
for strip in header.strips[1::2]:
    via(strip, PAIR_BUS["drain"])
for strip in header.strips[0::2]:
    rect(METAL1, strip - 0.08, HEADER_Y - 0.85, strip + 0.08, HEADER_Y)
header_right = header.strips[-1] + 0.15

# N+ well tie under the sources, on the vdd bar
rect(ACTIV, SIDE_X, HEADER_Y - 1.4, header_right, HEADER_Y - 0.9)
core.contacts(SIDE_X + 0.07, HEADER_Y - 1.33, header_right - 0.07, HEADER_Y - 0.97)
rect(METAL1, SIDE_X, HEADER_Y - 1.45, header_right, HEADER_Y - 0.85)
rect(NWELL, SIDE_X - 0.31, HEADER_Y - 1.64, header_right + 0.31, HEADER_Y + 5.31)
label(METAL1, "vdd", SIDE_X + 0.3, HEADER_Y - 1.15)

header.gate_head()
header_gate_y = header.top + 0.48
via(header_right - 0.3, header_gate_y)

clamp = Mos(core, "nmos", "1u", "0.13u", "1", SIDE_X, CLAMP_Y)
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
core.ring(*RING)
label(METAL1, "vss", RING[0] + 0.3, RING[1] + 0.3)

core.write(OUTPUT)
