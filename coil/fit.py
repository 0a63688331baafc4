#!/usr/bin/env python3
"""Giltune coil: fit of the ladder model of a symmetric centre-tapped differential inductor.

Run from the project root: `python3 coil/fit.py` writes ip/coil.spice; `python3 coil/fit.py --check`
writes nothing and fails unless ip/coil.spice is what the fit gives, byte for byte. Both print the
figures of the written model. The fit is a bounded least-squares from one fixed start: no random starts.

The model (specification; architecture, coil row, R3 and R10):

  Each half, P to CT and N to CT, is NSEC equal RLGC sections. A section is
      main inductance Lm/NSEC (coupled by K to the matching section of the other half)
      + DC resistance Rdc/NSEC
      + (Rb/NSEC || Lb/NSEC)
  The parallel R-L branches make the series resistance rise with frequency (skin and proximity
  effects: "Design and Analysis of Multilayer On-Chip Inductors for RF Applications", section 1.2.5)
  with frequency-independent elements, so the model holds in transient. Each ladder node carries the
  substrate capacitance through a series resistance (shunt loss drawn as series R-C, R10; substrate
  loss and self-resonance as in "Design and Analysis of Multilayer On-Chip Inductors for RF
  Applications", section 1.2.4, Eq. 1.3 to 1.5), and the
  matching nodes of the two halves share the capacitance between the interleaved turns. Sections of
  a few lumped RLGC cells follow "Differential Millimetre Wave On-Chip Inductors", section 3.5.

  Fit target, CT grounded, P and N the ports ("Differential Millimetre Wave On-Chip Inductors",
  section 2.5.2, Eq. 2.26 to 2.28):
      Zd = Z11 + Z22 - Z21 - Z12,   L = Im(Zd)/w,   Q = Im(Zd)/Re(Zd)
  L = 2.0 nH and Q = 12, flat over 1.95 to 3.0 GHz (R3), self-resonance at SRF_DESIGN.

  Temperature (R10): every resistance carries TC = 0.3 %/C from 27 C. Each parallel R-L branch takes
  TC on its R and on its L, so the branch impedance scales as a whole by (1 + TC dT) and Re(Zd) with
  it; the shunt R-C's conductance, w^2 C^2 R, scales with its R. The branches' inductive part then
  also grows by TC dT, so the main inductance carries a negative tc1 that holds Im(Zd) at 2.4 GHz.
  ngspice scales L and R by (1 + tc1 (T - tnom)), tnom = 27 C, and a K's mutual inductance follows
  the scaled inductances (k sqrt(L1 L2)); the equations below do the same.
"""
import argparse
import os
import sys

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "ip", "coil.spice")

# Targets (specification; R3, R10)
L_TARGET = 2.0e-9          # H, from Zd
Q_TARGET = 12.0            # from Zd
F_CENTRE = 2.4e9           # Hz, where Q against temperature is read
FIT_BAND = (1.95e9, 3.0e9)  # Hz, the fit band (R3: the corners run the tank from 2.0 to 2.9 GHz)
ROW_BAND = (2.2e9, 2.8e9)  # Hz, the rows' band
SWEEP = (10e6, 20e9)       # Hz, the bench's sweep, where Re(Zd) must stay >= 1 mOhm
SRF_DESIGN = 9.0e9         # Hz: designed >= 8 GHz (R3) with 1 GHz in hand; about 0.31 pF a side
TC = 0.003                 # 1/C, every resistance, and the R-L branches as a unit
TNOM = 27.0                # C, ngspice's default tnom
T_ENDS = (-40.0, 105.0)    # C

# Fixed choices of the structure
NSEC = 3                   # sections a half: small, as every circuit bench runs it in transient
K_HALVES = 0.5             # coupling of matching sections of the interleaved halves
CPN_SHARE = 0.5            # capacitance between the halves, as a share of the substrate capacitance
RDC_HALF = 0.2             # Ohm a half: 0.4 Ohm differential at DC. Flat Q needs Re(Zd) nearly
                           # proportional to f in band, so the DC part is held to about a sixth of
                           # Re(Zd) at 2.4 GHz (2.5 Ohm); the fit alone leaves it open (0.2 to 0.6
                           # Ohm differential all fit), so it is set, not fitted.
