#!/usr/bin/env python3
"""Figures of the Giltune supply bench (design review M4), from the runs in the run folder.

    python3 benches/supply.py          (the sign-off tool's `post`, in $SIGNOFF_DIR)

benches/supply.spice says what it runs and why. For each band code (0 and 4) this script reads
  - the static pushing and tuning gain: the frequency of the vsup and vtune runs (20 mV high at their
    DC points) against the base run's, 12 to 29.5 ns, before the step at 30 ns;
  - the step responses: after the step, the same difference less the static one, in 5 ns windows
    from 35 ns to the run's end, with the slow nodes' voltages (the gates GP and GN, bit 0's switch
    nodes A and B, the varactors' n-well VNW) averaged over whole periods in the same windows;
  - the well's own step (run vnw: a charge put on VNW at 30 ns) against the base run, the same way;
  - the slow nodes' transfers from VSUP and from VTUNE (the AC runs), for their shape over frequency;
  - the well's DC drop below VDD (the base run's DC point) and its noise at 1 MHz (the noise run);
and composes df/dVDD(f) = S0 + Sg xg(f) + Sm xm(f) + Sw xw(f) and dfdVTUNE(f) = S0t + Sg xgt(f) +
Sw xwt(f), where each x(f) is the node's share of the source: its settled share at 1 Hz (AC run) moving
along the AC run's normalised shape to its share in the step's first 20 ns (the oscillating tank's).

Frequencies come from rising zero crossings of the differential tank voltage (benches/measure.py), the
oscillation proven steady (measure.steady_proof) before the step and at the run's end. A run that is
missing, an oscillation not proven, a step that is not the deck's, or a composition that does not
reproduce the step stops the script with an error: nothing is printed for it, and no old value stands.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402  (benches/measure.py: read_raw, vec, crossings, steady_proof)

Missing = m.Missing

CODES = (0, 4)
T1 = 30e-9                  # the step (benches/supply.spice: 30 ns, 100 ps edge)
STEP = 0.02                 # the deck's 20 mV steps; the script checks them in the waveforms
PRE = (12e-9, 29.5e-9)      # static window: after start-up (the amplitude settles within about 5 ns
                            # at tt; the script checks that it has settled)
POST0 = T1 + 5e-9           # first step window: 5 ns after the edge (the fast nodes have settled)
WIN = 5e-9                  # window length: 12 to 14 periods
FAST = (T1 + 5e-9, T1 + 25e-9)   # "the fast value": the step's reading in its first 20 ns
FREQS = ((1e4, "10k"), (1e5, "100k"), (1e6, "1m"), (1e7, "10m"))
# The composition must reproduce the step: the rms of its residual over the step's windows at most this
# share of the fast value (0.09% at codes 0 and 4, tt; 0.5% at ff_cold: signoff sim signoff/giltune.toml
# supply at those corners).
FIT_TOL = 0.02
GATES = ("xdut.xcore.xvar_gp", "xdut.xcore.xvar_gn")
BANK = ("xdut.xcore.xbank_xu0_a", "xdut.xcore.xbank_xu0_b")
WELL = ("xdut.vnw",)        # the varactors' n-well (review M4: VDD through the bias block's RC low-pass)


class Run:
    """One transient: the crossings of the differential tank voltage and the period averages."""

    def __init__(self, name):
        self.name = name
        self.raw, self.t, self.vd = m.tran(name)
        self.tc = m.rising_crossings(self.t, self.vd)
        self._cum = {}

    def prove(self, tend, what):
        ok, late, peak = m.steady_proof(self.t, self.vd, tend)
        if not ok:
            raise Missing(f"{self.name}: no steady oscillation in the 20 ns before {tend * 1e9:.1f} ns "
                          f"({what}: {len(late)} rising zero crossings, differential peak "
                          f"{peak * 1e3:.1f} mV)")

    def settled(self, a, b, share):
        """The amplitude in the second half of [a, b] within `share` of the first half's."""
        mid = 0.5 * (a + b)
        p1 = m.mean_peak(self.t, np.abs(self.vd), a, mid)
        p2 = m.mean_peak(self.t, np.abs(self.vd), mid, b)
        if abs(p2 / p1 - 1) > share:
            raise Missing(f"{self.name}: the amplitude has not settled in the static window "
                          f"({p1:.4f} V, then {p2:.4f} V)")

    def _integral(self, node):
        if node not in self._cum:
            v = m.vec(self.raw, node)
            self._cum[node] = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(self.t))])
        return self._cum[node]

    def window(self, a, b, nodes):
        """Frequency over the whole periods between a and b, and each node group's mean over them."""
        tc = self.tc[(self.tc >= a) & (self.tc <= b)]
        if len(tc) < 6:
            raise Missing(f"{self.name}: {len(tc)} rising zero crossings between {a * 1e9:.1f} and "
                          f"{b * 1e9:.1f} ns")
        # The frequency: the least-squares slope of the crossing times against their count, which uses
        # every crossing (a first-to-last count uses two, and their interpolation errors do not cancel
        # between runs whose time steps differ).
        k = np.arange(len(tc))
        out = [1.0 / np.polyfit(k, tc, 1)[0]]
        for group in nodes:
            vals = []
            for n in group:
                c = np.interp([tc[0], tc[-1]], self.t, self._integral(n))
                vals.append((c[1] - c[0]) / (tc[-1] - tc[0]))
            out.append(np.mean(vals))
        return np.array(out)

    def level(self, node, a, b):
        sel = (self.t >= a) & (self.t <= b)
        return float(np.mean(m.vec(self.raw, node)[sel]))


