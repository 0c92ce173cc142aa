#!/usr/bin/env python3
# ==============================================================================
# rmsdet_opamp.py -- row layout of the two-stage op-amp
# ==============================================================================

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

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
# Layers and helpers
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)
LABEL     = 25

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rmsdet_opamp")


def grid(value):
    return round(value / 0.005) * 0.005


def rect(layer, left, bottom, right, top_):
    top.shapes(layout.layer(*layer)).insert(db.DBox(grid(left), grid(bottom), grid(right), grid(top_)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y):
    top.shapes(layout.layer(metal[0], LABEL)).insert(db.DText(text, grid(x), grid(y)))


def contacts(left, bottom, right, top_):
    """Fill the box with contacts at the minimum pitch; return their extent."""
    size, pitch = 0.16, 0.34
    columns = int((right - left - size) / pitch + 1e-6) + 1
    rows = int((top_ - bottom - size) / pitch + 1e-6) + 1
    x0 = grid(left + (right - left - size - (columns - 1) * pitch) / 2)
    y0 = grid(bottom + (top_ - bottom - size - (rows - 1) * pitch) / 2)
    for column in range(columns):
        for row in range(rows):
            rect(CONT, x0 + column * pitch, y0 + row * pitch, x0 + column * pitch + size, y0 + row * pitch + size)
    return x0, y0, x0 + (columns - 1) * pitch + size, y0 + (rows - 1) * pitch + size


def via(x, y, lower=1):
    cut, below, above = {1: (VIA1, METAL1, METAL2), 2: (VIA2, METAL2, METAL3)}[lower]
    square(cut, x, y, 0.19)
    square(below, x, y, 0.4)  # 0.4 um pads meet the 0.144 um2 minimum area of Metal2
    square(above, x, y, 0.4)


def tap(left, bottom, right, top_, p_plus=True):
    """Substrate tie (P+) or well tie (N+): diffusion, contacts, Metal1."""
    rect(ACTIV, left, bottom, right, top_)
    if p_plus:
        rect(PSD, left - 0.18, bottom - 0.18, right + 0.18, top_ + 0.18)
    contacts(left + 0.07, bottom + 0.07, right - 0.07, top_ - 0.07)
    rect(METAL1, left, bottom, right, top_)


cells = {}


def pcell(kind, **parameters):
    """One cell for each kit PCell and parameter set."""
    key = (kind, tuple(sorted(parameters.items())))
    if key not in cells:
        cells[key] = layout.create_cell(kind, "SG13_dev", parameters)
    return cells[key]


def stack(x, y, lower, upper):
    """Kit via stack between two metals, centred at (x, y)."""
    cell = pcell("via_stack", b_layer=lower, t_layer=upper)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(grid(x), grid(y)))))


def width(name):
    kind, w, l, ng = SIZE[name]
    return pcell(kind, w=w, l=l, ng=str(ng)).dbbox(layout.layer(*ACTIV)).width()


class Mos:
    """One kit PCell placed with its diffusion's lower left at (x, y)."""

    def __init__(self, name, x, y):
        kind, w, l, ng = SIZE[name]
        cell = pcell(kind, w=w, l=l, ng=str(ng))
        activ = cell.dbbox(layout.layer(*ACTIV))
        place = db.DTrans(db.DVector(x - activ.left, y - activ.bottom))
        top.insert(db.DCellInstArray(cell.cell_index(), place))

        # Strips and gates in the PCell's own order: source first
        metal = sorted({(box.left + box.right) / 2 for box in map(db.Shape.dbbox, cell.shapes(layout.layer(*METAL1)).each())})
        poly = sorted({(box.left, box.right) for box in map(db.Shape.dbbox, cell.shapes(layout.layer(*GATPOLY)).each())})
        self.strips = [(place * db.DPoint(centre, 0)).x for centre in metal]
        self.gates = [sorted((place * db.DPoint(edge, 0)).x for edge in pair) for pair in poly]
        self.left, self.right = x, x + activ.width()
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

    def gate_to(self, bus):
        middle = self.gate_head()
        rect(METAL1, middle - 0.2, self.top + 0.35, middle + 0.2, bus.y)
        bus.via(middle)

    def strip_to(self, strip, bus):
        rect(METAL1, strip - 0.08, bus.y, strip + 0.08, self.bottom)
        bus.via(strip)

    def dummy(self, bus):
        """Short drain, gate and source with one Metal1 plate down to the rail."""
        self.gate_head()
        rect(METAL1, min(self.strips) - 0.08, bus.y - 0.2, max(self.strips) + 0.08, self.top + 0.61)
        bus.via((self.strips[0] + self.strips[1]) / 2)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Every row ends at RIGHT, beside the riser channel. Its drain and source
