#!/usr/bin/env python3
# Ring oscillator layout

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path.insert(0, str(KIT / "libs.tech/klayout/python"))
sys.path.insert(0, str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parent.parent

# GDS layers
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO, SUBSTRATE = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0), (40, 0)
EXTBLOCK, SALBLOCK = (111, 0), (28, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25), 7: (134, 25)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2), 7: (134, 2)}

# Sheet resistance in ohm a square and resistance of one cut, typical, from
# the kit's Magic extraction rules
SHEET = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018, 7: 0.011}
CUT_OHMS = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1}

# Cut size, cut space, enclosure by the metal below and by the metal above
CUT_RULES = {1: (0.19, 0.22, 0.05, 0.05), 2: (0.19, 0.22, 0.05, 0.05), 3: (0.19, 0.22, 0.05, 0.05),
             4: (0.19, 0.22, 0.05, 0.05), 5: (0.42, 0.42, 0.10, 0.42), 6: (0.90, 1.06, 0.50, 0.50)}
# Smallest square pad on each metal, from its least area or width
MIN_PAD = {1: 0.30, 2: 0.38, 3: 0.38, 4: 0.38, 5: 0.38, 6: 1.64, 7: 2.0}


class Canvas:
    """A cell to draw into, in um, with the kit's PCells at hand."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def box(self, layer, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def hwire(self, metal, x1, x2, y, width):
        """Horizontal wire with square ends half a width beyond x1 and x2."""
        self.box(METAL[metal], min(x1, x2) - width / 2, y - width / 2,
                 max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, metal, x, y1, y2, width):
        self.box(METAL[metal], x - width / 2, min(y1, y2) - width / 2,
                 x + width / 2, max(y1, y2) + width / 2)

    def cut(self, level, x, y, columns=1, rows=1):
        """An array of cuts between metal level and level + 1, centred on (x, y)."""
        size, space = CUT_RULES[level][:2]
        if columns > 3 and rows > 3 and level < 5:
            space = 0.29  # V*.b1, arrays of more than three rows and columns
        pitch = size + space
        for i in range(columns):
            for j in range(rows):
                cx = x + (i - (columns - 1) / 2) * pitch
                cy = y + (j - (rows - 1) / 2) * pitch
                self.box(CUT[level], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def via(self, low, high, x, y, columns=1, rows=1):
        """Stack cuts and pads from metal low to metal high at (x, y)."""
        for level in range(low, high):
            size, space, below, above = CUT_RULES[level]
            if columns > 3 and rows > 3 and level < 5:
                space = 0.29
            pitch = size + space
            width = (columns - 1) * pitch + size
            height = (rows - 1) * pitch + size
            self.cut(level, x, y, columns, rows)
            for metal, margin in ((level, below), (level + 1, above)):
                half_w = max(width / 2 + margin, MIN_PAD[metal] / 2)
                half_h = max(height / 2 + margin, MIN_PAD[metal] / 2)
                self.box(METAL[metal], x - half_w, y - half_h, x + half_w, y + half_h)

    def label(self, metal, text, x, y, pin=None):
        self.cell.shapes(self.layout.layer(*TEXT[metal])).insert(db.DText(text, x, y))
        if pin:
            self.box(PIN[metal], *pin)

    def place(self, child, x=0.0, y=0.0, mirror_x=False, rotate=0):
        """Place a cell; mirror_x flips y (about the x axis) before the move."""
        trans = db.DTrans(rotate, mirror_x, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))
        return trans


class Kit:
    """The kit's devices as cells of one layout: PCells and the cells of sg13g2_pr."""

    def __init__(self, layout):
        self.layout = layout
        self.cache = {}
        self.library = db.Layout()
        self.library.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
            if cell is None:
                raise SystemExit(f"ring.py: the kit has no PCell {name}")
            self.cache[key] = cell
        return self.cache[key]

    def fixed(self, name):
        if name not in self.cache:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.library.cell(name))
            self.cache[name] = cell
        return self.cache[name]


class Mos:
    """One multi-finger MOS PCell placed at (x, y) with its gate fingers tied
    by a poly strap above (or below) the channel, and its terminals:
    stripe x positions, channel top and bottom, and the gate strap's M1."""

    PITCH = 0.38  # finger pitch beyond the gate length

    def __init__(self, canvas, kit, kind, w, l, ng, x, y, strap="top"):
        self.canvas, self.w, self.l, self.ng = canvas, w, l, ng
        self.finger = round(w / ng, 3)
        model = "nmosHV" if kind == "n" else "pmosHV"
        cell = kit.pcell(model, w=f"{w:.4g}u", l=f"{l:.4g}u", ng=ng)
        canvas.place(cell, x, y)
        self.x, self.y = x, y
        pitch = l + self.PITCH
        self.stripes = [x + 0.15 + k * pitch for k in range(ng + 1)]
        self.gates = [x + 0.34 + k * pitch + l / 2 for k in range(ng)]
        self.left, self.right = x, x + ng * pitch + 0.30
        self.bottom, self.top = y, y + self.finger

        # Tie the fingers with a poly strap and contact it along its length
        if strap == "top":
            low, high = self.top + 0.18, self.top + 0.54
        else:
            low, high = self.bottom - 0.54, self.bottom - 0.18
        first, last = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
        canvas.box(GATPOLY, first, low, last, high)
        centre = (low + high) / 2
        contacts = [gate + offset for gate in self.gates
                    for offset in self._offsets(l)]
        for cx in contacts:
            canvas.box(CONT, cx - 0.08, centre - 0.08, cx + 0.08, centre + 0.08)
        self.gate_y = centre
        canvas.box(METAL[1], first, centre - 0.13, last, centre + 0.13)

    @staticmethod
    def _offsets(length):
        """Contact positions across one gate finger, 0.36 um apart."""
        count = max(1, int((length - 0.16 - 0.14) / 0.34) + 1)
        span = (count - 1) * 0.34
        return [-span / 2 + k * 0.34 for k in range(count)]

    def sources(self):
        return self.stripes[0::2]

    def drains(self):
        return self.stripes[1::2]

    def stripes_to_rail(self, xs, y1, y2):
        """Extend the M1 stripes at xs from the channel to a rail spanning y1..y2."""
        for sx in xs:
            low = min(y1, self.bottom) if y1 < self.bottom else self.bottom
            high = max(y2, self.top) if y2 > self.top else self.top
            self.canvas.box(METAL[1], sx - 0.08, low, sx + 0.08, high)
        self.canvas.box(METAL[1], min(xs) - 0.08, y1, max(xs) + 0.08, y2)

    def stripes_to_m2(self, xs, y, width=0.38):
        """Via1 on each stripe at height y and an M2 rail over them."""
        for sx in xs:
            self.canvas.box(METAL[1], sx - 0.145, y - 0.145, sx + 0.145, y + 0.145)
            self.canvas.cut(1, sx, y)
        self.canvas.hwire(2, min(xs), max(xs), y, width)


def mos_row(canvas, kit, y, x, specs, gap=0.7, kind="n", strap="top"):
    """Place MOS devices left to right from x with gap between channels.
    specs: (key, width, length, fingers). Returns {key: Mos}."""
    placed = {}
    for key, w, l, ng in specs:
        device = Mos(canvas, kit, kind, w, l, ng, x, y, strap=strap)
        placed[key] = device
        x = device.right + gap
    return placed


def ptap_strip(canvas, x1, x2, y1, y2, contacted=True):
    """A substrate tie strip with a line of contacts and its Metal1."""
    canvas.box(ACTIV, x1, y1, x2, y2)
    canvas.box(SUBSTRATE, x1, y1, x2, y2)
    canvas.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    canvas.box(METAL[1], x1, y1, x2, y2)
    if contacted:
        contacts(canvas, x1 + 0.18, (y1 + y2) / 2, x2 - 0.18, (y1 + y2) / 2)


def gate_tap(canvas, device, x, bus_y):
    """Take the gate strap at x up to a Metal4 bus at bus_y."""
    canvas.via(1, 3, x, device.gate_y)
    if abs(bus_y - device.gate_y) > 1e-6:
        canvas.vwire(3, x, device.gate_y, bus_y, LANE_WIDTH)
    canvas.via(3, 4, x, bus_y)


# Stage core: the HBT quad, its loads and load capacitors. The p half
# (q2, q4, xrp, xcp) lies above the axis y = 0 and mirrors the n half
# (q1, q3, xrn, xcn) below it. Inputs enter on the left and outputs leave
# on the right, both CORE_LANE from the axis; the tail sits on the top
# edge, where the emitter lines leave.
UNIT_X = 5.8  # column pitch at which the units share their substrate rings
UNIT_Y = 2.88  # unit centre from the axis, bases facing it, rings shared on it
CORE_XS = 4.5  # switching column; the latch column is UNIT_X to its right
CORE_XL = CORE_XS + UNIT_X
COLLECTOR_D, BASE_D = UNIT_Y + 1.13, UNIT_Y - 1.14  # strips from the axis
CORE_LANE = COLLECTOR_D
LATCH_X = (1.6, 2.6)  # cross-coupled base lines right of the latch column
GUARD = (CORE_XS - 3.35 - 0.9, -UNIT_Y - 3.78 - 0.9, CORE_XL + 3.35 + 0.9, UNIT_Y + 3.78 + 0.9)
LANE_WIDTH = 0.3
LOAD_X = GUARD[2] + 0.45  # left edge of the load column
LOAD_ORIGIN = LOAD_X + 6.54  # the rotated PCell's origin, at its vdd head
LOAD_Y = (2.3, 6.7)  # load and dummy centres from the axis
MIM_X = LOAD_X  # load capacitors over the load column
MIM_GAP = 0.85  # MIM edge from the axis
MIM_MAX = 7.7
PLATE_X = MIM_X + MIM_MAX + 0.6 + 0.55  # stack from the top plate's tab down to the lane
VDD_X = LOAD_ORIGIN + 0.28  # column over the loads' vdd heads
VDD_STACK = (PLATE_X + 1.5, 7.6)  # up to TopMetal2, its TopMetal1 pad 1.64 um clear of a 7.7 um MIM
CORE_LEFT, CORE_RIGHT = -0.1, VDD_STACK[0] + 1.0
CORE_TOP = LOAD_Y[1] + 2.2 + 0.7  # clear of the dummies' implant
CORE_BOTTOM = -CORE_TOP
MIM_VSS = (GUARD[2] - 0.25, 6.0)  # stacks from the bottom plates to the guard ring


