#!/usr/bin/env python3
# Ring oscillator layout

import argparse
import os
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


def source_rail(canvas, devices, x1, x2):
    """Tie the sources of a row of 0.75 um fingers to a substrate strip below
    them; the strip keeps 0.4 um of pSD from the gates (pSD.j1)."""
    bottom = min(device.bottom for device in devices)
    top, low = bottom - 0.43, bottom - 0.79
    ptap_strip(canvas, x1, x2, low, top)
    for device in devices:
        device.stripes_to_rail(device.sources(), low, top)
    return (low + top) / 2


def gate_tap(canvas, device, x, bus_y):
    """Take the gate strap at x up to a Metal4 bus at bus_y."""
    canvas.via(1, 3, x, device.gate_y)
    if abs(bus_y - device.gate_y) > 1e-6:
        canvas.vwire(3, x, device.gate_y, bus_y, LANE_WIDTH)
    canvas.via(3, 4, x, bus_y)


# Stage core: the HBT quad, its loads and load capacitors. The p half
# (q2, q4, xrp, xcp) lies above the axis y = 0 and mirrors the n half
# (q1, q3, xrn, xcn) below it; inputs enter on the left, outputs leave on
# the right, both CORE_LANE from the axis.
CORE_X1, CORE_X2, CORE_YQ = 4.2, 11.4, 3.78
# npn13G2 pads from the device centre, collector side up: collector M1, base M1
COLLECTOR = (1.01, 1.25)
BASE = (-1.26, -1.02)
RAIL_D = CORE_YQ - sum(COLLECTOR) / 2  # collector rail from the axis
BASE_D = CORE_YQ - sum(BASE) / 2 + 0.01  # base taps from the axis
CORE_OUT_X = 13.0
CORE_LANE = 2.0
CORE_LEFT, CORE_RIGHT, CORE_HALF = -0.1, 25.2, 10.55
CORE_EM_X, CORE_EL_X = CORE_X1 + 2.0, CORE_X2 - 3.0  # emitter columns, clear of the base lines
CORE_VSS = (9.2, 9.8)  # Metal1 rail over the guard ring
CORE_VDD = (10.05, CORE_HALF)  # Metal2 rail
MIM_D = 1.5  # load capacitors from the axis, far enough that their plates barely couple
LANE_WIDTH = 0.3
LOAD_X = (16.3, 20.7)  # dummy, load
LOAD_D = CORE_LANE + 0.28  # inner end of the load body, its head under the lane
MIM_X, MIM_SIDE = 7.8, 7.68
PLATE_D = MIM_D + 0.06 + MIN_PAD[6] / 2  # TopVia1 under the top plate's tab


def base_tap(canvas, x, y, side):
    """Via1 and Via2 onto an HBT base pad at (x, y). The M2 pad keeps 0.215 um
    from the emitter's M2; side is +1 when the emitter lies above."""
    canvas.cut(1, x, y)
    canvas.cut(2, x, y)
    near, far = y + side * 0.145, y - side * 0.20
    canvas.box(METAL[2], x - 0.21, near, x + 0.21, far)
    canvas.box(METAL[3], x - 0.15, near, x + 0.15, far)


def rail_tap(canvas, x, y, side):
    """Via1 and Via2 onto a 0.24 um collector rail at (x, y); side is +1 when
    the emitter's M2 lies above."""
    canvas.cut(1, x, y)
    canvas.cut(2, x, y)
    near, far = y + side * 0.14, y - side * 0.23
    canvas.box(METAL[2], x - 0.2, near, x + 0.2, far)
    canvas.box(METAL[3], x - 0.15, near, x + 0.15, far)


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


