"""Injection check of the phase-noise model's conversions (design review M2), at tt, called by
model/bench.py at the worst point of its phase-noise grid.

The estimate (model/giltune_model.py) is a small-signal density times a conversion. Two large-signal
transients of the whole VCO check the two conversions that carry the estimate, each with a small
deterministic injection (no transient noise), each read from the zero crossings of the differential
tank voltage:

  (a) AM-PM: a sinusoidal current I_m sin(2 pi f_m t) drawn from the pair's common source (the tail's
      current moves by it). The frequency deviates by df_pk = beta f_m, where beta is the phase
      modulation at f_m; the conversion is df_pk / I_m, against the model's df/dI_tail at the point.
  (b) white: a current tone of peak I_t across the tank at f_osc + df. Its quadrature half moves the
      phase (Adler): dphi/dt = I_t sin(dw t) / (B' A), a phase modulation of peak
      beta = I_t / (B' A dw), where B' = dB/dw is the tank's susceptance slope and A the differential
      peak amplitude. That is the model's white conversion L = s_i / (B'^2 A^2 dw^2) (giltune_model.
      pn_white) read for one tone; the check compares the measured beta with beta from the model's
      own B' and A at the point.

Offsets. 1 MHz is the specification's offset, but a microsecond of the whole VCO is too long for every
run; both conversions are flat from 1 MHz up to a few tens of MHz: (b) holds for offsets well inside
the tank's half bandwidth f0 / (2 Q) (about 120 MHz here), and (a) as long as the amplitude follows
the tail current quasi-statically (its settling time constant is about a nanosecond: the startup
bench's growth). Each is therefore read at two offsets, 20 and 40 MHz (150 ns of settled oscillation
holds 3 and 6 periods), and the bench prints both: equal readings show the flat part that the 1 MHz
estimate uses, a fall at 40 MHz would show the amplitude's own bandwidth.

Levels: I_m is 5% of the tail (a third of the model's own +-10% step for the sensitivity); I_t is
set for beta of about 0.05 rad, so that both stay linear and far above the zero-crossing fit's
residual (about 5e-4 rad in a trial run at tt).
"""
import math

import numpy as np

AM_OFFSETS = (20e6, 40e6)        # Hz, modulation frequencies of the common-source current
TONE_OFFSETS = (20e6, 40e6)      # Hz, nominal offsets of the tank tone from the carrier
AM_SHARE = 0.05                  # I_m as a share of the tail current
BETA_TONE = 0.05                 # rad, the tone's intended phase modulation
T_SETTLE = 20e-9                 # s, the fit starts here (the oscillation settles in about 10 ns)
T_STOP = 170e-9                  # s
STEP = 8e-12                     # s, a fortieth of a period at 2.9 GHz, as the model's transients


class InjectError(Exception):
    pass


def tone_current(point, df):
    """Peak tone current for a phase modulation of BETA_TONE at offset df (the model's B' and A)."""
    return BETA_TONE * point["slope"] * point["amp"] * 2 * math.pi * df


def jobs(deck, point, cs_node):
    """The injection transients as (name, deck text, raw files) for model/bench.py's run_all. point:
    the model's worst point (code, vtune, f_osc: the model's large-signal frequency there, slope, amp,
    itail); deck: model/bench.py's deck(title, body, params=..., extra=...)."""
    params = f"band={point['code']} trim=4 vtune={point['vtune']} en0=1 ten=1 vkick=0 ikick=1m"
    body = ("save v(tankp) v(tankn)\n"
            f"tran {STEP:.4g} {T_STOP:.4g} 0 {STEP:.4g}\n")
    out = []
    im = AM_SHARE * point["itail"]
    for fm in AM_OFFSETS:
        tag = f"inj_am_{fm / 1e6:.0f}m"
        src = (f"* AM-PM check: {im * 1e3:.4g} mA peak at {fm / 1e6:.0f} MHz drawn from the common source\n"
               f"IINJ {cs_node} 0 DC 0 SIN(0 {im:.6g} {fm:.6g})\n")
        out.append((tag, deck(f"injection, common source at {fm / 1e6:.0f} MHz",
                              body + f"write {tag}.raw v(tankp) v(tankn)\n", params=params, extra=src),
                    [f"{tag}.raw"]))
    for df in TONE_OFFSETS:
        tag = f"inj_tone_{df / 1e6:.0f}m"
        it = tone_current(point, df)
        src = (f"* White check: a tone of {it * 1e6:.4g} uA peak across the tank at f_osc + {df / 1e6:.0f} MHz\n"
               f"ITONE TANKN TANKP DC 0 SIN(0 {it:.6g} {point['f_osc'] + df:.6g})\n")
        out.append((tag, deck(f"injection, tank tone at +{df / 1e6:.0f} MHz",
                              body + f"write {tag}.raw v(tankp) v(tankn)\n", params=params, extra=src),
                    [f"{tag}.raw"]))
    return out


