#!/usr/bin/env python3
"""Giltune core layout: pair and tail, band bank and varactors on the tank, drawn with gdstk.

    python3 layout/core.py      writes build/gds/core.gds and build/gds/core_wires.spice

The three blocks (layout/pair.py, layout/bank.py, layout/varactor.py, each 250 um wide and mirror-
symmetric about the tank's axis x = 125 um with TANKP and TANKN exchanged) are stacked: varactors at the
bottom, the bank above them, the pair on top. This script adds what joins them: the tank trunks on
met5 (one a side, on the axis' own side, with a met5 finger onto each of the blocks' met4 tank pads),
the VSS rail on met3 along the left edge, and the core's port labels. The core is flattened and carries
only its own port labels (ip/core.spice's names).

A capacitance-only extraction keeps no resistance, so this script also computes, from the drawn
geometry, the series resistance that carries tank current (trunks, via4 cuts, and each block's straps,
vias and MIM plates from its own resistances()), and the pair's gate poly resistance, and writes them
with the metals' temperature coefficients as SPICE lines for the benches (build/gds/core_wires.spice;
the committed copy benches/core_wires.spice is compared with it by signoff's [[rebuilt]]).
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bank  # noqa: E402
import draw  # noqa: E402
import pair  # noqa: E402
import varactor  # noqa: E402
from draw import L, LBL, rect  # noqa: E402

OUT = "build/gds"
AXIS = 125.0
GAP = 3.0                  # between blocks: n-well to n-diffusion and n-well spacing with margin
TRUNK_W = 16.0             # met5 trunk width a side
TRUNK_X = {"TANKP": (AXIS - 8.0 - TRUNK_W, AXIS - 8.0), "TANKN": (AXIS + 8.0, AXIS + 8.0 + TRUNK_W)}
RAIL = (-3.0, 1.0)         # met3 VSS rail: overlaps each block's VSS pad at x = 0
# The core's ports (ip/core.spice). VNW is the varactors' n-well (review M4), labelled on its met3 pad at
# the varactor block's right edge; no device of the core is on VDD, which the bias block filters into VNW.
PORTS = ["TANKP", "TANKN", "TAILG", "VTUNE", "VBV", "VMID", "SW2", "SW1", "SW0", "SWB2", "SWB1", "SWB0",
         "VNW", "VSS"]
RSH = {"m5": 0.029}        # Ohm/sq (kit, Magic's extraction table)
TC = {"m5": 3.5e-3, "via4": 1.77e-3}
R_VIA4 = 3.41              # Ohm a cut (the kit's model value)


def bbox(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


def labelled_pads(cell, net, layer="m4"):
    """Polygons of the block on `layer` that hold the block's label `net` (its tank pads)."""
    ll, ld = L[layer]
    tl, td = LBL[layer]
    pts = [lb.origin for lb in cell.get_labels() if lb.text == net and (lb.layer, lb.texttype) == (tl, td)]
    polys = [p for p in cell.get_polygons(layer=ll, datatype=ld)
             if any(gdstk.inside([pt], p)[0] for pt in pts)]
    if not polys:
        sys.exit(f"core.py: no {layer} pad labelled {net} in block {cell.name}")
    return polys


