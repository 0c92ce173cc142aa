#!/usr/bin/env python3
# ==============================================================================
# rmsdet_opamp.py -- row layout of the two-stage op-amp
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from drawing import METAL5, TOPMETAL1, Drawing, Rows, dummy, interleave  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rmsdet_opamp.gds"

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
SIZE = {
    # name     kind     w       l        ng
    "XMP1U":  ("pmos", "20u",  "1u",    2),    # pair units
    "XMP2U":  ("pmos", "20u",  "1u",    2),
    "XMN1A":  ("nmos", "2u",   "3u",    1),    # sink units
    "XMN1B":  ("nmos", "2u",   "3u",    1),
    "XMP3A":  ("pmos", "4u",   "1u",    1),    # mirror units
    "XMP3B":  ("pmos", "4u",   "1u",    1),
    "XMNB":   ("nmos", "4u",   "3u",    2),
    "XMN8":   ("nmos", "8u",   "3u",    4),
    "XMN8B":  ("nmos", "10u",  "3u",    5),
    "XMN2A":  ("nmos", "8u",   "1u",    2),
    "XMN2B":  ("nmos", "8u",   "1u",    2),
    "XMP7":   ("pmos", "96u",  "1u",    24),
    "XMPB":   ("pmos", "4u",   "1u",    2),
    "XMPT":   ("pmos", "16u",  "1u",    8),
    "XMPX":   ("pmos", "8u",   "1u",    4),
    "XMPR":   ("pmos", "2u",   "3u",    1),
    "XMSX":   ("nmos", "4u",   "0.13u", 1),
    "XMSB":   ("pmos", "1u",   "0.13u", 1),
    "XMSG":   ("pmos", "1u",   "0.13u", 1),
    "XMSF":   ("pmos", "1u",   "0.13u", 1),
    "XMSN":   ("nmos", "1u",   "0.13u", 1),
    "XMSO":   ("nmos", "2u",   "0.13u", 1),
    "XMST":   ("nmos", "0.5u", "0.13u", 1),
    "XMSFN":  ("nmos", "0.5u", "0.13u", 1),
    "XMSFP":  ("nmos", "0.5u", "0.13u", 1),
    "XMSKA":  ("nmos", "0.5u", "0.13u", 1),
    "XMSKB":  ("nmos", "0.5u", "0.13u", 1),
    "XMRR":   ("nmos", "1u",   "0.13u", 1),
    "XMH1P":  ("pmos", "1u",   "2u",    1),
    "XMH1N":  ("nmos", "2u",   "1u",    1),
    "XMH2P":  ("pmos", "1u",   "0.13u", 1),
    "XMH2N":  ("nmos", "0.5u", "0.13u", 1),
    "XMH3P":  ("pmos", "1u",   "0.13u", 1),
    "XMH3N":  ("nmos", "0.5u", "0.13u", 1),
}
RESISTOR = {"XRB": ("1u", "69u"), "XRZ": ("1u", "20u")}
CAPACITOR = {"XCC": "38.3u", "XCX": "34.6u", "XCR": "32.1u"}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Every row ends at RIGHT, beside the riser channel. Its drain and source
# buses run on Metal2 below the devices and its gate buses above them, from
# the first via to the net's Metal3 riser. Metal1 strips drop from each finger
# to its bus.
RIGHT     = 86.0
CHANNEL   = RIGHT + 2.0
CAP_SPACE = 2.0   # between Metal5 plates, clear of M5.f
ARRAYS    = {"XMP1U", "XMP2U", "XMN1A", "XMN1B", "XMP3A", "XMP3B"}
QUIET     = {"foldn", "foldp", "pgate", "first", "cz"}   # high-impedance nodes, a free track either side

opamp = Drawing("rmsdet_opamp")
rows = Rows(opamp, SIZE, RIGHT, ARRAYS, QUIET, RESISTOR)
row, tap_row, wells = rows.row, rows.tap_row, rows.wells

# Lower sink row, and the switches that clear the nodes between the rows
sink_lower = [(side, "sinka" if side == "XMN1A" else "sinkb", "vsink", "vss") for side in interleave("XMN1A", "XMN1B", 6)]
y, _ = row(1.6, [("XMSKA", "sinka", "enb", "vss"), ("XMSKB", "sinkb", "enb", "vss"), dummy("XMN1A", "vss")]
           + sink_lower + [dummy("XMN1B", "vss")], "vss")

# Upper sink row, the diode XMNB in the middle
y = tap_row("vss", y + 0.6) + 0.6
sink_upper = [(side, "foldn", "vsink", "sinka") if side == "XMN1A" else (side, "foldp", "vsink", "sinkb")
              for side in interleave("XMN1A", "XMN1B", 6)]
sink_upper = sink_upper[:6] + [("XMNB", "vsink", "vsink", "vss")] + sink_upper[6:]
y, _ = row(y, [("XMSN", "vsink", "enb", "vss"), ("XMSFN", "foldn", "enb", "vss"),
               ("XMSFP", "foldp", "enb", "vss"), dummy("XMN1A", "vss")] + sink_upper + [dummy("XMN1B", "vss")], "vss")
y = tap_row("vss", y + 0.6)