def stage_core(layout, kit):
    canvas = Canvas(layout, "ring_core")
    npn = kit.fixed("npn13G2")
    load = kit.pcell("rppd", w="4u", l="5.93u", b=0)
    mim = kit.pcell("cmim", w=f"{MIM_SIDE}u", l=f"{MIM_SIDE}u")
    x1, x2, xo = CORE_X1, CORE_X2, CORE_OUT_X

    for s in (-1, 1):
        def y(d):
            return s * d

        # HBTs, bases away from the axis
        canvas.place(npn, x1, y(CORE_YQ), mirror_x=s > 0)
        canvas.place(npn, x2, y(CORE_YQ), mirror_x=s > 0)

        # collector rail out to the output column
        canvas.box(METAL[1], x1 - 0.925, y(CORE_YQ - COLLECTOR[1]), xo + 0.35, y(CORE_YQ - COLLECTOR[0]))
        canvas.via(1, 3, xo, y(RAIL_D), columns=2)
        canvas.box(METAL[3], xo - 0.35, y(CORE_LANE - LANE_WIDTH / 2), xo + 0.35, y(RAIL_D))
        canvas.hwire(3, xo, CORE_RIGHT - LANE_WIDTH / 2, y(CORE_LANE), LANE_WIDTH)

        # input lane down to the switching transistor's base
        xi = x1 - 0.8
        canvas.hwire(3, CORE_LEFT + LANE_WIDTH / 2, xi, y(CORE_LANE), LANE_WIDTH)
        canvas.vwire(3, xi, y(CORE_LANE), y(BASE_D), LANE_WIDTH)
        base_tap(canvas, xi, y(BASE_D), -s)

        # latch transistor's base across the axis to the other collector rail
        xl = x2 - 0.8 if s < 0 else x2 + 0.8
        base_tap(canvas, xl, y(BASE_D), -s)
        canvas.vwire(3, xl, y(BASE_D), y(-RAIL_D), LANE_WIDTH)
        rail_tap(canvas, xl, y(-RAIL_D), -s)

        # emitters out along Metal2 to the em and el columns
        for x, column in ((x1, CORE_EM_X), (x2, CORE_EL_X)):
            low, high = CORE_YQ - 0.77, CORE_YQ + 0.785
            canvas.box(METAL[2], min(x, column - 0.2), y(low), max(x, column + 0.2), y(high))
            canvas.cut(2, column, y(CORE_YQ), rows=2)

        # load capacitor, top plate to the output column through TopMetal1
        origin = y(MIM_D) if s > 0 else y(MIM_D + MIM_SIDE)
        canvas.place(mim, MIM_X - MIM_SIDE / 2, origin)
        canvas.via(3, 6, xo, y(PLATE_D))
        canvas.box(METAL[6], MIM_X + MIM_SIDE / 2 - 0.6, y(MIM_D + 0.06), xo,
                   y(MIM_D + 0.06 + MIN_PAD[6]))
        for x in (MIM_X - 2.8, MIM_X, MIM_X + 2.8):
            canvas.via(1, 5, x, y(sum(CORE_VSS) / 2))

        # load and its dummy, outer ends on vdd, the load's inner end on the lane
        outer = LOAD_D + 5.93 + 0.28
        for k, x in enumerate(LOAD_X):
            canvas.place(load, x, y(LOAD_D + 5.93) if s < 0 else y(LOAD_D), mirror_x=False)
            centre = x + 2.0
            canvas.cut(1, centre - 1.2, y(outer), columns=4)
            canvas.cut(1, centre + 1.2, y(outer), columns=4)
            if x == LOAD_X[-1]:
                canvas.via(1, 3, centre, y(CORE_LANE), columns=3)
            else:
                canvas.cut(1, centre, y(CORE_LANE))
                canvas.box(METAL[2], centre - 0.2, y(CORE_LANE - 0.19), centre + 0.2, y(outer))
        canvas.box(METAL[2], LOAD_X[0], y(outer - 0.22), LOAD_X[-1] + 4.0, y(outer + 0.22))
        for x in (LOAD_X[0] - 0.2, LOAD_X[-1] + 4.2):
            canvas.box(METAL[2], x - 0.2, y(outer - 0.22), x + 0.2, y(CORE_HALF))

        # one implant and one block over the load row, so no slivers between them
        canvas.box(PSD, LOAD_X[0] - 0.18, y(LOAD_D - 0.61), LOAD_X[-1] + 4.18, y(LOAD_D + 6.54))
        canvas.box(EXTBLOCK, LOAD_X[0] - 0.2, y(LOAD_D - 0.61), LOAD_X[-1] + 4.2, y(LOAD_D + 6.54))

        # edge rails: vss on Metal1, vdd on Metal2
        canvas.box(METAL[1], CORE_LEFT, y(CORE_VSS[0]), CORE_RIGHT, y(CORE_VSS[1]))
        canvas.box(METAL[2], CORE_LEFT, y(CORE_VDD[0]), CORE_RIGHT, y(CORE_VDD[1]))

    # em and el columns through the whole core
    for x in (CORE_EM_X, CORE_EL_X):
        canvas.vwire(3, x, -CORE_HALF + 0.15, CORE_HALF - 0.15, LANE_WIDTH)

    # guard ring around the HBT quad
    ptap_ring(canvas, -0.05, -CORE_VSS[1], 15.65, CORE_VSS[1], width=0.5)
    return canvas.cell


# Stage tail: the band slices, fixed tails, cascodes and fine devices of
# one stage, all sg13_hv_nmos, in four rows. Sources sit on substrate
# strips, drains on Metal2 rails over the channels, and every gate goes up
# to a Metal4 bus that runs the width of the cell. The bias lines enter at
# the outer edge (x = 0); em and el leave at the top, vss at the bottom.
TAIL_ROWS = (1.2, 3.8, 6.4)  # channel bottoms of the three slice rows
TAIL_R4 = 9.2
TAIL_BUS = {"vb": 2.31, "h0": 3.0, "h1": 3.9, "h2": 5.55, "h3": 6.45, "h4": 7.35,
            "g0": 8.25, "g1": 9.15, "g2": 10.05, "g3": 10.95, "g4": 11.85,
            "vb2": 12.75, "vcas": 15.6, "vfm": 16.5, "vfl": 17.4}
