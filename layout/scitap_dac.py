import argparse
import collections
import sys
from pathlib import Path

import klayout.db as db

from draw import CUT, ENDCAP, IMPLANT, PITCH, RAIL, SD_END, SD_MID, TRACK, Pen, Rows, mid

# the DAC's floor plan (um); device sizes as in spice/scitap_dac.sp
BITS = 7
N_UNIT = (1.0, 4.0)                  # W, L, as the tap's
N_CASC = (1.0, 1.0)
ROWS, SLOTS = 3, 43                  # 129 slots: 127 units and 2 spare dummies
COL_PITCH = 1.75                     # as the tap's N columns (the gap holds a poly contact)
ROW_PITCH = 10.0                     # three alike rows: ptap, unit over cascode, nc tracks
X0 = 8.50                            # first column; the left strip holds the joining verticals
SWITCH_W = [0.5, 1.0, 2.0, 4.0, 8.0, 8.0, 8.0]
FINGER = 4.0                         # switch fingers at most this wide: the N row's height
INV_R = ((1.0, 0.15), (0.42, 1.0))   # driver inverters, (P W, L), (N W, L)
INV_PD = ((0.42, 0.15), (0.42, 0.35))
HEADER = (2.0, 0.15)                 # two fingers of the W=4 header

# Common centroid.  Three rows of 43 slots, point-symmetric about the centre
# slot (row 1, slot 21), which holds bit 0.  The first half of the slots (row
# 0, then row 1's slots 0..20) are numbered j = 0..63, and slot j takes bit
# 6 - (trailing zeros of j): odd j bit 6, j = 2 mod 4 bit 5, ... j = 32 bit 1;
# j = 0 is a spare, drawn as a dummy.  Each slot's mirror through the centre
# takes the same bit, so every bit's centroid is the centre slot's, and the
# rows, drawn alike at one pitch, put it at the array's centre; the bits are
# interleaved along each row.  A dummy at each row end besides (d):
#   row 2  d563656465616564656365646562656465636564656dd
#   row 1  d6465626564656365646560656465636564656265646d
#   row 0  dd656465636564656265646563656465616564656365d