def step_size(run, node):
    """The source's step in the run (its level before the edge less its level after)."""
    d = run.level(node, 1e-9, T1 - 1e-9) - run.level(node, T1 + 1e-9, run.t[-1])
    if abs(d / STEP - 1) > 0.02:
        raise Missing(f"{run.name}: {node} steps by {d * 1e3:.2f} mV, not the deck's {STEP * 1e3:.0f} mV")
    return d


def responses(run, base, source, nodes):
    """Static sensitivity and unit step responses of the run against the base run.

    Before the step the run sits `d` above the base (its DC point): (run - base) / d is the static
    figure x_pre. After it the run has stepped by -d: x(tau) = x_pre - (run - base) / d is the response
    to a unit step. Returns (pre, [(window centre - t1, response vector)]), vectors [f, nodes...]."""
    d = step_size(run, source)
    for r in (run, base):
        r.prove(T1, "before the step")
        r.prove(r.t[-1], "at the run's end")
        r.settled(*PRE, 0.01)
    pre = (run.window(*PRE, nodes) - base.window(*PRE, nodes)) / d
    post = []
    tend = min(run.t[-1], base.t[-1]) - 0.5e-9
    a = POST0
    while a + WIN <= tend + 1e-15:
        diff = (run.window(a, a + WIN, nodes) - base.window(a, a + WIN, nodes)) / d
        post.append((a + WIN / 2 - T1, pre - diff))
        a += WIN
    if len(post) < 4:
        raise Missing(f"{run.name}: only {len(post)} step windows")
    return pre, post


def transfer(name, source, nodes):
    """AC transfer from the source to each node group's mean, normalised by the source node."""
    raw = m.read_raw(name)
    f = m.vec(raw, "frequency")
    src = m.vec(raw, source)
    return f, [np.mean([m.vec(raw, n) for n in group], axis=0) / src for group in nodes]


def at(f, h, fx):
    """Complex transfer at fx, interpolated on log frequency."""
    lf = np.log(f)
    return np.interp(np.log(fx), lf, h.real) + 1j * np.interp(np.log(fx), lf, h.imag)


def corner(f, h, fref):
    """The slow node's corner: the frequency at which its rise above its 1 Hz value, |h(f) - h(1 Hz)|,
    reaches 1/sqrt(2) of the rise at fref (a high-pass from its DC share to its capacitive share)."""
    rise = np.abs(h - h[0])
    target = abs(at(f, h, fref) - h[0]) / np.sqrt(2)
    k = np.nonzero((rise[:-1] < target) & (rise[1:] >= target))[0]
    if len(k) == 0:
        raise Missing("no corner of a slow node in the AC sweep")
    k = k[0]
    x = (target - rise[k]) / (rise[k + 1] - rise[k])
    return float(np.exp(np.log(f[k]) + x * (np.log(f[k + 1]) - np.log(f[k]))))


