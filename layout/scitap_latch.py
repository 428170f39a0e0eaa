import argparse
import sys
from pathlib import Path

import klayout.db as db

from draw import CUT, IMPLANT, SD_END, TRACK, VT_ENCL, Pen, mid

# the core about y = 0: the lower half mirrors the upper with x and y sides
# exchanged (cross-quads: A B above, B A below)

# y levels above the axis (um)
Y_PQ = 0.45                 # p and q tracks
Y_XO = 1.00                 # x and y tracks (core), outa and outb tracks (latch)
Y_C = 0.55                  # contacts of the SR inverters' gates, under the outa/outb tracks
MI_BOT = 1.40               # copies, their first row
GATE_T = 3.45               # contacts of the L=4 gates, between copies and diodes
MD_BOT = 3.80               # diodes
DUMMY_CT = 6.12             # contacts of the L=4 dummies
CLAMP_CT = 2.20             # contact of the pd clamp's gate
N_BOT = 1.40                # nfet rows of latch and logic
G1, G2 = 2.75, 3.20         # contact levels between the nfet and pfet rows
WELL = 3.30                 # nwell edge
P_BOT = 3.55                # pfet rows
QB = 3.75                   # qb track of the SR, over its pfets
EN = 5.90                   # en track above the pfets
Y_VDD = 6.45                # vdda rail and ntap
WELL_TOP = 6.80
Y_VSS = 7.25                # vssa rail and ptap
TOP = 7.55

# device sizes as in spice/scitap_latch.sp
L_IN = 4.0                  # MDx/MDy, MIx/MIy
MD_W = 2.0                  # two fingers: W=4
MI_W = {"x": 1.70, "y": 1.71}   # two fingers: W=3.4 (MIx), W=3.42 (MIy: 3.417 on the 5 nm grid)
LATCH = (1.0, 0.5)          # MNa/MNb, MPa/MPb: two fingers of W=1, L=0.5

# x places (um)
X_VSS_L = 0.30              # vssa strap, left edge
XC = 1.30                   # pd clamps MCx, MCy
X_PDI_L = 0.85              # pdi down to the clamps
X1 = 2.30                   # L=4 islands: dummy and finger, left
X1R = X1 + 8.88 + 0.40      # finger and dummy, right
X2 = 21.40                  # latch cross-quad
XW = 21.00                  # nwell and psdm start
X3 = 26.40                  # precharge pfets MRp/MRq, MRa/MRb
XI = 29.20                  # SR input inverters MPia/MNia, MPib/MNib
XS = 30.45                  # MNset, MNrst
XG = [32.00, 33.40]         # pd receiver, pdi inverter
X_PDI = 34.10               # pdi down to MNpdr and the axis
X_QS = 31.50                # qs down to its track
XNOR = 34.90                # NOR2 (clk, pdi), its first gate
XB = [37.20, 38.70]         # precharge buffers
XK = [32.00, 35.50, 37.20]  # SR keepers k1, k2 and the output inverter
X_EN = 39.70                # en strap between the halves
X_VDD_R = 40.40             # vdda strap
X_VSS_R = 41.10             # vssa strap
X_END = 41.50

# the half whose axis-crossing stubs are li (the other's are metal 2), at the
# L=4 fingers and clamps (x/y), copies and latch sources (p/q), latch drains
# and SR inverters (outa/outb): each net crosses once in each layer, and x's
# and p's stubs lie in different layers, as do y's and q's
LONG_LI = {"xy": 1, "xy_clamp": -1, "pq": -1, "pq_latch": 1, "oo": -1, "oo_sr": 1}


