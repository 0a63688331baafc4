"""Giltune pair and tail block (cell "pair", schematic ip/pair.spice), drawn with layout/draw.py.

Floorplan (um, origin at the lower-left corner, 250 wide, the tank's axis at x = 125):
- The cross-coupled pair XM1/XM2 as a cross-quad on the axis, two diffusion rows of 14 + 14 fingers
  (8 um, L = 0.15) with a shorted dummy finger at each end of each row:
      row A (upper):  XM1 half (drain TANKP, gate TANKN) | XM2 half (drain TANKN, gate TANKP)
      row B (lower):  XM2 half                           | XM1 half
  Each device has one half in each row and one on each side: common centroid on the axis, and the
  drawing is the mirror image of itself about x = 125 with XM1 <-> XM2 and TANKP <-> TANKN. The one
  departure from the mirror is forced by the cross-coupling (each tank net has to cross the axis once
  in each row): in each row the TANKP and TANKN drain straps are two met2 bands at two heights, each
  the other's mirror in x but not in y. They are equal in length, width, layer and vias, and each
  device has one half on the upper band and one on the middle band, so both tank nets see the same
  wiring. A p-tap guard ring (VSS) round the pair.
- The tail XMT (40 fingers of 5 um, L = 1) centred on the axis below the pair, its drain joined to the
  pair's common source by a met2 sheet the width of the pair rows; p-taps below it (the outer ring).
- The common-source MIM XCCS (34 x 34 um) centred on the axis over the pair and the tail: only met1
  and met2 run under its met3 bottom plate (VSS), which also shields the pair from the met5 tank
  plates that the assembler lays above. All vias to met3/met4 stand outside the MIM (capm.8, capm.11).
- TANKP/TANKN: met4 pads on the stacks where the drain straps leave the MIM's shadow (x 98.5..106.5
  and 143.5..151.5). VSS: met3 (with met2/met1 under it) from the left edge to the tail's sources and
  the MIM's bottom plate; TAILG: met3 at the bottom right edge.

`python3 layout/pair.py` writes build/gds/pair.gds and prints resistances().
"""
import os
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from draw import GAP, SD, CUT, cutsxy, label, mim, mos, rect, tap, via_stack  # noqa: E402

# ---------------------------------------------------------------- geometry (um)
XA = 125.0                 # the tank's axis of symmetry
WIDTH = 250.0

# Pair: 8 um fingers, L = 0.15, 14 a half; strip pitch L + SD = 0.48. Strips j = 0..30 of a row: j = 0
# and 30 the dummies' outer strips, fingers 0 and 29 the dummies; j odd sources (CS), j even 2..14 the
# left half's drains, 16..28 the right half's. Strip 15 (shared source) lies on the axis.
WF, LP, NH = 8.0, 0.15, 14
PP = LP + SD
X0 = XA - SD / 2 - 15 * PP          # 117.635: left edge of the row's diffusion
X1 = 2 * XA - X0                    # 132.365

# Tail: 40 fingers of 5 um, L = 1, strips k = 0..40 (even sources on VSS, odd drains on CS), k = 20 on
# the axis.
WT, LT, NT = 5.0, 1.0, 40
PT = LT + SD
XT0 = XA - SD / 2 - 20 * PT         # 98.235
XT1 = 2 * XA - XT0                  # 151.765

# Rows (diffusion bottoms). The tail's bars, the pair ring's bottom side and the pair's bars are
# stacked at their spacing rules (tap to poly, m1 0.14, npc 0.27) with some margin.
YT = 6.4                            # tail diffusion y YT..YT+5
YB = YT + 7.6                       # pair row B (lower) y YB..YB+8
YA = YB + 9.76                      # pair row A (upper): 0.5 um between row B's top bar and A's bottom bar

# met2 bands over a pair row (relative to the row's bottom): the source band lowest, then the two
# drain bands. Row A: upper band TANKP (XM1 drains), middle band TANKN (XM2 drains); row B: upper
# TANKN (XM2), middle TANKP (XM1). Each drain band runs the whole row plus its exit, so each tank net
# passes the other net's half to reach its gate column (the cross-coupling) or its pad.
B_CS = (0.05, 1.55)
B_MID = (1.85, 4.75)
B_UP = (5.05, 7.95)

