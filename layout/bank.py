#!/usr/bin/env python3
"""Giltune band bank (cell "bank", schematic ip/bank.spice), drawn with layout/draw.py.

    python3 layout/bank.py      writes build/gds/bank.gds and prints resistances()

Floorplan (um, origin at the lower-left corner, 250 x 110, the tank's axis at x = 125):
- Seven unit slices stacked at the MIM pitch (14.56: capm 13.7 + 0.86, capm.2a 0.84), bottom to top
  XU2A, XU2B, XU2C, XU2D (bit 2), XU1A, XU1B (bit 1), XU0 (bit 0). In each slice XCA sits left of
  the axis, XCB is its mirror image right of it, and the switch XS (33 fingers of 4 um) is centred
  on the axis between them. Its A strips (even) and B strips (odd) alternate, so a shape that joined
  the strips of one node on one side only could not exist: the switch and its straps are symmetric
  under a half turn about the switch's centre (A strap below the middle, B strap above it, equal in
  length, width, layer and cuts), everything else under the mirror about x = 125.
- RF straps: met4 from each MIM's top plate across the gap (6.9 um high) and on over half the switch
  (2.8 um high, clear of the other node's met3), via3 onto a met3 band over the switch, via2 onto a
  met2 band over every strip of the node, via1 onto the strips. The bottom plates of a side are one met3 sheet (all TANKP or all
  TANKN), with a full-height met4 pad on its outer edge (via3 all along), so each MIM's bottom-plate
  current runs a few um across the sheet to the pad, under the assembler's met5.
- Under each XCA: XRA (12 segments of 5.0 um) and, outboard of it, XRG (4 of 5 um) and XPD; under
  each XCB their mirror images XRB and XCT (XRG has no mirror). Each resistor's segments are straight,
  at 1 um pitch in one rpm region, over p-substrate; only met1/met2 run under the bottom plates.
- No fixed capacitor: the first cut's fixed MIM (0.40 pF across) went when the extracted core's
  wiring (about 0.9 pF a tank node) took its place in the frequency plan (ip/bank.spice).
- One p-tap guard ring (VSS) round the units, with a p-tap strip across every slice boundary (every
  device within 7 um of a tap). The three switch-gate dividers (XRT 2 x 29 um, XRD 20 x 100.25 um)
  stand right of the units in their own ring, bit 0 to bit 2 from the left; SWDk runs to the units
  in the top band on met2 and down buses left of the units. SWBk and VMID buses (met3) right of the
  units; VSS from the ring to the met3 pad at x = 0.
Layers: met1 the devices, resistor joints, taps; met2 the switch straps and the control lines; met3
bottom plates, the switch's strap bands, buses and ports; met4 top plates, RF straps, tank pads.
No met5.
"""
import math
import os
import sys

import gdstk
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from draw import cutsxy, hpo_heads, label, mim, mos, rect, res_hpo, tap, via_stack  # noqa: E402
from draw import ncuts as ncut  # noqa: E402

ROOT = os.path.dirname(HERE)
OUT = os.path.join(ROOT, "build", "gds", "bank.gds")

WIDTH, HEIGHT = 250.0, 110.0
AX = 125.0


def mx(x):
    """Mirror about the tank axis."""
    return round(2 * AX - x, 4)


# ---------------------------------------------------------------- geometry (um)
# Slices: base y of slice k is YB0 + k P; the tap strips sit on the bases (k = 0..7).
P, YB0, NS = 14.56, 0.5, 7
BIT = [2, 2, 2, 2, 1, 1, 0]      # slices 0..6: XU2A, XU2B, XU2C, XU2D, XU1A, XU1B, XU0
TAPH = 0.3                       # half height of a slice-boundary p-tap strip

# Switch XS: nfet_01v8, 33 fingers of 4 um, L = 0.15 (strip pitch 0.48), centred on the axis.
NF, WF, LG = 33, 4.0, 0.15
SW_W = NF * LG + (NF + 1) * 0.33              # 16.17
SWX = round(AX - SW_W / 2, 4)                 # 116.915
SWY = 1.5                                     # diffusion bottom, slice-relative
BAND_A = (1.6, 3.3)      # met2 strap of the A strips (even), slice-relative y
BAND_B = (3.7, 5.4)      # met2 strap of the B strips (odd): 0.4 apart (3 um wide met3 above, m3.3d)
M3_X = (116.9, 133.1)    # met3 bands over the switch
M3_A = (0.2, 3.3)        # A met3 band: 1.3 below the diffusion to the A strap's top
M3_B = (3.7, 6.8)        # B met3 band: its half turn about the switch's centre (y = 3.5)
M4_A = (112.4, 124.8, 0.52, 3.3)   # A met4 strap (x0, x1, y0, y1), from XCA's top plate; B its half turn
M4_B = (mx(M4_A[1]), mx(M4_A[0]), 7.0 - M4_A[3], 7.0 - M4_A[2])
GAP4 = (112.4, 116.9, 0.52, 7.4)   # A met4 across the gap, taller than on the switch (B: its mirror)
GJ_X = (116.4, 116.7)    # gate bars joined on met1 at each end of the switch (right end mirrored)

