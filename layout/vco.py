# vco layout: the ring oscillator, its band legs, bias and leg filter of
# circuits/vco.spice, drawn from the kit's device PCells (library SG13_dev).
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -rd gds=build/gds/vco.gds [-rd png=doc/vco_layout.png] -r layout/vco.py
#
# Floorplan, bottom to top: the leg filter's MIM capacitors; the resistors; the
# current-sum mirror (three rows, one device each); the reference, fine-path and
# start-up NMOS; the band legs in two rows, common centroid; the fine legs, mirrored;
# the fine mirror, switches and small PMOS; the three ring stages. Each
# device row has a substrate or well tie along its foot and a routing channel above
# it: every net the row uses runs on its own Metal4 track there, and each terminal
# climbs to its track on a Metal3 stub. Nets used in more than one channel, and the
# ports, join on Metal3 spines at the block's right side; the ports end at the top
# edge, labelled there.
#
# The ring stage is one cell placed three times, so that the stages and their loads
# are alike; the three ring nodes run on tracks of equal length across all three
# stages, each between two neighbours.

import os

import pya

# ---- layers (GDS layer, datatype) ---------------------------------------------
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
LI = {k: ly.layer(*v) for k, v in L.items()}


def snap(v):
    """To the 5 nm grid."""
    return round(v / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LI[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                           snap(max(x1, x2)), snap(max(y1, y2))))