TAIL_WIDTH, TAIL_HEIGHT = 53.2, 18.0
TAIL_VSS_X, TAIL_EM_X, TAIL_EL_X = 0.5, 24.2, 50.2
TAIL_COLUMN = 1.0  # width of the inner vss column that takes the star strap


def stage_tail(layout, kit):
    canvas = Canvas(layout, "ring_tail")
    slices = 0.75  # every slice finger, as the master's
    rows = [
        mos_row(canvas, kit, TAIL_ROWS[0], 1.0, [("xmm", 27.0, 0.9, 36)]),
        mos_row(canvas, kit, TAIL_ROWS[1], 1.0, [
            (f"xmm{k}", slices * n, 0.9, n) for k, n in enumerate((1, 2, 4, 9, 18))]),
        mos_row(canvas, kit, TAIL_ROWS[2], 1.0, [("xmlx", 3.75, 0.9, 5)] + [
            (f"xml{k}", slices * n, 0.9, n) for k, n in enumerate((1, 2, 4, 8, 16))]),
    ]
    cascodes = {}
    cascodes.update(mos_row(canvas, kit, TAIL_R4, 4.8, [("xmf", 60.0, 1.0, 12), ("xcm", 16.0, 0.45, 4)], gap=0.74))
    cascodes.update(mos_row(canvas, kit, TAIL_R4, 30.8, [("xmlf", 60.0, 1.0, 12), ("xcl", 16.0, 0.45, 4)], gap=0.74))

    # sources on substrate strips, drains on Metal2 rails
    for row, drain_end in zip(rows, (TAIL_EM_X, TAIL_EM_X, TAIL_EL_X)):
        devices = list(row.values())
        rail = source_rail(canvas, devices, 0.3, TAIL_WIDTH - 0.3)
        canvas.via(1, 3, TAIL_VSS_X, rail)
        canvas.via(1, 3, TAIL_WIDTH - TAIL_VSS_X, rail, columns=3 if row is rows[2] else 4,
                   rows=1 if row is rows[2] else 4)
        drains = [x for d in devices for x in d.drains()]
        middle = devices[0].bottom + devices[0].finger / 2
        for d in devices:
            d.stripes_to_m2(d.drains(), middle)
        canvas.hwire(2, min(drains), max(max(drains), drain_end), middle, 0.38)
        canvas.cut(2, drain_end, middle)

    # cascodes and fine devices: em or el above, the middle node below
    for fine, cascode, drain_x in (("xmf", "xcm", TAIL_EM_X), ("xmlf", "xcl", TAIL_EL_X)):
        low, high = TAIL_R4 + 1.2, TAIL_R4 + 3.6
        cascodes[fine].stripes_to_m2(cascodes[fine].drains(), high)
        cascodes[cascode].stripes_to_m2(cascodes[cascode].sources(), high)
        canvas.hwire(2, cascodes[fine].drains()[0], cascodes[cascode].sources()[-1], high, 0.38)
        cascodes[fine].stripes_to_m2(cascodes[fine].sources(), low)
        cascodes[cascode].stripes_to_m2(cascodes[cascode].drains(), low)
        canvas.hwire(2, cascodes[cascode].drains()[0], max(cascodes[cascode].drains()[-1], drain_x), low, 0.38)
        canvas.cut(2, drain_x, low)

    # source resistors, one end to the fine device's sources, the other to vss
    resistor = kit.pcell("rppd", w="3u", l="2.5u", b=0)
    for x, fine in ((1.0, "xmf"), (27.0, "xmlf")):
        canvas.place(resistor, x, TAIL_R4 + 1.0)
        low_head, high_head = TAIL_R4 + 1.0 - 0.28, TAIL_R4 + 1.0 + 2.5 + 0.28
        canvas.cut(1, x + 1.5, low_head, columns=3)
        canvas.box(METAL[2], x + 0.8, low_head - 0.19, cascodes[fine].sources()[0], TAIL_R4 + 1.2 + 0.19)
        canvas.cut(1, x + 1.5, high_head, columns=3)
        if fine == "xmf":
            canvas.box(METAL[2], TAIL_VSS_X - 0.19, high_head - 0.19, x + 2.2, high_head + 0.19)
            canvas.cut(2, TAIL_VSS_X, high_head)
        else:
            canvas.box(METAL[2], x + 0.8, high_head - 0.19, x + 2.2, high_head + 0.19)
            canvas.via(2, 3, x + 1.5, high_head)
            canvas.vwire(3, x + 1.5, high_head, TAIL_ROWS[2] - 0.61, LANE_WIDTH)
            canvas.via(1, 3, x + 1.5, TAIL_ROWS[2] - 0.61)

    # thick oxide over the channels, the resistors left out
    canvas.box(TGO, 0.0, TAIL_ROWS[0] - 1.1, TAIL_WIDTH, TAIL_R4 - 0.6)
    for left, right in ((4.5, 26.3), (30.5, 52.3)):
        canvas.box(TGO, left, TAIL_R4 - 0.9, right, TAIL_R4 + 5.55)

    # gates onto their buses
    taps = {"xmm": ("vb", 0)}
    taps.update({f"xmm{k}": (f"h{k}", 1) for k in range(5)})
    taps.update({"xmlx": ("vb2", 2)})
    taps.update({f"xml{k}": (f"g{k}", 2) for k in range(5)})
    for key, (net, row) in taps.items():
        device = rows[row][key]
        x = sum(device.gates) / len(device.gates)
        if key == "xmm":
            x = device.gates[3]
        gate_tap(canvas, device, x, TAIL_BUS[net])
    for key, net in (("xmf", "vfm"), ("xcm", "vcas"), ("xmlf", "vfl"), ("xcl", "vcas")):
        device = cascodes[key]
        gate_tap(canvas, device, device.gates[0], TAIL_BUS[net])
    for net, y in TAIL_BUS.items():
        canvas.hwire(4, 0.15, TAIL_WIDTH - 0.15, y, LANE_WIDTH)

    # vss along both edges, the inner one down to the strap; em and el up to the top
    canvas.vwire(3, TAIL_VSS_X, TAIL_ROWS[0] - 0.61, TAIL_R4 + 1.0 + 2.5 + 0.28, LANE_WIDTH)
    canvas.vwire(3, TAIL_WIDTH - TAIL_VSS_X, 0.5, TAIL_ROWS[2] - 0.61, TAIL_COLUMN)
    for x, bottom in ((TAIL_EM_X, TAIL_ROWS[0]), (TAIL_EL_X, TAIL_ROWS[2])):
        canvas.vwire(3, x, bottom + 0.375, TAIL_HEIGHT - 0.15, LANE_WIDTH)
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


