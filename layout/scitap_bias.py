import argparse
import collections
import sys
from pathlib import Path

import klayout.db as db

from draw import CUT, PITCH, TRACK, Pen, mid

# The bias in rows, each a rail (ptap on vssa, ntap on vdda) over its devices
# over a channel of metal-1 tracks, one a net, that takes the row's gates and
# every source or drain not on the rail; a net on more than one row or at a
# port rises in a metal-2 lane at the left.  The pfet rows share one nwell at
# the top, the nfet rows and the poly resistors follow.  Device sizes as in
# spice/scitap_bias.sp.

BAR = 0.40          # diffusion edge to a gate contact's centre: poly contact to pdiff (0.235) and its pad
RAIL_AT = 1.00      # diffusion top to the rail's centre over rail-side gate contacts: their metal-1 pads 0.14 clear
RAIL_NEAR = 0.60    # the same with none: tap 0.45 from the diffusion
GAP = 0.27          # diffusion to diffusion
KIND_GAP = 0.90     # an hvt pfet beside a standard one: hvtp 0.18 past the one, 0.18 clear of the other
FIRST = 0.45        # gate contact level to the first track
LANE_X0 = -2.80     # first signal lane; vssa and vdda lanes nearer the rows
LANE_PITCH = 0.50
SUPPLY = {"vssa": -1.0, "vdda": -2.0}
SWITCHING = {"boost", "boost_b", "boost_t", "pd", "pd_b", "pd_t", "grb", "gbp", "gcp", "gbn", "gcn",
             "rbd", "bpd", "cpbd", "bnd", "cnbd", "rbr", "bpr", "cpr", "bnr", "cnr", "rrb_m",
             "gpm", "pmb_m", "pmbd", "pmr", "boost_d", "rbs", "bns"}
PORTS = ["iref", "pd", "boost"] + [f"trim{s}{i}" for s in "pn" for i in range(5)] + ["vbp", "vcp", "vbn", "vcn", "vbb"]

LOGIC_P = ("pfet_hvt", 0.42, 0.15)   # receivers and decoders: hvt, off at a logic high from a 1.98 V vdda
LOGIC_N = ("nfet", 0.42, 0.35)       # L >= 0.35 for off-leakage
U = 0.42, 2.0                        # reference and trim unit, W and L


def isl(kind, w, l, gates, strips):
    """One diffusion: gates (nets) between strips (nets); a strip on the
    rail's net goes to the rail, None or '~name' is shared diffusion only."""
    ls = [l] * len(gates) if isinstance(l, (int, float)) else list(l)
    return {"kind": kind, "w": w, "l": ls, "g": list(gates), "s": list(strips)}


def bank(kind, w, l, n, g, s, d):
    """n fingers of one device, sources and drains alternating from s."""
    return isl(kind, w, l, [g] * n, [s if i % 2 == 0 else d for i in range(n + 1)])


def dummy(kind, w, l, n, net):
    return isl(kind, w, l, [net] * n, [net] * (n + 1))


def inv(kind, w, l, rail, a, y):
    return isl(kind, w, l, [a], [rail, y])


def receivers(names):
    """The logic receivers of the given inputs: inverter a (in -> _b) and b
    (_b -> _t); trimp3 and trimn3 have a only, boost a third (_t -> _d)."""
    p, n = [], []
    for name in names:
        chain = [(name, name + "_b")] + ([] if name.endswith("3") else [(name + "_b", name + "_t")])
        chain += [("boost_t", "boost_d")] if name == "boost" else []
        for a, y in chain:
            p.append(inv(*LOGIC_P, "vdda", a, y))
            n.append(inv(*LOGIC_N, "vssa", a, y))
    return p, n


def decoder(side):
    """segXa = NAND(b3, b4), segXc = NOR(b3, b4), as scitap_bias_nand2/nor2."""
    a, b = f"trim{side}3_b", f"trim{side}4_b"
    sa, sc = f"seg{side}a", f"seg{side}c"
    p = [isl(*LOGIC_P, [a, b], ["vdda", sa, "vdda"]),         # XMPA, XMPB: out shared
         isl(*LOGIC_P, [a, b], ["vdda", f"~{sc}m", sc])]       # XMPA, XMPB in series
    n = [isl(*LOGIC_N, [a, b], [sa, f"~{sa}m", "vssa"]),       # XMNA, XMNB in series
         isl(*LOGIC_N, [a, b], ["vssa", sc, "vssa"])]          # XMNA, XMNB: out shared
    return p, n


