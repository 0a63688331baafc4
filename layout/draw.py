"""Drawing primitives of the Giltune core on SKY130 (sky130A), in gdstk, in um.

The few shapes that the core's blocks are drawn from: a multi-finger MOS with its gate joined and
contacted by a poly bar above and below, a met2 strap over chosen source/drain strips, substrate and
n-well taps and tap rings, a cap_mim_m3_1, a straight res_high_po segment (W = 0.35 um) and via stacks.
Rules (the kit's Magic device procedures and DRC decks, libs.tech/magic/sky130A.tcl and .tech):
licon 0.17 at 0.34 pitch, diffusion over licon 0.06; mcon 0.17 at 0.36; via1 0.15 at 0.32 with 0.055
and 0.085 of met1 and met2; via2 and via3 0.20 at 0.40; via4 0.80 at 1.60 with 0.19 of met4 and 0.31
of met5; gate to diffusion contact 0.08 (a 0.33 um source/drain strip); poly over diffusion 0.13;
implant over diffusion 0.125; n-well over p diffusion 0.18. Layer numbers: the kit's KLayout map.
"""
import gdstk

L = {  # (layer, datatype)
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13), "hvtp": (78, 44), "prbndry": (235, 4),
}
LBL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
# cut: size, space, enclosure by lower metal, enclosure by upper metal
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.20, 0.20),
       "via3": (0.20, 0.20), "via4": (0.80, 0.80)}
ENC = {"mcon": (0.0, 0.06), "via1": (0.085, 0.085), "via2": (0.085, 0.09), "via3": (0.09, 0.09),
       "via4": (0.19, 0.31)}
STACK = ["li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5"]


def rect(c, lay, x0, y0, x1, y1):
    l, d = L[lay]
    c.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=l, datatype=d))


def label(c, lay, text, x, y):
    l, d = LBL[lay]
    c.add(gdstk.Label(text, (x, y), layer=l, texttype=d))


def snap(v, g=0.005):
    return round(round(v / g) * g, 4)


def via_stack(c, lo, hi, x0, y0, x1, y1):
    """Metal from layer lo to hi over the box, with each cut layer between filled."""
    i0, i1 = STACK.index(lo), STACK.index(hi)
    for k in range(i0, i1 + 1, 2):
        rect(c, STACK[k], x0, y0, x1, y1)
    for k in range(i0 + 1, i1, 2):
        cut = STACK[k]
        cuts(c, cut, x0, y0, x1, y1, margin=max(ENC[cut]))


