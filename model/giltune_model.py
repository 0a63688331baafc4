"""Giltune's behavioural model: the equations, one function a quantity.

Every input is a simulated quantity that model/bench.py takes from ngspice at one corner: the coil's
three-port Z, the tank's admittance outside the coil at each band code and VTUNE, the amplitude from a
transient, the large-signal admittance from a driven transient, the varactor gate node's small-signal
share of the tank's swing against VTUNE and the gate's DC, the tank's waveform (fundamental and
common-mode second harmonic) from oscillator transients at two tail currents, and noise densities from
.noise at the pair's bias point. Nothing here is fitted to the transient that model_freq is checked
against.

Conventions: f in Hz, w = 2 pi f; admittances and capacitances are differential (across TANKP-TANKN,
so C is half a side's capacitance); A is the differential peak amplitude; noise densities are one-sided
(A^2/Hz, V^2/Hz); phase noise L(df) is single-sideband, in dBc/Hz.
"""
import math

import numpy as np
import skrf
from scipy.interpolate import CubicSpline

K_BOLTZMANN = 1.380649e-23


# ---------------------------------------------------------------- the coil
def coil_network(f, z3):
    """The coil's three-port (P, N, CT) as a scikit-rf network from its Z matrices (n x 3 x 3)."""
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), z=z3, name="coil")


def coil_zd(net):
    """Zd = Z11 + Z22 - Z21 - Z12 of the two ports P and N with the centre tap (port 3) grounded:
    the two-port Z with V3 = 0 is Z_ab - Z_a3 Z_3b / Z_33 (a, b in P, N)."""
    z = net.z
    z2 = z[:, :2, :2] - z[:, :2, 2:3] * z[:, 2:3, :2] / z[:, 2:3, 2:3]
    return z2[:, 0, 0] + z2[:, 1, 1] - z2[:, 0, 1] - z2[:, 1, 0]


def l_eff(f, zd):
    """Effective inductance Im(Zd)/w: it holds the coil's own capacitance (R3)."""
    return zd.imag / (2 * np.pi * f)


def q_of(zd):
    """Q = Im(Zd)/Re(Zd)."""
    return zd.imag / zd.real


def series_r(r27, tc1, temp):
    """A resistor at temperature temp, as ngspice scales it (tnom 27 C, first-order coefficient)."""
    return r27 * (1 + tc1 * (temp - 27.0))


# ---------------------------------------------------------------- the tank outside the coil
def y_outside(z_tank, z_coil_path):
    """Admittance outside the coil: the whole tank's 1/Z less the coil path's 1/Z (coil and leads)."""
    return 1 / z_tank - 1 / z_coil_path


def capacitance(f, y):
    """Differential capacitance Im(Y)/w."""
    return y.imag / (2 * np.pi * f)


def resonance(f, b):
    """Frequency of the single rising zero crossing of a susceptance sampled on f, interpolated on a
    cubic through the four nearest points. Raises ValueError if there is not exactly one crossing."""
    k = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if len(k) != 1:
        raise ValueError(f"{len(k)} zero crossings of the susceptance in the sweep")
    k = int(k[0])
    lo, hi = max(k - 1, 0), min(k + 3, len(f))
    c = np.polyfit(f[lo:hi] - f[k], b[lo:hi], min(3, hi - lo - 1))
    roots = np.roots(c)
    span = f[k + 1] - f[k]
    real = [r.real for r in roots if abs(r.imag) < 1e-3 * span and -1e-9 * span <= r.real <= span * (1 + 1e-9)]
    if not real:
        a = -b[k] / (b[k + 1] - b[k])
        return f[k] + a * span
    return f[k] + min(real, key=lambda r: abs(r - 0.5 * span))


def slope(f, b, f0):
    """dB/dw at f0 (S s): the susceptance's slope, from a cubic through the nearest points."""
    k = int(np.clip(np.searchsorted(f, f0) - 1, 1, len(f) - 3))
    c = np.polyfit(f[k - 1:k + 3] - f0, b[k - 1:k + 3], 3)
    return np.polyval(np.polyder(c), 0.0) / (2 * np.pi)


# ---------------------------------------------------------------- large signal
def fundamental(t, x, f, periods):
    """Complex fundamental X1 of x(t) over the last whole periods at f: X1 = (2/T) int x e^{-jwt} dt,
    on a uniform resampling (the solver's steps are not uniform)."""
    t1 = t[-1]
    t0 = t1 - periods / f
    n = 64 * periods
    tu = np.linspace(t0, t1, n, endpoint=False)
    xu = np.interp(tu, t, x)
    return 2.0 / n * np.sum(xu * np.exp(-2j * np.pi * f * tu))


