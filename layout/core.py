# ---------------------------------------------------------------------------
# core.py    Hand-drawn layout of the mixer core
# ---------------------------------------------------------------------------
"""Draws cell core of ip/core.sp (gm, the quad, both bulk drivers and their
bias) on the SKY130 kit's layers, writes the GDS, a small plot, and
ip/wells.sp with the junctions of the two drawn deep n-wells.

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
# As in ip/gm.sp, ip/quad.sp, ip/bulkdrv.sp and ip/drvbias.sp. MOS: total W,
# L, fingers in um; res_high_po: W, L in um; MIMs: square side in um. A
# pair (size, count) is that many like devices: the tail units, one side's
# degeneration resistors, xrpd's series segments.
GM = dict(xmref=(20, 1, 2), xmt=((20, 1, 2), 32), xmpm=(20, 1, 2), xmbm=(20, 1, 2),
          pair=(80, 0.25, 16), xrd=((5.73, 0.51), 3), xmb=(64, 0.5, 4), xmbd=(8, 0.5, 1),
          xmpd=(160, 1, 16), xmrg=(5, 0.25, 1), xrdr=(1.41, 1.13), xmrs=(36, 0.15, 4),
          xrh=(0.35, 1.64), xmrb=(5.3, 1, 1), xrg=(0.35, 28),
          xcin=40, xcvbn=20, xcvg=20, xcvl=20, xcvbl=20,
          xrbm=(0.35, 56), xcbm=20, xmbi=(40, 1, 4), xmbs=(0.42, 0.15, 1), xmbc=(5, 0.15, 1))
QUAD = dict(switch=(96, 0.15, 12), xcl=44, xrl=(0.35, 21))
BULKDRV = dict(xmn1=(15, 0.15, 3), xmp1=(25, 0.15, 5), xmn2=(20, 0.15, 4), xmp2=(40, 0.15, 8),
               xmne=(40, 0.15, 8), xmpk=(2, 0.15, 1),
               xrn1=(1.41, 0.51), xrp1=(0.35, 1.37), xrn2=(0.35, 0.51), xrp2=(0.35, 0.8),
               xren=(0.35, 52.71), xrw=(0.35, 23.35), xrpd=((0.35, 64.25), 4),
               xcn1=9, xcp1=3.96, xcn2=4.2, xcp2=3.2, xcen=20, xcout=13.3)
DRVBIAS = dict(xmw=(40, 1, 4), xrw=(0.35, 12), xpd=(40, 1, 8), xpm=(280, 1, 56),
               xmr=(5, 0.15, 1), xcnb=15)

# ---------------------------------------------------------------------------
# Kit layers and rules
# ---------------------------------------------------------------------------
LAYER = dict(nwell=(64, 20), dnwell=(64, 18), diff=(65, 20), tap=(65, 44), poly=(66, 20),
             licon=(66, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44),
             m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44), m4=(71, 20),
             nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), rpm=(86, 20), polyres=(66, 13),
             capm=(89, 44))
TEXT = dict(m1=(68, 5), m2=(69, 5), m3=(70, 5), m4=(71, 5))
LEVELS = ["li", "m1", "m2", "m3", "m4"]
CUT = {"m1": ("mcon", 170), "m2": ("via1", 150), "m3": ("via2", 200), "m4": ("via3", 200)}
PAD = {"li": 330, "m1": 320, "m2": 370, "m3": 490, "m4": 490}
SD = 290          # source/drain stripe between gates
GAP = 350         # diffusion to gate strap
HEAD = 2080       # res_high_po head beyond the body, as the kit draws it
HC = 1000         # body edge to the centre line of a head's contacts
SLOT = 710        # pitch of a wide resistor's contact slots
RS_DNW = 2200     # ohm/sq, deep n-well, the kit's Magic technology
RS_NW = 950       # ohm/sq, n-well


def nm(um):
    """um to nm on the 5 nm grid."""
    return int(round(um * 200)) * 5


def fingers(size):
    """Finger width and length in nm, and the finger count, of a (W, L, nf) entry."""
    w, l, nf = size
    return nm(w / nf), nm(l), nf


def row_width(n, l):
    """Diffusion width of n gates of length l."""
    return n * (l + SD) + SD


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Drawing:
    """Shapes in one flat cell, drawn in a local frame (origin, x and y mirror)."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.frame = (0, 0, 1, 1)
        self.bus_vias = {}

    def at(self, x, y, sx=1, sy=1):
        self.frame = (x, y, sx, sy)

    def box(self, layer, x0, y0, x1, y1):
        ox, oy, sx, sy = self.frame
        xs = sorted((ox + sx * x0, ox + sx * x1))
        ys = sorted((oy + sy * y0, oy + sy * y1))
        assert all(v % 5 == 0 for v in xs + ys), (layer, x0, y0, x1, y1)
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((xs[0] / 1000, ys[0] / 1000), (xs[1] / 1000, ys[1] / 1000),
                                      layer=number, datatype=kind))

    def centred(self, layer, x, y, w, h=None):
        h = w if h is None else h
        self.box(layer, x - w // 2, y - h // 2, x - w // 2 + w, y - h // 2 + h)

    def label(self, layer, text, x, y):
        ox, oy, sx, sy = self.frame
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, ((ox + sx * x) / 1000, (oy + sy * y) / 1000), layer=number, texttype=kind))

    def wire(self, layer, x0, y0, x1, y1, width):
        """Straight wire between two centre points."""
        half = width // 2
        if y0 == y1:
            self.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 - half + width)
        else:
            assert x0 == x1, "wires run straight"
            self.box(layer, x0 - half, min(y0, y1) - half, x0 - half + width, max(y0, y1) + half)

    def path(self, layer, points, width):
        """Wires through a list of corner points."""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.wire(layer, x0, y0, x1, y1, width)

    def stack(self, x, y, low, high):
        """Cuts and landing pads from metal low up to metal high."""
        levels = LEVELS[LEVELS.index(low):LEVELS.index(high) + 1]
        for level in levels:
            self.centred(level, x, y, PAD[level])
        for level in levels[1:]:
            cut, size = CUT[level]
            self.centred(cut, x, y, size)

    def bus_via(self, x, y):
        """via1 from an m1 column onto an m2 bus, drawn by flush()."""
        ox, oy, sx, sy = self.frame
        self.bus_vias.setdefault(oy + sy * y, []).append(ox + sx * x)

    def flush(self):
        """Bus vias; columns from above and below that land within 0.42 um
        of each other on one bus share one via under an m1 patch."""
        self.at(0, 0)
        for y, xs in self.bus_vias.items():
            xs = sorted(set(xs))
            groups = [[xs[0]]]
            for x in xs[1:]:
                if x - groups[-1][-1] < 420:
                    groups[-1].append(x)
                else:
                    groups.append([x])
            for group in groups:
                if len(group) > 1:
                    self.box("m1", group[0] - 130, y - 160, group[-1] + 130, y + 160)
                self.centred("via1", (group[0] + group[-1]) // 10 * 5, y, 150)
        self.bus_vias = {}

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    def mos(self, x0, y0, wf, l, n, kind, columns=None, gates=None):
        """Row of n gates from x0, y0. columns: {index: (bottom, top)} of m1
        stripes; gates: {index: (bottom, top)} of poly. Returns the column
        centres and the gate left edges."""
        pitch = l + SD
        x1 = x0 + n * pitch + SD
        self.box("diff", x0, y0, x1, y0 + wf)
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

    def res(self, xc, y0, size, horizontal=False):
        """res_high_po of size (W, L), body from y0 to y0 + L along its axis
        at xc; a wide one has a row of contact slots across each head. As in
        the kit's cells, the slots start at the body's edge, so the body
        (polyres) spans contact to contact.
        Returns the centres of its heads along the axis (low end, high end)."""
        w, l = nm(size[0]), nm(size[1])
        half = w // 2
        rim = max(200, (1270 - w) // 2)     # rpm.1a: 1.27 um wide at least

        def box(layer, a0, b0, a1, b1):   # across, along
            if horizontal:
                self.box(layer, b0, a0, b1, a1)
            else:
                self.box(layer, a0, b0, a1, b1)
        box("poly", xc - half, y0 - HEAD, xc + half, y0 + l + HEAD)
        box("polyres", xc - half, y0, xc + half, y0 + l)
        box("psdm", xc - half - 200, y0 - HEAD - 200, xc + half + 200, y0 + l + HEAD + 200)
        box("npc", xc - half - 100, y0 - HEAD - 100, xc + half + 100, y0 + l + HEAD + 100)
        box("rpm", xc - half - rim, y0 - HEAD - 200, xc + half + rim, y0 + l + HEAD + 200)
        count = max(1, (w + 10) // SLOT)
        slots = [xc + (2 * k - count + 1) * SLOT // 2 for k in range(count)]
        ends = []
        for lo in (y0 - HEAD + 80, y0 + l):
            for xs in slots:
                box("licon", xs - 95, lo, xs + 95, lo + 2000)
                for k in range(5):
                    box("mcon", xs - 85, lo + 110 + k * 400, xs + 85, lo + 280 + k * 400)
            box("li", xc - half, lo - 80, xc + half, lo + 2080)
            box("m1", slots[0] - 145, lo + 50, slots[-1] + 145, lo + 1950)
            ends.append(lo + HC)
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
# above them, the driver bias above those, and a bulk driver beyond each
# LO MIM; gm runs down the axis with its RF MIMs either side and the
# decoupling MIMs at the foot, xrbm straight across above them. The bleed
# enable is spread along gm: its gate sensors under the pair's ends, its
# pull-up beside the pmos rows, its clamp beside the replica.
XG = 3200                   # half the gap between the deep n-wells (dnwell.2: 6.3 um)
D_N, D_P = -1000, -1600     # m2 buses of the switch sources; d_n above, so no d_n column crosses a d_p one
Y_LGC = 14100               # m3 from each xrl to its switch gates; capm.11 keeps it 1.34 um off the LO MIM
X_SS, X_SD = 2600, 3800     # m4 supply spines up the axis, vss and vdd
Y_SJ, Y_DJ = -2000, -300    # m4 jogs from them to the spines beside gm
X_LO = 6000                 # inner edge of each LO MIM
Y_LO = 16750                # the LO strip under each LO MIM, which starts 0.25 um above it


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
    row = row_width(n, l)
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
            if i % 2 == 0:
                d.bus_via(xc, source)
            else:
                d.centred("via1", xc, drain, 150)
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
    # ring to vdd from the spine beside the axis
    d.at(0, 0, sx)
    d.stack(X_SD, 3000, "m1", "m4")
    d.at(0, 0)
    return wd, hd, (sx * (XG + gate[0]), gate[1]), yw


def lo_caps(d, hd, gates):
    """LO coupling MIMs above the wells, bottom plate on the LO pin, and the
    vlob resistors between them, whose lg heads reach the switch gates under
    the MIMs. Returns the vlob point, the LO strips and the MIMs' top."""
    side = nm(QUAD["xcl"])
    y0 = Y_LO + 250
    # bottom plates 1.2 um over xcout's (capm.2b), lg's m3 1.34 um under the MIM (capm.11)
    assert y0 - 500 >= Y_CO + nm(BULKDRV["xcout"]) + 500 + 1200 and y0 >= Y_LGC + 150 + 1340
    assert X_LO + side + 500 + 1200 <= X_BD - 500, "the driver's plates clear the LO MIM's"
    strips = []
    for sx, gate in ((-1, gates[0]), (1, gates[1])):
        d.at(0, 0, sx)
        d.mim(X_LO, y0, side, side, "s")
        d.label("m2", "lo_p" if sx < 0 else "lo_n", X_LO + side // 2, y0 - 250)
        gx = sx * gate[0]
        d.wire("m4", gx, gate[1], gx, y0 + 400, 500)
        low, high = d.res(1500, Y_LGC + HC, QUAD["xrl"])
        assert low == Y_LGC
        d.stack(1500, low, "m1", "m3")
        d.wire("m3", 1500, low, gx, low, 300)
        d.stack(gx, low, "m3", "m4")
        d.centred("via1", 1500, high, 150)
        strips.append((X_LO + side + 435, y0 - 250))
    d.at(0, 0)
    d.wire("m2", -1500, high, 1500, high, 370)
    d.stack(0, high, "m2", "m3")
    return (0, high), strips, y0 + side


# ---------------------------------------------------------------------------
# Transconductor
# ---------------------------------------------------------------------------
# gm down the axis, from the switch-source buses to the foot
Y_PAIR = D_P - 1185         # top of the pair
Y_BLEED = -4700             # top of the bleeders: their n-well 4.5 um off the deep n-wells (nwell.7)
S_P, S_N = -9000, -9600     # m2 buses of the pair's sources
Y_RD = -10600               # top of the degeneration resistors
Y_TAIL = -31000             # m2 of the tail over the first tail row
X_VSS, X_VDD = 12650, 17000     # m4 spines beside gm
X_RG = 20500                # gate bias resistors
X_CIN = 23000               # inner edge of the RF MIMs
Y_CIN = -9000               # top of the RF MIMs
X_BL = 1200                 # m3 of vbl down to the tail row and its MIM
X_IREF = -2580              # m4 of iref down the tail rows to its MIM
GI = 430                    # gap between the pair's diffusion islands
Y_SNS = S_N - 1300          # gate contacts of xmbsp and xmbsn, under s_n's bus
X_MBC = 3500                # xmbc, beside the replica


def pair(d):
    """Input pair in islands of four fingers, sources out and drains
    between, as ABAB BABA about x = 0 (A xm1, B xm2), each side's source on
    its own bus, a dummy at each end tied to s_p; g_p strapped above and g_n
    below. Returns the two gate lines' ends and the row's ends."""
    wf, l, nf = fingers(GM["pair"])
    per = 4
    assert nf % (2 * per) == 0, "the pair is drawn in islands of four fingers"
    half = nf // per
    letters = ["ab"[k % 2] for k in range(half)]
    letters += letters[::-1]
    pitch = l + SD
    widths = [row_width(per + (k in (0, 2 * half - 1)), l) for k in range(2 * half)]
    x = -(sum(widths) + GI * (2 * half - 1)) // 2
    x0 = x
    y0 = Y_PAIR - wf
    ys_top, ys_bot = y0 + wf + GAP, y0 - GAP - 330
    source = dict(a=S_P, b=S_N)
    drain = dict(a=D_P, b=D_N)
    top_picks, bottom_picks, a_gates, b_gates = [], [], [], []
    for k, (letter, width) in enumerate(zip(letters, widths)):
        lead, trail = k == 0, k == 2 * half - 1
        nets = (["s"] if lead else []) + list("sdsds") + (["s"] if trail else [])
        n = len(nets) - 1
        dummies = ({0} if lead else set()) | ({n - 1} if trail else set())
        columns, gates = {}, {}
        for c, net in enumerate(nets):
            columns[c] = (source[letter] - 160, y0) if net == "s" else (y0 + wf, drain[letter] + 160)
        for i in range(n):
            if i in dummies or letter == "b":
                gates[i] = (ys_bot, y0 + wf + 130)
            else:
                gates[i] = (y0 - 130, ys_top + 330)
        xs, gs = d.mos(x, y0, wf, l, n, "n", columns, gates)
        for c, net in enumerate(nets):
            if net == "s":
                d.bus_via(xs[c], source[letter])
            else:
                d.bus_via(xs[c], drain[letter])
        for i in dummies:
            d.poly_contact(gs[i] + l // 2, ys_bot + 165)
            d.wire("m1", xs[i], ys_bot + 165, xs[i + 1], ys_bot + 165, 320)
        real = [g for i, g in enumerate(gs) if i not in dummies]
        if letter == "a":
            a_gates += real
            top_picks += [xs[c] for c, net in enumerate(nets) if net == "s" and not (c == 0 and lead)
                          and not (c == n and trail)]
        else:
            b_gates += real
            bottom_picks += [xs[c] for c, net in enumerate(nets) if net == "d"]
        x += width + GI
    x1 = x - GI
    d.box("nsdm", x0 - 125, y0 - 125, x1 + 125, y0 + wf + 125)
    for y in (S_P, S_N):
        d.wire("m2", x0, y, x1, y, 370)
    yt = d.strap(min(a_gates), max(a_gates) + l, ys_top, top_picks, top_picks)
    yb = d.strap(min(b_gates), max(b_gates) + l, ys_bot, bottom_picks, bottom_picks)
    for picks, yc in ((top_picks, yt), (bottom_picks, yb)):
        d.wire("m2", picks[0], yc, picks[-1], yc, 370)
        for xc in picks:
            d.centred("via1", xc, yc, 150)
    d.label("m2", "g_p", top_picks[0], yt)
    d.label("m2", "g_n", bottom_picks[-1], yb)
    # substrate taps at both ends, for latch-up, under the vss spines
    assert x1 + 600 <= X_VSS - 205 and x0 - 600 >= 205 - X_VSS, (x0, x1)
    for sx in (-1, 1):
        d.tap(sx * X_VSS - 205, y0, sx * X_VSS + 205, y0 + wf, "p")
        d.stack(sx * X_VSS, y0 + wf // 2, "m1", "m4")
    return (top_picks[0], yt), (bottom_picks[-1], yb), (x0, x1)


def bleeders(d):
    """The bleeders beside the pair, one half each side: in each half, from
    the axis out, a dummy, two fingers of xmb_n, two of xmb_p and a dummy,
    so the two devices are common-centroid about the axis like the pair;
    drains up to the switch-source buses, vbl strapped below, vdd down to
    the n-tap, which turns up the outer side (LU.3: 16 um fingers). Returns
    the n-well's x extent, the vbl line and the right half's drains."""
    wf, l, nf = fingers(GM["xmb"])
    assert nf == 4, "each half holds two fingers of each bleeder"
    nets = ["vdd", "vdd", "d_n", "vdd", "d_p", "vdd", "vdd"]
    n = len(nets) - 1
    x0 = X_VSS + 205 + 245 + 400    # drains 0.43 um off the outer switches' columns
    y0 = Y_BLEED - wf
    ys = y0 - GAP - 330
    y_vbl, y_tap = ys + 165, ys - 950
    picks = []
    for sx in (-1, 1):
        d.at(0, 0, sx)
        columns = {c: (y_tap, y0) if net == "vdd" else (y0 + wf, (D_P if net == "d_p" else D_N) + 160)
                   for c, net in enumerate(nets)}
        gates = {i: (ys, y0 + wf + 130) for i in range(n)}
        xs, gs = d.mos(x0, y0, wf, l, n, "p", columns, gates)
        for c, net in enumerate(nets):
            if net != "vdd":
                d.bus_via(xs[c], D_P if net == "d_p" else D_N)
        for i in (0, n - 1):
            d.poly_contact(gs[i] + l // 2, y_vbl)
            d.wire("m1", xs[i], y_vbl, xs[i + 1], y_vbl, 320)
        drains = [xs[c] for c, net in enumerate(nets) if net.startswith("d")]
        d.strap(gs[1], gs[n - 2] + l, ys, drains, drains)
        for xc in drains:
            d.centred("via1", xc, y_vbl, 150)
        x1 = xs[-1] + 145
        xt = x1 + 270
        d.tap(x0, y_tap - 205, xt + 410, y_tap + 205, "n")
        d.tap(xt, y_tap + 505, xt + 410, Y_BLEED, "n")
        d.box("m1", xt + 60, y_tap, xt + 350, y_tap + 1200)
        d.box("nsdm", xt - 125, y_tap, xt + 535, y_tap + 630)
        d.box("nwell", x0 - 180, y_tap - 205 - 180, xt + 410 + 180, Y_BLEED + 180)
        d.stack(X_VDD, y_tap, "m1", "m4")
        d.box("m1", X_VDD - 160, y_tap - 160, xs[5] + 130, y_tap + 160)
        picks.append(sx * drains[-1])
    d.at(0, 0)
    d.wire("m2", picks[0], y_vbl, picks[1], y_vbl, 370)
    return (x0 - 180, xt + 410 + 180), y_vbl, y_tap, drains


def degeneration(d):
    """Each side's three degeneration resistors stacked beside the axis
    under its own half of the pair, s_p left and s_n right: the outer heads
    joined up to the side's source bus, the inner heads down to the tail."""
    size, count = GM["xrd"]
    w = nm(size[0])
    bx = 700 + HEAD
    centres = [Y_RD - w // 2 - k * (w + 500) for k in range(count)]
    for sx, bus in ((-1, S_P), (1, S_N)):
        d.at(0, 0, sx)
        for yc in centres:
            inner, outer = d.res(yc, bx, size, horizontal=True)
        # one rpm and psdm over the stack (rpm.2, psdm.1)
        d.box("rpm", bx - HEAD - 200, centres[-1] - w // 2 - 200, bx + nm(size[1]) + HEAD + 200, centres[0] + w // 2 + 200)
        d.box("psdm", bx - HEAD - 200, centres[-1] - w // 2 - 200, bx + nm(size[1]) + HEAD + 200, centres[0] + w // 2 + 200)
        d.wire("m1", outer, centres[-1], outer, bus, 400)
        d.bus_via(outer, bus)
        d.wire("m1", inner, centres[0], inner, Y_TAIL, 400)
        d.centred("via1", inner, Y_TAIL, 150)
    d.at(0, 0)
    return inner


def bleed_diode(d, well, y_vbl):
    """xmbd beyond the right bleeder half, in its n-well: source over to
    the outer n-tap, drain and gate strapped below and down to the
    bleeders' gate line, which runs out to it."""
    wf, l, n = fingers(GM["xmbd"])
    assert n == 1
    x0 = well[1] + 110
    y0 = y_vbl + 1200
    ys = y0 - GAP - 330
    xs, gs = d.mos(x0, y0, wf, l, 1, "p", {0: (y0, y0 + wf + 300), 1: (y_vbl - 160, y0)},
                   {0: (ys, y0 + wf + 130)})
    d.strap(gs[0], xs[1] + 250, ys, [xs[1]], [xs[1]])
    d.wire("m1", well[1] - 180 - 205, y0 + wf + 300, xs[0], y0 + wf + 300, 320)
    d.centred("via1", xs[1], y_vbl, 150)
    d.wire("m2", 16000, y_vbl, xs[1], y_vbl, 370)
    d.box("nwell", well[1] - 500, ys - 300, xs[1] + 145 + 180, y0 + wf + 180)


TAIL_ROWS = (list("tttttttttttt"), list("ttttprmtttt"), list("tttttttttttt"))


def tail_rows(d):
    """The 32 tail units with the reference xmref (R), xmpm (P) and xmbm (M)
    in three rows of 20/1 um units, two fingers each: TTTTTTTTTTTT, TTTT P R
    M TTTT with the mirror devices at the centre, TTTTTTTTTTTT. The first row
    drains up to its tail bus; the second is flipped, sharing the first's
    vss tap and draining down to the buses that the third drains up to.
    Every gate strap is iref but for xmbm's piece of the second, cut out
    and picked up alone on vbm, which leaves in m3 under the strap. Returns
    the buses, the vbm point and the rows' extent."""
    (w, l, nf), count = GM["xmt"]
    for name in ("xmref", "xmpm", "xmbm"):
        assert GM[name] == (w, l, nf)
    assert nf == 2 and sum(row.count("t") for row in TAIL_ROWS) == count
    assert sum(row.count("m") for row in TAIL_ROWS) == 1, "one xmbm, one vbm pickup"
    wf, l, _ = fingers((w, l, nf))
    # y of each row's diffusion edge at its strap, and its direction
    strap_a = Y_TAIL - 700
    edge_a = strap_a - 165 - GAP
    tap_ab = edge_a - wf - 1300
    edge_b = tap_ab - 1300 - wf
    strap_b = edge_b - GAP - 165
    bus = dict(p=strap_b - 600, m=strap_b - 1200, t=strap_b - 1800, r=strap_b)
    strap_c = bus["t"] - 700
    edge_c = strap_c - 165 - GAP
    tap_c = edge_c - wf - 1300
    rows = ((TAIL_ROWS[0], edge_a, 1, dict(t=Y_TAIL)), (TAIL_ROWS[1], edge_b, -1, bus),
            (TAIL_ROWS[2], edge_c, 1, dict(t=bus["t"])))
    extent = 0
    for units, edge, sy, buses in rows:
        n = 2 * len(units) + 2
        x0 = -row_width(n, l) // 2
        extent = max(extent, -x0)
        # local frame: diffusion from -wf to 0 below the strap side
        d.at(0, edge, 1, sy)
        columns, gates = {}, {}
        for c in range(n + 1):
            if c % 2 or c in (0, n):
                columns[c] = (-wf - 1300, -wf)
            else:
                columns[c] = (0, sy * (buses[units[(c - 2) // 2]] - edge) + 160)
        for i in range(n):
            gates[i] = (-wf - GAP - 330, 130) if i in (0, n - 1) else (-wf - 130, GAP + 330)
        xs, gs = d.mos(x0, -wf, wf, l, n, "n", columns, gates)
        for c in range(2, n, 2):
            d.centred("via1", xs[c], sy * (buses[units[(c - 2) // 2]] - edge), 150)
        # iref strap in pieces, cut either side of each M unit (gates 2k + 1
        # and 2k + 2), the two source pickups beside it left out
        cuts = [k for k, unit in enumerate(units) if unit == "m"]
        firsts = [1] + [2 * k + 3 for k in cuts]
        lasts = [2 * k for k in cuts] + [n - 2]
        skip = {c for k in cuts for c in (2 * k + 1, 2 * k + 3)}
        picks = []
        for g0, g1 in zip(firsts, lasts):
            piece = [xs[c] for c in range(g0, g1 + 2) if c % 2 and c not in skip]
            # the end pickups stand beyond the end gates: poly under them
            yc = d.strap(min(gs[g0], piece[0] - 135), max(gs[g1] + l, piece[-1] + 135), GAP, piece, piece)
            picks += piece
        d.wire("m2", picks[0], yc, picks[-1], yc, 370)
        for xc in picks:
            d.centred("via1", xc, yc, 150)
        for k in cuts:
            # vbm: own contact 0.29 um off the drain column, down under the
            # iref line to m3 between it and the buses
            xm = xs[2 * k + 2] - 580
            d.strap(gs[2 * k + 1], gs[2 * k + 2] + l, GAP, [xm], [xm])
            d.wire("m1", xm, yc, xm, yc + 600, 320)
            d.stack(xm, yc + 600, "m1", "m3")
            vbm = (xm, edge + sy * (yc + 600))
        for i, c in ((0, 0), (n - 1, n)):
            xc = gs[i] + l // 2
            d.poly_contact(xc, -wf - GAP - 165)
            d.wire("m1", xs[c], -wf - GAP - 165, xc, -wf - GAP - 165, 320)
        # iref off the axis, clear of vlob's m3 on it, up to its m4
        d.stack(X_IREF, yc, "m2", "m4")
        d.at(0, 0)
    for y in (tap_ab, tap_c):
        d.tap(-extent - 500, y - 205, extent + 500, y + 205, "p")
        for sx in (-1, 1):
            d.stack(sx * X_VSS, y, "m1", "m4")
    # both tail buses, joined in m3 beyond the rows' ends
    x_end = extent + 1100
    d.wire("m2", -x_end, Y_TAIL, x_end, Y_TAIL, 370)
    d.wire("m2", -x_end, bus["t"], x_end, bus["t"], 370)
    for sx in (-1, 1):
        d.stack(sx * x_end, Y_TAIL, "m2", "m3")
        d.stack(sx * x_end, bus["t"], "m2", "m3")
        d.wire("m3", sx * x_end, Y_TAIL, sx * x_end, bus["t"], 300)
    return dict(tail=Y_TAIL, tail_c=bus["t"], vbp=bus["p"], vbl=bus["m"], iref=bus["r"], vbm=vbm,
                straps=(strap_a, strap_b, strap_c), tap=tap_c, extent=extent)


def mirror_rows(d, ya, size, units, order, ties, gate):
    """pmos mirror in two rows of drain-sharing units about a shared n-tap,
    row A (from ya) drains up, row B drains down, each unit's bus nearer or
    farther in the order given; dummies at the ends tied to vdd. Each bus
    net is tied across in m3 at ties[net], where the gate straps join the
    diode's net gate. Returns the rows' extent, the n-tap and the buses."""
    wf, l, nf = fingers(size)
    n = 2 * len(units) + 2
    x0 = -row_width(n, l) // 2
    x1 = x0 + row_width(n, l)
    ntap = ya - 1300
    yb = ntap - 1300 - wf
    buses = {}
    for row, y0, sign in (("a", ya, 1), ("b", yb, -1)):
        edge = y0 + wf if sign > 0 else y0
        bus = {u: edge + sign * 600 * (k + 1) for k, u in enumerate(order)}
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
            gates[i] = (ys, y0 + wf + 130) if sign > 0 else (y0 - 130, ys + 330)
        xs, gs = d.mos(x0, y0, wf, l, n, "p", columns, gates)
        for c in range(2, n, 2):
            d.centred("via1", xs[c], bus[units[(c - 2) // 2]], 150)
        picks = [xs[c] for c in range(2, n, 2)]
        yc = d.strap(gs[1], gs[n - 2] + l, ys, picks, picks)
        for xc in picks:
            d.centred("via1", xc, yc, 150)
        d.wire("m2", min(picks[0], ties[gate]), yc, max(picks[-1], ties[gate]), yc, 370)
        d.stack(ties[gate], yc, "m2", "m3")
        for i, c in ((0, 0), (n - 1, n)):
            xc = gs[i] + l // 2
            d.poly_contact(xc, yc)
            d.wire("m1", xs[c], yc, xc, yc, 320)
        for u, yu in bus.items():
            d.wire("m2", min(x0, ties[u]), yu, max(x1, ties[u]), yu, 370)
    for u, x in ties.items():
        d.wire("m3", x, buses["b"][u], x, buses["a"][u], 300)
        for row in "ab":
            d.stack(x, buses[row][u], "m2", "m3")
    d.tap(x0 - 500, ntap - 205, x1 + 500, ntap + 205, "n")
    d.box("nwell", x0 - 1000, yb - 1000, x1 + 1000, ya + wf + 1000)
    return x0, x1, ntap, buses


def pmos_rows(d, top, vbp_x):
    """The three pmos mirror devices of gm in two rows of ABCCBA ABCCBA,
    A xmpd (vbp), B xmps (vg), C xmpl (vlob): vg tied on the left, vbp on
    the right, vlob on the axis. top is the highest bus allowed; vbp
    arrives in m3 at vbp_x."""
    units = list("abccba" * 2)
    wf, l, nf = fingers(GM["xmpd"])
    assert nf == 4 * units.count("a"), "two fingers a unit, two rows"
    n = 2 * len(units) + 2
    half = row_width(n, l) // 2
    ties = dict(a=half + 1000, b=-half - 1000, c=0)
    x0, x1, ntap, buses = mirror_rows(d, top - 1800 - wf, GM["xmpd"], units, "abc", ties, "a")
    d.stack(vbp_x, buses["a"]["a"], "m2", "m3")
    d.wire("m1", -X_VDD, ntap, X_VDD, ntap, 290)
    for sx in (-1, 1):
        d.stack(sx * X_VDD, ntap, "m1", "m4")
    d.label("m1", "vdd", 0, ntap)
    d.label("m2", "vg", x0 - 600, buses["a"]["b"])
    return x0, x1, ntap, buses


def replica(d, vlob_bus, vg_bus):
    """Replica bias below the pmos rows, drains up: the switch replica xmrs
    (vlob) over xrh, the pair replica xmrg (vg) over xrdr, and xmrb, whose
    drain xrep joins both resistors' lower heads; xmrb's gate shares xmrg's
    strap and its source goes down to the tap. Returns the tap's centre
    line."""
    names = ("xmrs", "xmrg", "xmrb")
    y_top = vlob_bus - 1000
    ys = y_top + GAP
    lowest = y_top - max(fingers(GM[name])[0] for name in names)
    y_src = lowest - 800
    longest = max(nm(GM[k][1]) for k in ("xrh", "xrdr"))
    y_rep = lowest - 1700 - 2 * HC - longest
    y_tap = y_rep - 2100
    placed = {}
    x = -6000
    for name, bus, gap in zip(names, (vlob_bus, vg_bus, None), (1500, 600, 0)):
        wf, l, n = fingers(GM[name])
        y0 = y_top - wf
        if bus is None:
            assert n == 1
            cols = {0: (y_rep - 160, y0), 1: (y_tap, y0)}
        else:
            cols = {c: (y_src - 160, y0) if c % 2 == 0 else (y0 + wf, ys + 165) for c in range(n + 1)}
        xs, gs = d.mos(x, y0, wf, l, n, "n", cols, {i: (y0 - 130, ys + 330) for i in range(n)})
        placed[name] = (xs, gs, l)
        if bus is not None:
            d.wire("m1", xs[1], ys + 165, xs[1], bus, 320)
            d.centred("via1", xs[1], bus, 150)
        x = xs[-1] + 145 + gap
    # straps: xmrs on vlob, xmrg and xmrb on vg
    xs, gs, l = placed["xmrs"]
    d.strap(gs[0], gs[-1] + l, ys, xs[1::2], xs[1::2])
    d.wire("m1", xs[0], y_src, xs[-1], y_src, 320)
    xg, gg, _ = placed["xmrg"]
    xb, gb, lb = placed["xmrb"]
    d.strap(gg[0], gb[0] + lb, ys, [xg[1]], [xg[1]])
    # xrh under xmrs, xrdr under xmrg, lower heads on xrep
    ends = []
    for name, rname in (("xmrs", "xrh"), ("xmrg", "xrdr")):
        xs = placed[name][0]
        xr = (xs[0] + xs[-1]) // 2
        low, high = d.res(xr, y_rep + HC, GM[rname])
        assert low == y_rep and high <= lowest - 1700
        d.wire("m1", xr, high, xr, y_src, 320)
        d.centred("via1", xr, low, 150)
        ends.append(xr)
    d.wire("m1", xg[0], y_src, ends[1], y_src, 320)
    d.wire("m2", ends[0], y_rep, xb[0], y_rep, 370)
    d.centred("via1", xb[0], y_rep, 150)
    xs = placed["xmrs"][0]
    d.box("nsdm", xs[0] - 270, y_top - max(fingers(GM[name])[0] for name in names) - 125, xb[-1] + 270, y_top + 125)
    d.tap(-13000, y_tap - 205, 13000, y_tap + 205, "p")
    for sx in (-1, 1):
        d.stack(sx * X_VSS, y_tap, "m1", "m4")
    # a p-tap up xmrs's outer side: the 9 um fingers put its top over
    # 15 um from the tap below (LU.2)
    xt = -6000 - 600
    wf = fingers(GM["xmrs"])[0]
    d.tap(xt - 205, y_top - wf, xt + 205, y_top, "p")
    d.wire("m1", xt, y_top - wf + 200, xt, y_tap, 290)
    return y_tap


def decaps(d, top, nets):
    """Decoupling MIMs at the foot, from the left: xcbm, xcvg, xcvbn and
    xcvl on one vss plate, then xcvbl alone on a vdd plate; xrbm straight
    across the foot above them, under the routing. nets gives, for vg, iref,
    vlob, vbl and vbm, the x where each arrives from above (m3, m4, m3, m3,
    m3). vss reaches the shared plate through the gaps between its MIMs."""
    side = nm(GM["xcvbn"])
    for name in ("xcvg", "xcvl", "xcvbl", "xcbm"):
        assert nm(GM[name]) == side
    y0 = top - side
    xs = [-side - side // 2 - 1000, -side // 2, side // 2 + 1000]
    x_bm = xs[0] - side - 1000
    for x in [x_bm] + xs:
        d.mim(x, y0, side, side, "")
    xv = xs[-1] + side + 2300
    d.mim(xv, y0, side, side, "w")
    gaps = [xs[1] - 500, xs[2] - 500]
    # vg, iref: straight down onto their plates
    xg = nets["vg"]
    d.wire("m3", xg, nets["y"], xg, top + 1700, 300)
    d.stack(xg, top + 1700, "m3", "m4")
    d.wire("m4", xg, top + 1700, xg, top - 400, 500)
    d.wire("m4", nets["iref"], nets["y"], nets["iref"], top - 400, 500)
    # vlob under vbl, each in m3 then down in m4
    xl = xs[2] + 1000
    d.wire("m3", 0, nets["y"], 0, top + 2500, 300)
    d.wire("m3", 0, top + 2500, xl, top + 2500, 300)
    d.stack(xl, top + 2500, "m3", "m4")
    d.wire("m4", xl, top + 2500, xl, top - 400, 500)
    xb = xv + side // 2
    d.wire("m3", X_BL, nets["y"], X_BL, top + 3500, 300)
    d.wire("m3", X_BL, top + 3500, xb, top + 3500, 300)
    d.stack(xb, top + 3500, "m3", "m4")
    d.wire("m4", xb, top + 3500, xb, top - 400, 500)
    # vss down the plate's gaps, vdd to xcvbl's plate from the right spine
    for sx, gap in ((-1, gaps[0]), (1, gaps[1])):
        d.path("m4", [(sx * X_VSS, nets["y"]), (sx * X_VSS, top + 4500), (gap, top + 4500), (gap, y0 + side // 2)], 500)
        d.centred("via3", gap, y0 + side // 2, 200)
    d.path("m4", [(X_VDD, nets["y"]), (X_VDD, top + 1700), (xv - 250, top + 1700)], 500)
    d.stack(xv - 250, top + 1700, "m2", "m4")
    d.wire("m2", xv - 250, top + 1700, xv - 250, top, 370)
    # xrbm: one straight body, vbm head left, iref head right
    size = GM["xrbm"]
    l = nm(size[1])
    y_rb = top + 1000
    low, high = d.res(y_rb, -l // 2, size, horizontal=True)
    # vbm: m3 down to just above vbl's run, then m2 out to xcbm's top
    # plate and on to the low head
    xm, y_vm = nets["vbm"], top + 5000
    d.wire("m3", xm, nets["y"], xm, y_vm, 300)
    x_cb = x_bm + side // 2
    d.stack(xm, y_vm, "m2", "m3")
    d.wire("m2", xm, y_vm, min(low, x_cb), y_vm, 370)
    d.wire("m2", low, y_vm, low, y_rb, 370)
    d.centred("via1", low, y_rb, 150)
    d.stack(x_cb, y_vm, "m2", "m4")
    d.wire("m4", x_cb, y_vm, x_cb, top - 400, 500)
    # iref: off its spine in m2, between vlob's and vbl's m3 runs, to the high head
    y_ir = top + 3000
    d.stack(nets["iref"], y_ir, "m2", "m4")
    d.path("m2", [(nets["iref"], y_ir), (high, y_ir), (high, y_rb)], 370)
    d.centred("via1", high, y_rb, 150)
    return y0


def rf_caps(d, g_p, g_n, vg_bus):
    """RF coupling MIMs, bottom plate on the RF pin and top plate on the
    gate. The pair's gate line and the gate bias resistor each come up to m4
    at a column west of the plate and run onto the top plate."""
    side = nm(GM["xcin"])
    y0 = Y_CIN - side
    xj = X_CIN - 2000           # gate column, its m3 pad 1.75 um off the capm (capm.11)
    # both gates drop at the same distance from the axis, then run out
    # to the column just under the plate's top
    xd = min(abs(g_p[0]), abs(g_n[0]))
    for sx, (_, yg), name in ((-1, g_p, "rf_p"), (1, g_n, "rf_n")):
        d.at(0, 0)
        d.stack(sx * xd, yg, "m2", "m3")
        d.path("m3", [(sx * xd, yg), (sx * xd, Y_CIN - 300), (sx * xj, Y_CIN - 300)], 300)
        d.at(0, 0, sx)
        d.mim(X_CIN, y0, side, side, "")
        d.label("m3", name, X_CIN + side // 2, y0 - 250)
        d.stack(xj, Y_CIN - 300, "m3", "m4")
        d.wire("m4", xj, Y_CIN - 300, X_CIN + 1000, Y_CIN - 300, 300)
        low, high = d.res(X_RG, vg_bus + HC, GM["xrg"])
        d.centred("via1", X_RG, high, 150)
        d.wire("m2", X_RG, high, xj, high, 370)
        d.stack(xj, high, "m2", "m4")
        d.wire("m4", xj, high, X_CIN + 1000, high, 300)
        d.centred("via1", X_RG, low, 150)
    d.at(0, 0)


def bleed_enable(d, g_p, g_n, rows_x1, ntap, y_bz, y_tap, x_vbm):
    """The bleed enable along gm. xmbsp (g_p, left) and xmbsn (g_n, right)
    are mirror images under the pair's ends, each gate on a short m3 stub
    off its line to the RF MIM and a p-tap under the vss spine; their
    drains join in m2 below. xmbi stands beyond the right end (rows_x1) of
    the pmos rows' second row in their n-well, its strap on that row's vbp
    line and its sources up to an n-tap in line with theirs. xmbc stands
    beside the replica, its drain on vbm's m3. bz drops in m3 down the
    right side and runs out along y_bz, under the rows' lowest bus."""
    # gate sensors, mirror images
    wf, l, n = fingers(GM["xmbs"])
    assert n == 1
    x0 = X_VSS - 205 - 600 - row_width(n, l)
    ys = Y_SNS - 165
    y0 = ys - GAP - wf
    y_join = y0 - 600
    xd = min(abs(g_p[0]), abs(g_n[0]))
    for sx in (-1, 1):
        d.at(0, 0, sx)
        xs, gs = d.mos(x0, y0, wf, l, n, "n", {0: (y_join - 160, y0)}, {0: (y0 - 130, ys + 330)})
        xg = gs[0] + l // 2
        assert xg - 245 > xd, "the stub lands on the gate line's run out"
        d.strap(min(gs[0], xg - 135), max(gs[0] + l, xg + 135), ys, [xg], [xg])
        d.stack(xg, Y_SNS, "m1", "m3")
        d.wire("m3", xg, Y_SNS, xg, Y_CIN - 300, 300)
        d.tap(X_VSS - 205, y0, X_VSS + 205, y0 + wf, "p")
        d.wire("m1", xs[1], y0 + wf // 2, X_VSS, y0 + wf // 2, 260)
        d.stack(X_VSS, y0 + wf // 2, "m1", "m4")
        d.centred("via1", xs[0], y_join, 150)
    d.at(0, 0)
    x_bz = xs[0]
    d.wire("m2", -x_bz, y_join, x_bz, y_join, 370)
    d.stack(x_bz, y_join, "m2", "m3")
    d.wire("m3", x_bz, y_join, x_bz, y_bz, 300)
    d.stack(x_bz, y_bz, "m2", "m3")
    # pull-up, aligned with the second pmos row
    wf, l, n = fingers(GM["xmbi"])
    assert (wf, l) == fingers(GM["xmpd"])[:2] and n % 2 == 0
    yb = ntap - 1300 - wf
    ys = yb + wf + GAP
    x0 = rows_x1 + 2585         # 1.6 um past the vbp tie
    cols = {c: (yb + wf, ntap) if c % 2 == 0 else (y_bz - 160, yb) for c in range(n + 1)}
    xs, gs = d.mos(x0, yb, wf, l, n, "p", cols, {i: (yb - 130, ys + 330) for i in range(n)})
    picks = xs[1::2]
    yc = d.strap(gs[0], gs[-1] + l, ys, picks, picks)
    d.wire("m2", rows_x1 + 1000, yc, picks[-1], yc, 370)
    for xc in picks:
        d.centred("via1", xc, yc, 150)
        d.centred("via1", xc, y_bz, 150)
    x1 = xs[-1] + 145
    d.tap(x0 - 500, ntap - 205, x1 + 500, ntap + 205, "n")
    d.wire("m1", X_VDD, ntap, x0, ntap, 290)
    d.box("nwell", rows_x1 + 500, yb - 1000, x1 + 1000, ntap + 1000)
    # clamp on vbm, with its own p-tap (LU.2)
    wf, l, n = fingers(GM["xmbc"])
    assert n == 1
    ys = y_bz - 165
    y0 = ys - GAP - wf
    xs, gs = d.mos(X_MBC, y0, wf, l, n, "n", {1: (y_tap, y0)}, {0: (y0 - 130, ys + 330)})
    d.strap(gs[0], xs[1] + 250, ys, [xs[1]], [xs[1]])
    d.centred("via1", xs[1], y_bz, 150)
    d.wire("m2", xs[1], y_bz, picks[-1], y_bz, 370)
    ym = y0 + wf // 2
    d.stack(x_vbm, ym, "m1", "m3")
    d.wire("m1", x_vbm, ym, xs[0], ym, 320)
    xt = xs[-1] + 145 + 700
    d.tap(xt - 205, y0, xt + 205, y0 + wf, "p")
    d.wire("m1", xt, y0 + 200, xt, y_tap, 290)


# ---------------------------------------------------------------------------
# Bulk drivers and their bias
# ---------------------------------------------------------------------------
# Each driver stands beyond its LO MIM, mirrored about the axis, local x
# outward from X_BD: pmos row low, nmos row high, four m2 tracks between
# them; each stage's nfet gate faces its MIM above and its pfet gate its MIM
# below, so no gate runs beside an output. Its well coupling, well
# resistors and supplies sit under the LO MIM, beside the quad's well.
X_BD = 52500                # inner edge of each bulk driver, its plates 1.5 um off the LO MIM's
Y_SS3, Y_SD3 = -2000, -300  # m3 supply lines out to the drivers
T_O2, T_ENS, T_O1, T_N2 = 31800, 32800, 33800, 34800    # driver tracks; o1 beside neither gate
Y_VDDR, Y_VSSR = 24200, 42100   # driver n-tap and p-tap
Y_NB = Y_VSSR + 3080 + nm(BULKDRV["xcn1"])     # nb under the enable MIM, which clears xcn1 by 2.18 um
Y_NBT = Y_LO + 250 + nm(QUAD["xcl"]) + 1900     # nb out of drvbias, above the LO MIMs
Y_EN = Y_NBT + 18800        # xren and bulk_en along the top edge
X_CO, Y_CO = 27000, 1500    # xcout, on the p-well plate beside the well
Y_XRW = (-3200, -5310)      # xrwb, xrwa
X_PD = 65200                # first xrpd segment
# driver's local x: stage 2 (xmpk, xmp2; xmne and xmn2 on one diffusion)
# inner, stage 1 outer, each stage's MIMs over and under it
X_P2, X_N2, X_S1 = 2760, 1000, 10000        # xmp2, the n2 diffusion, stage 1
X_CP2, X_CP1, X_CN2, X_CN1 = 3000, 9800, 1000, 8800
X_RP2, X_RP1, X_RN2 = 8300, 14100, 7000     # xrn2's column also takes ens down
X_RN1 = X_CN1 + nm(BULKDRV["xcn1"]) + 1700   # beside xcn1, none of its poly under the MIM (capm.10)
X_O2, X_O1 = 1500, 4600     # o2 down to xcout, o1 to the second stage's MIMs
X_DD, X_DS = X_RN1 + 2000, X_RN1 + 3000     # vdd and vss drops


def fet(d, x0, y0, size, kind, nets, strap, pick=None, lead=None):
    """One device of a bulk driver: columns alternate nets[0], nets[1], ...
    as given per column in nets, each (net, bottom, top) of its m1; strap
    "up" or "down" at the gates' end on that side, contacted at the
    columns numbered in pick or, with lead, at a pickup that far left of
    the diffusion.
    Returns the columns, gates and the strap's centre line."""
    wf, l, n = fingers(size)
    columns = {c: (bottom, top) for c, (_, bottom, top) in enumerate(nets)}
    assert len(nets) == n + 1
    if strap == "up":
        ys = y0 + wf + GAP
        gates = {i: (y0 - 130, ys + 330) for i in range(n)}
    else:
        ys = y0 - GAP - 330
        gates = {i: (ys, y0 + wf + 130) for i in range(n)}
    xs, gs = d.mos(x0, y0, wf, l, n, kind, columns, gates)
    if lead is not None:
        px = x0 - lead
        yc = d.strap(px - 250, gs[-1] + l, ys, [px], [px])
    else:
        yc = d.strap(gs[0], gs[-1] + l, ys, [xs[c] for c in pick], [xs[c] for c in pick])
    return xs, gs, yc


def well_drive(d, sx, yw, wd):
    """Under the LO MIM, beside the quad's well: xcout, its bottom plate on
    the well, fed by the p-well bar; xrwa and xrwb in to the switch
    sources; xrpd's four segments down outside the RF MIM; the supply
    lines out to the driver. Returns the x of the driver's supply drops."""
    b = BULKDRV
    d.at(0, 0, sx)
    co = nm(b["xcout"])
    d.mim(X_CO, Y_CO, co, co, "ws")
    d.wire("m2", XG + wd + 1500, yw, X_CO - 250, yw, 370)
    # xrwb to d_n (upper bus), xrwa to d_p; outer heads up to the plate
    inner = 21000                 # poly 0.48 um off the bleeders' outer n-tap
    l = nm(b["xrw"][1])
    for yr in Y_XRW:
        low, high = d.res(yr, inner + HC, b["xrw"], horizontal=True)
    d.wire("m1", inner + 600, Y_XRW[0], inner + 600, D_N, 320)
    d.centred("via1", inner + 600, D_N, 150)
    d.stack(inner - 600, Y_XRW[1], "m1", "m2")
    d.wire("m2", inner - 600, Y_XRW[1], inner - 600, D_P, 370)
    xo = high + 600
    d.wire("m1", xo, Y_XRW[1], xo, 1250, 320)
    d.centred("via1", xo, 1250, 150)
    # xrpd: straight segments down outside the RF MIM, joined head to head;
    # pw in at the first, vss out at the last, both at the top
    size, count = b["xrpd"]
    l = nm(size[1])
    assert count % 2 == 0
    lanes = [X_PD + k * 2110 for k in range(count)]
    assert lanes[0] - 635 > X_CIN + nm(GM["xcin"]) + 500 + 500
    ends = [d.res(xl, -3500 - HEAD - l, size) for xl in lanes]
    for k in range(count - 1):
        y = ends[k][k % 2]
        d.wire("m1", lanes[k], y, lanes[k + 1], y, 290)
    d.wire("m2", X_CO + co + 435, 1250, lanes[0], 1250, 370)
    d.wire("m2", lanes[0], 1250, lanes[0], ends[0][1], 370)
    d.centred("via1", lanes[0], ends[0][1], 150)
    d.stack(lanes[-1], ends[-1][1], "m1", "m3")
    d.wire("m3", lanes[-1], ends[-1][1], lanes[-1], Y_SS3, 300)
    # supplies out from the spines beside gm, in m3 under everything
    x_vdd, x_vss = X_BD + X_DD, X_BD + X_DS
    d.stack(X_VSS, Y_SS3, "m3", "m4")
    d.wire("m3", X_VSS, Y_SS3, max(lanes[-1], x_vss), Y_SS3, 300)
    d.stack(X_VDD, Y_SD3, "m3", "m4")
    d.wire("m3", X_VDD, Y_SD3, x_vdd, Y_SD3, 300)
    d.at(0, 0)
    return x_vdd, x_vss


def bulkdrv(d, sx, lo_end, supplies):
    """One bulk driver: devices, tracks, gate MIMs and resistors, the enable
    MIM above with xren along the top edge, nb in from the top."""
    b = BULKDRV
    x_vdd, x_vss = (x - X_BD for x in supplies)
    d.at(sx * X_BD, 0, sx)
    wp, _, n2 = fingers(b["xmp2"])
    n1 = fingers(b["xmp1"])[2]
    assert fingers(b["xmp1"])[0] == wp
    yp_top = Y_VDDR + 1300 + wp
    yn = T_N2 + 1000
    # pmos row, straps away from the tracks but xmpk's
    wf, _, _ = fingers(b["xmpk"])
    xs_k, _, _ = fet(d, 0, yp_top - wf, b["xmpk"], "p",
                     [("vdd", Y_VDDR, yp_top - wf), ("o2", yp_top, T_O2 + 160)], "up", lead=370)
    px_k = -370
    d.wire("m1", px_k, yp_top + GAP + 165, px_k, T_ENS, 320)
    cols = [("vdd", Y_VDDR, yp_top - wp) if c % 2 == 0 else ("o2", yp_top, T_O2 + 160) for c in range(n2 + 1)]
    xs_p2, _, yc_p = fet(d, X_P2, yp_top - wp, b["xmp2"], "p", cols, "down", pick=range(1, n2 + 1, 2))
    cols = [("vdd", Y_VDDR, yp_top - wp) if c % 2 == 0 else ("o1", yp_top, T_O1 + 160) for c in range(n1 + 1)]
    xs_p1, _, _ = fet(d, X_S1, yp_top - wp, b["xmp1"], "p", cols, "down", pick=range(1, n1 + 1, 2))
    for x0, x1 in ((-800, xs_p2[-1] + 325), (X_S1 - 180, xs_p1[-1] + 325)):
        d.box("nwell", x0, Y_VDDR - 385, x1, yp_top + 180)
        d.tap(max(x0 + 180, -600), Y_VDDR - 205, x1 - 180, Y_VDDR + 205, "n")
    d.wire("m1", -600, Y_VDDR, x_vdd, Y_VDDR, 290)
    d.stack(x_vdd, Y_VDDR, "m1", "m4")
    d.wire("m4", x_vdd, Y_SD3, x_vdd, Y_VDDR, 500)
    d.stack(x_vdd, Y_SD3, "m3", "m4")
    # nmos row: xmne and xmn2 share a diffusion on n2
    m2 = fingers(b["xmn2"])[2]
    nets = ["n2", "vss"] * (fingers(b["xmne"])[2] // 2) + ["o2" if k % 2 else "n2" for k in range(m2 + 1)]
    cols = []
    for c, net in enumerate(nets):
        top = {"vss": Y_VSSR, "n2": yn, "o2": yn}[net]
        bottom = {"vss": yn, "n2": T_N2 - 160, "o2": T_O2 - 160}[net]
        cols.append((net, bottom, top))
    wf, l, n = fingers(b["xmne"])
    assert fingers(b["xmn2"])[:2] == (wf, l)
    xs_n, gs_n = d.mos(X_N2, yn, wf, l, len(nets) - 1, "n",
                       {c: (bottom, top) for c, (_, bottom, top) in enumerate(cols)},
                       {i: ((yn - GAP - 330, yn + wf + 130) if i < n else (yn - 130, yn + wf + GAP + 330))
                        for i in range(len(nets) - 1)})
    px_n = X_N2 - 370
    d.strap(px_n - 250, gs_n[n - 1] + l, yn - GAP - 330, [px_n], [px_n])
    d.wire("m1", px_n, yn - GAP - 165, px_n, T_ENS, 320)
    yc_n = d.strap(gs_n[n], gs_n[-1] + l, yn + wf + GAP, xs_n[n + 1:], [xs_n[n + 1]])
    cols = [("vss", yn, Y_VSSR) if c % 2 == 0 else ("o1", T_O1 - 160, yn) for c in range(4)]
    xs_n1, _, _ = fet(d, X_S1, yn, b["xmn1"], "n", cols, "up", pick=(1, 3))
    d.tap(500, Y_VSSR - 205, x_vss + 300, Y_VSSR + 205, "p")
    d.stack(x_vss, Y_VSSR, "m1", "m4")
    y_ce = Y_NB + 1200
    d.wire("m4", x_vss, Y_SS3, x_vss, y_ce + 500, 500)
    d.stack(x_vss, Y_SS3, "m3", "m4")
    # tracks and their vias
    ends = {"o2": [xs_k[1], X_O2, X_RP2], "ens": [px_k, px_n, X_RN2], "o1": [X_O1, X_RP1],
            "n2": [xs_n[0], xs_n[n + 2 * (m2 // 2)]]}
    rails = dict(o2=T_O2, ens=T_ENS, o1=T_O1, n2=T_N2)
    vias = {"o2": [xs_k[1]] + xs_p2[1::2] + xs_n[n + 1::2],
            "o1": xs_p1[1::2] + [xs_n1[1], xs_n1[3]],
            "n2": xs_n[0:n + 1:2] + xs_n[n + 2::2], "ens": [px_k, px_n]}
    for net, y in rails.items():
        d.wire("m2", min(ends[net]), y, max(ends[net]), y, 370)
        for x in sorted(set(vias[net])):
            d.centred("via1", x, y, 150)
    # gate MIMs: pfets' below, nfets' above
    y_cp = Y_VDDR - 1540
    c = {k: nm(b[k]) for k in ("xcp1", "xcp2", "xcn1", "xcn2", "xcen")}
    d.mim(X_CP2, y_cp - c["xcp2"], c["xcp2"], c["xcp2"], "n")
    d.mim(X_CP1, y_cp - c["xcp1"], c["xcp1"], c["xcp1"], "n")
    y_cn = Y_VSSR + 2100
    d.mim(X_CN2, y_cn, c["xcn2"], c["xcn2"], "s")
    d.mim(X_CN1, y_cn, c["xcn1"], c["xcn1"], "s")
    # pfet gates: strap line down to the MIM and out to the feedback resistor
    for xs, xr, track, rsize in ((xs_p2, X_RP2, T_O2, b["xrp2"]), (xs_p1, X_RP1, T_O1, b["xrp1"])):
        picks = xs[1::2]
        for x in picks:
            d.centred("via1", x, yc_p, 150)
        d.wire("m2", picks[0], yc_p, xr, yc_p, 370)
        d.wire("m2", xs[3], yc_p, xs[3], y_cp + 250, 370)
        low, high = d.res(xr, track - HC - nm(rsize[1]), rsize)
        assert high == track
        d.centred("via1", xr, high, 150)
        d.centred("via1", xr, low, 150)
        d.wire("m2", xr, yc_p, xr, low, 370)
    # nfet gates: pickup up to the MIM's strip, out to the bias resistor
    for x, xr, rname, x_strip in ((xs_n[n + 1], X_RN2, "xrn2", X_CN2 + c["xcn2"] + 435),
                                  (xs_n1[1], X_RN1, "xrn1", X_CN1 + c["xcn1"] + 435)):
        d.centred("via1", x, yc_n, 150)
        d.wire("m2", x, yc_n, x, y_cn - 250, 370)
        lo_x = min(xr, x_strip)
        d.wire("m2", lo_x, y_cn - 250, max(xr, x_strip), y_cn - 250, 370)
        low, high = d.res(xr, y_cn - 250 + HC, b[rname])
        rim = nm(b[rname][0]) // 2 + 200
        d.box("psdm", xr - rim, Y_VSSR, xr + rim, low - 1000)     # psdm.1: one implant with the tap's
        d.centred("via1", xr, low, 150)
        d.wire("m1", xr, high, xr, Y_NB, 320)
        d.centred("via1", xr, Y_NB, 150)
    # stage inputs: lo to xcn1/xcp1, o1 to xcn2/xcp2; o2 down to xcout
    xl = X_CP1 + c["xcp1"] // 2
    assert lo_end[1] == Y_LO
    d.wire("m2", lo_end[0] - X_BD, Y_LO, xl, Y_LO, 370)
    d.stack(xl, Y_LO, "m2", "m4")
    d.wire("m4", xl, Y_LO, xl, y_cn + 400, 500)
    d.stack(X_O1, T_O1, "m2", "m4")
    d.wire("m4", X_O1, y_cp - 400, X_O1, y_cn + 400, 500)
    d.stack(X_O2, T_O2, "m2", "m4")
    d.path("m4", [(X_O2, T_O2), (X_O2, 11000), (X_CO + 10000 - X_BD, 11000)], 500)
    # enable MIM above, ens down to its track in m3 between the gate MIMs
    d.mim(0, y_ce, c["xcen"], c["xcen"], "")
    d.wire("m3", X_RN2, y_ce, X_RN2, T_ENS, 300)
    d.centred("via2", X_RN2, T_ENS, 200)
    d.centred("m3", X_RN2, T_ENS, 490)
    d.centred("m2", X_RN2, T_ENS, 370)
    d.path("m4", [(x_vss, y_ce + 500), (c["xcen"] - 300, y_ce + 500)], 500)
    # nb: across over the gate MIMs, out at the inner edge and up beside the LO MIM
    d.wire("m2", -1000, Y_NB, X_RN1, Y_NB, 370)
    d.wire("m2", -1000, Y_NB, -1000, Y_NBT, 370)
    # xren along the top edge, its ens head over the enable MIM
    size = b["xren"]
    xh = c["xcen"] - 2000
    low, high = d.res(Y_EN, xh - HC - nm(size[1]), size, horizontal=True)
    assert high == xh
    d.stack(xh, Y_EN, "m1", "m3")
    d.wire("m3", xh, Y_EN, xh, y_ce + c["xcen"] - 400, 300)
    d.stack(low, Y_EN, "m1", "m4")
    d.wire("m4", low, Y_EN, -X_BD, Y_EN, 500)
    d.at(0, 0)


Y_IR, Y_VS = Y_NBT - 400, Y_NBT + 800     # iref and vss in m3 above the LO MIMs, iref 1.35 um off them (capm.11)


def drvbias(d):
    """Driver bias on the axis above the LO MIMs: the pfet mirror in two
    rows of xpm (M) and xpd (D), MMMMMMDDMMMMMM, whose lowest bus is nb and
    runs out to both drivers; xmw and xrw on the left, fed iref in m3 from
    the axis; the replica diode xmr and xcnb on the right. Returns the tops
    of the iref, vss and vdd spines."""
    b = DRVBIAS
    wf, l, _ = fingers(b["xpm"])
    assert fingers(b["xpd"])[:2] == (wf, l)
    nd, nm_ = b["xpd"][2] // 4, b["xpm"][2] // 4
    units = ["m"] * (nm_ // 2) + ["d"] * nd + ["m"] * (nm_ - nm_ // 2)
    ya = Y_NBT + 1200 + wf + 2 * 1300
    x0, x1, ntap, buses = mirror_rows(d, ya, b["xpm"], units, "dm", dict(d=-1200, m=1200), "d")
    assert buses["b"]["m"] == Y_NBT
    y_pb = buses["b"]["d"]
    d.wire("m1", -X_SD, ntap, X_SD, ntap, 290)
    for sx in (-1, 1):
        d.stack(sx * X_SD, ntap, "m1", "m4")
        d.stack(sx * X_SS, Y_VS, "m3", "m4")
    # xmw: gate iref strapped below, drains down to pb, sources up to xrw
    wf, l, n = fingers(b["xmw"])
    xw, yw0 = -32000, Y_VS + 2500
    x_rw = -25000
    ys = yw0 - GAP - 330
    cols = {c: (yw0 + wf, 0) if c % 2 == 0 else (y_pb - 160, yw0) for c in range(n + 1)}
    xs, gs = d.mos(xw, yw0, wf, l, n, "n", cols, {i: (ys, yw0 + wf + 130) for i in range(n)})
    yc = d.strap(gs[0], gs[-1] + l, ys, xs[0::2], [xs[0]])
    for c in range(1, n + 1, 2):
        d.centred("via1", xs[c], y_pb, 150)
    d.wire("m2", xs[1], y_pb, x0, y_pb, 370)
    low, high = d.res(x_rw, Y_VS + 580 + HC, b["xrw"])
    for c in range(0, n + 1, 2):
        d.box("m1", xs[c] - 130, yw0 + wf - 500, xs[c] + 130, high + 160)
    d.wire("m1", xs[0], high, x_rw, high, 320)
    d.stack(xs[0], yc, "m1", "m3")
    d.path("m3", [(0, Y_IR), (xs[0], Y_IR), (xs[0], yc)], 300)
    d.stack(0, Y_IR, "m3", "m4")
    d.wire("m3", -X_SS, Y_VS, x_rw, Y_VS, 300)
    d.box("m3", x_rw - 245, Y_VS - 150, x_rw + 245, low)
    d.stack(x_rw, low, "m1", "m3")
    xt = xw - 1400
    d.tap(xt - 205, yw0, xt + 205, yw0 + wf, "p")
    d.box("m1", xt - 145, low - 160, xt + 145, yw0 + 500)
    d.centred("via1", xt, low, 150)
    d.wire("m2", xt, low, x_rw, low, 370)
    # xmr: replica diode on nb, beside its tap; xcnb
    wf, l, n = fingers(b["xmr"])
    assert n == 1
    xr, yr0 = 25000, Y_VS + 1000
    ys = yr0 + wf + GAP
    xs, gs = d.mos(xr, yr0, wf, l, 1, "n", {0: (Y_VS + 500, yr0), 1: (Y_NBT - 160, ys + 1500)},
                   {0: (yr0 - 130, ys + 330)})
    d.strap(gs[0], xs[1] + 250, ys, [xs[1]], [xs[1]])
    d.centred("via1", xs[1], Y_NBT, 150)
    xt = xr - 700
    d.tap(xt - 205, yr0, xt + 205, yr0 + wf, "p")
    d.box("m1", xt - 145, Y_VS, xs[0] + 130, Y_VS + 660)
    d.stack(xt, Y_VS, "m1", "m3")
    side = nm(b["xcnb"])
    xc = 28000
    d.mim(xc, Y_VS + 500, side, side, "")
    d.wire("m3", X_SS, Y_VS, xc, Y_VS, 300)
    yn = ys + 1500
    d.wire("m1", xs[1], yn, xc - 1600, yn, 320)
    d.stack(xc - 1600, yn, "m1", "m4")
    d.wire("m4", xc - 1600, yn, xc + 500, yn, 500)
    d.label("m2", "nb", 0, Y_NBT)
    return Y_IR, Y_VS, ntap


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
    vlob_top, strips, lo_top = lo_caps(d, hd, (gate_p, gate_n))
    d.label("m2", "vlob", vlob_top[0], vlob_top[1])
    # quad buses
    for y, name in ((hd + 1000, "out_p"), (hd + 1600, "out_n")):
        d.wire("m2", -(XG + wd), y, XG + wd, y, 370)
        d.label("m2", name, XG + wd - 300, y)
    for y, name in ((D_P, "d_p"), (D_N, "d_n")):
        d.wire("m2", -22000, y, 22000, y, 370)
        d.label("m2", name, 0, y)
    # gm down the axis
    g_p, g_n, _ = pair(d)
    well, y_vbl, y_btap, drains = bleeders(d)
    bleed_diode(d, well, y_vbl)
    degeneration(d)
    rows = tail_rows(d)
    d.label("m2", "tail", 0, Y_TAIL)
    d.label("m1", "vss", 0, rows["tap"])
    d.label("m2", "iref", -1290, rows["iref"])
    x0, x1, ntap, buses = pmos_rows(d, rows["tap"] - 600, -5160)
    # vbp from the tail row's xmpm down to the mirror
    d.wire("m2", -5160, rows["vbp"], -2580, rows["vbp"], 370)
    d.stack(-5160, rows["vbp"], "m2", "m3")
    d.wire("m3", -5160, rows["vbp"], -5160, buses["a"]["a"], 300)
    # vbl from the bleeders down past the tail row's xmbm
    d.stack(X_BL, y_vbl, "m2", "m3")
    d.wire("m2", X_BL, rows["vbl"], 2580, rows["vbl"], 370)
    d.stack(X_BL, rows["vbl"], "m2", "m3")
    # vg out to the gate bias resistors
    for sx in (-1, 1):
        d.wire("m2", sx * x1, buses["a"]["b"], sx * X_RG, buses["a"]["b"], 370)
    y_tap = replica(d, buses["b"]["c"], buses["b"]["b"])
    rf_caps(d, g_p, g_n, buses["a"]["b"])
    bleed_enable(d, g_p, g_n, x1, ntap, buses["b"]["c"] - 600, y_tap, rows["vbm"][0])
    # long verticals down to the foot
    y_feed = y_tap - 1500
    foot = y_feed - 5500
    d.wire("m3", 0, vlob_top[1], 0, y_feed, 300)
    d.wire("m3", X_BL, y_vbl, X_BL, y_feed, 300)
    d.wire("m3", rows["vbm"][0], rows["vbm"][1], rows["vbm"][0], y_feed, 300)
    d.wire("m3", x0 - 1000, buses["b"]["b"], x0 - 1000, y_feed, 300)
    # drivers and their bias
    y_iref, y_vss, y_vdd = drvbias(d)
    for k, sx in enumerate((-1, 1)):
        supplies = well_drive(d, sx, yw, wd)
        bulkdrv(d, sx, strips[k], supplies)
    d.wire("m2", -(X_BD - 1000), Y_NBT, X_BD - 1000, Y_NBT, 370)
    d.label("m4", "bulk_en", 0, Y_EN)
    strap_a = rows["straps"][0]
    d.path("m4", [(0, y_iref), (0, strap_a), (X_IREF, strap_a), (X_IREF, y_feed)], 500)
    for sx in (-1, 1):
        d.path("m4", [(sx * X_SS, y_vss), (sx * X_SS, Y_SJ), (sx * X_VSS, Y_SJ), (sx * X_VSS, y_feed)], 500)
        d.path("m4", [(sx * X_SD, y_vdd), (sx * X_SD, Y_DJ), (sx * X_VDD, Y_DJ), (sx * X_VDD, ntap)], 500)
    d.wire("m4", X_VDD, ntap, X_VDD, y_feed, 500)
    decaps(d, foot, dict(vg=x0 - 1000, iref=X_IREF, vbm=rows["vbm"][0], y=y_feed))
    d.flush()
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
