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
