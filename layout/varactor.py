#!/usr/bin/env python3
"""Giltune varactor block (cell "varactor", schematic ip/varactor.spice), drawn with gdstk.

    python3 layout/varactor.py      writes build/gds/varactor.gds and prints resistances()

250 um wide, mirror-symmetric about the tank's axis x = 125 um with TANKP and TANKN exchanged: the
TANKP half (x < 125) holds the GP rows, XCCP and XRBP; the TANKN half is its mirror image.
From the outside in, a half is: the p-tap guard ring, the bias resistor (25 straight res_high_po
segments in one rpm region, over p-substrate), a p-tap strip, the TANKP pad (met4) on the coupling
MIM's bottom plate, the coupling MIM (a p-tap strip under its middle),
the gate bus, and one column of 20 varactor rows (75 fingers of 2 um each) in the half's own n-well,
next to the axis.

Why that order: in differential operation VTUNE and the n-well (VNW) are the tank's virtual ground,
so the whole varactor current runs from the P rows to the N rows through the VTUNE straps (inversion)
or through the well and its taps (depletion). Row i of both halves sits at the same height and its
straps run straight across the axis, so that path is a few um of wide metal a row. The gate side is
fed from the coupling MIM's top plate by a met4 plate, a met4 strip over every space between rows
and via stacks onto both gate bars of every row every 5.4 um, so the bars' met1 carries gate current
over 2.7 um (5.4 um at the rows' inner end). The VTUNE and VNW metal keeps 0.3 to 0.6 um from the
gate's via-stack pads and is broken beside them: every fF from the gate node to those AC grounds is
fixed capacitance in parallel with the varactor.

Layers: met1 the devices and taps; met2 and met3 the VTUNE straps (over the diffusion) and the VNW
strips (over the n-taps), plus the gate via-stack pads over the bars; met4 the gate feed (MIM top
plates, plate, bus, strips), the VTUNE and VNW collectors at the axis and the tank pads. No met5.
Ports: TANKP, TANKN on met4 pads; VSS on a met3 pad at x = 0; VTUNE, VBV, VNW on met3 pads at x = 250.
VNW is the n-well's own net (review M4): the bias block feeds it from VDD through an RC low-pass, so
nothing in this block is on VDD.
"""
import os
import sys
from collections import Counter

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as dr  # noqa: E402
from draw import SD, hpo_heads, mim, mos, ncuts, rect, res_hpo, tap, tap_ring, via_stack  # noqa: E402
from draw import cutsxy as cuts  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "varactor.gds")

CELL_W = 250.0
AX = 125.0                   # tank axis

# Varactor rows (ip/varactor.spice): 20 a side, 75 fingers of 2 um at L = 0.15.
NROW, NF, WF, LG = 20, 75, 2.0, 0.15
BAR = dr.GAP + 0.33          # diffusion edge to the outer edge of a gate bar's poly (0.63)
TAPS = 0.27                  # gate bar poly to n-tap: li 0.17 and met1 0.14 between bar and tap metal
TAPW = 0.50                  # n-tap strip: one licon row with 0.12 of tap around it (licon.7)
GAPR = 2 * (BAR + TAPS) + TAPW   # diffusion to diffusion between rows (2.3)
PITCH = WF + GAPR            # 4.3
X0 = 87.6                    # left edge of every row's diffusion (TANKP half)
XD1 = round(X0 + NF * LG + (NF + 1) * SD, 3)   # right edge (123.93)
YB = 3.8                     # bottom of the lowest n-tap
Y0 = round(YB + TAPW + TAPS + BAR, 3)           # row 0 diffusion bottom
YT = round(Y0 + (NROW - 1) * PITCH + WF + BAR + TAPS + TAPW, 3)   # top of the highest n-tap
TAP_X = (87.0, 124.1)        # n-tap strips; n-well 0.18 beyond them and beyond the p-diffusion
NWELL = (86.8, 124.3)        # 1.4 um to the other half's n-well (nwell.2a 1.27)
BUS = (83.7, 86.5)           # gate bus (met1 to met4) along the rows' outer ends
FEED_X0, FEED_P, FEED_N, FEED_L = 89.6, 5.4, 6, 1.6    # via stacks on each gate bar
NOTCH = 0.5                  # VNW met3 kept this far from a via stack's ends
VT2 = (0.2, 1.8)             # VTUNE met2 strap within the row (0.475 to the gate pads' met2)
VT3 = (0.3, 1.7)             # VTUNE met3 strap (0.6 to the gate pads' met3 and the met4 strips)
GPS_X1 = 120.2               # end of the met4 gate strips (0.3 to the VNW collector)
NWC = (120.5, 122.7)         # VNW collector (met4) a half
VTC = (123.6, 126.4)         # VTUNE collector (met4) on the axis