def cut_grid(cut, x0, y0, x1, y1, mx, my):
    """The array of cuts that fits the box less its margins mx, my: (nx, ny, x, y of the first cut),
    centred, the origin on the 5 nm grid (so that every cut keeps the exact pitch)."""
    s, sp = CUT[cut]
    x0, y0, x1, y1 = x0 + mx, y0 + my, x1 - mx, y1 - my
    nx = max(1, int((x1 - x0 + sp + 1e-9) // (s + sp)))
    ny = max(1, int((y1 - y0 + sp + 1e-9) // (s + sp)))
    return (nx, ny, snap(x0 + (x1 - x0 - (nx * s + (nx - 1) * sp)) / 2),
            snap(y0 + (y1 - y0 - (ny * s + (ny - 1) * sp)) / 2))


def ncuts(cut, x0, y0, x1, y1, mx, my):
    """How many cuts cutsxy puts in the box."""
    nx, ny, _, _ = cut_grid(cut, x0, y0, x1, y1, mx, my)
    return nx * ny


def cutsxy(c, cut, x0, y0, x1, y1, mx, my):
    """Fill the box, less margins mx and my, with cuts; returns how many."""
    s, sp = CUT[cut]
    nx, ny, ox, oy = cut_grid(cut, x0, y0, x1, y1, mx, my)
    for i in range(nx):
        for j in range(ny):
            x, y = round(ox + i * (s + sp), 4), round(oy + j * (s + sp), 4)
            rect(c, cut, x, y, x + s, y + s)
    return nx * ny


def cuts(c, cut, x0, y0, x1, y1, margin=0.0):
    """Fill the box, less the same margin on every side, with cuts; returns how many."""
    return cutsxy(c, cut, x0, y0, x1, y1, margin, margin)


SD = 0.33   # source/drain strip: licon 0.17 + 0.08 to each gate
GAP = 0.30  # diffusion edge to the gate bar's poly


def mos(c, x, y, kind, w, l, nf, bars=("top", "bot")):
    """A multi-finger MOS: fingers vertical, S/D strips k = 0..nf (even k one terminal, odd the other).
    Gate poly joined by a bar above and/or below, each contacted to li and met1. Returns geometry."""
    p = l + SD
    dx1 = x + nf * l + (nf + 1) * SD
    rect(c, "diff", x, y, dx1, y + w)
    imp = "nsdm" if kind == "n" else "psdm"
    rect(c, imp, x - 0.125, y - 0.125, dx1 + 0.125, y + w + 0.125)
    cols = []
    for k in range(nf + 1):
        cx = x + SD / 2 + k * p
        cols.append(cx)
        cutsxy(c, "licon", cx - 0.085, y, cx + 0.085, y + w, 0, 0.06)
        rect(c, "li", cx - 0.085, y - 0.03, cx + 0.085, y + w + 0.03)
        cutsxy(c, "mcon", cx - 0.085, y, cx + 0.085, y + w, 0, 0.1)
        rect(c, "m1", cx - 0.13, y + 0.03, cx + 0.13, y + w - 0.03)
    gy = {}
    for k in range(nf):
        gx = x + SD + k * p
        y0 = y - GAP if "bot" in bars else y - 0.13
        y1 = y + w + GAP if "top" in bars else y + w + 0.13
        rect(c, "poly", gx, y0, gx + l, y1)
    gx0, gx1 = x + SD, x + SD + (nf - 1) * p + l
    for b in bars:
        by0 = y + w + GAP if b == "top" else y - GAP - 0.33
        rect(c, "poly", gx0, by0, gx1, by0 + 0.33)
        rect(c, "npc", gx0 - 0.1, by0 - 0.02, gx1 + 0.1, by0 + 0.35)
        cutsxy(c, "licon", gx0, by0 + 0.08, gx1, by0 + 0.25, 0.08, 0)
        rect(c, "li", gx0, by0 + 0.08, gx1, by0 + 0.25)
        cutsxy(c, "mcon", gx0, by0 + 0.08, gx1, by0 + 0.25, 0.1, 0)
        rect(c, "m1", gx0, by0 + 0.05, gx1, by0 + 0.28)
        gy[b] = (by0 + 0.05, by0 + 0.28)
    return {"cols": cols, "x0": x, "x1": dx1, "y0": y, "y1": y + w, "gate_x": (gx0, gx1), "gate_y": gy}


def strap(c, cols, y0, y1, lay="m2"):
    """via1 on each listed S/D column over y0..y1, joined by a met2 strap."""
    for cx in cols:
        cutsxy(c, "via1", cx - 0.13, y0, cx + 0.13, y1, 0.055, 0.085)
    rect(c, lay, min(cols) - 0.13, y0, max(cols) + 0.13, y1)


def tap(c, kind, x0, y0, x1, y1):
    """Substrate (p) or n-well (n) tap strip contacted to li and met1."""
    rect(c, "tap", x0, y0, x1, y1)
    rect(c, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cutsxy(c, "licon", x0, y0, x1, y1, 0.12, 0.12)
    rect(c, "li", x0, y0, x1, y1)
    cutsxy(c, "mcon", x0, y0, x1, y1, 0.12, 0.12)
    rect(c, "m1", x0, y0, x1, y1)


def mim(c, x, y, w, l):
    """cap_mim_m3_1: capm w x l at (x, y); met3 bottom plate 0.2 around; met4 top plate over capm
    with via3 inside it. Returns the met3 box (bottom plate) and met4 box (top plate)."""
    rect(c, "capm", x, y, x + w, y + l)
    rect(c, "m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    cutsxy(c, "via3", x, y, x + w, y + l, 0.2, 0.2)
    rect(c, "m4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
    return (x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2), (x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)


def hpo_heads(y, l):
    """The lower edges of a res_hpo segment's two head boxes (li, 2.16 tall): bottom and top."""
    return y, round(y + l + 2.0, 4)


def res_hpo(c, x, y, l):
    """res_high_po, W = 0.35, body l (um) vertical from (x, y + 2.08); heads on li/met1. Each head's
    0.19 x 2.0 licon abuts the body and stops 0.08 short of the poly's end (licon.8), 0.175 inside npc
    (licon.15 0.1); the top head is the bottom one mirrored."""
    w = 0.35
    rect(c, "poly", x, y, x + w, y + l + 4.16)
    rect(c, "polyres", x, y + 2.08, x + w, y + 2.08 + l)
    for hy in hpo_heads(y, l):
        rect(c, "licon", x + 0.08, hy + 0.08, x + 0.27, hy + 2.08)
        rect(c, "li", x, hy, x + w, hy + 2.16)
        cutsxy(c, "mcon", x, hy, x + w, hy + 2.16, 0.09, 0.095)
        rect(c, "m1", x + 0.05, hy + 0.03, x + 0.30, hy + 2.135)
    rect(c, "rpm", x - 0.46, y - 0.2, x + w + 0.46, y + l + 4.36)
    rect(c, "psdm", x - 0.11, y - 0.11, x + w + 0.11, y + l + 4.27)
    rect(c, "npc", x - 0.095, y - 0.095, x + w + 0.095, y + l + 4.255)
    return {"a": (x + 0.175, y + 1.08), "b": (x + 0.175, y + l + 3.08)}


def tap_ring(c, kind, x0, y0, x1, y1, wd=0.6):
    """A closed tap ring of width wd on li and met1 (outer box x0..x1, y0..y1)."""
    tap(c, kind, x0, y0, x1, y0 + wd)
    tap(c, kind, x0, y1 - wd, x1, y1)
    tap(c, kind, x0, y0 + wd, x0 + wd, y1 - wd)
    tap(c, kind, x1 - wd, y0 + wd, x1, y1 - wd)