# buses run on Metal2 below the devices and its gate buses above them, from
# the first via to the net's Metal3 riser. Metal1 strips drop from each finger
# to its bus.
PITCH    = 1.0    # bus pitch, 0.5 um between 0.5 um buses
GAP      = 0.72   # between units of one array, as in the core
ARRAYS   = {"XMP1U", "XMP2U", "XMN1A", "XMN1B", "XMP3A", "XMP3B"}
SPACE    = 1.2    # between devices
RIGHT    = 86.0
CHANNEL  = RIGHT + 2.0
CAP_SPACE = 2.0   # between Metal5 plates, clear of M5.f
QUIET    = {"foldn", "foldp", "pgate", "first", "cz"}   # high-impedance nodes, a free track either side


class Bus:
    def __init__(self, net, y):
        self.net, self.y, self.left = net, y, None
        buses.append(self)

    def via(self, x):
        via(x, self.y)
        self.left = x - 0.3 if self.left is None else min(self.left, x - 0.3)


buses = []


def bus_field(nets, y):
    rails = {}
    for net in nets:
        if net in QUIET:
            y += PITCH / 2
        rails[net] = Bus(net, y)
        y += PITCH * (1.5 if net in QUIET else 1.0)
    return rails, y


def row(y, items, rail, resistors=()):
    """Place (name, drain, gate, source) devices ending at RIGHT, and (name, ends)
    resistors left of them; return the row's top and left."""
    drains = [rail]
    for net in [net for name, drain, gate, source in items for net in (source, drain)] + \
            [net for name, ends in resistors for net in ends]:
        if net and net not in drains:
            drains.append(net)
    rails, y = bus_field(drains, y)
    device_y = y + 0.6

    spaces = [GAP if name in ARRAYS and after[0] in ARRAYS else SPACE for (name, *_), after in zip(items, items[1:])]
    x = left = RIGHT - sum(width(name) for name, *_ in items) - sum(spaces)
    units = []
    for (name, drain, gate, source), space in zip(items, spaces + [0]):
        unit = Mos(name, x, device_y)
        units.append((unit, drain, gate, source))
        x = unit.right + space

    gates = []
    for _, _, gate, _ in units:
        if gate and gate not in gates:
            gates.append(gate)
    head_y = max(unit.top for unit, *_ in units) + 1.2
    gate_rails, top_y = bus_field(gates, head_y)

    for unit, drain, gate, source in units:
        if gate is None:
            unit.dummy(rails[rail])
            continue
        for index, strip in enumerate(unit.strips):
            unit.strip_to(strip, rails[drain if index % 2 else source])
        unit.gate_to(gate_rails[gate])

    for name, ends in resistors:
        length = float(RESISTOR[name][1][:-1]) + 1.22
        left -= SPACE + length
        resistor(name, left, device_y, ends, rails)
    assert left > 1.0, "a row is wider than RIGHT allows"
    return top_y, left


def resistor(name, x, y, nets, rails):
    """rppd along x, with each end's Metal1 dropped to its bus."""
    w, l = RESISTOR[name]
    cell = pcell("rppd", w=w, l=l, b=0)
    box = cell.dbbox()
    place = db.DTrans(db.DTrans.R90, db.DVector(x + box.top, y - box.left))
    top.insert(db.DCellInstArray(cell.cell_index(), place))
    ends = sorted((place * shape.dbbox() for shape in cell.shapes(layout.layer(*METAL1)).each()), key=lambda b: b.left)
    for end, net in zip(ends, nets):
        rect(METAL1, end.left, rails[net].y - 0.2, end.right, end.top)
        rails[net].via((end.left + end.right) / 2)


def interleave(first, second, count):
    """Mirrored ABAB order, so both sides share the array's centroid."""
    half = [first if index % 2 == 0 else second for index in range(count)]
    return half + half[::-1]


def dummy(name, rail):
    return (name, None, None, rail)


taps = []         # (y, net, well or None for the substrate)
wells = {}        # bulk net: left, bottom, right, top


