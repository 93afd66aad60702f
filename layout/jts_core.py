"""jts_core, drawn: the SCCF ring (three cells, HOLD start-up) and the native header, as one flat cell.

Usage: python3 layout/jts_core.py [OUT.gds [OUT.png]]   (default build/layout/jts_core.gds; with
OUT.png, a plot of the drawing: doc/jts_core_layout.png is written so, beside the default GDS)

The drawing is written with klayout.db, rectangle by rectangle, in the kit's GDS layers (sky130A).
Floor plan, left to right along one row (x), with y = 0 at the bottom of the VSS tap:
  hold column | dummy | cell 1 | cell 2 | cell 3 | dummy | header (thick oxide, own guard ring)
Ring row, bottom to top: VSS tap and metal-1 rail; the cells' NMOS (one diffusion of four 4/0.15
gates); gate pads and metal-1 verticals; the n-well (VREG) with each cell's two PMOS stacks
(0.42/0.35 load in series with the 0.42/8 charging device, one vertical diffusion each); the VREG
tap and metal-1 rail. The ring's nets run on metal-2 tracks over the PMOS. All three cells are the
same drawing, in one orientation, at one pitch; a dummy column at each end (every device shorted to
its rail) gives the outer cells the neighbours that the middle one has.
The header's current source (nfet_05v0_nvt, 18.4/0.9) is four 4.6 um fingers with a shorted dummy
gate at each end and its own p+ guard ring, since its current alone sets the die's offset; the two
native cascodes (nfet_03v3_nvt) share one diffusion above it.
All sizes are in um on the kit's 5 nm grid; the rule that sets a spacing is named beside it.
"""
import os
import sys

import klayout.db as db

# sky130A GDS layers (layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA, MET2 = (68, 44), (69, 20)
NPC, NSDM, PSDM, LVTN = (95, 20), (93, 44), (94, 20), (125, 44)
HVI, HVNTM, LVID = (75, 20), (125, 20), (81, 60)  # thick oxide, its native-NMOS implant, 3.3 V native ID
MET1_LABEL, MET2_LABEL, BOUNDARY = (68, 5), (69, 5), (235, 4)

PITCH = 3.3       # ring column pitch: the PMOS pair with its four gate pads, npc.2 between columns
HOLD_W = 4.7      # the hold column's width
GAP_HV = 2.0      # ring column end to the header's thick-oxide region (n-well and LV diffusion kept apart)