# Ring block: the four cores in two rows around a centre line, stage 0 top
# left, 1 top right, 2 bottom right, 3 bottom left. Hops 0-1 and 2-3 run
# straight across the central gap, hops 1-2 and 3-0 turn around the right
# and left ends; the crossed feedback is the left turn. Every ring node
# leaves by a stub on Metal4 to a pin on the bottom edge. The turns' columns
# are chosen so that every lane, from core edge to pin, is as long as the
# longest (o0p's, which drops straight from the top row).
GAP = 14.0  # central gap, the length of the straight hops
ROW = CORE_HALF + 0.5  # row axis from the centre line
CORE_WIDTH = CORE_RIGHT - CORE_LEFT
TRACKS = [-ROW - CORE_HALF - 1.2 - k * 2 * CORE_LANE for k in range(2)]
BOTTOM = TRACKS[-1] - 1.2
RAIL_REACH = GAP / 2 + CORE_LANE + 4.5  # rails beyond the outer core edges, past the turns
BRIDGE = 0.7  # half length of a Metal4 bridge over another lane


def core_placements():
    """(stage, DTrans) of each core; the transforms take core to block coordinates."""
    half = GAP / 2
    return [
        (0, db.DTrans(0, False, db.DVector(-half - CORE_RIGHT, ROW))),
        (1, db.DTrans(0, True, db.DVector(half - CORE_LEFT, ROW))),
        (2, db.DTrans(2, False, db.DVector(half + CORE_RIGHT, -ROW))),
        (3, db.DTrans(2, True, db.DVector(-half + CORE_LEFT, -ROW))),
    ]


