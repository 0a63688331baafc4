"""The model's equations (model/giltune_model.py) on cases with a closed form."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import giltune_model as gm  # noqa: E402

L, C = 2.0e-9, 2.2e-12          # an ideal tank: f0 = 1 / (2 pi sqrt(L C))
F0 = 1 / (2 * math.pi * math.sqrt(L * C))


def test_ideal_tank_resonance():
    f = np.linspace(1.7e9, 3.4e9, 35)
    w = 2 * np.pi * f
    b = w * C - 1 / (w * L)                     # the susceptance of L in parallel with C
    assert gm.resonance(f, b) == pytest.approx(F0, rel=1e-4)
    assert gm.slope(f, b, F0) == pytest.approx(2 * C, rel=1e-3)   # dB/dw = C + 1/(w^2 L) = 2C at f0


def test_outside_admittance_and_capacitance():
    f = np.linspace(2e9, 3e9, 11)
    w = 2 * np.pi * f
    z_coil = 1j * w * L + 0.5
    y_core = 1j * w * C + 2e-3
    z_tank = 1 / (1 / z_coil + y_core)
    y = gm.y_outside(z_tank, z_coil)
    assert np.allclose(gm.capacitance(f, y), C, rtol=1e-9)
    assert np.allclose(y.real, 2e-3, rtol=1e-9)


def test_coil_zd_of_two_halves():
    # Two uncoupled halves of L/2 from P and N to a centre tap: Zd = jwL whatever the tap's own Z.
    f = np.array([2.4e9])
    w = 2 * np.pi * 2.4e9
    za = 1j * w * L / 2
    zt = 3.0 + 1j * w * 0.1e-9                  # a shared tap impedance, grounded by the reading
    z = np.zeros((1, 3, 3), complex)
    z[0] = [[za + zt, zt, zt], [zt, za + zt, zt], [zt, zt, zt]]
    zd = gm.coil_zd(gm.coil_network(f, z))
    assert zd[0] == pytest.approx(1j * w * L)
    assert gm.l_eff(f, zd)[0] == pytest.approx(L)


def test_describing_function():
    v = np.linspace(-2, 2, 401)
    assert gm.describing_c(v, np.full_like(v, 1e-12), 0.3, 0.5) == pytest.approx(1e-12, rel=1e-9)
    # a linear C(v): the odd part averages out over the swing
    assert gm.describing_c(v, 1e-12 + 0.2e-12 * v, 0.3, 0.5) == pytest.approx(1e-12 + 0.06e-12, rel=1e-6)
    # a quadratic C(v) = c2 v^2 about 0: C1 = c2 a^2 (1/pi) int cos^2 sin^2 = c2 a^2 / 4
    assert gm.describing_c(v, v ** 2, 0.0, 0.8) == pytest.approx(0.16, rel=1e-3)


def test_fundamental():
    f = 2.4e9
    t = np.sort(np.random.default_rng(1).uniform(0, 10 / f, 4000))   # uneven steps, as a solver's
    x = 0.7 * np.sin(2 * np.pi * f * t) + 0.2 * np.cos(2 * np.pi * f * t) + 0.1 * np.sin(6 * np.pi * f * t)
    x1 = gm.fundamental(t, x, f, 4)
    assert x1 == pytest.approx(0.2 - 0.7j, abs=2e-3)


def test_overlap():
    # Bands 1 GHz apart in centre, each 1.4 GHz wide: overlap 0.4 of the spacing.
    bands = [(2.3e9, 3.7e9), (1.3e9, 2.7e9)]
    least, k, _ = gm.overlap(bands)
    assert least == pytest.approx(0.4)
    assert k == 0


def test_white_noise_is_leeson():
    # Leeson with noise factor F: L = (2 F k T / P) (f0 / (2 Q df))^2, P = A^2 G / 2, Q = w0 C / G.
    temp, gt, amp, fnoise, df = 300.0, 3e-3, 1.0, 2.0, 1e6
    kt = gm.K_BOLTZMANN * temp
    q = 2 * np.pi * F0 * C / gt
    p = amp ** 2 * gt / 2
    leeson = 2 * fnoise * kt / p * (F0 / (2 * q * df)) ** 2
    assert gm.pn_white(4 * kt * gt * fnoise, 2 * C, amp, df) == pytest.approx(leeson, rel=1e-12)


def test_fm_noise():
    # A sine of frequency deviation dfp at offset fm: L = (dfp / (2 fm))^2 for small beta; the density
    # form: s_f = dfp^2 / 2 in a 1 Hz band gives s_f / (2 fm^2).
    dfp, fm = 10.0, 1e6
    assert gm.pn_fm(dfp ** 2 / 2, fm) == pytest.approx((dfp / (2 * fm)) ** 2)


def test_gate_noise_split():
    k = 300e6
    assert gm.s_f_gates(k, 1.0, 0.0) == pytest.approx(k ** 2 / 2)
    assert gm.s_f_gates(k, 0.0, 1.0) == pytest.approx(k ** 2)


def test_tail_commutation():
    assert gm.s_i_tail_2f0(1.0, 1.0) == pytest.approx(1 / np.pi ** 2)


def test_describing_function_slope():
    # C(v) = v^2 about 0: C1(a) = a^2 / 4, so dC1/da = a / 2 (the amplitude's pull on a varactor).
    v = np.linspace(-2, 2, 801)
    a, h = 0.6, 1e-3
    d = (gm.describing_c(v, v ** 2, 0.0, a + h) - gm.describing_c(v, v ** 2, 0.0, a - h)) / (2 * h)
    assert d == pytest.approx(a / 2, rel=1e-3)


X = np.linspace(-0.6, 0.6, 13)
CM = 2.6e-12


def test_varactor_branch_linear():
    # A constant gate capacitance: a linear divider. The branch is C_m C_g / (C_m + C_g) a side, the gate
    # swings by the share C_m / (C_m + C_g), its mean does not move, and a common-mode second harmonic
    # passes as the same series capacitance's charge.
    cg = 3.0e-12
    cs = CM * cg / (CM + cg)
    r = gm.varactor_branch(X, np.full_like(X, cg), CM, 0.55, 0.04 - 0.03j)
    assert r["c1"] == pytest.approx(cs / 2, rel=1e-9)
    assert r["x1"] == pytest.approx(0.55 * CM / (CM + cg), rel=1e-9)
    assert r["x_mean"] == pytest.approx(0.0, abs=1e-12)
    assert r["q2"] == pytest.approx(cs * (0.04 - 0.03j), rel=1e-9)


def test_varactor_branch_charge_shift():
    # C_g = c0 + c1 x: the charge balance C_m (x - v) + c0 x + c1 x^2 / 2 = 0 moves the gate's mean by
    # -c1 k^2 v1^2 / (4 (C_m + c0)), k = C_m / (C_m + c0), to second order in the swing.
    c0, c1, v1 = 3.0e-12, 1.0e-12, 0.05
    k = CM / (CM + c0)
    r = gm.varactor_branch(X, c0 + c1 * X, CM, v1)
    assert r["x_mean"] == pytest.approx(-c1 * k ** 2 * v1 ** 2 / (4 * (CM + c0)), rel=2e-2)


def test_varactor_branch_is_describing_function_on_a_stiff_coupling():
    # With C_m much larger than C_g the gate follows the tank: the branch tends to the describing
    # function of C_g itself (half of it, differential), and its slope against the swing to dC1/da.
    cg = 2e-12 + 1e-12 * X ** 2
    cm = 1e4 * 3e-12
    v = np.linspace(-0.6, 0.6, 1201)
    for a in (0.2, 0.4):
        c1 = gm.varactor_branch(X, cg, cm, a)["c1"]
        assert c1 == pytest.approx(gm.describing_c(v, 2e-12 + 1e-12 * v ** 2, 0.0, a) / 2, rel=1e-3)
    h = 1e-3
    d = (gm.varactor_branch(X, cg, cm, 0.4 + h)["c1"] - gm.varactor_branch(X, cg, cm, 0.4 - h)["c1"]) / (2 * h)
    assert d == pytest.approx(1e-12 * 0.4 / 2 / 2, rel=2e-3)


def test_varactor_branch_out_of_range():
    with pytest.raises(ValueError):
        gm.varactor_branch(X, np.full_like(X, 1e-12), 1e-9, 0.9)


def test_coupling_c():
    k = np.linspace(0.34, 0.51, 29)
    c_d = 2.17e-12 - CM / 2 * k
    cm, c0, res = gm.coupling_c(k, c_d)
    assert cm == pytest.approx(CM, rel=1e-9)
    assert c0 == pytest.approx(2.17e-12, rel=1e-9)
    assert res < 1e-20
    assert gm.gate_c(CM / (CM + 3e-12), CM) == pytest.approx(3e-12, rel=1e-12)


def test_dfdi_of_c_ideal_tank():
    # An ideal tank's resonance against C: df/dC = -f0 / (2 C); dB/dw = 2 C.
    dc, di = 1e-15, 1e-3
    f = lambda c: 1 / (2 * math.pi * math.sqrt(L * c))
    exact = (f(C + dc) - f(C - dc)) / (2 * di)
    assert gm.dfdi_of_c(F0, 2 * C, C + dc, C - dc, di) == pytest.approx(exact, rel=1e-6)


def test_rest_fit():
    vt, feat = [0.2, 0.95, 1.6], [1.2e-15, -26e-15, -0.8e-15]
    a, b, rho = -9.2e9, -0.85e9, -1.3e23
    rest = [a + b * v + rho * q for v, q in zip(vt, feat)]
    assert gm.rest_fit(vt, rest, feat) == pytest.approx((a, b, rho), rel=1e-9)