def phase_fit(tc, fm=None, f_tone=None):
    """Least-squares fit of rising zero-crossing times t_k = t0 + k T + c k^2 + a sin(W t_k)
    + b cos(W t_k) (the quadratic takes the slow nodes' drift). W = 2 pi fm, or, with f_tone, the
    tone's offset from the carrier 2 pi |f_tone - 1/T|, refined with T. Returns (carrier frequency, the
    modulation frequency, the phase modulation's peak in rad, the fit residual's rms in rad)."""
    k = np.arange(len(tc), dtype=float)
    lin = np.vstack([np.ones_like(k), k, k ** 2]).T
    c = np.linalg.lstsq(lin, tc, rcond=None)[0]
    period = c[1]
    for _ in range(3):
        if f_tone is not None:
            fm = abs(f_tone - 1 / period)
        w = 2 * math.pi * fm
        a = np.hstack([lin, np.vstack([np.sin(w * tc), np.cos(w * tc)]).T])
        c = np.linalg.lstsq(a, tc, rcond=None)[0]
        period = c[1]
    w0 = 2 * math.pi / period
    resid = tc - a @ c
    return 1 / period, fm, w0 * math.hypot(c[3], c[4]), float(np.std(resid)) * w0


def figures(point, measure):
    """The injection figures: each measured conversion, the model's, and their ratio in dB.
    measure: benches/measure.py (its raw reader and steady-oscillation proof), with RUN set."""
    figs = {}

    def crossings(tag):
        _, t, vd = measure.tran(f"{tag}.raw")
        ok, late, peak = measure.steady_proof(t, vd, t[-1])
        if not ok:
            raise InjectError(f"{tag}: no steady oscillation at the end ({len(late)} crossings, peak {peak:.3f} V)")
        tc = measure.rising_crossings(t, vd)
        tc = tc[tc >= T_SETTLE]
        if len(tc) < 200:
            raise InjectError(f"{tag}: only {len(tc)} zero crossings after {T_SETTLE * 1e9:.0f} ns")
        return tc, measure.mean_peak(t, np.abs(vd), t[-1] - 20e-9, t[-1])

    im = AM_SHARE * point["itail"]
    model_ampm = point["dfdi"]
    for fm in AM_OFFSETS:
        tag = f"inj_am_{fm / 1e6:.0f}m"
        tc, _ = crossings(tag)
        _, _, beta, resid = phase_fit(tc, fm=fm)
        if resid > 0.2 * beta:
            raise InjectError(f"{tag}: fit residual {resid:.3g} rad against a modulation of {beta:.3g} rad")
        conv = beta * fm / im                                   # Hz per A
        figs[f"inj_ampm_{fm / 1e6:.0f}m_mhz_per_ma"] = conv / 1e9
        figs[f"inj_ampm_{fm / 1e6:.0f}m_db"] = 20 * math.log10(conv / model_ampm)
    figs["inj_ampm_model_mhz_per_ma"] = model_ampm / 1e9
    for df in TONE_OFFSETS:
        tag = f"inj_tone_{df / 1e6:.0f}m"
        it = tone_current(point, df)
        tc, amp = crossings(tag)
        f_car, off, beta, resid = phase_fit(tc, f_tone=point["f_osc"] + df)
        if resid > 0.2 * beta:
            raise InjectError(f"{tag}: fit residual {resid:.3g} rad against a modulation of {beta:.3g} rad")
        beta_model = it / (point["slope"] * point["amp"] * 2 * math.pi * off)
        figs[f"inj_white_{df / 1e6:.0f}m_offset_mhz"] = off / 1e6
        figs[f"inj_white_{df / 1e6:.0f}m_db"] = 20 * math.log10(beta / beta_model)
        figs[f"inj_white_{df / 1e6:.0f}m_amp_v"] = amp
        figs["inj_f_osc_ghz"] = f_car / 1e9
    # The rows' figures: the lower offset (20 MHz), nearest the specification's 1 MHz.
    figs["inj_ampm_db"] = figs[f"inj_ampm_{AM_OFFSETS[0] / 1e6:.0f}m_db"]
    figs["inj_white_db"] = figs[f"inj_white_{TONE_OFFSETS[0] / 1e6:.0f}m_db"]
    figs["inj_code"] = point["code"]
    figs["inj_vtune_v"] = point["vtune"]
    return figs