def main():
    os.makedirs(OUT, exist_ok=True)
    lib = gdstk.Library("giltune_core", unit=1e-6, precision=1e-9)
    blocks = [("varactor", varactor), ("bank", bank), ("pair", pair)]
    core = lib.new_cell("core")
    y = 0.0
    placed = []
    for name, mod in blocks:
        cell = mod.draw(lib)
        x0, y0, x1, y1 = bbox(cell)
        dy = y - y0
        core.add(gdstk.Reference(cell, (0, dy)))
        placed.append((name, mod, cell, dy))
        y = y1 + dy + GAP
    top = y - GAP
    core.flatten()
    # Keep only the core's port labels, one each; the blocks' own go.
    keep = {}
    for lb in core.get_labels():
        if lb.text in PORTS and lb.text not in keep and lb.text not in ("TANKP", "TANKN", "VSS"):
            keep[lb.text] = lb
    core.remove(*core.get_labels())
    for lb in keep.values():
        core.add(lb)

    # VSS: a met3 rail along the left edge over every block's VSS pad.
    rect(core, "m3", RAIL[0], 0, RAIL[1], top)
    draw.label(core, "m3", "VSS", (RAIL[0] + RAIL[1]) / 2, top / 2)

    # Tank trunks: met5, one a side, the whole height; a finger onto each tank pad with via4 inside it.
    wires = {}
    for net in ("TANKP", "TANKN"):
        tx0, tx1 = TRUNK_X[net]
        m5 = [gdstk.rectangle((tx0, 0), (tx1, top))]
        paths = {}
        for name, mod, cell, dy in placed:
            for p in labelled_pads(cell, net):
                (px0, py0), (px1, py1) = p.bounding_box()
                py0, py1 = py0 + dy, py1 + dy
                m5.append(gdstk.rectangle((min(px0, tx0), py0), (max(px1, tx1), py1)))
                n = draw.cutsxy(core, "via4", px0, py0, px1, py1, 0.31, 0.31)
                # Path from the trunk's middle (the port) to this pad: trunk length, then the finger.
                length = abs((py0 + py1) / 2 - top / 2)
                finger = max(0.0, (tx0 - px1) if px1 < tx0 else (px0 - tx1))
                r = RSH["m5"] * (length / TRUNK_W + finger / (py1 - py0)) + R_VIA4 / max(n, 1)
                paths.setdefault(name, []).append(r)
        # Close met5 gaps under the 1.6 um spacing rule between fingers (a closing: grow, merge, shrink).
        merged = gdstk.offset(gdstk.offset(m5, 0.85, join="miter", layer=L["m5"][0], datatype=L["m5"][1]),
                              -0.85, join="miter", layer=L["m5"][0], datatype=L["m5"][1])
        core.add(*merged)
        draw.label(core, "m5", net, (tx0 + tx1) / 2, top / 2)
        wires[net] = paths
    lib.write_gds(os.path.join(OUT, "core.gds"))
    write_wires(wires, placed)
    x0, y0, x1, y1 = bbox(core)
    print(f"core.py: build/gds/core.gds, {x1 - x0:.1f} x {y1 - y0:.1f} um")


# Shares of the tank's current a side at band code 7, VTUNE 1.6 V (the gm bench's lossiest point), in
# pF a side at tt: seven bank units on 2.69 (schematic); the varactor branch 1.90 (2.31 pF coupling in
# series with the 4.03 pF varactor and its 1.28 pF of gate wiring, with the 0.29 pF of wiring from the
# tank to the gate node beside it: extracted); the pair 0.60 (its devices and its wiring to CS); the
# rest, 0.60 pF (buffer gates and route outside the core, the trunks' own wiring), draws no current
# through a block's path.
CSHARE = {"units": 2.69, "varactor": 1.90, "pair": 0.60, "outside": 0.60}
# Licon onto p+ diffusion, 585 Ohm a cut (Magic's table): the varactor's VTUNE strips carry its channel
# current; 6 cuts a 2 um strip, about 1500 strips a side. The block's vtune_diff has the metal only.
R_VAR_CONTACT = (585.0 / 6) / 1500
OMEGA_TOP = 2 * 3.141592653589793 * 2.9e9   # top of the band: the largest gate-poly loss
CGG_PAIR = 0.35e-12                          # a pair device's gate capacitance (review finding L2)


def series(parts):
    """Sum of (ohm, tc1) parts: (ohm, effective tc1)."""
    r = sum(p[0] for p in parts)
    return r, sum(p[0] * p[1] for p in parts) / r