SIG = 4                    # significant digits written to the netlist

# Fitted parameters: totals a half. Start and bounds of the fit.
# One R-L branch a section: the fit band sees one corner (a second branch settled on the same corner).
NAMES = ["Lm", "Rb", "Lb", "Csub", "Rsub"]
ORDER = ["Lm", "Rdc", "Rb", "Lb", "Csub", "Rsub"]   # as the netlist's header lists them
START = [0.6e-9, 1.5, 0.1e-9, 0.2e-12, 20.0]
LOWER = [0.2e-9, 0.05, 0.005e-9, 0.05e-12, 0.1]
UPPER = [1.5e-9, 10.0, 1.0e-9, 0.6e-12, 500.0]


# ---------------------------------------------------------------------------------------------
# Netlist as a list of elements: (name, node+, node-, value, tc1) for R, L and C; (name, L1, L2, k)
# for K. The generator writes it; the test reads ip/coil.spice back into the same form.

def rounded(x):
    """x to SIG significant digits, the value that the netlist carries."""
    return float(f"{x:.{SIG - 1}e}")


def ladder(p, tcl, rnd=rounded):
    """Elements of the coil for parameters p (dict of totals a half) and main-inductance tc1 tcl;
    values rounded by rnd (the netlist's digits; the fit passes float, unrounded)."""
    el = []
    n = NSEC
    # Shunt weights of the ladder nodes 0 (the end) .. NSEC (the centre tap): pi sections, so the
    # ends take half a section's capacitance; the centre tap is shared by both halves.
    w = [0.5] + [1.0] * (n - 1)
    for h, end in (("p", "P"), ("n", "N")):
        nodes = [end] + [f"{h}{k}" for k in range(1, n)] + ["CT"]
        for k in range(1, n + 1):
            a, b = nodes[k - 1], nodes[k]
            m1, m2 = f"{h}{k}a", f"{h}{k}b"
            # Dots: a main inductor's first node is where the differential current enters it
            # (P towards CT in the P half, CT towards N in the N half), so K > 0 adds M
            # differentially and subtracts it in common mode.
            if h == "p":
                el.append((f"Lm{h}{k}", a, m1, rnd(p["Lm"] / n), tcl))
            else:
                el.append((f"Lm{h}{k}", m1, a, rnd(p["Lm"] / n), tcl))
            el.append((f"Rdc{h}{k}", m1, m2, rnd(p["Rdc"] / n), TC))
            el.append((f"Rb{h}{k}", m2, b, rnd(p["Rb"] / n), TC))
            el.append((f"Lb{h}{k}", m2, b, rnd(p["Lb"] / n), TC))
        for j in range(n):
            csub = p["Csub"] / n * w[j]
            el.append((f"Rs{h}{j}", nodes[j], f"s{h}{j}", rnd(p["Rsub"] * n / w[j]), TC))
            el.append((f"Cs{h}{j}", f"s{h}{j}", "0", rnd(csub), 0.0))
    # centre tap: half a section's substrate capacitance from each half
    el.append(("Rsct", "CT", "sct", rnd(p["Rsub"] * n), TC))
    el.append(("Csct", "sct", "0", rnd(p["Csub"] / n), 0.0))
    for j in range(n):
        node_p = "P" if j == 0 else f"p{j}"
        node_n = "N" if j == 0 else f"n{j}"
        el.append((f"Cpn{j}", node_p, node_n, rnd(CPN_SHARE * p["Csub"] / n * w[j]), 0.0))
    for k in range(1, n + 1):
        el.append((f"K{k}", f"Lmp{k}", f"Lmn{k}", K_HALVES))
    return el