# Unit MIMs: 13.7 x 13.7 capm; XCA at x 98.9, 0.42 above the slice base.
CAPM_W = 13.7
CAPM_X, CAPM_DY = 98.9, 0.42
SHEET_X = (93.5, 112.8)          # TANKP met3 sheet: the bottom plates and the pad strip
SHEET_Y = (YB0 + CAPM_DY - 0.2, 109.5)
PAD_X = (93.9, 98.5)             # TANKP met4 pad (0.4 to the top plates, via3 0.4 off the capm)
PAD_Y = (0.8, 109.2)

# Unit resistors (slice-relative y of the segments' poly bottom).
RA_X0, RA_N, RA_L = 100.0, 12, 5.0         # XRA: 12 x 5.0 = 60.0 um (L7: 100 um left band steps too slow)
RG_X0, RG_N, RG_L = 94.8, 4, 5.0           # XRG: 4 x 5 = 20 um
R_Y = 1.02
XPD_X, XPD_Y = 95.6, 10.9                  # XPD; XCT is its mirror image
M_X = (99.2, 99.5)                         # M's met1 riser beside XRA's seg 0
Y_G = (8.6, 9.1)         # G line (met2): XRG to the left gate join
Y_M = (9.6, 10.0)        # M line (met2): XRA, XPD, XCT, XRB
Y_SWD1 = (9.5, 10.0)     # SWD stub to XRG (met2)
Y_SWD2 = (11.5, 11.95)   # SWD stub to XPD's gate; SWB stub to XCT's gate (right)
Y_VMID = (13.4, 13.9)    # VMID stub from XCT's source (right)

# Unit guard ring sides and the buses.
RING_X = (93.4, 94.0)
SWD_BUS = {2: 89.5, 1: 90.4, 0: 91.3}      # met2, 0.4 wide
VMID_BUS = 157.9                          # met3, 0.5 wide
SWB_BUS = 159.3                           # met3, 0.5 wide (one x; the bits' spans do not overlap)
LINK_Y = {0: (107.6, 108.0), 1: (108.3, 108.7), 2: (109.0, 109.4)}   # SWDk links in the top band

# Dividers: three groups in one ring right of the units.
DRING_X = (161.0, 235.1)
DRING_Y = (0.2, 107.15)       # resistor psdm 0.38 from the taps' psdm (psdm.1)
DG_X0, DG_P = 162.4, 24.45
RT_L, RD_L, RD_N, RD_Y = 29.0, 100.25, 20, 1.5
RT_TOP = {0: 81.5, 1: 51.5, 2: 41.5}      # XRT's poly top a bit (sets the SW pad heights)
PORT_Y = {"SWB2": 29.5, "SWB1": 66.5, "SWB0": 92.5, "VMID": 104.75,
          "SW0": RT_TOP[0] - 1.0, "SW1": RT_TOP[1] - 1.0, "SW2": RT_TOP[2] - 1.0}
VSS_Y = YB0 + 3 * P          # VSS pad on the slice boundary 3


def yb(k):
    return round(YB0 + k * P, 4)


def dg_x0(g):
    return round(DG_X0 + g * DG_P, 4)


# ---------------------------------------------------------------- primitives of this block
def head_m1(x, hy):
    """met1 of a res_high_po head (draw.res_hpo): (x0, y0, x1, y1)."""
    return (x + 0.05, hy + 0.03, x + 0.30, hy + 2.135)


def res_chain(c, xs, y, l, term):
    """Straight res_high_po segments at xs (poly bottom y, body l), in series: heads joined on met1
    alternately at the top and bottom so both terminals are on the `term` ("bot"/"top") heads.
    One merged rpm region. Returns the met1 boxes of the first and the last segment's terminal head."""
    assert len(xs) % 2 == 0
    for x in xs:
        res_hpo(c, x, y, l)
    hb, ht = hpo_heads(y, l)
    for i in range(len(xs) - 1):
        top = (i % 2 == 0) if term == "bot" else (i % 2 == 1)
        hy = ht if top else hb
        xa, xb = sorted((xs[i], xs[i + 1]))
        rect(c, "m1", xa + 0.05, hy + 0.03, xb + 0.30, hy + 2.135)
    rect(c, "rpm", min(xs) - 0.46, y - 0.2, max(xs) + 0.35 + 0.46, y + l + 4.36)
    hy = hb if term == "bot" else ht
    return head_m1(xs[0], hy), head_m1(xs[-1], hy)


def via1_on(c, box, y0, y1):
    """via1 on a 0.25 um resistor head between y0 and y1: met1 widened to 0.45 (via.5a)."""
    x0, _, x1, _ = box
    rect(c, "m1", x0 - 0.1, y0, x1 + 0.1, y1)
    cutsxy(c, "via1", x0 - 0.1, y0, x1 + 0.1, y1, 0.15, 0.085)