def write_wires(wires, placed):
    """The benches' lines for the resistance that the extraction drops (build/gds/core_wires.spice)."""
    res = {name: mod.resistances() for name, mod, *_ in placed}
    tot = sum(CSHARE.values())
    lines = []
    for net, side, other in (("TANKP", "p", "n"), ("TANKN", "n", "p")):
        trunk = {b: 1 / sum(1 / r for r in rs) for b, rs in wires[net].items()}
        v, b, pr = res["varactor"], res["bank"], res["pair"]
        u = "A" if net == "TANKP" else "B"
        xc = "XCA" if net == "TANKP" else "XCB"
        paths = {
            # coupling MIM's bottom plate, its top plate and gate bus, the gate poly, the VTUNE return
            # (half of the two halves' series figure) and its contacts
            "varactor": series([(trunk["varactor"], TC["m5"]), v[f"tank{side}_plate"][:2],
                                v[f"g{side}_bus"][:2], v[f"g{side}_poly"][:2],
                                (v["vtune_diff"][0] / 2, v["vtune_diff"][1]), (R_VAR_CONTACT, 0.0)]),
            # seven units in parallel, each: bottom plate to the pad, top plate strap to the switch,
            # the switch's diffusion contacts (Ron is the device model's)
            "units": series([(trunk["bank"], TC["m5"])] + [(r / 7, tc) for r, tc, _ in
                            (b[f"unit.{xc}_bottom"], b[f"unit.{u}_strap"], b[f"unit.{u}_contact"])]),
            "pair": series([(trunk["pair"], TC["m5"]),
                            pr["XM1.drain" if net == "TANKP" else "XM2.drain"][:2]]),
        }
        r_eq = sum((CSHARE[k] / tot) ** 2 * r for k, (r, _) in paths.items())
        tc_eq = sum((CSHARE[k] / tot) ** 2 * r * tc for k, (r, tc) in paths.items()) / r_eq
        lines.append(f"* {net}: " + "; ".join(f"{k} {r * 1e3:.1f} mOhm at share {CSHARE[k] / tot:.3f}"
                                                 for k, (r, _) in paths.items()))
        a, bnode = ("COILP", "COILPE") if net == "TANKP" else ("TANKN", "COILNE")
        lines.append(f"RTR{side.upper()} {a} {bnode} {r_eq:.5f} tc1={tc_eq:.4e}")
    for net, dev in (("TANKP", "XM2"), ("TANKN", "XM1")):
        rg, tcg = series([res["pair"][f"{dev}.gate_poly"][:2], res["pair"][f"{dev}.gate_metal"][:2]])
        rsh = 1 / (OMEGA_TOP ** 2 * CGG_PAIR ** 2 * rg)
        lines.append(f"* {dev}'s gate on {net}: {rg:.2f} Ohm of poly and metal (tc1 {tcg:.3e}), "
                     f"as a shunt of omega^2 Cgg^2 Rg at 2.9 GHz")
        n = "RGP" if net == "TANKP" else "RGN"
        lines.append(f"{n} {net} {n}X {rsh:.1f} tc1={-tcg:.4e}")
        lines.append(f"C{n[1:]} {n}X 0 10p")
    head = """* Generated by layout/core.py from the drawn core (build/gds/core.gds): do not edit. `make layout`
* writes it as build/gds/core_wires.spice; this committed copy is what the benches include, and the
* sign-off run's [[rebuilt]] check compares the two.
* What a capacitance-only extraction drops and that carries tank current, computed from the drawn
* geometry (each block's resistances() and the met5 trunks here), with the metals' temperature
* coefficients (the corner's temperature acts on tc1 from 27 C):
* 1. a resistor in each coil lead, loss-equivalent to the trunks, via4 cuts, straps, MIM plates, switch
*    contacts and gate feeds of every branch: the sum over branches of (its share of the tank current)^2
*    times its path's resistance, at band code 7, VTUNE 1.6 V, the gm bench's lossiest point (shares from
*    the schematic's capacitance at tt; at other codes this overstates the bank's part);
* 2. the pair's gate poly and gate metal (the kit's MOS model has no gate resistance): a DC-blocked
*    shunt a tank node equal to omega^2 Cgg^2 Rg at 2.9 GHz, the top of the band, with Cgg 0.35 pF a
*    device (review finding L2), which overstates it lower in the band.
"""
    with open(os.path.join(OUT, "core_wires.spice"), "w") as fh:
        fh.write(head + "\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