# ---------------------------------------------------------------------------------------------
# Modified nodal analysis, the same equations as ngspice's AC analysis.

def zports(el, f, temp=TNOM):
    """2-port Z (P, N) of the element list with CT grounded, at frequencies f (Hz) and temperature
    temp (C)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    dt = temp - TNOM
    ground = {"0", "CT"}
    nodes, inds = {}, {}

    def node(x):
        if x in ground:
            return -1
        return nodes.setdefault(x, len(nodes))

    two = [e for e in el if len(e) == 5]
    for e in two:
        node(e[1]), node(e[2])
        if e[0][0].upper() == "L":
            inds[e[0]] = len(inds)
    nn, nl = len(nodes), len(inds)
    size = nn + nl
    w = 2 * np.pi * f
    A = np.zeros((len(f), size, size), dtype=complex)
    lval = {}

    def stamp(i, j, y):
        if i >= 0:
            A[:, i, i] += y
        if j >= 0:
            A[:, j, j] += y
        if i >= 0 and j >= 0:
            A[:, i, j] -= y
            A[:, j, i] -= y

    for name, a, b, v, tc in two:
        v = v * (1 + tc * dt)
        i, j = node(a), node(b)
        kind = name[0].upper()
        if kind == "R":
            stamp(i, j, 1.0 / v)
        elif kind == "C":
            stamp(i, j, 1j * w * v)
        else:
            r = nn + inds[name]
            lval[name] = v
            if i >= 0:
                A[:, i, r] += 1
                A[:, r, i] += 1
            if j >= 0:
                A[:, j, r] -= 1
                A[:, r, j] -= 1
            A[:, r, r] -= 1j * w * v
    for name, l1, l2, k in (e for e in el if len(e) == 4):
        m = k * np.sqrt(lval[l1] * lval[l2])
        r1, r2 = nn + inds[l1], nn + inds[l2]
        A[:, r1, r2] -= 1j * w * m
        A[:, r2, r1] -= 1j * w * m
    rhs = np.zeros((len(f), size, 2), dtype=complex)
    ip, jn = node("P"), node("N")
    rhs[:, ip, 0] = 1.0
    rhs[:, jn, 1] = 1.0
    x = np.linalg.solve(A, rhs)
    z = np.empty((len(f), 2, 2), dtype=complex)
    z[:, 0, :] = x[:, ip, :]
    z[:, 1, :] = x[:, jn, :]
    return z


def zd(el, f, temp=TNOM):
    """Zd = Z11 + Z22 - Z21 - Z12 with CT grounded, through a scikit-rf network of P and N."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"),
                       s=skrf.network.z2s(zports(el, f, temp), z0=50), z0=50)
    z = net.z
    return z[:, 0, 0] + z[:, 1, 1] - z[:, 1, 0] - z[:, 0, 1]


def srf(el, temp=TNOM, lo=SWEEP[0], hi=SWEEP[1], n=800):
    """Lowest frequency where Im(Zd) crosses zero, or nan if none below hi."""
    f = np.geomspace(lo, hi, n)
    im = zd(el, f, temp).imag
    s = np.nonzero(np.sign(im[1:]) != np.sign(im[:-1]))[0]
    if len(s) == 0:
        return float("nan")
    i = s[0]
    return brentq(lambda x: zd(el, [x], temp).imag[0], f[i], f[i + 1], xtol=1e3)