def fet1(c, x, y, pad):
    """Minimum nfet_01v8 (W 0.42, L 0.15, one finger) with its gate contacted on a poly pad above the
    diffusion, over the drain side ("r": right strip) or the left strip ("l"); the other strip keeps
    a clear met1 path upwards. Returns the strips' x and the gate pad's met1 box."""
    m = mos(c, x, y, "n", 0.42, LG, 1, bars=())
    gx = x + 0.33
    rect(c, "poly", gx, y + 0.42, gx + LG, y + 0.62)                 # neck above the 0.13 overhang
    lx = x + 0.58 if pad == "r" else x + 0.06                      # licon on the pad
    px = (gx, lx + 0.25) if pad == "r" else (lx - 0.08, gx + LG)  # 0.08 of poly past the licon
    rect(c, "poly", px[0], y + 0.62, px[1], y + 0.97)
    rect(c, "licon", lx, y + 0.71, lx + 0.17, y + 0.88)            # 0.29 to the diffusion (licon.14)
    rect(c, "li", lx - 0.08, y + 0.63, lx + 0.25, y + 0.96)        # 0.18 above the strips' li
    rect(c, "mcon", lx, y + 0.71, lx + 0.17, y + 0.88)
    m1 = (lx - 0.08, y + 0.62, lx + 0.27, y + 0.97) if pad == "r" else (lx - 0.1, y + 0.62, lx + 0.25, y + 0.97)
    rect(c, "m1", *m1)
    rect(c, "npc", lx - 0.1, y + 0.61, lx + 0.27, y + 0.98)
    return m["cols"], m1


def ptap(c, x0, y0, x1, y1):
    tap(c, "p", x0, y0, x1, y1)