# Input pair in the tail well
pair_bottom = y + 2.0
pair = [(side, "foldn", "inn", "tail") if side == "XMP1U" else (side, "foldp", "inp", "tail")
        for side in interleave("XMP1U", "XMP2U", 10)]
y = tap_row("tail", pair_bottom + 0.6, "tail") + 0.6
y, left = row(y, [dummy("XMP1U", "tail")] + pair + [dummy("XMP2U", "tail")], "tail")
wells["tail"] = (left - 1.3, pair_bottom, RIGHT + 0.7, y + 0.2)
y = tap_row("vss", y + 2.0) + 0.6

# Cascodes, output sink and their switches
y, _ = row(y, [("XMST", "tail", "enb", "vss"), ("XMSO", "out", "enb", "vss"), ("XMSX", "cx", "hold", "out"), dummy("XMN1A", "vss"), ("XMN8", "out", "vsink", "vss"),
               ("XMN8B", "out", "vsink", "vss"), dummy("XMN1A", "vss"),
               ("XMN2A", "pgate", "vcasn", "foldn"), ("XMN2B", "first", "vcasn", "foldp")], "vss",
               [("XRZ", ("first", "cz"))])
y = tap_row("vss", y + 0.6)

# Mirror, output stage and bias in one vdd well
well_bottom = y + 2.0
# A and B alternate in pairs; five units a side leave 0.2 pitch between centroids
mirror = [("XMP3A", "pgate", "pgate", "vdd") if side == "A" else ("XMP3B", "first", "pgate", "vdd")
          for side in "ABBABAABBA"]
y = tap_row("vdd", well_bottom + 0.6, "vdd")
y, well_left = row(y + 0.6, [("XMP7", "out", "first", "vdd"), dummy("XMP3A", "vdd")] + mirror
                   + [dummy("XMP3B", "vdd")], "vdd")
y, left = row(y + 0.6, [("XMPR", "ready", "ibias", "vdd"), ("XMH1P", "hold1", "ready", "vdd"),
                        ("XMH2P", "hold2", "hold1", "vdd"), ("XMH3P", "hold", "hold2", "vdd"),
                        ("XMSB", "ibias", "en", "vdd"), ("XMSF", "first", "en", "vdd"),
                        ("XMSG", "pgate", "en", "vdd"), ("XMPB", "ibias", "ibias", "vdd"),
                        ("XMPT", "tail", "ibias", "vdd"), ("XMPX", "vcasn", "ibias", "vdd")], "vdd")
y = tap_row("vdd", y + 0.6, "vdd")
wells["vdd"] = (min(well_left, left) - 1.3, well_bottom, RIGHT + 0.7, y + 0.6)

# Hold timer NMOS
y = tap_row("vss", y + 2.6) + 0.6
y, _ = row(y, [("XMRR", "ready", "enb", "vss"), ("XMH1N", "hold1", "ready", "vss"),
               ("XMH2N", "hold2", "hold1", "vss"), ("XMH3N", "hold", "hold2", "vss")], "vss",
               [("XRB", ("vcasn", "vsink"))])
y = tap_row("vss", y + 0.6)
cells_top = y + 1.0


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# The capacitors are stacked over the right of the rows, their plates right-
# aligned at RIGHT. The bottom plate leaves on a Metal5 tab and the top plate
# on a TopMetal1 tab, each through a kit via stack down to Metal4, which runs
# right to the net's riser.
def capacitor(name, y, plate, bottom_plate):
    size = CAPACITOR[name]
    side = float(size[:-1])
    x = RIGHT - side - 1.2
    opamp.place(opamp.pcell("cmim", w=size, l=size), db.DTrans(db.DVector(x + 0.6, y + 0.6)))

    opamp.rect(METAL5, RIGHT - 0.5, y + 1.0, RIGHT + 1.5, y + 2.0)
    opamp.stack(RIGHT + 0.9, y + 1.5, "Metal4", "Metal5")
    rows.hookups.append((bottom_plate, y + 1.5, RIGHT + 0.9))

    opamp.rect(TOPMETAL1, RIGHT - 1.6, y + side - 3.0, RIGHT + 2.5, y + side - 1.0)
    opamp.stack(RIGHT + 1.6, y + side - 2.0, "Metal4", "TopMetal1")
    rows.hookups.append((plate, y + side - 2.0, RIGHT + 1.6))
    return y + side + 1.2 + CAP_SPACE


y = capacitor("XCR", 2.0, "ready", "vss")
y = capacitor("XCX", y, "cz", "cx")
y = capacitor("XCC", y, "cz", "out")
assert y < cells_top + 1.0, "the capacitors reach above the rows"

# ------------------------------------------------------------------------------
# Channel, ties and ring
# ------------------------------------------------------------------------------
# One Metal3 riser a net joins the net's buses, the quiet nets nearest the
# rows.
channel_right = rows.channel(CHANNEL)
RING = (-2.0, 0.0, channel_right + 1.5, cells_top + 1.5)
rows.rail("vss", RING[1] + 0.3).via(RING[0] + 0.6)
rows.draw_channel()
rows.ties(RING)
opamp.ring(*RING)
opamp.write(OUTPUT)