def well_step(run, base, nodes):
    """The well's charge step (run vnw) against the base run: the run equals the base until t1 (its
    well within 0.2 mV of the base's in the static window); after it, in the same 5 ns windows, the
    differences [df, node groups...] in Hz and V. The step itself (the well's own difference) must be
    5 to 60 mV and hold within 10% over the windows (the well's RC is about 0.1 ms)."""
    run.prove(T1, "before the step")
    run.prove(run.t[-1], "at the run's end")
    pre = run.window(*PRE, nodes) - base.window(*PRE, nodes)
    if abs(pre[-1]) > 2e-4:
        raise Missing(f"{run.name}: the well differs from the base run by {pre[-1] * 1e3:.2f} mV before "
                      "the step")
    post = []
    tend = min(run.t[-1], base.t[-1]) - 0.5e-9
    a = POST0
    while a + WIN <= tend + 1e-15:
        post.append(run.window(a, a + WIN, nodes) - base.window(a, a + WIN, nodes))
        a += WIN
    post = np.array(post)
    if len(post) < 4:
        raise Missing(f"{run.name}: only {len(post)} step windows")
    dw = post[:, -1]
    if not (5e-3 < np.mean(dw) < 60e-3) or np.ptp(dw) > 0.1 * np.mean(dw):
        raise Missing(f"{run.name}: the well's step is {np.mean(dw) * 1e3:.2f} mV and moves by "
                      f"{np.ptp(dw) * 1e3:.2f} mV over the windows: not a held step of 5 to 60 mV")
    return post