class Lanes:
    """Centre lines of the ring node wires, kept per net to add up lengths."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.length = {}

    def run(self, net, metal, points):
        """A wire through points (each turn a right angle) on one metal."""
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if abs(ya - yb) < 1e-9:
                self.canvas.hwire(metal, xa, xb, ya, LANE_WIDTH)
            else:
                self.canvas.vwire(metal, xa, ya, yb, LANE_WIDTH)
            self.length[net] = self.length.get(net, 0.0) + abs(xb - xa) + abs(yb - ya)


def ring_block(canvas, kit, core):
    """Draw the cores, hops and stubs; return the points that the rest of the
    cell connects to."""
    for _, trans in core_placements():
        canvas.cell.insert(db.DCellInstArray(core.cell_index(), trans))
    lanes = Lanes(canvas)
    half, lane = GAP / 2, CORE_LANE
    east = half + CORE_WIDTH  # outer edge of the right cores
    west = -east

    # straight hops across the central gap
    for net, y in (("o0p", ROW + lane), ("o0n", ROW - lane),
                   ("o2p", -ROW - lane), ("o2n", -ROW + lane)):
        lanes.run(net, 3, [(-half, y), (half, y)])

    # Right turn, stage 1 to stage 2. Its lanes cross twice, so that both
    # are equally long, and each bridges once.
    near, far = east + half - lane, east + half + lane
    lanes.run("o1p", 3, [(east, ROW - lane), (near - BRIDGE, ROW - lane)])
    lanes.run("o1p", 4, [(near - BRIDGE, ROW - lane), (near + BRIDGE, ROW - lane)])
    lanes.run("o1p", 3, [(near + BRIDGE, ROW - lane), (far, ROW - lane),
                         (far, -ROW + lane), (east, -ROW + lane)])
    lanes.run("o1n", 3, [(east, ROW + lane), (near, ROW + lane),
                         (near, -ROW + lane + BRIDGE)])
    lanes.run("o1n", 4, [(near, -ROW + lane + BRIDGE), (near, -ROW + lane - BRIDGE)])
    lanes.run("o1n", 3, [(near, -ROW + lane - BRIDGE), (near, -ROW - lane), (east, -ROW - lane)])
    for x, y in ((near - BRIDGE, ROW - lane), (near + BRIDGE, ROW - lane),
                 (near, -ROW + lane + BRIDGE), (near, -ROW + lane - BRIDGE)):
        canvas.via(3, 4, x, y)

    # Left turn, stage 3 to stage 0, crossed once: o3n bridges over o3p
    near, far = west - half + lane, west - half - lane
    lanes.run("o3p", 3, [(west, -ROW + lane), (near, -ROW + lane),
                         (near, ROW + lane), (west, ROW + lane)])
    lanes.run("o3n", 3, [(west, -ROW - lane), (far, -ROW - lane),
                         (far, ROW - lane), (near - BRIDGE, ROW - lane)])
    lanes.run("o3n", 4, [(near - BRIDGE, ROW - lane), (near + BRIDGE, ROW - lane)])
    lanes.run("o3n", 3, [(near + BRIDGE, ROW - lane), (west, ROW - lane)])
    for x in (near - BRIDGE, near + BRIDGE):
        canvas.via(3, 4, x, ROW - lane)

    # Stubs: where each leaves its lane, and the track and direction of
    # its turn along the bottom margin (None: it drops straight). Of a pair
    # that turns together, the lane nearer the turn's direction takes the
    # upper track and the longer run.
    starts = {
        "o0n": (-half + 1.0, ROW - lane), "o0p": (-half + 1.0 + 2 * lane, ROW + lane),
        "o2n": (1.0, -ROW + lane), "o2p": (1.0 + 2 * lane, -ROW - lane),
        "o1p": (east + half + lane, -ROW + lane), "o1n": (east + half - lane, -ROW - lane),
        "o3p": (west - half + lane, -ROW + lane), "o3n": (west - half - lane, -ROW - lane),
    }
    turns = {"o0p": None, "o0n": (TRACKS[0], -1), "o2p": (TRACKS[0], 1),
             "o2n": (TRACKS[1], 1), "o1p": None, "o1n": (TRACKS[0], -1),
             "o3p": (TRACKS[0], 1), "o3n": None}
    drop = {net: y - BOTTOM for net, (x, y) in starts.items()}
    target = max(lanes.length[net] + drop[net] for net in starts)
    pins = {}
    for net, (x, y) in starts.items():
        canvas.via(3, 4, x, y)
        turn = turns[net]
        if turn is None:
            extra = target - lanes.length[net] - drop[net]
            if abs(extra) > 1e-6:
                raise SystemExit(f"ring.py: stub of {net} can't be straight, {extra:.2f} um short")
            lanes.run(net, 4, [(x, y), (x, BOTTOM)])
            pins[net] = x
            continue
        track, direction = turn
        along = target - lanes.length[net] - drop[net]
        if along < -1e-6:
            raise SystemExit(f"ring.py: stub of {net} is {-along:.2f} um too long")
        end = x + direction * along
        lanes.run(net, 4, [(x, y), (x, track)])
        lanes.run(net, 4, [(x, track), (end, track)])
        lanes.run(net, 4, [(end, track), (end, BOTTOM)])
        pins[net] = end
    for net, x in pins.items():
        canvas.label(4, net, x, BOTTOM + 0.2,
                     pin=(x - LANE_WIDTH / 2, BOTTOM, x + LANE_WIDTH / 2, BOTTOM + 0.4))

    # Supply rails along the core edges, joined across the gap and the
    # centre line, and tied at both ends of the block by vertical straps
    side = east + RAIL_REACH
    top, bottom = ROW + CORE_HALF, -ROW - CORE_HALF
    for edge in (top, bottom):
        inner = -1 if edge > 0 else 1
        canvas.box(METAL[2], -side, edge, side, edge + inner * 0.5)
        canvas.box(METAL[1], -side, edge + inner * (CORE_HALF - CORE_VSS[1]), side,
                   edge + inner * (CORE_HALF - CORE_VSS[0]))
    canvas.box(METAL[2], -side, -ROW + CORE_HALF - 0.5, side, ROW - CORE_HALF + 0.5)
    canvas.box(METAL[1], -side, -ROW + CORE_VSS[0], side, ROW - CORE_VSS[0])
    for sign in (-1, 1):
        canvas.box(METAL[2], sign * (side - 1.0), bottom, sign * side, top)
        canvas.box(METAL[1], sign * (side - 2.6), bottom + CORE_HALF - CORE_VSS[1],
                   sign * (side - 1.4), top - CORE_HALF + CORE_VSS[1])

    # Emitter lines leave row A's cores at the top edge and row B's at the
    # centre line
    ends = {}
    placements = dict(core_placements())
    for stage in range(4):
        for net, x in (("em", CORE_EM_X), ("el", CORE_EL_X)):
            point = placements[stage] * db.DPoint(x, 0)
            ends[f"{net}{stage}"] = (point.x, top if stage < 2 else -ROW + CORE_HALF)
    return lanes, pins, ends


# The whole cell: ring block in the middle, the tails of stages 0 and 3 to
# its left, of 1 and 2 to its right, the bias circuits above.
SIDE = GAP / 2 + CORE_WIDTH + RAIL_REACH  # ring block's half width
TAIL_INNER = SIDE + 6.0
TAIL_OUTER = TAIL_INNER + TAIL_WIDTH
RING_TOP = ROW + CORE_HALF
TAIL_Y = {0: RING_TOP - TAIL_HEIGHT, 3: -2.0 - TAIL_HEIGHT}
EMITTER_TRACKS = {"em": (RING_TOP + 1.4, -0.4), "el": (RING_TOP + 0.7, 0.4)}
BIAS_NETS = ["vb", "g0", "g1", "g2", "g3", "g4", "h0", "h1", "h2", "h3", "h4", "vcas", "vfm", "vfl"]
BUNDLE_PITCH = 0.7


def tail_placements():
    """(stage, DTrans) of each tail; the transforms take tail to cell coordinates."""
    return [
        (0, db.DTrans(0, False, db.DVector(-TAIL_OUTER, TAIL_Y[0]))),
        (3, db.DTrans(0, False, db.DVector(-TAIL_OUTER, TAIL_Y[3]))),
        (1, db.DTrans(2, True, db.DVector(TAIL_OUTER, TAIL_Y[0]))),
        (2, db.DTrans(2, True, db.DVector(TAIL_OUTER, TAIL_Y[3]))),
    ]


def bundle_x(net, sign):
    """x of a bias line in the bundle beside the tails on one side."""
    return sign * (TAIL_OUTER + 0.8 + BUNDLE_PITCH * BIAS_NETS.index(net))


def tails_and_emitters(canvas, tail, ends):
    """Place the tails, run each core's em and el to its tail, and bring the
    tails' buses out to the bias bundles. Returns the emitter line lengths."""
    lengths = {}
    for stage, trans in tail_placements():
        canvas.cell.insert(db.DCellInstArray(tail.cell_index(), trans))
        sign = -1 if stage in (0, 3) else 1
        for net in ("em", "el"):
            x0, y0 = ends[f"{net}{stage}"]
            port = trans * db.DPoint(TAIL_EM_X if net == "em" else TAIL_EL_X, TAIL_HEIGHT)
            if stage in (0, 1):
                track = EMITTER_TRACKS[net][0]
                canvas.vwire(3, x0, y0 - 0.15, track, LANE_WIDTH)
                canvas.via(3, 4, x0, track)
                canvas.hwire(4, x0, port.x, track, LANE_WIDTH)
                canvas.via(3, 4, port.x, track)
                canvas.vwire(3, port.x, track, port.y - 0.15, LANE_WIDTH)
                run = abs(track - y0) + abs(port.x - x0) + abs(track - port.y)
            else:
                track = EMITTER_TRACKS[net][1]
                canvas.vwire(3, x0, y0 - 0.15, track, LANE_WIDTH)
                canvas.via(3, 5, x0, track)
                canvas.hwire(5, x0, port.x, track, LANE_WIDTH)
                canvas.via(3, 5, port.x, track)
                canvas.vwire(3, port.x, track, port.y - 0.15, LANE_WIDTH)
                run = abs(track - y0) + abs(port.x - x0) + abs(track - port.y)
            lengths[f"{net}{stage}"] = run

        # buses out to the bundle
        for net, y in TAIL_BUS.items():
            line = "vb" if net == "vb2" else net
            point = trans * db.DPoint(0.0, y)
            x = bundle_x(line, sign)
            canvas.hwire(4, point.x, x, point.y, LANE_WIDTH)
            canvas.via(3, 4, x, point.y)
    low = TAIL_Y[3] + min(TAIL_BUS.values())
    for sign in (-1, 1):
        for net in BIAS_NETS:
            canvas.vwire(3, bundle_x(net, sign), low, BUS_Y[net], LANE_WIDTH)
            canvas.via(3, 4, bundle_x(net, sign), BUS_Y[net])
    return lengths