# Columns beside each pair row (left side; the right side is the mirror image).
XG = (116.8, 117.5)                 # gate column (m1): joins the quadrant's two bars; 0.17 to strip 0
XCS = (115.2, 116.5)                # common-source column (m1): row A's source band to row B's
RING_P = (113.9, 136.1)             # pair guard ring, outer x
RING_O = (95.0, 155.0)              # outer ring: the tail's taps and the pair ring's VSS link
RW = 0.6                            # ring width
SHEET_X = (98.5, 114.9)             # TANKP exit sheet (m2); the stack to the pad at x <= 106.5
PAD_X = (98.5, 106.5)               # TANKP met4 pad (1.36 from the MIM plate: capm.2b_a / capm.11)

# MIM: capm 34 x 34 centred on the axis.
MIM_X, MIM_Y, MIM_W = XA - 17.0, 0.8, 34.0
PLATE = (MIM_X - 0.2, MIM_Y - 0.2, MIM_X + MIM_W + 0.2, MIM_Y + MIM_W + 0.2)
HEIGHT = PLATE[3] + 0.6             # 35.6: the plate 0.6 in from the top and bottom edges

B_TV = (0.05, 2.35)                 # tail bands: sources (VSS), lower
B_TC = (2.65, 4.95)                 # tail bands: drains (CS), upper
CS_ISL = (99.0, 106.5)              # CS stack to met4 at the tail's left end (1.36 from the plate)
RAIL = (0.6, 4.0)                   # bottom rails: VSS on the left, TAILG on the right (met3)
VSS_TOP = 12.6                      # top of the VSS rail left of the tail (and its mirror)
# via2 array taking the tail's source band up to the VSS met3 at the left end (0.1 from capm, capm.8;
# its met3 stops 0.5 under the CS stack, met3.3d); the right end is its mirror image.
VSS_V2 = (XT0 + SD / 2 - 0.13, YT - 1.55, MIM_X - 0.1, YT + B_TC[0] - 0.5)


def mx(x):
    return 2 * XA - x


def pcol(j):
    return X0 + SD / 2 + j * PP


def tcol(k):
    return XT0 + SD / 2 + k * PT