class Half:
    """A Pen seen from one half: y as drawn above the axis, mirrored for s = -1."""

    def __init__(self, pen, s):
        self.pen, self.s = pen, s

    def box(self, layer, x1, y1, x2, y2):
        self.pen.box(layer, x1, self.s * y1, x2, self.s * y2)

    def mark(self, kind, x1, y1, x2, y2):
        a, b = sorted((self.s * y1, self.s * y2))
        self.pen.mark(kind, min(x1, x2), a, max(x1, x2), b)

    def licon(self, x, y):
        self.pen.licon(x, self.s * y)

    def mcon(self, x, y):
        self.pen.mcon(x, self.s * y)

    def via(self, x, y):
        self.pen.via(x, self.s * y)

    def via2(self, x, y):
        self.pen.via2(x, self.s * y)

    def poly_contact(self, x, y, along):
        self.pen.poly_contact(x, self.s * y, along)

    def label(self, metal, text, x, y):
        self.pen.label(metal, text, x, self.s * y)

    def fingers(self, kind, x0, y0, w, lengths):
        gates, strips = self.pen.fingers(kind, x0, y0 if self.s > 0 else -y0 - w, w, lengths)
        if self.s < 0:
            strips = [(x1, -y2, x2, -y1) for x1, y1, x2, y2 in strips]
        return gates, strips

    # wires
    def col(self, strip, y, cut=True):
        """A strip's li stretched to y, with an mcon there."""
        self.box("li", strip[0], min(strip[1], y - 0.085), strip[2], max(strip[3], y + 0.085))
        if cut:
            self.mcon(mid(strip), y)

    def li(self, x1, y1, x2, y2):
        self.box("li", x1, y1, x2, y2)

    def m1(self, x1, x2, y, width=TRACK):
        self.box("m1", x1, y - width / 2, x2, y + width / 2)

    def m2(self, x, y1, y2, width=0.2):
        self.box("m2", x - width / 2, y1, x + width / 2, y2)

    def pad(self, x, y):
        """An mcon with its metal-1 pad."""
        self.mcon(x, y)
        self.box("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def up(self, x, y):
        """li to metal 2."""
        self.mcon(x, y)
        self.via(x, y)

    def cross(self, x, y1, y2, in_li, strip=None):
        """An axis-crossing stub from y1 to the track at y2, in li or in metal 2."""
        if in_li:
            if strip:
                self.col(strip, y2)
            else:
                self.li(x - 0.085, min(y1, y2) - 0.085, x + 0.085, max(y1, y2) + 0.085)
                self.mcon(x, y2)
        else:
            self.up(x, y1)
            self.m2(x, y2, y1)
            self.via(x, y2)


def gate_contact(h, xg, level, side=-1, along="x", wide=0, reach=0.25):
    """A contact beside a gate in the gap, on the given side; a wide pfet
    gate comes down to it at its own width."""
    xc = xg + reach * side
    h.box("poly", min(xg, xc) - 0.075, level - 0.135, max(xg, xc) + 0.075, level + 0.135)
    if wide:
        h.box("poly", xg - wide / 2, level - 0.135, xg + wide / 2, P_BOT)
    h.poly_contact(xc, level, along)
    return xc


def column(h, xg, pdev, ndev, supply=Y_VDD):
    """P over N on one gate at xg: sources left (to the rails, or the pfet's
    to the track at supply), drains right, joined through the gap."""
    (pk, wp, lp), (nk, wn, ln) = pdev, ndev
    _, ps = h.fingers(pk, xg - lp / 2 - SD_END, P_BOT, wp, [lp])
    _, ns = h.fingers(nk, xg - ln / 2 - SD_END, N_BOT, wn, [ln])
    lg = min(lp, ln)
    h.box("poly", xg - lg / 2, N_BOT + wn, xg + lg / 2, P_BOT)
    x1, x2 = min(ps[1][0], ns[1][0]), max(ps[1][2], ns[1][2])
    h.li(x1, ns[1][3] - 0.1, x2, ps[1][1] + 0.1)
    h.col(ps[0], supply, cut=supply != Y_VDD)
    h.col(ns[0], 0)
    return {"xg": xg, "out": (x1, x2), "xo": (x1 + x2) / 2, "p": ps, "n": ns}


def core(h, s):
    """MDx/MDy and MIx/MIy, one quadrant each side of the middle, and one pd
    clamp.  Above the axis: x side left, y side right; the clamp above is
    MCy, across the axis, and MCx below."""
    wl, wr = (MI_W["x"], MI_W["y"]) if s > 0 else (MI_W["y"], MI_W["x"])
    # clamp MCy (MCx below): y | pdi | vssa
    cg, cs = h.fingers("nfet", XC, N_BOT, 0.42, [0.15])
    h.cross(mid(cs[0]), N_BOT + 0.21, -Y_XO, LONG_LI["xy_clamp"] == s, cs[0])
    h.col(cs[1], Y_VSS, cut=False)
    xp = mid(cs[0])
    h.box("poly", cg[0][0], N_BOT + 0.42, cg[0][1], CLAMP_CT + 0.135)
    h.box("poly", xp - 0.135, CLAMP_CT - 0.165, cg[0][1], CLAMP_CT + 0.165)
    h.poly_contact(xp, CLAMP_CT, along="y")
    h.mcon(xp, CLAMP_CT)
    h.m1(X_PDI_L - 0.16, xp + 0.145, CLAMP_CT, 0.32)
    h.via(X_PDI_L, CLAMP_CT)
    h.m2(X_PDI_L, 0, CLAMP_CT)
    # copies (MI) and diodes (MD): vssa | dummy | vssa | finger | drain, and its mirror
    gl, sl = h.fingers("nfet", X1, MI_BOT, wl, [L_IN, L_IN])
    gr, sr = h.fingers("nfet", X1R, MI_BOT, wr, [L_IN, L_IN])
    gdl, sdl = h.fingers("nfet", X1, MD_BOT, MD_W, [L_IN, L_IN])
    gdr, sdr = h.fingers("nfet", X1R, MD_BOT, MD_W, [L_IN, L_IN])
    # one poly a finger through both rows
    for (g1, g2), w in [(g, wl) for g in gl] + [(g, wr) for g in gr]:
        h.box("poly", g1, MI_BOT + w, g2, MD_BOT)
    # sources and dummies on vssa, up to the rail
    for strip in (sl[0], sl[1], sr[1], sr[2]):
        h.li(strip[0], strip[1], strip[2], Y_VSS)
    for (g1, g2), toward in ((gdl[0], sdl[1]), (gdr[1], sdr[1])):
        xd = g2 - 0.30 if mid(toward) > g2 else g1 + 0.30
        h.box("poly", xd - 0.165, MD_BOT + MD_W, xd + 0.165, DUMMY_CT)
        h.poly_contact(xd, DUMMY_CT, along="x")
        h.li(min(xd, mid(toward)), DUMMY_CT - 0.085, max(xd, mid(toward)), DUMMY_CT + 0.085)
    # finger contacts in the gap, joined to the diode's drain (gate = drain)
    xcl, xcr = gl[1][1] - 0.40, gr[0][0] + 0.40
    for xc, drain in ((xcl, sdl[2]), (xcr, sdr[0])):
        h.poly_contact(xc, GATE_T, along="x")
        h.li(drain[0], GATE_T - 0.085, drain[2], drain[1])
        h.li(min(xc, mid(drain)), GATE_T - 0.085, max(xc, mid(drain)), GATE_T + 0.085)
    # gates to the tracks: left finger to the near track, right finger across the axis
    h.li(xcl - 0.085, Y_XO - 0.085, xcl + 0.085, GATE_T)
    h.mcon(xcl, Y_XO)
    h.cross(xcr, GATE_T, -Y_XO, LONG_LI["xy"] == s)
    # copies' drains: left to the near track, right across the axis
    h.col(sl[2], Y_PQ)
    h.cross(mid(sr[0]), MI_BOT + 0.30, -Y_PQ, LONG_LI["pq"] == s, sr[0])
    # tracks: x (y below) to the left edge, p (q below) on to the latch
    h.m1(0.10, xcr + 0.16, Y_XO)
    h.m1(mid(sl[2]) - 0.145, X3 + 0.35, Y_PQ)
    h.label("m1", "x" if s > 0 else "y", 0.15, Y_XO)
    h.label("m1", "p" if s > 0 else "q", mid(sl[2]), Y_PQ)
    return {"x_end": X1R + 8.88}


def latch(h, s):
    """MNa/MNb under MPa/MPb, one finger a quadrant.  Above the axis: a (outa
    drains, gate outb, source p) left, b right."""
    pg1, ps1 = h.fingers("pfet", X2, P_BOT, LATCH[0], [LATCH[1], LATCH[1]])         # vdda | dummy | vdda | a | outa
    ng1, ns1 = h.fingers("nfet", X2 + 0.80, N_BOT, LATCH[0], [LATCH[1]])            # p | a | outa
    pg2, ps2 = h.fingers("pfet", X2 + 2.28, P_BOT, LATCH[0], [LATCH[1], LATCH[1]])  # outb | b | vdda | dummy | vdda
    ng2, ns2 = h.fingers("nfet", X2 + 2.28, N_BOT, LATCH[0], [LATCH[1]])            # outb | b | q
    top = N_BOT + LATCH[0]
    for g1, g2 in (pg1[1], pg2[0]):
        h.box("poly", g1, top, g2, P_BOT)
    # drains through the gap
    for n, p in ((ns1[1], ps1[2]), (ns2[0], ps2[0])):
        h.li(n[0], n[3], n[2], p[1])
    xa, xb = (ng1[0][0] + ng1[0][1]) / 2, (ng2[0][0] + ng2[0][1]) / 2
    xoa, xob = mid(ns1[1]), mid(ns2[0])
    # cross-coupling: a's gate to outb's drains at G1, b's gate to outa's at G2
    h.poly_contact(xa, G1, along="y")
    h.mcon(xa, G1)
    h.mcon(xob, G1)
    h.m1(xa - 0.145, xob + 0.145, G1)
    h.poly_contact(xb, G2, along="y")
    h.mcon(xb, G2)
    h.mcon(xoa, G2)
    h.m1(xoa - 0.145, xb + 0.145, G2)
    # sources and drains to the tracks
    h.col(ns1[0], Y_PQ)
    h.col(ns1[1], Y_XO)
    h.cross(mid(ns2[1]), N_BOT + 0.30, -Y_PQ, LONG_LI["pq_latch"] == s, ns2[1])
    h.cross(xob, N_BOT + 0.30, -Y_XO, LONG_LI["oo"] == s, ns2[0])
    h.m1(xoa - 0.145, XI + 0.70 + 0.16, Y_XO)
    h.label("m1", "outa" if s > 0 else "outb", xoa, Y_XO)
    # pfets' sources and dummies on vdda
    for strip in (ps1[0], ps1[1], ps2[1], ps2[2]):
        h.col(strip, Y_VDD, cut=False)
    for (g1, g2), toward in ((pg1[0], ps1[1]), (pg2[1], ps2[1])):
        xd = (g1 + g2) / 2
        h.box("poly", g1, P_BOT + LATCH[0], g2, P_BOT + LATCH[0] + 0.35 + 0.135)
        h.poly_contact(xd, P_BOT + LATCH[0] + 0.35, along="y")
        h.li(min(xd, mid(toward)), P_BOT + LATCH[0] + 0.265, max(xd, mid(toward)), P_BOT + LATCH[0] + 0.435)
    # nfet dummies, in islands of their own on vssa
    for x0 in (X2 - 0.55, X2 + 3.63):
        dg, ds = h.fingers("nfet", x0, N_BOT, LATCH[0], [LATCH[1]])
        xd = (dg[0][0] + dg[0][1]) / 2
        for strip in ds:
            h.col(strip, 0)
        h.box("poly", dg[0][0], top, dg[0][1], G1 + 0.165)
        h.poly_contact(xd, G1, along="y")
        h.li(ds[1][0], ds[1][1], ds[1][2], G1 + 0.085)
        h.li(xd, G1 - 0.085, mid(ds[1]), G1 + 0.085)


def precharge(h, s):
    """MRp and MRa (MRq and MRb below) on en, and an SR input inverter with
    the nfet it drives: above the axis the inverter reads outb across it and
    drives MNrst (sb, qs); below, outa and MNset (sa, qb)."""
    rg, rs = h.fingers("pfet", X3, P_BOT, 0.5, [0.15])         # p | en | vdda; W=0.5: p within 90 mV of vdda
    ag, as_ = h.fingers("pfet", X3 + 1.10, P_BOT, 0.42, [0.15])  # outa | en | vdda; minimum
    h.col(rs[0], Y_PQ)
    h.col(as_[0], Y_XO)
    for (g1, g2), w, src in ((rg[0], 0.5, rs[1]), (ag[0], 0.42, as_[1])):
        h.box("poly", g1, P_BOT + w, g2, EN)
        xc = gate_contact(h, (g1 + g2) / 2, EN)
        h.mcon(xc, EN)
        h.col(src, Y_VDD, cut=False)
    inv = column(h, XI, ("pfet", 0.84, 0.15), ("nfet", 0.42, 0.15), supply=EN)   # standard pfet, source on en
    # its gate under the near track, to the far one across the axis; the two
    # halves' contacts sit apart, so that their stubs don't meet
    h.box("poly", XI - 0.075, Y_C - 0.135, XI + 0.075, N_BOT)
    xc = gate_contact(h, XI, Y_C, side=1, reach=0.25 if s > 0 else 0.70)
    h.cross(xc, Y_C, -Y_XO, LONG_LI["oo_sr"] == s)
    # sb (sa) to MNrst's (MNset's) gate at G2
    h.mcon(inv["xo"], G2)
    sg, ss = h.fingers("nfet", XS, N_BOT, 1.0, [0.15])          # vssa | sb | qs (vssa | sa | qb below); W=1
    xg = (sg[0][0] + sg[0][1]) / 2
    h.box("poly", sg[0][0], N_BOT + 1.0, sg[0][1], G2)
    h.poly_contact(xg, G2, along="y")
    h.mcon(xg, G2)
    h.m1(inv["xo"] - 0.145, xg + 0.145, G2)
    h.col(ss[0], 0)
    h.label("m1", "sb" if s > 0 else "sa", inv["xo"], G2)
    h.m1(rg[0][0] - 0.45, X_EN + 0.16, EN)
    return ss[1]


def receivers(pen):
    """Above the axis: pd receiver, pdi inverter, NOR2(clk, pdi), the two
    buffers of en."""
    h = Half(pen, 1)
    s1 = column(h, XG[0], ("pfet_hvt", 0.55, 0.5), ("nfet", 0.42, 0.15))
    s2 = column(h, XG[1], ("pfet", 0.42, 0.15), ("nfet", 0.42, 0.15))
    # pd from the top edge
    xc = gate_contact(h, XG[0], G2, wide=0.5)
    h.up(xc, G2)
    h.m2(xc, G2, TOP)
    h.label("m2", "pd", xc, TOP - 0.1)
    # pdb
    xc = gate_contact(h, XG[1], G1)
    h.li(s1["out"][0], G1 - 0.085, xc, G1 + 0.085)
    # NOR2: pfets in series (vdda | clk | nr1 | pdi | en0), nfets in parallel
    x1, x2 = XNOR, XNOR + 0.80
    _, ps = h.fingers("pfet_hvt", x1 - 0.25 - SD_END, P_BOT, 2.0, [0.5, 0.5])
    _, na = h.fingers("nfet", x1 - 0.075 - SD_END, N_BOT, 0.42, [0.15])      # vssa | clk | en0
    _, nb = h.fingers("nfet", x2 - 0.075 - SD_END, N_BOT, 0.42, [0.15])      # en0 | pdi | vssa
    h.box("diff", x1 + 0.365, N_BOT, x2 - 0.365, N_BOT + 0.42)
    h.mark("nfet", x1 + 0.365, N_BOT, x2 - 0.365, N_BOT + 0.42)
    h.li(na[1][0], na[1][1], nb[0][2], na[1][3])
    for xg in (x1, x2):
        h.box("poly", xg - 0.075, N_BOT + 0.42, xg + 0.075, P_BOT)
    h.col(ps[0], Y_VDD, cut=False)
    h.col(na[0], 0)
    h.col(nb[1], 0)
    xe = (x1 + x2) / 2
    h.li(xe - 0.085, N_BOT + 0.3, xe + 0.085, G2 + 0.085)
    h.li(ps[2][0], G2 - 0.085, ps[2][2], ps[2][1])
    # clk from the top edge
    xc = gate_contact(h, x1, G2, wide=0.5)
    h.up(xc, G2)
    h.m2(xc, G2, TOP)
    h.label("m2", "clk", xc, TOP - 0.1)
    # pdi: the inverter's out to the NOR at G1, and down to the axis and MNpdr
    xc = gate_contact(h, x2, G1, side=1)
    h.mcon(xc, G1)
    h.mcon(s2["xo"], G1)
    h.m1(s2["xo"] - 0.145, xc + 0.145, G1)
    h.via(X_PDI, G1)
    # en0 at G2, enb at G1, en up to its track
    b1 = column(h, XB[0], ("pfet", 0.42, 0.15), ("nfet", 0.84, 0.15))    # skewed: en0 rises slowly
    b2 = column(h, XB[1], ("pfet_hvt", 2.0, 0.15), ("nfet", 1.0, 0.15))
    xc = gate_contact(h, XB[0], G2)
    h.li(xe - 0.085, G2 - 0.085, xc, G2 + 0.085)
    xc = gate_contact(h, XB[1], G1)
    h.li(b1["out"][0], G1 - 0.085, xc, G1 + 0.085)
    h.col(b2["p"][1], EN)
    h.label("m1", "en", X_EN, EN)


def keepers(pen, qb_strip):
    """Below the axis: MNpdr, the SR's keepers and the output inverter; qs on
    G1 (MNrst's drain comes down across the axis), qb over the pfets."""
    h = Half(pen, -1)
    k1 = column(h, XK[0], ("pfet_hvt", 0.75, 0.15), ("nfet", 0.42, 0.15))   # qb -> qs
    k2 = column(h, XK[1], ("pfet", 0.75, 0.15), ("nfet", 0.42, 0.15))       # qs -> qb; standard: on in pd
    out = column(h, XK[2], ("pfet_hvt", 2.4, 0.15), ("nfet", 1.2, 0.15))    # qb -> dec; pfet to 5.95, under the tap
    pg, ps = h.fingers("nfet", X_PDI - 0.25 - 0.075 - SD_END, N_BOT, 0.42, [0.15])  # qs | pdi | vssa
    xg = (pg[0][0] + pg[0][1]) / 2
    h.box("poly", pg[0][0], N_BOT + 0.42, pg[0][1], G2)
    xc = gate_contact(h, xg, G2, side=1)
    h.pad(xc, G2)
    h.col(ps[1], 0)
    # qs: MNrst's and MNpdr's drains, k1's out, k2's in
    h.via(X_QS, G1)
    h.col(ps[0], G1)
    h.mcon(k1["xo"], G1)
    xc = gate_contact(h, XK[1], G1)
    h.mcon(xc, G1)
    h.m1(X_QS - 0.16, xc + 0.145, G1)
    # qb: MNset's drain, k2's out, k1's and the output's ins
    h.mcon(mid(k2["p"][1]), QB)
    for x in (XK[0], XK[2]):
        xc = gate_contact(h, x, G2)
        h.pad(xc, G2)
        h.box("m1", xc - 0.115, G2, xc + 0.115, QB)
    xq = mid(qb_strip)
    h.up(xq, N_BOT + 0.30)
    h.m2(xq, N_BOT + 0.30, QB)
    h.via(xq, QB)
    h.m1(xq - 0.16, XK[2] - 0.25 + 0.145, QB)
    # dec to the bottom edge
    h.up(out["xo"], G1)
    h.m2(out["xo"], G1, TOP)
    h.label("m2", "dec", out["xo"], TOP - 0.1)
    h.label("m1", "qs", X_QS, G1)
    h.label("m1", "qb", xq, QB)


def rails(pen, x_end):
    """Supply rails and taps at both edges, the axis rail, the straps, the pdi
    line on metal 3."""
    for s in (1, -1):
        h = Half(pen, s)
        # vssa: ptap across the block
        h.box("tap", 0.2, Y_VSS - 0.15, x_end - 0.2, Y_VSS + 0.15)
        h.li(0, Y_VSS - 0.085, x_end, Y_VSS + 0.085)
        h.m1(0, x_end, Y_VSS, 0.5)
        for i in range(int((x_end - 0.64 + 0.17) / 0.34)):
            h.licon(0.32 + 0.34 * i + CUT / 2, Y_VSS)
        for i in range(int((x_end - 0.2) / 0.38)):
            h.mcon(0.2 + 0.38 * i + CUT / 2, Y_VSS)
        # vdda: ntap over the latch and logic
        x0 = XW + 0.2
        h.box("tap", x0, Y_VDD - 0.15, x_end - 0.2, Y_VDD + 0.15)
        h.li(XW, Y_VDD - 0.085, x_end, Y_VDD + 0.085)
        h.m1(XW, x_end, Y_VDD, 0.4)
        for i in range(int((x_end - 0.2 - x0 - 0.64 + 0.17) / 0.34)):
            h.licon(x0 + 0.32 + 0.34 * i + CUT / 2, Y_VDD)
        for i in range(int((x_end - XW - 0.2) / 0.38)):
            h.mcon(XW + 0.2 + 0.38 * i + CUT / 2, Y_VDD)
        # straps
        for x, y in ((X_VSS_L, Y_VSS), (X_VSS_R, Y_VSS), (X_VDD_R, Y_VDD), (X_EN, EN)):
            h.via(x, y)
            h.m2(x, 0, y)
    pen.box("m1", XW - 0.3, -0.15, x_end, 0.15)
    pen.via(X_VSS_R, 0)
    # pdi on metal 3 along the axis
    pen.via2(X_PDI_L, 0)
    pen.via2(X_PDI, 0)
    pen.box("m3", X_PDI_L - 0.245, -0.15, X_PDI + 0.245, 0.15)


def masks(pen, x_end):
    """Implants in bands, the nwell over the pfet rows, hvtp and npc."""
    ptap = Y_VSS - 0.15 - IMPLANT
    ntap = Y_VDD - 0.15 - IMPLANT
    for s in (1, -1):
        h = Half(pen, s)
        h.box("psdm", 0, ptap, x_end, TOP)
        h.box("nsdm", XW, ntap, x_end, ptap)
        h.box("psdm", XW, WELL, x_end, ntap)
        h.box("nwell", XW, WELL, x_end, WELL_TOP)
    pen.box("nsdm", 0, -ptap, XW, ptap)
    pen.box("nsdm", XW, -WELL, x_end, WELL)
    pen.put("hvtp", pen.region("pfet_hvt", VT_ENCL, 0.38))
    pen.put("npc", pen.region("npc", 0, 0.27))


def draw(layout):
    pen = Pen(layout, "scitap_latch")
    for s in (1, -1):
        h = Half(pen, s)
        core(h, s)
        latch(h, s)
        strip = precharge(h, s)
        if s > 0:
            qs = strip
        else:
            qb = strip
    receivers(pen)
    keepers(pen, qb)
    # qs: MNrst's drain above the axis down to the qs track below it
    h = Half(pen, 1)
    h.up(mid(qs), N_BOT + 0.30)
    h.m2(mid(qs), -0.60, N_BOT + 0.30)
    h.box("m2", mid(qs) - 0.1, -0.70, X_QS + 0.1, -0.50)
    h.m2(X_QS, -G1, -0.60)
    h.m2(X_PDI, -G2, G1)
    Half(pen, -1).via(X_PDI, G2)
    rails(pen, X_END)
    masks(pen, X_END)
    pen.label("m1", "vdda", XW + 0.3, Y_VDD)
    pen.label("m1", "vssa", 0.2, Y_VSS)
    pen.label("m3", "pdi", X_PDI, 0)
    return pen


def main(argv=None):
    ap = argparse.ArgumentParser(description="draw scitap_latch")
    ap.add_argument("out")
    args = ap.parse_args(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    pen = draw(layout)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    box = pen.cell.dbbox()
    print(f"latch {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
