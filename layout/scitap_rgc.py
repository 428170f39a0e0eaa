import argparse
import collections
import sys
from pathlib import Path

import klayout.db as db

from draw import CUT, ENDCAP, PC_PDIFF, PITCH, RAIL, SD_END, SD_MID, TRACK, Pen, mid

# device sizes as in spice/scitap_rgc.sp; main side left of x = 0, the
# replica its mirror image, the matched pairs and I_B row across the axis
PU = (4.0, 1.0)           # XPu, XPur: I_B units, W, L
PC = (2.0, 0.5)           # XPc, XPcr: their cascodes
GROUPS = 20               # I_B: two units a group (one drain strip), main and replica groups alternate
CG = (10.0, 0.35)         # XMcg, XMs and replicas: one finger of each in an island, two islands a side
# fingers keep the schematic device's model bin (pfet W >= 7 um for W = 20)
ISLAND = 2.2              # their pitch
BOOST = (4.0, 0.5)        # XMb1, XMb1r: one finger each, beside the axis
PUSH = (4.8, 0.18)        # XMp: one finger
CUTP = (10.0, 0.15)       # XMpe: two fingers, hvt
Q1 = (2.0, 0.5)           # XMq1
Q2 = (3.0, 0.35)          # XMq2
SMALL_P = (0.42, 0.15)    # XMg1u, XMpd1 (hvt), XMpd2
SMALL_N = (0.42, 0.35)    # XMsd, XMnd1, XMnd2
SINK = (2.0, 1.0, 1.0)    # W of XMbs, XMis, XMqs; their L is 2, the pd cuts' 0.15
N_GAP = 0.75              # between N columns: a poly contact fits
R1_SEG = 31.0             # XR1, XR1r: two segments of 31 um each
RZ = 4.0                  # Rz, Rzr
CAP = 10.0                # Cc, Ccr: capm side
BAR = PC_PDIFF + CUT / 2 + 0.08   # a diffusion edge to its gates' contact row, clear of a strip's li
LANES = {"vdda": -11.4, "wire": -12.0, "g1": -12.6, "s": -13.2}   # metal-2 risers, main side
REPLICA = {"wire": "wr", "x": "y", "g1": "g1r", "s": "sr", "ps": "psr", "sz": "szr"}


class Half(Pen):
    """The same cell seen through a mirror: x -> sx * x."""

    def __init__(self, pen, sx):
        self.layout, self.cell, self.found, self.sx = pen.layout, pen.cell, pen.found, sx

    def box(self, layer, x1, y1, x2, y2):
        super().box(layer, self.sx * x1, y1, self.sx * x2, y2)

    def mark(self, kind, x1, y1, x2, y2):
        super().mark(kind, min(self.sx * x1, self.sx * x2), y1, max(self.sx * x1, self.sx * x2), y2)


def width(lengths):
    return 2 * SD_END + SD_MID * (len(lengths) - 1) + sum(lengths)