# --- the reference and trim array: one common centroid --------------------------

R, C = 15, 28           # 420 unit slots: 405 units and 15 dummies
DRAIN = {"REF": "ra", "TPB": "tpc", "TNB": "tnc", "TP0": "tp0", "TP1": "tp1", "TP2": "tp2",
         "TN0": "tn0", "TN1": "tn1", "TN2": "tn2", "TPGA": "tpga", "TPGB": "tpgb", "TPGC": "tpgc",
         "TNGA": "tnga", "TNGB": "tngb", "TNGC": "tngc"}


def centroid():
    """Every slot and its point mirror through the array's centre hold the
    same device, but for the odd units: bit 0 P and N side by side at the
    centre; the bases' odd units as a mirrored pair in the centre row, so the
    P and N bases keep one centroid between them; the reference's with a
    dummy at the centre row's ends.  The bits sit in the centre row and the
    segments in the two rows beside it, P and N interleaved; the reference
    and the bases fill the rest from the centre out in their ratio 62:54:54
    (pairs), so that each spreads over every distance from the centre alike."""
    g = [[None] * C for _ in range(R)]

    def two(r, c, dev):
        g[r][c] = g[R - 1 - r][C - 1 - c] = dev

    m = R // 2
    g[m][13], g[m][14] = "TP0", "TN0"
    for c, dev in zip(range(12, 6, -1), ["TP1", "TN1", "TP2", "TN2", "TP2", "TN2"]):
        two(m, c, dev)
    g[m][6], g[m][21] = "TPB", "TNB"
    g[m][0], g[m][C - 1] = "REF", "D"
    for c, dev in zip(range(2, 26), ["TPGA", "TNGA", "TPGB", "TNGB", "TPGC", "TNGC"] * 4):
        two(m - 1, c, dev)
    for c in (0, 1, 2, 25, 26, 27):               # dummies at the outer rows' ends
        two(0, c, "D")
    two(1, 0, "D")
    free = sorted({(r, c) for r in range(R) for c in range(C) if g[r][c] is None and (r, c) < (R - 1 - r, C - 1 - c)},
                  key=lambda rc: ((rc[0] - m) ** 2 + ((rc[1] - 13.5) * 2.6 / 3.8) ** 2, rc))
    want, got = {"REF": 62, "TPB": 54, "TNB": 54}, collections.Counter()
    for k, (r, c) in enumerate(free):
        dev = max(want, key=lambda d: (want[d] * (k + 1) / 170 - got[d], d))
        got[dev] += 1
        two(r, c, dev)
    assert got == want, got
    return g