# The coupling MIM (cap_mim_m3_1): 33.8 x 33.8 centred on the rows.
CC_W = 33.8
XC = 48.4                        # capm 1.5 um from the bus's met3 (capm.11, 1.34)
YC = round((YB + YT) / 2 - CC_W / 2, 3)
PAD_X = (44.5, 48.0)             # TANKP pad (met4) on the bottom plate's extension, 0.5 from the top plate
PTAP_STRIPS = ((29.0, 29.6), (65.0, 65.6))   # beside the resistor; under the coupling MIM's middle

# Bias resistor: 25 segments of 80.2 um (2005 um), W 0.35, at 1 um pitch in one rpm region.
NSEG, RL, RX0, RPITCH, RY = 25, 80.2, 2.46, 1.0, 1.6
RW = 0.35

# Bands along the bottom and top edges; ring and cell height.
BOT = (1.2, 3.0)                 # VNW band (met4, full width)
GPR = (1.9, 2.4)                 # gate to bias-resistor route (met2)
VBV_Y = (round(YT + 0.6, 3), round(YT + 1.2, 3))    # VBV band (met2)
VTB_Y = (round(YT + 0.6, 3), round(YT + 2.4, 3))    # VTUNE band (met3)
H = 93.2
RING = (0.3, 0.3, CELL_W - 0.3, H - 0.3)
RINGW = 0.6
VSS_PAD_Y = (45.0, 48.0)
VBV_PAD_Y = (86.0, 88.0)