# Ring row, y (um)
TAP_Y = (0.0, 0.41)          # VSS tap (p+), licons at 0.12..0.29
NDIFF_Y = (0.68, 4.68)       # NMOS, W = 4; 0.27 above the tap (difftap.3)
PAD_LO = 4.88                # licon of the low gate pads (OUTP, OUTN): 0.20 above the diffusion (licon.14)
PAD_HI = 5.23                # licon of the high gate pads (INP, INN): their li 0.18 above the low pads' li
NWELL_Y0 = 5.45              # n-well bottom: 0.77 above the NMOS (difftap.7, 0.34)
YC = 5.85                    # PMOS bottom contact (licon) bottom
M3_Y = (YC + 0.23, YC + 0.58)        # the load's gate, L = 0.35
M7_Y = (YC + 0.79, YC + 8.79)        # the charging device's gate, L = 8; 0.21 apart (poly.2)
PTOP_LICON = YC + 8.87
PDIFF_Y = (YC - 0.06, PTOP_LICON + 0.17 + 0.06)
NTAP_Y = (PDIFF_Y[1] + 0.27, PDIFF_Y[1] + 0.68)   # VREG tap (n+), 0.41 tall
NWELL_Y1 = NTAP_Y[1] + 0.18
TRACK = {"p": 6.8, "n1": 7.6, "n2": 8.4, "outp": 9.2, "outn": 10.0}   # metal-2 track centres


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def _nm(self, value):
        return int(round(value * 1000))

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        box = db.Box(self._nm(x0), self._nm(y0), self._nm(x1), self._nm(y1))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(text, self._nm(x), self._nm(y)))

    def merged(self):
        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            region = db.Region(shapes)
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            shapes.clear()
            shapes.insert(region.merged())
            for text in texts:
                shapes.insert(text)

    # contacts, each with the metal it needs on both sides
    def licon(self, x, y, li=True):
        """A 0.17 licon with its lower-left corner at (x, y); li over it (li.5's 0.08 is drawn by the caller)."""
        self.rect(LICON, x, y, x + 0.17, y + 0.17)
        if li:
            self.rect(LI, x, y, x + 0.17, y + 0.17)

    def mcon(self, cx, cy):
        """li to metal 1 at a centre: mcon 0.17, li under it, a 0.29 metal-1 square (m1.4, m1.6 area)."""
        self.rect(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        self.rect(LI, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        self.rect(MET1, cx - 0.145, cy - 0.145, cx + 0.145, cy + 0.145)

    def via(self, cx, cy):
        """metal 1 to metal 2 at a centre: via 0.15 with 0.085 of both metals around it (via.5a, m2.5)."""
        self.rect(VIA, cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)
        self.rect(MET1, cx - 0.145, cy - 0.16, cx + 0.145, cy + 0.16)
        self.rect(MET2, cx - 0.16, cy - 0.15, cx + 0.16, cy + 0.15)

    def poly_pad(self, x, y, li_along="y"):
        """A poly contact with its licon's lower-left corner at (x, y): poly 0.05/0.08 around the licon
        (licon.8, 8a), npc 0.1 around it (licon.15), li 0.08 beyond it on two opposite sides (li.5)."""
        self.licon(x, y)
        self.rect(POLY, x - 0.05, y - 0.08, x + 0.22, y + 0.25)
        self.rect(NPC, x - 0.1, y - 0.1, x + 0.27, y + 0.27)
        if li_along == "y":
            self.rect(LI, x, y - 0.08, x + 0.17, y + 0.25)
        else:
            self.rect(LI, x - 0.08, y, x + 0.25, y + 0.17)

    def licon_column(self, x, y0, y1):
        """licons at x along [y0, y1] at a 0.34 pitch (licon.2), centred, li over them with 0.08 at the ends."""
        n = int((y1 - y0 + 0.17) / 0.34 + 1e-6)
        start = round((y0 + y1) / 2 - (n * 0.34 - 0.17) / 2, 3)
        start = round(start * 200) / 200   # the 5 nm grid
        for k in range(n):
            self.licon(x, start + 0.34 * k)
        self.rect(LI, x, start - 0.08, x + 0.17, start + 0.34 * (n - 1) + 0.17 + 0.08)
        return start, start + 0.34 * (n - 1) + 0.17

    def licon_row(self, x0, x1, y):
        """licons along [x0, x1] at y, at a 0.34 pitch, centred."""
        n = int((x1 - x0 + 0.17) / 0.34 + 1e-6)
        start = round(((x0 + x1) / 2 - (n * 0.34 - 0.17) / 2) * 200) / 200
        for k in range(n):
            self.licon(start + 0.34 * k, y)
        return start, start + 0.34 * (n - 1) + 0.17

    def mcon_row(self, x0, x1, cy):
        """mcons along [x0, x1] at a 0.36 pitch (ct.2), centred; no metal (the rail is drawn by the caller)."""
        n = int((x1 - x0 + 0.19) / 0.36 + 1e-6)
        start = round(((x0 + x1) / 2 - (n * 0.36 - 0.19) / 2) * 200) / 200
        for k in range(n):
            x = start + 0.36 * k
            self.rect(MCON, x, cy - 0.085, x + 0.17, cy + 0.085)


# ---------------------------------------------------------------------------------------------
# One SCCF column. x0 is the left edge of its NMOS diffusion.
# NMOS, left to right: OUTP | m1p (INP) | b | m5 (OUTP) | VSS | m6 (OUTN) | b | m1n (INN) | OUTN
# PMOS: the p stack (m3p over m7p) at px, the n stack (m3n, m7n) at px + 1.54, bottom contacts
# OUTP and OUTN, top contacts VREG; m3 pads between the stacks (cross-coupled), m7 pads outside.
NGATES = (0.31, 0.79, 1.27, 1.75)        # NMOS gate left edges (0.15 wide), 0.08 from each licon
NSD = (0.06, 0.54, 1.02, 1.50, 1.98)     # NMOS source/drain licon columns
NDIFF_W = 2.21
PX = 0.125                               # p stack's left edge; the n stack is at PX + 1.54
NX = 1.54


def sccf_column(d, x0, dummy=False):
    """Draw one cell (or a dummy: every NMOS terminal on VSS, every PMOS terminal on VREG).
    Returns the centres of the metal-1 verticals {INP, OUTP, OUTN, INN} and their lowest free y."""
    n0, n1 = NDIFF_Y
    # NMOS diffusion, gates, source/drain contacts
    d.rect(DIFF, x0, n0, x0 + NDIFF_W, n1)
    for gx in NGATES:
        d.rect(POLY, x0 + gx, n0 - 0.13, x0 + gx + 0.15, n1 + 0.2)   # poly.8 end cap 0.13
    # contacts: the VSS column (and every column of a dummy) along the whole width; the signal columns
    # (OUTP, b, b, OUTN) at the top only, two licons each: at nA a contact need not spread the current,
    # and a short li column carries a third of the long one's wiring capacitance
    for k, sx in enumerate(NSD):
        if dummy or k == 2:
            d.licon_column(x0 + sx, n0 + 0.06, n1 - 0.06)
        else:
            d.licon_column(x0 + sx, n1 - 0.74, n1 - 0.06)
    # gate pads: m5 (OUTP) and m6 (OUTN) low, m1p (INP) and m1n (INN) high
    d.rect(POLY, x0 + NGATES[0], n1, x0 + NGATES[0] + 0.15, PAD_HI)
    d.rect(POLY, x0 + NGATES[3], n1, x0 + NGATES[3] + 0.15, PAD_HI)
    d.poly_pad(x0 + 0.78, PAD_LO)        # m5, over its gate (0.79..0.94)
    d.poly_pad(x0 + 1.26, PAD_LO)        # m6
    d.poly_pad(x0 + 0.30, PAD_HI, "x")   # m1p; its li along x, 0.18 above the low pads' li (li.3)
    d.poly_pad(x0 + 1.74, PAD_HI, "x")   # m1n
    d.rect(NPC, x0 + 0.20, PAD_LO - 0.1, x0 + 2.01, PAD_HI + 0.27)   # one npc over the four (npc.2)
    # OUTP: the left contact column up to m5's pad, in li; OUTN mirrored
    d.rect(LI, x0 + 0.06, n1 - 0.2, x0 + 0.23, PAD_LO + 0.17)
    d.rect(LI, x0 + 0.06, PAD_LO, x0 + 0.95, PAD_LO + 0.17)
    d.rect(LI, x0 + 1.98, n1 - 0.2, x0 + 2.15, PAD_LO + 0.17)
    d.rect(LI, x0 + 1.26, PAD_LO, x0 + 2.15, PAD_LO + 0.17)
    # VSS: the middle column down to the tap's li (all five in a dummy)
    for sx in (NSD if dummy else NSD[2:3]):
        d.rect(LI, x0 + sx, TAP_Y[0] + 0.04, x0 + sx + 0.17, n0 + 0.5)
    if not dummy:
        # b: the two b columns joined in metal 1
        ym = n1 - 0.40
        d.mcon(x0 + 0.625, ym)
        d.mcon(x0 + 1.585, ym)
        d.rect(MET1, x0 + 0.48, ym - 0.145, x0 + 1.73, ym + 0.145)

    # PMOS stacks
    px, nx = x0 + PX, x0 + PX + NX
    for sx in (px, nx):
        d.rect(DIFF, sx, PDIFF_Y[0], sx + 0.42, PDIFF_Y[1])
        d.licon(sx + 0.125, YC)
        d.licon(sx + 0.125, PTOP_LICON)
        d.rect(LI, sx + 0.125, PTOP_LICON - 0.08, sx + 0.295, NTAP_Y[0] + 0.1)   # up to the VREG tap's li
    # gates: the load (m3) and the charging device (m7); a dummy has one gate over both
    if dummy:
        d.rect(POLY, px - 0.13, M3_Y[0], px + 0.55, M7_Y[1])
        d.rect(POLY, nx - 0.13, M3_Y[0], nx + 0.55, M7_Y[1])
    d.rect(POLY, px - 0.13, M3_Y[0], px + 0.875, M3_Y[1])       # m3p, out to pad A
    d.rect(POLY, nx - 0.455, M3_Y[0], nx + 0.55, M3_Y[1])       # m3n, out to pad B
    d.rect(POLY, px - 0.13, M7_Y[0], px + 0.55, M7_Y[1])        # m7p
    d.rect(POLY, nx - 0.13, M7_Y[0], nx + 0.55, M7_Y[1])        # m7n
    pad_y = M3_Y[0] + 0.09
    d.poly_pad(px + 0.655, pad_y)        # pad A: m3p's gate (OUTN), 0.235 from p+ (licon.9 + psdm.5a)
    d.poly_pad(nx - 0.405, pad_y)        # pad B: m3n's gate (OUTP)
    d.rect(NPC, px + 0.555, pad_y - 0.1, nx - 0.135, pad_y + 0.27)
    m7_pad_y = M7_Y[0] + 0.08
    d.poly_pad(px - 0.405, m7_pad_y)     # m7p's gate (INP)
    d.poly_pad(nx + 0.655, m7_pad_y)     # m7n's gate (INN)
    d.rect(POLY, px - 0.455, M7_Y[0], px, M7_Y[0] + 0.33)
    d.rect(POLY, nx + 0.42, M7_Y[0], nx + 0.875, M7_Y[0] + 0.33)
    # OUTP in li: p stack's bottom contact, along below the stacks, up to pad B
    d.rect(LI, px + 0.125, YC - 0.25, px + 0.295, YC + 0.25)
    d.rect(LI, px + 0.125, YC - 0.25, nx - 0.235, YC - 0.08)
    d.rect(LI, nx - 0.405, YC - 0.25, nx - 0.235, pad_y + 0.17)
    d.rect(LI, nx + 0.125, YC - 0.08, nx + 0.295, YC + 0.25)      # n stack's contact, li.5, li.6

    # metal 1
    xs = {"INP": px - 0.32, "OUTP": px + 0.21, "OUTN": nx + 0.21, "INN": nx + 0.74}
    top = NTAP_Y[0]  # the VREG rail's bottom edge
    if dummy:
        # NMOS gates to VSS: the pads' metal joined, m5 and m6 pads already on VSS columns in li
        d.mcon(x0 + 0.425, PAD_HI + 0.085)
        d.mcon(x0 + 0.865, PAD_LO + 0.085)
        d.rect(MET1, x0 + 0.28, PAD_LO - 0.06, x0 + 1.01, PAD_HI + 0.23)
        d.mcon(x0 + 1.785, PAD_HI + 0.085)
        d.mcon(x0 + 1.345, PAD_LO + 0.085)
        d.rect(MET1, x0 + 1.20, PAD_LO - 0.06, x0 + 1.93, PAD_HI + 0.23)
        # PMOS: every terminal up to the VREG rail in metal 1
        d.mcon(px + 0.21, YC + 0.085)                      # p bottom (with pad B, in li)
        d.rect(MET1, xs["OUTP"] - 0.145, YC - 0.06, xs["OUTP"] + 0.145, top + 0.2)
        d.rect(MET1, px + 0.065, YC - 0.06, xs["OUTP"] + 0.145, YC + 0.23)
        d.mcon(px + 0.74, pad_y + 0.085)                   # pad A
        d.mcon(nx + 0.21, YC + 0.085)                      # n bottom
        d.rect(MET1, px + 0.595, pad_y - 0.06, nx + 0.355, pad_y + 0.23)
        d.rect(MET1, nx + 0.065, YC - 0.06, nx + 0.355, top + 0.2)
        d.mcon(xs["INP"], m7_pad_y + 0.085)
        d.rect(MET1, xs["INP"] - 0.145, m7_pad_y - 0.06, xs["INP"] + 0.145, top + 0.2)
        d.mcon(xs["INN"], m7_pad_y + 0.085)
        d.rect(MET1, xs["INN"] - 0.145, m7_pad_y - 0.06, xs["INN"] + 0.145, top + 0.2)
        return None
    # INP: m1p's pad, left at the pad row, up to m7p's pad
    d.mcon(x0 + 0.425, PAD_HI + 0.085)
    d.rect(MET1, xs["INP"] - 0.145, PAD_HI - 0.06, x0 + 0.57, PAD_HI + 0.23)
    d.mcon(xs["INP"], m7_pad_y + 0.085)
    # OUTP: m5's pad, the PMOS li (mcon at YC - 0.165), then left and up over the p stack
    d.mcon(x0 + 0.865, PAD_LO + 0.085)
    d.mcon(x0 + 0.865, YC - 0.165)
    d.rect(MET1, x0 + 0.72, PAD_LO - 0.06, x0 + 1.01, 5.89)
    d.rect(MET1, xs["OUTP"] - 0.145, 5.60, x0 + 1.01, 5.89)    # 0.14 above INP's metal (m1.2)
    # OUTN: m6's pad, right to the n stack's bottom contact, up to pad A
    d.mcon(x0 + 1.345, PAD_LO + 0.085)
    d.rect(MET1, x0 + 1.20, PAD_LO - 0.06, x0 + 1.49, 5.89)
    d.rect(MET1, x0 + 1.20, 5.60, xs["OUTN"] + 0.145, 5.89)
    d.mcon(nx + 0.21, YC + 0.085)
    d.mcon(px + 0.74, pad_y + 0.085)
    d.rect(MET1, px + 0.595, pad_y - 0.06, xs["OUTN"] + 0.145, pad_y + 0.23)
    d.rect(MET1, xs["OUTN"] - 0.145, 5.60, xs["OUTN"] + 0.145, pad_y + 0.23)
    # INN: m1n's pad, right at the pad row, up to m7n's pad
    d.mcon(x0 + 1.785, PAD_HI + 0.085)
    d.rect(MET1, x0 + 1.64, PAD_HI - 0.06, xs["INN"] + 0.145, PAD_HI + 0.23)
    d.mcon(xs["INN"], m7_pad_y + 0.085)
    return xs


def vertical(d, x, y0, y1):
    d.rect(MET1, x - 0.145, y0, x + 0.145, y1)


def track(d, y, x0, x1, name=None):
    d.rect(MET2, x0, y - 0.15, x1, y + 0.15)


def drop(d, x, y_from, track_y):
    """A metal-1 vertical at x from y_from to a via on the track at track_y."""
    lo, hi = sorted((y_from, track_y))
    vertical(d, x, lo, hi + 0.16 if track_y >= y_from else hi)
    d.via(x, track_y)


# ---------------------------------------------------------------------------------------------
def hold_column(d, x0):
    """HOLD start-up: holdb = not HOLD (xhi_n, xhi_p), p1 pulled to VSS (xhold_n, gate holdb), n1
    pulled to VREG (xhold_p, gate HOLD). Vertical diffusions, horizontal gates, pads on the left.
    The NMOS sit at the top of the NMOS band and the PMOS at the bottom of the n-well, so that p1 and
    n1 (ring nodes) reach their tracks in short verticals; VSS and VREG come in li."""
    # NMOS: xhi_n (0.42) at x0 + 0.6, xhold_n (1.0) at x0 + 1.85; source at the bottom (VSS)
    ys, yg, yd = 3.66, 3.91, 4.14              # source licon, gate (0.15), drain licon
    for sx, w in ((x0 + 0.6, 0.42), (x0 + 1.85, 1.0)):
        d.rect(DIFF, sx, ys - 0.06, sx + w, yd + 0.23)
        a, b = d.licon_row(sx + 0.075, sx + w - 0.075, ys)
        d.rect(LI, a - 0.08, ys, b + 0.08, ys + 0.17)          # li.5 along x
        d.rect(LI, a, TAP_Y[0] + 0.04, b, ys + 0.17)           # source down to the VSS tap's li
        a, b = d.licon_row(sx + 0.075, sx + w - 0.075, yd)
        d.rect(LI, a - 0.08, yd, b + 0.08, yd + 0.17)
        d.rect(POLY, sx - 0.22, yg, sx + w + 0.13, yg + 0.15)
        d.poly_pad(sx - 0.405, yg - 0.01)
    # holdb: xhi_n's drain over to xhold_n's pad, in li
    d.rect(LI, x0 + 0.645, yd, x0 + 0.975, yd + 0.50)
    d.rect(LI, x0 + 0.645, yd + 0.33, x0 + 1.615, yd + 0.50)
    d.rect(LI, x0 + 1.445, yg - 0.09, x0 + 1.615, yd + 0.50)
    # PMOS at the bottom of the n-well: xhi_p (0.42) at x0 + 0.6, xhold_p (2.0) at x0 + 1.9; drain at
    # the bottom, source at the top and up to the VREG tap in li
    pd, pg, ps = YC, YC + 0.25, YC + 0.68        # drain licon, gate (0.35), source licon
    for sx, w in ((x0 + 0.6, 0.42), (x0 + 1.9, 2.0)):
        d.rect(DIFF, sx, pd - 0.06, sx + w, ps + 0.23)
        a, b = d.licon_row(sx + 0.075, sx + w - 0.075, pd)
        d.rect(LI, a - 0.08, pd, b + 0.08, pd + 0.17)
        a, b = d.licon_row(sx + 0.075, sx + w - 0.075, ps)
        d.rect(LI, a - 0.08, ps, b + 0.08, ps + 0.17)
        d.rect(LI, a, ps, b, NTAP_Y[0] + 0.1)
    d.rect(POLY, x0 + 0.145, pg, x0 + 4.03, pg + 0.35)          # one gate, HOLD, over both
    d.poly_pad(x0 + 0.195, pg + 0.09)
    # metal 1: HOLD on the left, holdb, p1 and n1
    d.mcon(x0 + 0.28, yg + 0.075)                               # xhi_n's pad
    d.mcon(x0 + 0.28, pg + 0.175)                               # the PMOS gate's pad
    vertical(d, x0 + 0.28, yg - 0.07, pg + 0.32)
    d.mcon(x0 + 1.53, yd + 0.415)                               # holdb, NMOS side
    d.rect(LI, x0 + 0.645, pd, x0 + 1.615, pd + 0.17)
    d.mcon(x0 + 1.53, pd + 0.085)                               # holdb, xhi_p's drain
    vertical(d, x0 + 1.53, yd + 0.27, pd + 0.23)
    d.mcon(x0 + 2.05, yd + 0.085)                               # p1: xhold_n's drain
    d.mcon(x0 + 2.65, pd + 0.085)                               # n1: xhold_p's drain
    return {"HOLD": x0 + 0.28, "p1": (x0 + 2.05, yd + 0.085), "n1": (x0 + 2.65, pd + 0.085)}


# ---------------------------------------------------------------------------------------------
def header(d, hx):
    """The native header in its own thick-oxide region, hx = the region's left edge.
    mf: nfet_05v0_nvt, four fingers 4.6/0.9 (drain c, source and gate VREG), a shorted dummy gate at
    each end; mc (gate VREG) and mc2 (gate c): nfet_03v3_nvt 2/0.9 in series on one diffusion.
    Everything above mf's diffusion (the gates' bar, the cascodes, the guard ring's top) is placed
    from the diffusion's top edge, ft.
    Returns the places of VREG's and VDDSW's metal, and the region's right edge."""
    ring_w, gap = 0.29, 0.40          # HV tap width; tap to n+ diffusion (0.37 in Magic's rules)
    fx0 = hx + 0.185 + ring_w + gap   # mf's diffusion, left edge
    fy = (0.75, 5.35)                 # W = 4.6
    ft = fy[1]
    gates = [fx0 + 0.29 + k * 1.19 for k in range(6)]      # 0.9 gates, 0.29 contact regions between
    fx1 = gates[-1] + 0.9 + 0.29
    d.rect(DIFF, fx0, fy[0], fx1, fy[1])
    for gx in gates:
        d.rect(POLY, gx, fy[0] - 0.13, gx + 0.9, ft + 0.35)
    d.rect(POLY, gates[0], ft + 0.35, gates[-1] + 0.9, ft + 0.68)    # one bar joins all six gates (VREG)
    for gx in gates:
        d.licon(gx + 0.365, ft + 0.43)
    d.rect(NPC, gates[0], ft + 0.33, gates[-1] + 0.9, ft + 0.70)
    sds = [fx0 + 0.06] + [gx + 0.96 for gx in gates]       # seven contact columns
    d.rect(LI, sds[0], ft + 0.35, sds[-1] + 0.17, ft + 0.68)         # the bar's li, over all the VREG columns
    cm = (fy[0] + fy[1]) / 2          # the drains' mcons, at mid-finger
    for k, sx in enumerate(sds):
        d.licon_column(sx, fy[0] + 0.06, fy[1] - 0.06)
        if k in (2, 4):               # c: the two drains
            d.mcon(sx + 0.085, cm)
        else:                         # VREG: sources and the dummies' both sides, up to the bar
            d.rect(LI, sx, fy[0] + 0.06, sx + 0.17, ft + 0.68)
    d.rect(MET1, sds[2] + 0.085 - 0.145, cm - 0.145, sds[4] + 0.085 + 0.145, cm + 0.145)   # c joined
    # cascodes: c | mc (VREG) | c2 | mc2 (c) | VDDSW, W = 2, above mf
    cy = (ft + 1.55, ft + 3.55)
    cx0 = sds[2] - 0.06               # its c contact column over mf's first c drain
    cg = (cx0 + 0.29, cx0 + 0.29 + 0.9 + 0.29)
    cx1 = cg[1] + 0.9 + 0.29
    d.rect(DIFF, cx0, cy[0], cx1, cy[1])
    d.rect(POLY, cg[0], ft + 0.68, cg[0] + 0.9, cy[1] + 0.13)    # mc's gate down to the VREG bar
    d.rect(POLY, cg[1], cy[0] - 0.13, cg[1] + 0.9, cy[1] + 0.65)    # mc2's gate up to its pad
    d.poly_pad(cg[1] + 0.365, cy[1] + 0.42)
    d.licon_column(cx0 + 0.06, cy[0] + 0.06, cy[1] - 0.06)   # c
    d.licon_column(cx1 - 0.23, cy[0] + 0.06, cy[1] - 0.06)   # VDDSW
    d.rect(LI, cx0 + 0.06, cy[0], cx0 + 0.23, cy[1] + 0.59)          # c up and over to mc2's pad
    d.rect(LI, cx0 + 0.06, cy[1] + 0.42, cg[1] + 0.535, cy[1] + 0.59)
    d.mcon(cx0 + 0.145, cy[0] + 1.0)
    vertical(d, cx0 + 0.145, cm - 0.145, cy[0] + 1.145)                   # c: mf's drains to the cascode
    d.mcon(cx1 - 0.145, cy[0] + 1.0)
    # implants and markers: n+ over both diffusions, LVTN over the gates, the native implant's mask
    # (HVNTM) around each diffusion, LVID over the 3.3 V natives' gates
    d.rect(NSDM, fx0 - 0.125, fy[0] - 0.125, fx1 + 0.125, fy[1] + 0.125)
    d.rect(NSDM, cx0 - 0.125, cy[0] - 0.125, cx1 + 0.125, cy[1] + 0.125)
    d.rect(LVTN, gates[0] - 0.18, fy[0] - 0.18, gates[-1] + 0.9 + 0.18, fy[1] + 0.18)
    d.rect(LVTN, cg[0] - 0.18, cy[0] - 0.18, cg[1] + 0.9 + 0.18, cy[1] + 0.18)
    d.rect(HVNTM, fx0 - 0.185, fy[0] - 0.185, fx1 + 0.185, fy[1] + 0.185)
    d.rect(HVNTM, cx0 - 0.185, cy[0] - 0.185, cx1 + 0.185, cy[1] + 0.185)
    d.rect(LVID, cg[0] - 0.1, cy[0] - 0.1, cg[1] + 0.9 + 0.1, cy[1] + 0.1)
    # guard ring: p+ tap, 0.29 wide, li over it, VSS
    gx0, gy0 = hx + 0.185, TAP_Y[0] + 0.06
    gx1, gy1 = fx1 + gap + ring_w, cy[1] + 1.4
    for (a, b, c, e) in ((gx0, gy0, gx1, gy0 + ring_w), (gx0, gy1 - ring_w, gx1, gy1),
                         (gx0, gy0, gx0 + ring_w, gy1), (gx1 - ring_w, gy0, gx1, gy1)):
        d.rect(TAP, a, b, c, e)
        d.rect(LI, a + 0.06, b + 0.06, c - 0.06, e - 0.06)
    d.licon_row(gx0 + 0.41, gx1 - 0.41, gy0 + 0.06)      # 0.12 from the corners (licon.7)
    d.licon_row(gx0 + 0.41, gx1 - 0.41, gy1 - 0.23)
    d.licon_column(gx0 + 0.06, gy0 + 0.41, gy1 - 0.41)
    d.licon_column(gx1 - 0.23, gy0 + 0.41, gy1 - 0.41)
    for (a, b, c, e) in ((gx0, gy0, gx1, gy0 + ring_w), (gx0, gy1 - ring_w, gx1, gy1),
                         (gx0, gy0, gx0 + ring_w, gy1), (gx1 - ring_w, gy0, gx1, gy1)):
        d.rect(PSDM, a - 0.125, b - 0.125, c + 0.125, e + 0.125)
    d.rect(HVI, hx, gy0 - 0.185, gx1 + 0.185, gy1 + 0.185)
    return {"VREG": (gates[0] + 0.45, ft + 0.515), "VDDSW": (cx1 - 0.145, cy[0] + 1.0), "right": gx1 + 0.185,
            "ring_bottom": (gx0, gx1, gy0)}


# ---------------------------------------------------------------------------------------------
def draw(name="jts_core"):
    d = Drawing(name)
    hx0 = 0.0                                   # hold column
    cols = [hx0 + HOLD_W + PITCH * k for k in range(5)]   # dummy, cell 1, cell 2, cell 3, dummy
    ring_x1 = cols[-1] + NDIFF_W
    x_left, x_right = hx0 - 0.3, ring_x1 + 0.5

    # rails: VSS tap (p+) and VREG tap (n+), li and metal 1 along the row
    d.rect(TAP, x_left + 0.3, TAP_Y[0], ring_x1, TAP_Y[1])
    d.rect(PSDM, x_left + 0.175, TAP_Y[0] - 0.125, ring_x1 + 0.125, TAP_Y[1] + 0.125)
    d.licon_row(x_left + 0.42, ring_x1 - 0.12, 0.12)
    d.rect(LI, x_left + 0.3, 0.04, ring_x1, 0.37)
    d.rect(TAP, x_left + 0.3, NTAP_Y[0], ring_x1, NTAP_Y[1])
    d.rect(NSDM, x_left + 0.175, NTAP_Y[0] - 0.125, ring_x1 + 0.125, NTAP_Y[1] + 0.125)
    d.licon_row(x_left + 0.42, ring_x1 - 0.12, NTAP_Y[0] + 0.12)
    d.rect(LI, x_left + 0.3, NTAP_Y[0] + 0.04, ring_x1, NTAP_Y[1] - 0.04)
    d.mcon_row(x_left + 0.3, ring_x1, NTAP_Y[0] + 0.205)
    d.rect(NWELL, x_left, NWELL_Y0, ring_x1 + 0.3, NWELL_Y1)

    # implants and the LVT mark over the ring's devices
    d.rect(NSDM, x_left + 0.175, NDIFF_Y[0] - 0.125, ring_x1 + 0.125, NDIFF_Y[1] + 0.125)
    d.rect(PSDM, x_left + 0.175, PDIFF_Y[0] - 0.125, ring_x1 + 0.125, PDIFF_Y[1] + 0.125)
    d.rect(LVTN, x_left + 0.175, NDIFF_Y[0] - 0.18, ring_x1 + 0.125, PDIFF_Y[1] - 0.13)

    hold = hold_column(d, hx0)
    sccf_column(d, cols[0], dummy=True)
    xs = [sccf_column(d, x) for x in cols[1:4]]
    sccf_column(d, cols[4], dummy=True)

    # ring wiring on metal 2: cell k's outputs to cell k+1's inputs, cell 3's to cell 1's
    # (INP, OUTP, OUTN, INN verticals start at the pad row, or the jog above it)
    start = {"INP": PAD_HI - 0.06, "OUTP": 5.60, "OUTN": 5.60, "INN": PAD_HI - 0.06}
    nets = [("p", "n1"), ("p", "n2"), ("outp", "outn")]      # tracks of cell k's outputs
    ins = [("outp", "outn"), ("p", "n1"), ("p", "n2")]        # tracks of cell k's inputs
    for k, x in enumerate(xs):
        drop(d, x["OUTP"], start["OUTP"], TRACK[nets[k][0]])
        drop(d, x["OUTN"], start["OUTN"], TRACK[nets[k][1]])
        drop(d, x["INP"], start["INP"], TRACK[ins[k][0]])
        drop(d, x["INN"], start["INN"], TRACK[ins[k][1]])
    p1x, p1y = hold["p1"]
    n1x, n1y = hold["n1"]
    drop(d, p1x, p1y - 0.145, TRACK["p"])
    drop(d, n1x, n1y - 0.145, TRACK["n1"])
    track(d, TRACK["p"], p1x - 0.16, xs[1]["INP"] + 0.16)                # p1
    track(d, TRACK["p"], xs[1]["OUTP"] - 0.16, xs[2]["INP"] + 0.16)      # p2
    track(d, TRACK["n1"], n1x - 0.16, xs[1]["INN"] + 0.16)               # n1
    track(d, TRACK["n2"], xs[1]["OUTN"] - 0.16, xs[2]["INN"] + 0.16)     # n2
    track(d, TRACK["outp"], xs[0]["INP"] - 0.16, xs[2]["OUTP"] + 0.16)  # OUTP
    track(d, TRACK["outn"], xs[0]["INN"] - 0.16, xs[2]["OUTN"] + 0.16)  # OUTN

    # header, beside the ring, and its connections
    hx = ring_x1 + GAP_HV
    h = header(d, hx)
    x_right = h["right"]
    # VSS: metal-1 rail along the bottom, over the ring's tap and the guard ring's bottom side
    d.rect(MET1, x_left + 0.3, TAP_Y[0], h["ring_bottom"][1], TAP_Y[1])
    d.mcon_row(x_left + 0.3, ring_x1, 0.205)
    gx0, gx1, gy0 = h["ring_bottom"]
    d.mcon_row(gx0 + 0.4, gx1 - 0.4, gy0 + 0.145)
    # VREG: metal-1 rail along the top; the header's VREG bar up to it
    d.rect(MET1, x_left + 0.3, NTAP_Y[0], h["VREG"][0] + 0.145, NTAP_Y[1])
    vx, vy = h["VREG"]
    d.mcon(vx, vy)
    vertical(d, vx, vy - 0.145, NTAP_Y[1])
    # VDDSW: metal 1 from the cascode's drain out to the right edge
    sx, sy = h["VDDSW"]
    d.rect(MET1, sx - 0.145, sy - 0.145, x_right, sy + 0.145)

    # ports, labelled on their metal in the top cell
    d.label(MET1_LABEL, "VSS", x_left + 0.6, 0.2)
    d.label(MET1_LABEL, "VREG", x_left + 0.6, NTAP_Y[0] + 0.2)
    d.label(MET1_LABEL, "HOLD", hold["HOLD"], 5.0)
    d.label(MET2_LABEL, "OUTP", xs[2]["OUTP"], TRACK["outp"])
    d.label(MET2_LABEL, "OUTN", xs[2]["OUTN"], TRACK["outn"])
    # the ring's inner nodes, named as in the schematic (xring/p1 is the netlist's xring_p1), so that a
    # bench's probe finds them in an extraction whose match a planted fault has broken
    d.label(MET2_LABEL, "xring/p1", xs[0]["OUTP"], TRACK["p"])
    d.label(MET2_LABEL, "xring/n1", xs[0]["OUTN"], TRACK["n1"])
    d.label(MET2_LABEL, "xring/p2", xs[1]["OUTP"], TRACK["p"])
    d.label(MET2_LABEL, "xring/n2", xs[1]["OUTN"], TRACK["n2"])
    d.label(MET1_LABEL, "VDDSW", x_right - 0.2, sy)
    d.rect(BOUNDARY, x_left, -0.2, x_right, NWELL_Y1)
    d.merged()
    return d


SHOWN = {NWELL, DIFF, TAP, POLY, LI, MET1, MET2, HVI, MET1_LABEL, MET2_LABEL}   # the plot's layers


def plot(gds, png):
    """A PNG of the drawing (the kit's layer colours, implants and marks hidden), marked as generated."""
    import struct
    import zlib
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    props = view.begin_layers()
    while not props.at_end():
        node = props.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(props, node)
        props.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1100, 600)
    data = open(png, "rb").read()
    text = b"Comment\0Generated by layout/jts_core.py from its GDS (the drawn core, jts_core); do not edit."
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    end = 8 + 25                      # the signature and the IHDR chunk
    open(png, "wb").write(data[:end] + chunk + data[end:])


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/jts_core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    d = draw()
    d.layout.write(out)
    box = d.cell.dbbox()
    print(f"jts_core: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2 -> {out}")
    if len(sys.argv) > 2:
        plot(out, sys.argv[2])
        print(f"plot -> {sys.argv[2]}")


if __name__ == "__main__":
    main()
