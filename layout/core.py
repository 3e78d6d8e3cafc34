# ---------------------------------------------------------------------------
# core.py    Hand-drawn layout of the mixer core
# ---------------------------------------------------------------------------
"""Draws cell core of ip/core.sp (gm, the quad and both bulk drivers) on the
SKY130 kit's layers, writes the GDS, a small plot, and ip/wells.sp with the
junctions of the two drawn deep n-wells.

    build/venv/bin/python layout/core.py     (GDS, plot, ip/wells.sp)
    make layout                              (the same, wells to build/layout)

Coordinates are integer nanometres; x = 0 is the quad's axis.
"""

import argparse
import math
import sys
from pathlib import Path

import gdstk

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------
# As in ip/gm.sp, ip/quad.sp and ip/bulkdrv.sp. MOS: total W, L, fingers in
# um; resistors: res_high_po 0.35 um wide, L in um; MIMs: square side in um.
# xrpd: L of each series segment, and their count.
GM = dict(xmref=(20, 1, 2), xmt=(20, 1, 2), xmpm=(20, 1, 2), pair=(40, 0.25, 8),
          xmpd=(160, 1, 16), xmrg=(8, 0.25, 2), xmrs=(24, 0.15, 4), xmrb=(6.4, 1, 1),
          xrg=28, xrh=1.5, xcin=40, xcvbn=20, xcvg=20, xcvl=20)
QUAD = dict(switch=(40, 0.15, 8), xcl=32, xrl=30)
# low-threshold devices of the bulk drivers' inverters
LOW_VT = ("xmn1", "xmp1", "xmn2", "xmp2")
BULKDRV = dict(xmn1=(10, 0.15, 2), xmp1=(14, 0.35, 2), xmn2=(12, 0.15, 2), xmp2=(17, 0.35, 3),
               xmne=(24, 0.15, 4), xmpk=(2, 0.15, 1), xrf1=1.7, xrf2=1.39, xren=52.71, xrw=23.35,
               xrpd=(64.25, 4), xcin=6.56, xcc=5.33, xcen=9.85, xcout=6.05, xcpad=3.16)

# ---------------------------------------------------------------------------
# Kit layers and rules
# ---------------------------------------------------------------------------
LAYER = dict(nwell=(64, 20), dnwell=(64, 18), diff=(65, 20), tap=(65, 44), poly=(66, 20),
             licon=(66, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44),
             m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44), m4=(71, 20),
             nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44), npc=(95, 20), rpm=(86, 20), polyres=(66, 13),
             capm=(89, 44))
TEXT = dict(m1=(68, 5), m2=(69, 5), m3=(70, 5), m4=(71, 5))
LEVELS = ["li", "m1", "m2", "m3", "m4"]
CUT = {"m1": ("mcon", 170), "m2": ("via1", 150), "m3": ("via2", 200), "m4": ("via3", 200)}
PAD = {"li": 330, "m1": 320, "m2": 370, "m3": 490, "m4": 490}
SD = 290          # source/drain stripe between gates
GAP = 350         # diffusion to gate strap
HEAD = 2160       # res_high_po contact head
RS_DNW = 2200     # ohm/sq, deep n-well, the kit's Magic technology
RS_NW = 950       # ohm/sq, n-well


def nm(um):
    """um to nm on the 5 nm grid."""
    return int(round(um * 200)) * 5