# ---------------------------------------------------------------- one unit slice
def unit(c, k):
    b = yb(k)
    # -- XCA / XCB: 13.7 x 13.7 cap_mim_m3_1 (top plate on A / B, bottom plate on the side's sheet)
    mim(c, CAPM_X, b + CAPM_DY, CAPM_W, CAPM_W)
    mim(c, mx(CAPM_X + CAPM_W), b + CAPM_DY, CAPM_W, CAPM_W)

    # -- XS: one row of 33 fingers, gate bars above and below, joined at both ends on met1
    m = mos(c, SWX, b + SWY, "n", WF, LG, NF)
    cols = m["cols"]
    gy = m["gate_y"]
    gx0, gx1 = m["gate_x"]
    for jx0, jx1, hx0, hx1 in ((GJ_X[0], GJ_X[1], GJ_X[0], gx0 + 0.25),
                               (mx(GJ_X[1]), mx(GJ_X[0]), gx1 - 0.25, mx(GJ_X[0]))):
        rect(c, "m1", jx0, gy["bot"][0], jx1, gy["top"][1])
        rect(c, "m1", hx0, gy["bot"][0], hx1, gy["bot"][1])
        rect(c, "m1", hx0, gy["top"][0], hx1, gy["top"][1])
    # RF straps: met2 band on the strips of each node (via1 on every strip), met3 band over it
    # (via2 all along), met4 from the MIM's top plate onto half of the met3 band (via3).
    for sel, band, m3y, m4 in ((cols[0::2], BAND_A, M3_A, M4_A), (cols[1::2], BAND_B, M3_B, M4_B)):
        # A (even strips): met2 band low in the row; B (odd): high, A's half turn about the centre
        lo, hi = b + band[0], b + band[1]
        for cx in sel:
            cutsxy(c, "via1", cx - 0.13, lo, cx + 0.13, hi, 0.055, 0.085)
        x0, x1 = min(sel) - 0.13, max(sel) + 0.13
        rect(c, "m2", x0, lo, x1, hi)
        cutsxy(c, "via2", x0, lo, x1, hi, 0.1, 0.1)
        rect(c, "m3", M3_X[0], b + m3y[0], M3_X[1], b + m3y[1])
        rect(c, "m4", m4[0], b + m4[2], m4[1], b + m4[3])
        v0, v1 = max(m4[0], M3_X[0]), min(m4[1], M3_X[1])
        cutsxy(c, "via3", v0, b + max(m4[2], m3y[0]), v1, b + min(m4[3], m3y[1]), 0.1, 0.1)

    # met4 across the gap between a top plate and the switch, 6.9 um high; the mirror image for B
    rect(c, "m4", GAP4[0], b + GAP4[2], GAP4[1], b + GAP4[3])
    rect(c, "m4", mx(GAP4[1]), b + GAP4[2], mx(GAP4[0]), b + GAP4[3])

    # -- XRA (A to M) under XCA, XRB its mirror image under XCB: 12 x 5.0 um, terminals below
    xa = [RA_X0 + i for i in range(RA_N)]
    m_a, a_a = res_chain(c, xa, b + R_Y, RA_L, "bot")
    m_b, b_b = res_chain(c, [mx(x + 0.35) for x in xa], b + R_Y, RA_L, "bot")
    # A: XRA's last head onto the A met2 band, extended left through the gap
    via1_on(c, a_a, b + BAND_A[0], a_a[3])
    rect(c, "m2", a_a[0] - 0.1, b + BAND_A[0], cols[0] - 0.13, b + BAND_A[1])
    # B: XRB's last head raised on met1 to the B met2 band, extended right
    rect(c, "m1", b_b[0] - 0.1, b_b[1], b_b[2] + 0.1, b + BAND_B[1] - 0.1)
    cutsxy(c, "via1", b_b[0] - 0.1, b + BAND_B[0], b_b[2] + 0.1, b + BAND_B[1] - 0.1, 0.15, 0.085)
    rect(c, "m2", cols[-1] + 0.13, b + BAND_B[0], b_b[2] + 0.1, b + BAND_B[1])
    # M: met1 risers beside XRA's and XRB's first heads, the met2 M line across the unit
    for (hx0, _, hx1, _), rx0, rx1 in ((m_a, M_X[0], M_X[1]), (m_b, mx(M_X[1]), mx(M_X[0]))):
        rect(c, "m1", rx0, b + 2.0, rx1, b + Y_M[1])
        rect(c, "m1", min(rx0, hx0), b + 2.0, max(rx1, hx1), b + 2.4)
        cutsxy(c, "via1", rx0, b + Y_M[0], rx1, b + Y_M[1], 0.075, 0.1)

    # -- XRG (SWD to G) outboard under XCA: 4 x 5 um, terminals above
    xg = [RG_X0 + i for i in range(RG_N)]
    g_sw, g_g = res_chain(c, xg, b + R_Y, RG_L, "top")
    via1_on(c, g_sw, b + Y_SWD1[0], b + Y_SWD1[1])
    via1_on(c, g_g, b + Y_G[0], b + Y_G[1])
    rect(c, "m2", g_g[0] - 0.1, b + Y_G[0], GJ_X[1] + 0.05, b + Y_G[1])
    rect(c, "m1", GJ_X[0], gy["top"][1], GJ_X[1], b + Y_G[1] + 0.1)        # left gate join up to G
    cutsxy(c, "via1", GJ_X[0], b + Y_G[0], GJ_X[1], b + Y_G[1], 0.075, 0.1)

    # -- XPD (M to VSS, gate SWD) above XRG, 0.7 clear of its poly; XCT (M to VMID, gate SWB) its
    # mirror image; both gates contacted above the diffusion, sources up, drains down to M
    pcols, ppad = fet1(c, XPD_X, b + XPD_Y, "r")
    ccols, cpad = fet1(c, mx(XPD_X + 0.81), b + XPD_Y, "l")
    ydev = b + XPD_Y
    for dcx in (pcols[1], ccols[0]):                       # drains down to the M line on met2
        cutsxy(c, "via1", dcx - 0.13, ydev, dcx + 0.13, ydev + 0.42, 0.055, 0.105)
        rect(c, "m2", dcx - 0.2, b + Y_M[0], dcx + 0.2, ydev + 0.39)
    rect(c, "m2", pcols[1] - 0.2, b + Y_M[0], ccols[0] + 0.2, b + Y_M[1])   # M line
    # XPD's source up to the next slice-boundary tap (VSS)
    rect(c, "m1", pcols[0] - 0.13, ydev + 0.03, pcols[0] + 0.13, b + P + 0.1)
    # XCT's source up to the VMID stub
    rect(c, "m1", ccols[1] - 0.13, ydev + 0.03, ccols[1] + 0.13, b + Y_VMID[1])
    cutsxy(c, "via1", ccols[1] - 0.13, b + Y_VMID[0], ccols[1] + 0.13, b + Y_VMID[1], 0.055, 0.1)
    rect(c, "m2", ccols[1] - 0.13, b + Y_VMID[0], VMID_BUS + 0.5, b + Y_VMID[1])
    cutsxy(c, "via2", VMID_BUS, b + Y_VMID[0], VMID_BUS + 0.5, b + Y_VMID[1], 0.1, 0.1)
    for pad_m1 in (ppad, cpad):
        cutsxy(c, "via1", *pad_m1, 0.1, 0.1)
    # SWD stubs (left bus to XRG and XPD's gate), SWB stub (XCT's gate to the right bus)
    bx = SWD_BUS[BIT[k]]
    rect(c, "m2", bx, b + Y_SWD1[0], g_sw[2] + 0.1, b + Y_SWD1[1])
    rect(c, "m2", bx, b + Y_SWD2[0], ppad[2], b + Y_SWD2[1])
    rect(c, "m2", cpad[0], b + Y_SWD2[0], SWB_BUS + 0.5, b + Y_SWD2[1])
    cutsxy(c, "via2", SWB_BUS, b + Y_SWD2[0], SWB_BUS + 0.5, b + Y_SWD2[1], 0.1, 0.1)