def figures(el):
    """The coil bench's figures, from the same equations."""
    fr = np.linspace(ROW_BAND[0], ROW_BAND[1], 601)   # the bench's band sweep, 1 MHz steps
    z = zd(el, fr)
    lf = z.imag / (2 * np.pi * fr)
    q = z.imag / z.real
    fs = log_sweep()
    out = {
        "l_err_pct": 100 * np.max(np.abs(lf / L_TARGET - 1)),
        "q_err_pct": 100 * np.max(np.abs(q / Q_TARGET - 1)),
        "rezd_min_ohm": float(np.min(zd(el, fs).real)),
        "srf_ghz": srf(el) / 1e9,
    }
    for tag, fx in (("2g0", 2.0e9), ("2g9", 2.9e9)):
        z1 = zd(el, [fx])[0]
        out[f"leff_{tag}_nh"] = z1.imag / (2 * np.pi * fx) * 1e9
    z1 = zd(el, [2.0e9])[0]
    out["q_2g0"] = z1.imag / z1.real
    for tag, t in (("m40", T_ENDS[0]), ("105", T_ENDS[1])):
        z1 = zd(el, [F_CENTRE], t)[0]
        qt = z1.imag / z1.real
        out[f"q_{tag}"] = qt
        out[f"q_{tag}_err_pct"] = 100 * abs(qt / q_at(t) - 1)
    # the coil's own capacitance a side: C_se = 2 C_d, C_d = 1 / (w_srf^2 L_d(10 MHz))
    l_low = zd(el, [SWEEP[0]])[0].imag / (2 * np.pi * SWEEP[0])
    out["c_side_pf"] = 2 / ((2 * np.pi * out["srf_ghz"] * 1e9) ** 2 * l_low) * 1e12
    out["l_low_nh"] = l_low * 1e9
    return out


def log_sweep(per_decade=200):
    """The bench's log sweep: ngspice's `ac dec 200 10meg 20g` points."""
    n = int(np.floor(per_decade * np.log10(SWEEP[1] / SWEEP[0]) + 1e-9)) + 1
    return SWEEP[0] * 10 ** (np.arange(n) / per_decade)


def q_at(temp):
    """Target Q at temperature temp: 12 / (1 + 0.003 (T - 27))."""
    return Q_TARGET / (1 + TC * (temp - TNOM))


# ---------------------------------------------------------------------------------------------
# Fit

def params(x):
    """Totals a half from the fit's variables (logarithms of the fitted totals)."""
    p = dict(zip(NAMES, np.exp(x)), Rdc=RDC_HALF)
    return {k: p[k] for k in ORDER}


def residuals(x):
    el = ladder(params(x), 0.0, float)
    f = np.linspace(FIT_BAND[0], FIT_BAND[1], 43)
    z = zd(el, f)
    r_l = z.imag / (2 * np.pi * f) / L_TARGET - 1
    r_q = (z.imag / z.real) / Q_TARGET - 1
    fs = srf(el, lo=4e9, hi=20e9, n=120)
    r_s = (fs / SRF_DESIGN - 1) if np.isfinite(fs) else 1.0
    return np.concatenate([r_l, r_q, [3 * r_s]])


def compensate(p):
    """tc1 of the main inductance that holds Im(Zd) at 2.4 GHz across -40 and 105 C."""
    el0 = ladder(p, 0.0, float)
    im27 = zd(el0, [F_CENTRE])[0].imag

    def drift(tcl):
        el = ladder(p, tcl, float)
        return sum(zd(el, [F_CENTRE], t)[0].imag - im27 for t in T_ENDS)

    return rounded(brentq(drift, -0.003, 0.003, xtol=1e-9))


def fit():
    x0, lo, hi = (np.log(v) for v in (START, LOWER, UPPER))
    sol = least_squares(residuals, x0, bounds=(lo, hi), x_scale=1.0, xtol=1e-12, ftol=1e-12,
                        gtol=1e-12, max_nfev=2000)
    p = {k: rounded(v) for k, v in params(sol.x).items()}
    return p, compensate(p)


# ---------------------------------------------------------------------------------------------
# Writing

SUFFIX = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""),
          (1e3, "k")]


def eng(x):
    """x in engineering notation with an ngspice suffix, SIG significant digits."""
    if x == 0:
        return "0"
    for scale, s in reversed(SUFFIX):
        if abs(x) >= scale * 0.9999999:
            break
    return f"{float(f'{x / scale:.{SIG}g}'):g}{s}"


