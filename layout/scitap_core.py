import argparse
import sys
from pathlib import Path

import klayout.db as db

from draw import Pen, snap

# The assembled core: the array across the top, its pon straight up to the
# top edge, its non round its far end to the pins beside them; at the wire's
# end, under the array, the DAC (mirrored, so that its wire, dump_n, vcn and
# vbn meet the array's in the same order) over the input stage, the latch
# beside the input stage; the bias (rotated, lanes on top) under the rest of
# the array.  Logic pins on the top edge, analog pins on the bottom edge.
# Layers: m1 and m3 run across, m2 runs up and down (so any two cross), m4
# carries the supplies.  Block pins as read from their GDS (block origin).

GDS = {b: f"build/gds/scitap_{b}.gds" for b in ("array", "dac", "rgc", "latch", "bias")}

# --- placement (core um) -------------------------------------------------------
XA, YA = 15.0, 136.45       # array R0: 15 um for the lines down its left edge; over the channel
H = YA + 26.97              # top edge: the array's top, where its pon leave in m2
XD, DY = 15.0, 120.915      # DAC M0 (y -> DY - y): its top at 120.94, thr at its bottom edge
RX, RY = 2.2, 48.945        # input stage M135 ((x, y) -> (RX - y, RY - x)): wire in at its top
XL = 57.9                   # latch R0 at (XL, RY): x and y straight from the input stage
BX, BY = 438.19, 87.48      # bias R270 ((x, y) -> (BX + y, BY - x)): lanes on top, 0.6 above y 0
XW = RX + 9.05              # the wire's column: straight down into the input stage's wire rail
XDN = XW + 1.6              # dump_n's column, inside the wire's (the order at both ends)
XUC, XUB = 13.65, 14.45     # vcn, vbn down from the array to the DAC, beside dump_n
XBN, XCN = 0.45, 1.05       # vbn, vcn up the left edge from the bias
XS0 = XA + 441.2 + 0.6      # the strip of logic pins right of the array, on metal 2's routing pitch
PIN_PITCH = 0.46           # the kit's metal-2 track pitch: a router above reaches every pin
CURTAIN = {f"thr{k}": 103.6 + 0.5 * k for k in range(7)}      # columns right of the DAC, 0.5 pitch
CURTAIN.update({"pd": 107.1, "clk": 108.1, "dec": 109.1})     # vssa at 107.6 and 108.6
U0 = 121.95                 # the channel's lowest metal-3 track, 0.33 over the risers' vias

# array pins (array origin): m1 rails at its left edge, pon/non m2 at its top/bottom edge
A_RAIL = {"vssa": 0.25, "vbn": 2.19, "vcn": 5.79, "dump_n": 9.28, "wire": 13.88,
          "vcp": 20.65, "vbp": 26.07, "vdda": 26.62}
PON_X = [0.59, 8.74, 16.89, 29.73, 37.88, 46.03, 58.87, 67.02, 75.17, 88.01, 96.16, 104.31, 117.15, 125.30,
         133.45, 146.29, 154.44, 162.59, 175.43, 183.58, 191.73, 204.57, 212.72, 220.87, 233.71, 241.86,
         250.01, 262.85, 271.00, 279.15, 291.99, 300.14, 308.29, 321.13, 329.28, 337.43, 350.27, 358.42,
         366.57, 379.41, 387.56, 395.71, 408.55, 416.70, 424.85]
NON_X = [x + 7.05 for x in PON_X]          # non k is 7.05 right of pon k in every tap
A_PD = (437.1, 12.53)       # the array's pd rail (m3) ends here on the right

# DAC pins (DAC origin), seen through M0
D_RAIL = {"wire": 34.28, "dump_n": 33.08, "pd": 36.33, "vcn": 5.79, "vbn": 1.44,
          "vssa": 0.25, "vdda": 40.38}
D_START = {"wire": 8.5, "dump_n": 8.5, "pd": 55.69, "vcn": 0.79, "vbn": 0.29}   # rail ends (pd: right end)
THR_X = [13.3, 19.05, 24.8, 30.55, 37.2, 43.85, 50.5]


def dy(y):
    return DY - y