def arrangement():
    grid = [[None] * SLOTS for _ in range(ROWS)]
    half = [(0, c) for c in range(SLOTS)] + [(1, c) for c in range(SLOTS // 2)]
    for j, (r, c) in enumerate(half):
        bit = None if j == 0 else 6 - ((j & -j).bit_length() - 1)
        grid[r][c] = grid[ROWS - 1 - r][SLOTS - 1 - c] = bit
    grid[1][SLOTS // 2] = 0
    return [[None] + row + [None] for row in grid]


class Dac(Rows):
    """The DAC in one cell: three rows of units over their cascodes at the
    bottom, then the switch pairs and their drivers (N row), the pd receivers
    and the header (P row)."""

    def __init__(self, layout):
        self.pen = Pen(layout, "scitap_dac")
        self.grid = arrangement()
        self.cols = [X0 + COL_PITCH * i for i in range(SLOTS + 2)]
        self.y = self.plan()
        self.ends = collections.defaultdict(list)   # (net, row): x of its contacts on a track
        self.lanes = {}
        for r in range(ROWS):
            self.unit_row(r)
        self.middle()
        self.rails()
        self.masks()

    @staticmethod
    def plan():
        y = {}
        for r in range(ROWS):
            yb = ROW_PITCH * r
            g = yb + 0.70 + SD_END                      # unit gate's lower edge
            y["vssa", r] = yb + 0.25                    # rail centre over the ptap
            y["diff", r] = yb + 0.70
            y["vbn", r] = g + 0.45
            for k in range(BITS):                       # ns tracks over the unit's gate
                y[f"ns{k}", r] = g + 0.95 + PITCH * k
            y["vcn", r] = g + N_UNIT[1] + SD_MID + N_CASC[1] / 2
            top = g + N_UNIT[1] + SD_MID + N_CASC[1] + SD_END
            for k in range(BITS):
                y[f"nc{k}", r] = top + 0.40 + PITCH * k
        y["vssa_mid"] = y["nc6", ROWS - 1] + 0.50
        y["n_row_top"] = y["vssa_mid"] + 0.35 + FINGER
        y["wire"] = y["n_row_top"] - 0.25
        y["dump_n"] = y["n_row_top"] - 1.45           # kept away from the wire
        y["nc_bar"] = y["n_row_top"] - 2.65
        y["D"] = y["n_row_top"] + 0.50
        y["C"] = y["D"] + 0.60
        y["B"] = y["C"] + 0.70
        y["A"] = y["B"] + 0.60
        y["well"] = (y["B"] + y["C"]) / 2
        y["p_row"] = y["A"] + 0.50
        y["vsw"] = y["p_row"] + 2.0 + 0.40
        y["vdda"] = y["vsw"] + 0.55
        y["top"] = y["vdda"] + 0.35
        return y

    # a row: units (L=4) under their cascodes (L=1) in one diffusion, dummies at the ends
    def unit_row(self, r):
        p, y = self.pen, self.y
        g_unit = (y["diff", r] + SD_END, y["diff", r] + SD_END + N_UNIT[1])
        g_casc = (g_unit[1] + SD_MID, g_unit[1] + SD_MID + N_CASC[1])
        units = [i for i, bit in enumerate(self.grid[r]) if bit is not None]
        for i, bit in enumerate(self.grid[r]):
            x = self.cols[i]
            xc = x + N_UNIT[0] / 2
            if bit is None:
                # dummy: gate, source and drain on vssa
                _, st = p.fingers("nfet", x, y["diff", r], N_UNIT[0], [N_UNIT[1]], across=True)
                p.box("li", xc - 0.1, y["vssa", r], xc + 0.1, st[1][3])
                continue
            _, st = p.fingers("nfet", x, y["diff", r], N_UNIT[0], [N_UNIT[1], N_CASC[1]], across=True)
            # source to the ptap, drain to its ns track, cascode drain up to its nc track
            p.box("li", xc - 0.1, y["vssa", r], xc + 0.1, st[0][3])
            p.box("li", xc - 0.085, y[f"ns{bit}", r] - 0.085, xc + 0.085, st[1][3])
            p.mcon(xc, y[f"ns{bit}", r])
            self.ends[f"ns{bit}", r].append(xc)
            p.box("li", xc - 0.085, st[2][1], xc + 0.085, y[f"nc{bit}", r] + 0.085)
            p.mcon(xc, y[f"nc{bit}", r])
            self.ends[f"nc{bit}", r].append(xc)
        # dummies in runs: one gate across a run, contacted in its first gap or outside
        yc = (g_unit[0] + g_unit[1]) / 2
        runs = []
        for i, bit in enumerate(self.grid[r]):
            if bit is None:
                if runs and runs[-1][-1] == i - 1:
                    runs[-1].append(i)
                else:
                    runs.append([i])
        for run in runs:
            x1, x2 = self.cols[run[0]], self.cols[run[-1]] + N_UNIT[0]
            if len(run) > 1:
                xg = x1 + N_UNIT[0] + (COL_PITCH - N_UNIT[0]) / 2
            else:
                xg = x1 - 0.375 if run[0] == 0 else x2 + 0.375
            p.box("poly", min(x1, xg) - ENDCAP, g_unit[0], max(x2, xg) + ENDCAP, g_unit[1])
            p.poly_contact(xg, yc, along="y")
            p.box("li", min(xg, x1 + N_UNIT[0] / 2), yc - 0.085, max(xg, x2 - N_UNIT[0] / 2), yc + 0.085)
        # the gate strips across the units, contacted in the gaps between them
        for (g1, g2), net in ((g_unit, "vbn"), (g_casc, "vcn")):
            p.box("poly", self.cols[units[0]] - ENDCAP, g1, self.cols[units[-1]] + N_UNIT[0] + ENDCAP, g2)
            for i in units[:-1]:
                xg = self.cols[i] + N_UNIT[0] + (COL_PITCH - N_UNIT[0]) / 2
                p.poly_contact(xg, y[net, r], along="y")
                p.mcon(xg, y[net, r])
                self.ends[net, r].append(xg)

    def to_rail(self, strip, net, key=None):
        """A contact strip stretched in li to a rail or track, and its mcon."""
        p = self.pen
        yr = self.y[net]
        p.box("li", strip[0], min(strip[1], yr - 0.085), strip[2], max(strip[3], yr + 0.085))
        if net == "vdda":
            return                      # the ntap strip's li and mcons
        p.mcon(mid(strip), yr)
        if key:
            self.ends[key].append(mid(strip))

    def middle(self):
        p, y = self.pen, self.y
        xp = X0 + 0.30
        top_row = ROWS - 1
        for k, w in enumerate(SWITCH_W):
            # switch pair, lvt, in one diffusion: wire | to-wire | nc | to-dump | dump,
            # or in two fingers each: nc | to-wire | wire | to-wire | nc | to-dump | dump | to-dump | nc
            nf = max(1, int(w / FINGER))
            wf = w / nf
            nets = ["wire", "nc", "dump"] if nf == 1 else ["nc", "wire", "nc", "dump", "nc"]
            kinds = ["w", "d"] if nf == 1 else ["w", "w", "d", "d"]
            g, st = p.fingers("nfet_lvt", xp, y["n_row_top"] - wf, wf, [0.15] * len(kinds))
            width = st[-1][2] + 0.065 - xp
            xg3 = xp + width + 1.17
            xg4 = xg3 + 1.90
            nx2, nx1 = self.inverter(xg3, INV_R, mirror=True), self.inverter(xg4, INV_R, mirror=True)
            for inv in (nx2, nx1):
                self.to_rail(inv["p_src"], "vsw")
                self.to_rail(inv["n_src"], "vssa_mid")
            # the input thr from the top edge, on metal 2, to nx1's gate
            self.lanes[f"thr{k}"] = self.gate_contact(nx1, "C", via=True)
            # nx1 out (gd) to nx2's gate (li, level D); nx2's gate to the dump
            # switch (poly, level C); nx2 out (gw) to the wire switch (level D)
            xc = self.gate_contact(nx2, "D")
            p.box("li", xc, y["D"] - 0.085, nx1["out"][1], y["D"] + 0.085)
            gw = [gate for gate, kind in zip(g, kinds) if kind == "w"]
            gd = [gate for gate, kind in zip(g, kinds) if kind == "d"]
            for g1, g2 in gd:
                p.box("poly", g1, y["n_row_top"], g2, y["C"] + 0.1)
            p.box("poly", gd[0][0], y["C"] - 0.1, xg3, y["C"] + 0.1)
            xw = (gw[0][0] + gw[0][1]) / 2 - 0.25
            for g1, g2 in gw:
                p.box("poly", g1, y["n_row_top"], g2, y["D"] + 0.135)
            p.box("poly", xw, y["D"] - 0.135, gw[-1][1], y["D"] + 0.135)
            p.poly_contact(xw, y["D"], along="x")
            p.box("li", xw, y["D"] - 0.085, nx2["out"][1], y["D"] + 0.085)
            # switch terminals: wire and dump to their rails; nc to a bar on
            # metal 1, and down on metal 2 to its track, over the units' li
            for strip, net in zip(st, nets):
                if net == "wire":
                    p.mcon(mid(strip), y["wire"])
                else:
                    self.to_rail(strip, "dump_n" if net == "dump" else "nc_bar")
            xs = [mid(strip) for strip, net in zip(st, nets) if net == "nc"]
            p.box("m1", xs[0] - 0.145, y["nc_bar"] - TRACK / 2, xs[-1] + 0.145, y["nc_bar"] + TRACK / 2)
            p.via(xs[0], y["nc_bar"])
            p.via(xs[0], y[f"nc{k}", top_row])
            p.box("m2", xs[0] - 0.16, y[f"nc{k}", top_row], xs[0] + 0.16, y["nc_bar"])
            self.ends[f"nc{k}", top_row].append(xs[0])
            xp = xg4 + 1.50
        self.switch_span = (X0, xp)
        # pd: two inverters on vdda, then the hvt header of vsw
        xs = xp
        xh = self.pd_header(xs, INV_PD, HEADER, "vdda")
        self.switch_span = (X0, xh + 1.18 + 0.45)

    def rails(self):
        """Metal-1 rails and tracks, the verticals on metal 2 that join the
        rows' tracks (left) and the vssa rails (right), pd on metal 3, the
        ptap and ntap strips."""
        p, y = self.pen, self.y
        self.width = w = self.cols[-1] + N_UNIT[0] + 0.375 + 0.135 + 1.0
        sx1, sx2 = self.switch_span
        joined = ["vbn", "vcn"] + [f"ns{k}" for k in range(1, BITS)] + [f"nc{k}" for k in range(BITS)]
        xv = {net: 0.45 + 0.50 * i for i, net in enumerate(joined)}
        for (net, r), xs in self.ends.items():
            x1, x2 = min(xs) - 0.145, max(xs) + 0.145
            if net in xv:
                x1 = xv[net] - 0.16
                p.via(xv[net], y[net, r])
            elif x2 - x1 < 0.5:         # metal-1 area
                x1, x2 = (x1 + x2) / 2 - 0.25, (x1 + x2) / 2 + 0.25
            width = RAIL if net in ("vbn", "vcn") else TRACK
            p.box("m1", x1, y[net, r] - width / 2, x2, y[net, r] + width / 2)
        for net, x in xv.items():
            ys = [y[n, r] for (n, r) in self.ends if n == net]
            p.box("m2", x - 0.16, min(ys), x + 0.16, max(ys))
        # vssa: a rail on each row's ptap and one under the N row, joined at the right end
        xr = w - 0.50
        for r in range(ROWS):
            p.box("m1", 0, y["vssa", r] - 0.25, w, y["vssa", r] + 0.25)
            p.via(xr, y["vssa", r])
        p.box("m1", 0, y["vssa_mid"] - 0.2, w, y["vssa_mid"] + 0.2)
        p.via(xr, y["vssa_mid"])
        p.box("m2", xr - 0.16, y["vssa", 0], xr + 0.16, y["vssa_mid"])
        for net in ("wire", "dump_n", "vsw"):
            p.box("m1", sx1, y[net] - RAIL / 2, sx2, y[net] + RAIL / 2)
        p.box("m1", 0, y["vdda"] - 0.2, w, y["vdda"] + 0.2)
        p.box("m3", sx1, y["B"] - 0.2, sx2, y["B"] + 0.2)
        # the logic inputs on metal 2, to the top edge
        for xc in self.lanes.values():
            p.box("m2", xc - 0.1, y["C"], xc + 0.1, y["top"])
        for yc in [y["vssa", r] for r in range(ROWS)] + [y["vdda"]]:
            p.tap_row(0, w, yc)

    def masks(self):
        """Wells and implants in bands across the DAC; threshold masks and npc
        around what needs them."""
        p, y, w = self.pen, self.y, self.width
        for r in range(ROWS):
            ptap_top = y["vssa", r] + 0.15 + IMPLANT
            p.box("psdm", 0, y["vssa", r] - 0.15 - IMPLANT, w, ptap_top)
            upper = y["vssa", r + 1] - 0.15 - IMPLANT if r + 1 < ROWS else y["well"]
            p.box("nsdm", 0, ptap_top, w, upper)
        p.well_band(w, y["well"], y["vdda"], y["top"])

    def label(self):
        p, y = self.pen, self.y
        sx1 = self.switch_span[0]
        nets = {"vdda": ("m1", 0.1, y["vdda"]), "vssa": ("m1", 0.1, y["vssa", 0]), "pd": ("m3", sx1 + 0.1, y["B"]),
                "wire": ("m1", sx1 + 0.1, y["wire"]), "dump_n": ("m1", sx1 + 0.1, y["dump_n"]),
                "vbn": ("m1", 0.45, y["vbn", 0]), "vcn": ("m1", 0.95, y["vcn", 0])}
        for net, (metal, x, yl) in nets.items():
            p.label(metal, net, x, yl)
        for name, xc in self.lanes.items():
            p.label("m2", name, xc, y["top"] - 0.1)


def main(argv=None):
    ap = argparse.ArgumentParser(description="draw scitap_dac")
    ap.add_argument("out")
    args = ap.parse_args(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    dac = Dac(layout)
    dac.label()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    print(f"dac {dac.width:.3f} x {dac.y['top']:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