def describing_c(v, c, v0, a, n=256):
    """Fundamental (describing-function) capacitance of a capacitance C(v) driven at v0 + a cos(th):
    C1 = (1/pi) int_0^{2 pi} C(v0 + a cos th) sin^2 th dth; a constant C returns itself."""
    th = np.linspace(0.0, 2 * np.pi, n, endpoint=False)
    cv = np.interp(v0 + a * np.cos(th), v, c)
    return 2.0 * np.mean(cv * np.sin(th) ** 2)


def amplitude_at(vt, vt_ends, a_ends):
    """Amplitude at tuning voltage vt, linear between the two simulated tuning ends."""
    return float(np.interp(vt, vt_ends, a_ends))


# ---------------------------------------------------------------- bands and overlap
def overlap(bands):
    """Least overlap of adjacent bands as a share of their spacing (specification): for codes k
    (upper band) and k + 1 (lower band), (top of the lower - bottom of the upper) / (centre of the
    upper - centre of the lower). bands: list of (bottom, top) by code, code 0 the highest band.
    Returns (least share, the code k where it falls, every share)."""
    shares = []
    for k in range(len(bands) - 1):
        ub, ut = bands[k]
        lb, lt = bands[k + 1]
        shares.append((lt - ub) / ((ub + ut) / 2 - (lb + lt) / 2))
    k = int(np.argmin(shares))
    return shares[k], k, shares


# ---------------------------------------------------------------- AM-PM: the varactor branch in large signal
# Each side's varactor branch is the coupling capacitance C_m (MIM and the wiring beside it) from the
# tank node to the gate node, whose capacitance to AC ground C_g(x) (the varactor's gate, its channel
# and n-well at VTUNE and VDD, and the gate's wiring) depends on the gate's voltage x about its DC point.
# The gate is biased through 2 MOhm (a corner near 15 kHz), so over an RF period, and at a 1 MHz offset
# too, it holds its charge: the swing that moves the frequency is that of a charge-conserving
# capacitive divider, whose mean moves with the amplitude (Hegazi and Abidi, "Varactor characteristics,
# oscillator tuning curves, and AM-FM conversion", IEEE JSSC 2003, take the describing function of a
# varactor on the tank; here it is taken through the divider).
def coupling_c(k, c_d):
    """The coupling capacitance C_m from the small-signal grid of one code: the gate node carries the
    share k = C_m / (C_m + C_g) of the tank node's swing, the branch's capacitance is C_m (1 - k), so the
    differential capacitance C_d = C_0 - (C_m / 2) k is linear in k (C_0 the rest of the tank and C_m / 2).
    Least squares over the grid; returns (C_m, C_0, rms residual)."""
    k, c_d = np.asarray(k, float), np.asarray(c_d, float)
    m = np.vstack([np.ones_like(k), -k / 2]).T
    (c0, cm), *_ = np.linalg.lstsq(m, c_d, rcond=None)
    return float(cm), float(c0), float(np.sqrt(np.mean((m @ [c0, cm] - c_d) ** 2)))


def gate_c(k, c_m):
    """The gate node's capacitance to AC ground from its share k of the tank's swing: C_m (1 - k) / k."""
    k = np.asarray(k, float)
    return c_m * (1 - k) / k


def varactor_branch(x, c_g, c_m, v1, v2=0.0, n=128):
    """One side's varactor branch driven by its tank node's swing v(th) = v1 cos th + Re(v2 e^{2j th})
    about the DC point (v1 the fundamental, a side's peak; v2 the common-mode second harmonic, complex,
    relative to the fundamental's phase). The gate node holds its charge:
        C_m (x - v) + Q_g(x) = 0,   Q_g(x) = int_0^x C_g,
    solved at each of n phases (c_g sampled against x, a cubic spline between samples). The tank side
    carries q = C_m (v - x). Returns
      c1: the differential fundamental capacitance, half a side's 2 <q cos th> / v1 (the describing
          function; a constant C_g gives C_m C_g / (C_m + C_g) / 2);
      q2: a side's second harmonic of q, 2 <q e^{-2j th}> (both sides alike: a common-mode charge);
      x_mean, x1, x_peak: the gate's mean shift, fundamental swing and largest excursion.
    Raises ValueError if the gate swings beyond the sampled x."""
    x = np.asarray(x, float)
    sp = CubicSpline(x, np.asarray(c_g, float))
    qg = sp.antiderivative()
    q0 = qg(0.0)
    th = np.linspace(0.0, 2 * np.pi, n, endpoint=False)
    v = v1 * np.cos(th) + (v2 * np.exp(2j * th)).real
    xs = v * c_m / (c_m + sp(0.0))
    for _ in range(60):
        step = (c_m * (xs - v) + qg(xs) - q0) / (c_m + sp(xs))
        xs = xs - step
        if np.max(np.abs(step)) < 1e-12:
            break
    else:
        raise ValueError("the varactor branch's charge balance did not converge")
    if xs.min() < x[0] or xs.max() > x[-1]:
        raise ValueError(f"the gate swings from {xs.min():.3f} to {xs.max():.3f} V, beyond the sampled "
                         f"{x[0]:.2f} to {x[-1]:.2f} V")
    q = c_m * (v - xs)
    return {"c1": float(np.mean(q * np.cos(th)) / v1), "q2": complex(2 * np.mean(q * np.exp(-2j * th))),
            "x_mean": float(np.mean(xs)), "x1": float(abs(2 * np.mean(xs * np.exp(-1j * th)))),
            "x_peak": float(np.max(np.abs(xs)))}