def code_figures(code, figs):
    c = f"c{code}"
    base = Run(f"supply_base_{c}.raw")
    vsup = Run(f"supply_vsup_{c}.raw")
    vtune = Run(f"supply_vtune_{c}.raw")
    vnw = Run(f"supply_vnw_{c}.raw")
    nodes = (GATES, BANK, WELL)

    # ---- VTUNE: static tuning gain and step response, gates and well. The well sits on VDD through the
    # bias block's RC (review M4): it does not follow VTUNE in DC, but a VTUNE step reaches it through the
    # varactors' p+ junctions, channels and wiring (by 0.17 at tt), so its part is taken out below.
    tpre, tpost = responses(vtune, base, "vtune", (GATES, WELL))
    kt_static, xgt_pre, xwt_pre = tpre
    gt = np.array([v[0] for _, v in tpost])
    xgt = np.array([v[1] for _, v in tpost])
    xwt = np.array([v[2] for _, v in tpost])
    if np.mean(xgt) - xgt_pre < 0.05:
        raise Missing(f"code {code}: the gates follow a VTUNE step by only {np.mean(xgt) - xgt_pre:.3f}: "
                      "no gate sensitivity can be read")

    # ---- the well alone: its charge step, the gates following it through their capacitance to it
    wpost = well_step(vnw, base, (GATES, BANK, WELL))
    dfw, dgw, dmw, dww = (np.mean(wpost[:, k]) for k in range(4))
    sw_fast = dfw / dww             # the frequency per volt of a fast move of the well (gates following)

    # ---- VSUP: static pushing and step response
    spre, spost = responses(vsup, base, "vdd", nodes)
    ks_static, xg_pre, xm_pre, xw_pre = spre
    tau = np.array([t for t, _ in spost])
    y = np.array([v[0] for _, v in spost])
    xg = np.array([v[1] for _, v in spost])
    xm = np.array([v[2] for _, v in spost])
    xw = np.array([v[3] for _, v in spost])
    if np.mean(xm) - xm_pre < 0.1:
        raise Missing(f"code {code}: the bank nodes follow the supply step by only "
                      f"{np.mean(xm) - xm_pre:.3f} above their static share: S0 and Sm cannot be told apart")

    # Sensitivities. The gates' (Sg) and the well's (Sw), each with the other nodes held, from two
    # equations: the VTUNE step's reading above its static value, Sg dxg + Sw dxw (the VTUNE step moves
    # the gates and a little of the well), and the well's step, Sg dg + Sw dw + Sm dm. Then, with Sg and
    # Sw, y - Sg xg - Sw xw = S0 + Sm xm by least squares over the supply step's windows and its static
    # point, which carries as much weight as all the windows together (the bank nodes may hardly move
    # within the window: at ss_cold they hold their step share for microseconds, and only the static
    # point then separates S0 from Sm). The well's step moves the bank nodes hardly at all, so Sm enters
    # the first pair only through that small term: two passes settle it.
    sm = 0.0
    w = np.sqrt(len(y))
    for _ in range(3):
        a2 = np.array([[np.mean(xgt) - xgt_pre, np.mean(xwt) - xwt_pre], [dgw, dww]])
        z2 = np.array([np.mean(gt) - kt_static, dfw - sm * dmw])
        sg, sw = np.linalg.solve(a2, z2)
        a = np.vstack([np.column_stack([np.ones_like(xm), xm]), w * np.array([[1.0, xm_pre]])])
        z = np.concatenate([y - sg * xg - sw * xw, [w * (ks_static - sg * xg_pre - sw * xw_pre)]])
        (s0, sm), *_ = np.linalg.lstsq(a, z, rcond=None)
    sgt = sg
    s0t = kt_static - sg * xgt_pre - sw * xwt_pre
    model = s0 + sg * xg + sm * xm + sw * xw
    fast_sel = (tau + T1 >= FAST[0]) & (tau + T1 <= FAST[1])
    fast = float(np.mean(y[fast_sel]))
    rms = float(np.sqrt(np.mean((y - model) ** 2)))
    if rms > FIT_TOL * abs(fast):
        raise Missing(f"code {code}: the gates, bank nodes and well explain the supply step only within "
                      f"{rms / 1e6:.2f} MHz/V rms of {fast / 1e6:.1f} MHz/V: the composition does not hold")

    # ---- AC transfers of the slow nodes: their shape over frequency (corner), not their level.
    # The AC run sees the DC point, where the varactors sit at one bias; in oscillation they sweep the
    # C-V, and the gates' shares differ (at ss_cold 0.82 from VSUP at the DC point, 0.78 in oscillation).
    # So each slow node's transfer is taken as its settled share at 1 Hz (the AC run's: in a long-settled
    # oscillation no DC current flows in the gates' 2 MOhm or the bank's 61 kOhm, and the well's 4 MOhm
    # carries only its leakage, so their means sit at the DC point's levels) moving to its share in the
    # step's first 20 ns (the run's), along the AC run's normalised shape,
    # (H(f) - H(1 Hz)) / (H(10 MHz) - H(1 Hz)): a rise for the gates and the bank nodes, a fall for the
    # well (from 1 to the few % that the gates pull it by).
    fa, (hg, hm, hw) = transfer(f"supply_ac_vsup_{c}.raw", "vdd", nodes)
    ft, (hgt, hwt) = transfer(f"supply_ac_vtune_{c}.raw", "vtune", (GATES, WELL))
    fc_gate = corner(fa, hg, 1e6)
    fc_bank = corner(fa, hm, 1e7)
    fc_well = corner(fa, hw, 1e6)
    fc_gate_t = corner(ft, hgt, 1e6)
    tau_t = np.array([t for t, _ in tpost])
    fast_t = (tau_t + T1 >= FAST[0]) & (tau_t + T1 <= FAST[1])
    xg_fast, xm_fast, xw_fast = np.mean(xg[fast_sel]), np.mean(xm[fast_sel]), np.mean(xw[fast_sel])
    xgt_fast, xwt_fast = np.mean(xgt[fast_t]), np.mean(xwt[fast_t])

    for what, f, h in (("gates from VSUP", fa, hg), ("bank nodes from VSUP", fa, hm),
                       ("well from VSUP", fa, hw), ("gates from VTUNE", ft, hgt)):
        if abs(at(f, h, 1e7) - h[0]) < 0.05:
            raise Missing(f"code {code}: the AC run shows no rise or fall of the {what} (1 Hz to 10 MHz): "
                          "no shape to compose with")

    def shaped(f, h, x_fast, fx):
        x_dc = h[0].real
        span = at(f, h, 1e7) - h[0]
        if abs(span) < 1e-3:
            # The well from VTUNE: a few % at most; with no shape to follow its share is taken as the
            # step's at every frequency above DC.
            return x_fast
        return x_dc + (x_fast - x_dc) * (at(f, h, fx) - h[0]) / span

    def dfdv(fx):
        return s0 + sg * shaped(fa, hg, xg_fast, fx) + sm * shaped(fa, hm, xm_fast, fx) + \
            sw * shaped(fa, hw, xw_fast, fx)

    def dfdvt(fx):
        return s0t + sgt * shaped(ft, hgt, xgt_fast, fx) + sw * shaped(ft, hwt, xwt_fast, fx)

    mhz = 1e-6
    for fx, tag in FREQS:
        figs[f"dfdv_{c}_{tag}_mhz_per_v"] = abs(dfdv(fx)) * mhz
    # The fast value: the step's own reading in its first 20 ns. The static value: two settled DC
    # points read 12 to 29.5 ns after the start, as the pushing bench reads them; then the slow nodes
    # still hold the start-up's offsets (the swing over a nonlinear capacitance moves a node's mean at
    # constant charge, and its charge relaxes with the node's time constant), so beside it the
    # composition's DC limit, the long-settled oscillation, static_dc.
    figs[f"fast_{c}_mhz_per_v"] = fast * mhz
    figs[f"static_{c}_mhz_per_v"] = ks_static * mhz
    figs[f"static_dc_{c}_mhz_per_v"] = (s0 + sg * hg[0].real + sm * hm[0].real + sw * hw[0].real) * mhz
    figs[f"gate_corner_{c}_khz"] = fc_gate * 1e-3
    figs[f"bank_corner_{c}_khz"] = fc_bank * 1e-3
    figs[f"well_corner_{c}_khz"] = fc_well * 1e-3
    # Tuning gain (negative: the frequency falls as VTUNE rises), printed as magnitudes, the same way.
    for fx, tag in FREQS:
        figs[f"kvco_{c}_{tag}_mhz_per_v"] = abs(dfdvt(fx)) * mhz
    figs[f"kvco_fast_{c}_mhz_per_v"] = abs(np.mean(gt[fast_t])) * mhz
    figs[f"kvco_static_{c}_mhz_per_v"] = abs(kt_static) * mhz
    figs[f"kvco_static_dc_{c}_mhz_per_v"] = abs(s0t + sgt * hgt[0].real + sw * hwt[0].real) * mhz
    figs[f"gate_corner_vtune_{c}_khz"] = fc_gate_t * 1e-3
    # The decomposition (signed): the gates' sensitivity, the bank's off switch nodes', the well's
    # (MHz/V per V of the node, the other nodes held) and the direct part (MHz/V of VSUP); the nodes'
    # shares of a step in oscillation (first 20 ns), of the static point, and of the AC run at 1 Hz and
    # 10 MHz (the well's at 1 MHz too); the fast value's parts above the static point's.
    figs[f"sg_{c}_mhz_per_v"] = sg * mhz
    figs[f"sm_{c}_mhz_per_v"] = sm * mhz
    figs[f"sw_{c}_mhz_per_v"] = sw * mhz
    figs[f"s0_{c}_mhz_per_v"] = s0 * mhz
    figs[f"kgate_step_{c}"] = xg_fast
    figs[f"kgate_static_{c}"] = xg_pre
    figs[f"kgate_ac1_{c}"] = hg[0].real
    figs[f"kgate_ac10m_{c}"] = abs(at(fa, hg, 1e7))
    figs[f"kgate_vtune_step_{c}"] = xgt_fast
    figs[f"kgate_vtune_static_{c}"] = xgt_pre
    figs[f"kgate_vtune_ac10m_{c}"] = abs(at(ft, hgt, 1e7))
    figs[f"kbank_step_{c}"] = xm_fast
    figs[f"kbank_static_{c}"] = xm_pre
    figs[f"kbank_ac1_{c}"] = hm[0].real
    figs[f"kbank_ac10m_{c}"] = abs(at(fa, hm, 1e7))
    figs[f"kwell_step_{c}"] = xw_fast
    figs[f"kwell_static_{c}"] = xw_pre
    figs[f"kwell_ac1_{c}"] = hw[0].real
    figs[f"kwell_ac1m_{c}"] = abs(at(fa, hw, 1e6))
    figs[f"kwell_ac10m_{c}"] = abs(at(fa, hw, 1e7))
    figs[f"kwell_vtune_step_{c}"] = xwt_fast
    figs[f"dyn_gate_{c}_mhz_per_v"] = sg * (xg_fast - xg_pre) * mhz
    figs[f"dyn_bank_{c}_mhz_per_v"] = sm * (xm_fast - xm_pre) * mhz
    figs[f"dyn_well_{c}_mhz_per_v"] = sw * (xw_fast - xw_pre) * mhz
    # The well's own step: its size, the gates' share of it, and the frequency per volt of a fast move
    # of the well with the gates following it (what the well's noise above its corner sees).
    figs[f"well_step_{c}_mv"] = dww * 1e3
    figs[f"kgate_well_{c}"] = dgw / dww
    figs[f"sw_fast_{c}_mhz_per_v"] = sw_fast * mhz
    # The well's DC drop below VDD at the DC point (its leakage through the filter's resistor, as the
    # kit models it: the varactors' p+ junctions, the bypass's off current) and its noise at 1 MHz at the
    # DC point: all of it, and the filter resistor's (XRNW), with that part's phase noise at 1 MHz
    # through sw_fast (narrow-band FM, as below).
    v0 = base.raw
    figs[f"vnw_drop_{c}_mv"] = (m.vec(v0, "vdd")[0] - m.vec(v0, WELL[0])[0]) * 1e3
    nz = m.read_raw(f"supply_noise_{c}.raw")
    fn = m.vec(nz, "frequency")
    if abs(fn[0] / 1e6 - 1) > 1e-6:
        raise Missing(f"supply_noise_{c}.raw: its first point is {fn[0]:.6g} Hz, not 1 MHz")
    vn = float(np.real(m.vec(nz, "onoise_spectrum")[0]))
    # res_high_po is two resistors in the kit (its body and its heads): their noise powers add
    vr = float(np.sqrt(sum(np.real(m.vec(nz, f"onoise_r.xdut.xbias.xrnw.{part}")[0]) ** 2
                           for part in ("rbody", "rhead"))))
    if not (0 < vr <= vn * 1.0001):
        raise Missing(f"supply_noise_{c}.raw: the filter resistor's noise ({vr:.3g} V/rtHz) is not a part "
                      f"of the well's ({vn:.3g} V/rtHz)")
    figs[f"vnw_noise_{c}_nv_rthz"] = vn * 1e9
    figs[f"vnw_noise_rnw_{c}_nv_rthz"] = vr * 1e9
    figs[f"pn_vnw_{c}_dbc"] = 20 * np.log10(abs(sw_fast) * vr / (np.sqrt(2) * 1e6))
    # The supply noise density at 1 MHz that alone would give -120 dBc/Hz at 1 MHz offset (narrow-band
    # FM: L = (|df/dVDD| vn / (sqrt(2) fm))^2), for the datasheet's supply requirement.
    figs[f"vdd_noise_m120_{c}_nv_rthz"] = np.sqrt(2) * 1e6 * 10 ** (-120 / 20) / abs(dfdv(1e6)) * 1e9
    # The bias block's slow nodes (VBV, VMID, TAILG; the reference's RC and the TAILG filter act through
    # them): their share of VSUP at 1 Hz and at 1 MHz. They reach the frequency only through the gates'
    # 2 MOhm (VBV), the bank's 61 kOhm (VMID) or the tail's current (TAILG), and are part of S0 and the
    # slow nodes' paths (benches/supply.spice).
    for n, tag in (("xdut.vbv", "vbv"), ("xdut.vmid", "vmid"), ("xdut.tailg", "tailg")):
        _, (h,) = transfer(f"supply_ac_vsup_{c}.raw", "vdd", ((n,),))
        figs[f"k{tag}_ac1_{c}"] = abs(h[0])
        figs[f"k{tag}_ac1m_{c}"] = abs(at(fa, h, 1e6))
    figs[f"fit_rms_{c}_mhz_per_v"] = rms * mhz
    figs[f"f_{c}_ghz"] = base.window(*PRE, ())[0] * 1e-9


def bench_supply():
    figs = {}
    for code in CODES:
        code_figures(code, figs)
    return figs


if __name__ == "__main__":
    m.main(sys.argv[1:] or ["supply"], {"supply": bench_supply})