# ----------------------------------------------------------------------------


class Core:
    def __init__(self, layout):
        self.layout = layout
        self.pen = Pen(layout, "scitap_core")
        self.cells = {}
        for b, path in GDS.items():
            layout.read(path)
            self.cells[b] = layout.cell(f"scitap_{b}")

    # --- primitives -----------------------------------------------------------

    def box(self, layer, x1, y1, x2, y2):
        self.pen.box(layer, x1, y1, x2, y2)

    def via1(self, x, y, m1=(0.32, 0.26), m2=(0.26, 0.32)):
        """via with its pads: 0.055 all round, 0.085 on two opposite sides
        (default: m1 long in x, m2 long in y, for m1 runs and m2 columns)."""
        self.pen.via(x, y, m1, m2)

    def via2(self, x, y, m2=(0.28, 0.37), m3=0.33):
        """via2 with m2 0.04 round and 0.085 on two sides, m3 0.065 round."""
        self.pen.via2(x, y, m2, m3)

    def via3(self, x, y):
        self.pen.via3(x, y)

    def stack(self, x, y, top="m4", bottom="m1"):
        """Vias from bottom to top at one place, pads 0.32 (m1, m2), 0.49 (m3)."""
        order = ["m1", "m2", "m3", "m4"]
        lo, hi = order.index(bottom), order.index(top)
        if lo <= 0 < hi:
            self.via1(x, y, (0.32, 0.32), (0.32, 0.32))
        if lo <= 1 < hi:
            self.via2(x, y, (0.37, 0.37), 0.49)
        if lo <= 2 < hi:
            self.via3(x, y)

    def label(self, metal, text, x, y):
        self.pen.label(metal, text, x, y)

    def place(self, block, code, x, y):
        trans = db.Trans(getattr(db.Trans, code), snap(x), snap(y))
        self.pen.cell.insert(db.CellInstArray(self.cells[block].cell_index(), trans))

    # --- the blocks -------------------------------------------------------------

    def blocks(self):
        self.place("array", "R0", XA, YA)
        self.place("dac", "M0", XD, DY)
        self.place("rgc", "M135", RX, RY)
        self.place("latch", "R0", XL, RY)
        self.place("bias", "R270", BX, BY)

    # --- the wire, dump_n and their shields ---------------------------------------

    def wire(self):
        """The wire in metal 1 only, 0.3 wide as the blocks' rails: from the
        array's left edge to one column (x = XW) that runs straight into the
        input stage's rail, with a stub into the DAC's rail; vssa metal 1 on
        both sides, and vssa metal 2 over the stubs where vbn and vcn cross
        them in metal 3 (the array's vbn and vcn lie under its wire, between
        the wire's way down and the channel, so they must cross it once)."""
        yw, yd = YA + A_RAIL["wire"], dy(D_RAIL["wire"])
        self.box("m1", XW - 0.16, YA + 13.73, XA + 0.2, YA + 14.03)
        self.box("m1", XW - 0.16, RY + 25.6, XW + 0.16, YA + 14.03)
        self.box("m1", XW - 0.16, yd - 0.15, XD + D_START["wire"] + 0.2, yd + 0.15)
        # dump_n: a column inside the wire's, 0.3 wide, array to DAC
        x = XDN
        self.box("m1", x - 0.15, YA + 9.13, XA + 0.2, YA + 9.43)
        self.box("m1", x - 0.15, dy(D_RAIL["dump_n"]) - 0.15, x + 0.15, YA + 9.43)
        self.box("m1", x - 0.15, dy(D_RAIL["dump_n"]) - 0.15, XD + D_START["dump_n"] + 0.2,
                 dy(D_RAIL["dump_n"]) + 0.15)
        # vssa shields, 0.3 wide, 0.3 to 0.5 from the wire: outside the column and over
        # the array stub; inside, over and under the DAC stub; the inner one is
        # cut by the DAC stub into two pieces
        xo, xi, end = XW - 0.81, XW + 0.81, XD + D_START["wire"] - 0.3
        self.box("m1", xo - 0.15, 77.2, xo + 0.15, yw + 0.75)
        self.box("m1", xo - 0.15, yw + 0.45, XA - 0.3, yw + 0.75)
        self.box("m1", xi - 0.15, yd + 0.45, xi + 0.15, yw - 0.45)
        self.box("m1", xi - 0.15, yw - 0.75, XA - 0.3, yw - 0.45)
        self.box("m1", xi - 0.15, yd + 0.45, end, yd + 0.75)
        self.box("m1", xi - 0.15, 77.2, xi + 0.15, yd - 0.45)
        self.box("m1", xi - 0.15, yd - 0.75, end, yd - 0.45)
        # metal 2 on vssa between the stubs and the bias lines that cross them
        self.box("m2", xi - 0.15, YA + 8.9, XA - 0.1, YA + 14.3)
        self.via1(xi, YA + 11.5, (0.26, 0.32), (0.32, 0.32))
        for x, y in ((xo, 100.0), (xi, 100.0), (xi, 78.0)):
            self.stack(x, y)
        self.box("m4", xi - 0.25, 77.75, xi + 0.25, 100.5)

    # --- bias lines --------------------------------------------------------------

    def bias_lines(self):
        """From their lanes in the bias, metal 3 down over the bias and along
        under the input stage and latch (the one tapped farthest right
        lowest), away from the clock and the tap drivers; vbp and vcp up into
        the input stage's rails, which carry them on to the array; vbn and
        vcn up the left edge and across the wire's stub to the array and on
        down to the DAC's rails; vbb into the input stage's vbb track."""
        tap = {"vcn": 176.0, "vbn": 181.8, "vcp": 183.6, "vbp": 185.4, "vbb": 194.5}
        lane = {"vbp": -3.8, "vcp": -4.3, "vbn": -7.3, "vcn": -5.3, "vbb": -5.8}
        run = {"vbb": 16.2, "vbp": 16.85, "vcp": 17.5, "vbn": 18.15, "vcn": 18.8}
        end = {"vbb": RX + 46.44, "vbp": RX + 0.55, "vcp": RX + 6.25, "vbn": XBN, "vcn": XCN}
        for net in tap:
            x, y = tap[net], BY - lane[net]
            self.via2(x, y, (0.37, 0.28))
            self.box("m3", x - 0.15, run[net] - 0.15, x + 0.15, y)
            self.box("m3", end[net] - 0.15, run[net] - 0.15, x + 0.15, run[net] + 0.15)
        # up into the input stage: vbp and vcp rails' lower ends, vbb's track
        for net in ("vbp", "vcp"):
            x = end[net]
            self.via2(x, run[net])
            self.box("m2", x - 0.1, run[net], x + 0.1, 20.5)
            self.via1(x, 20.5, (0.3, 0.32), (0.26, 0.32))
            self.box("m1", x - 0.15, 20.34, x + 0.15, RY - 27.3)
        x = end["vbb"]
        self.via2(x, run["vbb"])
        self.box("m2", x - 0.1, run["vbb"], x + 0.1, 20.6)
        self.via2(x, 20.6)
        self.box("m3", x - 0.15, 20.6, x + 0.15, RY - 2.2)
        for y in (RY - 2.2, RY + 2.2):       # two, so x and y see the same
            self.via1(x, y, (0.26, 0.32), (0.32, 0.32))
            self.via2(x, y, (0.37, 0.37), 0.49)
        # vbp and vcp: the input stage's rails' upper ends to the array
        for net in ("vbp", "vcp"):
            x = end[net]
            self.box("m1", x - 0.15, RY + 27.3, x + 0.15, YA + A_RAIL[net] + 0.15)
            self.box("m1", x - 0.15, YA + A_RAIL[net] - 0.15, XA + 0.2, YA + A_RAIL[net] + 0.15)
        # vbn and vcn: up the left edge, over to x = XUB / XUC, down over the
        # wire's and dump_n's stubs to the array and on to the DAC
        top = {"vbn": YA + 17.15, "vcn": YA + 16.5}
        col = {"vbn": XUB, "vcn": XUC}
        for net in ("vbn", "vcn"):
            x0, x1 = end[net], col[net]
            self.box("m3", x0 - 0.15, run[net] - 0.15, x0 + 0.15, top[net] + 0.15)
            self.box("m3", x0 - 0.15, top[net] - 0.15, x1 + 0.15, top[net] + 0.15)
            ydac = dy(D_RAIL[net])
            self.box("m3", x1 - 0.15, ydac, x1 + 0.15, top[net] + 0.15)
            for y, x2 in ((YA + A_RAIL[net], XA + 0.2), (ydac, XD + D_START[net] + 0.2)):
                self.via2(x1, y, (0.37, 0.37), 0.49)
                self.via1(x1, y, (0.32, 0.32), (0.32, 0.32))
                self.box("m1", x1 - 0.16, y - 0.15, x2, y + 0.15)

    # --- the input stage to the latch ---------------------------------------------

    def pair(self):
        """x and y in metal 2, 0.2 wide, 2 apart, straight from the input
        stage's x and y tracks to the latch's inputs: both 34 um, y with a
        0.45 stub past its via so the two are equal; vssa metal 2 outside
        them between the blocks, on the latch's vssa strap."""
        xe = XL - 0.5
        for net, xv, yv, pin in (("x", RX + 21.2, RY + 1.0, (0.885, 1.115)),
                                 ("y", RX + 21.65, RY - 1.0, (-1.16, -0.84))):
            self.via1(xv, yv, (0.26, 0.32), (0.32, 0.32))
            self.box("m2", RX + 21.2 - 0.1, yv - 0.1, xe, yv + 0.1)
            self.via1(xe, yv, (0.32, 0.32), (0.32, 0.32))
            self.box("m1", xe - 0.16, RY + pin[0], XL + 0.3, RY + pin[1])
        for s in (1, -1):
            self.box("m2", 54.6, RY + s * 2.85, XL + 0.2, RY + s * 3.15)

    # --- logic lines: the DAC's thr, the latch's pd, clk and dec ------------------

    def curtain(self):
        """Each up a metal-2 column right of the DAC (0.5 pitch) to its track
        in the channel: thr from the DAC's lower edge along metal-1 tracks
        under it; pd, clk and dec from the latch, clk between two vssa
        columns; the input stage's pd joins the latch's, the DAC's pd rail is
        fed from its right end."""
        self.col = {}
        for k, xt in enumerate(THR_X):
            net, y = f"thr{k}", 77.5 + 0.34 * k
            x, xc = XD + xt, CURTAIN[net]
            self.box("m2", x - 0.16, y, x + 0.16, DY - 35.6)
            self.via1(x, y)
            self.box("m1", x, y - 0.07, xc, y + 0.07)
            self.via1(xc, y)
            self.col[net] = (xc, y)
        # pd: the input stage's pad (a metal-1 patch for the via's enclosure)
        xp, yp = RX + 44.25, RY + 9.05
        self.box("m1", RX + 44.12, RY + 8.8, RX + 44.38, RY + 9.3)
        self.via1(xp, yp, (0.26, 0.32), (0.32, 0.32))
        self.box("m2", xp - 0.1, yp - 0.1, XL + 31.75, yp + 0.1)
        for net, xl, y0, y in (("pd", 31.75, RY + 7.4, 60.0), ("clk", 34.65, RY + 7.4, 61.0),
                               ("dec", 37.415, RY - 7.4, 40.6)):
            x, xc = XL + xl, CURTAIN[net]
            self.box("m2", x - 0.16, min(y0, y), x + 0.16, max(y0, y))
            self.via1(x, y)
            self.box("m1", x, y - 0.07, xc, y + 0.07)
            self.via1(xc, y)
            self.col[net] = (xc, y)
        # the DAC's pd rail (m3) from its right end
        xc, yr = CURTAIN["pd"], dy(D_RAIL["pd"])
        self.via2(xc, yr)
        self.box("m3", XD + D_START["pd"] - 0.2, yr - 0.245, xc, yr + 0.245)
        # the vssa columns beside clk, tied to the vssa run
        for xc in (CURTAIN["clk"] - 0.5, CURTAIN["clk"] + 0.5):
            self.box("m2", xc - 0.1, 40.0, xc + 0.1, 100.0)
            self.stack(xc, 100.0, bottom="m2")

    # --- the channel under the array and the pins on the top edge -----------------

    def channel(self):
        """non k down from the array's lower edge to a metal-1 track (0.34
        pitch), along it to its column in the strip right of the array; the
        others on metal-3 tracks (0.63 pitch) in the same band: clk on the
        lowest, far from the array's bias rails, then vssa, dec, vssa, thr,
        the slow inputs with pd among them, and vssa under the array.  Columns
        on the pin pitch; neighbouring columns take tracks far apart so that
        their vias never face each other."""
        strip = ([f"non{k}" for k in range(45)] + [f"thr{k}" for k in range(7)] + ["pd", "clk", "boost"]
                 + [f"trimp{k}" for k in range(5)] + [f"trimn{k}" for k in range(5)] + ["dec"])
        self.strip = {net: XS0 + PIN_PITCH * c for c, net in enumerate(strip)}
        for k in range(45):
            net = f"non{k}"
            t = k // 2 if k % 2 == 0 else 23 + k // 2
            y, x, xs = 121.2 + 0.34 * t, XA + NON_X[k], self.strip[net]
            self.box("m2", x - 0.16, y, x + 0.16, YA + 0.3)
            self.via1(x, y)
            self.box("m1", x, y - 0.07, xs, y + 0.07)
            self.via1(xs, y)
            self.box("m2", xs - 0.07, y, xs + 0.07, H)
        # the bias's logic inputs: up from their lanes in metal 3, then metal 2
        lane = {"pd": -30.8, "boost": -31.3}
        lane.update({f"trimp{k}": v for k, v in enumerate((-6.8, -8.3, -9.8, -11.3, -12.3))})
        lane.update({f"trimn{k}": v for k, v in enumerate((-15.3, -16.3, -17.8, -19.3, -20.3))})
        riser = [f"trimp{k}" for k in range(5)] + [f"trimn{k}" for k in range(5)] + ["boost", "pd"]
        src = dict(self.col)
        for j, net in enumerate(riser):
            x, y = 331.2 + 0.7 * j, BY - lane[net]
            self.via2(x, y, (0.37, 0.28))
            self.box("m3", x - 0.15, y, x + 0.15, 121.3)
            self.via2(x, 121.3)
            if net != "pd":
                src[net] = (x, 121.3)
            else:
                self.bias_pd = (x, 121.3)
        track = {net: u for u, net in zip((4, 6, 8, 10, 5, 7, 9), (f"thr{k}" for k in range(7)))}
        slow = ["boost"] + [f"trimp{k}" for k in range(5)] + [f"trimn{k}" for k in range(5)]
        track.update({net: 11 + (i % 2) * 6 + i // 2 for i, net in enumerate(slow)})
        track.update({"clk": 0, "dec": 2, "pd": 22})
        for net, u in track.items():
            y, (x0, y0), xs = U0 + 0.63 * u, src[net], self.strip[net]
            self.box("m2", x0 - 0.1, min(y0, y), x0 + 0.1, max(y0, y))
            self.via2(x0, y)
            self.box("m3", x0, y - 0.15, xs, y + 0.15)
            self.via2(xs, y)
            self.box("m2", xs - 0.07, y, xs + 0.07, H)
            if net == "pd":
                xb, yb = self.bias_pd
                self.box("m2", xb - 0.1, yb, xb + 0.1, y)
                self.via2(xb, y)
        # vssa tracks: either side of dec, and the top one, under the array
        for u, xc in ((1, CURTAIN["clk"] - 0.5), (3, CURTAIN["clk"] + 0.5), (23, CURTAIN["clk"] - 0.5)):
            y = U0 + 0.63 * u
            self.box("m2", xc - 0.1, 100.0, xc + 0.1, y)
            self.via2(xc, y)
            self.box("m3", xc, y - 0.15, self.strip["dec"] + 0.165, y + 0.15)
        # pd to the array: its pd rail's right end, over to pd's column
        xs, y = self.strip["pd"], YA + A_PD[1]
        self.box("m3", XA + A_PD[0] - 0.2, y - 0.245, xs, y + 0.245)
        self.via2(xs, y)
        # pon: the array's own metal 2 at the top edge
        for k, x in enumerate(PON_X):
            self.box("m2", XA + x - 0.16, H - 0.5, XA + x + 0.16, H)
            self.label("m2", f"pon{k}", XA + x, H - 0.1)
        for net, x in self.strip.items():
            self.label("m2", net, x, H - 0.1)

    # --- supplies ----------------------------------------------------------------

    def supplies(self):
        """Metal 4, 0.047 ohm/sq; vdda and vssa never cross.  vdda: a trunk
        2.4 um wide up the left edge, a run 2 um wide near the bottom, risers
        to the latch, the DAC and the bias; vssa: a riser and a run across
        the middle at y = 100, 2 um wide, drops to each block.  The longest
        path, vssa's pin to the array, 540 um of 2 um, is 12.7 ohm, and one
        via stack to a block's rail about 11 ohm: all of the mean 0.22 mA
        through both would drop 5.2 mV, 0.29 % of 1.8 V; vdda's pin to the
        array, 177 um, 3.8 ohm: 3.3 mV with its stack, 0.18 %."""
        # vdda
        self.box("m4", 0.0, 0.0, 2.4, H - 0.07)
        self.box("m4", 0.0, 2.5, 401.0, 4.5)                               # off the edge: three pins there
        self.box("m4", 0.0, H - 1.07, XA - 1.25, H - 0.07)
        self.box("m1", XA - 1.7, YA + 26.42, XA + 0.2, YA + 26.82)         # the array's rail
        self.stack(XA - 1.5, YA + A_RAIL["vdda"])
        self.stack(RX, RY + 27.25)                                         # input stage's rail
        self.box("m4", 97.3, 2.5, 99.3, dy(D_RAIL["vdda"]) + 0.25)
        self.stack(98.3, dy(D_RAIL["vdda"]))                               # DAC's rail
        for y in (RY + 6.45, RY - 6.45):                                   # latch's strap
            self.stack(XL + 40.4, y, bottom="m2")
        self.box("m4", 399.0, 2.5, 401.0, BY + 2.25)
        self.stack(400.0, BY + 2.0, bottom="m2")                           # bias's lane
        # vssa
        self.box("m4", 419.0, 0.0, 421.0, 101.0)
        self.box("m4", 9.5, 99.0, 421.0, 101.0)
        self.box("m4", XA + 2.0, 99.0, XA + 4.0, YA + 0.5)
        self.stack(XA + 3.0, YA + A_RAIL["vssa"])                          # array's rail
        self.stack(XA + 3.0, dy(D_RAIL["vssa"]))                           # DAC's rail
        self.box("m4", RX + 48.23, RY + 27.0, RX + 49.23, 100.0)
        self.stack(RX + 48.73, RY + 27.25)                                 # input stage's rail
        self.box("m4", XL - 0.2, RY + 7.0, XL + 0.8, 100.0)
        self.stack(XL + 0.3, RY + 7.25, bottom="m2")                       # latch's strap
        for x in (200.0, 300.0):
            self.box("m4", x - 0.5, BY + 0.75, x + 0.5, 100.0)
            self.stack(x, BY + 1.0, bottom="m2")                           # bias's lane
        # pins on the bottom edge: vdda (the trunk's foot), iref, vssa
        self.label("m4", "vdda", 1.2, 0.5)
        self.label("m4", "vssa", 420.0, 0.5)
        x, y = 308.0, BY + 6.8
        self.via2(x, y, (0.37, 0.28))
        self.box("m3", x - 0.15, 0.0, x + 0.15, y)
        self.label("m3", "iref", x, 0.3)

    def draw(self):
        self.blocks()
        self.wire()
        self.bias_lines()
        self.pair()
        self.curtain()
        self.channel()
        self.supplies()
        return self.pen.cell


def main(argv=None):
    ap = argparse.ArgumentParser(description="draw scitap_core from the five blocks' GDS")
    ap.add_argument("out")
    args = ap.parse_args(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Core(layout).draw()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    box = cell.dbbox()
    print(f"scitap_core {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