# Sheet (Ohm/sq) and cut (Ohm) resistances, Magic's extraction table and the kit's model values, and
# the kit's first-order temperature coefficients (libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice).
RSH = {"poly": 48.2, "li": 12.8, "m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047}
RCUT = {"licon_poly": 152.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "mimcc": 4.5}
TC = {"poly": 8.916e-4, "licon_poly": 1.249e-3, "li": 6.045e-4, "mcon": 1.067e-3, "m1": 3.179e-3,
      "via1": 1.081e-3, "m2": 3.161e-3, "via2": 2.366e-3, "m3": 3.424e-3, "via3": 2.366e-3,
      "mimcc": 2.366e-3, "m4": 3.424e-3}


def r3(v):
    return round(v, 3)


# ---------------------------------------------------------------------------------------------
# Geometry shared by draw() and resistances()

def row_y(i):
    return r3(Y0 + i * PITCH)


def tap_y(j):
    """Bottom of n-tap strip j (j = 0 below row 0 ... j = NROW above the last row)."""
    return r3(Y0 + j * PITCH - BAR - TAPS - TAPW)


def bars(i):
    """by0 (bottom of the bar poly) of row i's bottom and top gate bars, as draw.mos places them."""
    y = row_y(i)
    return r3(y - dr.GAP - 0.33), r3(y + WF + dr.GAP)


def gate_x():
    gx0 = r3(X0 + SD)
    gx1 = r3(X0 + SD + (NF - 1) * (LG + SD) + LG)
    return gx0, gx1


def feeds():
    return [r3(FEED_X0 + k * FEED_P) for k in range(FEED_N)]


def gp_strips():
    """y ranges of the met4 gate strips: over each space between rows, and the two end spaces."""
    out = [(YB, r3(Y0 - dr.GAP))]
    for i in range(NROW - 1):
        out.append((r3(row_y(i) + WF + dr.GAP), r3(row_y(i + 1) - dr.GAP)))
    out.append((r3(row_y(NROW - 1) + WF + dr.GAP), YT))
    return out


def nw_m3_pieces():
    """x ranges of the VNW met3 strips between the gate via stacks (the last one runs to the axis)."""
    out, x = [], TAP_X[0]
    for fx in feeds():
        out.append((x, r3(fx - NOTCH)))
        x = r3(fx + FEED_L + NOTCH)
    out.append((x, AX))
    return out


def seg_x(k):
    return r3(RX0 + k * RPITCH)


# ---------------------------------------------------------------------------------------------
# Drawing

def _rows(c, n):
    """The varactor rows of the TANKP half, their taps, straps and gate feed. Counts cuts into n."""
    gx0, gx1 = gate_x()
    # N-well a half, at VNW by its own taps (inversion mode, R1); 0.18 over taps and p-diffusion.
    rect(c, "nwell", NWELL[0], r3(YB - 0.18), NWELL[1], r3(YT + 0.18))
    for i in range(NROW):
        y = row_y(i)
        # One drawn row per schematic instance XVPi: 75 fingers of 2 um, gate bars above and below.
        m = mos(c, X0, y, "p", WF, LG, NF)
        # VTUNE strap: every source/drain column (all on VTUNE) via1 to met2, met3 over it, both on
        # to the axis, where they meet the TANKN half's row i: the varactor current's return.
        for cx in m["cols"]:
            n["sd_via1"] += cuts(c, "via1", cx - 0.13, y + VT2[0], cx + 0.13, y + VT2[1], 0.055, 0.085)
        rect(c, "m2", X0 + 0.035, y + VT2[0], AX, y + VT2[1])
        rect(c, "m3", X0, y + VT3[0], AX, y + VT3[1])
        n["sd_via2"] += cuts(c, "via2", X0 + 0.2, y + VT3[0], AX - 0.2, y + VT3[1], 0.0, 0.065)
        # Gate bars: met1 widened to 0.26 for via1 (via.4a 0.055), joined at the outer end to the
        # bus, and a via stack (via1/via2/via3) up to the met4 strip every 5.4 um.
        for by0 in bars(i):
            rect(c, "m1", gx0, by0 + 0.035, gx1, by0 + 0.295)
            rect(c, "m1", BUS[1] - 0.1, by0 + 0.035, gx0 + 0.1, by0 + 0.295)
            for fx in feeds():
                rect(c, "m2", fx, by0 + 0.005, fx + FEED_L, by0 + 0.325)
                rect(c, "m3", fx, by0, fx + FEED_L, by0 + 0.33)
                n["feed_via1"] += cuts(c, "via1", fx, by0 + 0.005, fx + FEED_L, by0 + 0.325, 0.085, 0.085)
                n["feed_via2"] += cuts(c, "via2", fx, by0 + 0.005, fx + FEED_L, by0 + 0.325, 0.085, 0.06)
                n["feed_via3"] += cuts(c, "via3", fx, by0, fx + FEED_L, by0 + 0.33, 0.09, 0.065)
    # N-taps (VNW) along both long sides of every row: 1.9 um from the channel's middle.
    for j in range(NROW + 1):
        t = tap_y(j)
        tap(c, "n", TAP_X[0], t, TAP_X[1], t + TAPW)
        # VNW strips over each tap on to the axis, the well current's return: met2 over the tap only
        # and met3 broken beside the gate via stacks (the met2 below joins the pieces), 0.275 and
        # >= 0.5 um from the gate pads, whose coupling to VNW is fixed capacitance on the gate.
        rect(c, "m2", TAP_X[0], t, AX, t + TAPW)
        n["tap_via1"] += cuts(c, "via1", TAP_X[0], t, TAP_X[1], t + TAPW, 0.1, 0.175)
        for xa, xb in nw_m3_pieces():
            rect(c, "m3", xa, t + 0.03, xb, t + TAPW - 0.03)
            n["tap_via2"] += cuts(c, "via2", xa + 0.1, t + 0.03, xb - 0.1, t + TAPW - 0.03, 0.0, 0.12)
        # VNW collector (met4): joins the strips and takes VNW to the bottom band.
        cuts(c, "via3", NWC[0], t + 0.03, NWC[1], t + TAPW - 0.03, 0.09, 0.06)
    rect(c, "m4", NWC[0], BOT[0], NWC[1], YT)
    # Gate bus along the rows' outer ends, met1 to met4 (2.8 um; under 3 um, no wide-metal spacing).
    via_stack(c, "m1", "m4", BUS[0], YB, BUS[1], YT)
    # Met4 gate strips from the bus over every space between rows (over the taps' VNW met3 only).
    for ya, yb in gp_strips():
        rect(c, "m4", BUS[0], ya, GPS_X1, yb)


def _mims(c, n):
    """Coupling MIM XCCP (top GP, bottom TANKP), the TANKP pad and the met4 plate from its top plate to
    the gate bus."""
    bot, top = mim(c, XC, YC, CC_W, CC_W)
    n["cc_mimcc"] = ncuts("via3", XC, YC, XC + CC_W, YC + CC_W, 0.2, 0.2)
    # TANKP: the bottom plate extends left under a met4 pad the whole MIM's height (feeds the plate
    # along one full edge); via3 0.49 from capm (capm.5 0.14).
    rect(c, "m3", PAD_X[0] - 0.1, bot[1], XC, bot[3])
    rect(c, "m4", PAD_X[0], YC, PAD_X[1], YC + CC_W)
    n["pad_via3"] = cuts(c, "via3", PAD_X[0], YC, PAD_X[1], YC + CC_W, 0.09, 0.09)
    # No gate MIM to VSS (the schematic's XCGP went with the extraction): the drawn rows' gate bars and
    # feed put about 1.3 pF a side on the gate node, which already lifts it past the 4 pF budget.
    # Gate plate (met4): from the coupling MIM's top plate to the bus.
    rect(c, "m4", top[2] - 1.0, top[1], BUS[1], top[3])


def _resistor(c):
    """XRBP: 25 segments in series (alternate ends joined on met1), GP at seg 0's bottom, VBV at the
    last segment's top. Over p-substrate, body VSS, one merged rpm region."""
    for k in range(NSEG):
        res_hpo(c, seg_x(k), RY, RL)
    rect(c, "rpm", seg_x(0) - 0.46, RY - 0.2, seg_x(NSEG - 1) + RW + 0.46, RY + RL + 4.36)
    ybot, ytop = hpo_heads(RY, RL)
    for k in range(NSEG - 1):
        hy = ytop if k % 2 == 0 else ybot
        rect(c, "m1", seg_x(k) + 0.05, hy + 0.03, seg_x(k + 1) + 0.30, hy + 2.135)
    # GP end: seg 0's bottom head, met1 widened for via1, met2 route to the gate bus.
    x = seg_x(0)
    rect(c, "m1", x, RY + 0.03, x + RW, RY + 2.135)
    cuts(c, "via1", x, GPR[0], x + RW, GPR[1], 0.1, 0.1)
    rect(c, "m2", x, GPR[0], BUS[1], GPR[1])
    rect(c, "m2", BUS[0], GPR[0], BUS[1], YB + 0.5)
    # VBV end: the last segment's top head rises on met1 to the VBV band (met2).
    x = seg_x(NSEG - 1)
    rect(c, "m1", x, ytop + 0.03, x + RW, VBV_Y[1])
    cuts(c, "via1", x, VBV_Y[0], x + RW, VBV_Y[1], 0.1, 0.1)


def _ptaps(c):
    # P-tap strips (VSS), joined to the ring: one beside the resistor (taps within 15 um of every
    # segment, and with the ring a guard round the resistor group), one under the coupling MIM's
    # middle (its m1 under the TANKP plate adds under 1 fF to the tank node).
    for xa, xb in PTAP_STRIPS:
        tap(c, "p", xa, RING[1] + RINGW, xb, RING[3] - RINGW)


def half(n):
    h = gdstk.Cell("varactor_half")
    _rows(h, n)
    _mims(h, n)
    _resistor(h)
    _ptaps(h)
    return h


def center(c):
    """What crosses the axis or is not mirrored: ring, collectors, bands, port pads."""
    # P-tap guard ring (VSS) round the block.
    tap_ring(c, "p", *RING, wd=RINGW)
    # VTUNE collector on the axis (met4): via3 onto every row's met3 strap, up to the VTUNE band.
    for i in range(NROW):
        y = row_y(i)
        dr.cutsxy(c, "via3", VTC[0], y + VT3[0], VTC[1], y + VT3[1], 0.09, 0.09)
    rect(c, "m4", VTC[0], row_y(0), VTC[1], VTB_Y[1])
    dr.cutsxy(c, "via3", VTC[0], VTB_Y[0], VTC[1], VTB_Y[1], 0.09, 0.09)
    # VTUNE band (met3) along the top, full width so that both halves see it; it is VTUNE's pad at x = 250.
    rect(c, "m3", 3.0, VTB_Y[0], CELL_W, VTB_Y[1])
    # VBV band (met2) between the two bias resistors' ends, and VBV's pad at x = 250.
    rect(c, "m2", seg_x(NSEG - 1), VBV_Y[0], CELL_W, VBV_Y[1])
    rect(c, "m2", CELL_W - 3.0, VBV_PAD_Y[0], CELL_W, VBV_Y[1])
    dr.cutsxy(c, "via2", CELL_W - 3.0, VBV_PAD_Y[0], CELL_W, VBV_PAD_Y[1], 0.1, 0.1)
    rect(c, "m3", CELL_W - 3.0, VBV_PAD_Y[0], CELL_W, VBV_PAD_Y[1])
    # VNW band (met4) along the bottom, full width; VNW's pad (met3) at x = 250.
    rect(c, "m4", 3.0, BOT[0], CELL_W, BOT[1])
    dr.cutsxy(c, "via3", CELL_W - 3.0, BOT[0], CELL_W, BOT[1], 0.1, 0.1)
    rect(c, "m3", CELL_W - 3.0, BOT[0], CELL_W, BOT[1])
    # VSS pad (met3) at x = 0 on the ring's left side.
    via_stack(c, "m1", "m3", RING[0], VSS_PAD_Y[0], 1.8, VSS_PAD_Y[1])
    rect(c, "m3", 0.0, VSS_PAD_Y[0], 3.0, VSS_PAD_Y[1])


def draw_cell(lib, n=None):
    n = n if n is not None else Counter()
    c = lib.new_cell("varactor")
    h = half(n)
    for p in h.polygons:
        c.add(p.copy())
        q = p.copy()
        q.mirror((AX, 0), (AX, 1))
        c.add(q)
    center(c)
    rect(c, "prbndry", 0, 0, CELL_W, H)
    # Port labels, once each, on their pads.
    dr.label(c, "m4", "TANKP", sum(PAD_X) / 2, YC + CC_W / 2)
    dr.label(c, "m4", "TANKN", CELL_W - sum(PAD_X) / 2, YC + CC_W / 2)
    dr.label(c, "m3", "VSS", 1.0, sum(VSS_PAD_Y) / 2)
    dr.label(c, "m3", "VTUNE", CELL_W - 1.0, sum(VTB_Y) / 2)
    dr.label(c, "m3", "VBV", CELL_W - 1.0, sum(VBV_PAD_Y) / 2)
    dr.label(c, "m3", "VNW", CELL_W - 1.0, sum(BOT) / 2)
    return c


def draw(lib):
    """The block's cell "varactor" in lib."""
    return draw_cell(lib)


# ---------------------------------------------------------------------------------------------
# Series resistances that a capacitance-only extraction drops

def _par(*pairs):
    """Sheet resistance per um of length of layers in parallel: pairs (layer, width)."""
    g = sum(w / RSH[lay] for lay, w in pairs)
    return 1.0 / g


def _tc_par(pairs):
    g = [(w / RSH[lay], TC[lay]) for lay, w in pairs]
    gs = sum(x for x, _ in g)
    # Parallel conductances: R(T) = 1/sum(g_k/(1 + tc_k dT)); to first order tc = sum(g_k tc_k)/sum(g_k).
    return sum(x * t for x, t in g) / gs


def _line(la, lb, xend, rx, dx=0.005):
    """Power-equivalent resistance of a line carrying a uniform load over la..lb out to xend
    (xend >= lb), r(x) in Ohm/um: the integral of (I(x)/I)^2 r(x) dx."""
    tot, x = 0.0, la
    while x < xend:
        f = min(1.0, (x + dx / 2 - la) / (lb - la))
        tot += f * f * rx(x + dx / 2) * dx
        x += dx
    return tot


def _sum(parts):
    r = sum(p[0] for p in parts)
    tc = sum(p[0] * p[1] for p in parts) / r
    return r, tc


def resistances():
    """{name: (ohm_at_27C, tc1_per_C, what)}, from the drawn geometry. Distributed loads are reduced
    to their power-equivalent series resistance (a line fed at one end with a uniform load: R/3; fed
    at both ends: R/12), weighting parallel branches by the square of their share of the current."""
    n = Counter()
    draw_cell(gdstk.Library(), n)        # the same boxes as drawn, for the cut counts
    gx0, gx1 = gate_x()
    nbar = 2 * NROW
    out = {}

    # Gate poly: a 2 um finger contacted at both ends (Rsh Wf / (12 L)), 1500 fingers in parallel,
    # then the bars' poly contacts and mcons (along each bar, the fingers' current enters nearby cuts).
    nlic = ncuts("licon", gx0, 0.08, gx1, 0.25, 0.08, 0)
    nmcon = ncuts("mcon", gx0, 0.08, gx1, 0.25, 0.1, 0)
    poly = [(RSH["poly"] * WF / (12 * LG) / (NROW * NF), TC["poly"]),
            (RCUT["licon_poly"] / (nlic * nbar), TC["licon_poly"]),
            (RCUT["mcon"] / (nmcon * nbar), TC["mcon"])]
    r, tc = _sum(poly)
    what = (f"gate poly a side: {NROW * NF} fingers of {WF} um contacted at both ends "
            f"({RSH['poly']} Ohm/sq x {WF}/(12 x {LG}) each, {poly[0][0]:.4f}), {nlic} licon and "
            f"{nmcon} mcon on each of {nbar} bars ({poly[1][0]:.4f}, {poly[2][0]:.4f})")
    out["gp_poly"] = (r, tc, what + "; TANKP half")
    out["gn_poly"] = (r, tc, what + "; TANKN half (mirror)")

    # Gate feed a side, from the coupling MIM's top plate to the bars' met1.
    parts = []
    parts.append((RCUT["mimcc"] / n["cc_mimcc"], TC["mimcc"]))                     # via3 onto capm
    wtop = CC_W - 0.2
    parts.append((RSH["m4"] / 3.0, TC["m4"]))                                       # top plate, to its edge
    bridge = BUS[0] - (XC + CC_W - 0.1)
    parts.append((RSH["m4"] * bridge / wtop, TC["m4"]))                            # plate to the bus
    # Bus beyond the plate's height (met1 to met4 in parallel), feeding the strips above and below.
    bus = [("m1", BUS[1] - BUS[0]), ("m2", BUS[1] - BUS[0]), ("m3", BUS[1] - BUS[0]), ("m4", BUS[1] - BUS[0])]
    rb = _par(*bus)
    span = YT - YB
    for length in (YT - (YC + CC_W - 0.1), (YC + 0.1) - YB):
        f = length / span
        parts.append((f * f * rb * length / 3.0, _tc_par(bus)))
    # Strips: fed from the bus, a uniform load along them; inner strips serve two bars, the ends one.
    strips = gp_strips()
    share = [1 if k in (0, len(strips) - 1) else 2 for k in range(len(strips))]
    rs = 0.0
    for (ya, yb), s in zip(strips, share):
        rs += (s / nbar) ** 2 * RSH["m4"] * (GPS_X1 - BUS[1]) / (yb - ya) / 3.0
    parts.append((rs, TC["m4"]))
    # Via stacks (via1, via2, via3) onto the bars, all in parallel.
    nfeed = FEED_N * nbar
    for cut in ("via1", "via2", "via3"):
        parts.append((RCUT[cut] / n["feed_" + cut], TC[cut]))
    # Bar met1 (0.26, li under it) between feeds: pieces fed at both ends, the last one at one end.
    rbar = _par(("m1", 0.26), ("li", 0.17))
    lb = gx1 - gx0
    fx = feeds()
    pieces = [(fx[0] + FEED_L / 2 - gx0, 12.0)]                  # bus end and first feed
    pieces += [(FEED_P, 12.0)] * (FEED_N - 1)
    pieces += [(gx1 - (fx[-1] + FEED_L / 2), 3.0)]
    rpiece = sum((ln / lb) ** 2 * rbar * ln / k for ln, k in pieces)
    parts.append((rpiece / nbar, _tc_par([("m1", 0.26), ("li", 0.17)])))
    r, tc = _sum(parts)
    what = (f"gate feed a side, coupling MIM top plate to the gate bars: {n['cc_mimcc']} via3 onto capm, "
            f"top plate and met4 plate ({bridge:.1f} um), bus, {len(strips)} met4 strips, {nfeed} via "
            f"stacks ({n['feed_via1'] // nfeed}/{n['feed_via2'] // nfeed}/{n['feed_via3'] // nfeed} "
            f"via1/via2/via3 each), bar met1 between stacks (upper bound: no credit for the bars' "
            f"direct join to the bus)")
    out["gp_bus"] = (r, tc, what + "; TANKP half")
    out["gn_bus"] = (r, tc, what + "; TANKN half (mirror)")

    # Tank pad to the coupling MIM's bottom plate.
    parts = [(RCUT["via3"] / n["pad_via3"], TC["via3"])]
    wbot = CC_W + 0.4
    xv = sum(PAD_X) / 2
    parts.append((RSH["m3"] * (XC - xv) / wbot, TC["m3"]))                         # extension to capm
    parts.append((RSH["m3"] * (CC_W / wbot) / 3.0, TC["m3"]))                       # plate, fed along one edge
    r, tc = _sum(parts)
    what = (f"met4 pad ({PAD_X[1] - PAD_X[0]:.1f} x {CC_W} um, via4 over the whole pad assumed) to the coupling "
            f"MIM's met3 bottom plate: {n['pad_via3']} via3, met3 extension, plate fed along one edge")
    out["tankp_plate"] = (r, tc, what + "; TANKP")
    out["tankn_plate"] = (r, tc, what + "; TANKN (mirror)")

    # VTUNE: the virtual ground between the halves in inversion; row i's straps run straight across.
    pairs = [("m2", VT2[1] - VT2[0]), ("m3", VT3[1] - VT3[0])]
    rl = _par(*pairs)
    c0, c1 = X0 + SD / 2, XD1 - SD / 2
    row = _line(c0, c1, AX, lambda x: rl)
    parts = [(row / NROW, _tc_par(pairs)),
             (RCUT["via1"] / (n["sd_via1"] / NROW) / NROW, TC["via1"]),
             (RCUT["via2"] / (n["sd_via2"] / NROW) / NROW, TC["via2"])]
    r, tc = _sum(parts)
    out["vtune_diff"] = (2 * r, tc,
                         f"VTUNE between the GP rows' and the GN rows' source/drain columns (both halves "
                         f"in series): per row met2 {VT2[1] - VT2[0]:.1f} and met3 {VT3[1] - VT3[0]:.1f} um "
                         f"straps across the axis, {n['sd_via1'] // NROW} via1 and "
                         f"{n['sd_via2'] // NROW} via2 a row (upper bound: via2 taken in series)")
    # VNW: the n-well's taps between the halves (depletion); the well itself is not included.
    low = [("li", TAPW), ("m1", TAPW), ("m2", TAPW)]
    full = low + [("m3", TAPW - 0.06)]
    pieces = nw_m3_pieces()
    r_low, r_full = _par(*low), _par(*full)
    rt = _line(TAP_X[0], TAP_X[1], AX,
               lambda x: r_full if any(xa <= x <= xb for xa, xb in pieces) else r_low)
    share = [1] + [2] * (NROW - 1) + [1]
    rtap = sum((s / nbar) ** 2 * rt for s in share)
    ntv = n["tap_via1"] / (NROW + 1)
    parts = [(rtap, _tc_par(full)), (RCUT["via1"] / ntv / (NROW + 1), TC["via1"])]
    r, tc = _sum(parts)
    out["vnw_diff"] = (2 * r, tc,
                       f"VNW between the two n-wells' taps (both halves in series): {NROW + 1} tap strips "
                       f"a half with li, met1 and met2 (met3 broken beside the gate via stacks) across the "
                       f"axis; the n-well's own resistance (about 28 Ohm a row, the schematic's note) and "
                       f"the tap contacts are not included")
    return {k: (round(v[0], 5), round(v[1], 6), v[2]) for k, v in out.items()}


def main():
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib = gdstk.Library("giltune_varactor", unit=1e-6, precision=1e-9)
    c = draw(lib)
    lib.write_gds(OUT)
    (x0, y0), (x1, y1) = c.bounding_box()
    print(f"varactor.py: {os.path.relpath(OUT, ROOT)}, {x1 - x0:.2f} x {y1 - y0:.2f} um "
          f"({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
    for k, (r, tc, what) in resistances().items():
        print(f"  {k:12s} {r * 1000:8.2f} mOhm  tc1 {tc:.3e}/C  {what}")


if __name__ == "__main__":
    main()