def dfdi_of_c(f0, b_slope, c_up, c_dn, di):
    """A capacitance dC added across the tank moves its resonance by df = -f0 dC / (dB/dw) (the
    susceptance w dC over its slope; -f0 dC / 2C for an ideal tank): from the capacitances at the tail
    current +- di, df/dI = -f0 (c_up - c_dn) / (2 di dB/dw)."""
    return -f0 * (c_up - c_dn) / (2 * di * b_slope)


def rest_fit(vt, rest, feat):
    """The part of the AM-PM sensitivity outside the varactor branch at three tuning voltages of a code,
    carried over the code's tuning range as a + b vt + rho feat (feat: the varactor branch's common-mode
    second-harmonic charge there, which the pair meets as a common-mode voltage). Returns (a, b, rho)."""
    m = np.vstack([np.ones(3), np.asarray(vt, float), np.asarray(feat, float)]).T
    return tuple(float(c) for c in np.linalg.solve(m, np.asarray(rest, float)))


# ---------------------------------------------------------------- phase noise
def pn_white(s_i, b_slope, amp, df):
    """A differential current noise density s_i (A^2/Hz) across the tank, half of it in phase:
    L = s_i / ((dB/dw)^2 A^2 dw^2). For an ideal tank dB/dw = 2C, so L = s_i/(4 C^2 A^2 dw^2), which
    is Leeson's (2 F k T / P)(f0 / (2 Q df))^2 with s_i = 4 k T G F and P = A^2 G / 2."""
    dw = 2 * np.pi * df
    return s_i / (b_slope ** 2 * amp ** 2 * dw ** 2)


def pn_fm(s_f, df):
    """Narrow-band frequency modulation: a frequency noise density s_f (Hz^2/Hz) at offset df gives
    L = s_f / (2 df^2)."""
    return s_f / (2 * df ** 2)


def s_f_gates(kvco, s_own, s_common):
    """Frequency noise from the varactors' gate nodes: each side's own noise s_own (its bias
    resistor, uncorrelated between sides) acts through half the tuning gain, the noise common to both
    gates (VBV's generator) through the whole. The tuning gain bounds the gate's own gain: VTUNE moves
    the channel's body bias as well as its gate drive."""
    return 2 * (kvco / 2) ** 2 * s_own + kvco ** 2 * s_common


def s_i_tail_2f0(s_it, h):
    """The tail's current noise near 2 f0 (density s_it), of which the share h (complex) reaches the
    pair, is commutated by the switching pair onto the tank: the differential current is
    I_T (s(t) - 1/2), whose fundamental weight is 2/pi, so a tail component at 2 f0 + dw lands at
    f0 + dw with 1/pi of its amplitude: s_i = |h|^2 s_it / pi^2 at each sideband."""
    return abs(h) ** 2 * s_it / np.pi ** 2


def pn_am_pm(s_it_lf, dfdi, df):
    """The tail's low-frequency current noise moves the amplitude, the tank's waveform and so the
    frequency (the varactor branch's and the pair's capacitance, the harmonics' share):
    s_f = (df/dI)^2 s_it."""
    return pn_fm(dfdi ** 2 * s_it_lf, df)


def db(x):
    return 10 * math.log10(x)


def thermal_density(r, temp_c):
    """4 k T R (V^2/Hz), for the poly-resistor check."""
    return 4 * K_BOLTZMANN * (temp_c + 273.15) * r
