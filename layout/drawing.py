# ==============================================================================
# drawing.py -- kit PCells, rows, rails and ring for the block layouts
# ==============================================================================

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Layers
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


def grid(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
class Drawing:
    """One top cell and the kit PCells placed in it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def layer(self, layer):
        return self.layout.layer(*layer)

    def rect(self, layer, left, bottom, right, top):
        self.top.shapes(self.layer(layer)).insert(db.DBox(grid(left), grid(bottom), grid(right), grid(top)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def bus(self, metal, y, left, right, width=0.5):
        self.rect(metal, left, y - width / 2, right, y + width / 2)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(metal[0], LABEL)).insert(db.DText(text, grid(x), grid(y)))

    def contacts(self, left, bottom, right, top):
        """Fill the box with contacts at the minimum pitch; return their extent."""
        size, pitch = 0.16, 0.34
        columns = int((right - left - size) / pitch + 1e-6) + 1
        rows = int((top - bottom - size) / pitch + 1e-6) + 1
        x0 = grid(left + (right - left - size - (columns - 1) * pitch) / 2)
        y0 = grid(bottom + (top - bottom - size - (rows - 1) * pitch) / 2)
        for column in range(columns):
            for row in range(rows):
                self.rect(CONT, x0 + column * pitch, y0 + row * pitch,
                          x0 + column * pitch + size, y0 + row * pitch + size)
        return x0, y0, x0 + (columns - 1) * pitch + size, y0 + (rows - 1) * pitch + size

    def via(self, x, y, lower=1):
        cut, below, above = {1: (VIA1, METAL1, METAL2), 2: (VIA2, METAL2, METAL3)}[lower]
        self.square(cut, x, y, 0.19)
        self.square(below, x, y, 0.4)  # 0.4 um pads meet the 0.144 um2 minimum area of Metal2
        self.square(above, x, y, 0.4)

    def tap(self, left, bottom, right, top, p_plus=True):
        """Substrate tie (P+) or well tie (N+): diffusion, contacts, Metal1."""
        self.rect(ACTIV, left, bottom, right, top)
        if p_plus:
            self.rect(PSD, left - 0.18, bottom - 0.18, right + 0.18, top + 0.18)
        self.contacts(left + 0.07, bottom + 0.07, right - 0.07, top - 0.07)
        self.rect(METAL1, left, bottom, right, top)

    def ring(self, left, bottom, right, top, width=0.6):
        """P+ substrate ring on vss."""
        self.tap(left, bottom, right, bottom + width)
        self.tap(left, top - width, right, top)
        self.tap(left, bottom + width, left + width, top - width)
        self.tap(right - width, bottom + width, right, top - width)

    def pcell(self, kind, **parameters):
        """One cell for each kit PCell and parameter set."""
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", parameters)
        return self.cells[key]

    def place(self, cell, trans):
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def stack(self, x, y, lower, upper):
        """Kit via stack between two metals, centred at (x, y)."""
        self.place(self.pcell("via_stack", b_layer=lower, t_layer=upper), db.DTrans(db.DVector(grid(x), grid(y))))

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


# ------------------------------------------------------------------------------
# Transistor
# ------------------------------------------------------------------------------
class Mos:
    """One kit MOS PCell placed with its diffusion's lower left at (x, y)."""

    def __init__(self, drawing, kind, w, l, ng, x, y, mirror=False):
        self.drawing = drawing
        cell = drawing.pcell(kind, w=w, l=l, ng=str(ng))
        activ = cell.dbbox(drawing.layer(ACTIV))
        if mirror:
            place = db.DTrans(db.DTrans.M90, db.DVector(x + activ.right, y - activ.bottom))
        else:
            place = db.DTrans(db.DVector(x - activ.left, y - activ.bottom))
        drawing.place(cell, place)

        # Strips and gates in the PCell's own order: source first
        metal = sorted({(box.left + box.right) / 2 for box in map(db.Shape.dbbox, cell.shapes(drawing.layer(METAL1)).each())})
        poly = sorted({(box.left, box.right) for box in map(db.Shape.dbbox, cell.shapes(drawing.layer(GATPOLY)).each())})
        self.strips = [(place * db.DPoint(centre, 0)).x for centre in metal]
        self.gates = [sorted((place * db.DPoint(edge, 0)).x for edge in pair) for pair in poly]
        self.left, self.right = x, x + activ.width()
        self.bottom, self.top = y, y + activ.height()

    def gate_head(self):
        """Poly contacts above all gates, joined by one Metal1 pad; return its middle."""
        rect = self.drawing.rect
        left, right = self.gates[0][0], self.gates[-1][1]
        middle = (left + right) / 2
        start = 0.15
        if right - left < 0.3:
            # A head wider than the gate starts beyond the endcap to keep Gat.d
            left, right, start = middle - 0.15, middle + 0.15, 0.18
        rect(GATPOLY, left, self.top + start, right, self.top + 0.75)
        x1, y1, x2, y2 = self.drawing.contacts(left + 0.07, self.top + 0.4, right - 0.07, self.top + 0.56)
        rect(METAL1, min(x1 - 0.05, middle - 0.2), y1 - 0.05, max(x2 + 0.05, middle + 0.2), y2 + 0.05)
        return middle

    def gate_to(self, rail):
        """Gate head and a Metal1 riser to a rail, or to a Metal2 level given as y."""
        middle = self.gate_head()
        y = rail.y if isinstance(rail, Rail) else rail
        self.drawing.rect(METAL1, middle - 0.2, self.top + 0.35, middle + 0.2, y)
        if isinstance(rail, Rail):
            rail.via(middle)
        else:
            self.drawing.via(middle, y)
        return middle

    def strip_to(self, strip, rail):
        self.drawing.rect(METAL1, strip - 0.08, rail.y, strip + 0.08, self.bottom)
        rail.via(strip)

    def dummy(self, rail=None, bottom=None):
        """Short drain, gate and source with one Metal1 plate, down to a rail if given."""
        self.gate_head()
        low = rail.y - 0.2 if rail is not None else self.bottom if bottom is None else bottom
        self.drawing.rect(METAL1, min(self.strips) - 0.08, low, max(self.strips) + 0.08, self.top + 0.61)
        if rail is not None:
            rail.via((self.strips[0] + self.strips[1]) / 2)


# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------
class Rail:
    """A Metal2 bus at y that remembers its leftmost via; drawn later to its riser."""

    def __init__(self, rails, net, y):
        self.drawing = rails.drawing
        self.net, self.y, self.left = net, y, None
        rails.all.append(self)

    def via(self, x):
        self.drawing.via(x, self.y)
        self.left = x - 0.3 if self.left is None else min(self.left, x - 0.3)


class Rows:
    """Rows of devices that end at one right edge, each with its drain and
    source rails below it and its gate rails above it. A Metal3 riser for each
    net, right of the rows, joins all its rails."""

    def __init__(self, drawing, sizes, right, arrays=(), quiet=(), resistors=None,
                 pitch=1.0, gap=0.72, space=1.2):
        self.drawing = drawing
        self.sizes, self.resistors = sizes, resistors or {}
        self.right, self.arrays, self.quiet = right, set(arrays), set(quiet)
        self.pitch, self.gap, self.space = pitch, gap, space
        self.all = []
        self.taps = []     # (y, net, well or None for the substrate)
        self.wells = {}    # bulk net: left, bottom, right, top
        self.hookups = []  # (net, y, x of a Metal4 via stack)
        self.riser = {}

    def rail(self, net, y):
        return Rail(self, net, y)

    def mos(self, name, x, y):
        kind, w, l, ng = self.sizes[name]
        return Mos(self.drawing, kind, w, l, ng, x, y)

    def width(self, name):
        kind, w, l, ng = self.sizes[name]
        return self.drawing.pcell(kind, w=w, l=l, ng=str(ng)).dbbox(self.drawing.layer(ACTIV)).width()

    def field(self, nets, y):
        rails = {}
        for net in nets:
            if net in self.quiet:
                y += self.pitch / 2
            rails[net] = self.rail(net, y)
            y += self.pitch * (1.5 if net in self.quiet else 1.0)
        return rails, y

    def row(self, y, items, rail, resistors=()):
        """Place (name, drain, gate, source) devices ending at the right edge, and
        (name, ends) resistors left of them; return the row's top and left."""
        drains = [rail]
        for net in [net for name, drain, gate, source in items for net in (source, drain)] + \
                [net for name, ends in resistors for net in ends]:
            if net and net not in drains:
                drains.append(net)
        rails, y = self.field(drains, y)
        device_y = y + 0.6

        spaces = [self.gap if name in self.arrays and after[0] in self.arrays else self.space
                  for (name, *_), after in zip(items, items[1:])]
        x = left = self.right - sum(self.width(name) for name, *_ in items) - sum(spaces)
        units = []
        for (name, drain, gate, source), space in zip(items, spaces + [0]):
            unit = self.mos(name, x, device_y)
            units.append((unit, drain, gate, source))
            x = unit.right + space

        gates = []
        for _, _, gate, _ in units:
            if gate and gate not in gates:
                gates.append(gate)
        head_y = max(unit.top for unit, *_ in units) + 1.2
        gate_rails, top_y = self.field(gates, head_y)

        for unit, drain, gate, source in units:
            if gate is None:
                unit.dummy(rails[rail])
                continue
            for index, strip in enumerate(unit.strips):
                unit.strip_to(strip, rails[drain if index % 2 else source])
            unit.gate_to(gate_rails[gate])

        for name, ends in resistors:
            length = float(self.resistors[name][1][:-1]) + 1.22
            left -= self.space + length
            self.resistor(name, left, device_y, ends, rails)
        assert left > 1.0, "a row is wider than the right edge allows"
        return top_y, left

    def resistor(self, name, x, y, nets, rails):
        """rppd along x, with each end's Metal1 dropped to its rail."""
        w, l = self.resistors[name]
        drawing = self.drawing
        cell = drawing.pcell("rppd", w=w, l=l, b=0)
        box = cell.dbbox()
        place = db.DTrans(db.DTrans.R90, db.DVector(x + box.top, y - box.left))
        drawing.place(cell, place)
        ends = sorted((place * shape.dbbox() for shape in cell.shapes(drawing.layer(METAL1)).each()),
                      key=lambda b: b.left)
        for end, net in zip(ends, nets):
            drawing.rect(METAL1, end.left, rails[net].y - 0.2, end.right, end.top)
            rails[net].via((end.left + end.right) / 2)

    def tap_row(self, net, y, well=None):
        """Tie strip under a rail; drawn by ties() once the ring and wells are known."""
        self.taps.append((y, net, well))
        self.rail(net, y + 0.25).left = self.right - 20.0
        return y + 0.5

    def channel(self, x):
        """One Metal3 riser a net from x on, the quiet nets nearest the rows;
        return the channel's right edge."""
        nets = sorted({rail.net for rail in self.all} | {hookup[0] for hookup in self.hookups},
                      key=lambda net: (net not in self.quiet, net))
        for net in nets:
            self.riser[net] = x
            x += self.pitch * (1.5 if net in self.quiet else 1.0)
        return x

    def draw_channel(self):
        drawing, riser = self.drawing, self.riser
        labelled = set()
        for rail in self.all:
            drawing.rect(METAL2, rail.left, rail.y - 0.25, riser[rail.net] + 0.25, rail.y + 0.25)
            drawing.via(riser[rail.net], rail.y, 2)
            if rail.net not in labelled:
                drawing.label(METAL2, rail.net, riser[rail.net] - 0.3, rail.y)
                labelled.add(rail.net)
        for net, hookup_y, x in self.hookups:
            drawing.rect(METAL4, x, hookup_y - 0.25, riser[net] + 0.25, hookup_y + 0.25)
            drawing.stack(riser[net], hookup_y, "Metal3", "Metal4")
        for net in riser:
            levels = [rail.y for rail in self.all if rail.net == net] + \
                     [hookup_y for name, hookup_y, _ in self.hookups if name == net]
            drawing.rect(METAL3, riser[net] - 0.25, min(levels) - 0.25, riser[net] + 0.25, max(levels) + 0.25)

    def ties(self, ring):
        """Substrate strips abut the ring's sides, with their contacts 0.2 um inside
        to keep Cnt.b from the ring's own; well ties end with their rows."""
        drawing = self.drawing
        for tap_y, net, well in self.taps:
            if well is None:
                left, right = ring[0] + 0.6, ring[2] - 0.6
                drawing.rect(ACTIV, left, tap_y, right, tap_y + 0.5)
                drawing.rect(PSD, left, tap_y - 0.18, right, tap_y + 0.68)
                drawing.rect(METAL1, left, tap_y, right, tap_y + 0.5)
                drawing.contacts(left + 0.2, tap_y + 0.07, right - 0.2, tap_y + 0.43)
            else:
                left, right = self.wells[well][0] + 1.0, self.right
                drawing.tap(left, tap_y, right, tap_y + 0.5, False)
            x = max(left, self.right - 20.0)
            while x < min(right, self.riser[net]) - 1.0:
                drawing.via(x, tap_y + 0.25)
                x += 6.0
        for box in self.wells.values():
            drawing.rect(NWELL, *box)


def interleave(first, second, count):
    """Mirrored ABAB order, so both sides share the array's centroid."""
    half = [first if index % 2 == 0 else second for index in range(count)]
    return half + half[::-1]


def dummy(name, rail):
    return (name, None, None, rail)