def via(cell, n, x, y):
    """One via between Metal n and Metal n+1, 0.19 um, with pads 0.29 um square (0.05 um
    of metal round it, Vn.c1). A pad alone is under the least area (Mn.d): a via that
    is not on a wire comes through stack(), which adds 0.4 um pads."""
    h = 0.095
    x, y = snap(x), snap(y)
    box(cell, VIAS[n], x - h, y - h, x + h, y + h)
    for m in (n, n + 1):
        box(cell, METALS[m - 1], x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via_array(cell, n, x, y, size):
    """Vias between Metal n and n+1 over a square of the given size where two wires of
    one net cross, 0.48 um apart (Vn.b1 in arrays)."""
    k = max(1, int((size - 0.2) / 0.48) + 1)
    span = (k - 1) * 0.48
    for i in range(k):
        for j in range(k):
            via(cell, n, x - span / 2 + i * 0.48, y - span / 2 + j * 0.48)


def stack(cell, lo, hi, x, y):
    """Vias from Metal lo up to Metal hi, with pads of 0.16 um2 on the metals between."""
    for n in range(lo, hi):
        via(cell, n, x, y)
        if n > lo:
            box(cell, METALS[n - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pcell(cell, name, params, x, y):
    c = ly.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(snap(x), snap(y))))
    return c


def shapes_of(c, layer):
    out = []
    it = c.begin_shapes_rec(LI[layer])
    while not it.at_end():
        out.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return out


def fmt(v):
    return ("%.4f" % v).rstrip("0").rstrip(".") + "u"


# ---- a transistor with its gate bar, rails and tie ------------------------------
# The PCell draws the fingers: sources and drains alternate on Metal1 strips, even
# strips first. Over the gate ends a poly bar with a contact on every gate joins the
# gates to a Metal1 bar and a Metal2 gate rail. Below the active area the even
# strips drop to the source rail and the odd strips, under it, to the drain rail
# (both Metal2). Block.row draws the tie below them, a strip of substrate (NMOS) or
# well (PMOS) contact on Metal1 along the whole row.
STUB = 0.8          # pitch of the Metal3 stubs that climb from a device to its tracks
RAIL_W = 0.5        # source and drain rails
TIE_Y = -2.6        # foot of a device row: the tie's active strip, 0.36 um tall


class Mos:
    def __init__(self, name, kind, w, l, ng, d, g, s, group=20.0):
        self.name, self.kind = name, kind
        self.w, self.l, self.ng = w, l, ng
        self.nets = {"d": d, "g": g, "s": s}
        self.wf = w / ng
        self.pitch = l + 0.38            # the PCell's finger pitch
        self.active = ng * self.pitch + 0.3
        self.group = group               # a stub of each terminal every this many um
        self.width = max(self.active, 3 * STUB + 0.4)
        self.top = self.wf + 0.53

    def draw(self, cell, x0):
        wf = self.wf
        c = pcell(cell, "nmos" if self.kind == "n" else "pmos",
                  {"w": fmt(self.w), "l": fmt(self.l), "ng": str(self.ng)}, x0, 0)
        strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes_of(c, "Metal1")
                         if b.height() > 0.9 * wf})
        gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes_of(c, "GatPoly")})
        assert len(strips) == self.ng + 1 and len(gates) == self.ng, (self.name, strips, gates)
        x1 = x0 + self.width
        # gates: poly bar, a contact on each gate, Metal1 bar, Metal2 gate rail
        g0 = min(gates[0][0], (gates[0][0] + gates[0][1]) / 2 - 0.15)
        g1 = max(gates[-1][1], (gates[-1][0] + gates[-1][1]) / 2 + 0.15)
        box(cell, "GatPoly", x0 + g0, wf + 0.18, x0 + g1, wf + 0.48)
        for gl, gr in gates:
            xc = x0 + (gl + gr) / 2
            box(cell, "Cont", xc - 0.08, wf + 0.25, xc + 0.08, wf + 0.41)
        xa = x0 + (gates[0][0] + gates[0][1]) / 2 - 0.2
        xb = x0 + (gates[-1][0] + gates[-1][1]) / 2 + 0.2
        box(cell, "Metal1", xa, wf + 0.24, xb, wf + 0.53)
        gy = wf + 0.385
        n = max(1, int((xb - xa - 0.3) / 1.0) + 1)
        for i in range(n):
            xv = xa + 0.15 + (xb - xa - 0.3) * (i / (n - 1) if n > 1 else 0.5)
            via(cell, 1, xv, gy)
        box(cell, "Metal2", min(x0, xa - 0.05), wf + 0.235, max(x1, xb + 0.05), wf + 0.535)
        # sources (even strips) and drains (odd strips) down to their rails
        sy = -(0.45 + RAIL_W / 2)
        dy = sy - RAIL_W - 0.35
        for i, (sl, sr) in enumerate(strips):
            xc = x0 + (sl + sr) / 2
            ry = sy if i % 2 == 0 else dy
            box(cell, "Metal1", xc - 0.08, ry, xc + 0.08, 0.1)
            via(cell, 1, xc, ry)
        for ry in (sy, dy):
            box(cell, "Metal2", x0, ry - RAIL_W / 2, x1, ry + RAIL_W / 2)
        self.rails = {"s": sy, "d": dy, "g": gy}
        # stubs: groups of (s, d, g) along the device
        terms = []
        ngroups = max(1, int(self.width // self.group))
        for k in range(ngroups):
            base = x0 + 0.5 + k * (self.width - 3 * STUB) / max(1, ngroups - 1) if ngroups > 1 \
                else x0 + 0.5
            for j, t in enumerate(("s", "d", "g")):
                terms.append((self.nets[t], snap(base + j * STUB), snap(self.rails[t]), 2))
        return terms


def tie(cell, kind, x0, x1):
    """Substrate (kind n) or well (kind p) contacts along a row's foot on Metal1."""
    y0, y1 = TIE_Y, TIE_Y + 0.36
    box(cell, "Activ", x0, y0, x1, y1)
    if kind == "n":
        box(cell, "pSD", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    n = int((x1 - x0 - 0.3) / 0.5)
    for i in range(n + 1):
        # centred on the grid: box() snaps each edge alone, and a centre off the grid
        # can give a contact 0.165 um wide, which the DRC deck reads as a short bar
        xc = snap(x0 + 0.15 + 0.08 + i * (x1 - x0 - 0.46) / max(1, n))
        box(cell, "Cont", xc - 0.08, y0 + 0.1, xc + 0.08, y0 + 0.26)
    box(cell, "Metal1", x0, y0 + 0.03, x1, y1 - 0.03)


class Res:
    """An rppd resistor, upright, in series segments of equal length joined on Metal1
    at alternate ends. The bottom end climbs on a stub at its right side."""

    def __init__(self, name, w, l, a, b, segments=1):
        self.name, self.w, self.l, self.segs = name, w, l, segments
        self.nets = {"a": a, "b": b}
        self.seg_l = l / segments
        self.spacing = 1.2
        self.width = segments * (w + self.spacing) + 1.2 + (STUB if w >= 2.0 else 0.0)
        self.top = self.seg_l + 0.43

    def draw(self, cell, x0):
        w, sl = round(self.w, 2), snap(self.seg_l)
        xs = []
        for i in range(self.segs):
            x = x0 + i * (w + self.spacing)
            pcell(cell, "rppd", {"w": fmt(w), "l": fmt(sl), "b": "0"}, x, 0)
            xs.append(x)
        for i in range(self.segs - 1):
            y = (sl + 0.13, sl + 0.43) if i % 2 == 0 else (-0.43, -0.13)
            box(cell, "Metal1", xs[i] + 0.02, y[0], xs[i + 1] + w - 0.02, y[1])
        # end a: bottom of the first segment, brought out on Metal2 to the right of
        # the last; end b: the top of the last segment (an odd count). A wide pad
        # gets a via every 0.6 um and its own row of stubs, so that a band leg's
        # current (up to 1 mA) spreads over several.
        if self.segs % 2 == 0:
            raise ValueError("give %s an odd number of segments" % self.name)
        terms = []
        nv = max(1, int((w - 0.3) / 0.6) + 1)
        xv = [w / 2] if nv == 1 else [0.24 + i * (w - 0.48) / (nv - 1) for i in range(nv)]
        xa = xs[-1] + w + 0.75
        for x in xv:
            via(cell, 1, xs[0] + x, -0.28)
            via(cell, 1, xs[-1] + x, sl + 0.28)
        box(cell, "Metal2", xs[0] + xv[0] - 0.2, -0.53, xa + STUB + 0.2, -0.03)
        box(cell, "Metal2", xs[-1] + xv[0] - 0.2, sl + 0.13, xs[-1] + xv[-1] + 0.2, sl + 0.43)
        for x in (xa, xa + STUB) if w >= 2.0 else (xa,):
            terms.append((self.nets["a"], x, -0.28, 2))
        ns = max(1, int((w - 0.4) / STUB) + 1) if w >= 2.0 else 1
        for i in range(ns):
            x = xs[-1] + (w / 2 if ns == 1 else 0.2 + i * (w - 0.4) / (ns - 1))
            terms.append((self.nets["b"], x, sl + 0.28, 2))
        return terms


class Macro:
    """A finished cell placed in a row; its terminals are Metal3 stub ends on its top
    edge."""

    def __init__(self, name, cell, terms, width, top):
        self.name, self.cell, self.terms = name, cell, terms
        self.width, self.top = width, top

    def draw(self, cell, x0):
        cell.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(snap(x0), 0)))
        return [(net, x0 + x, self.top, 3) for net, x in self.terms]


# ---- a block: rows of devices, a channel above each, spines at the right --------
# Track and spine widths by the current they carry (0.5 um otherwise): the supplies
# (about 3.5 mA), the sum node and the two largest band legs' sources and drains
# (up to 1 mA at the top band). Extraction is of capacitance only, so these widths
# keep the wires' resistance small rather than measured.
TRACK_W = {"VDD": 4.0, "VSS": 4.0, "NSUM": 2.0, "SB5": 4.0, "NL5": 4.0, "SB4": 2.0,
           "NL4": 2.0}
TRACK_PITCH = 0.9


class Block:
    def __init__(self, name, ports, widths=None):
        self.widths = widths if widths is not None else TRACK_W
        self.cell = ly.create_cell(name)
        self.ports = ports
        self.y = 0.0
        self.xmax = 0.0
        self.tracks = {}         # net -> list of (y, x_lo, x_hi)
        self.nrows = 0

    def row(self, items, gap=2.0, x0=0.0, order=None, span=None, pitch=TRACK_PITCH):
        """Places the items left to right, then routes their terminals into a channel
        above. order lists the channel's nets bottom up (others follow); span gives
        nets whose tracks reach from a given x to the spines, however far their stubs
        reach; pitch spaces the tracks."""
        kinds = {getattr(i, "kind", None) for i in items} - {None}
        foot = TIE_Y - 0.7 if kinds else -0.8
        y0 = self.y - foot
        self.nrows += 1
        sub = ly.create_cell("%s_row%d" % (self.cell.name, self.nrows))
        terms = []
        x = x0 + 1.2
        top = 0.0
        for it in items:
            x = snap(x)
            for net, xt, yt, lev in it.draw(sub, x):
                terms.append((net, xt, y0 + yt, lev))
            x += it.width + gap
            top = max(top, it.top)
        # the ties along the row's foot, and the well over a PMOS row
        for k in kinds:
            tie(sub, k, x0, x - gap + 0.6)
            if k == "p":
                box(sub, "NWell", x0 - 0.6, TIE_Y - 0.6, x - gap + 1.2, top - 0.22)
        y0 = snap(y0)
        self.cell.insert(pya.DCellInstArray(sub.cell_index(), pya.DTrans(0, y0)))
        # the row's ties join the supply at the row's left end
        for k in sorted(kinds):
            net = "VSS" if k == "n" else "VDD"
            stack(self.cell, 1, 3, x0 + 0.6, y0 + TIE_Y + 0.18)
            terms.append((net, x0 + 0.6, y0 + TIE_Y + 0.18, 3))
            box(self.cell, "Metal1", x0 + 0.3, y0 + TIE_Y + 0.03, x0 + 1.6, y0 + TIE_Y + 0.33)
        self.xmax = max(self.xmax, x)
        # channel
        nets = []
        for n in (order or []):
            if n in {t[0] for t in terms}:
                nets.append(n)
        for t in terms:
            if t[0] not in nets:
                nets.append(t[0])
        ty = y0 + top + 1.2
        ypos = {}
        for n in nets:
            wt = self.widths.get(n, 0.5)
            ty += wt / 2
            ypos[n] = ty
            ty += wt / 2 + pitch - 0.5
        for net, xt, yt, lev in terms:
            yt2 = ypos[net]
            if lev == 2:
                via(self.cell, 2, xt, yt)
                box(self.cell, "Metal2", xt - 0.2, yt - 0.2, xt + 0.2, yt + 0.2)
            box(self.cell, "Metal3", xt - 0.2, yt - 0.2, xt + 0.2, yt2 + 0.2)
            via(self.cell, 3, xt, yt2)
        for n in nets:
            xs = [t[1] for t in terms if t[0] == n]
            lo, hi = min(xs), max(xs)
            if span and n in span:
                lo = min(lo, span[n])
            self.tracks.setdefault(n, []).append((ypos[n], lo, hi))
        self.y = ty + 0.6
        return y0

    def finish(self):
        """Spines: every net in more than one channel, and every port, on its own
        Metal3 line at the right; ports run on to the top edge and are labelled."""
        x = self.xmax + 1.5
        top = self.y + 1.0
        spines = [n for n in self.tracks if len(self.tracks[n]) > 1 or n in self.ports]
        spines.sort(key=lambda n: (n not in self.ports, self.ports.index(n) if n in self.ports else 0))
        for p in self.ports:
            if p not in self.tracks:
                raise ValueError("%s: port %s has no track" % (self.cell.name, p))
        self.terms = []
        for n in spines:
            wt = self.widths.get(n, 0.5)
            x += wt / 2
            ys = [t[0] for t in self.tracks[n]]
            hi = top if n in self.ports else max(ys) + wt / 2
            box(self.cell, "Metal3", x - wt / 2, min(ys) - wt / 2, x + wt / 2, hi)
            for y, lo, _ in self.tracks[n]:
                self.tracks_draw(n, y, lo, x + wt / 2)
                via_array(self.cell, 3, x, y, wt)
            if n in self.ports:
                box(self.cell, "Metal3.pin", x - wt / 2, top - 1.0, x + wt / 2, top)
                self.cell.shapes(LI["Metal3.text"]).insert(
                    pya.DText(n, pya.DTrans(snap(x), snap(top - 0.5))))
                self.terms.append((n, x))
            x += wt / 2 + 0.5
        for n in self.tracks:
            if n not in spines:
                for y, lo, hi in self.tracks[n]:
                    self.tracks_draw(n, y, lo, hi)
        self.width = x + 0.5
        self.top = top
        return self

    def tracks_draw(self, n, y, lo, hi):
        wt = self.widths.get(n, 0.5)
        box(self.cell, "Metal4", lo - 0.25, y - wt / 2, hi + 0.25, y + wt / 2)

    def macro(self, name):
        return Macro(name, self.cell, self.terms, self.width, self.top)


# ---- the leg filter's capacitors ------------------------------------------------
# 59 pF of cap_cmim as eight 70 um squares (7.35 pF each; the kit's cell stops at
# 8 pF and a MIM at 5625 um2). The bottom plates (Metal5, VDD) are one sheet; the
# top plates (TopMetal1, PF) meet on a strap between the two rows and come down to
# Metal3 beside the sheet.
def cap_array():
    c = ly.create_cell("vco_cf")
    side, pitch = 70.0, 73.0
    for i in range(4):
        for j in range(2):
            pcell(c, "cmim", {"w": fmt(side), "l": fmt(side)}, i * pitch, j * pitch)
    xr = 3 * pitch + side
    box(c, "Metal5", -0.6, -0.6, xr + 0.6, pitch + side + 0.6)
    box(c, "TopMetal1", 0.5, side - 1.0, xr + 6.0, pitch + 1.0)
    # PF: TopMetal1 down to an island of Metal5, then to Metal3
    xi, yi = xr + 3.6, (side + pitch) / 2
    box(c, "Metal5", xi - 1.5, yi - 1.5, xi + 1.5, yi + 1.5)
    box(c, "TopMetal1", xi - 2.4, yi - 2.4, xi + 2.4, yi + 2.4)
    for dx in (-0.42, 0.42):
        for dy in (-0.42, 0.42):
            box(c, "TopVia1", xi + dx - 0.21, yi + dy - 0.21, xi + dx + 0.21, yi + dy + 0.21)
            stack(c, 3, 5, xi + dx, yi + dy)
    top = pitch + side + 2.0
    box(c, "Metal4", xi - 0.7, yi - 0.7, xi + 0.7, yi + 0.7)
    box(c, "Metal3", xi - 0.7, yi - 0.7, xi + 0.7, yi + 0.7)
    box(c, "Metal3", xi - 0.2, yi, xi + 0.2, top)
    # VDD: the sheet down to Metal3 at its top right corner
    xv, yv = xr - 2.0, pitch + side - 1.0
    for dx in (-0.42, 0.42):
        for dy in (-0.42, 0.42):
            stack(c, 3, 5, xv + dx, yv + dy)
    box(c, "Metal4", xv - 0.7, yv - 0.7, xv + 0.7, yv + 0.7)
    box(c, "Metal3", xv - 0.7, yv - 0.7, xv + 0.7, yv + 0.7)
    box(c, "Metal3", xv - 0.2, yv, xv + 0.2, top)
    return Macro("caps", c, [("VDD", xv), ("PF", xi)], xi + 3.0, top)


# ---- the ring stage -------------------------------------------------------------
# The tail (244 um / 1 um, 61 fingers of 4 um) folds into four rows of 15, 15, 15
# and 16 fingers under the switching pair, so the stage is 35 um wide with its
# spines and the ring nodes' tracks stay short.
def stage():
    b = Block("vco_stage", ["IN", "OUT", "BN", "VDD", "VSS"], widths={"VDD": 1.0, "VSS": 1.0})
    for k, ng in enumerate((15, 15, 15, 16)):
        b.row([Mos("XMT%d" % k, "n", 4.0 * ng, 1.0, ng, "S", "BN", "VSS")],
              order=["VSS", "S", "BN"])
    b.row([Mos("XMN", "n", 96.0, 0.26, 24, "OUT", "IN", "S")], order=["VSS", "S", "OUT", "IN"],
          pitch=1.6)
    b.row([Mos("XMP", "p", 48.0, 0.26, 12, "OUT", "IN", "VDD")], order=["VDD", "OUT", "IN"],
          pitch=1.6)
    return b.finish().macro("stage")


# ---- the block ------------------------------------------------------------------
PORTS = ["VDD", "VSS", "VCTRL", "B0", "B1", "B2", "B3", "B4", "IB_VCO", "P1", "P2", "P3"]

# band legs: (band fingers, leg resistor w, fine fingers, fine resistor w, switch fingers)
LEGS = [(34, 3.091, 60, 7.5, 10), (10, 0.9091, 8, 1.0, 2), (21, 1.909, 16, 2.0, 4),
        (43, 3.909, 32, 4.0, 8), (90, 8.182, 68, 8.5, 16), (190, 17.27, 142, 17.75, 32)]


def vco():
    top = Block("vco", PORTS)
    top.row([cap_array()], order=["VDD", "PF"])
    res = [Res("XRF", 0.5, 1540.0, "PR", "PF", segments=29),
           Res("XRT1", 0.5, 408.0, "VDD", "ST", segments=9),
           Res("XRG3", 0.5, 40.7, "VDD", "SG"), Res("XRG", 0.5, 11.0, "GA", "VSS"),
           Res("XRR", 1.909, 7.4, "VDD", "SR"), Res("XFR1", 1.0, 3.385, "SF", "VSS"),
           Res("XFR2", 24.0, 13.6, "VDD", "SD")]
    for k, (_, rb, _, rl, _) in enumerate(LEGS):
        res.append(Res("XRB%d" % k, rb, 7.4, "VDD", "SB%d" % k))
        res.append(Res("XRL%d" % k, rl, 13.6, "VDD", "SL%d" % k))
    top.row(res, gap=1.0, order=["VDD", "VSS"])
    top.row([Mos("XMD", "n", 732.0, 1.0, 183, "NSUM", "NSUM", "ND")], order=["VSS", "ND", "NSUM"])
    top.row([Mos("XMD2", "n", 732.0, 1.0, 183, "ND", "NSUM", "ND3")], order=["VSS", "ND", "ND3", "NSUM"])
    top.row([Mos("XMD3", "n", 732.0, 1.0, 183, "ND3", "NSUM", "VSS")], order=["VSS", "ND3", "NSUM"])
    nrow = [Mos("XMI1", "n", 56.0, 4.0, 28, "PR", "IB_VCO", "VSS"),
            Mos("XMI0", "n", 10.0, 4.0, 5, "IB_VCO", "IB_VCO", "VSS"),
            Mos("XMG1", "n", 20.0, 2.0, 10, "GB", "GA", "VSS"),
            Mos("XMG2", "n", 40.0, 1.0, 10, "PR", "GB", "GA"),
            Mos("XFM1", "n", 80.0, 0.5, 20, "NF", "VCTRL", "SF"),
            Mos("XMT2", "n", 20.0, 10.0, 2, "VSS", "TM", "VSS"),
            Mos("XMT4", "n", 0.5, 0.13, 1, "TMB", "TM", "VSS"),
            Mos("XMBN", "n", 8.0, 0.13, 4, "PF", "TMB", "PR")]
    for k in range(5):
        nrow.append(Mos("XIB%d.XMN" % k, "n", 0.5, 0.13, 1, "BB%d" % k, "B%d" % k, "VSS"))
    top.row(nrow, order=["VSS"])
    # Band legs, common centroid: each leg in four pieces, two in each row, placed
    # mirror-wise about the rows' centre and in the opposite order in the second
    # row, so that every leg's centre is the centre of both rows.
    quarters = []
    for k, (n, _, _, _, _) in enumerate(LEGS):
        a = -(-n // 4)
        b = (n - 2 * a) // 2
        quarters.append((a, a, b, n - 2 * a - b))
    def leg(kind, gate, source, k, piece, n):
        """A piece of n fingers of band leg (XML) or fine leg (XFL) k."""
        return Mos("X%s%d%s" % (kind, k, piece), "p", 1.5 * n, 1.0, n, "NL%d" % k, gate,
                   "%s%d" % (source, k))
    def band(k, piece, n):
        return leg("ML", "PF", "SB", k, piece, n)
    def fine(k, piece, n):
        return leg("FL", "NF", "SL", k, piece, n)
    order = list(range(len(LEGS)))
    band_nets = ["VDD", "PF"] + ["NL%d" % k for k in order] + ["SB%d" % k for k in order]
    top.row([band(k, "a", quarters[k][0]) for k in reversed(order)] +
            [band(k, "b", quarters[k][1]) for k in order], order=band_nets, gap=1.0)
    top.row([band(k, "c", quarters[k][2]) for k in order] +
            [band(k, "d", quarters[k][3]) for k in reversed(order)], order=band_nets, gap=1.0)
    # fine legs, common centroid in two rows as the band legs
    fquarters = []
    for k, (_, _, n, _, _) in enumerate(LEGS):
        a = -(-n // 4)
        b = (n - 2 * a) // 2
        fquarters.append((a, a, b, n - 2 * a - b))
    fine_nets = ["VDD", "NF"] + ["NL%d" % k for k in order] + ["SL%d" % k for k in order]
    top.row([fine(k, "a", fquarters[k][0]) for k in reversed(order)] +
            [fine(k, "b", fquarters[k][1]) for k in order], order=fine_nets, gap=1.0)
    top.row([fine(k, "c", fquarters[k][2]) for k in order] +
            [fine(k, "d", fquarters[k][3]) for k in reversed(order)], order=fine_nets, gap=1.0)
    # the fine diode, as long as a leg row, in a row of its own
    top.row([Mos("XFM2", "p", 288.0, 1.0, 192, "NF", "NF", "SD")], order=["VDD", "SD", "NF"])
    prow = []
    for k in range(6):
        prow.append(Mos("XMS%d" % k, "p", 4.0 * LEGS[k][4], 0.13, LEGS[k][4], "NSUM",
                        "VSS" if k == 0 else "BB%d" % (k - 1), "NL%d" % k))
    prow += [Mos("XMR", "p", 31.5, 1.0, 21, "PR", "PR", "SR"),
             Mos("XMG3", "p", 1.5, 1.0, 1, "GB", "PR", "SG"),
             Mos("XMT1", "p", 1.5, 10.0, 1, "TM", "PR", "ST"),
             Mos("XMT3", "p", 1.0, 0.13, 1, "TMB", "TM", "VDD"),
             Mos("XMBP", "p", 16.0, 0.13, 8, "PF", "TM", "PR")]
    for k in range(5):
        prow.append(Mos("XIB%d.XMP" % k, "p", 1.0, 0.13, 1, "BB%d" % k, "B%d" % k, "VDD"))
    top.row(prow, order=["VDD"])
    st = stage()
    x0 = max(0.0, top.xmax - 3 * (st.width + 2.0) - 2.0)
    ring = [Macro("XST%d" % k, st.cell, [(n, x) for n, x in st.terms], st.width, st.top)
            for k in range(3)]
    # rename each stage's ports to the ring's nets
    nets = [("P3", "P1"), ("P1", "P2"), ("P2", "P3")]
    for m, (i, o) in zip(ring, nets):
        m.terms = [({"IN": i, "OUT": o, "BN": "NSUM"}.get(n, n), x) for n, x in m.terms]
    top.row(ring, x0=x0, order=["VSS", "P1", "P2", "P3", "NSUM", "VDD"],
            span={"P1": x0, "P2": x0, "P3": x0}, pitch=2.4)
    return top.finish()


def render(path, gds):
    """The whole cell in the kit's layer colours, 1000 pixels square."""
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", "").split(":")[0], "tech", "sg13g2.lyp")
    if not os.path.exists(lyp):
        raise SystemExit("vco.py: no layer colours at %s; set KLAYOUT_PATH to the kit's "
                         "libs.tech/klayout" % lyp)
    lv = pya.LayoutView()
    lv.load_layout(gds, 0)
    lv.load_layer_props(lyp)
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(path, 1000, 1000)


# klayout -r runs this file as a script; -rd gds=... and -rd png=... set the globals
OUT = globals().get("gds", "build/gds/vco.gds")
BLOCK = vco()
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print("vco: %.1f um x %.1f um, written to %s" % (BLOCK.width, BLOCK.top, OUT))
if globals().get("png"):
    render(png, OUT)
    print("vco: picture in %s" % png)
