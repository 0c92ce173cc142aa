#!/usr/bin/env python3
# ==============================================================================
# rmsdet_cmsense.py -- interleaved rppd pair under the MIM capacitor
# ==============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import METAL1, METAL2, METAL5, PSD, TOPMETAL1, Drawing  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rmsdet_cmsense.gds"

# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------
# Each 50 kOhm side is six 1u x 32.4u segments in series, in the order
# ABBAABBAABBA, so the two sides share one centroid. A shorted dummy at each
# end gives the outer segments the same neighbours as the inner ones.
SEGMENT = ("1u", "32.4u")
PITCH   = 1.6
X0      = 1.6
ORDER   = ["dummy"] + list("ABBAABBAABBA") + ["dummy"]
BOTTOM  = -0.28    # head centres, from the PCell
TOP     = 32.68
PORT_Y  = -2.2
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

cmsense = Drawing("rmsdet_cmsense")
rect, via, label = cmsense.rect, cmsense.via, cmsense.label

segment = cmsense.pcell("rppd", w=SEGMENT[0], l=SEGMENT[1], b=0)
x = [X0 + index * PITCH for index in range(len(ORDER))]
for left in x:
    cmsense.place(segment, db.DTrans(db.DVector(left, 0.0)))
centre = [left + 0.5 for left in x]

# The PCells' implant, salicide and extraction blocks leave notches between
# segments at this pitch; one box per layer over the row closes them.
for layer, margin, low, high in ((SALBLOCK, 0.2, 0.0, 32.4), (PSD, 0.18, -0.61, 33.01), (EXTBLOCK, 0.2, -0.61, 33.01)):
    rect(layer, x[0] - margin, low, x[-1] + 1.0 + margin, high)


def head(index, y):
    return centre[index], y


def join_metal1(first, second, y):
    rect(METAL1, centre[first] - 0.48, y - 0.15, centre[second] + 0.48, y + 0.15)


def join_metal2(first, second, y):
    via(centre[first], y)
    via(centre[second], y)
    rect(METAL2, centre[first], y - 0.2, centre[second], y + 0.2)


# ------------------------------------------------------------------------------
# Series chains
# ------------------------------------------------------------------------------
# Adjacent heads join on Metal1, the others on Metal2 over the heads between.
# A runs from inp at segment 1 and B from inn at segment 2; both end at vcm on
# the bottom heads of segments 11 and 12.
side = {name: [index for index, role in enumerate(ORDER) if role == name] for name in "AB"}
for chain in side.values():
    for step, (first, second) in enumerate(zip(chain, chain[1:])):
        y = TOP if step % 2 == 0 else BOTTOM
        if second - first == 1:
            join_metal1(first, second, y)
        else:
            join_metal2(first, second, y)
vcm_left, vcm_right = side["B"][-1], side["A"][-1]
join_metal1(vcm_left, vcm_right, BOTTOM)

for net, index in (("inp", side["A"][0]), ("inn", side["B"][0])):
    via(centre[index], BOTTOM)
    rect(METAL2, centre[index] - 0.2, PORT_Y - 0.2, centre[index] + 0.2, BOTTOM)
    label(METAL2, net, centre[index], PORT_Y)

# ------------------------------------------------------------------------------
# Capacitor
# ------------------------------------------------------------------------------
# The MIM sits over the segments with its vss bottom plate between them and
# the vcm top plate. Each plate leaves upwards on a tab to a kit via stack
# that lands on Metal1 over the upper ends of the segments.
SIDE    = 20.0
STACK_Y = 29.4
cap_x = (centre[0] + centre[-1]) / 2 - SIDE / 2
cap_y = 16.2 - SIDE / 2
cmsense.place(cmsense.pcell("cmim", w=f"{SIDE:g}u", l=f"{SIDE:g}u"), db.DTrans(db.DVector(cap_x, cap_y)))

vcm_x = (centre[vcm_left] + centre[vcm_right]) / 2
rect(TOPMETAL1, vcm_x - 0.82, cap_y + SIDE - 2.0, vcm_x + 0.82, STACK_Y + 0.82)
cmsense.stack(vcm_x, STACK_Y, "Metal1", "TopMetal1")
rect(METAL1, vcm_x - 0.2, BOTTOM - 0.15, vcm_x + 0.2, STACK_Y)
label(METAL1, "vcm", vcm_x, STACK_Y - 3.0)

vss_x = centre[1] + PITCH / 2
rect(METAL5, vss_x - 0.5, cap_y + SIDE, vss_x + 0.5, STACK_Y + 0.31)
cmsense.stack(vss_x, STACK_Y, "Metal1", "Metal5")

# ------------------------------------------------------------------------------
# Dummies and ring
# ------------------------------------------------------------------------------
RING = (0.0, PORT_Y - 1.2, x[-1] + 1.0 + X0, TOP + 1.6)
for index in (0, len(ORDER) - 1):
    edge = RING[0] + 0.6 if index == 0 else RING[2] - 0.6
    for y in (BOTTOM, TOP):
        rect(METAL1, min(edge, centre[index] - 0.48), y - 0.15, max(edge, centre[index] + 0.48), y + 0.15)
rect(METAL1, RING[0] + 0.6, STACK_Y - 0.2, vss_x, STACK_Y + 0.2)

cmsense.ring(*RING)
label(METAL1, "vss", RING[0] + 0.3, RING[1] + 0.3)

cmsense.write(OUTPUT)