# Bias section above the ring: the master and its star ground at the
# bottom, a bus of the bias lines that joins the two bundles, the band
# switches and level shifters in the middle, the precharge bypass and the
# filter resistor to the right, the fine current diodes and the cascode
# bias to the left, and the 19.5 pF filter over all of it.
MASTER_Y = RING_TOP + 4.7
BUS_ORDER = ["g0", "g1", "g2", "g3", "vb", "g4", "h0", "h1", "h2", "h3", "h4", "vcas", "vfm", "vfl"]
BUS_Y = {net: RING_TOP + 7.9 + 0.7 * k for k, net in enumerate(BUS_ORDER)}
LOCAL_Y = {"iref": 39.75, "vss": 40.45}
GATE_Y0, SHIFT_Y0 = 43.0, 63.8
CHANNEL_Y = {"s": 60.3, "sb": 61.4}
BIT_X = [-26.5 + 10.6 * k for k in range(6)]  # bit 5 is the precharge shifter
SHIFT_OFFSET = -3.0
MIM_Y, FILTER_SIDE = 34.6, 57.0
CELL_TOP = MIM_Y + FILTER_SIDE + 0.6
STAR_TRACKS = (MASTER_Y - 0.88, MASTER_Y + 1.58, MASTER_Y + 4.86)  # TopMetal1 centres
STRAP = MIN_PAD[6]
LANDING = {0: 1.6, 3: 2.2}  # straps land this far below the upper and lower tails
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
    source rail to the tails. Returns {tail: (length um, ohms)}."""
    squares, result = {}, {}
    channel_in, channel_out = SIDE + 0.82, TAIL_INNER - 0.82
    land_x = TAIL_INNER + 0.5
    for sign, (upper, lower) in ((-1, (0, 3)), (1, (1, 2))):
        start_low, start_high = sign * 25.0, sign * 20.0
        # lower tail: along the bottom track, down the inner side of the channel
        low_y = TAIL_Y[3] - LANDING[3]
        path_low = [(start_low, master_rail), (start_low, STAR_TRACKS[0]),
                    (sign * channel_in, STAR_TRACKS[0]), (sign * channel_in, low_y),
                    (sign * land_x, low_y)]
        length_low = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(path_low, path_low[1:]))
        # upper tail: as long again, by running out past the channel and back
        high_y = TAIL_Y[0] - LANDING[0]
        fixed = (STAR_TRACKS[2] - master_rail) + (STAR_TRACKS[2] - STAR_TRACKS[1]) \
            + (STAR_TRACKS[1] - high_y) + abs(land_x - channel_out)
        # horizontal run: out from start_high to far, back to channel_out
        far = (length_low - fixed + abs(start_high) + abs(channel_out)) / 2
        path_high = [(start_high, master_rail), (start_high, STAR_TRACKS[2]),
                     (sign * far, STAR_TRACKS[2]), (sign * far, STAR_TRACKS[1]),
                     (sign * channel_out, STAR_TRACKS[1]), (sign * channel_out, high_y),
                     (sign * land_x, high_y)]
        for tail, path in ((lower, path_low), (upper, path_high)):
            strap_run(canvas, path, squares, tail)
            cuts = strap_stack(canvas, 1, 6, *path[0]) + strap_stack(canvas, 3, 6, *path[-1], cuts=5)
            length = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(path, path[1:]))
            # and inside the tail, up its vss column to the first source strip
            column = TAIL_ROWS[0] - 0.61 - (path[-1][1] - TAIL_Y[3 if tail in (2, 3) else 0])
            cuts += 2 * CUT_OHMS[1] / 16 + column / TAIL_COLUMN * SHEET[3]
            result[tail] = (length, squares[tail] * SHEET[6] + cuts)
    return result


def bias_section(canvas, kit, shifter, gate):
    """Draw everything above the ring block; returns the star's figures."""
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
    star = star_ground(canvas, rail)

    # bias bus joining the two bundles
    for net in BUS_ORDER:
        canvas.hwire(4, bundle_x(net, -1), bundle_x(net, 1), BUS_Y[net], LANE_WIDTH)
    canvas.hwire(4, iref_x, IREF_X, LOCAL_Y["iref"], LANE_WIDTH)
    canvas.hwire(4, -112.0, 70.0, LOCAL_Y["vss"], LANE_WIDTH)
    canvas.via(1, 3, BIT_X[2] + 8.2, rail)
    canvas.vwire(3, BIT_X[2] + 8.2, rail, LOCAL_Y["vss"], LANE_WIDTH)

    # ring block's vss to the star point
    for sign in (-1, 1):
        x = sign * (SIDE - 2.0)
        canvas.via(1, 3, x, RING_TOP - CORE_HALF + CORE_VSS[1] - 0.4)
        canvas.vwire(3, x, RING_TOP - CORE_HALF + CORE_VSS[1] - 0.4, rail, LANE_WIDTH)
        canvas.hwire(3, x, sign * 27.5, rail, LANE_WIDTH)
        canvas.via(1, 3, sign * 27.5, rail)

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

    # vdd from the ring block's side straps up to both rows
    vdd_x = SIDE - 0.5
    for sign in (-1, 1):
        canvas.vwire(2, sign * vdd_x, RING_TOP, VCAS_Y + 5.0, 1.0)
    for y, bits in ((GATE_Y0 + sum(vdd) / 2, range(4)), (SHIFT_Y0 + sum(vdd_s) / 2, range(5))):
        canvas.hwire(2, -vdd_x, vdd_x, y, 0.36)
        for k in bits:
            canvas.cut(1, BIT_X[k] + 9.0, y)
    canvas.vwire(3, -vdd_x, VCAS_Y - 2.0, CELL_TOP, LANE_WIDTH)
    canvas.via(2, 3, -vdd_x, VCAS_Y - 2.0)

    precharge_bypass(canvas, kit)
    fine_diodes(canvas, kit)
    cascode_bias(canvas, kit, vdd_x)
    bias_filter(canvas, kit, rail)
    return star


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
    x_vcas, x_vb = bundle_x("vcas", -1), -105.0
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

    # vcas capacitor to vdd, over the tail of stage 1
    cap = kit.pcell("cmim", w="12u", l="12u")
    x0, y0 = 70.0, TAIL_Y[0] + 2.4
    canvas.place(cap, x0, y0)
    tap_y = TAIL_Y[0] + TAIL_BUS["vcas"]
    canvas.box(METAL[6], x0 + 5.0, y0 + 6.0, x0 + 5.0 + MIN_PAD[6], tap_y + 0.82)
    canvas.via(4, 6, x0 + 5.82, tap_y)
    canvas.via(2, 5, vdd_x, y0 + 6.0)
    canvas.hwire(5, vdd_x, x0, y0 + 6.0, 1.0)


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