# ---------------------------------------------------------------- dividers
def dividers(c):
    """XRTk (2 x 29 um) and XRDk (20 x 100.25 um) of bit k in group g = k, left to right; both
    resistors have their terminals at the top. SWk leaves on met3 to its pad, SWDk on met2 upwards."""
    for g in range(3):
        x0 = dg_x0(g)
        yt = RT_TOP[g]
        t_sw, t_swd = res_chain(c, [x0, x0 + 1.0], yt - RT_L - 4.16, RT_L, "top")
        xd = [round(x0 + 3.2 + i, 4) for i in range(RD_N)]
        d_swd, d_vss = res_chain(c, xd, RD_Y, RD_L, "top")
        # SWD: XRT's second head to XRD's first on met1 (between the two rpm regions)
        lx = (x0 + 2.1, x0 + 2.4)
        rect(c, "m1", t_swd[0], yt - 1.5, lx[1], yt - 1.1)
        rect(c, "m1", lx[0], yt - 1.5, lx[1], 105.0)
        rect(c, "m1", lx[0], 104.6, d_swd[2], 105.1)
        # SWD riser (met2) to its link in the top band
        via1_on(c, d_swd, 105.1, d_swd[3])
        rect(c, "m2", d_swd[0] - 0.15, 105.1, d_swd[2] + 0.15, LINK_Y[g][1])
        rect(c, "m2", SWD_BUS[g], LINK_Y[g][0], d_swd[2] + 0.15, LINK_Y[g][1])
        # VSS: XRD's last head up into the ring
        rect(c, "m1", d_vss[0], d_vss[3] - 0.1, d_vss[2], DRING_Y[1] - 0.5)
        # SW: stack on XRT's first head, met3 to the pad at x = 250
        py = PORT_Y["SW%d" % g]
        via_stack(c, "m1", "m3", t_sw[0] - 0.1, py - 0.6, t_sw[2] + 0.1, py + 0.6)
        rect(c, "m3", t_sw[0] - 0.1, py - 0.5, WIDTH, py + 0.5)
        if g < 2:     # p-tap column between groups
            tx = x0 + 23.2
            ptap(c, tx, DRING_Y[0] + 0.6, tx + 0.6, DRING_Y[1] - 0.6)
    # ring
    ptap(c, DRING_X[0], DRING_Y[0], DRING_X[1], DRING_Y[0] + 0.6)
    ptap(c, DRING_X[0], DRING_Y[1] - 0.6, DRING_X[1], DRING_Y[1])
    ptap(c, DRING_X[0], DRING_Y[0] + 0.6, DRING_X[0] + 0.6, DRING_Y[1] - 0.6)
    ptap(c, DRING_X[1] - 0.6, DRING_Y[0] + 0.6, DRING_X[1], DRING_Y[1] - 0.6)


# ---------------------------------------------------------------- the cell
def draw(lib):
    c = lib.new_cell("bank")
    for k in range(NS):
        unit(c, k)
    dividers(c)

    # Bottom-plate sheets (TANKP left, TANKN right) and the tank pads on their outer strips
    rect(c, "m3", SHEET_X[0], SHEET_Y[0], SHEET_X[1], SHEET_Y[1])
    rect(c, "m3", mx(SHEET_X[1]), SHEET_Y[0], mx(SHEET_X[0]), SHEET_Y[1])
    for x0, x1 in (PAD_X, (mx(PAD_X[1]), mx(PAD_X[0]))):
        rect(c, "m4", x0, PAD_Y[0], x1, PAD_Y[1])
        cutsxy(c, "via3", x0, PAD_Y[0], x1, PAD_Y[1], 0.1, 0.1)

    # Unit guard ring: a strip on every slice boundary, the sides between them
    for k in range(NS + 1):
        y = yb(k)
        ptap(c, RING_X[0], y - TAPH, mx(RING_X[0]), y + TAPH)
        ptap(c, mx(RING_X[0]), y - TAPH, DRING_X[0], y + TAPH)      # on to the dividers' ring
        if k < NS:
            ptap(c, RING_X[0], y + TAPH, RING_X[1], yb(k + 1) - TAPH)
            ptap(c, mx(RING_X[1]), y + TAPH, mx(RING_X[0]), yb(k + 1) - TAPH)

    # SWD buses (met2), left of the ring; each from its lowest stub up to its link
    for bit, bx in SWD_BUS.items():
        ks = [k for k in range(NS) if BIT[k] == bit]
        rect(c, "m2", bx, yb(min(ks)) + Y_SWD1[0], bx + 0.4, LINK_Y[bit][1])
    # VMID bus and SWBk buses (met3) right of the ring, and their lines to the pads
    rect(c, "m3", VMID_BUS, yb(0) + Y_VMID[0], VMID_BUS + 0.5, PORT_Y["VMID"] + 0.5)
    rect(c, "m3", VMID_BUS, PORT_Y["VMID"] - 0.5, WIDTH, PORT_Y["VMID"] + 0.5)
    for bit in (2, 1, 0):
        ks = [k for k in range(NS) if BIT[k] == bit]
        py = PORT_Y["SWB%d" % bit]
        lo = min(yb(min(ks)) + Y_SWD2[0], py - 0.5)
        hi = max(yb(max(ks)) + Y_SWD2[1], py + 0.5)
        rect(c, "m3", SWB_BUS, lo, SWB_BUS + 0.5, hi)
        rect(c, "m3", SWB_BUS, py - 0.5, WIDTH, py + 0.5)
    # Right-edge port pads (met3, 1.5 x 1.5)
    for name, py in PORT_Y.items():
        rect(c, "m3", WIDTH - 1.5, py - 0.75, WIDTH, py + 0.75)
        label(c, "m3", name, WIDTH - 0.75, py)

    # VSS: the boundary-3 tap strip extended left, a stack to met3, the pad at x = 0
    ptap(c, 87.5, VSS_Y - TAPH, RING_X[0], VSS_Y + TAPH)
    via_stack(c, "m1", "m3", 87.6, VSS_Y - 0.7, 89.0, VSS_Y + 0.7)
    rect(c, "m3", 0.0, VSS_Y - 1.75, 89.0, VSS_Y + 1.75)
    label(c, "m3", "VSS", 1.0, VSS_Y)
    label(c, "m4", "TANKP", (PAD_X[0] + PAD_X[1]) / 2, yb(3) + 7.0)
    label(c, "m4", "TANKN", mx((PAD_X[0] + PAD_X[1]) / 2), yb(3) + 7.0)
    rect(c, "prbndry", 0, 0, WIDTH, HEIGHT)
    return c


