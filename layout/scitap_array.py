import argparse
import collections
import sys
from pathlib import Path

import klayout.db as db

from draw import CUT, ENDCAP, IMPLANT, PC_PDIFF, PITCH, RAIL, SD_END, SD_MID, TRACK, VT_ENCL, Pen, Rows, mid, snap

# the tap's floor plan (um); device sizes as in spice/scitap_tap.sp
UNIT_ORDER = [4, 2, 4, 1, 4, 2, 4]   # P and N rows, a dummy at each end
CELLS = [1, 2, 4]
P_UNIT = (4.0, 1.0)                  # W, L
P_CASC = (2.0, 0.5)
N_UNIT = (1.0, 4.0)
N_CASC = (1.0, 1.0)
P_PITCH = 1.85                       # P unit islands, x
N_PITCH = 1.75                       # N columns, x (the gap holds a poly contact)
N_ORIGIN = 0.70                      # N columns start, y
INV_F = ((0.42, 0.5), (1.0, 0.35))   # driver inverters, (P W, L), (N W, L)
INV_R = ((1.0, 0.15), (0.42, 1.0))
INV_PD = ((0.42, 0.15), (0.42, 0.35))
HEADER = (2.0, 0.15)                 # two fingers of the W=4 header
SLICE = 8.15                         # one cell's drivers and switch pairs, x
N_TAPS = 15
DIODE_P = (2.0, 1.0)                 # MDP, nfet
DIODE_N = (5.0, 0.35, 4)             # MDN, pfet lvt, four fingers of W=5