def ncuts(cut, length, margin):
    s, sp = CUT[cut]
    return max(1, int((length - 2 * margin + sp + 1e-9) // (s + sp)))


# ---------------------------------------------------------------- drawing helpers
def vias1(c, x0, y0, x1, y1, m=0.085):
    """A via1 array (met1 to met2) over the box; 0.085 of both metals round it."""
    cutsxy(c, "via1", x0, y0, x1, y1, m, m)


def band_vias(c, cols, y0, y1):
    """via1 on the listed 0.26 um met1 strip columns over y0..y1 (as draw.strap)."""
    for cx in cols:
        cutsxy(c, "via1", cx - 0.13, y0, cx + 0.13, y1, 0.055, 0.085)


def pair_row(c, y, pad_side):
    """One cross-quad row: two 14-finger halves from draw.mos sharing the axis strip, a dummy finger
    at each end (gate to the ring, VSS, by a poly pad on the row's outer side), merged npc."""
    halves = [mos(c, X0 + PP, y, "n", WF, LP, NH), mos(c, X0 + 15 * PP, y, "n", WF, LP, NH)]
    # Dummy strips 0 and 30 with the same contacts as draw.mos's strips; dummy fingers 0 and 29.
    rect(c, "diff", X0, y, X0 + PP + SD, y + WF)
    rect(c, "diff", X1 - PP - SD, y, X1, y + WF)
    rect(c, "nsdm", X0 - 0.125, y - 0.125, X1 + 0.125, y + WF + 0.125)
    for cx in (pcol(0), pcol(30)):
        cutsxy(c, "licon", cx - 0.085, y, cx + 0.085, y + WF, 0, 0.06)
        rect(c, "li", cx - 0.085, y - 0.03, cx + 0.085, y + WF + 0.03)
        cutsxy(c, "mcon", cx - 0.085, y, cx + 0.085, y + WF, 0, 0.1)
        rect(c, "m1", cx - 0.13, y + 0.03, cx + 0.13, y + WF - 0.03)
    pads = []
    for gx in (X0 + SD, X1 - SD - LP):
        pcx = gx + LP / 2
        if pad_side == "top":
            by0 = y + WF + GAP
            rect(c, "poly", gx, y - 0.13, gx + LP, by0)          # 0.13 end cap below (poly.8)
        else:
            by0 = y - GAP - 0.33
            rect(c, "poly", gx, by0 + 0.33, gx + LP, y + WF + 0.13)
        # 0.33 poly pad, licon 0.08 inside it, li 0.08 past the licon in x (li.5): the dummy's gate
        # goes on li straight to the guard ring (VSS), 0.24 from the active bar.
        rect(c, "poly", pcx - 0.165, by0, pcx + 0.165, by0 + 0.33)
        rect(c, "licon", pcx - 0.085, by0 + 0.08, pcx + 0.085, by0 + 0.25)
        pads.append((pcx, by0))
    # One npc band a bar level: the two halves' bars are 0.33 apart, their own npc 0.13 (npc.2 0.27).
    for lvl in ("top", "bot"):
        by0 = y + WF + GAP if lvl == "top" else y - GAP - 0.33
        xa = pcol(0) - 0.025 if lvl == pad_side else halves[0]["gate_x"][0] - 0.1
        rect(c, "npc", xa, by0 - 0.02, mx(xa), by0 + 0.35)
    return halves, pads


def ring_sides(c, x0, y0, x1, y1, sides):
    """p-tap ring sides (draw.tap strips) of width RW within the box; corners go with bottom/top."""
    if "bot" in sides:
        tap(c, "p", x0, y0, x1, y0 + RW)
    if "top" in sides:
        tap(c, "p", x0, y1 - RW, x1, y1)
    if "left" in sides:
        tap(c, "p", x0, y0 + RW, x0 + RW, y1 - RW)
    if "right" in sides:
        tap(c, "p", x1 - RW, y0 + RW, x1, y1 - RW)


# ---------------------------------------------------------------- the cell
def draw(lib):
    c = lib.new_cell("pair")
    rect(c, "prbndry", 0, 0, WIDTH, HEIGHT)

    # ---- pair rows (cross-quad) -----------------------------------------------------------------
    rowA, padsA = pair_row(c, YA, "top")
    rowB, padsB = pair_row(c, YB, "bot")

    # Gate resistance of each pair device (the kit's MOS model has none; resistances() carries it):
    # a finger Wf = 8, L = 0.15 contacted at both ends is 48.2 x 8 / (12 x 0.15) = 214.2 Ohm
    # distributed, plus its two 0.30 um necks from the diffusion to the bars (96.4 Ohm each, 48.2 in
    # parallel): 262.4 Ohm; 28 fingers in parallel 9.37 Ohm. The device's 4 bars carry 18 licons each
    # (152 Ohm a cut: 2.11 Ohm) and 17 mcons each (0.14 Ohm): 11.62 Ohm of poly and contacts, and
    # 0.77 (XM1) / 0.74 (XM2) Ohm of met1/met2 from the other tank pad to the bars.
    # Gate bars: met1 over the whole 0.33 poly bar (lower bar resistance), the outer bars 0.17 more
    # outward; each quadrant's two bars joined by its gate column at the row's outer end.
    for y, halves in ((YA, rowA), (YB, rowB)):
        top_ext = 0.17 if y == YA else 0.0
        bot_ext = 0.17 if y == YB else 0.0
        for side, h in enumerate(halves):
            gx0, gx1 = h["gate_x"]
            xg = XG if side == 0 else (mx(XG[1]), mx(XG[0]))
            x0, x1 = (xg[0], gx1) if side == 0 else (gx0, xg[1])
            yt0 = y + WF + GAP
            yb0 = y - GAP - 0.33
            rect(c, "m1", x0, yt0, x1, yt0 + 0.33 + top_ext)
            rect(c, "m1", x0, yb0 - bot_ext, x1, yb0 + 0.33)
            rect(c, "m1", xg[0], yb0 - bot_ext, xg[1], yt0 + 0.33 + top_ext)

    # Dummy gates: li from each pad straight to the pair ring (VSS).
    for pcx, by0 in padsA:
        rect(c, "li", pcx - 0.165, by0 + 0.08, pcx + 0.165, YA + 9.0 + 0.3)
    for pcx, by0 in padsB:
        rect(c, "li", pcx - 0.165, YB - 1.0 - 0.3, pcx + 0.165, by0 + 0.25)

    # Source/drain bands (met2) with via1 on the strips they own.
    src = [pcol(j) for j in (0, 30)] + [pcol(j) for j in range(1, 30, 2)]   # dummies' and sources
    dl = [pcol(j) for j in range(2, 15, 2)]      # left half's drain strips
    dr = [pcol(j) for j in range(16, 29, 2)]     # right half's drain strips
    xg_r = (mx(XG[1]), mx(XG[0]))
    xcs_r = (mx(XCS[1]), mx(XCS[0]))
    # TANKP bands run from the TANKP sheet to the right gate column, TANKN bands the mirror image.
    p_x = (SHEET_X[0], xg_r[1])
    n_x = (mx(p_x[1]), mx(p_x[0]))
    for y, bp, bn, p_gate_right, n_gate_left in ((YA, B_UP, B_MID, True, True),
                                                 (YB, B_MID, B_UP, False, False)):
        # TANKP band: drains of the XM1 half (row A left, row B right)
        rect(c, "m2", p_x[0], y + bp[0], p_x[1], y + bp[1])
        band_vias(c, dl if y == YA else dr, y + bp[0], y + bp[1])
        # TANKN band: drains of the XM2 half (row A right, row B left)
        rect(c, "m2", n_x[0], y + bn[0], n_x[1], y + bn[1])
        band_vias(c, dr if y == YA else dl, y + bn[0], y + bn[1])
        # Cross-coupling: each quadrant's gate column takes the other device's band of its own row.
        if y == YA:   # AL gate (TANKN) on the left column, AR gate (TANKP) on the right
            vias1(c, XG[0], y + bn[0], XG[1], y + bn[1])
            vias1(c, xg_r[0], y + bp[0], xg_r[1], y + bp[1])
        else:         # BL gate (TANKP) on the left column, BR gate (TANKN) on the right
            vias1(c, XG[0], y + bp[0], XG[1], y + bp[1])
            vias1(c, xg_r[0], y + bn[0], xg_r[1], y + bn[1])
        # Source band (CS) over all source and dummy strips, out to both CS columns.
        rect(c, "m2", XCS[0], y + B_CS[0], xcs_r[1], y + B_CS[1])
        band_vias(c, src, y + B_CS[0], y + B_CS[1])
        vias1(c, XCS[0], y + B_CS[0], XCS[1], y + B_CS[1])
        vias1(c, xcs_r[0], y + B_CS[0], xcs_r[1], y + B_CS[1])
    # CS columns (m1): row A's source band down to row B's (row B's goes straight to the tail).
    for xc in (XCS, xcs_r):
        rect(c, "m1", xc[0], YB + B_CS[0], xc[1], YA + B_CS[1])

    # TANKP / TANKN exits: one met2 sheet a side joins the two rows' bands where they leave the
    # MIM's shadow, then met2-met3-met4 stacks (via2, via3 arrays) under the met4 pads.
    sy = (YB + B_MID[0], YA + B_UP[1])
    for sx, px in ((SHEET_X, PAD_X), ((mx(SHEET_X[1]), mx(SHEET_X[0])), (mx(PAD_X[1]), mx(PAD_X[0])))):
        rect(c, "m2", sx[0], sy[0], sx[1], sy[1])
        via_stack(c, "m2", "m4", px[0], sy[0], px[1], sy[1])

    # ---- guard rings --------------------------------------------------------------------------
    # Pair ring (left, right, bottom sides); its top side is the outer ring's top side.
    ytop = YA + 9.6
    ring_sides(c, RING_P[0], YB - 1.6, RING_P[1], ytop, ("bot", "left", "right"))
    rect(c, "tap", RING_P[0], ytop - RW - 0.01, RING_P[0] + RW, ytop - RW)  # close the corners
    rect(c, "tap", RING_P[1] - RW, ytop - RW - 0.01, RING_P[1], ytop - RW)
    # Outer ring: the tail's taps below it, up both ends, and across the top of the pair.
    ring_sides(c, RING_O[0], YT - 1.6, RING_O[1], ytop, ("bot", "top", "left", "right"))

    # ---- tail -----------------------------------------------------------------------------------
    t = mos(c, XT0, YT, "n", WT, LT, NT)
    tg0, tg1 = t["gate_x"]
    # TAILG columns (m1) at both ends join the top and bottom bars; the right one rises to met3.
    tl = (96.2, XT0 - 0.135)
    tr = (mx(tl[1]), mx(tl[0]))
    for b in ("top", "bot"):
        yb0, yb1 = t["gate_y"][b]
        rect(c, "m1", tl[0], yb0, tg0 + 0.3, yb1)
        rect(c, "m1", tg1 - 0.3, yb0, tr[1], yb1)
    for xc in (tl, tr):
        rect(c, "m1", xc[0], t["gate_y"]["bot"][0], xc[1], t["gate_y"]["top"][1])
    via_stack(c, "m1", "m3", 152.9, YT, tr[1], YT + 5.0)
    rect(c, "m1", tr[0], YT, tr[1], YT + 5.0)
    rect(c, "m3", 152.9, RAIL[0], tr[1], YT + 5.0)          # down to the TAILG rail
    # Tail bands: sources (VSS) on the lower band, which continues down over the bottom bar onto the
    # outer ring's bottom side (via1) and out at both ends (via2 to the VSS met3); drains (CS) on the
    # upper band, which the pair's CS sheet joins, out at both ends to the MIM's top plate.
    tsrc = [tcol(k) for k in range(0, 41, 2)]
    tdrn = [tcol(k) for k in range(1, 40, 2)]
    tv = (YT + B_TV[0], YT + B_TV[1])
    tc = (YT + B_TC[0], YT + B_TC[1])
    rect(c, "m2", tsrc[0] - 0.13, YT - 1.55, tsrc[-1] + 0.13, tv[1])
    band_vias(c, tsrc, tv[0], tv[1])
    vias1(c, XT0 + 0.2, YT - 1.6, XT1 - 0.2, YT - 1.0, 0.1)
    rect(c, "m2", CS_ISL[0], tc[0], mx(CS_ISL[0]), tc[1])
    band_vias(c, tdrn, tc[0], tc[1])
    # Pair common source to the tail's drain: one met2 sheet from row B's source band down to the
    # tail's drain band, over row B's bottom bars and the ring (4.5 mA).
    rect(c, "m2", XCS[0], tc[0], xcs_r[1], YB + B_CS[1])

    # ---- MIM and the CS/VSS connections ---------------------------------------------------------
    bot, top = mim(c, MIM_X, MIM_Y, MIM_W, MIM_W)
    # CS to the top plate: stacks at both ends of the tail's drain band (outside the MIM, 1.36 from
    # the plate) and met4 straps into the top plate.
    for x0, x1 in (CS_ISL, (mx(CS_ISL[1]), mx(CS_ISL[0]))):
        via_stack(c, "m2", "m4", x0, tc[0], x1, tc[1])
    rect(c, "m4", CS_ISL[0], tc[0], top[0] + 0.5, tc[1])
    rect(c, "m4", top[2] - 0.5, tc[0], mx(CS_ISL[0]), tc[1])
    # VSS: the bottom plate extends (met3) under both ends of the tail, where via2 arrays take the
    # tail's sources up (0.1 from capm, capm.8); the left rail (met3 with met2 and met1 under it)
    # runs from there to the left edge and takes the outer ring.
    ext_y = (RAIL[0], VSS_V2[3])
    rect(c, "m3", 97.5, ext_y[0], PLATE[0] + 0.01, ext_y[1])
    rect(c, "m3", PLATE[2] - 0.01, ext_y[0], tsrc[-1] + 0.13, ext_y[1])
    cutsxy(c, "via2", *VSS_V2, 0.09, 0.09)
    cutsxy(c, "via2", mx(VSS_V2[2]), VSS_V2[1], mx(VSS_V2[0]), VSS_V2[3], 0.09, 0.09)
    rect(c, "m3", 0.0, RAIL[0], 97.5, VSS_TOP)
    via_stack(c, "m1", "m3", 2.0, RAIL[0], RING_O[0] - 0.2, VSS_TOP)
    rect(c, "m1", RING_O[0] - 0.3, RAIL[0], RING_O[0] + RW, VSS_TOP)
    rect(c, "m2", RING_O[0] - 0.3, RAIL[0], RING_O[0] + RW, VSS_TOP)
    rect(c, "m2", RING_O[0] + RW - 0.1, YT - 1.55, tsrc[0] - 0.13 + 0.1, tv[1])
    # Right side: TAILG rail along the bottom to the right edge, and a VSS met3 plate above it that
    # mirrors the left rail (the same met3 under the TANKN half as under the TANKP half), tied to the
    # outer ring's right side.
    rect(c, "m3", 152.9, RAIL[0], WIDTH, RAIL[1])
    via_stack(c, "m1", "m3", RING_O[1] - RW, YT, RING_O[1], VSS_TOP)
    rect(c, "m3", RING_O[1] - RW, RAIL[1] + 0.5, 248.0, VSS_TOP)   # 0.5 from TAILG (met3.3d)

    # ---- ports ------------------------------------------------------------------------------
    pcy = (sy[0] + sy[1]) / 2
    label(c, "m4", "TANKP", (PAD_X[0] + PAD_X[1]) / 2, pcy)
    label(c, "m4", "TANKN", mx((PAD_X[0] + PAD_X[1]) / 2), pcy)
    label(c, "m3", "VSS", 1.0, (RAIL[0] + VSS_TOP) / 2)
    label(c, "m3", "TAILG", WIDTH - 1.0, (RAIL[0] + RAIL[1]) / 2)
    return c


# ---------------------------------------------------------------- resistances
RSH = {"poly": 48.2, "li": 12.8, "m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047}
RCUT = {"licon_poly": 152.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "mimcc": 4.5}
# tc1 per C, the kit's r+c models (libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice)
TC = {"poly": 8.916e-4, "licon_poly": 1.249e-3, "mcon": 1.067e-3, "li": 6.045e-4, "m1": 3.179e-3,
      "m2": 3.161e-3, "m3": 3.424e-3, "m4": 3.424e-3, "via1": 1.081e-3, "via2": 2.366e-3,
      "via3": 2.366e-3, "mimcc": 2.366e-3}


class Path:
    """Series resistance with its temperature coefficient (the R-weighted tc1 of its parts)."""

    def __init__(self, parts=None):
        self.parts = list(parts or [])

    def add(self, kind, ohm):
        self.parts.append((kind, ohm))
        return self

    @property
    def r(self):
        return sum(o for _, o in self.parts)

    @property
    def tc(self):
        return sum(TC[k] * o for k, o in self.parts) / self.r

    def scaled(self, f):
        return Path([(k, o * f) for k, o in self.parts])


def par(a, b):
    """Two paths in parallel, each part weighted by its share of the current (keeps R and tc1)."""
    ra, rb = a.r, b.r
    fa, fb = rb / (ra + rb), ra / (ra + rb)
    return Path([(k, o * fa * fa) for k, o in a.parts] + [(k, o * fb * fb) for k, o in b.parts])


def strap_taps(kind, xs, x_end, width):
    """Equal currents taken from taps at xs along a strap of the given width to its end at x_end:
    the mean drop over the taps per unit current (what the fingers in parallel see)."""
    xs = sorted(xs, key=lambda v: abs(v - x_end))
    n = len(xs)
    r, pos, drop = 0.0, x_end, []
    for i, x in enumerate(xs):
        r += RSH[kind] * abs(x - pos) / width * (n - i) / n
        pos = x
        drop.append(r)
    return sum(drop) / n


def column(band, w=WF, col_w=0.26):
    """met1 strip column: current spread evenly over the strip's height, taken by via1 in one band
    (relative y band[0]..band[1] on a w um strip): mean drop per unit current."""
    r1 = RSH["m1"] / col_w
    out = 0.0
    for a in (band[0], w - band[1]):           # the parts of the strip below and above the band
        out += r1 * a ** 3 / 3 / w ** 2        # integral of the drop over that part, over the strip
    return out


def drain_path(row_a_band, row_b_band, xs_a, xs_b):
    """TANKP (XM1) drain path, pad to drains; the TANKN path is its mirror (other band heights)."""
    nv3 = ncuts("via3", PAD_X[1] - PAD_X[0], 0.09) * ncuts("via3", (YA + B_UP[1]) - (YB + B_MID[0]), 0.09)
    nv2 = nv3
    stack = Path([("via3", RCUT["via3"] / nv3), ("via2", RCUT["via2"] / nv2)])
    bw = B_UP[1] - B_UP[0]
    sheet_h = (YA + B_UP[1]) - (YB + B_MID[0])
    halves = []
    for band, xs in ((row_a_band, xs_a), (row_b_band, xs_b)):
        p = Path()
        # the sheet from the pad's stack to where the band leaves it: each row's half of the sheet
        p.add("m2", RSH["m2"] * (SHEET_X[1] - PAD_X[1]) / (sheet_h / 2))
        p.add("m2", strap_taps("m2", xs, SHEET_X[1], bw))
        nv = ncuts("via1", band[1] - band[0], 0.085)
        p.add("via1", RCUT["via1"] / nv / len(xs))
        p.add("m1", column(band) / len(xs))
        nmc = ncuts("mcon", WF, 0.1)
        p.add("mcon", RCUT["mcon"] / nmc / len(xs))
        halves.append(p)
    return Path(stack.parts + par(halves[0], halves[1]).parts)


def gate_poly():
    """One pair device's gate poly: 28 fingers of Wf = 8, L = 0.15, contacted at both ends."""
    per_finger = Path([("poly", RSH["poly"] * WF / (12 * LP)),          # distributed, both ends
                       ("poly", RSH["poly"] * GAP / LP / 2)])           # the two 0.30 um necks
    bar_len = (NH - 1) * PP + LP
    nlic = ncuts("licon", bar_len, 0.08)
    nmc = ncuts("mcon", bar_len, 0.1)
    nbars = 4                                                            # two quadrants, two bars each
    fingers = per_finger.scaled(1.0 / (2 * NH))
    return Path(fingers.parts + [("licon_poly", RCUT["licon_poly"] / (nbars * nlic)),
                                 ("mcon", RCUT["mcon"] / (nbars * nmc))])


def gate_metal(band_len, band, row_y):
    """Metal from a tank pad's stack to one quadrant's gate bars: sheet, band, via1 on the gate
    column, the column up and down to the bars, and each bar's met1 (fed from its outer end)."""
    bw = band[1] - band[0]
    sheet_h = (YA + B_UP[1]) - (YB + B_MID[0])
    nv3 = ncuts("via3", PAD_X[1] - PAD_X[0], 0.09) * ncuts("via3", sheet_h, 0.09)
    p = Path([("via3", RCUT["via3"] / nv3), ("via2", RCUT["via3"] / nv3)])
    p.add("m2", RSH["m2"] * (SHEET_X[1] - PAD_X[1]) / (sheet_h / 2))
    p.add("m2", RSH["m2"] * band_len / bw)
    nv = ncuts("via1", XG[1] - XG[0], 0.085) * ncuts("via1", bw, 0.085)
    p.add("via1", RCUT["via1"] / nv)
    gw = XG[1] - XG[0]
    bar_len = (NH - 1) * PP + LP
    ext = X0 + PP + SD - XG[1]
    branches = []
    for d, h in ((WF + GAP - band[1], 0.33 + (0.17 if row_y == YA else 0.0)),
                 (band[0] + GAP, 0.33 + (0.17 if row_y == YB else 0.0))):
        b = Path([("m1", RSH["m1"] * d / gw),
                  ("m1", RSH["m1"] * ext / h + RSH["m1"] * bar_len / h / 3)])
        branches.append(b)
    return Path(p.parts + par(branches[0], branches[1]).parts)


def resistances():
    """Series resistances that the capacitance-only extraction drops, from the drawn geometry:
    {name: (ohm at 27 C, tc1 per C, what)}."""
    out = {}
    xs_dl = [pcol(j) for j in range(2, 15, 2)]
    # Drains. XM1 (TANKP): row A's upper band (left half, near the pad) and row B's middle band (right
    # half, across the axis). XM2 (TANKN) is the mirror image with the band heights exchanged.
    d1 = drain_path(B_UP, B_MID, xs_dl, [mx(x) for x in xs_dl])
    d2 = drain_path(B_MID, B_UP, xs_dl, [mx(x) for x in xs_dl])
    what_d = ("{} pad (met4) to {}'s drains: via3/via2 stack, met2 exit sheet, two 2.9 um met2 bands "
              "(one a row), via1, met1 strip columns, mcon (licon and diffusion are the device's)")
    out["XM1.drain"] = (d1.r, d1.tc, what_d.format("TANKP", "XM1"))
    out["XM2.drain"] = (d2.r, d2.tc, what_d.format("TANKN", "XM2"))
    # Gates: poly (fingers and bar contacts), and the metal from the other tank's pad to the bars.
    gp = gate_poly()
    out["XM1.gate_poly"] = (gp.r, gp.tc, "XM1 gate poly: 28 fingers 8/0.15 contacted at both ends "
                            "(Rsh Wf/12L, the 0.30 um necks), licon and mcon of its 4 bars")
    out["XM2.gate_poly"] = (gp.r, gp.tc, "XM2 gate poly (the mirror image of XM1's)")
    xg_c = (XG[0] + XG[1]) / 2
    long_len = mx(SHEET_X[1]) - xg_c             # exit sheet to the far quadrant's gate column
    short_len = mx(SHEET_X[1]) - mx(xg_c)        # exit sheet to the near quadrant's gate column
    qpoly = gp.scaled(2.0)                       # one quadrant: half the fingers and bars
    for dev, (la, ba, ya), (lb, bb, yb) in (
            ("XM1", (long_len, B_MID, YA), (short_len, B_UP, YB)),    # AL by row A, BR by row B
            ("XM2", (long_len, B_UP, YA), (short_len, B_MID, YB))):   # AR by row A, BL by row B
        ma, mb = gate_metal(la, ba, ya), gate_metal(lb, bb, yb)
        tot = par(Path(qpoly.parts + ma.parts), Path(qpoly.parts + mb.parts))
        out[dev + ".gate_metal"] = (tot.r - gp.r, par(ma, mb).tc,
                                    "{} gate wiring, the {} pad to the bars of its two quadrants "
                                    "(sheet, band, via1, gate column, bar met1); in series with "
                                    "{}.gate_poly".format(dev, "TANKN" if dev == "XM1" else "TANKP", dev))
    # Common source to XCCS's top plate (the 2 f0 current): the tail's drain band from the CS sheet to
    # both ends, the via2/via3 stacks, the met4 straps and the via3 array on capm.
    tw = B_TC[1] - B_TC[0]
    isl = CS_ISL[1] - CS_ISL[0]
    side = Path([("m2", RSH["m2"] * (XCS[0] - CS_ISL[1]) / tw),
                 ("via2", RCUT["via2"] / (ncuts("via2", isl, 0.09) * ncuts("via2", tw, 0.09))),
                 ("via3", RCUT["via3"] / (ncuts("via3", isl, 0.09) * ncuts("via3", tw, 0.09))),
                 ("m4", RSH["m4"] * (MIM_X + 0.1 - (CS_ISL[0] + CS_ISL[1]) / 2) / tw)])
    cs = Path(par(side, side).parts + [("mimcc", RCUT["mimcc"] / ncuts("via3", MIM_W, 0.2) ** 2)])
    out["XCCS.top"] = (cs.r, cs.tc, "pair sources (CS sheet) to XCCS's top plate: the tail's 2.3 um "
                       "met2 drain band to both ends, via2/via3 stacks, met4 straps, via3 onto capm")
    # VSS: the tail's sources to the VSS pad at x = 0 (the tail's DC, 4.5 mA at trim 4). Each half of
    # the source band (met2, 3.7 um) to its end's via2 array; the right end crosses the MIM's bottom
    # plate (met3, taken as 34.4 um long at the mean of its 7.95 um extension and its 34.4 um height);
    # then the left rail, met3 + met2 + met1 in parallel, 97 um long at its 12 um height.
    vh = VSS_V2[3] - VSS_V2[1]
    nv2 = ncuts("via2", VSS_V2[2] - VSS_V2[0], 0.09) * ncuts("via2", vh, 0.09)
    half = Path([("m2", RSH["m2"] * ((XT1 - XT0) / 2 - (VSS_V2[2] - VSS_V2[0])) / vh / 3),
                 ("via2", RCUT["via2"] / nv2)])
    ext_h = VSS_V2[3] - RAIL[0]
    plate = Path([("m3", RSH["m3"] * (MIM_W + 0.4) / ((ext_h + MIM_W + 0.4) / 2))])
    g = sum(1 / RSH[k] for k in ("m3", "m2", "m1"))
    rail_r = 97.0 / (VSS_TOP - RAIL[0]) / g
    rail = Path([(k, rail_r * (1 / RSH[k]) / g) for k in ("m3", "m2", "m1")])
    vs = Path(par(half, Path(half.parts + plate.parts)).parts + rail.parts)
    out["VSS.tail"] = (vs.r, vs.tc, "tail sources to the VSS pad at x = 0: met2 source band to both "
                       "ends, via2, the MIM plate (right half), the met3/met2/met1 rail; DC drop "
                       "{:.1f} mV at 4.5 mA".format(vs.r * 4.5e-3 * 1e3))
    return out


def main():
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    draw(lib)
    root = os.path.dirname(HERE)
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    path = os.path.join(root, "build", "gds", "pair.gds")
    lib.write_gds(path)
    print("wrote", os.path.relpath(path, root))
    for k, (r, tc, what) in resistances().items():
        print("{:16s} {:8.4f} Ohm  tc1 {:.3e}/C  {}".format(k, r, tc, what))


if __name__ == "__main__":
    main()