# ---------------------------------------------------------------- resistances
# Sheet (Ohm/sq) and cut (Ohm) resistances: Magic's extraction table in the kit (sky130A.tech) and
# the kit's via model values; licon on n-diffusion 185 Ohm a cut (Magic's table; the kit's rcn 182).
RSH = {"li": 12.8, "m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047}
RCUT = {"licon_nd": 185.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "mimcc": 4.5}
# tc1 per C: the kit's r+c models (libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice)
TC = {"li": 6.045e-4, "m1": 3.424e-3, "m2": 3.424e-3, "m3": 3.424e-3, "m4": 3.424e-3,
      "licon_nd": 2.254e-4, "mcon": 1.067e-3, "via1": 1.081e-3, "via2": 2.366e-3, "via3": 2.366e-3,
      "mimcc": 2.366e-3}
GRID = 0.2


class Grid:
    """Sheets on a square grid (GRID um cells), joined by cut arrays; the power-equivalent resistance
    of the network from injected to drawn currents, and its share by element kind (for tc1)."""

    def __init__(self, box):
        self.x0, self.y0 = box[0], box[1]
        self.nx = int(round((box[2] - box[0]) / GRID))
        self.ny = int(round((box[3] - box[1]) / GRID))
        self.layers = {}
        self.rows, self.cols, self.vals, self.kinds = [], [], [], []
        self.j = {}

    def _cells(self, r):
        i0 = max(0, int(round((r[0] - self.x0) / GRID)))
        i1 = min(self.nx, int(round((r[2] - self.x0) / GRID)))
        j0 = max(0, int(round((r[1] - self.y0) / GRID)))
        j1 = min(self.ny, int(round((r[3] - self.y0) / GRID)))
        return [(i, j) for i in range(i0, i1) for j in range(j0, j1)]

    def sheet(self, lay, rects):
        base = len(self.layers) * self.nx * self.ny
        mask = np.zeros((self.nx, self.ny), bool)
        for r in rects:
            for i, j in self._cells(r):
                mask[i, j] = True
        self.layers[lay] = (base, mask)
        g = 1.0 / RSH[lay]
        for i in range(self.nx):
            for j in range(self.ny):
                if not mask[i, j]:
                    continue
                if i + 1 < self.nx and mask[i + 1, j]:
                    self._edge(self.node(lay, i, j), self.node(lay, i + 1, j), g, lay)
                if j + 1 < self.ny and mask[i, j + 1]:
                    self._edge(self.node(lay, i, j), self.node(lay, i, j + 1), g, lay)

    def node(self, lay, i, j):
        return self.layers[lay][0] + i * self.ny + j

    def _edge(self, a, b, g, kind):
        self.rows.append(a)
        self.cols.append(b)
        self.vals.append(g)
        self.kinds.append(kind)

    def cuts(self, kind, lo, hi, r, n):
        """n cuts of `kind` spread evenly over the box r between sheets lo and hi."""
        cells = [(i, j) for i, j in self._cells(r) if self.layers[lo][1][i, j] and self.layers[hi][1][i, j]]
        g = n / RCUT[kind] / len(cells)
        for i, j in cells:
            self._edge(self.node(lo, i, j), self.node(hi, i, j), g, kind)

    def inject(self, lay, r, amps):
        """Current into (amps > 0) or out of the sheet, spread evenly over the box r."""
        cells = [(i, j) for i, j in self._cells(r) if self.layers[lay][1][i, j]]
        if not cells:             # a box narrower than a cell: the cell under its centre
            cells = [(int(((r[0] + r[2]) / 2 - self.x0) / GRID), int(((r[1] + r[3]) / 2 - self.y0) / GRID))]
        for i, j in cells:
            n = self.node(lay, i, j)
            self.j[n] = self.j.get(n, 0.0) + amps / len(cells)

    def solve(self, tol=1e-10, maxit=20000):
        """Node voltages by conjugate gradients (Jacobi preconditioned) on the grounded Laplacian;
        returns the power per element kind at 1 A (the power-equivalent resistance's parts)."""
        a, b, g = np.array(self.rows), np.array(self.cols), np.array(self.vals)
        used = np.unique(np.concatenate([a, b]))
        idx = -np.ones(len(self.layers) * self.nx * self.ny, int)
        idx[used] = np.arange(len(used))
        a, b, n = idx[a], idx[b], len(used)
        jv = np.zeros(n)
        for node, amps in self.j.items():
            jv[idx[node]] += amps
        diag = np.bincount(a, g, n) + np.bincount(b, g, n)
        diag[0] += diag.max()                 # node 0 tied to the reference: the matrix is definite

        def mul(v):
            return diag * v - np.bincount(a, g * v[b], n) - np.bincount(b, g * v[a], n)

        v = np.zeros(n)
        r = jv - mul(v)
        z = r / diag
        p = z.copy()
        rz = r @ z
        norm = np.linalg.norm(jv)
        for _ in range(maxit):
            q = mul(p)
            alpha = rz / (p @ q)
            v += alpha * p
            r -= alpha * q
            if np.linalg.norm(r) < tol * norm:
                break
            z = r / diag
            rz, rz0 = r @ z, rz
            p = z + (rz / rz0) * p
        share = {}
        dv = v[a] - v[b]
        pw = g * dv * dv
        for kind in set(self.kinds):
            sel = np.array([k == kind for k in self.kinds])
            share[kind] = float(pw[sel].sum())
        return share                     # watts per kind at 1 A


def strip_column(band_lo, band_hi, w=WF, col_w=0.26, n=400):
    """met1 strip over a w um finger: current taken evenly along the strip (mcon/licon), given in
    evenly by the via1 band (relative band_lo..band_hi): power-equivalent resistance."""
    r = RSH["m1"] / col_w
    dy = w / n
    i, p = 0.0, 0.0
    for s in range(n):
        y = (s + 0.5) * dy
        din = (1.0 / (band_hi - band_lo)) if band_lo <= y <= band_hi else 0.0
        i += (din - 1.0 / w) * dy
        p += i * i * r * dy
    return p


def strap_model(node):
    """XCA's top plate (node A) or XCB's (B), through the met4/met3/met2 straps to the switch's
    strips: the plate's met4 (current from its mimcc cuts), the strap, via3, the met3 band, via2,
    the met2 band; the strips draw the fingers' currents (end strips one finger, the others two).
    B is solved in its half-turned frame (it is A's image about the switch's centre)."""
    b = 0.0
    plate = (CAPM_X + 0.1, b + CAPM_DY + 0.1, CAPM_X + CAPM_W - 0.1, b + CAPM_DY + CAPM_W - 0.1)
    capm = (CAPM_X, b + CAPM_DY, CAPM_X + CAPM_W, b + CAPM_DY + CAPM_W)
    gap = (GAP4[0], GAP4[2], GAP4[1], GAP4[3])
    if node == "B":       # XCB's plate seen from the half-turned switch frame: x -> 2AX - x, y -> 7 - y
        plate = (plate[0], 7.0 - plate[3], plate[2], 7.0 - plate[1])
        capm = (capm[0], 7.0 - capm[3], capm[2], 7.0 - capm[1])
        gap = (gap[0], 7.0 - gap[3], gap[2], 7.0 - gap[1])
    sw_cols = [SWX + 0.165 + 0.48 * k for k in range(NF + 1)]
    sel = sw_cols[0::2]                       # A strips; B's, half turned, fall on the same places
    m2 = (min(sel) - 0.13, b + BAND_A[0], max(sel) + 0.13, b + BAND_A[1])
    m3 = (M3_X[0], b + M3_A[0], M3_X[1], b + M3_A[1])
    m4s = (M4_A[0], b + M4_A[2], M4_A[1], b + M4_A[3])
    box = (plate[0], min(plate[1], m3[1]), M3_X[1], max(plate[3], m3[3]))
    box = (round(box[0] / GRID) * GRID, math.floor(box[1] / GRID) * GRID,
           round(box[2] / GRID) * GRID + GRID, math.ceil(box[3] / GRID) * GRID)
    gr = Grid(box)
    gr.sheet("m4", [plate, m4s, gap])
    gr.sheet("m3", [m3])
    gr.sheet("m2", [m2])
    v0, v1 = max(m4s[0], m3[0]), min(m4s[2], m3[2])
    vb = (v0, max(m4s[1], m3[1]), v1, min(m4s[3], m3[3]))
    gr.cuts("via3", "m4", "m3", vb, ncut("via3", *vb, 0.1, 0.1))
    gr.cuts("via2", "m3", "m2", m2, ncut("via2", *m2, 0.1, 0.1))
    gr.inject("m4", plate, 1.0)
    weights = [1 if (k == 0 or k == NF) else 2 for k in range(0, NF + 1, 2)]
    for cx, wgt in zip(sel, weights):
        gr.inject("m2", (cx - 0.13, m2[1], cx + 0.13, m2[3]), -wgt / NF)
    share = gr.solve()
    # per strip, in series: via1 band, the met1 strip, mcon, and (apart) licon onto the diffusion
    fw = sum(w * w for w in weights) / NF ** 2
    nv1 = ncut("via1", 0, BAND_A[0], 0.26, BAND_A[1], 0.055, 0.085)
    nmc = ncut("mcon", 0, 0, 0.17, WF, 0.0, 0.1)
    nlc = ncut("licon", 0, 0, 0.17, WF, 0.0, 0.06)
    share["via1"] = RCUT["via1"] / nv1 * fw
    share["m1"] = share.get("m1", 0.0) + strip_column(BAND_A[0] - SWY, BAND_A[1] - SWY) * fw
    share["mcon"] = RCUT["mcon"] / nmc * fw
    share["mimcc"] = RCUT["mimcc"] / ncut("via3", *capm, 0.2, 0.2)
    contact = {"licon_nd": RCUT["licon_nd"] / nlc * fw}
    return share, contact


def bottom_model():
    """A unit's bottom plate (met3 sheet, current from the capm area) to the tank pad: the sheet
    across to the pad's via3 row, via3 into the pad (whose met4 is held by the assembler's via4 and
    met5). Every unit on at once: no current crosses a slice boundary (all slices alike), so one
    slice of the sheet is solved with insulated boundaries."""
    b = yb(3)
    capm = (CAPM_X, b + CAPM_DY, CAPM_X + CAPM_W, b + CAPM_DY + CAPM_W)
    sl = (SHEET_X[0], b, SHEET_X[1], b + P)
    gr = Grid(sl)
    gr.sheet("m3", [sl])
    pad = (PAD_X[0], b, PAD_X[1], b + P)
    gr.sheet("m4", [pad])
    nv = ncut("via3", PAD_X[0], PAD_Y[0], PAD_X[1], PAD_Y[1], 0.1, 0.1) * P / (PAD_Y[1] - PAD_Y[0])
    gr.cuts("via3", "m3", "m4", pad, nv)
    gr.inject("m3", capm, 1.0)
    gr.inject("m4", pad, -1.0)                # via4 onto the whole pad
    return gr.solve()


def _entry(share, what):
    r = sum(share.values())
    tc = sum(TC[k] * v for k, v in share.items()) / r
    return (r, tc, what)


def resistances():
    """Series resistances that the capacitance-only extraction drops, from the drawn geometry:
    {name: (ohm at 27 C, tc1 per C, what)}. Every unit is drawn alike, so one value stands for all
    seven (XU2A..XU0); a value is the power-equivalent resistance of its distributed path."""
    out = {}
    for node, mimn, side in (("A", "XCA", "TANKP"), ("B", "XCB", "TANKN")):
        share, contact = strap_model(node)
        out["unit.%s_strap" % node] = _entry(
            share, "each unit: %s's top plate (mimcc) through its met4 plate and strap, via3, the met3 "
            "band, via2, the met2 band, via1, the met1 strips and mcon to the switch's %s strips "
            "(in series with Ron/2)" % (mimn, node))
        out["unit.%s_contact" % node] = _entry(
            contact, "each unit: licon onto the switch's %s diffusion, 11 cuts a strip (185 Ohm a "
            "cut, Magic's table; tc the kit's rcn), in series with %s_strap unless the device model "
            "already holds it" % (node, "unit." + node))
    bot = bottom_model()
    out["unit.XCA_bottom"] = _entry(bot, "each unit: XCA's bottom plate (met3 sheet) to the TANKP pad "
                                    "(via3 into the met4 pad; all units on)")
    out["unit.XCB_bottom"] = _entry(bot, "each unit: XCB's bottom plate to the TANKN pad (mirror image)")
    return out


def main():
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = draw(lib)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib.write_gds(OUT)
    (x0, y0), (x1, y1) = c.bounding_box()
    print("wrote %s: cell bank, %.2f x %.2f um" % (os.path.relpath(OUT, ROOT), x1 - x0, y1 - y0))
    for k, (r, tc, what) in resistances().items():
        print("%-18s %8.4f Ohm  tc1 %.3e/C  %s" % (k, r, tc, what))


if __name__ == "__main__":
    main()