class Rgc:
    """The stage in one cell, drawn from the top: vdda rail, I_B units and
    cascodes, the common gates and comparators, the boosters, a second vdda
    rail, the pushes and small pfets, the N sinks, the vssa rail and the
    poly resistors; the MIM capacitors at the sides."""

    def __init__(self, layout):
        self.pen = Pen(layout, "scitap_rgc")
        self.ends = collections.defaultdict(list)    # (net, y): x of contacts on an m1 track
        self.r_risers = []                            # (net, x, y): resistor heads' vias
        self.runs = []                                # (net, x, y1, y2): li taken to tracks
        self.y = self.plan()
        self.ib_row()
        self.cg_row()
        self.boost_row()
        self.p3_row()
        self.n_row()
        self.resistors()
        self.caps()
        self.risers()
        self.rails()
        self.tracks()
        self.check_runs()
        self.masks()
        self.ports()

    @staticmethod
    def plan():
        y = {"vdda_top": 0.0}
        y["vbp"] = -0.55
        y["pu_top"] = y["vbp"] - BAR
        y["pu"] = y["pu_top"] - PU[0]
        y["pi"] = y["pu"] - 0.35
        y["pir"] = y["pi"] - PITCH
        y["vcp"] = y["pir"] - 0.5
        y["pc_top"] = y["vcp"] - BAR
        y["pc"] = y["pc_top"] - PC[0]
        y["wire_b"] = y["pc"] - 0.4                   # channel B: the wire tracks and a vdda track
        y["wr_b"] = y["wire_b"] - PITCH
        y["vdda_b"] = y["wr_b"] - PITCH
        y["cg_top"] = y["vdda_b"] - 0.4
        y["cg"] = y["cg_top"] - CG[0]
        y["cg_bar"] = y["cg"] - BAR
        for i, net in enumerate(("x", "y", "s_c", "sr_c", "g1_c", "g1r_c")):   # channel C
            y[net] = y["cg_bar"] - 0.45 - PITCH * i
        y["bo_top"] = y["g1r_c"] - 0.45
        y["bo"] = y["bo_top"] - BOOST[0]
        y["bo_bar"] = y["bo"] - BAR
        y["wire_d"] = y["bo_bar"] - 0.45              # channel D: the boosters' gates
        y["wr_d"] = y["wire_d"] - PITCH
        y["vdda_mid"] = y["wr_d"] - 0.5
        y["p3_top"] = y["vdda_mid"] - 0.55
        y["p3"] = y["p3_top"] - CUTP[0]
        y["p3_bar"] = y["p3"] - BAR
        for i, net in enumerate(("ps_e", "wire_e", "wq", "g1q_e", "g1_e", "pdb", "pdi", "pd", "s_e")):
            y[net] = y["p3_bar"] - 0.45 - PITCH * i       # channel E
        y["well"] = y["p3_bar"] - 0.25                    # nwell's lower edge
        y["n_top"] = y["s_e"] - 0.45
        y["n"] = y["n_top"] - (2 * SD_END + SD_MID + 2.0 + 0.15)
        y["vssa"] = y["n"] - 0.55
        y["r"] = y["vssa"] - 1.6                          # top resistor strip
        y["g1q_r"] = y["r"] - 4 * 0.85 - 0.5
        return y

    # --- helpers ---------------------------------------------------------------

    def hook(self, net, y, x):
        self.ends[(net, y)].append(x)

    def to_track(self, p, sx, strip, net, yt):
        """A contact strip stretched in li to an m1 track, with its mcon (one
        mcon where two of a net's strips meet the track side by side)."""
        y1, y2 = min(strip[1], yt - 0.085), max(strip[3], yt + 0.085)
        xm = mid(strip)
        p.box("li", xm - CUT / 2, y1, xm + CUT / 2, y2)      # a strip across a column: its middle only
        x = sx * xm
        self.runs.append((net, x, y1, y2))
        self.mcon_on(net, yt, x)

    def mcon_on(self, net, yt, x):
        """An mcon to a track, or li to a neighbour's of the same net."""
        near = [x0 for x0 in self.ends[(net, yt)] if abs(x0 - x) < 0.36]
        if near:
            self.pen.box("li", min(near[0], x) - 0.085, yt - 0.085, max(near[0], x) + 0.085, yt + 0.085)
            return
        self.pen.mcon(x, yt)
        self.hook(net, yt, x)

    def to_rail(self, p, strip, yr):
        p.box("li", strip[0], min(strip[1], yr - 0.085), strip[2], max(strip[3], yr + 0.085))

    def bar(self, p, gates, y0, yb):
        """Gates joined by poly at yb, beyond the diffusion edge y0."""
        for g1, g2 in gates:
            p.box("poly", g1, min(y0, yb), g2, max(y0, yb))
        p.box("poly", gates[0][0], yb - 0.165, gates[-1][1], yb + 0.165)

    def contact(self, p, sx, x, yb, net=None, yt=None):
        """A poly contact at (x, yb), its li taken to track yt."""
        p.poly_contact(x, yb, along="y")
        if net is not None:
            p.box("li", x - 0.085, min(yb, yt - 0.085), x + 0.085, max(yb, yt + 0.085))
            self.runs.append((net, sx * x, min(yb, yt - 0.085), max(yb, yt + 0.085)))
            self.mcon_on(net, yt, sx * x)

    def tie(self, p, strips, yb):
        """An li bar at yb across strips (a dummy's gate contact and its
        source and drain)."""
        p.box("li", strips[0][0], yb - 0.17, strips[-1][2], yb + 0.17)
        for s in strips:
            p.box("li", s[0], min(s[1], yb - 0.17), s[2], max(s[3], yb + 0.17))

    # --- I_B: 20 units and cascodes a side, interleaved -----------------------

    def ib_row(self):
        p, y = self.pen, self.y
        lengths = [PU[1]] * (2 * GROUPS + 2)           # a dummy gate at each end
        x0 = -width(lengths) / 2
        gates, st = p.fingers("pfet", x0, y["pu"], PU[0], lengths)
        self.ib_edge = x0
        for g1, g2 in gates:
            p.box("poly", g1, y["pu_top"], g2, y["vbp"] + 0.165)
        p.box("poly", gates[1][0], y["vbp"] - 0.165, gates[-2][1], y["vbp"] + 0.165)
        for g1, g2 in gates[1:-1]:
            xg = (g1 + g2) / 2
            p.poly_contact(xg, y["vbp"], along="y")
            p.mcon(xg, y["vbp"])
        for end in (0, -1):                            # dummies: gate, source and drain on vdda
            g1, g2 = gates[end]
            p.poly_contact((g1 + g2) / 2, y["vbp"], along="y")
            pair = (st[0], st[1]) if end == 0 else (st[-2], st[-1])
            self.tie(p, pair, y["vbp"])
        for i, strip in enumerate(st):
            if i % 2 == 0 and 0 < i < len(st) - 1:
                continue
            self.to_rail(p, strip, y["vdda_top"])
        for k in range(GROUPS):
            side = "main" if k % 2 == 0 else "rep"
            drain = st[2 * k + 2]
            xd = mid(drain)
            # the cascode island under the group's drain: wire | vcp | pi | vcp | wire
            cg, cs = p.fingers("pfet", xd - SD_MID / 2 - PC[1] - SD_END, y["pc"], PC[0], [PC[1]] * 2)
            self.bar(p, cg, y["pc_top"], y["vcp"])
            for g1, g2 in cg:
                p.poly_contact((g1 + g2) / 2, y["vcp"], along="y")
                p.mcon((g1 + g2) / 2, y["vcp"])
            p.box("li", drain[0], cs[1][3], drain[2], drain[1])
            pnet = "pi" if side == "main" else "pir"
            p.mcon(xd, y[pnet])
            self.hook(pnet, y[pnet], xd)
            wnet, wy = ("wire", y["wire_b"]) if side == "main" else ("wr", y["wr_b"])
            for s in (cs[0], cs[2]):
                self.to_track(p, 1, s, wnet, wy)
        # cascode dummies under the row's end sources
        for end in (0, -1):
            s = st[end]
            x = s[0] - 0.065 if end == 0 else s[2] + 0.065 - width([PC[1]])
            dg, ds = p.fingers("pfet", x, y["pc"], PC[0], [PC[1]])
            near = ds[0] if end == 0 else ds[-1]
            p.box("li", near[0], near[3], near[2], s[1])
            yb = y["pc"] - BAR
            self.bar(p, dg, y["pc"], yb)
            p.poly_contact((dg[0][0] + dg[0][1]) / 2, yb, along="y")
            self.tie(p, ds, yb)

    # --- common gates and comparators, XMcg/XMs with replicas -----------------

    def cg_row(self):
        p, y = self.pen, self.y
        L = CG[1]
        for pos in (-3, -2, -1, 1, 2, 3):
            xc = (abs(pos) - 0.5) * ISLAND * (1 if pos > 0 else -1)
            x0 = xc - width([L, L]) / 2
            if abs(pos) == 3:
                # dummy: gate, source and drain on vdda
                x0 = xc - width([L]) / 2
                g, st = p.fingers("pfet_lvt", x0, y["cg"], CG[0], [L])
                yb = y["cg_top"] + BAR
                self.bar(p, g, y["cg_top"], yb)
                p.poly_contact((g[0][0] + g[0][1]) / 2, yb, along="y")
                self.tie(p, st, yb)
                for s in st:
                    self.to_track(p, 1, s, "vdda", y["vdda_b"])
                continue
            main = (pos > 0 and pos % 2 == 1) or (pos < 0 and pos % 2 == 0)
            n = {k: (v if main else REPLICA.get(v, v)) for k, v in
                 {"w": "wire", "g": "g1", "d": "x", "c": "s"}.items()}
            g, st = p.fingers("pfet_lvt", x0, y["cg"], CG[0], [L, L])
            # right of the axis: s | g | w | g | x; left: mirrored
            left, right = (st[0], st[2]) if pos > 0 else (st[2], st[0])
            ywire = y["wire_b"] if main else y["wr_b"]
            self.to_track(p, 1, st[1], n["w"], ywire)
            self.to_track(p, 1, left, n["c"], y["s_c"] if main else y["sr_c"])
            self.to_track(p, 1, right, n["d"], y["x"] if main else y["y"])
            self.bar(p, g, y["cg"], y["cg_bar"])
            self.contact(p, 1, mid(st[1]), y["cg_bar"], n["g"], y["g1_c"] if main else y["g1r_c"])

    # --- boosters: XMb1 left of the axis, XMb1r its mirror; a dummy outside --

    def boost_row(self):
        y = self.y
        W, L = BOOST
        for sx in (1, -1):
            p = Half(self.pen, sx)
            n = (lambda v: v) if sx == 1 else (lambda v: REPLICA.get(v, v))
            # vdda | dummy | vdda | XMb1 | g1, g1 nearest the axis
            x0 = -0.2 - width([L, L])
            g, st = p.fingers("pfet_lvt", x0, y["bo"], W, [L, L])
            for s in st[:2]:
                self.to_rail(p, s, y["vdda_mid"])
            self.to_track(p, sx, st[2], n("g1"), y["g1_c"] if sx == 1 else y["g1r_c"])
            self.bar(p, [g[1]], y["bo"], y["bo_bar"])
            xg = mid(st[2])
            p.box("poly", g[1][0], y["bo_bar"] - 0.165, xg + 0.135, y["bo_bar"] + 0.165)
            self.contact(p, sx, xg, y["bo_bar"], n("wire"), y["wire_d"] if sx == 1 else y["wr_d"])
            self.bar(p, [g[0]], y["bo"], y["bo_bar"])
            p.poly_contact((g[0][0] + g[0][1]) / 2, y["bo_bar"], along="y")
            self.tie(p, st[:2], y["bo_bar"])

    # --- pushes, pd cuts, references and the pd receiver's pfets --------------

    def p3_row(self):
        y = self.y
        top = y["p3_top"]
        for sx in (1, -1):
            p = Half(self.pen, sx)
            n = (lambda v: v) if sx == 1 else (lambda v: REPLICA.get(v, v))
            # XMpe: vdda | pdi | ps | pdi | vdda, hvt, its gates contacted under the inner vdda strip
            W, L = CUTP
            x0 = -6.0
            g, st = p.fingers("pfet_hvt", x0, top - W, W, [L, L])
            for i in (0, 2):
                self.to_rail(p, st[i], y["vdda_mid"])
            self.to_track(p, sx, st[1], n("ps"), y["ps_e"])
            self.gate_aside(p, sx, g, st[2], top - W, "pdi", y["pdi"])
            # XMp: ps | s | wire, its gate contacted above
            W, L = PUSH
            x0 = -3.5
            yp = top - 0.75 - W
            g, st = p.fingers("pfet", x0, yp, W, [L])
            self.to_track(p, sx, st[0], n("ps"), y["ps_e"])
            self.to_track(p, sx, st[1], n("wire"), y["wire_e"])
            yb = yp + W + BAR
            self.bar(p, g, yp + W, yb)
            xc = (g[0][0] + g[0][1]) / 2
            p.poly_contact(xc, yb, along="y")
            p.mcon(xc, yb)
            p.via(xc, yb)
            p.via(xc, y["s_e"])
            p.box("m2", xc - 0.16, y["s_e"], xc + 0.16, yb)
            self.hook(n("s"), y["s_e"], sx * xc)
            # XMg1u: vdda | pdb | g1
            W, L = SMALL_P
            x0 = -7.8
            g, st = p.fingers("pfet", x0, top - W, W, [L])
            self.to_rail(p, st[0], y["vdda_mid"])
            self.to_track(p, sx, st[1], n("g1"), y["g1_e"])
            self.gate_aside(p, sx, g, st[0], top - W, "pdb", y["pdb"])
            # the pd receiver: XMpd1 (hvt) left, XMpd2 right; vdda | gate | out
            kind, gnet, dnet = ("pfet_hvt", "pd", "pdb") if sx == 1 else ("pfet", "pdb", "pdi")
            x0 = -9.2
            g, st = p.fingers(kind, x0, top - W, W, [L])
            self.to_rail(p, st[0], y["vdda_mid"])
            self.to_track(p, sx, st[1], dnet, y[dnet])
            self.gate_aside(p, sx, g, st[0], top - W, gnet, y[gnet])
        # the booster gain's reference: XMq1 (wq diode) left, XMq2 (g1q diode) right
        p = Half(self.pen, 1)
        W, L = Q1
        x0 = -0.55 - width([L])
        g, st = p.fingers("pfet_lvt", x0, top - W, W, [L])
        self.to_rail(p, st[0], y["vdda_mid"])
        self.to_track(p, 1, st[1], "wq", y["wq"])
        yb = top - W - BAR
        self.bar(p, g, top - W, yb)
        xc = mid(st[0])
        p.box("poly", (g[0][0] + g[0][1]) / 2, yb - 0.165, xc, yb + 0.165)
        p.poly_contact(xc, yb, along="y")
        p.box("li", xc, yb - 0.085, mid(st[1]), yb + 0.085)
        W, L = Q2
        x0 = 0.55
        yq = top - 0.75 - W
        g, st = p.fingers("pfet_lvt", x0, yq, W, [L])
        self.to_track(p, 1, st[0], "wq", y["wq"])
        self.to_track(p, 1, st[1], "g1q", y["g1q_e"])
        yb = yq + W + BAR
        self.bar(p, g, yq + W, yb)
        xc = (g[0][0] + g[0][1]) / 2
        p.poly_contact(xc, yb, along="y")
        p.box("li", xc, yb - 0.17, st[1][2], yb + 0.17)
        p.box("li", st[1][0], st[1][3], st[1][2], yb + 0.17)

    def gate_aside(self, p, sx, gates, src, y0, net, yt):
        """Gates contacted below a source strip (which goes up), the
        contact's li down to track yt."""
        yb = y0 - BAR
        self.bar(p, gates, y0, yb)
        xs = mid(src)
        p.box("poly", min(xs - 0.135, gates[0][0]), yb - 0.165, max(xs + 0.135, gates[-1][1]), yb + 0.165)
        self.contact(p, sx, xs, yb, net, yt)

    # --- N sinks: columns of the vbb device over its pd cut -------------------

    def n_row(self):
        y = self.y
        p0 = self.pen
        ws = [SINK[0], SINK[1], SINK[2], SINK[1], SINK[0]]
        total = sum(ws) + N_GAP * 4
        x = -total / 2
        cols = []
        for i, w in enumerate(ws):
            cols.append((x, w))
            x += w + N_GAP
        drains = ["g1", "s", "g1q", "sr", "g1r"]
        g_pdb = (y["n"] + SD_END, y["n"] + SD_END + 0.15)
        g_vbb = (g_pdb[1] + SD_MID, g_pdb[1] + SD_MID + 2.0)
        for (x, w), net in zip(cols, drains):
            _, st = p0.fingers("nfet", x, y["n"], w, [0.15, 2.0], across=True)
            self.to_rail(p0, st[0], y["vssa"])
            self.to_track(p0, 1, st[2], net, y[{"g1": "g1_e", "g1r": "g1_e", "s": "s_e", "sr": "s_e",
                                                   "g1q": "g1q_e"}[net]])
        for (g1, g2) in (g_pdb, g_vbb):
            p0.box("poly", cols[0][0] - ENDCAP, g1, cols[-1][0] + cols[-1][1] + ENDCAP, g2)
        gaps = [cols[i][0] + cols[i][1] + N_GAP / 2 for i in range(4)]
        yv = (g_vbb[0] + g_vbb[1]) / 2
        for xg in (gaps[0], gaps[3]):
            p0.poly_contact(xg, yv, along="y")
            p0.mcon(xg, yv)
        self.hook("vbb", yv, gaps[0])
        self.hook("vbb", yv, gaps[3])
        self.y["vbb"] = yv
        yp = (g_pdb[0] + g_pdb[1]) / 2
        for xg in (gaps[1], gaps[2]):
            p0.poly_contact(xg, yp, along="y")
        p0.box("li", gaps[1] - 0.085, yp, gaps[1] + 0.085, y["pdb"] + 0.085)
        p0.mcon(gaps[1], y["pdb"])
        self.hook("pdb", y["pdb"], gaps[1])
        # XMsd each side (gate pdi), XMnd1 left (pd -> pdb), XMnd2 right (pdb -> pdi)
        edge = cols[-1][0] + cols[-1][1]
        W, L = SMALL_N
        for sx in (1, -1):
            p = Half(self.pen, sx)
            s = "s" if sx == 1 else "sr"
            for x, gnet, dnet in ((-edge - 1.2 - W, "pdi", s),
                                  (-edge - 1.2 - W - 1.6 - W, "pd" if sx == 1 else "pdb", "pdb" if sx == 1 else "pdi")):
                g, st = p.fingers("nfet", x, y["n"], W, [L], across=True)
                self.to_rail(p, st[0], y["vssa"])
                self.to_track(p, sx, st[1], dnet, y["s_e"] if dnet == s else y[dnet])
                yg = (g[0][0] + g[0][1]) / 2
                xg = x - 0.4
                p.box("poly", xg, g[0][0], x, g[0][1])
                self.contact(p, sx, xg, yg, gnet, y[gnet])

    # --- poly resistors --------------------------------------------------------

    def resistors(self):
        """XR1 and XR1r in two segments each, common centroid: A1 B1 B2 A2 from
        the top; Rz and Rzr at the sides, under the capacitors."""
        p, y = self.pen, self.y
        x0 = -R1_SEG / 2
        rows = {}
        for i, name in enumerate(("A1", "B1", "B2", "A2")):
            rows[name] = p.hipo(x0, y["r"] - 0.85 * i, R1_SEG)
        hx = (x0 - 2.08 + 0.35, x0 + R1_SEG + 2.08 - 0.35)     # via places on the heads, outer end
        hi = (x0 - 0.5, x0 + R1_SEG + 0.5)                        # inner end
        yc = {k: (v[0][1] + v[0][3]) / 2 for k, v in rows.items()}
        # A1 left: g1, up; A2 left: g1q, down; A1 right to A2 right on metal 2
        self.stack(hi[0], yc["A1"], "g1")
        self.stack(hi[0], yc["A2"], "g1q")
        for k in ("A1", "A2"):
            p.mcon(hx[1], yc[k])
            p.via(hx[1], yc[k])
        p.box("m2", hx[1] - 0.16, yc["A2"], hx[1] + 0.16, yc["A1"])
        # B1 left to B2 left in li; B1 right: g1r, up; B2 right: g1q, down
        p.box("li", rows["B1"][0][0], yc["B2"], rows["B1"][0][2], yc["B1"])
        self.stack(-hi[0], yc["B1"], "g1r")
        self.stack(-hi[0], yc["B2"], "g1q")
        self.hook("g1q", y["g1q_r"], 0.0)
        self.r_edge = x0 + R1_SEG + 2.08
        # Rz: s at its inner head, sz at its outer
        self.rz = {}
        for sx in (1, -1):
            ph = Half(p, sx)
            xz = -self.r_edge - 1.4 - 2.08 - RZ
            heads = ph.hipo(xz, y["r"], RZ)
            self.rz[sx] = (xz, heads)

    def stack(self, x, yc, net):
        """mcon and via on a resistor head; metal 2 to the net's riser end."""
        p = self.pen
        p.mcon(x, yc)
        p.via(x, yc)
        self.r_risers.append((net, x, yc))

    # --- MIM capacitors --------------------------------------------------------

    def caps(self):
        """Cc and Ccr beside the core: the bottom plate (wire) reaches the wire
        riser by a metal-3 tab; the top plate (sz) leaves by a metal-4 strap
        to a via stack 1.34 um below capm, and metal 2 down to Rz's outer head."""
        y = self.y
        self.cap_y = y["p3"] + 0.3
        for sx in (1, -1):
            p = Half(self.pen, sx)
            x2 = self.ib_edge + 0.1 + 0.14 + CAP
            x1 = x2 - CAP
            y1 = self.cap_y
            p.mim(x1, y1, x2, y1 + CAP)
            ym = y1 + CAP / 2
            xw = LANES["wire"]
            p.box("m3", x2, ym - 0.25, xw + 0.25, ym + 0.25)
            p.via2(xw, ym)
            xs = x1 + 0.6
            yp = y1 - 1.34 - 0.3
            p.box("m4", xs - 0.25, yp, xs + 0.25, y1 + 0.6)
            p.via3(xs, yp)
            p.via2(xs, yp)
            xz, heads = self.rz[sx]
            yh = (heads[0][1] + heads[0][3]) / 2
            xh = heads[0][0] + 0.5
            p.mcon(xh, yh)
            p.via(xh, yh)
            p.box("m2", xs - 0.16, yh, xs + 0.16, yp)
            p.box("m2", xh - 0.16, yh - 0.16, xs + 0.16, yh + 0.16)
            # Rz's inner head: s, up to channel E
            xi = heads[1][2] - 0.5
            p.mcon(xi, yh)
            p.via(xi, yh)
            p.via(xi, y["s_e"])
            p.box("m2", xi - 0.16, yh, xi + 0.16, y["s_e"])
            self.hook("s" if sx == 1 else "sr", y["s_e"], sx * xi)

    def risers(self):
        """Metal 2 between a net's tracks in different channels, in lanes
        beside the core (main side; the replica's mirrored)."""
        y = self.y
        for sx in (1, -1):
            n = (lambda v: v) if sx == 1 else (lambda v: REPLICA.get(v, v))
            for net, ys in (("vdda", ("vdda_top", "vdda_b", "vdda_mid")),
                            ("wire", ("wire_b" if sx == 1 else "wr_b", "wire_d" if sx == 1 else "wr_d", "wire_e")),
                            ("g1", ("g1_c" if sx == 1 else "g1r_c", "g1_e")),
                            ("s", ("s_c" if sx == 1 else "sr_c", "s_e"))):
                x = sx * LANES[net]
                yy = [y[k] for k in ys]
                for yc in yy:
                    self.pen.via(x, yc)
                    if net != "vdda" or yc == y["vdda_b"]:
                        self.hook(n(net), yc, x)
                self.pen.box("m2", x - 0.16, min(yy), x + 0.16, max(yy))
        for net, x, yc in self.r_risers:
            yt = self.y["g1q_r"] if net == "g1q" else self.y["g1_e"]
            self.pen.via(x, yt)
            self.pen.box("m2", x - 0.16, min(yc, yt), x + 0.16, max(yc, yt))
            self.hook(net, yt, x)
        # g1q: the resistors' track up to channel E on the axis
        self.pen.via(0.0, y["g1q_r"])
        self.pen.via(0.0, y["g1q_e"])
        self.pen.box("m2", -0.16, y["g1q_r"], 0.16, y["g1q_e"])
        self.hook("g1q", y["g1q_e"], 0.0)

    # --- rails, tracks, masks ------------------------------------------------

    def rails(self):
        p, y = self.pen, self.y
        w = -self.ib_edge
        for net, width_ in (("vdda_top", 0.4), ("vdda_mid", 0.4), ("vssa", 0.5)):
            yc = y[net]
            p.box("m1", -w, yc - width_ / 2, w, yc + width_ / 2)
            p.box("tap", -w + 0.2, yc - 0.15, w - 0.2, yc + 0.15)
            p.box("li", -w, yc - 0.085, w, yc + 0.085)
            n = int((2 * w - 0.64 + 0.17) / 0.34)
            for i in range(n):
                p.licon(-w + 0.32 + 0.34 * i + CUT / 2, yc)
            n = int((2 * w - 0.2) / 0.38)
            for i in range(n):
                p.mcon(-w + 0.2 + 0.38 * i + CUT / 2, yc)
            p.mark("ntap" if net != "vssa" else "ptap", -w + 0.2, yc - 0.15, w - 0.2, yc + 0.15)
        for net in ("vbp", "vcp"):
            p.box("m1", -w, y[net] - RAIL / 2, w, y[net] + RAIL / 2)

    def check_runs(self):
        """No two li runs of different nets side by side closer than li.3."""
        for i, (n1, x1, a1, b1) in enumerate(self.runs):
            for n2, x2, a2, b2 in self.runs[i + 1:]:
                if n1 != n2 and abs(x1 - x2) < 0.17 + CUT and a1 < b2 and a2 < b1:
                    raise SystemExit(f"li runs {n1} at x {x1:.3f} and {n2} at x {x2:.3f} meet at y {max(a1, a2):.3f}")

    def tracks(self):
        p = self.pen
        for (net, yc), xs in self.ends.items():
            x1, x2 = min(xs) - 0.145, max(xs) + 0.145
            if x2 - x1 < 0.5:
                x1, x2 = (x1 + x2) / 2 - 0.25, (x1 + x2) / 2 + 0.25
            p.box("m1", x1, yc - TRACK / 2, x2, yc + TRACK / 2)

    def masks(self):
        p, y = self.pen, self.y
        w = -self.ib_edge
        p.box("nwell", -w - 0.5, y["well"], w + 0.5, y["vdda_top"] + 0.6)
        p.implants()

    def ports(self):
        """Labels on metal 1 in the schematic's names; vbn and vcn, unused
        here, on stubs of their own."""
        p, y = self.pen, self.y
        w = -self.ib_edge
        for net, at in (("vdda", "vdda_top"), ("vssa", "vssa"), ("vbp", "vbp"), ("vcp", "vcp")):
            p.label("m1", net, -w + 0.1, y[at])
        for net, at in (("wire", "wire_b"), ("x", "x"), ("y", "y"), ("pd", "pd"), ("vbb", "vbb")):
            xs = self.ends[(net, y[at])]
            p.label("m1", net, min(xs), y[at])
        for i, net in enumerate(("vbn", "vcn")):
            xc = w - 1.0 - 1.0 * i
            p.box("m1", xc - 0.25, y["vssa"] - 1.1, xc + 0.25, y["vssa"] - 0.7)
            p.label("m1", net, xc, y["vssa"] - 0.9)


def main(argv=None):
    ap = argparse.ArgumentParser(description="draw scitap_rgc")
    ap.add_argument("out")
    args = ap.parse_args(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    rgc = Rgc(layout)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    box = rgc.pen.cell.bbox()
    print(f"scitap_rgc {box.width() / 1000:.3f} x {box.height() / 1000:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