class Tap(Rows):
    """One tap in its own cell, y=0 at its bottom edge: N columns at the
    bottom, then the drivers and switch pairs, then the P units on top."""

    def __init__(self, layout):
        self.pen = Pen(layout, "scitap_tap")
        self.y = self.plan()
        self.ends = collections.defaultdict(list)   # net: x of its contacts on a rail or track
        self.lanes = {}
        self.n_block()
        self.middle()
        self.p_block()
        self.rails()
        self.masks()

    @staticmethod
    def plan():
        y = {"vssa_bot": 0.25}                       # rail centre over the ptap
        g_unit = N_ORIGIN + SD_END
        y["ns_ct"] = g_unit + N_UNIT[1] + SD_MID / 2
        y["col_top"] = g_unit + N_UNIT[1] + SD_MID + N_CASC[1] + SD_END
        y["vbn"] = g_unit + 1.2
        y["ns"] = [y["ns_ct"] - 0.75 - PITCH * i for i in range(3)]     # ns1 ns2 ns4
        y["vcn"] = g_unit + N_UNIT[1] + SD_MID + N_CASC[1] / 2
        y["nc"] = [y["col_top"] + 0.40 + PITCH * i for i in range(3)]   # nc1 nc2 nc4
        y["vssa_mid"] = y["nc"][-1] + 0.50
        y["n_row_top"] = y["vssa_mid"] + 0.35 + 2.0
        y["wire_n"] = y["n_row_top"] - 0.25            # pads only; the wire's rail is in the P row
        y["dump_n"] = y["n_row_top"] - 1.45            # the dump rails kept away from the wire
        # the gap between the rows: levels D and C (N side), B and A (P side)
        y["D"] = y["n_row_top"] + 0.50               # pads clear the gates' end caps
        y["C"] = y["D"] + 0.60
        y["B"] = y["C"] + 0.70
        y["A"] = y["B"] + 0.60
        y["well"] = (y["B"] + y["C"]) / 2
        y["p_row"] = y["A"] + 0.50
        y["wire_p"] = y["p_row"] + 0.25
        y["dump_p"] = y["p_row"] + 1.45
        y["p_row_top"] = y["p_row"] + 2.0
        y["vsw"] = y["p_row_top"] + 0.40
        y["vdda_mid"] = y["vsw"] + 0.50
        y["pc"] = [y["vdda_mid"] + 0.45 + PITCH * i for i in range(3)]  # pc1 pc2 pc4
        y["casc"] = y["pc"][-1] + 0.45
        y["vcp"] = y["casc"] + P_CASC[0] + PC_PDIFF + CUT / 2
        y["ps"] = [y["vcp"] + 0.45 + PITCH * i for i in range(3)]      # ps1 ps2 ps4
        y["unit"] = y["ps"][-1] - 0.25
        y["vbp"] = y["unit"] + P_UNIT[0] + PC_PDIFF + CUT / 2
        y["vdda_top"] = y["vbp"] + 0.55
        y["top"] = y["vdda_top"] + 0.35
        return y

    # N columns: a unit (L=4) under its cascode (L=1) in one diffusion
    def n_block(self):
        p, y = self.pen, self.y
        cols = [0.45 + N_PITCH * i for i in range(9)]
        g_unit = (N_ORIGIN + SD_END, N_ORIGIN + SD_END + N_UNIT[1])
        g_casc = (g_unit[1] + SD_MID, g_unit[1] + SD_MID + N_CASC[1])
        for i, x in enumerate(cols):
            xc = x + N_UNIT[0] / 2
            if i in (0, 8):
                # dummy: gate, source and drain on vssa; its gate contacted in the gap inside
                _, st = p.fingers("nfet", x, N_ORIGIN, N_UNIT[0], [N_UNIT[1]], across=True)
                p.box("li", xc - 0.1, y["vssa_bot"], xc + 0.1, st[1][3])
                inner = x + N_UNIT[0] + 0.275 if i == 0 else x - 0.275
                p.box("poly", min(x, inner), g_unit[0], max(x + N_UNIT[0], inner), g_unit[1])
                yc = y["ns"][0]
                p.poly_contact(inner, yc, along="y")
                p.box("li", min(xc, inner), yc - 0.085, max(xc, inner), yc + 0.085)
                continue
            k = CELLS.index(UNIT_ORDER[i - 1])
            _, st = p.fingers("nfet", x, N_ORIGIN, N_UNIT[0], [N_UNIT[1], N_CASC[1]], across=True)
            # source to the ptap, drain to its ns track, cascode drain up to its nc track
            p.box("li", xc - 0.1, y["vssa_bot"], xc + 0.1, st[0][3])
            p.box("li", xc - 0.085, y["ns"][k] - 0.085, xc + 0.085, st[1][3])
            p.mcon(xc, y["ns"][k])
            self.ends[f"ns{k}"].append(xc)
            p.box("li", xc - 0.085, st[2][1], xc + 0.085, y["nc"][k] + 0.085)
            p.mcon(xc, y["nc"][k])
            self.ends[f"nc{k}"].append(xc)
        # the gate strips across the units, contacted in the gaps between them
        for (g1, g2), net in ((g_unit, "vbn"), (g_casc, "vcn")):
            p.box("poly", cols[1] - ENDCAP, g1, cols[7] + N_UNIT[0] + ENDCAP, g2)
            for i in range(1, 7):
                xg = cols[i] + N_UNIT[0] + (N_PITCH - N_UNIT[0]) / 2
                p.poly_contact(xg, y[net], along="y")
                p.mcon(xg, y[net])

    def to_rail(self, strip, net):
        """A contact strip stretched in li to a rail or track, and its mcon."""
        p = self.pen
        yr = self.y[net] if isinstance(net, str) else self.y[net[0]][net[1]]
        p.box("li", strip[0], min(strip[1], yr - 0.085), strip[2], max(strip[3], yr + 0.085))
        if net in ("vssa_bot", "vdda_top"):
            return                      # the tap strip's li and mcons
        p.mcon(mid(strip), yr)
        self.ends[net if isinstance(net, str) else f"{net[0]}{net[1]}"].append(mid(strip))

    def middle(self):
        p, y = self.pen, self.y
        for k, cell in enumerate(CELLS):
            xg1 = 0.84 + SLICE * k
            xg2 = xg1 + 1.40
            xp = xg2 + 0.90
            xg3 = xp + 2.35
            xg4 = xg3 + 1.90
            px1, px2 = self.inverter(xg1, INV_F), self.inverter(xg2, INV_F)
            nx2, nx1 = self.inverter(xg3, INV_R, mirror=True), self.inverter(xg4, INV_R, mirror=True)
            for inv in (px1, px2, nx2, nx1):
                self.to_rail(inv["p_src"], "vsw")
                self.to_rail(inv["n_src"], "vssa_mid")
            # switch pairs, W 0.5 um a unit: wire | to-wire gate | pc or nc | to-dump gate | dump
            w = 0.5 * cell
            pg, pst = p.fingers("pfet", xp, y["p_row"], w, [0.15, 0.15])
            ng, nst = p.fingers("nfet_lvt", xp, y["n_row_top"] - w, w, [0.15, 0.15])
            # inputs: pon from the top edge, non from the bottom edge, on metal 2
            self.lanes[f"pon{k}"] = (self.gate_contact(px1, "B", via=True), y["B"])
            self.lanes[f"non{k}"] = (self.gate_contact(nx1, "C", via=True), y["C"])
            # P pair: px1 out to px2's gate (li, level A); px2's gate to the wire
            # switch (poly, level B); px2 out to the dump switch (li, level A)
            xc = self.gate_contact(px2, "A")
            p.box("li", px1["out"][0], y["A"] - 0.085, xc, y["A"] + 0.085)
            p.box("poly", pg[0][0], y["B"] - 0.1, pg[0][1], y["p_row"])
            p.box("poly", xg2, y["B"] - 0.1, pg[0][1], y["B"] + 0.1)
            xd = (pg[1][0] + pg[1][1]) / 2 + 0.25
            p.box("poly", pg[1][0], y["A"] - 0.135, pg[1][1], y["p_row"])
            p.box("poly", pg[1][0], y["A"] - 0.135, xd, y["A"] + 0.135)
            p.poly_contact(xd, y["A"], along="x")
            p.box("li", px2["out"][0], y["A"] - 0.085, xd, y["A"] + 0.085)
            # N pair, mirrored: nx1 out to nx2's gate (level D); nx2's gate to the
            # dump switch (poly, level C); nx2 out to the wire switch (level D)
            xc = self.gate_contact(nx2, "D")
            p.box("li", xc, y["D"] - 0.085, nx1["out"][1], y["D"] + 0.085)
            p.box("poly", ng[1][0], y["n_row_top"], ng[1][1], y["C"] + 0.1)
            p.box("poly", ng[1][0], y["C"] - 0.1, xg3, y["C"] + 0.1)
            xw = (ng[0][0] + ng[0][1]) / 2 - 0.25
            p.box("poly", ng[0][0], y["n_row_top"], ng[0][1], y["D"] + 0.135)
            p.box("poly", xw, y["D"] - 0.135, ng[0][1], y["D"] + 0.135)
            p.poly_contact(xw, y["D"], along="x")
            p.box("li", xw, y["D"] - 0.085, nx2["out"][1], y["D"] + 0.085)
            # switch terminals: wire and dump to their rails, pc and nc to their tracks
            self.to_rail(pst[0], "wire_p")
            self.to_rail(pst[2], "dump_p")
            self.to_rail(pst[1], ("pc", k))
            p.box("li", nst[0][0], nst[0][1], nst[0][2], max(nst[0][3], y["wire_n"] + 0.085))
            p.mcon(mid(nst[0]), y["wire_n"])
            self.to_rail(nst[2], "dump_n")
            self.to_rail(nst[1], ("nc", k))
            # wire: the N pair's side up to the P row's rail, across the gap on metal 2
            xw = mid(pst[0])
            p.via(xw, y["wire_p"])
            p.via(xw, y["wire_n"])
            p.box("m2", xw - 0.16, y["wire_n"], xw + 0.16, y["wire_p"])
        # pd: two inverters on vdda, then the hvt header of vsw
        xs = 0.30 + SLICE * 3
        xh = self.pd_header(xs, INV_PD, HEADER, "vdda_mid")
        # the supplies' second rails: vdda_mid to vdda_top, vssa_mid to vssa_bot, on metal 2
        xs = xh + 1.18 + 0.45
        for lo, hi in (("vdda_mid", "vdda_top"), ("vssa_bot", "vssa_mid")):
            p.via(xs, y[lo])
            p.via(xs, y[hi])
            p.box("m2", xs - 0.16, y[lo], xs + 0.16, y[hi])
        self.width = xs + 0.45

    # P units over their cascodes, and the bias bars
    def p_block(self):
        p, y = self.pen, self.y
        bars = {"vbp": [], "vcp": []}
        for i in range(9):
            xu = 0.30 + P_PITCH * i
            ug, us = p.fingers("pfet", xu, y["unit"], P_UNIT[0], [P_UNIT[1]])
            xg = (ug[0][0] + ug[0][1]) / 2
            p.box("poly", ug[0][0], y["unit"], ug[0][1], y["vbp"] + 0.165)
            if i in (0, 8):
                # dummy: gate, source and drain on vdda
                p.poly_contact(xg, y["vbp"], along="y")
                p.box("li", us[0][0], y["vbp"] - 0.085, xg, y["vbp"] + 0.085)
                for strip in us:
                    self.to_rail(strip, "vdda_top")
                continue
            k = CELLS.index(UNIT_ORDER[i - 1])
            bars["vbp"].append(ug[0])
            self.to_rail(us[0], "vdda_top")
            # cascode: its source strip under the unit's drain strip
            cg, cs = p.fingers("pfet", mid(us[1]) - 0.065 - CUT / 2, y["casc"], P_CASC[0], [P_CASC[1]])
            bars["vcp"].append(cg[0])
            p.box("poly", cg[0][0], y["casc"], cg[0][1], y["vcp"] + 0.165)
            p.box("li", us[1][0], cs[0][1], us[1][2], us[1][3])
            p.mcon(mid(us[1]), y["ps"][k])
            self.ends[f"ps{k}"].append(mid(us[1]))
            self.to_rail(cs[1], ("pc", k))
        for net, gates in bars.items():
            p.box("poly", gates[0][0], y[net] - 0.165, gates[-1][1], y[net] + 0.165)
            for g1, g2 in gates:
                xg = (g1 + g2) / 2
                p.poly_contact(xg, y[net], along="y")
                p.mcon(xg, y[net])

    def rails(self):
        """Metal-1 rails across the tap, tracks between a net's contacts, the
        pd rail on metal 3, and the ptap and ntap strips."""
        p, y, w = self.pen, self.y, self.width
        self.rail = {"vssa_bot": 0.5, "vbn": RAIL, "vcn": RAIL, "vssa_mid": 0.4, "dump_n": RAIL,
                     "wire_p": RAIL, "dump_p": RAIL, "vdda_mid": RAIL, "vcp": RAIL, "vbp": RAIL, "vdda_top": 0.4}
        for net, width in self.rail.items():
            p.box("m1", 0, y[net] - width / 2, w, y[net] + width / 2)
        for name, xs in self.ends.items():
            if name in self.rail:
                continue
            yc = y[name] if name in y else y[name[:2]][int(name[2:])]
            x1, x2 = min(xs) - 0.145, max(xs) + 0.145
            if x2 - x1 < 0.5:           # metal-1 area
                x1, x2 = (x1 + x2) / 2 - 0.25, (x1 + x2) / 2 + 0.25
            p.box("m1", x1, yc - TRACK / 2, x2, yc + TRACK / 2)
        p.box("m3", 0, y["B"] - 0.2, w, y["B"] + 0.2)
        # the logic inputs on metal 2: pon to the top edge, non to the bottom edge
        for name, (xc, yc) in self.lanes.items():
            p.box("m2", xc - 0.1, yc, xc + 0.1, y["top"] if name.startswith("pon") else 0)
        for net in ("vssa_bot", "vdda_top"):
            p.tap_row(0, w, y[net])

    def masks(self):
        """Wells and implants in bands across the tap; threshold masks and npc
        around what needs them."""
        p, y, w = self.pen, self.y, self.width
        ptap_top = y["vssa_bot"] + 0.15 + IMPLANT
        p.box("psdm", 0, y["vssa_bot"] - 0.15 - IMPLANT, w, ptap_top)
        p.box("nsdm", 0, ptap_top, w, y["well"])
        p.well_band(w, y["well"], y["vdda_top"], y["top"])