WHY = {
    "Lm": "main inductance, coupled to the other half",
    "Rdc": "DC resistance",
    "Rb": "R(f): R-L branch, the R reached above its corner",
    "Lb": "R(f): R-L branch, tc1 with its R as a unit",
    "Rs": "substrate loss in series with its C",
    "Cs": "capacitance to substrate",
    "Cpn": "capacitance between the interleaved halves",
    "K": "matching sections of the halves",
}


def write(p, tcl):
    el = ladder(p, tcl)
    fg = figures(el)
    lines = [
        "* coil: Giltune's 2.0 nH centre-tapped differential inductor, RLGC ladder model.",
        "* Generated by coil/fit.py (python3 coil/fit.py): do not edit; edit the generator and rerun.",
        "*",
        f"* Zd = Z11 + Z22 - Z21 - Z12 with CT grounded, L = Im(Zd)/w, Q = Im(Zd)/Re(Zd), fitted over",
        f"* {FIT_BAND[0] / 1e9:g} to {FIT_BAND[1] / 1e9:g} GHz to L = 2.0 nH, Q = 12; self-resonance "
        f"designed at {SRF_DESIGN / 1e9:g} GHz.",
        f"* Fit (coil/fit.py, 27 C): L error {fg['l_err_pct']:.2f} %, Q error {fg['q_err_pct']:.2f} % "
        f"over 2.2 to 2.8 GHz; L_eff {fg['leff_2g0_nh']:.3f} nH at 2.0 GHz,",
        f"* {fg['leff_2g9_nh']:.3f} nH at 2.9 GHz; Q {fg['q_2g0']:.2f} at 2.0 GHz; self-resonance "
        f"{fg['srf_ghz']:.2f} GHz; own capacitance {fg['c_side_pf']:.3f} pF a side.",
        f"* Each half: {NSEC} sections of Lm + Rdc + (Rb || Lb), a section 1/{NSEC} of the totals a half; "
        f"R-L corner {p['Rb'] / (2 * np.pi * p['Lb']) / 1e9:.2f} GHz;",
        "* substrate capacitance through a series R at every ladder node (pi sections: half at the ends).",
        "* Temperature by tc1 only (ngspice, tnom 27 C): every R 0.3 %/C; each R-L branch as a unit",
        f"* (tc1 on its R and L); main inductance tc1 {tcl:g} holds Im(Zd) at 2.4 GHz (R10).",
        "* Totals a half: " + ", ".join(f"{k} {eng(v)}" for k, v in p.items())
        + f" (Rs Cs = Rsub Csub at every node); K {K_HALVES:g}; Cpn {CPN_SHARE:g} x Cs.",
        ".subckt coil P N CT",
    ]
    for e in el:
        name = e[0]
        if len(e) == 4:
            text = f"{name} {e[1]} {e[2]} {e[3]:g}"
            why = WHY["K"]
        else:
            _, a, b, v, tc = e
            text = f"{name} {a} {b} {eng(v)}"
            if tc != 0.0:
                text += f" tc1={tc:g}"
            key = next(k for k in sorted(WHY, key=len, reverse=True) if name.startswith(k))
            why = WHY[key]
            if name.startswith("Lm"):
                why += "; tc1 holds Im(Zd)"
        lines.append(f"{text:<36} $ {why}")
    lines.append(".ends coil")
    return "\n".join(lines) + "\n", el, fg


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true",
                    help="write nothing; fail unless ip/coil.spice is what the fit gives")
    args = ap.parse_args()
    p, tcl = fit()
    text, el, fg = write(p, tcl)
    for k, v in fg.items():
        print(f"{k} = {v:.6g}")
    if args.check:
        old = open(NETLIST).read() if os.path.exists(NETLIST) else ""
        if old != text:
            print(f"{os.path.relpath(NETLIST, ROOT)} differs from the fit", file=sys.stderr)
            return 1
        print(f"{os.path.relpath(NETLIST, ROOT)} matches the fit")
        return 0
    with open(NETLIST, "w") as fh:
        fh.write(text)
    print(f"wrote {os.path.relpath(NETLIST, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