PORTS_TOP = {"iref": None, "b0": None, "b1": None, "b2": None, "b3": None, "b4": None,
             "precharge": None, "fine_main": -49.2, "fine_latch": -48.0, "vdd": -(SIDE - 0.5)}


def ring_cell(layout, kit):
    core, tail = stage_core(layout, kit), stage_tail(layout, kit)
    shifter, gate = level_shifter(layout, kit), gate_switch(layout, kit)
    canvas = Canvas(layout, "ring")
    lanes, pins, ends = ring_block(canvas, kit, core)
    emitters = tails_and_emitters(canvas, tail, ends)

    # tails' vss columns down to the star straps' landings
    for sign in (-1, 1):
        for row in (0, 3):
            canvas.vwire(3, sign * (TAIL_INNER + 0.5), TAIL_Y[row] - LANDING[row], TAIL_Y[row] + 0.5, TAIL_COLUMN)
    star = bias_section(canvas, kit, shifter, gate)

    # labels: ring nodes at the bottom edge, the rest at the top
    ports = dict(PORTS_TOP)
    ports["iref"] = IREF_X
    for k in range(5):
        ports[f"b{k}"] = BIT_X[k] + SHIFT_OFFSET + SHIFT_IN
    ports["precharge"] = BIT_X[5] + SHIFT_OFFSET + SHIFT_IN
    for net, x in ports.items():
        canvas.label(3, net, x, CELL_TOP - 0.2,
                     pin=(x - LANE_WIDTH / 2, CELL_TOP - 0.4, x + LANE_WIDTH / 2, CELL_TOP))
    canvas.label(5, "vss", 0.0, CELL_TOP - 0.3, pin=(-1.0, CELL_TOP - 0.6, 1.0, CELL_TOP))
    return canvas.cell, lanes, pins, emitters, star


PARTS = {"core": stage_core, "tail": stage_tail, "shift": level_shifter, "gate": gate_switch}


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
        top, lanes, pins, emitters, star = ring_cell(layout, kit)
        for net in sorted(lanes.length):
            print(f"ring.py: {net} lane {lanes.length[net]:.2f} um from core edge to pin at x = {pins[net]:.2f}")
        for net in sorted(emitters):
            print(f"ring.py: {net} line {emitters[net]:.1f} um")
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
