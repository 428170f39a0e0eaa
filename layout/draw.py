import collections

import klayout.db as db

# kit layers (layer, purpose), from sky130A.lyp
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvtp": (78, 44), "lvtn": (125, 44), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# rules used in placing (um)
GRID = 0.005
CUT = 0.17            # licon and mcon
SD_END = 0.29         # diffusion past an outer gate, with a contact
SD_MID = 0.30         # diffusion between two gates, with a contact
ENDCAP = 0.13         # poly past diffusion
PC_PDIFF = 0.235      # poly contact to P diffusion
IMPLANT = 0.125       # nsdm / psdm past diffusion
VT_ENCL = 0.18        # hvtp / lvtn past diffusion
RAIL = 0.30           # metal-1 rail width
TRACK = 0.23          # metal-1 track width (mcon + 0.03 each side)
PITCH = 0.45          # metal-1 track pitch


def snap(v):
    return int(round(v / GRID)) * int(round(GRID * 1000))


class Pen:
    """Boxes on the kit's layers in one cell, and the diffusions that the
    threshold masks and npc are drawn from at the end."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.found = collections.defaultdict(list)

    def box(self, layer, x1, y1, x2, y2):
        b = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(b)

    def mark(self, kind, x1, y1, x2, y2):
        self.found[kind].append(db.Box(snap(x1), snap(y1), snap(x2), snap(y2)))

    def region(self, kind, grow=0.0, close=0.0):
        r = db.Region(self.found[kind]).merged()
        if grow:
            r = r.sized(snap(grow))
        if close:
            r = r.sized(snap(close / 2)).sized(-snap(close / 2))
        return r

    def put(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[metal])).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def licon(self, xc, yc):
        self.box("licon", xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)

    def mcon(self, xc, yc):
        self.box("mcon", xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)

    def via(self, xc, yc, m1=(0.32, 0.32), m2=(0.32, 0.32)):
        """via with its pads (width, height); square by default."""
        self.box("via", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
        self.box("m1", xc - m1[0] / 2, yc - m1[1] / 2, xc + m1[0] / 2, yc + m1[1] / 2)
        self.box("m2", xc - m2[0] / 2, yc - m2[1] / 2, xc + m2[0] / 2, yc + m2[1] / 2)

    def via2(self, xc, yc, m2=(0.37, 0.37), m3=0.49):
        """via2 with its metal-2 pad (width, height) and square metal-3 pad."""
        self.box("via2", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
        self.box("m2", xc - m2[0] / 2, yc - m2[1] / 2, xc + m2[0] / 2, yc + m2[1] / 2)
        self.box("m3", xc - m3 / 2, yc - m3 / 2, xc + m3 / 2, yc + m3 / 2)

    def via3(self, xc, yc):
        self.box("via3", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
        self.box("m3", xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25)
        self.box("m4", xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25)

    def mim(self, x1, y1, x2, y2):
        """sky130_fd_pr__cap_mim_m3_1 with capm from (x1, y1) to (x2, y2), as
        Magic draws it: the bottom plate in metal 3, 0.14 past capm; via3 over
        all of capm but 0.26 at its edges; the top plate in metal 4, 0.195
        inside capm."""
        self.box("capm", x1, y1, x2, y2)
        self.box("m3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
        self.box("m4", x1 + 0.195, y1 + 0.195, x2 - 0.195, y2 - 0.195)
        for (a, b), put in (((x1, x2), "x"), ((y1, y2), "y")):
            n = int((b - a - 0.52 - 0.2) / 0.4 + 1e-9) + 1
            start = round(((a + b) / 2 - (n - 1) * 0.2) / GRID) * GRID
            if put == "x":
                xs = [start + 0.4 * i for i in range(n)]
            else:
                ys = [start + 0.4 * i for i in range(n)]
        for xc in xs:
            for yc in ys:
                self.box("via3", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)

    def hipo(self, x0, y0, length):
        """One segment of sky130_fd_pr__res_high_po_0p35 along x: its body
        (poly.res, which Magic extracts as l) from x0 to x0 + length, y0 to
        y0 + 0.35, and a head of 2.08 um of poly at each end with a 0.19 x 2.0
        licon under li.  rpm, psdm and npc go over the marks ("hipo").
        Returns the two heads' li boxes."""
        w, head = 0.35, 2.08
        self.box("poly", x0 - head, y0, x0 + length + head, y0 + w)
        self.box("polyres", x0, y0, x0 + length, y0 + w)
        self.mark("hipo", x0 - head, y0, x0 + length + head, y0 + w)
        heads = []
        for a, b in ((x0 - 2.0, x0), (x0 + length, x0 + length + 2.0)):
            self.box("licon", a, y0 + 0.08, b, y0 + 0.27)
            heads.append((a - 0.08, y0, b + 0.08, y0 + w))
            self.box("li", *heads[-1])
        return heads

    def tap_row(self, x0, x1, yc):
        """A substrate or well tie from x0 to x1, centred on yc: tap 0.2
        inside each end, li over all of it, licons at 0.34 and mcons at
        0.38 pitch."""
        self.box("tap", x0 + 0.2, yc - 0.15, x1 - 0.2, yc + 0.15)
        self.box("li", x0, yc - 0.085, x1, yc + 0.085)
        for i in range(int((x1 - x0 - 0.64 + 0.17) / 0.34)):
            self.licon(x0 + 0.32 + 0.34 * i + CUT / 2, yc)
        for i in range(int((x1 - x0 - 0.2) / 0.38)):
            self.mcon(x0 + 0.2 + 0.38 * i + CUT / 2, yc)

    def well_band(self, w, well, ntap_yc, top):
        """The P half of a row block from x = 0 to w: psdm from the well's
        edge to the implant of the ntap row at ntap_yc, nsdm over that row to
        0.05 under top, the nwell from well to top; then hvtp and lvtn over
        the marked transistors and npc over the poly contacts."""
        ntap_bot = ntap_yc - 0.15 - IMPLANT
        self.box("psdm", 0, well, w, ntap_bot)
        self.box("nsdm", 0, ntap_bot, w, top - 0.05)
        self.box("nwell", 0, well, w, top)
        self.put("hvtp", self.region("pfet_hvt", VT_ENCL, 0.38))
        self.put("lvtn", self.region("nfet_lvt", VT_ENCL, 0.38))
        self.put("npc", self.region("npc", 0, 0.27))

    def implants(self):
        """psdm and nsdm over the P and N diffusions and taps, closed over
        gaps under 0.38 um; hvtp and lvtn over the marked transistors; npc
        over the poly contacts and resistor heads; psdm and rpm over each
        high-ohm poly resistor."""
        pdiff, ndiff = db.Region(), db.Region()
        for kind in ("pfet", "pfet_lvt", "pfet_hvt", "ptap"):
            pdiff += self.region(kind)
        for kind in ("nfet", "ntap"):
            ndiff += self.region(kind)
        close = snap(0.19)
        self.put("psdm", pdiff.sized(snap(IMPLANT)).sized(close).sized(-close))
        self.put("nsdm", ndiff.sized(snap(IMPLANT)).sized(close).sized(-close))
        self.put("hvtp", self.region("pfet_hvt", VT_ENCL, 0.38))
        self.put("lvtn", self.region("pfet_lvt", VT_ENCL, 0.38))
        self.put("npc", self.region("npc", 0, 0.27) + self.region("hipo", 0.095))
        hipo = self.region("hipo")
        self.put("psdm", hipo.sized(snap(0.11)).sized(snap(0.19)).sized(-snap(0.19)))
        self.put("rpm", hipo.sized(snap(0.2), snap(0.5), 2).sized(snap(0.42)).sized(-snap(0.42)))

    def poly_contact(self, xc, yc, along):
        """licon on a poly pad, with its li pad and npc; the pads reach 0.08
        past the cut along x or y."""
        self.licon(xc, yc)
        ex, ey = (0.08, 0.05) if along == "x" else (0.05, 0.08)
        self.box("poly", xc - CUT / 2 - ex, yc - CUT / 2 - ey, xc + CUT / 2 + ex, yc + CUT / 2 + ey)
        lx, ly = (0.08, 0) if along == "x" else (0, 0.085)
        self.box("li", xc - CUT / 2 - lx, yc - CUT / 2 - ly, xc + CUT / 2 + lx, yc + CUT / 2 + ly)
        self.mark("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)

    def fingers(self, kind, x0, y0, w, lengths, across=False):
        """One diffusion with gates of the given lengths and a contacted
        source or drain beside each.  across=False: gates run in y (channel
        along x); True: gates run in x (channel along y).  Returns the gates'
        (start, end) along the channel and the contact strips' li boxes."""
        spans, gates, at = [], [], 0.0
        for i, length in enumerate(lengths):
            sd = SD_END if i == 0 else SD_MID
            spans.append((at, at + sd))
            at += sd
            gates.append((at, at + length))
            at += length
        spans.append((at, at + SD_END))
        at += SD_END
        count = max(1, int((w - 0.12 + CUT + 1e-9) / 0.34))
        first = round((w / 2 - (count * 0.34 - CUT) / 2 + CUT / 2) / GRID) * GRID
        places = [first + k * 0.34 for k in range(count)]

        def xy(u1, v1, u2, v2):
            return (x0 + v1, y0 + u1, x0 + v2, y0 + u2) if across else (x0 + u1, y0 + v1, x0 + u2, y0 + v2)

        self.box("diff", *xy(0, 0, at, w))
        self.mark(kind, *xy(0, 0, at, w))
        for g1, g2 in gates:
            self.box("poly", *xy(g1, -ENDCAP, g2, w + ENDCAP))
        strips = []
        for i, (s1, s2) in enumerate(spans):
            # a cut 0.055 from its gate; the outer spans keep 0.065 of diffusion beyond it
            uc = s1 + 0.065 + CUT / 2 if i == 0 else (s2 - 0.065 - CUT / 2 if i == len(spans) - 1 else (s1 + s2) / 2)
            for v in places:
                x1, y1, x2, y2 = xy(uc - CUT / 2, v - CUT / 2, uc + CUT / 2, v + CUT / 2)
                self.licon((x1 + x2) / 2, (y1 + y2) / 2)
            strip = xy(uc - CUT / 2, places[0] - CUT / 2 - 0.08, uc + CUT / 2, places[-1] + CUT / 2 + 0.08)
            self.box("li", *strip)
            strips.append(strip)
        base = y0 if across else x0
        return [(base + g1, base + g2) for g1, g2 in gates], strips


def mid(box):
    return (box[0] + box[2]) / 2


class Rows:
    """Driver rows: a P row over an N row, y["p_row"] and y["n_row_top"]
    their facing edges, with the contact levels between them in y; the
    inverters, their gate contacts and the pd header, for a block with
    self.pen, self.y and a to_rail."""

    # one inverter: P over N, one poly gate through the gap
    def inverter(self, xg, sizes, mirror=False):
        p, y = self.pen, self.y
        (wp, lp), (wn, ln) = sizes
        _, ps = p.fingers("pfet_hvt", xg - lp / 2 - SD_END, y["p_row"], wp, [lp])
        _, ns = p.fingers("nfet", xg - ln / 2 - SD_END, y["n_row_top"] - wn, wn, [ln])
        lg = min(lp, ln)
        p.box("poly", xg - lg / 2, y["n_row_top"], xg + lg / 2, y["p_row"])
        src, drn = (1, 0) if mirror else (0, 1)
        # the output: both drains joined through the gap
        x1, x2 = min(ps[drn][0], ns[drn][0]), max(ps[drn][2], ns[drn][2])
        p.box("li", x1, ns[drn][3] - 0.1, x2, ps[drn][1] + 0.1)
        return {"p_src": ps[src], "n_src": ns[src], "out": (x1, x2), "xg": xg, "side": 1 if mirror else -1}

    def gate_contact(self, inv, level, via=False):
        """A contact on an inverter's gate in the gap, on its source side."""
        p, y = self.pen, self.y
        xc = inv["xg"] + 0.25 * inv["side"]
        p.box("poly", min(inv["xg"], xc), y[level] - 0.135, max(inv["xg"], xc), y[level] + 0.135)
        p.poly_contact(xc, y[level], along="x")
        if via:
            p.mcon(xc, y[level])
            p.via(xc, y[level])
        return xc

    def pd_header(self, xs, inv_pd, header, vdda):
        """The pd receiver, two inverters from x = xs on the rail vdda, and
        the hvt header of vsw, two fingers, that it turns off in pd;
        returns the header's x."""
        p, y = self.pen, self.y
        pd1, pd2 = self.inverter(xs + 0.47, inv_pd), self.inverter(xs + 1.67, inv_pd)
        for inv in (pd1, pd2):
            self.to_rail(inv["p_src"], vdda)
            self.to_rail(inv["n_src"], "vssa_mid")
        xc = self.gate_contact(pd1, "B", via=True)
        p.via2(xc, y["B"])
        xc = self.gate_contact(pd2, "A")
        p.box("li", pd1["out"][0], y["A"] - 0.085, xc, y["A"] + 0.085)
        xh = xs + 1.67 + 0.64
        hg, hst = p.fingers("pfet_hvt", xh, y["p_row"], header[0], [header[1], header[1]])
        for g1, g2 in hg:
            p.box("poly", g1, y["A"] - 0.135, g2, y["p_row"])
        p.box("poly", hg[0][0] - 0.1, y["A"] - 0.135, hg[1][1], y["A"] + 0.135)
        xc = (hg[0][0] + hg[0][1]) / 2
        p.poly_contact(xc, y["A"], along="x")
        p.box("li", pd2["out"][0], y["A"] - 0.085, xc, y["A"] + 0.085)
        self.to_rail(hst[0], vdda)
        self.to_rail(hst[2], vdda)
        self.to_rail(hst[1], "vsw")
        return xh