def ptap_ring(canvas, x1, y1, x2, y2, width=0.5):
    """A substrate tie ring of Activ, pSD and contacts, with its Metal1."""
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for box in sides:
        canvas.box(ACTIV, *box)
        canvas.box(SUBSTRATE, *box)
        canvas.box(METAL[1], box[0] + 0.05, box[1] + 0.05, box[2] - 0.05, box[3] - 0.05)
    canvas.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y1 + width + 0.03)
    canvas.box(PSD, x1 - 0.03, y2 - width - 0.03, x2 + 0.03, y2 + 0.03)
    canvas.box(PSD, x1 - 0.03, y1 - 0.03, x1 + width + 0.03, y2 + 0.03)
    canvas.box(PSD, x2 - width - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(canvas, x1 + width / 2, y1 + width / 2, x2 - width / 2, y1 + width / 2)
    contacts(canvas, x1 + width / 2, y2 - width / 2, x2 - width / 2, y2 - width / 2)
    contacts(canvas, x1 + width / 2, y1 + width + 0.3, x1 + width / 2, y2 - width - 0.3)
    contacts(canvas, x2 - width / 2, y1 + width + 0.3, x2 - width / 2, y2 - width - 0.3)


def contacts(canvas, x1, y1, x2, y2, pitch=0.36):
    """A line of contacts from (x1, y1) to (x2, y2), horizontal or vertical."""
    length = max(abs(x2 - x1), abs(y2 - y1))
    count = int(length / pitch) + 1
    for k in range(count):
        t = 0.5 if count == 1 else k / (count - 1)
        cx = round((x1 + (x2 - x1) * t) / 0.005) * 0.005
        cy = round((y1 + (y2 - y1) * t) / 0.005) * 0.005
        canvas.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def load_capacitor():
    """Side of the load MIM, read from the schematic's xcp line."""
    text = (ROOT / "circuits" / "ring.spice").read_text()
    found = re.search(r"^\s*xcp\s+\S+\s+\S+\s+cap_cmim\s+(.*)$", text, re.I | re.M)
    if not found:
        raise SystemExit("ring.py: circuits/ring.spice has no xcp cap_cmim line")
    size = {}
    for key in ("w", "l"):
        value = re.search(rf"\b{key}\s*=\s*([0-9.]+)u\b", found.group(1), re.I)
        if not value:
            raise SystemExit(f"ring.py: xcp has no {key} in um")
        size[key] = float(value.group(1))
    if max(size.values()) > MIM_MAX:
        raise SystemExit(f"ring.py: xcp is {size['w']} by {size['l']} um, the core holds {MIM_MAX} um at most")
    return size["w"], size["l"]


def strip_tap(canvas, x, y, rail_x):
    """Via1 on a collector or base strip at (x, y) and Metal2 across to a
    Metal3 line at rail_x."""
    canvas.cut(1, x, y)
    canvas.hwire(2, x, rail_x, y, 0.29)
    canvas.cut(2, rail_x, y)
    canvas.box(METAL[3], rail_x - 0.15, y - 0.145, rail_x + 0.15, y + 0.145)


def stage_core(layout, kit):
    canvas = Canvas(layout, "ring_core")
    npn = kit.fixed("npn13G2")
    xs, xl = CORE_XS, CORE_XL

    for s in (-1, 1):
        def y(d):
            return s * d

        # q2 and q4 above the axis, q1 and q3 below, bases facing it
        canvas.place(npn, xs, y(UNIT_Y), mirror_x=s < 0)
        canvas.place(npn, xl, y(UNIT_Y), mirror_x=s < 0)

        # both collectors on one Metal2 bridge, and up to the output lane
        canvas.cut(1, xs + 0.78, y(COLLECTOR_D))
        canvas.cut(1, xl - 0.78, y(COLLECTOR_D))
        canvas.hwire(2, xs + 0.78, xl - 0.78, y(COLLECTOR_D), 0.29)
        canvas.via(2, 4, (xs + xl) / 2, y(CORE_LANE))
        canvas.hwire(4, (xs + xl) / 2, CORE_RIGHT - LANE_WIDTH / 2, y(CORE_LANE), LANE_WIDTH)

        # switching base up to the input lane
        strip_tap(canvas, xs - 0.8, y(BASE_D), xs - 1.6)
        canvas.vwire(3, xs - 1.6, y(BASE_D), y(CORE_LANE), LANE_WIDTH)
        canvas.via(3, 4, xs - 1.6, y(CORE_LANE))
        canvas.hwire(4, CORE_LEFT + LANE_WIDTH / 2, xs - 1.6, y(CORE_LANE), LANE_WIDTH)

        # latch base across the axis to the other output lane
        x = xl + LATCH_X[0 if s < 0 else 1]
        strip_tap(canvas, xl + 0.8, y(BASE_D), x)
        canvas.vwire(3, x, y(BASE_D), y(-CORE_LANE), LANE_WIDTH)
        canvas.via(3, 4, x, y(-CORE_LANE))

    # emitters up Metal2 columns through the top edge
    for x in (xs, xl):
        canvas.vwire(2, x, -UNIT_Y, CORE_TOP, LANE_WIDTH)

    # guard ring around the quad, tied up to the tail's first strip
    ptap_ring(canvas, *GUARD, width=0.5)
    for x in (GUARD[0] + 0.25, GUARD[2] - 0.25):
        canvas.box(METAL[1], x - 0.2, GUARD[3] - 0.45, x + 0.2, CORE_TOP)

    # loads and their dummies, lying along x with the vdd head at the right
    load = kit.pcell("rppd", w="4u", l="5.93u", b=0)
    inner = LOAD_ORIGIN - 6.21  # inner head's centre
    for sign in (-1, 1):
        for k, centre in enumerate(LOAD_Y):
            y = sign * centre
            canvas.place(load, LOAD_ORIGIN, y - 2.0, rotate=1)
            canvas.cut(1, VDD_X, y, rows=4)
            if k == 0:
                canvas.via(1, 4, inner, sign * CORE_LANE)
            else:
                # dummy, shorted to vdd along Metal2
                canvas.cut(1, inner, y, rows=4)
                canvas.box(METAL[2], inner - 0.19, y - 1.0, VDD_X, y + 1.0)
    canvas.box(PSD, LOAD_X - 0.02, -LOAD_Y[1] - 2.2, LOAD_ORIGIN + 0.61, LOAD_Y[1] + 2.2)
    canvas.box(EXTBLOCK, LOAD_X, -LOAD_Y[1] - 2.2, LOAD_ORIGIN + 0.61, LOAD_Y[1] + 2.2)
    canvas.box(SALBLOCK, LOAD_ORIGIN - 5.93, -0.3, LOAD_ORIGIN, 0.3)
    canvas.vwire(2, VDD_X, -LOAD_Y[1] - 1.8, LOAD_Y[1] + 1.8, 0.4)
    canvas.hwire(2, VDD_X, VDD_STACK[0], VDD_STACK[1], 0.4)
    canvas.via(2, 7, *VDD_STACK)

    # load capacitors, top plates out to the lanes through TopMetal1, bottom
    # plates down to the guard ring
    width, length = load_capacitor()
    mim = kit.pcell("cmim", w=f"{width:g}u", l=f"{length:g}u")
    for sign in (-1, 1):
        origin = MIM_GAP if sign > 0 else -MIM_GAP - length
        canvas.place(mim, MIM_X, origin)
        y = sign * CORE_LANE
        canvas.box(METAL[6], MIM_X + width - 1.0, y - 0.82, PLATE_X + 0.82, y + 0.82)
        canvas.via(4, 6, PLATE_X, y)
        x, tab = MIM_VSS[0], sign * MIM_VSS[1]
        canvas.box(METAL[5], x - 0.3, tab - 0.3, MIM_X + 1.0, tab + 0.3)
        canvas.via(1, 5, x, tab)
    return canvas.cell


# Stage tail, drawn in the core's coordinates over its top edge. The
# 0.75 um slices and fixed tails sit in pairs of rows whose drains meet on
# a Metal1 comb between the rows, so em and el need no rail over the
# channels. Each row's gate strap is poly alone, contacted at one end, and
# the sources cross it to a substrate strip shared with the next pair.
# From the core up: em pairs E1 and E2, row B (xcm, xmf, xrsf), the el
# pair L1 and row A (xcl, xmlf, xrslf). Bias lines run along x on Metal4
# over the strips and channels, never over a comb, to both ends.
COMB_GAP = 0.9
STRAP_D = (0.18, 0.54)  # gate strap from its channel
TIE_D = (0.66, 1.02)  # substrate strip from its channel
PAIR_PITCH = 0.75 + COMB_GAP + 0.75 + 2 * TIE_D[0] + (TIE_D[1] - TIE_D[0])
LINE_PITCH = 0.6
TAIL_X0 = 0.6  # first channel's left edge
DEVICE_GAP = 0.6  # room for a strap contact between devices of a row
E1_Y = CORE_TOP + 0.8  # the oxide's edge keeps 0.28 um from the strip along the core's top edge
E2_Y = E1_Y + PAIR_PITCH
ROW_B_Y = E2_Y + 0.75 + COMB_GAP + 0.75 + 1.75
L1_Y = ROW_B_Y + 5.0 + 1.5
ROW_A_Y = L1_Y + 0.75 + COMB_GAP + 0.75 + 1.5
TAIL_TOP = ROW_A_Y + 5.0 + STRAP_D[1] + 1.55
TAIL_RIGHT = 28.0
TAIL_LEFT = CORE_LEFT - (TAIL_RIGHT - CORE_RIGHT)  # overhanging the core equally on both sides
VSS_COLUMNS = (TAIL_LEFT + 0.5, TAIL_RIGHT - 0.5)
SPINE_SPLIT = CORE_TOP + 0.35  # el leaves Metal2 for Metal3 here
SLICE = 0.75
PAIRS = {
    "E1": (E1_Y, [("xmm", 18, "vb")], [("xmm", 18, "vb")], ("left", "left")),
    "E2": (E2_Y, [("xmm3", 9, "h3"), ("xmm2", 4, "h2"), ("xmm1", 2, "h1"), ("xmm0", 1, "h0")],
           [("xmm4", 18, "h4")], ("right", "left")),
    "L1": (L1_Y, [("xml4", 16, "g4"), ("xml1", 2, "g1")],
           [("xml3", 8, "g3"), ("xmlx", 5, "vb"), ("xml2", 4, "g2"), ("xml0", 1, "g0")], ("left", "left")),
}
TAIL_BAR = TAIL_TOP + 0.75  # TopMetal1 bar over the tail's outer edge
TAIL_EDGE = TAIL_BAR + 1.0
VSS_COLUMN = 1.6
# Band lines: each band takes the gate nets of the rows on either side of
# a strip, over strips and channels and clear of the combs.
BAND_Y = (CORE_TOP + 0.05, E1_Y + 0.75 + COMB_GAP + 0.15, E2_Y + 0.75 + COMB_GAP + 0.15,
          ROW_B_Y + 5.3, L1_Y + 0.75 + COMB_GAP + 0.15, ROW_A_Y + 5.0 + STRAP_D[1] + 0.45)
BAND_NETS = (["vb"], ["vb", "h3", "h2", "h1", "h0"], ["h4", "vcas", "vfm"], ["g4", "g1"],
             ["g3", "vb", "g2", "g0"], ["vcas", "vfl"])


def band_lines():
    """{(band, net): y} of every bias line in a tail."""
    return {(band, net): y0 + k * LINE_PITCH for band, (y0, nets) in enumerate(zip(BAND_Y, BAND_NETS))
            for k, net in enumerate(nets)}


class CombDevice:
    """A multi-finger nmosHV PCell in one row of a comb pair. side is -1
    for the lower row (strap below, comb above) and +1 for the upper row."""

    def __init__(self, canvas, kit, w, l, ng, x, y, side, contact, tie_y=None):
        finger = round(w / ng, 3)
        canvas.place(kit.pcell("nmosHV", w=f"{w:.4g}u", l=f"{l:.4g}u", ng=ng), x, y)
        pitch = l + Mos.PITCH
        self.stripes = [x + 0.15 + k * pitch for k in range(ng + 1)]
        self.left, self.right = x, x + ng * pitch + 0.30
        self.bottom, self.top = y, y + finger
        edge = self.top if side > 0 else self.bottom
        self.strap_y = edge + side * sum(STRAP_D) / 2
        self.tie_y = edge + side * sum(TIE_D) / 2 if tie_y is None else tie_y
        self.comb_edge = self.bottom if side > 0 else self.top

        # poly strap, contacted beyond one end of the row of fingers
        first, last = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
        low, high = sorted((edge + side * STRAP_D[0], edge + side * STRAP_D[1]))
        self.contact_x = x - 0.3 if contact == "left" else self.right + 0.3
        canvas.box(GATPOLY, min(first, self.contact_x - 0.3), low, max(last, self.contact_x + 0.3), high)
        cx, cy = self.contact_x, self.strap_y
        canvas.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        canvas.box(METAL[1], cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)

        # sources across the strap to the substrate strip
        for sx in self.stripes[0::2]:
            canvas.box(METAL[1], sx - 0.08, min(edge, self.tie_y), sx + 0.08, max(edge, self.tie_y))

    def drains(self):
        return self.stripes[1::2]


def tie_strip(canvas, x1, x2, y):
    """Substrate strip of 0.36 um centred on y, its Metal1 inset so that a
    strap contact 0.15 um beside it keeps its spacing."""
    low, high = y - 0.18, y + 0.18
    canvas.box(ACTIV, x1, low, x2, high)
    canvas.box(SUBSTRATE, x1, low, x2, high)
    canvas.box(PSD, x1 - 0.03, low - 0.03, x2 + 0.03, high + 0.03)
    canvas.box(METAL[1], x1, low + 0.05, x2, high - 0.05)
    contacts(canvas, x1 + 0.18, y, x2 - 0.18, y)


def comb_pair(canvas, kit, y, lower, upper, contacts_at, tie_y=None):
    """Two rows of 0.75 um fingers, drains on a Metal1 comb between them.
    Returns the devices, keyed by name and row, and the comb's y."""
    devices = {}
    for side, row, channel, contact in ((-1, lower, y, contacts_at[0]),
                                        (1, upper, y + 0.75 + COMB_GAP, contacts_at[1])):
        x = TAIL_X0
        for key, ng, net in row:
            device = CombDevice(canvas, kit, SLICE * ng, 0.9, ng, x, channel, side, contact,
                                tie_y if side < 0 else None)
            device.net = net
            devices[(key, side)] = device
            x = device.right + DEVICE_GAP
    comb = y + 0.75 + COMB_GAP / 2
    drains = [x for device in devices.values() for x in device.drains()]
    canvas.hwire(1, min(drains), max(drains), comb, 0.2)
    for device in devices.values():
        for x in device.drains():
            canvas.box(METAL[1], x - 0.08, min(device.comb_edge, comb), x + 0.08, max(device.comb_edge, comb))
    return devices, comb


def stage_tail(layout, kit):
    canvas = Canvas(layout, "ring_tail")

    # comb pairs and their substrate strips
    combs, pairs = {}, {}
    strips = [CORE_TOP - 0.18]  # the band-0 strip, along the core's top edge
    for name, (y, lower, upper, contacts_at) in PAIRS.items():
        pairs[name], combs[name] = comb_pair(canvas, kit, y, lower, upper, contacts_at,
                                             strips[0] if name == "E1" else None)
    strips += [E1_Y + 0.75 + COMB_GAP + 0.75 + sum(TIE_D) / 2, E2_Y + 0.75 + COMB_GAP + 0.75 + sum(TIE_D) / 2,
               L1_Y - sum(TIE_D) / 2, L1_Y + 0.75 + COMB_GAP + 0.75 + sum(TIE_D) / 2]
    for y in strips:
        tie_strip(canvas, TAIL_LEFT, TAIL_RIGHT, y)

    # rows A and B: cascode, fine device and source resistor
    resistor = kit.pcell("rppd", w="3u", l="2.5u", b=0)
    rows, holes = {}, []
    for name, y, strap, cascode, fine in (("B", ROW_B_Y, "bottom", "xcm", "xmf"),
                                          ("A", ROW_A_Y, "top", "xcl", "xmlf")):
        row = mos_row(canvas, kit, y, TAIL_X0, [(cascode, 16.0, 0.45, 4), (fine, 60.0, 1.0, 12)],
                      gap=0.7, strap=strap)
        rows[name] = row
        c, f = row[cascode], row[fine]
        emitter_y, mid_y, source_y = (y + 0.8, y + 3.0, y + 1.8) if name == "B" else (y + 0.8, y + 2.0, y + 3.2)
        c.stripes_to_m2(c.drains(), emitter_y)
        c.stripes_to_m2(c.sources(), mid_y)
        f.stripes_to_m2(f.drains(), mid_y)
        canvas.hwire(2, c.sources()[0], f.drains()[-1], mid_y, 0.38)
        f.stripes_to_m2(f.sources(), source_y)
        x_res = f.right + 1.0
        base = y + (1.5 if name == "B" else 0.5)
        holes.append((x_res - 0.6, base - 0.7, TAIL_RIGHT + 1.0, base + 3.4))
        if name == "B":
            # resistor from the sources up to the strip under L1
            canvas.place(resistor, x_res, y + 1.5)
            low_head, high_head = y + 1.5 - 0.28, y + 1.5 + 2.5 + 0.28
            canvas.cut(1, x_res + 1.5, low_head, columns=4)
            canvas.box(METAL[2], f.sources()[-1], low_head - 0.19, x_res + 2.3, source_y + 0.19)
            canvas.box(METAL[1], x_res + 0.4, high_head - 0.15, x_res + 2.6, strips[3])
        else:
            # resistor from the strip over L1 up to the sources
            canvas.place(resistor, x_res, y + 0.5)
            low_head, high_head = y + 0.5 - 0.28, y + 0.5 + 2.5 + 0.28
            canvas.cut(1, x_res + 1.5, high_head, columns=4)
            canvas.box(METAL[2], f.sources()[-1], source_y - 0.19, x_res + 2.3, high_head + 0.19)
            canvas.box(METAL[1], x_res + 0.4, strips[4], x_res + 2.6, low_head + 0.15)

    # Emitter links. em climbs Metal2 at the core's switching column, down
    # to each em comb and on to xcm's drains; el climbs Metal3 at the latch
    # column to L1's comb, and a Metal2 link takes L1's comb up to xcl.
    em_x, el_x = CORE_XS, CORE_XL
    xcm, xcl = rows["B"]["xcm"], rows["A"]["xcl"]
    canvas.vwire(2, em_x, CORE_TOP - 0.3, ROW_B_Y + 0.8, LANE_WIDTH)
    canvas.hwire(2, xcm.drains()[0], em_x, ROW_B_Y + 0.8, 0.38)
    for name in ("E1", "E2"):
        canvas.box(METAL[1], em_x - 0.15, combs[name] - 0.15, em_x + 0.15, combs[name] + 0.15)
        canvas.cut(1, em_x, combs[name])
    canvas.vwire(2, el_x, CORE_TOP - 0.3, SPINE_SPLIT, LANE_WIDTH)
    canvas.via(2, 3, el_x, SPINE_SPLIT)
    canvas.vwire(3, el_x, SPINE_SPLIT, combs["L1"], LANE_WIDTH)
    canvas.via(1, 3, el_x, combs["L1"])
    link_x = sum(pairs["L1"][("xml4", -1)].drains()[:2]) / 2  # between two drains of L1
    canvas.hwire(2, xcl.drains()[-1], link_x, ROW_A_Y + 0.8, 0.38)
    canvas.box(METAL[1], link_x - 0.15, combs["L1"] - 0.15, link_x + 0.15, combs["L1"] + 0.15)
    canvas.cut(1, link_x, combs["L1"])
    canvas.vwire(2, link_x, combs["L1"], ROW_A_Y + 0.8, LANE_WIDTH)

    # thick oxide over the whole tail but the resistors
    oxide = db.Region(db.Box(*(round(v * 1000) for v in (TAIL_LEFT - 0.3, CORE_TOP + 0.28,
                                                         TAIL_RIGHT + 0.3, TAIL_TOP - 0.3))))
    for hole in holes:
        oxide -= db.Region(db.Box(*(round(v * 1000) for v in hole)))
    canvas.cell.shapes(layout.layer(*TGO)).insert(oxide)

    # band lines
    lines = band_lines()
    for (band, net), y in lines.items():
        canvas.hwire(4, TAIL_LEFT + LANE_WIDTH / 2, TAIL_RIGHT - LANE_WIDTH / 2, y, LANE_WIDTH)

    # gate taps: each strap contact up to its line in the nearest band
    def band_of(y):
        return max(band for band, y0 in enumerate(BAND_Y) if y0 - 0.7 <= y)

    for (name, side), device in ((k, d) for pair in pairs.values() for k, d in pair.items()):
        band = band_of(device.strap_y)
        target = lines[(band, device.net)]
        canvas.via(1, 3, device.contact_x, device.strap_y)
        canvas.vwire(3, device.contact_x, device.strap_y, target, MIN_PAD[3])
        canvas.via(3, 4, device.contact_x, target)
    for name, row in rows.items():
        for key, net, x in (("xcm", "vcas", 2.0), ("xmf", "vfm", 12.0), ("xcl", "vcas", 2.0), ("xmlf", "vfl", 12.0)):
            if key in row:
                device = row[key]
                band = 2 if name == "B" else 5
                gate_tap(canvas, device, x, lines[(band, net)])

    # vss columns at both ends, from the guard ring's strip up to a
    # TopMetal1 bar, where the star strap lands
    for x in VSS_COLUMNS:
        canvas.vwire(3, x, strips[0], TAIL_BAR, VSS_COLUMN)
        for y in strips:
            canvas.via(1, 3, x, y, columns=3)
        strap_stack(canvas, 3, 6, x, TAIL_BAR, cuts=3)
    canvas.hwire(6, VSS_COLUMNS[0], VSS_COLUMNS[1], TAIL_BAR, MIN_PAD[6])
    return canvas.cell


def stage_cell(layout, kit):
    """Core and tail of one stage in one cell, in the core's coordinates."""
    canvas = Canvas(layout, "ring_stage")
    canvas.place(stage_core(layout, kit))
    canvas.place(stage_tail(layout, kit))
    return canvas.cell


def ntap_strip(canvas, x1, x2, y1, y2):
    """An NWell tie strip with a line of contacts and its Metal1."""
    canvas.box(ACTIV, x1, y1, x2, y2)
    canvas.box(METAL[1], x1, y1, x2, y2)
    contacts(canvas, x1 + 0.18, (y1 + y2) / 2, x2 - 0.18, (y1 + y2) / 2)


# Level shifter of a control bit, NMOS row below, PMOS row above in an
# NWell on vdd. Ports on Metal3: in at the top, out and outb at the bottom.
SHIFT_PMOS = 3.0  # PMOS channel bottom
SHIFT_HEIGHT, SHIFT_LOW = 5.6, -1.4
SHIFT_IN, SHIFT_OUT, SHIFT_OUTB = 0.565, 7.38, 9.28
SHIFT_RAILS = ((-0.79, -0.43), (4.55, 4.91))  # vss and vdd strips


def level_shifter(layout, kit):
    canvas = Canvas(layout, "ring_shift")
    n = mos_row(canvas, kit, 0.0, 0.0, [("xmn", 1.0, 0.45, 1)])
    n.update(mos_row(canvas, kit, 0.0, 6.4, [("xn1", 0.5, 0.45, 1), ("xn2", 0.5, 0.45, 1)], gap=0.77))
    p = mos_row(canvas, kit, SHIFT_PMOS, 0.0, [("xmp", 0.3, 5.0, 1)], kind="p", strap="bottom")
    p.update(mos_row(canvas, kit, SHIFT_PMOS, 6.4, [("xp1", 1.0, 0.45, 1), ("xp2", 1.0, 0.45, 1)],
                     gap=0.77, kind="p", strap="bottom"))
    right = n["xn2"].right + 0.3

    # rails: sources down to vss, up to vdd
    vss, vdd = SHIFT_RAILS
    ptap_strip(canvas, -0.3, right, *vss)
    for key in ("xmn", "xn1", "xn2"):
        n[key].stripes_to_rail(n[key].sources(), *vss)
    ntap_strip(canvas, 0.0, right - 0.3, *vdd)
    p["xmp"].stripes_to_rail([p["xmp"].stripes[1]], *vdd)
    for key in ("xp1", "xp2"):
        p[key].stripes_to_rail(p[key].sources(), *vdd)
    canvas.box(NWELL, -0.62, SHIFT_PMOS - 0.62, right + 0.62, vdd[1] + 0.62)
    canvas.box(TGO, -0.62, vss[0] - 0.3, right + 0.62, vdd[1] + 0.62)

    # inverter gates joined across the middle
    for a, b, y in (("xn1", "xp1", 2.0), ("xn2", "xp2", 1.2)):
        x = n[a].gates[0]
        canvas.box(METAL[1], x - 0.145, n[a].gate_y, x + 0.145, p[b].gate_y)
        canvas.cut(1, x, y)

    # nb: the input stage's drain and the weak pull-up's drain to the first inverter
    x = n["xmn"].drains()[0]
    canvas.box(METAL[1], x - 0.145, 0.35, x + 0.145, 0.64)
    canvas.cut(1, x, 0.5)
    canvas.hwire(2, x, 2.0, 0.5, 0.38)
    canvas.vwire(2, 2.0, 0.5, 2.0, 0.38)
    x = p["xmp"].stripes[0]
    canvas.box(METAL[1], x - 0.145, SHIFT_PMOS - 0.05, x + 0.145, SHIFT_PMOS + 0.35)
    canvas.cut(1, x, SHIFT_PMOS + 0.15)
    canvas.vwire(2, x, 2.0, SHIFT_PMOS + 0.15, 0.38)
    canvas.hwire(2, x, n["xn1"].gates[0], 2.0, 0.38)

    # out and outb: drains joined on Metal3 up to the top, out on to the second inverter
    for a, b, x in (("xn1", "xp1", SHIFT_OUT), ("xn2", "xp2", SHIFT_OUTB)):
        canvas.via(1, 3, x, 0.25)
        canvas.via(1, 3, x, SHIFT_PMOS + 0.5)
        canvas.vwire(3, x, SHIFT_LOW + 0.15, SHIFT_PMOS + 0.5, LANE_WIDTH)
    canvas.cut(2, SHIFT_OUT, 1.2)
    canvas.hwire(2, SHIFT_OUT, n["xn2"].gates[0], 1.2, 0.38)

    # weak pull-up's gate to vss, input gate up to the top
    canvas.via(1, 3, 3.0, p["xmp"].gate_y)
    canvas.vwire(3, 3.0, p["xmp"].gate_y, sum(vss) / 2, LANE_WIDTH)
    canvas.via(1, 3, 3.0, sum(vss) / 2)
    canvas.via(1, 3, SHIFT_IN, n["xmn"].gate_y)
    canvas.vwire(3, SHIFT_IN, n["xmn"].gate_y, SHIFT_HEIGHT - 0.15, LANE_WIDTH)
    return canvas.cell


# Band slice gate switch: pull-down at the bottom, NMOS pass device above
# it, PMOS pass device on top in the vdd NWell. Four Metal3 columns cross
# the cell: vb, sb, s and the switched gate line g. Cells abut at GATE_PITCH.
GATE_PITCH = 3.8
GATE_VB, GATE_SB, GATE_S, GATE_G = -0.6, 0.565, 1.3, 2.4
GATE_LOW, GATE_HIGH = -1.2, 16.4
GATE_RAILS = ((-0.79, -0.43), (14.85, 15.21))


def gate_switch(layout, kit):
    canvas = Canvas(layout, "ring_gate")
    pd = Mos(canvas, kit, "n", 2.0, 0.45, 1, 0.0, 0.0)
    tn = Mos(canvas, kit, "n", 10.0, 0.45, 2, 0.0, 3.0)
    tp = Mos(canvas, kit, "p", 10.0, 0.45, 2, 0.0, 9.4, strap="bottom")
    left, right = -0.9, GATE_PITCH - 0.9
    vss, vdd = GATE_RAILS
    ptap_strip(canvas, left, right, *vss)
    pd.stripes_to_rail(pd.sources(), *vss)
    ntap_strip(canvas, 0.0, 1.96, *vdd)
    canvas.box(METAL[1], left, vdd[0], right, vdd[1])
    canvas.box(NWELL, left, tp.bottom - 0.62, right, vdd[1] + 0.62)
    canvas.box(TGO, left - 0.3, vss[0] - 0.3, right + 0.3, vdd[1] + 0.62)

    # g: pull-down drain and both pass devices' outer stripes
    canvas.box(METAL[1], pd.drains()[0] - 0.145, 0.85, pd.drains()[0] + 0.145, 1.15)
    canvas.cut(1, pd.drains()[0], 1.0)
    canvas.hwire(2, pd.drains()[0], GATE_G, 1.0, 0.38)
    for device, y in ((tn, 6.5), (tp, 13.4)):
        device.stripes_to_m2(device.sources(), y)
        canvas.hwire(2, device.sources()[-1], GATE_G, y, 0.38)
    for y in (1.0, 6.5, 13.4):
        canvas.cut(2, GATE_G, y)

    # vb: both pass devices' middle stripes
    for device, y in ((tn, 4.0), (tp, 10.4)):
        device.stripes_to_m2(device.drains(), y)
        canvas.hwire(2, GATE_VB, device.drains()[0], y, 0.38)
        canvas.cut(2, GATE_VB, y)

    # s to the NMOS pass gate, sb to the PMOS pass gate and the pull-down
    canvas.via(1, 3, GATE_S, tn.gate_y)
    canvas.via(1, 3, GATE_SB, pd.gate_y)
    canvas.via(1, 3, GATE_SB, tp.gate_y)
    for x in (GATE_VB, GATE_SB, GATE_S, GATE_G):
        canvas.vwire(3, x, GATE_LOW + 0.15, GATE_HIGH - 0.15, LANE_WIDTH)
    return canvas.cell


# Ring block: the four stages in two rows about the centre line, stage 0
# top left, 1 top right, 2 bottom right and 3 bottom left. The bottom two
# are turned half round, so that every tail lies on the block's outer edge
# and every stage is the same cell. A core takes inn on the lane above its
# axis and inp below it, so the hops 0-1 and 2-3 across the central gap
# and the turn 1-2 round the right end cross their lanes, and the crossed
# feedback 3-0 round the left end is nested. Lanes run along x on Metal4
# and along y on Metal3, so they cross without bridges; a crossed hop
# takes one lane through the middle track, so both lanes are as long.
# Every ring node leaves by a stub to a pin on the bottom edge, and the
# stubs meander below the tails so that all eight lanes are equally long
# from core edge to pin.
GAP = 21.0
ROW = -CORE_BOTTOM + 0.5  # row axis from the centre line
CORE_WIDTH = CORE_RIGHT - CORE_LEFT
EAST = GAP / 2 + CORE_WIDTH  # outer core edges
TURN = {"o1n": 5.5, "o1p": 8.5, "o3n": 5.5, "o3p": 8.5}  # turn columns beyond the outer core edges
HOP_X = (-1.5, 0.0, 1.5)  # jogs of the crossed hops, the bottom one mirrored
CENTRE_STUBS = {"o2n": -6.0, "o0n": -3.0, "o0p": 3.0, "o2p": 6.0}
MEANDER = {"o3p": -1, "o3n": 1, "o2n": -1, "o0n": 1, "o0p": 1, "o2p": 1, "o1n": -1, "o1p": 1}
BLOCK_EDGE = ROW + TAIL_EDGE  # the tails' outer edge from the centre line
TRACKS = (-BLOCK_EDGE - 1.5, -BLOCK_EDGE - 3.5)  # meanders below the bottom tails
BOTTOM = -BLOCK_EDGE - 5.0
BIAS_NETS = ["vb", "g0", "g1", "g2", "g3", "g4", "h0", "h1", "h2", "h3", "h4", "vcas", "vfm", "vfl"]
BUNDLE_X0, BUNDLE_PITCH = EAST + 13.0, 0.7


def stage_placements():
    """(stage, DTrans) of each stage; the transforms take the stage cell to
    block coordinates."""
    half = GAP / 2
    return [
        (0, db.DTrans(0, False, db.DVector(-half - CORE_RIGHT, ROW))),
        (1, db.DTrans(0, False, db.DVector(half - CORE_LEFT, ROW))),
        (2, db.DTrans(2, False, db.DVector(half + CORE_RIGHT, -ROW))),
        (3, db.DTrans(2, False, db.DVector(-half + CORE_LEFT, -ROW))),
    ]


def bundle_x(net, sign):
    """x of a bias line in the bundle down one side of the block."""
    return sign * (BUNDLE_X0 + BUNDLE_PITCH * BIAS_NETS.index(net))


class Lanes:
    """Centre lines of the ring node wires, kept per net to add up lengths."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.length = {}

    def run(self, net, points):
        """A wire through points, Metal4 along x and Metal3 along y, with a
        via at every turn."""
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if abs(ya - yb) < 1e-9:
                self.canvas.hwire(4, xa, xb, ya, LANE_WIDTH)
            else:
                self.canvas.vwire(3, xa, ya, yb, LANE_WIDTH)
            self.length[net] = self.length.get(net, 0.0) + abs(xb - xa) + abs(yb - ya)
        for (xa, ya), (xb, yb), (xc, yc) in zip(points, points[1:], points[2:]):
            if (abs(ya - yb) < 1e-9) != (abs(yb - yc) < 1e-9):
                self.canvas.via(3, 4, xb, yb)


def crossed_hop(lanes, down, up, x_from, x_to, axis, jogs):
    """Two lanes that swap sides of a row axis on their way from x_from to
    x_to: down goes from the upper lane to the lower one at the middle jog,
    up climbs from the lower lane to the axis at the first jog and on to the
    upper lane at the last."""
    a = CORE_LANE
    first, middle, last = jogs if x_to > x_from else jogs[::-1]
    lanes.run(down, [(x_from, axis + a), (middle, axis + a), (middle, axis - a), (x_to, axis - a)])
    lanes.run(up, [(x_from, axis - a), (first, axis - a), (first, axis), (last, axis),
                   (last, axis + a), (x_to, axis + a)])


def ring_block(canvas, stage):
    """Place the stages and draw the hops, turns and stubs; returns the
    lanes and the pins' x."""
    for _, trans in stage_placements():
        canvas.cell.insert(db.DCellInstArray(stage.cell_index(), trans))
    lanes = Lanes(canvas)
    half, a = GAP / 2, CORE_LANE

    # crossed hops across the central gap, the bottom one running leftwards
    crossed_hop(lanes, "o0p", "o0n", -half, half, ROW, HOP_X)
    crossed_hop(lanes, "o2n", "o2p", half, -half, -ROW, HOP_X)

    # Right turn, crossed: o1p outside, o1n's column crosses o1p's return.
    # Left turn, nested: o3p outside o3n.
    starts = {}
    for net, top, bottom in (("o1p", ROW + a, -ROW + a), ("o1n", ROW - a, -ROW - a)):
        x = EAST + TURN[net]
        lanes.run(net, [(EAST, top), (x, top), (x, bottom), (EAST, bottom)])
        starts[net] = (x, bottom)
    for net, low, high in (("o3p", -ROW - a, ROW + a), ("o3n", -ROW + a, ROW - a)):
        x = -EAST - TURN[net]
        lanes.run(net, [(-EAST, low), (x, low), (x, high), (-EAST, high)])
        starts[net] = (x, low)
    for net, x in CENTRE_STUBS.items():
        starts[net] = (x, (ROW if net.startswith("o0") else -ROW) - a)

    # Stubs. Each drops to the first track, runs out and back along the two
    # tracks as far as its lane is short, and drops to its pin.
    natural = {net: lanes.length[net] + starts[net][1] - BOTTOM for net in starts}
    target = max(natural.values())
    pins = {}
    for net, (x, y) in starts.items():
        canvas.via(3, 4, x, y)
        width = (target - natural[net]) / 2
        if width < 1e-6:
            lanes.run(net, [(x, y), (x, BOTTOM)])
        else:
            out = x + MEANDER[net] * width
            lanes.run(net, [(x, y), (x, TRACKS[0]), (out, TRACKS[0]), (out, TRACKS[1]),
                            (x, TRACKS[1]), (x, BOTTOM)])
        pins[net] = x
        canvas.label(3, net, x, BOTTOM + 0.2, pin=(x - LANE_WIDTH / 2, BOTTOM, x + LANE_WIDTH / 2, BOTTOM + 0.4))
    spread = max(lanes.length.values()) - min(lanes.length.values())
    if spread > 1e-6:
        raise SystemExit(f"ring.py: lanes differ by {spread:.2f} um")
    return lanes, pins


def tail_links(canvas, lines):
    """Take every tail's band lines out at its block-side end to the bias
    bundles, and run the bundles up to the bias bus."""
    lowest = {}
    for stage, trans in stage_placements():
        outer = TAIL_LEFT if stage in (0, 2) else TAIL_RIGHT
        sign = -1 if stage in (0, 3) else 1
        for (band, net), y in lines.items():
            end = trans * db.DPoint(outer, y)
            x = bundle_x(net, sign)
            canvas.hwire(4, end.x, x, end.y, LANE_WIDTH)
            canvas.via(3, 4, x, end.y)
            lowest[net] = min(lowest.get(net, end.y), end.y)
    for net in BIAS_NETS:
        for sign in (-1, 1):
            canvas.vwire(3, bundle_x(net, sign), lowest[net], BIAS_SHIFT + BUS_Y[net], LANE_WIDTH)
            canvas.via(3, 4, bundle_x(net, sign), BIAS_SHIFT + BUS_Y[net])


def supply(canvas):
    """vdd on TopMetal2: down both sides from the bias section, across the
    top and bottom of the block, and into every core's load column."""
    top, bottom = VDD_ROWS
    for sign in (-1, 1):
        x, y = sign * VDD_SIDE, BIAS_SHIFT + BIAS_FLOOR + 3.0
        canvas.via(2, 7, x, y)
        canvas.vwire(7, x, bottom, y, MIN_PAD[7])
    for y in (top, bottom):
        canvas.hwire(7, -VDD_SIDE, VDD_SIDE, y, MIN_PAD[7])
    for stage, trans in stage_placements():
        point = trans * db.DPoint(*VDD_STACK)
        canvas.vwire(7, point.x, point.y, top if stage < 2 else bottom, MIN_PAD[7])


# Bias section, its own cell over the block: the master at the bottom,
# whose source strip is the star point, a bus of the bias lines that joins
# the two bundles, the band switches and level shifters in the middle, the
# precharge bypass and the filter resistor to the right, the fine current
# diodes and the cascode bias to the left, and the 19.5 pF filter over all
# of it. The star straps, the vdd columns and the vcas capacitor lie in the
# top cell, beside the block.
BIAS_FLOOR = 21.6  # the section's own coordinates start here
MASTER_Y = BIAS_FLOOR + 4.7
BUS_ORDER = ["g0", "g1", "g2", "g3", "vb", "g4", "h0", "h1", "h2", "h3", "h4", "vcas", "vfm", "vfl"]
BUS_Y = {net: BIAS_FLOOR + 7.9 + 0.7 * k for k, net in enumerate(BUS_ORDER)}
LOCAL_Y = {"iref": 39.75, "vss": 40.45}
GATE_Y0, SHIFT_Y0 = 43.0, 63.8
CHANNEL_Y = {"s": 60.3, "sb": 61.4}
BIT_X = [-26.5 + 10.6 * k for k in range(6)]  # bit 5 is the precharge shifter
SHIFT_OFFSET = -3.0
MIM_Y, FILTER_SIDE = 34.6, 57.0
CELL_TOP = MIM_Y + FILTER_SIDE + 0.6
STRAP = MIN_PAD[6]
BIAS_SHIFT = BLOCK_EDGE + 7.5 - BIAS_FLOOR  # the section's place over the block
BUS_HALF = 116.0  # bias bus across the whole section
STAR_TRACKS = (BLOCK_EDGE + 6.3, BLOCK_EDGE + 3.0)  # lower and upper straps
STAR_LANES = (BUNDLE_X0 + 16 * BUNDLE_PITCH + 8.2, BUNDLE_X0 + 16 * BUNDLE_PITCH + 4.9,
              BUNDLE_X0 + 16 * BUNDLE_PITCH + 1.6)  # out, down and up lanes of TopMetal1
VDD_SIDE = 45.3  # vdd columns of the section, clear of the bundles
VDD_ROWS = (BLOCK_EDGE - 3.0, -BLOCK_EDGE + 3.0)  # TopMetal2 across the top and bottom tails
VCAS_CAP = (STAR_LANES[0] + 5.5, BLOCK_EDGE - 14.0)  # block coordinates
SWITCH_X, FILTER_R_X = 50.0, 66.0
IREF_X = SWITCH_X + 16 * (0.45 + Mos.PITCH) + 0.30 + 0.7  # right of the precharge switches
FINE_X, FINE_R_X = -100.0, -112.5
VCAS_Y = 74.0


STACK_CUTS = {1: 6, 2: 6, 3: 6, 4: 6, 5: 3}  # cuts a side in a strap's via stack


def strap_stack(canvas, low, high, x, y, cuts=None):
    """Via arrays from metal low to high for a strap; returns their ohms."""
    ohms = 0.0
    for level in range(low, high):
        count = min(STACK_CUTS[level], cuts or 99)
        canvas.via(level, level + 1, x, y, columns=count, rows=count)
        ohms += CUT_OHMS[level] / count ** 2
    return ohms


def stack_ohms(low, high, cuts=None):
    """Resistance of a strap's via stack from metal low to high."""
    return sum(CUT_OHMS[level] / min(STACK_CUTS[level], cuts or 99) ** 2 for level in range(low, high))


def strap_run(canvas, points, log, name):
    """A TopMetal1 strap through points; adds its squares to log[name]."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(ya - yb) < 1e-9:
            canvas.hwire(6, xa, xb, ya, STRAP)
        else:
            canvas.vwire(6, xa, ya, yb, STRAP)
        log[name] = log.get(name, 0.0) + (abs(xb - xa) + abs(yb - ya)) / STRAP


def star_ground(canvas, master_rail):
    """Four separate TopMetal1 straps of equal length from the master's
    source rail to the tails' bars, down the sides of the block. The upper
    tails' straps go down and back up beside the lower ones. Returns
    {tail: (length um, ohms)}."""
    squares, result = {}, {}
    lower_track, upper_track = STAR_TRACKS
    lane_out, lane_down, lane_up = STAR_LANES
    for sign, (upper, lower) in ((-1, (0, 3)), (1, (1, 2))):
        bar = {}
        for stage, trans in stage_placements():
            if stage in (upper, lower):
                column = VSS_COLUMNS[0] if stage in (0, 2) else VSS_COLUMNS[1]
                bar[stage] = trans * db.DPoint(column, TAIL_BAR)
        low, high = bar[lower], bar[upper]
        path_low = [(sign * 25.0, master_rail), (sign * 25.0, lower_track), (sign * lane_out, lower_track),
                    (sign * lane_out, low.y), (low.x, low.y)]
        length_low = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(path_low, path_low[1:]))
        # upper: as long again, by running down one lane and back up the next
        fixed = (master_rail - upper_track) + abs(sign * lane_down - sign * 20.0) \
            + (lane_down - lane_up) + abs(sign * lane_up - high.x)
        turn = (upper_track + high.y - (length_low - fixed)) / 2
        path_high = [(sign * 20.0, master_rail), (sign * 20.0, upper_track), (sign * lane_down, upper_track),
                     (sign * lane_down, turn), (sign * lane_up, turn), (sign * lane_up, high.y),
                     (high.x, high.y)]
        for tail, path in ((lower, path_low), (upper, path_high)):
            strap_run(canvas, path, squares, tail)
            cuts = strap_stack(canvas, 1, 6, *path[0])
            length = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(path, path[1:]))
            # and inside the tail, down its vss column to the band-0 strip
            column = TAIL_BAR - (CORE_TOP - 0.18)
            cuts += stack_ohms(3, 6, 3) / 2 + column / VSS_COLUMN * SHEET[3] / 2
            result[tail] = (length, squares[tail] * SHEET[6] + cuts)
    return result


def bias_section(canvas, kit, shifter, gate):
    """Draw the bias section in its own cell; returns the master's source rail."""
    # master, its source strip the star point
    master = Mos(canvas, kit, "n", 20.25, 0.9, 27, -17.43, MASTER_Y)
    rail = MASTER_Y - 0.61
    ptap_strip(canvas, -28.0, 28.0, MASTER_Y - 0.79, MASTER_Y - 0.43)
    master.stripes_to_rail(master.sources(), MASTER_Y - 0.79, MASTER_Y - 0.43)
    master.stripes_to_m2(master.drains(), MASTER_Y + 0.375)
    iref_x = -7.8  # between the band switches' columns that drop to the bus
    canvas.cut(2, iref_x, MASTER_Y + 0.375)
    canvas.via(1, 3, iref_x, master.gate_y)
    canvas.vwire(3, iref_x, MASTER_Y + 0.375, LOCAL_Y["iref"], LANE_WIDTH)
    canvas.via(3, 4, iref_x, LOCAL_Y["iref"])
    canvas.box(TGO, -28.3, MASTER_Y - 1.1, 28.3, master.gate_y + 0.5)

    # bias bus joining the two bundles
    for net in BUS_ORDER:
        canvas.hwire(4, -BUS_HALF, BUS_HALF, BUS_Y[net], LANE_WIDTH)
    canvas.hwire(4, iref_x, IREF_X, LOCAL_Y["iref"], LANE_WIDTH)
    canvas.hwire(4, -112.0, 70.0, LOCAL_Y["vss"], LANE_WIDTH)
    canvas.via(1, 3, BIT_X[2] + 8.2, rail)
    canvas.vwire(3, BIT_X[2] + 8.2, rail, LOCAL_Y["vss"], LANE_WIDTH)

    # band switches in pairs under their level shifters
    gate_top, gate_bottom = GATE_Y0 + GATE_HIGH, GATE_Y0 + GATE_LOW
    for k in range(5):
        for m, (net, s_net, sb_net) in enumerate(((f"g{k}", "s", "sb"), (f"h{k}", "sb", "s"))):
            x = BIT_X[k] + m * GATE_PITCH
            canvas.place(gate, x, GATE_Y0)
            for column, bus in ((GATE_VB, "vb"), (GATE_G, net)):
                canvas.vwire(3, x + column, BUS_Y[bus], gate_bottom + 0.15, LANE_WIDTH)
                canvas.via(3, 4, x + column, BUS_Y[bus])
            for column, channel in ((GATE_S, s_net), (GATE_SB, sb_net)):
                canvas.vwire(3, x + column, gate_top - 0.15, CHANNEL_Y[channel], LANE_WIDTH)
                canvas.via(3, 4, x + column, CHANNEL_Y[channel])
        left = BIT_X[k] + SHIFT_OFFSET
        for column, channel, ends in ((SHIFT_OUT, "s", (BIT_X[k] + GATE_S, BIT_X[k] + GATE_PITCH + GATE_SB)),
                                      (SHIFT_OUTB, "sb", (BIT_X[k] + GATE_SB, BIT_X[k] + GATE_PITCH + GATE_S))):
            x = left + column
            canvas.vwire(3, x, SHIFT_Y0 + SHIFT_LOW + 0.15, CHANNEL_Y[channel], LANE_WIDTH)
            if min(abs(x - end) for end in ends) > 0.4:
                canvas.via(3, 4, x, CHANNEL_Y[channel])
            canvas.hwire(4, min(ends + (x,)), max(ends + (x,)), CHANNEL_Y[channel], LANE_WIDTH)
    for k in range(6):
        canvas.place(shifter, BIT_X[k] + SHIFT_OFFSET, SHIFT_Y0)
        x = BIT_X[k] + SHIFT_OFFSET + SHIFT_IN
        canvas.vwire(3, x, SHIFT_Y0 + SHIFT_HEIGHT - 0.15, CELL_TOP, LANE_WIDTH)

    # rails, wells and thick oxide across both rows
    first, last = BIT_X[0] - 0.9, BIT_X[4] + GATE_PITCH + 2.9
    vss, vdd = GATE_RAILS
    ptap_strip(canvas, first, last, GATE_Y0 + vss[0], GATE_Y0 + vss[1], contacted=False)
    canvas.box(METAL[1], first, GATE_Y0 + vdd[0], last, GATE_Y0 + vdd[1])
    canvas.box(NWELL, first, GATE_Y0 + 8.78, last, GATE_Y0 + vdd[1] + 0.62)
    canvas.box(TGO, first - 0.3, GATE_Y0 + vss[0] - 0.3, last + 0.3, GATE_Y0 + vdd[1] + 0.62)
    shift_first, shift_last = BIT_X[0] + SHIFT_OFFSET - 0.62, BIT_X[5] + SHIFT_OFFSET + 10.05
    vss_s, vdd_s = SHIFT_RAILS
    canvas.box(METAL[1], shift_first, SHIFT_Y0 + vss_s[0], shift_last, SHIFT_Y0 + vss_s[1])
    canvas.box(METAL[1], shift_first, SHIFT_Y0 + vdd_s[0], shift_last, SHIFT_Y0 + vdd_s[1])
    canvas.box(NWELL, shift_first, SHIFT_Y0 + SHIFT_PMOS - 0.62, shift_last, SHIFT_Y0 + vdd_s[1] + 0.62)
    canvas.box(TGO, shift_first, SHIFT_Y0 + vss_s[0] - 0.3, shift_last, SHIFT_Y0 + vdd_s[1] + 0.62)
    for k in range(5):
        x = BIT_X[k] + 8.2
        canvas.via(1, 3, x, GATE_Y0 + sum(vss) / 2)
        canvas.via(1, 3, x, SHIFT_Y0 + sum(vss_s) / 2)
        canvas.vwire(3, x, LOCAL_Y["vss"], SHIFT_Y0 + sum(vss_s) / 2, LANE_WIDTH)
        canvas.via(3, 4, x, LOCAL_Y["vss"])

    # vdd up both sides to both rows
    for sign in (-1, 1):
        canvas.vwire(2, sign * VDD_SIDE, BIAS_FLOOR, VCAS_Y + 5.0, 1.0)
    for y, bits in ((GATE_Y0 + sum(vdd) / 2, range(4)), (SHIFT_Y0 + sum(vdd_s) / 2, range(5))):
        canvas.hwire(2, -VDD_SIDE, VDD_SIDE, y, 0.36)
        for k in bits:
            canvas.cut(1, BIT_X[k] + 9.0, y)
    canvas.vwire(3, -VDD_SIDE, VCAS_Y - 2.0, CELL_TOP, LANE_WIDTH)
    canvas.via(2, 3, -VDD_SIDE, VCAS_Y - 2.0)

    precharge_bypass(canvas, kit)
    fine_diodes(canvas, kit)
    cascode_bias(canvas, kit, VDD_SIDE)
    bias_filter(canvas, kit, rail)
    return rail


def precharge_bypass(canvas, kit):
    """xsn and xsp between iref and vb, gated from the precharge shifter,
    and the filter resistor xrf."""
    sn = Mos(canvas, kit, "n", 80.0, 0.45, 16, SWITCH_X, GATE_Y0 - 1.0)
    sp = Mos(canvas, kit, "p", 80.0, 0.45, 16, SWITCH_X, GATE_Y0 + 6.5, strap="bottom")
    vb_x, iref_x = SWITCH_X - 0.7, IREF_X
    ptap_strip(canvas, SWITCH_X - 0.3, sn.right + 0.3, sn.bottom - 0.79, sn.bottom - 0.43)
    canvas.via(1, 3, SWITCH_X + 1.0, sn.bottom - 0.61)
    canvas.vwire(3, SWITCH_X + 1.0, LOCAL_Y["vss"], sn.bottom - 0.61, LANE_WIDTH)
    canvas.via(3, 4, SWITCH_X + 1.0, LOCAL_Y["vss"])
    for device, (source_y, drain_y) in ((sn, (sn.bottom + 1.0, sn.bottom + 3.0)),
                                       (sp, (sp.bottom + 1.0, sp.bottom + 3.5))):
        device.stripes_to_m2(device.sources(), source_y)
        canvas.hwire(2, vb_x, device.sources()[-1], source_y, 0.38)
        canvas.cut(2, vb_x, source_y)
        device.stripes_to_m2(device.drains(), drain_y)
        canvas.hwire(2, device.drains()[0], iref_x, drain_y, 0.38)
        canvas.cut(2, iref_x, drain_y)

    # xsp's own NWell, tied to iref
    well_top = sp.top + 0.4 + 0.05 + 0.36
    ntap_strip(canvas, SWITCH_X, sp.right, sp.top + 0.45, well_top)
    canvas.box(NWELL, SWITCH_X - 0.62, sp.bottom - 0.62, sp.right + 0.62, well_top + 0.62)
    canvas.via(1, 3, iref_x - 0.2, well_top - 0.18)
    canvas.box(METAL[1], sp.right - 0.3, well_top - 0.36, iref_x, well_top)
    canvas.box(TGO, SWITCH_X - 0.9, sn.bottom - 1.1, sp.right + 0.9, well_top + 0.62)

    # vb down to the bus, iref down to its track and up to the port
    canvas.vwire(3, vb_x, BUS_Y["vb"], sp.bottom + 1.0, LANE_WIDTH)
    canvas.via(3, 4, vb_x, BUS_Y["vb"])
    canvas.vwire(3, iref_x, LOCAL_Y["iref"], CELL_TOP, LANE_WIDTH)
    canvas.via(3, 4, iref_x, LOCAL_Y["iref"])

    # pc and pcb from the precharge shifter
    left = BIT_X[5] + SHIFT_OFFSET
    for column, channel, device, x in ((SHIFT_OUT, "s", sn, SWITCH_X + 5.0), (SHIFT_OUTB, "sb", sp, SWITCH_X + 8.0)):
        canvas.vwire(3, left + column, SHIFT_Y0 + SHIFT_LOW + 0.15, CHANNEL_Y[channel], LANE_WIDTH)
        canvas.via(3, 4, left + column, CHANNEL_Y[channel])
        canvas.hwire(4, left + column, x, CHANNEL_Y[channel], LANE_WIDTH)
        canvas.via(3, 4, x, CHANNEL_Y[channel])
        canvas.via(1, 3, x, device.gate_y)
        canvas.vwire(3, x, device.gate_y, CHANNEL_Y[channel], LANE_WIDTH)

    # filter resistor, iref at its left end, vb at its right
    resistor = kit.pcell("rppd", w="0.5u", l="20u", b=9)
    bottom = sn.bottom + 0.43
    canvas.place(resistor, FILTER_R_X, bottom)
    head = bottom - 0.28
    canvas.via(1, 2, FILTER_R_X + 0.25, head)
    canvas.hwire(2, iref_x, FILTER_R_X + 0.25, head, 0.38)
    canvas.cut(2, iref_x, head)
    right_end = FILTER_R_X + 6.37
    canvas.via(1, 3, right_end, head - 0.05)
    canvas.vwire(3, right_end, BUS_Y["vb"], head - 0.05, LANE_WIDTH)
    canvas.via(3, 4, right_end, BUS_Y["vb"])


def fine_diodes(canvas, kit):
    """The two fine current diodes with their degeneration resistors."""
    resistor = kit.pcell("rppd", w="9u", l="2.5u", b=0)
    for net, y, port_x in (("vfm", GATE_Y0 - 1.0, -49.2), ("vfl", GATE_Y0 + 6.5, -48.0)):
        diode = Mos(canvas, kit, "n", 180.0, 1.0, 36, FINE_X, y)
        ptap_strip(canvas, FINE_X - 0.3, diode.right + 0.3, y - 0.79, y - 0.43)
        diode.stripes_to_m2(diode.sources(), y + 1.0)
        diode.stripes_to_m2(diode.drains(), y + 3.0)
        canvas.box(TGO, FINE_X - 0.6, y - 1.1, diode.right + 0.6, diode.gate_y + 1.5)

        # drain and gate on the port's column, down to the bus
        canvas.hwire(2, diode.drains()[-1], port_x, y + 3.0, 0.38)
        canvas.cut(2, port_x, y + 3.0)
        canvas.via(1, 3, port_x, diode.gate_y)
        canvas.box(METAL[1], diode.gates[-1], diode.gate_y - 0.13, port_x + 0.15, diode.gate_y + 0.13)
        canvas.vwire(3, port_x, BUS_Y[net], CELL_TOP, LANE_WIDTH)
        canvas.via(3, 4, port_x, BUS_Y[net])

        # source resistor: upper head to the sources, lower head to vss
        canvas.place(resistor, FINE_R_X, y + 0.43)
        low_head, high_head = y + 0.15, y + 0.43 + 2.5 + 0.28
        canvas.cut(1, FINE_R_X + 4.5, high_head, columns=6)
        canvas.box(METAL[2], FINE_R_X + 2.0, high_head - 0.19, FINE_R_X + 7.0, high_head + 0.19)
        canvas.vwire(2, FINE_R_X + 6.8, high_head, y + 1.0, 0.38)
        canvas.hwire(2, FINE_R_X + 6.8, diode.sources()[0], y + 1.0, 0.38)
        canvas.cut(1, FINE_R_X + 4.5, low_head, columns=6)
        canvas.box(METAL[2], FINE_R_X + 2.0, low_head - 0.19, FINE_R_X + 7.0, low_head + 0.19)
        canvas.via(2, 4, FINE_R_X + 2.2, low_head)
        canvas.vwire(4, FINE_R_X + 2.2, LOCAL_Y["vss"], low_head, LANE_WIDTH)
        canvas.via(1, 4, FINE_X + 0.2, y - 0.61)
        canvas.vwire(4, FINE_X + 0.2, LOCAL_Y["vss"], y - 0.61, LANE_WIDTH)


def cascode_bias(canvas, kit, vdd_x):
    """vcas: xrcb from vdd, xcb and xpk from vb, and the bus line."""
    # xrcb lies along x, its vdd end at the right
    resistor = kit.pcell("rppd", w="0.5u", l="80u", b=0)
    right = -32.0
    canvas.place(resistor, right, VCAS_Y, rotate=1)
    vdd_head, vcas_head = right + 0.28, right - 80.28
    y_head = VCAS_Y + 0.25
    canvas.via(1, 2, vdd_head, y_head)
    canvas.hwire(2, -vdd_x, vdd_head, y_head, 0.38)
    canvas.via(1, 3, vcas_head, y_head)

    # xcb and xpk above its vcas end, gates below them
    cb = Mos(canvas, kit, "n", 0.75, 0.9, 1, -108.0, VCAS_Y + 2.0, strap="bottom")
    pk = Mos(canvas, kit, "p", 1.5, 2.0, 1, -104.0, VCAS_Y + 2.0, strap="bottom")
    tie = (cb.top + 0.43, cb.top + 0.79)
    ptap_strip(canvas, -108.3, -106.2, *tie)
    cb.stripes_to_rail(cb.sources(), *tie)
    ntap_strip(canvas, -104.0, pk.right, pk.top + 0.45, pk.top + 0.81)
    pk.stripes_to_rail(pk.sources(), pk.top + 0.45, pk.top + 0.81)
    canvas.box(NWELL, -104.62, pk.bottom - 0.62, pk.right + 0.62, pk.top + 1.43)
    canvas.box(TGO, -108.6, cb.gate_y - 0.5, pk.right + 0.62, pk.top + 1.43)
    canvas.via(1, 4, -108.0, sum(tie) / 2)
    canvas.vwire(4, -108.0, LOCAL_Y["vss"], sum(tie) / 2, LANE_WIDTH)
    canvas.via(1, 2, pk.right - 0.5, pk.top + 0.63)
    canvas.hwire(2, -vdd_x, pk.right - 0.5, pk.top + 0.63, 0.38)

    # drains and the resistor's end on vcas, gates on vb
    x_vcas, x_vb = -(BUS_HALF - 2.5), -105.0
    for device in (cb, pk):
        x = device.drains()[0]
        canvas.via(1, 2, x, device.bottom + device.finger / 2)
        canvas.hwire(2, x_vcas, x, device.bottom + device.finger / 2, 0.38)
    canvas.hwire(3, x_vcas, vcas_head, y_head, LANE_WIDTH)
    canvas.cut(2, x_vcas, cb.bottom + cb.finger / 2)
    canvas.vwire(3, x_vcas, BUS_Y["vcas"], pk.bottom + pk.finger / 2, LANE_WIDTH)
    canvas.via(3, 4, x_vcas, BUS_Y["vcas"])
    canvas.box(METAL[1], cb.gates[0], cb.gate_y - 0.13, pk.gates[0], cb.gate_y + 0.13)
    canvas.via(1, 3, x_vb, cb.gate_y)
    canvas.vwire(3, x_vb, BUS_Y["vb"], cb.gate_y, LANE_WIDTH)
    canvas.via(3, 4, x_vb, BUS_Y["vb"])


def bias_filter(canvas, kit, rail):
    """Four 57 um MIMs side by side on vb, their bottom plates on vss."""
    cap = kit.pcell("cmim", w=f"{FILTER_SIDE:g}u", l=f"{FILTER_SIDE:g}u")
    left = -(4 * FILTER_SIDE + 3 * 0.6) / 2
    for k in range(4):
        canvas.place(cap, left + k * (FILTER_SIDE + 0.6), MIM_Y)
    canvas.box(METAL[6], left + 0.15, MIM_Y + 0.15, -left - 0.15, MIM_Y + FILTER_SIDE - 0.15)

    # top plates down to the vb bus, bottom plates to the star point
    for x in (-10.0, 10.0):
        canvas.via(4, 6, x, BUS_Y["vb"])
        canvas.box(METAL[6], x - 0.82, BUS_Y["vb"], x + 0.82, MIM_Y + 1.0)
    for x in (-60.0, 0.0, 60.0):
        canvas.via(4, 5, x, LOCAL_Y["vss"], columns=3)


def vcas_capacitor(canvas, kit):
    """xccas beside the upper right tail, top plate to the vcas bundle line,
    bottom plate to the vdd column on TopMetal2."""
    cap = kit.pcell("cmim", w="12u", l="12u")
    x0, y0 = VCAS_CAP
    canvas.place(cap, x0, y0)
    tap = (x0 + 2.0, y0 + 6.0)
    canvas.box(METAL[6], x0 + 0.06, tap[1] - 0.82, tap[0] + 0.82, tap[1] + 0.82)
    canvas.box(METAL[6], x0 - 2.6, tap[1] - 0.82, x0 + 0.06, tap[1] + 0.82)
    canvas.via(4, 6, x0 - 1.8, tap[1])
    canvas.hwire(4, bundle_x("vcas", 1), x0 - 1.8, tap[1], LANE_WIDTH)
    canvas.via(3, 4, bundle_x("vcas", 1), tap[1])
    plate = (x0 + 6.0, y0 - 2.6)
    canvas.box(METAL[5], plate[0] - 0.5, plate[1] - 0.5, plate[0] + 0.5, y0)
    canvas.via(5, 7, *plate)
    canvas.hwire(7, VDD_SIDE, plate[0], plate[1], MIN_PAD[7])


PORTS_TOP = {"iref": None, "b0": None, "b1": None, "b2": None, "b3": None, "b4": None,
             "precharge": None, "fine_main": -49.2, "fine_latch": -48.0, "vdd": -VDD_SIDE}


def ring_cell(layout, kit):
    stage = stage_cell(layout, kit)
    shifter, gate = level_shifter(layout, kit), gate_switch(layout, kit)
    canvas = Canvas(layout, "ring")
    lanes, pins = ring_block(canvas, stage)
    tail_links(canvas, band_lines())

    # bias section above the block, and its star ground
    bias = Canvas(layout, "ring_bias")
    rail = bias_section(bias, kit, shifter, gate)
    canvas.place(bias.cell, 0.0, BIAS_SHIFT)
    star = star_ground(canvas, BIAS_SHIFT + rail)
    supply(canvas)
    vcas_capacitor(canvas, kit)

    # labels: ring nodes at the bottom edge, the rest at the top
    ports = dict(PORTS_TOP)
    ports["iref"] = IREF_X
    for k in range(5):
        ports[f"b{k}"] = BIT_X[k] + SHIFT_OFFSET + SHIFT_IN
    ports["precharge"] = BIT_X[5] + SHIFT_OFFSET + SHIFT_IN
    top = BIAS_SHIFT + CELL_TOP
    for net, x in ports.items():
        canvas.label(3, net, x, top - 0.2, pin=(x - LANE_WIDTH / 2, top - 0.4, x + LANE_WIDTH / 2, top))
    canvas.label(5, "vss", 0.0, top - 0.3, pin=(-1.0, top - 0.6, 1.0, top))
    return canvas.cell, lanes, pins, star


PARTS = {"core": stage_core, "tail": stage_tail, "stage": stage_cell, "shift": level_shifter,
         "gate": gate_switch}


def main():
    parser = argparse.ArgumentParser(description="Draw the ring cell")
    parser.add_argument("--out", default=str(ROOT / "build/gds/ring.gds"))
    parser.add_argument("--only", choices=sorted(PARTS), help="draw one leaf cell alone, for checks")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)

    # draw the cell and report the figures the design notes quote
    if args.only:
        top = PARTS[args.only](layout, kit)
    else:
        top, lanes, pins, star = ring_cell(layout, kit)
        width, length = load_capacitor()
        print(f"ring.py: load capacitors {width:g} by {length:g} um, from circuits/ring.spice")
        for net in sorted(lanes.length):
            print(f"ring.py: {net} lane {lanes.length[net]:.2f} um from core edge to pin at x = {pins[net]:.2f}")
        for tail in sorted(star):
            length, ohms = star[tail]
            print(f"ring.py: ground strap to stage {tail}'s tail {length:.1f} um, {ohms:.2f} ohm")

    # write a plain GDS, with no PCell context
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(args.out, options)
    print(f"ring.py: wrote {top.name} to {args.out}")


if __name__ == "__main__":
    main()