def fingers(size):
    """Finger width and length in nm, and the finger count, of a (W, L, nf) entry."""
    w, l, nf = size
    return nm(w / nf), nm(l), nf


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Drawing:
    """Shapes in one flat cell, drawn in a local frame (origin, x mirror)."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.frame = (0, 0, 1)
        self.areas = {}

    def at(self, x, y, sx=1):
        self.frame = (x, y, sx)

    def box(self, layer, x0, y0, x1, y1):
        ox, oy, sx = self.frame
        xs = sorted((ox + sx * x0, ox + sx * x1))
        ys = sorted((oy + y0, oy + y1))
        assert all(v % 5 == 0 for v in xs + ys), (layer, x0, y0, x1, y1)
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((xs[0] / 1000, ys[0] / 1000), (xs[1] / 1000, ys[1] / 1000),
                                      layer=number, datatype=kind))

    def centred(self, layer, x, y, w, h=None):
        h = w if h is None else h
        self.box(layer, x - w // 2, y - h // 2, x - w // 2 + w, y - h // 2 + h)

    def label(self, layer, text, x, y):
        ox, oy, sx = self.frame
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, ((ox + sx * x) / 1000, (oy + y) / 1000), layer=number, texttype=kind))

    def wire(self, layer, x0, y0, x1, y1, width):
        """Straight wire between two centre points."""
        half = width // 2
        if y0 == y1:
            self.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 - half + width)
        else:
            assert x0 == x1, "wires run straight"
            self.box(layer, x0 - half, min(y0, y1) - half, x0 - half + width, max(y0, y1) + half)

    def stack(self, x, y, low, high):
        """Cuts and landing pads from metal low up to metal high."""
        levels = LEVELS[LEVELS.index(low):LEVELS.index(high) + 1]
        for level in levels:
            self.centred(level, x, y, PAD[level])
        for level in levels[1:]:
            cut, size = CUT[level]
            self.centred(cut, x, y, size)

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    def mos(self, x0, y0, wf, l, n, kind, columns=None, gates=None, low_vt=False):
        """Row of n gates from x0, y0. columns: {index: (bottom, top)} of m1
        stripes; gates: {index: (bottom, top)} of poly. Returns the column
        centres and the gate left edges."""
        pitch = l + SD
        x1 = x0 + n * pitch + SD
        self.box("diff", x0, y0, x1, y0 + wf)
        if low_vt:
            self.box("lvtn", x0 - 180, y0 - 180, x1 + 180, y0 + wf + 180)
        self.box("nsdm" if kind == "n" else "psdm", x0 - 125, y0 - 125, x1 + 125, y0 + wf + 125)
        count = (wf - 290) // 360 + 1
        span = 170 + (count - 1) * 360
        start = y0 + (wf - span) // 10 * 5
        xs = [x0 + i * pitch + SD // 2 for i in range(n + 1)]
        gs = [x0 + SD + i * pitch for i in range(n)]
        for i, xc in enumerate(xs):
            for k in range(count):
                self.centred("licon", xc, start + 85 + k * 360, 170)
                self.centred("mcon", xc, start + 85 + k * 360, 170)
            self.box("li", xc - 85, start - 80, xc + 85, start + span + 80)
            bottom, top = (columns or {}).get(i, (start - 60, start + span + 60))
            self.box("m1", xc - 130, min(bottom, start - 60), xc + 130, max(top, start + span + 60))
        for i, xg in enumerate(gs):
            bottom, top = (gates or {}).get(i, (y0 - 130, y0 + wf + 130))
            self.box("poly", xg, bottom, xg + l, top)
        return xs, gs

    def strap(self, x0, x1, y0, contacts, pickups=()):
        """Gate strap of poly, 330 high from y0, with poly contacts and li at
        contacts and m1 pads at pickups. Returns its centre line."""
        yc = y0 + 165
        self.box("poly", x0, y0, x1, y0 + 330)
        for xc in contacts:
            self.centred("licon", xc, yc, 170)
        self.box("li", min(contacts) - 165, yc - 85, max(contacts) + 165, yc + 85)
        self.box("npc", min(contacts) - 185, yc - 185, max(contacts) + 185, yc + 185)
        for xc in pickups:
            self.centred("mcon", xc, yc, 170)
            self.centred("m1", xc, yc, 320)
        return yc

    def poly_contact(self, x, y):
        """Poly pad with one contact, li and an m1 pad."""
        self.centred("poly", x, y, 330)
        self.centred("licon", x, y, 170)
        self.centred("npc", x, y, 370)
        self.centred("li", x, y, 330, 170)
        self.centred("mcon", x, y, 170)
        self.centred("m1", x, y, 320)

    def tap(self, x0, y0, x1, y1, kind, m1=True):
        """Tap stripe, 410 across, contacted along its length."""
        self.box("tap", x0, y0, x1, y1)
        self.box("psdm" if kind == "p" else "nsdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
        vertical = (y1 - y0) > (x1 - x0)
        length = (y1 - y0) if vertical else (x1 - x0)
        count = (length - 410) // 360 + 1
        first = (y0 if vertical else x0) + (length - 170 - (count - 1) * 360) // 10 * 5 + 85
        across = (x0 + x1) // 2 if vertical else (y0 + y1) // 2
        for k in range(count):
            x, y = (across, first + k * 360) if vertical else (first + k * 360, across)
            self.centred("licon", x, y, 170)
            if m1:
                self.centred("mcon", x, y, 170)
        a0, a1 = first - 165, first + (count - 1) * 360 + 165
        if vertical:
            self.box("li", across - 85, a0, across + 85, a1)
            if m1:
                self.box("m1", across - 145, a0 + 20, across + 145, a1 - 20)
        else:
            self.box("li", a0, across - 85, a1, across + 85)
            if m1:
                self.box("m1", a0 + 20, across - 145, a1 - 20, across + 145)

    def res(self, xc, y0, l, horizontal=False):
        """res_high_po, 0.35 wide, body from y0 to y0 + l along its axis at xc.
        Returns the centres of its heads along the axis (low end, high end)."""
        def box(layer, a0, b0, a1, b1):   # across, along
            if horizontal:
                self.box(layer, b0, a0, b1, a1)
            else:
                self.box(layer, a0, b0, a1, b1)
        box("poly", xc - 175, y0 - HEAD, xc + 175, y0 + l + HEAD)
        box("polyres", xc - 175, y0, xc + 175, y0 + l)
        box("psdm", xc - 375, y0 - HEAD - 200, xc + 375, y0 + l + HEAD + 200)
        box("npc", xc - 275, y0 - HEAD - 100, xc + 275, y0 + l + HEAD + 100)
        box("rpm", xc - 635, y0 - HEAD - 200, xc + 635, y0 + l + HEAD + 200)
        ends = []
        for lo in (y0 - HEAD + 80, y0 + l + 80):
            box("licon", xc - 95, lo, xc + 95, lo + 2000)
            box("li", xc - 175, lo - 80, xc + 175, lo + 2080)
            for k in range(5):
                box("mcon", xc - 85, lo + 110 + k * 400, xc + 85, lo + 280 + k * 400)
            box("m1", xc - 145, lo + 50, xc + 145, lo + 1950)
            ends.append(lo + 1000)
        return ends

    def mim(self, x0, y0, w, l, sides="s"):
        """cap_mim_m3_1 with its capm from x0, y0: m3 bottom plate 0.5 um round
        it with via2 rows to m2 on the named sides, m4 over the via3 array on
        top. Returns the capm box."""
        x1, y1 = x0 + w, y0 + l
        self.box("capm", x0, y0, x1, y1)
        self.box("m3", x0 - 500, y0 - 500, x1 + 500, y1 + 500)
        self.box("m4", x0 + 200, y0 + 200, x1 - 200, y1 - 200)
        nx, ny = max(1, (w - 800) // 1000 + 1), max(1, (l - 800) // 1000 + 1)
        ox = x0 + (w - (nx - 1) * 1000) // 10 * 5
        oy = y0 + (l - (ny - 1) * 1000) // 10 * 5
        for i in range(nx):
            for j in range(ny):
                self.centred("via3", ox + i * 1000, oy + j * 1000, 200)
        for side in sides:
            if side in "ns":
                yc = y0 - 250 if side == "s" else y1 + 250
                count = (w + 600) // 500
                first = x0 - 300 + (w + 600 - (count - 1) * 500) // 10 * 5
                for k in range(count):
                    self.centred("via2", first + k * 500, yc, 200)
                self.box("m2", x0 - 435, yc - 185, x1 + 435, yc + 185)
            else:
                xc = x0 - 250 if side == "w" else x1 + 250
                count = (l + 600) // 500
                first = y0 - 300 + (l + 600 - (count - 1) * 500) // 10 * 5
                for k in range(count):
                    self.centred("via2", xc, first + k * 500, 200)
                self.box("m2", xc - 185, y0 - 435, xc + 185, y1 + 435)
        return x0, y0, x1, y1


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The quad's two deep n-wells sit either side of x = 0 with the LO MIMs
# above them and the bulk drivers beyond those; gm runs down the axis, its
# RF MIMs either side and the decoupling MIMs at the foot.
XG = 3200                   # half the gap between the deep n-wells (dnwell.3: 6.3 um)
D_P, D_N = -1000, -1600     # m2 buses of the switch sources
X_BD = 41000                # inner edge of each bulk driver
X_VDD, X_IREF, X_VSS = 19000, 20000, 21000    # m4 spines beside gm
X_G = 18800                 # m3 of each pair gate down to its RF MIM
X_RG = 22800                # gate bias resistors
X_CIN = 25000               # inner edge of the RF MIMs
Y_VDD, Y_VSS = 6980, 1500   # m2 from the spines to the quad rings and drivers
Y_LO, Y_EN = 25000, 46400   # m4 of each LO into its driver; bulk_en and xren


def ring(d, wd, hd):
    """n-well ring of a deep n-well (nwell.5a, nwell.6) with its n-tap, li all
    round and m1 on the two sides."""
    d.box("nwell", -400, -400, wd + 400, 1100)
    d.box("nwell", -400, hd - 1100, wd + 400, hd + 400)
    d.box("nwell", -400, 1100, 1100, hd - 1100)
    d.box("nwell", wd - 1100, 1100, wd + 400, hd - 1100)
    d.tap(145, 145, wd - 145, 555, "n", m1=False)
    d.tap(145, hd - 555, wd - 145, hd - 145, "n", m1=False)
    d.tap(145, 555, 555, hd - 555, "n")
    d.tap(wd - 555, 555, wd - 145, hd - 555, "n")


def quad(d, sx):
    """One deep n-well with the two switches of one LO phase and its p-well
    taps; local x runs outward from the well's inner edge. Returns the well's
    size and where its gate and p-well wires leave."""
    wf, l, n = fingers(QUAD["switch"])
    row = n * (l + SD) + SD
    t1 = 1500
    a = t1 + 410 + 600
    t2 = a + row + 600
    b = t2 + 410 + 600
    t3 = b + row + 600
    wd = t3 + 410 + 400 + 1100
    y0 = 1700
    ys = y0 + wf + GAP
    hd = ys + 330 + 500 + 1100
    out_p, out_n = hd + 1000, hd + 1600
    # inner switch on d_n, outer on d_p; lo_p: xm2 then xm1, lo_n: xm4 then xm3
    drains = (out_n, out_p) if sx < 0 else (out_p, out_n)
    d.at(sx * XG, 0, sx)
    d.box("dnwell", 0, 0, wd, hd)
    ring(d, wd, hd)
    for t in (t1, t2, t3):
        d.tap(t, y0, t + 410, y0 + wf, "p")
    sources = []
    for x0, source, drain in ((a, D_N, drains[0]), (b, D_P, drains[1])):
        columns = {i: (source - 160, y0) if i % 2 == 0 else (y0 + wf, drain + 160) for i in range(n + 1)}
        xs, gs = d.mos(x0, y0, wf, l, n, "n", columns, {i: (y0 - 130, ys + 330) for i in range(n)})
        for i, xc in enumerate(xs):
            d.centred("via1", xc, source if i % 2 == 0 else drain, 150)
        sources += xs[::2]
    yc = d.strap(a + SD, b + row - SD, ys, sources, sources)
    d.wire("m2", sources[0], yc, sources[-1], yc, 370)
    for xc in sources:
        d.centred("via1", xc, yc, 150)
    gate = (t2 + 205, yc)
    d.stack(*gate, "m2", "m4")
    # p-well taps joined in m2 and carried out to the bulk driver
    yw = y0 + wf // 2
    d.wire("m2", t1 + 205, yw, wd + 1500, yw, 370)
    for t in (t1, t2, t3):
        d.centred("via1", t + 205, yw, 150)
    d.label("m1", "pw_p" if sx < 0 else "pw_n", t3 + 205, yw + 1000)
    # ring to vdd from its outer side
    d.centred("via1", wd - 350, Y_VDD, 150)
    d.centred("m2", wd - 350, Y_VDD, 370)
    d.at(0, 0)
    return wd, hd, (sx * (XG + gate[0]), gate[1]), yw


def lo_caps(d, hd, gates):
    """LO coupling MIMs above the wells, bottom plate on the LO pin, and the
    vlob resistors between them. Returns the vlob point and the LO strips."""
    side = nm(QUAD["xcl"])
    l = nm(QUAD["xrl"])
    y0 = hd + 3820
    yr = y0 + 700
    strips = []
    for sx, gate in ((-1, gates[0]), (1, gates[1])):
        d.at(0, 0, sx)
        d.mim(6000, y0, side, side, "s")
        d.label("m2", "lo_p" if sx < 0 else "lo_n", 6000 + side // 2, y0 - 250)
        gx = sx * gate[0]
        d.wire("m4", gx, gate[1], gx, y0 + 400, 500)
        low, high = d.res(1500, yr, l)
        d.stack(1500, high, "m1", "m4")
        d.wire("m4", 1500, high, 6400, high, 500)
        d.centred("via1", 1500, low, 150)
        d.centred("m2", 1500, low, 370)
        strips.append((6000 + side + 435, y0 - 250))
    d.at(0, 0)
    d.wire("m2", -1500, low, 1500, low, 370)
    d.stack(0, low, "m2", "m3")
    return (0, low), strips, y0


def pair(d):
    """Input pair, fingers in drain-sharing twos as ABBA ABBA about x = 0, a
    dummy at each end tied to the tail, g_p strapped above and g_n below.
    Returns the row's bottom and the tail bus."""
    wf, l, nf = fingers(GM["pair"])
    assert nf == 8, "the pair's pattern is drawn for eight fingers a side"
    n = 2 * nf + 2
    pitch = l + SD
    x0 = -(n * pitch + SD) // 2
    top = D_N - 670 - 515
    y0 = top - wf
    tail = y0 - 1300
    ys_top, ys_bot = y0 + wf + GAP, y0 - GAP - 330
    a_groups = (0, 3, 4, 7)

    def is_a(finger):
        return (finger - 1) // 2 in a_groups

    columns, gates = {}, {}
    for c in range(n + 1):
        if c in (0, n):
            columns[c] = (tail - 160, ys_top + 165)
        elif c % 2:
            columns[c] = (tail - 160, y0)
        else:
            columns[c] = (y0 + wf, (D_P if (c - 2) // 2 in a_groups else D_N) + 160)
    for i in range(n):
        if i in (0, n - 1) or is_a(i):
            gates[i] = (y0 - 130, ys_top + 330)
        else:
            gates[i] = (ys_bot, y0 + wf + 130)
    xs, gs = d.mos(x0, y0, wf, l, n, "n", columns, gates)
    for c, xc in enumerate(xs):
        d.centred("via1", xc, tail if c % 2 or c in (0, n) else columns[c][1] - 160, 150)
    for i in (0, n - 1):
        d.poly_contact(gs[i] + l // 2, ys_top + 165)
    # g_p above, out to the left
    picks = [xs[c] for c in range(3, n - 2, 2)]
    yt = d.strap(gs[1], gs[n - 2] + l, ys_top, picks, picks)
    d.wire("m2", -X_G, yt, picks[-1], yt, 370)
    # g_n below, out to the right
    picks_n = [xs[c] for c in range(4, n - 3, 2)]
    yb = d.strap(gs[3], gs[n - 4] + l, ys_bot, picks_n, picks_n)
    d.wire("m2", picks_n[0], yb, X_G, yb, 370)
    for xc in picks:
        d.centred("via1", xc, yt, 150)
    for xc in picks_n:
        d.centred("via1", xc, yb, 150)
    d.label("m2", "g_p", -X_G + 400, yt)
    d.label("m2", "g_n", X_G - 400, yb)
    # substrate taps at both ends, for latch-up
    x1 = x0 + n * pitch + SD
    d.tap(x0 - 1010, y0, x0 - 600, y0 + wf, "p")
    d.tap(x1 + 600, y0, x1 + 1010, y0 + wf, "p")
    return y0, tail, yt, yb


def tail_row(d, tail):
    """Reference, pmos-branch feed and ten tail units, interdigitated as
    TTTTT R P TTTTT, dummies at the ends tied to vss. Returns the row's
    buses."""
    units = ["t"] * 5 + ["r", "p"] + ["t"] * 5
    wf, l, nf = fingers(GM["xmt"])
    assert nf == 2 and fingers(GM["xmref"]) == (wf, l, 2) and fingers(GM["xmpm"]) == (wf, l, 2)
    n = 2 * len(units) + 2
    pitch = l + SD
    x0 = -(n * pitch + SD) // 2
    x1 = x0 + n * pitch + SD
    vbp, iref = tail - 600, tail - 1200
    y0 = iref - 165 - GAP - wf
    vss = y0 - 1300
    bus = {"t": tail, "r": iref, "p": vbp}
    columns, gates = {}, {}
    for c in range(n + 1):
        if c % 2 or c in (0, n):
            columns[c] = (vss, y0)
        else:
            columns[c] = (y0 + wf, bus[units[(c - 2) // 2]] + 160)
    for i in range(n):
        gates[i] = (y0 - GAP - 330, y0 + wf + 130) if i in (0, n - 1) else (y0 - 130, y0 + wf + GAP + 330)
    xs, gs = d.mos(x0, y0, wf, l, n, "n", columns, gates)
    for c in range(2, n, 2):
        d.centred("via1", xs[c], bus[units[(c - 2) // 2]], 150)
    picks = [xs[c] for c in range(1, n, 2)]
    yc = d.strap(gs[1], gs[n - 2] + l, y0 + wf + GAP, picks, picks)
    for xc in picks:
        d.centred("via1", xc, yc, 150)
    d.wire("m2", -X_IREF, iref, picks[-1], iref, 370)
    d.wire("m2", x0 - 200, tail, x1 + 200, tail, 370)
    d.wire("m2", xs[14], vbp, x1 + 1000, vbp, 370)
    for i, c in ((0, 0), (n - 1, n)):
        xc = gs[i] + l // 2
        d.poly_contact(xc, y0 - GAP - 165)
        d.wire("m1", xs[c], y0 - GAP - 165, xc, y0 - GAP - 165, 320)
    d.tap(x0 - 500, vss - 205, x1 + 500, vss + 205, "p")
    d.wire("m1", -X_VSS, vss, X_VSS, vss, 290)
    for sx in (-1, 1):
        d.stack(sx * X_VSS, vss, "m1", "m4")
    d.label("m2", "iref", -X_IREF + 600, iref)
    d.label("m2", "tail", x1, tail)
    d.label("m1", "vss", 0, vss)
    return x0, x1, y0, vss


def pmos_rows(d, top):
    """The three pmos mirror devices in two rows of ABCCBA ABCCBA about a
    shared n-tap, A xmpd (vbp), B xmps (vg), C xmpl (vlob); row A drains
    up, row B drains down. top is the highest bus allowed. Returns the
    rows' extent and buses."""
    units = list("abccba" * 2)
    wf, l, nf = fingers(GM["xmpd"])
    assert nf == 16
    n = 2 * len(units) + 2
    pitch = l + SD
    x0 = -(n * pitch + SD) // 2
    x1 = x0 + n * pitch + SD
    ya = top - 1800 - wf
    ntap = ya - 1300
    yb = ntap - 1300 - wf
    buses = {}
    for row, y0, sign in (("a", ya, 1), ("b", yb, -1)):
        edge = y0 + wf if sign > 0 else y0
        bus = {u: edge + sign * 600 * (k + 1) for k, u in enumerate("abc")}
        buses[row] = bus
        columns, gates = {}, {}
        ys = y0 - GAP - 330 if sign > 0 else y0 + wf + GAP
        for c in range(n + 1):
            if c % 2 or c in (0, n):
                columns[c] = (ntap, y0) if sign > 0 else (y0 + wf, ntap)
            else:
                yb_ = bus[units[(c - 2) // 2]]
                columns[c] = (y0 + wf, yb_ + 160) if sign > 0 else (yb_ - 160, y0)
        for i in range(n):
            if sign > 0:
                gates[i] = (ys, y0 + wf + 130)
            else:
                gates[i] = (y0 - 130, ys + 330)
        xs, gs = d.mos(x0, y0, wf, l, n, "p", columns, gates)
        for c in range(2, n, 2):
            d.centred("via1", xs[c], bus[units[(c - 2) // 2]], 150)
        picks = [xs[c] for c in range(2, n, 2)]
        yc = d.strap(gs[1], gs[n - 2] + l, ys, picks, picks)
        for xc in picks:
            d.centred("via1", xc, yc, 150)
        d.wire("m2", picks[0], yc, x1 + 1000, yc, 370)
        d.stack(x1 + 1000, yc, "m2", "m3")
        for i, c in ((0, 0), (n - 1, n)):
            xc = gs[i] + l // 2
            d.poly_contact(xc, yc)
            d.wire("m1", xs[c], yc, xc, yc, 320)
        for u, yu in bus.items():
            d.wire("m2", x0 - 1000 if u == "b" else x0, yu, x1 + 1000 if u == "a" else x1, yu, 370)
    # ties: vg on the left, vbp on the right, vlob by the m3 on the axis
    d.wire("m3", x0 - 1000, buses["b"]["b"], x0 - 1000, buses["a"]["b"], 300)
    d.wire("m3", x1 + 1000, buses["b"]["a"], x1 + 1000, buses["a"]["a"], 300)
    for row in "ab":
        d.stack(x0 - 1000, buses[row]["b"], "m2", "m3")
        d.stack(x1 + 1000, buses[row]["a"], "m2", "m3")
        d.stack(0, buses[row]["c"], "m2", "m3")
    d.tap(x0 - 500, ntap - 205, x1 + 500, ntap + 205, "n")
    d.box("nwell", x0 - 1000, yb - 1000, x1 + 1000, ya + wf + 1000)
    d.wire("m1", -X_VDD, ntap, X_VDD, ntap, 290)
    for sx in (-1, 1):
        d.stack(sx * X_VDD, ntap, "m1", "m4")
    d.label("m1", "vdd", 0, ntap)
    d.label("m2", "vg", x0 - 600, buses["a"]["b"])
    return x0, x1, ya, yb, ntap, buses


def replica(d, yb_bus, vg_bus, vlob_bus):
    """Replica bias below the pmos rows: xmrs (vlob), xmrg (vg), xmrb and
    xrh, with their substrate tap. Risers rise between row B's drain
    stripes. Returns the tap's centre line."""
    y_top = yb_bus - 1000
    y_join = y_top - nm(GM["xmrs"][0] / GM["xmrs"][2]) - 600
    y_tap = y_join - 1000

    def diode(x0, size, riser, bus):
        wf, l, n = fingers(size)
        y0 = y_top - wf
        cols = {c: (y_join - 160, y0) if c % 2 == 0 else (y0 + wf, y_top + GAP + 165) for c in range(n + 1)}
        xs, gs = d.mos(x0, y0, wf, l, n, "n", cols, {i: (y0 - 130, y_top + GAP + 330) for i in range(n)})
        d.strap(gs[0], gs[-1] + l, y_top + GAP, xs[1::2], xs[1::2])
        for xc in xs[::2]:
            d.centred("via1", xc, y_join, 150)
        d.wire("m1", riser, y_top + GAP + 165, riser, bus, 320)
        d.centred("via1", riser, bus, 150)
        return xs

    wf_rs = nm(GM["xmrs"][0] / GM["xmrs"][2])
    xs_rs = diode(-10905, GM["xmrs"], -10320, vlob_bus)
    xs_rg = diode(-8425, GM["xmrg"], -7740, vg_bus)
    d.box("nsdm", -10905 - 125, y_top - wf_rs - 125, xs_rg[-1] + 270, y_top + 125)
    # xmrb: drain xrep and source vss both down, gate vg beside
    wf, l, n = fingers(GM["xmrb"])
    y0 = y_top - wf
    xs, gs = d.mos(-6000, y0, wf, l, n, "n", {0: (y_join - 160, y0), 1: (y_tap, y0)},
                   {0: (y0 - 130, y_top + GAP + 330)})
    d.centred("via1", xs[0], y_join, 150)
    px = xs[-1] + 145 + 370
    yc = d.strap(gs[0], px + 250, y_top + GAP, [px], [px])
    d.wire("m1", xs_rg[1], yc, px, yc, 320)
    # xrh between arep and xrep
    l_rh = nm(GM["xrh"])
    low, high = d.res(-12800, y_join + 1080, l_rh)
    assert low == y_join
    d.centred("via1", -12800, low, 150)
    d.wire("m2", -12800, y_join, xs_rs[-1], y_join, 370)
    d.wire("m2", xs_rg[0], y_join, xs[0], y_join, 370)
    d.centred("via1", -12800, high, 150)
    d.centred("via1", xs_rg[0], high, 150)
    d.wire("m2", -12800, high, xs_rg[0], high, 370)
    d.tap(-11500, y_tap - 205, 3000, y_tap + 205, "p")
    return y_tap


def decaps(d, y_tap):
    """The three 0.8 pF decoupling MIMs on one vss bottom plate. Returns
    the plate strip's centre line and the top of the capm."""
    side = nm(GM["xcvbn"])
    assert nm(GM["xcvg"]) == side == nm(GM["xcvl"])
    top = y_tap - 2500
    for x0 in (-side - side // 2 - 1000, -side // 2, side // 2 + 1000):
        d.mim(x0, top - side, side, side, "n")
    strip = top + 250
    d.wire("m2", -side - side // 2 - 1000, strip, side + side // 2 + 1000, strip, 370)
    for x in (-9000, 0, 2500):
        d.wire("m1", x, strip, x, y_tap, 320)
        d.centred("via1", x, strip, 150)
    for sx in (-1, 1):
        d.wire("m2", -10500 if sx < 0 else 2000, y_tap, sx * X_VSS, y_tap, 370)
    d.centred("via1", -10500, y_tap, 150)
    d.centred("via1", 2000, y_tap, 150)
    return strip, top


def bulkdrv(d, sx, lo_end, yw, wd):
    """One bulk driver, local x outward from X_BD: xrwa and xrwb run
    inward below it to the source buses; nmos and pmos rows meet on six m2
    tracks; the MIMs stand in one column (the pw pair on one plate, xcc,
    xcin, xcen) with xrpd's segments under it; xren runs along bulk_en
    above the LO MIMs."""
    b = BULKDRV
    # o1 kept off g2 and g1, whose coupling to it costs loop margin
    track = dict(o2=11100, g2=12500, n2=13500, o1=14500, ens=15500, g1=16500)
    yn, yp = 9800, 18000
    ntap = yp + max(fingers(b[k])[0] for k in ("xmp1", "xmp2", "xmpk")) + 1300
    d.at(sx * X_BD, 0, sx)
    points = {net: [] for net in track}

    def device(x0, name, kind, first, second, gate):
        """Columns alternate first, second from the left."""
        wf, l, n = fingers(b[name])
        nets = [(first, second)[i % 2] for i in range(n + 1)]
        y0, ys = (yn - wf, yn + GAP) if kind == "n" else (yp, yp - GAP - 330)
        cols = {}
        for i, net in enumerate(nets):
            if kind == "n":
                cols[i] = (Y_VSS, y0) if net == "vss" else (y0 + wf, track[net] + 160)
            else:
                cols[i] = (y0 + wf, ntap) if net == "vdd" else (track[net] - 160, y0)
        gates = {i: (y0 - 130, ys + 330) if kind == "n" else (ys, y0 + wf + 130) for i in range(n)}
        xs, gs = d.mos(x0, y0, wf, l, n, kind, cols, gates, low_vt=name in LOW_VT)
        for xc, net in zip(xs, nets):
            if net in track:
                d.centred("via1", xc, track[net], 150)
                points[net].append(xc)
        px = x0 + n * (l + SD) + SD + 370
        yc = d.strap(gs[0], px + 250, ys, [px], [px])
        d.wire("m1", px, yc, px, track[gate], 320)
        d.centred("via1", px, track[gate], 150)
        points[gate].append(px)
        return px + 250 + 700

    x = 1000
    x = device(x, "xmn2", "n", "n2", "o2", "g2")
    x = device(x, "xmne", "n", "vss", "n2", "ens")
    xn = device(x, "xmn1", "n", "vss", "o1", "g1")
    x = xn + 500
    x = device(x, "xmp2", "p", "vdd", "o2", "g2")
    x = device(x, "xmpk", "p", "o2", "vdd", "ens")
    xp = device(x, "xmp1", "p", "vdd", "o1", "g1")
    d.box("nwell", xn - 200, yp - 1200, xp - 200, ntap + 600)
    d.tap(xn + 300, ntap - 205, xp - 700, ntap + 205, "n")
    d.wire("m1", 500, ntap, xn + 300, ntap, 290)
    # feedback resistors, heads on their tracks
    xr2 = xp + 635
    xr1 = xr2 + 2110
    low, high = d.res(xr2, track["o2"] + 1080, nm(b["xrf2"]))
    d.wire("m1", xr2, track["g2"], xr2, high, 320)
    d.centred("via1", xr2, track["o2"], 150)
    d.centred("via1", xr2, track["g2"], 150)
    points["o2"].append(xr2)
    points["g2"].append(xr2)
    low, high = d.res(xr1, track["o1"] - 200 + 1080, nm(b["xrf1"]))
    d.wire("m1", xr1, track["g1"], xr1, high, 320)
    d.stack(xr1, track["o1"], "m1", "m4")
    d.centred("via1", xr1, track["g1"], 150)
    points["o1"].append(xr1)
    points["g1"].append(xr1)
    # MIMs
    cx = xr1 + 2300
    co, cp, cc, ci, ce = (nm(b[k]) for k in ("xcout", "xcpad", "xcc", "xcin", "xcen"))
    d.mim(cx, 3500, co, co, "w")
    d.mim(cx + co + 1000, 3500, cp, cp, "")
    d.box("m3", cx - 500, 3000, cx + co + 1500 + cp, 3500 + max(co, cp) + 500)
    ycc = max(3500 + co, 3500 + cp) + 2300
    d.mim(cx, ycc, cc, cc, "w")
    yci = ycc + cc + 2200
    d.mim(cx, yci, ci, ci, "s")
    yce = yci + ci + 2200
    d.mim(cx, yce, ce, ce, "")
    edge = cx + max(co + 1000 + cp, ci, ce) + 500
    points["g2"].append(cx - 250)
    assert ycc - 435 < track["g2"] < ycc + cc + 435
    d.wire("m4", xr1, track["o1"], cx + 400, track["o1"], 500)
    xo = xr2 + 1055
    points["o2"].append(xo)
    d.stack(xo, track["o2"], "m2", "m4")
    d.wire("m4", xo, track["o2"], xo, ycc - 1300, 500)
    d.wire("m4", xo, ycc - 1300, cx + 1000, ycc - 1300, 500)
    d.wire("m4", cx + 1000, ycc - 1300, cx + 1000, 3500 + co - 400, 500)
    # vss to the top plates of xcpad and xcen, up the column's free side
    xpad = cx + co + 1000 + cp // 2
    assert max(co, cc, ci) + 450 < xpad - cx < ce - 450
    d.wire("m4", xpad, Y_VSS, xpad, yce + 400, 500)
    d.stack(xpad, Y_VSS, "m1", "m4")
    # g1 up from xrf1's head to xcin
    d.wire("m2", xr1, track["g1"], xr1, yci - 250, 370)
    d.wire("m2", xr1, yci - 250, cx, yci - 250, 370)
    # ens down beside the column to its track; capm.11 keeps unrelated m3
    # 1.34 um from a MIM
    xe = cx - 1600
    points["ens"].append(xe)
    d.stack(xe, track["ens"], "m2", "m3")
    d.wire("m3", xe, track["ens"], xe, yce, 300)
    d.wire("m3", xe, yce, cx, yce, 300)
    for net, y in track.items():
        d.wire("m2", min(points[net]), y, max(points[net]), y, 370)
    # xren along bulk_en, its ens head above xcen
    l = nm(b["xren"])
    inner, outer = d.res(Y_EN, cx + ce // 2 - 1080 - l, l, horizontal=True)
    d.stack(outer, Y_EN, "m1", "m3")
    d.wire("m3", outer, Y_EN, outer, yce + ce, 300)
    d.stack(inner, Y_EN, "m1", "m4")
    d.wire("m4", inner, Y_EN, -X_BD, Y_EN, 500)
    # xrpd: straight segments side by side under the column, clear of the
    # RF MIM, joined head to head; pw in at the first, vss at the last, their
    # poly ending 1.3 um under the substrate tap
    l, count = nm(b["xrpd"][0]), b["xrpd"][1]
    assert count % 2 == 0
    lanes = [edge - 635 - k * 2110 for k in range(count - 1, -1, -1)]
    assert X_BD + lanes[0] - 635 > X_CIN + nm(GM["xcin"]) + 500
    ends = [d.res(xl, -2160 - l, l) for xl in lanes]
    for k in range(count - 1):
        y = ends[k][k % 2]
        d.wire("m1", lanes[k], y, lanes[k + 1], y, 290)
    d.wire("m2", cx - 250, 3500, cx - 250, ends[0][1], 370)
    d.wire("m2", cx - 250, ends[0][1], lanes[0], ends[0][1], 370)
    d.centred("via1", lanes[0], ends[0][1], 150)
    d.wire("m1", lanes[-1], ends[-1][1], lanes[-1], Y_VSS, 320)
    # substrate tap and supplies
    d.tap(300, Y_VSS - 205, lanes[-1] + 500, Y_VSS + 205, "p")
    d.centred("via1", 800, Y_VSS, 150)
    d.stack(500, Y_VDD, "m2", "m3")
    d.wire("m3", 500, Y_VDD, 500, ntap, 300)
    d.stack(500, ntap, "m1", "m3")
    # LO into xcin's top plate
    lx = lo_end[0] - X_BD
    d.wire("m2", lx, lo_end[1], -500, lo_end[1], 370)
    d.stack(-500, lo_end[1], "m2", "m4")
    d.wire("m4", -500, lo_end[1], -500, Y_LO, 500)
    d.wire("m4", -500, Y_LO, cx + ci // 2, Y_LO, 500)
    assert yci + 450 < Y_LO < yci + ci - 450
    # well: the p-well bar from the deep n-well, and xrwa, xrwb below
    d.wire("m2", XG + wd + 1500 - X_BD, yw, cx - 250, yw, 370)
    l = nm(b["xrw"])
    inner = 20500 - X_BD
    for yr in (-3200, -5310):
        low, high = d.res(yr, inner + 1080, l, horizontal=True)
        d.stack(high + 490, yr, "m1", "m3")
    d.wire("m3", high + 490, -5310, high + 490, yw, 300)
    d.stack(high + 490, yw, "m2", "m3")
    d.wire("m1", inner + 700, -3200, inner + 700, D_P, 320)
    d.centred("via1", inner + 700, D_P, 150)
    d.stack(inner - 700, -5310, "m1", "m2")
    d.wire("m2", inner - 700, -5310, inner - 700, D_N, 370)
    d.at(0, 0)
    return edge


def rf_caps(d, yt, yb, vg_bus):
    """RF coupling MIMs, bottom plate on the gate, and the gate bias
    resistors from the vg bus."""
    side, l = nm(GM["xcin"]), nm(GM["xrg"])
    y0, jog = -49500, -11400
    for sx, yg, name in ((-1, yt, "rf_p"), (1, yb, "rf_n")):
        d.at(0, 0, sx)
        d.mim(X_CIN, y0, side, side, "w")
        d.label("m4", name, X_CIN + side // 2, y0 + side // 2)
        d.stack(X_G, yg, "m2", "m3")
        d.wire("m3", X_G, yg, X_G, jog, 300)
        d.stack(X_G, jog, "m2", "m3")
        d.wire("m2", X_G, jog, X_CIN - 250, jog, 370)
        low, high = d.res(X_RG, vg_bus - 1080 - l, l)
        d.centred("via1", X_RG, high, 150)
        d.stack(X_RG, low, "m1", "m2")
        d.wire("m2", X_RG, low, X_CIN - 250, low, 370)
        d.wire("m2", X_CIN - 250, low, X_CIN - 250, y0 - 435, 370)
    d.at(0, 0)


# ---------------------------------------------------------------------------
# Wells
# ---------------------------------------------------------------------------

def spreading(a, b, terms=60):
    """Resistance, in squares, from a uniformly injected rectangle a x b to
    its edges held at one potential, taken at its mean potential:
    64/(pi^6 a b) * sum over odd m, n of 1/(m^2 n^2 (m^2/a^2 + n^2/b^2))."""
    total = 0.0
    for m in range(1, 2 * terms, 2):
        for n in range(1, 2 * terms, 2):
            total += 1 / (m * m * n * n * (m * m / a ** 2 + n * n / b ** 2))
    return 64 * total / (math.pi ** 6 * a * b)


def wells(wd, hd):
    """Drawn p-well (the hole of the n-well ring) and deep n-well, in um and
    um2, and the series resistance from the deep n-well to its n-tap ring."""
    pw = ((wd - 2200) / 1000, (hd - 2200) / 1000)
    dn = (wd / 1000, hd / 1000)
    # under the p-well: deep n-well alone; under the ring: deep n-well in
    # parallel with the n-well, from the hole's edge to the tap's centre line
    inner = RS_DNW * spreading(*pw)
    ring = RS_DNW * RS_NW / (RS_DNW + RS_NW) * 0.75 / (2 * (pw[0] + pw[1]) + 4 * 0.75)
    return dict(pw_area=pw[0] * pw[1], pw_perim=2 * (pw[0] + pw[1]),
                dn_area=dn[0] * dn[1], dn_perim=2 * (dn[0] + dn[1]), r_tap=inner + ring,
                r_inner=inner, r_ring=ring)


WELLS_SP = """\
* ---------------------------------------------------------------------------
* wells.sp    Deep n-well junctions of the drawn core
* ---------------------------------------------------------------------------
* Generated from the drawn wells by build/venv/bin/python layout/core.py;
* do not edit by hand. make layout writes the copy that the sign-off
* compares with this one. Magic extracts neither junction, so they stand
* here, beside the core, at the drawn areas, for each LO phase: p-well
* {pw_w:.2f} x {pw_h:.2f} um (the hole of the n-well ring), deep n-well {dn_w:.2f} x {dn_h:.2f} um.
* The deep n-well ties to vdd through {r_tap:.0f} ohm: its {rs_dnw} ohm/sq sheet
* (the kit's Magic technology, typical) spread from under the p-well to the
* ring, {r_inner:.0f} ohm, and the ring's {r_ring:.0f} ohm across to the n-tap. Without
* it the kit's ps2dn diode, whose own series resistance scales to
* picoohms, stalls every transient that starts at rest.

.subckt wells pw_p pw_n vdd vss

* p-well to deep n-well, the kit's model less its series resistance
xdpw_p pw_p dnw_p pw2dn_jn area={pw_area:.3f} perim={pw_perim:.3f}
xdpw_n pw_n dnw_n pw2dn_jn area={pw_area:.3f} perim={pw_perim:.3f}

* deep n-well to substrate, the kit's diode
xddn_p vss dnw_p sky130_fd_pr__model__parasitic__diode_ps2dn area={dn_area:.3f} perim={dn_perim:.3f}
xddn_n vss dnw_n sky130_fd_pr__model__parasitic__diode_ps2dn area={dn_area:.3f} perim={dn_perim:.3f}

* deep n-well through its ring to vdd
rdnw_p dnw_p vdd {r_tap:.1f}
rdnw_n dnw_n vdd {r_tap:.1f}

.ends wells
"""


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------
PLOT = [("nwell", "#c8e6c9"), ("dnwell", "#b2dfdb"), ("diff", "#66bb6a"), ("tap", "#9ccc65"),
        ("poly", "#e53935"), ("li", "#8d6e63"), ("m1", "#1e88e5"), ("m2", "#8e24aa"),
        ("m3", "#fb8c00"), ("capm", "#fdd835"), ("m4", "#546e7a")]


def plot(cell, path):
    """Writes the generated plot of the layout, layer by layer."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    figure, axes = plt.subplots(figsize=(6.4, 6.4), dpi=110)
    for layer, colour in PLOT:
        number, kind = LAYER[layer]
        shapes = [p.points for p in cell.polygons if p.layer == number and p.datatype == kind]
        alpha = 0.35 if layer in ("nwell", "dnwell", "m3", "m4", "capm") else 0.7
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=layer))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("core, drawn layout (generated by layout/core.py)", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.09), fontsize=6, ncol=6, frameon=False)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def draw():
    d = Drawing("core")
    wd, hd, gate_n, yw = quad(d, 1)
    _, _, gate_p, _ = quad(d, -1)
    vlob_top, strips, _ = lo_caps(d, hd, (gate_p, gate_n))
    # quad buses
    d.wire("m2", -(X_BD - 20500 + 700), D_P, X_BD - 20500 + 700, D_P, 370)
    d.wire("m2", -(X_BD - 20500 - 700), D_N, X_BD - 20500 - 700, D_N, 370)
    for y, name in ((hd + 1000, "out_p"), (hd + 1600, "out_n")):
        d.wire("m2", -(XG + wd), y, XG + wd, y, 370)
        d.label("m2", name, XG + wd - 300, y)
    d.label("m2", "d_p", 0, D_P)
    d.label("m2", "d_n", 0, D_N)
    # gm down the axis
    _, tail, yt, yb = pair(d)
    tvss = tail_row(d, tail)[3]
    _, x1, _, _, ntap, buses = pmos_rows(d, tvss - 500)
    d.wire("m3", x1 + 1000, buses["a"]["a"], x1 + 1000, tail - 600, 300)
    d.stack(x1 + 1000, tail - 600, "m2", "m3")
    for sx in (-1, 1):
        d.wire("m2", sx * x1, buses["a"]["b"], sx * X_RG, buses["a"]["b"], 370)
    d.wire("m3", 0, vlob_top[1], 0, buses["b"]["c"], 300)
    y_tap = replica(d, buses["b"]["c"], buses["b"]["b"], buses["b"]["c"])
    strip, cap_top = decaps(d, y_tap)
    d.stack(-X_IREF, tail - 1200, "m2", "m4")
    d.wire("m4", -X_IREF, tail - 1200, -X_IREF, cap_top - 400, 500)
    d.wire("m4", -5000, cap_top - 400, -5000, buses["b"]["b"], 500)
    d.stack(-5000, buses["b"]["b"], "m2", "m4")
    d.wire("m4", 12500, cap_top - 400, 12500, buses["b"]["c"], 500)
    d.stack(12500, buses["b"]["c"], "m2", "m4")
    rf_caps(d, yt, yb, buses["a"]["b"])
    # supplies and enable
    for sx in (-1, 1):
        d.wire("m4", sx * X_VSS, y_tap, sx * X_VSS, Y_VSS, 500)
        d.stack(sx * X_VSS, y_tap, "m2", "m4")
        d.stack(sx * X_VSS, Y_VSS, "m2", "m4")
        d.wire("m2", sx * X_VSS, Y_VSS, sx * (X_BD + 800), Y_VSS, 370)
        d.wire("m4", sx * X_VDD, ntap, sx * X_VDD, Y_VDD, 500)
        d.stack(sx * X_VDD, Y_VDD, "m2", "m4")
        d.wire("m2", sx * (XG + wd - 350), Y_VDD, sx * (X_BD + 500), Y_VDD, 370)
    d.label("m4", "bulk_en", 0, Y_EN)
    # bulk drivers
    for sx, lo_end in ((-1, strips[0]), (1, strips[1])):
        bulkdrv(d, sx, lo_end, yw, wd)
    return d, wells(wd, hd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/layout/core.gds")
    parser.add_argument("--png", default="doc/plots/core_layout.png")
    parser.add_argument("--wells", default="ip/wells.sp")
    args = parser.parse_args(argv)
    d, well = draw()
    for path in (args.gds, args.png, args.wells):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(d.cell)
    library.write_gds(args.gds)
    plot(d.cell, args.png)
    (bx0, by0), (bx1, by1) = d.cell.bounding_box()
    text = WELLS_SP.format(pw_w=well["pw_perim"] / 4 + math.sqrt((well["pw_perim"] / 4) ** 2 - well["pw_area"]),
                           pw_h=well["pw_perim"] / 4 - math.sqrt((well["pw_perim"] / 4) ** 2 - well["pw_area"]),
                           dn_w=well["dn_perim"] / 4 + math.sqrt((well["dn_perim"] / 4) ** 2 - well["dn_area"]),
                           dn_h=well["dn_perim"] / 4 - math.sqrt((well["dn_perim"] / 4) ** 2 - well["dn_area"]),
                           rs_dnw=RS_DNW, **well)
    Path(args.wells).write_text(text)
    print(f"core: {bx1 - bx0:.2f} x {by1 - by0:.2f} um = {(bx1 - bx0) * (by1 - by0):.0f} um2")
    print(f"p-well, each: area {well['pw_area']:.3f} um2, perimeter {well['pw_perim']:.3f} um")
    print(f"deep n-well, each: area {well['dn_area']:.3f} um2, perimeter {well['dn_perim']:.3f} um")
    print(f"deep n-well to vdd: {well['r_tap']:.1f} ohm ({well['r_inner']:.1f} under the p-well, {well['r_ring']:.1f} across the ring)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