def array_rows():
    w, l = U
    rows = []
    edge = [dummy("nfet", w, l, 2, "vssa")]
    rows.append(("vssa", [dummy("nfet", w, l, 2, "vssa") for _ in range(C // 2 + 2)]))
    for line in centroid():
        islands = []
        for k in range(C // 2):
            a, b = line[2 * k], line[2 * k + 1]
            islands.append(isl("nfet", w, l, ["vssa" if a == "D" else "nr", "vssa" if b == "D" else "nr"],
                               ["vssa" if a == "D" else DRAIN[a], "vssa", "vssa" if b == "D" else DRAIN[b]]))
        rows.append(("vssa", edge + islands + edge))
    rows.append(("vssa", [dummy("nfet", w, l, 2, "vssa") for _ in range(C // 2 + 2)]))
    return rows


def rows():
    """The rows from the top: (rail, islands) or ('res', [(l, a, b)]).
    The logic sits at the nwell's edge, its pfets over its nfets; the trim
    switches beside the array; each boost bank beside its switches and
    resistor."""
    g = collections.defaultdict(list)
    lp, ln = receivers(["pd", "boost"])
    # hvt pfets of the boost's pd cuts beside the pd and boost receivers
    g["hvt"].append(("vdda", lp + [isl("pfet_hvt", 2.0, 0.5, ["boost_d"], ["rbr", "vdda"]),            # XMRBS
                              isl("pfet_hvt", 4.0, 0.5, ["boost_d"] * 2, ["bnr", "vdda", "bnr"]),  # XMBNS: 2 x 4
                              isl("pfet_hvt", 4.0, 0.5, ["boost_b"], ["cnr", "vdda"])]))           # XMCNBS
    logic_n = [ln]
    for side in "pn":
        p, n = receivers([f"trim{side}{i}" for i in range(5)])
        dp, dn = decoder(side)
        g["logic_p"].append(("vdda", p + dp))
        logic_n.append(n + dn)
    sp = ("pfet", 0.42, 0.15)
    g["p_small"].append(("vdda", [
        isl("pfet", 0.42, 4.0, ["pd_t"], ["vdda", "vct"]),              # XMPV
        inv(*sp, "vdda", "pd_b", "vbp"),                                 # XMPUPB
        inv(*sp, "vdda", "pd_b", "vcp"),                                 # XMPUCP
        inv(*sp, "vdda", "pd_b", "pm"),                                  # XMPUPM
        inv(*sp, "vdda", "boost_t", "gbp"),                              # XMBPU
        inv(*sp, "vdda", "boost_t", "gcp"),                              # XMCPU
        inv(*sp, "vdda", "boost_t", "gpm"),                              # XMPMU
        isl("pfet", 1.0, 0.15, ["boost_b"], ["nr", "grb"]),              # XMRBGP
        isl("pfet", 1.0, 0.15, ["boost_b"], ["vbp", "gbp"]),             # XMBPGP
        isl("pfet", 1.0, 0.15, ["boost_b"], ["vcp", "gcp"]),             # XMCPGP
        isl("pfet", 1.0, 0.15, ["boost_b"], ["vbn", "gbn"]),             # XMBNGP
        isl("pfet", 1.0, 0.15, ["boost_b"], ["vcn", "gcn"]),             # XMCNGP
        isl("pfet", 1.0, 0.15, ["boost_b"], ["pm", "gpm"]),              # XMPMGP
        isl("pfet", 4.0, 0.15, ["boost_b"] * 2, ["vcn", "cnbd", "vcn"]),  # XMCNBDS: 2 x 4
    ]))
    g["p_stack"].append(("vdda", [
        bank("pfet", 4.0, 1.0, 10, "vbp", "vdda", "pst"),               # XMPSU: the tap's P unit
        bank("pfet", 2.0, 0.5, 10, "vcp", "pst", "vbp"),                # XMPSC: the tap's P cascode
        bank("pfet", 0.42, 1.5, 8, "vcp", "vdda", "vcp"),               # XMCPD
    ]))
    # pm's mirrors, interdigitated in pairs about XMBBI at the centre:
    # O a C O B O C a O (O: XMPMO, a: XMPMa, C: XMCNI, B: XMBBI), a dummy finger at each end
    order = "OaCOBOCaO"
    bottom = {"O": "pmo_m", "a": "pm_m", "C": "cni_m", "B": "bbi_m"}
    top = {"O": "vbn", "a": "pm", "C": "vcn", "B": "vbb"}
    strips = ["vdda"]
    for d in order:
        strips += [bottom[d], "vdda"]
    g["pm"].append(("vdda", [dummy("pfet", 2.0, 2.0, 1, "vdda"),
                         isl("pfet", 2.0, 2.0, ["pm"] * 18, strips),    # the bottoms, W=2 fingers
                         dummy("pfet", 2.0, 2.0, 1, "vdda")]))
    g["pm"].append(("vdda", [dummy("pfet", 4.0, 0.5, 2, "vdda")] +
                [isl("pfet", 4.0, 0.5, ["pm"] * 2, [bottom[d], top[d], bottom[d]]) for d in order] +   # tops, W=4 fingers
                [dummy("pfet", 4.0, 0.5, 2, "vdda")]))
    for n in (40, 40):
        g["bpd"].append(("vdda", [bank("pfet", 4.0, 1.0, n, "gbp", "vdda", "bpd")]))     # XMBPD: 80 P units
    for n in (32, 32):
        g["cpbd"].append(("vdda", [bank("pfet", 0.42, 1.5, n, "gcp", "vdda", "cpbd")]))   # XMCPBD: 64 x XMCPD's
    for n in (16, 16):
        g["pmbd"].append(("vdda", [bank("pfet", 2.0, 2.0, n, "gpm", "vdda", "pmb_m")]))   # XMPMBa: 8 x XMPMa, W=2 fingers
    g["pmbd"].append(("vdda", [bank("pfet", 4.0, 0.5, 32, "gpm", "pmb_m", "pmbd")]))      # XMPMBb: 8 x XMPMb, W=4 fingers
    # nfets
    for n in logic_n:
        g["logic_n"].append(("vssa", n))
    g["n_small"].append(("vssa", [
        isl("nfet", 1.0, 0.5, ["pd_b"], ["nr", "iref"]),                # XMSREF
        isl("nfet", 0.42, 3.5, ["vct"] * 2, ["vssa", "vct", "vssa"]),   # XMW
        isl("nfet", 0.42, 0.5, ["pd_t"], ["vssa", "nr"]),               # XMPDNR
        isl("nfet", 0.42, 0.5, ["pd_t"], ["vssa", "vct"]),              # XMPDCT
        isl("nfet", 0.42, 0.5, ["pd_t"], ["vssa", "vbn"]),              # XMPDBN
        isl("nfet", 0.42, 0.5, ["pd_t"], ["vssa", "vcn"]),              # XMPDCN
        isl("nfet", 0.42, 0.5, ["pd_t"], ["vssa", "vbb"]),              # XMPDBB
        isl("nfet", 0.42, 0.15, ["boost_d", "boost_b"], ["vssa", "~rbu", "grb"]),   # XMRBUD, XMRBU
        isl("nfet", 0.42, 0.15, ["boost_d", "boost_b"], ["vssa", "~bnu", "gbn"]),   # XMBNUD, XMBNU
        isl("nfet", 0.42, 0.15, ["boost_d", "boost_b"], ["vssa", "~cnu", "gcn"]),   # XMCNUD, XMCNU
    ]))
    sw = []
    for s in "pn":
        for i in range(3):
            sw.append(isl("nfet", 0.42, 0.15, [f"trim{s}{i}_t"], [f"t{s}c", f"t{s}{i}"]))    # XMT.S0..2
        for seg, gate in (("a", f"seg{s}a"), ("b", f"trim{s}4_t"), ("c", f"seg{s}c")):
            sw.append(isl("nfet", 0.84, 0.15, [gate], [f"t{s}c", f"t{s}g{seg}"]))           # XMT.SG.
    g["trim_sw"].append(("vssa", sw))
    g["boost_sw"].append(("vssa", [
        isl("nfet", 1.0, 0.15, ["boost_t"], ["nr", "grb"]),             # XMRBGN
        isl("nfet", 2.0, 0.15, ["boost_t"], ["nr", "rbd"]),             # XMRBDS
        isl("nfet", 1.0, 0.15, ["boost_t"], ["nr", "rbs"]),             # XMRBSN
        isl("nfet", 1.0, 0.15, ["boost_t"], ["vbp", "gbp"]),            # XMBPGN
        isl("nfet", 4.0, 0.15, ["boost_t"], ["vbp", "bpd"]),            # XMBPDS
        isl("nfet", 4.0, 0.5, ["boost_t"], ["vbp", "bpr"]),             # XMBPS
        isl("nfet", 1.0, 0.15, ["boost_t"], ["vcp", "gcp"]),            # XMCPGN
        isl("nfet", 2.0, 0.15, ["boost_t"], ["vcp", "cpbd"]),           # XMCPBDS
        isl("nfet", 4.0, 0.5, ["boost_t"], ["vcp", "cpr"]),             # XMCPBS
        isl("nfet", 1.0, 0.15, ["boost_t"], ["vbn", "gbn"]),            # XMBNGN
        isl("nfet", 4.0, 0.15, ["boost_t"], ["vbn", "bnd"]),            # XMBNDS
        bank("nfet", 4.0, 0.15, 8, "boost_t", "vbn", "bns"),            # XMBNSN: 8 x 4
        isl("nfet", 1.0, 0.15, ["boost_t"], ["vcn", "gcn"]),            # XMCNGN
        isl("nfet", 1.0, 0.15, ["boost_t"], ["pm", "gpm"]),             # XMPMGN
        isl("nfet", 4.0, 0.15, ["boost_t"], ["pm", "pmbd"]),            # XMPMBDS
        isl("nfet", 4.0, 0.5, ["boost_t"], ["pm", "pmr"]),              # XMPMBS
    ]))
    # XMC, XMTPC, XMTNC alike: two W=4 fingers each, one row, a dummy at each end
    casc = [dummy("nfet", 4.0, 0.5, 2, "vssa")]
    for d, s in (("nr", "ra"), ("vbp", "tpc"), ("pm", "tnc")):
        casc.append(isl("nfet", 4.0, 0.5, ["vct"] * 2, [s, d, s]))
    g["casc"].append(("vssa", casc + [dummy("nfet", 4.0, 0.5, 2, "vssa")]))
    g["array"] += array_rows()
    g["n_stack"].append(("vssa", [bank("nfet", 1.0, 4.0, 20, "vbn", "vssa", "nst")]))       # XMNSU: the tap's N unit
    g["n_stack"].append(("vssa", [
        bank("nfet", 1.0, 1.0, 20, "vcn", "nst", "vbn"),                # XMNSC: the tap's N cascode
        isl("nfet", 2.0, 2.0, ["vbb"], ["vssa", "vbb"]),                # XMBBD
        bank("nfet", 1.6, 2.0, 2, "vbb", "vssa", "vcp"),                # XMCPI
    ]))
    g["cnd"].append(("vssa", [bank("nfet", 0.42, 8.0, 6, "vcn", "vssa", "vcn")]))       # XMCND
    for n in (36, 36, 36, 36, 36, 36, 34):
        g["rbd"].append(("vssa", [bank("nfet", 0.42, 2.0, n, "grb", "vssa", "rbd")]))  # XMRBD: 250 units
    for n in (32,) * 5:
        g["bnd"].append(("vssa", [bank("nfet", 0.5, 2.0, n, "gbn", "vssa", "bnd")]))   # XMBND: 160
    for n in (10, 10, 10, 10, 8):
        g["cnbd"].append(("vssa", [bank("nfet", 0.42, 8.0, n, "gcn", "vssa", "cnbd")])) # XMCNBD: 48
    # poly resistors: XRRB in two 60 um segments, the rest in one row
    g["res"].append(("res", [(60.0, "rbr", "rrb_m")]))
    g["res"].append(("res", [(60.0, "rrb_m", "rbs"), (14.0, "pmr", "vssa")]))
    g["res"].append(("res", [(15.7, "bpr", "vssa"), (17.0, "cpr", "vssa"), (12.1, "bnr", "bns"), (16.9, "cnr", "vcn")]))
    order = ["bpd", "cpbd", "pmbd", "p_stack", "pm", "p_small", "hvt", "logic_p",
             "logic_n", "n_small", "trim_sw", "casc", "array", "n_stack", "boost_sw", "rbd", "res", "bnd", "cnbd", "cnd"]
    assert sorted(order) == sorted(g), sorted(g)
    return [r for k in order for r in g[k]]


class Bias:
    def __init__(self, layout, lanes=None):
        self.pen = Pen(layout, "scitap_bias")
        self.rows = rows()
        self.lanes = lanes or self.plan_lanes()
        self.lane_y = collections.defaultdict(list)
        self.rails = []          # (net, y, x1, x2)
        self.p_span = [None, None]
        self.right = 0.0
        y, last = 0.0, None
        for rail, items in self.rows:
            if last == "vdda" and rail != "vdda":
                y -= 1.2            # out of the nwell: the ptap 1 um clear of it
            y = self.row(rail, items, y)
            last = rail
        self.bottom = y
        self.draw_lanes()
        self.draw_rails()
        self.masks()

    def spans(self):
        return {net: (min(ys) - 0.16, max(ys) + (1.0 if net in PORTS else 0.16))
                for net, ys in self.lane_y.items() if net not in SUPPLY}

    # nets on more than one row, and the ports, rise in lanes
    def plan_lanes(self):
        seen = collections.defaultdict(set)
        for i, (rail, items) in enumerate(self.rows):
            for net in self.channel_nets(rail, items):
                seen[net].add(i)
        lanes = {}
        names = [n for n in PORTS] + sorted(n for n, s in seen.items() if len(s) > 1 and n not in PORTS and n not in SUPPLY)
        for k, net in enumerate(names):
            lanes[net] = LANE_X0 - LANE_PITCH * k
        return lanes

    @staticmethod
    def channel_nets(rail, items):
        nets = []
        if rail == "res":
            for _, a, b in items:
                nets += [a, b]
        else:
            for it in items:
                nets += it["g"] + [s for s in it["s"] if s != rail and s is not None and not s.startswith("~")]
        return list(dict.fromkeys(nets))

    # --- one row --------------------------------------------------------------

    def row(self, rail, items, y):
        p = self.pen
        nets = self.channel_nets(rail, items)
        if rail == "res":
            top = y - 1.6
            low = top - 0.35
        else:
            y_rail = y - 0.15
            top = y_rail - (RAIL_AT if self.rail_side(rail, items) else RAIL_NEAR)
            low = top - max(it["w"] for it in items)
        first = low - BAR - FIRST
        track = {net: first - PITCH * k for k, net in enumerate(nets)}
        hooks = collections.defaultdict(list)
        x = 0.0
        if rail == "res":
            for length, a, b in items:
                x0 = x + 2.08
                heads = p.hipo(x0, low, length)
                for head, net in zip(heads, (a, b)):
                    xc = mid(head)
                    p.box("li", xc - 0.085, track[net] - 0.085, xc + 0.085, head[3])
                    p.mcon(xc, track[net])
                    hooks[net].append(xc)
                x = x0 + length + 2.08 + 1.4
            x -= 1.4
        else:
            kind = None
            for it in items:
                if kind is not None:
                    x += GAP if it["kind"] == kind else KIND_GAP
                kind = it["kind"]
                x = self.island(it, x, top, y_rail, rail, track, hooks)
            self.rails.append((rail, y_rail, 0.0, x))
            if rail == "vdda":
                self.p_span = [self.p_span[0] if self.p_span[0] is not None else y, first - PITCH * len(nets)]
        self.right = max(self.right, x)
        for net in nets:
            xs = hooks[net]
            if not xs:
                raise SystemExit(f"{net}: no hook on its track")
            x1, x2 = min(xs) - 0.145, max(xs) + 0.145
            if net in self.lanes or net in SUPPLY:
                xl = self.lanes.get(net, SUPPLY.get(net))
                x1 = xl - 0.16
                p.via(xl, track[net])
                self.lane_y[net].append(track[net])
            if x2 - x1 < 0.5:
                x2 = x1 + 0.5
            p.box("m1", x1, track[net] - TRACK / 2, x2, track[net] + TRACK / 2)
        return first - PITCH * len(nets) + PITCH - 0.45

    @staticmethod
    def short_gates(rail, it):
        """The gates under 0.5 um that take a rail-side contact."""
        def chan(net):
            return net != rail and net is not None and not net.startswith("~")
        n = len(it["g"])
        return [i for i, l in enumerate(it["l"]) if l < 0.5 - 1e-6 and not (i == 0 and not chan(it["s"][0]))
                and not (i == n - 1 and not chan(it["s"][-1]))]

    def rail_side(self, rail, items):
        return any(self.short_gates(rail, it) for it in items)

    def island(self, it, x, top, y_rail, rail, track, hooks):
        p = self.pen
        w, ls, gnets, snets = it["w"], it["l"], it["g"], it["s"]
        low = top - w
        gates, strips = p.fingers(it["kind"], x, low, w, ls)

        def role(net):
            if net == rail:
                return "rail"
            return "none" if net is None or net.startswith("~") else "chan"

        for strip, net in zip(strips, snets):
            r = role(net)
            if r == "rail":
                p.box("li", strip[0], strip[1], strip[2], y_rail + 0.085)
            elif r == "chan":
                xm = mid(strip)
                p.box("li", xm - CUT / 2, track[net] - 0.085, xm + CUT / 2, strip[3])
                p.mcon(xm, track[net])
                hooks[net].append(xm)
        # gates: long ones contacted on the channel side at their centre;
        # short ones beside the gate, into an end span whose strip stays off
        # the channel, or else on the rail side, up to metal 2 and down to the track
        n = len(gates)
        above = []
        for i, ((g1, g2), net) in enumerate(zip(gates, gnets)):
            xg = (g1 + g2) / 2
            yc = low - BAR
            if g2 - g1 >= 0.5 - 1e-6:
                p.box("poly", g1, yc, g2, low)
                xc = xg
            elif i == 0 and role(snets[0]) != "chan":
                xc = xg - 0.25
            elif i == n - 1 and role(snets[-1]) != "chan":
                xc = xg + 0.25
            else:
                if "rail" in (role(snets[i]), role(snets[i + 1])):
                    raise SystemExit(f"gate {net} at x {xg:.2f}: no room for its contact")
                above.append((g1, g2, net))
                continue
            if xc != xg:
                p.box("poly", g1, yc, g2, low)
                p.box("poly", min(xg, xc) - 0.135, yc - 0.165, max(xg, xc) + 0.075, yc + 0.165)
            p.poly_contact(xc, yc, along="y")
            p.box("li", xc - 0.085, track[net] - 0.085, xc + 0.085, yc)
            p.mcon(xc, track[net])
            hooks[net].append(xc)
        # rail-side contacts: gates of one net side by side share a poly bar and one contact
        groups = []
        for g1, g2, net in above:
            if groups and groups[-1][2] == net and g1 - groups[-1][1] < 0.8:
                groups[-1][1] = g2
            else:
                groups.append([g1, g2, net])
        yr = top + BAR
        for g1, g2, net in above:
            p.box("poly", g1, top, g2, yr)
        for g1, g2, net in groups:
            p.box("poly", g1, yr - 0.165, g2, yr + 0.165)
            xc = g1 + 0.075
            p.poly_contact(xc, yr, along="y")
            p.mcon(xc, yr)
            p.via(xc, yr)
            p.box("m2", xc - 0.1, track[net], xc + 0.1, yr)
            p.via(xc, track[net])
            hooks[net].append(xc)
        return strips[-1][2] + 0.065

    # --- lanes, rails and masks -------------------------------------------------

    def draw_lanes(self):
        p = self.pen
        for net, x in self.lanes.items():
            ys = self.lane_y[net]
            top = max(ys) + 1.0 if net in PORTS else max(ys) + 0.16
            p.box("m2", x - 0.16, min(ys) - 0.16, x + 0.16, top)
            if net in PORTS:
                p.label("m2", net, x, top - 0.2)

    def draw_rails(self):
        p = self.pen
        for net, y, x1, x2 in self.rails:
            xl = SUPPLY[net]
            p.box("tap", x1 + 0.2, y - 0.15, x2 - 0.2, y + 0.15)
            p.mark("ntap" if net == "vdda" else "ptap", x1 + 0.2, y - 0.15, x2 - 0.2, y + 0.15)
            p.box("li", x1, y - 0.085, x2, y + 0.085)
            p.box("m1", xl - 0.4, y - 0.24, x2, y + 0.24)
            for i in range(int((x2 - x1 - 0.64 + 0.17) / 0.34)):
                p.licon(x1 + 0.32 + 0.34 * i + CUT / 2, y)
            for i in range(int((x2 - x1 - 0.2) / 0.38)):
                p.mcon(x1 + 0.2 + 0.38 * i + CUT / 2, y)
            for dx in (-0.2, 0.2):
                p.via(xl + dx, y)
        for net, xl in SUPPLY.items():
            ys = [y for n, y, _, _ in self.rails if n == net] + self.lane_y[net]
            p.box("m2", xl - 0.4, min(ys) - 0.24, xl + 0.4, max(ys) + 0.24)
            p.label("m1", net, xl, max(ys))

    def masks(self):
        p = self.pen
        top, low = self.p_span
        p.box("nwell", -0.6, low - 0.1, self.right + 0.6, top + 0.3)
        p.implants()


def columns(spans):
    """Lanes whose spans don't meet share a column, packed from the top.
    nr, the weak-inversion gate of every mirror, has the first column to
    itself, between the vdda lane and an empty one; the static lines next;
    the nets that switch (boost, pd, the boost banks' nodes) beyond an empty
    column, so that no edge couples into nr or a line."""
    at = {"nr": LANE_X0}
    start = 2
    for group in (sorted(n for n in spans if n != "nr" and n not in SWITCHING),
                  sorted(n for n in spans if n in SWITCHING)):
        ends = []
        for net in sorted(group, key=lambda n: (-spans[n][1], n)):
            lo, hi = spans[net]
            for k, end in enumerate(ends):
                if end > hi + 0.5:
                    ends[k] = lo
                    break
            else:
                k = len(ends)
                ends.append(lo)
            at[net] = LANE_X0 - LANE_PITCH * (start + k)
        start += len(ends) + 1
    return at


def main(argv=None):
    ap = argparse.ArgumentParser(description="draw scitap_bias")
    ap.add_argument("out")
    args = ap.parse_args(argv)
    # a first pass finds each lane's span, the second draws them packed
    scratch = db.Layout()
    scratch.dbu = 0.001
    spans = Bias(scratch).spans()
    layout = db.Layout()
    layout.dbu = 0.001
    bias = Bias(layout, columns(spans))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    box = bias.pen.cell.bbox()
    print(f"scitap_bias {box.width() / 1000:.3f} x {box.height() / 1000:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