def tap_row(net, y, well=None):
    """Tie strip under a bus; drawn once the ring and the wells are known."""
    taps.append((y, net, well))
    Bus(net, y + 0.25).left = RIGHT - 20.0
    return y + 0.5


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
hookups = []      # (net, y, x of the via stack)


def capacitor(name, y, plate, bottom_plate):
    size = CAPACITOR[name]
    side = float(size[:-1])
    x = RIGHT - side - 1.2
    cell = pcell("cmim", w=size, l=size)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x + 0.6, y + 0.6))))

    rect(METAL5, RIGHT - 0.5, y + 1.0, RIGHT + 1.5, y + 2.0)
    stack(RIGHT + 0.9, y + 1.5, "Metal4", "Metal5")
    hookups.append((bottom_plate, y + 1.5, RIGHT + 0.9))

    rect(TOPMETAL1, RIGHT - 1.6, y + side - 3.0, RIGHT + 2.5, y + side - 1.0)
    stack(RIGHT + 1.6, y + side - 2.0, "Metal4", "TopMetal1")
    hookups.append((plate, y + side - 2.0, RIGHT + 1.6))
    return y + side + 1.2 + CAP_SPACE


y = capacitor("XCR", 2.0, "ready", "vss")
y = capacitor("XCX", y, "cz", "cx")
y = capacitor("XCC", y, "cz", "out")
assert y < cells_top + 1.0, "the capacitors reach above the rows"

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# One Metal3 riser a net joins the net's buses, the quiet nets nearest the
# rows.
nets = sorted({bus.net for bus in buses} | {hookup[0] for hookup in hookups}, key=lambda net: (net not in QUIET, net))
riser = {}
x = CHANNEL
for net in nets:
    riser[net] = x
    x += PITCH * (1.5 if net in QUIET else 1.0)
RING = (-2.0, 0.0, x + 1.5, cells_top + 1.5)
Bus("vss", RING[1] + 0.3).via(RING[0] + 0.6)

labelled = set()
for bus in buses:
    rect(METAL2, bus.left, bus.y - 0.25, riser[bus.net] + 0.25, bus.y + 0.25)
    via(riser[bus.net], bus.y, 2)
    if bus.net not in labelled:
        label(METAL2, bus.net, riser[bus.net] - 0.3, bus.y)
        labelled.add(bus.net)
for net, hookup_y, x in hookups:
    rect(METAL4, x, hookup_y - 0.25, riser[net] + 0.25, hookup_y + 0.25)
    stack(riser[net], hookup_y, "Metal3", "Metal4")
for net in nets:
    levels = [bus.y for bus in buses if bus.net == net] + [hookup_y for name, hookup_y, _ in hookups if name == net]
    rect(METAL3, riser[net] - 0.25, min(levels) - 0.25, riser[net] + 0.25, max(levels) + 0.25)

# ------------------------------------------------------------------------------
# Ties and wells
# ------------------------------------------------------------------------------
# Substrate strips abut the ring's sides, with their contacts 0.2 um inside
# to keep Cnt.b from the ring's own; well ties end with their rows.
for tap_y, net, well in taps:
    if well is None:
        left, right = RING[0] + 0.6, RING[2] - 0.6
        rect(ACTIV, left, tap_y, right, tap_y + 0.5)
        rect(PSD, left, tap_y - 0.18, right, tap_y + 0.68)
        rect(METAL1, left, tap_y, right, tap_y + 0.5)
        contacts(left + 0.2, tap_y + 0.07, right - 0.2, tap_y + 0.43)
    else:
        left, right = wells[well][0] + 1.0, RIGHT
        tap(left, tap_y, right, tap_y + 0.5, False)
    x = max(left, RIGHT - 20.0)
    while x < min(right, riser[net]) - 1.0:
        via(x, tap_y + 0.25)
        x += 6.0

for box in wells.values():
    rect(NWELL, *box)

# ------------------------------------------------------------------------------
# Substrate ring
# ------------------------------------------------------------------------------
left, bottom, right, top_ = RING
tap(left, bottom, right, bottom + 0.6)
tap(left, top_ - 0.6, right, top_)
tap(left, bottom + 0.6, left + 0.6, top_ - 0.6)
tap(right - 0.6, bottom + 0.6, right, top_ - 0.6)

os.makedirs(os.path.dirname(os.path.abspath(OUTPUT)), exist_ok=True)
layout.write(OUTPUT)