def array(layout):
    """15 taps abutted, the dump diodes at the right end, and the ports
    labelled on metal in the schematic's order."""
    tap = Tap(layout)
    top = Pen(layout, "scitap_array")
    y, w = tap.y, tap.width
    for k in range(N_TAPS):
        top.cell.insert(db.CellInstArray(tap.pen.cell.cell_index(), db.Trans(snap(w * k), 0)))
    diodes(top, tap, w * N_TAPS)
    nets = {"vdda": ("m1", "vdda_top"), "vssa": ("m1", "vssa_bot"), "pd": ("m3", "B"), "wire": ("m1", "wire_p"),
            "dump_p": ("m1", "dump_p"), "dump_n": ("m1", "dump_n"), "vbp": ("m1", "vbp"), "vcp": ("m1", "vcp"),
            "vbn": ("m1", "vbn"), "vcn": ("m1", "vcn")}
    for net, (metal, at) in nets.items():
        top.label(metal, net, 0.1, y[at])
    for side, yl in (("pon", y["top"] - 0.1), ("non", 0.1)):
        for k in range(N_TAPS):
            for i in range(3):
                top.label("m2", f"{side}{3 * k + i}", w * k + tap.lanes[f"{side}{i}"][0], yl)
    return top, tap


def diodes(p, tap, x0):
    """The dump returns beside the last tap: MDP, a diode nfet from dump_p to
    vssa, in the N half; MDN, a diode lvt pfet from vdda to dump_n, in the P
    half.  The supply rails, taps, wells and implants run on over them."""
    y = tap.y
    we = 4.1
    for net in ("vssa_bot", "vdda_top"):
        yc = y[net]
        width = tap.rail[net]
        p.box("m1", x0, yc - width / 2, x0 + we, yc + width / 2)
        p.tap_row(x0, x0 + we, yc)
    # MDP: W=2 L=1, its gate and drain on dump_p, taken up to the dump_p rail on metal 2
    wd, ld = DIODE_P
    ym = y["vbn"] - wd / 2
    g, st = p.fingers("nfet", x0 + 0.6, ym, wd, [ld])
    p.box("li", st[0][0], y["vssa_bot"], st[0][2], st[0][3])
    xg = (g[0][0] + g[0][1]) / 2
    yc = ym + wd + 0.40
    p.box("poly", g[0][0], ym + wd, g[0][1], yc + 0.135)
    p.poly_contact(xg, yc, along="x")
    p.box("li", xg, yc - 0.085, st[1][2], yc + 0.085)
    p.box("li", st[1][0], st[1][1], st[1][2], yc + 0.085)
    xd = mid(st[1])
    p.mcon(xd, ym + wd / 2)
    p.via(xd, ym + wd / 2)
    p.via(xd, y["dump_p"])
    p.box("m2", xd - 0.16, ym + wd / 2, xd + 0.16, y["dump_p"])
    p.box("m1", x0, y["dump_p"] - RAIL / 2, xd + 0.16, y["dump_p"] + RAIL / 2)
    # MDN: four fingers of W=5 L=0.35, sources on vdda; gates (a bar above) and
    # drains on dump_n, taken down to the dump_n rail on metal 2
    wd, ld, n = DIODE_N
    ym = y["vbp"] - 0.32 - wd
    g, st = p.fingers("pfet_lvt", x0 + 0.6, ym, wd, [ld] * n)
    for g1, g2 in g:
        p.box("poly", g1, ym + wd, g2, y["vbp"] + 0.165)
    p.box("poly", g[0][0], y["vbp"] - 0.165, g[-1][1], y["vbp"] + 0.165)
    for strip in st[0::2]:
        p.box("li", strip[0], strip[1], strip[2], y["vdda_top"])
    drains = [mid(strip) for strip in st[1::2]]
    yd = ym + wd / 2
    for xd in drains:
        p.mcon(xd, yd)
    p.poly_contact(drains[0], y["vbp"], along="y")
    p.mcon(drains[0], y["vbp"])
    p.box("m1", drains[0] - 0.145, yd - 0.145, drains[-1] + 0.145, yd + 0.145)
    p.box("m1", drains[0] - 0.145, yd - 0.145, drains[0] + 0.145, y["vbp"] + 0.145)
    xv = drains[0]
    p.via(xv, yd)
    p.via(xv, y["dump_n"])
    p.box("m2", xv - 0.16, y["dump_n"], xv + 0.16, yd)
    p.box("m1", x0, y["dump_n"] - RAIL / 2, xv + 0.16, y["dump_n"] + RAIL / 2)
    # wells, implants and the lvt mask, as in the taps
    ptap_top = y["vssa_bot"] + 0.15 + IMPLANT
    ntap_bot = y["vdda_top"] - 0.15 - IMPLANT
    p.box("psdm", x0, y["vssa_bot"] - 0.15 - IMPLANT, x0 + we, ptap_top)
    p.box("nsdm", x0, ptap_top, x0 + we, y["well"])
    p.box("psdm", x0, y["well"], x0 + we, ntap_bot)
    p.box("nsdm", x0, ntap_bot, x0 + we, y["top"] - 0.05)
    p.box("nwell", x0, y["well"], x0 + we, y["top"])
    p.put("lvtn", p.region("pfet_lvt", VT_ENCL))
    p.put("npc", p.region("npc", 0, 0.27))


def main(argv=None):
    ap = argparse.ArgumentParser(description="draw scitap_array")
    ap.add_argument("out")
    args = ap.parse_args(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    top, tap = array(layout)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    print(f"tap {tap.width:.3f} x {tap.y['top']:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
