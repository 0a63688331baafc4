#!/usr/bin/env python3
"""Figures of the Giltune mode benches (design review L7 and L8), from the waveforms in the run folder.

    python3 benches/modes.py bandstep     (the sign-off tool's `post`, in $SIGNOFF_DIR)
    python3 benches/modes.py encycle

The waveform helpers (raw files, zero crossings, mean peak, envelope, frequency) are those of
benches/measure.py, imported. As there, a run that is missing, a phase that is not proven oscillating
where it must be, or a figure that cannot be computed stops the script with an error, so that the run
fails: nothing is printed for it, and no old value stands.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402  (benches/measure.py: read_raw, vec, tran, crossings, peaks)

Missing = m.Missing

# Settled-window rules, benches/measure.py's (steady_proof): 20 ns of proven oscillation; settled when
# its mean peak is within a given share (5% for a start, as the startup bench; 2%, a fifth of the 10%
# resettling band, for a band step) of the 20 ns before it.
WINDOW = m.STEADY_WINDOW


def edges(t, v, level):
    """Times at which v crosses level, rising and falling (linear interpolation)."""
    s = v - level
    up = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    dn = np.nonzero((s[:-1] >= 0) & (s[1:] < 0))[0]

    def at(i):
        return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
    return at(up), at(dn)


def steady(t, vd, tend, what, settled):
    """Proves steady oscillation in the 20 ns before tend and that it is settled (its mean peak within
    `settled` of the 20 ns before); returns (mean peak, frequency over the last 20 periods, period)."""
    ok, late, peak = m.steady_proof(t, vd, tend)
    if not ok:
        raise Missing(f"{what}: no steady oscillation in the 20 ns before {tend * 1e9:.1f} ns "
                      f"({len(late)} rising zero crossings, differential peak {peak * 1e3:.1f} mV)")
    amp = m.mean_peak(t, np.abs(vd), tend - WINDOW, tend)
    prev = m.mean_peak(t, np.abs(vd), tend - 2 * WINDOW, tend - WINDOW)
    if abs(prev / amp - 1) > settled:
        raise Missing(f"{what}: amplitude not settled by {tend * 1e9:.1f} ns ({prev:.4f} V, then "
                      f"{amp:.4f} V)")
    sel = (t >= tend - WINDOW) & (t <= tend)
    f = m.frequency(t[sel], vd[sel])[0]
    return amp, f, (late[-1] - late[0]) / (len(late) - 1)


# ---------------------------------------------------------------- band step (L7)
# The bench's runs: raw file, the code before the first step (as BAND2, BAND1 levels), and the phases
# (name, the code a phase ends at); a phase runs from its step to the next step or the run's end.
BANDSTEP_RUNS = (
    ("up", (0, 1), (("up", "c4"), ("down", "c3back"))),     # 3 -> 4 -> 3 (250 ns at code 4)
    ("back", (1, 0), (("down_settled", "c3dc"),)),          # 4 (DC point, settled) -> 3
)


def bandstep_run(run, start, phases, tag, figs):
    """One band-step run: returns (least peak, longest resettling time; inf if the oscillation stops)."""
    raw, t, vd = m.tran(f"bandstep_{run}_{tag}.raw")
    b2, b1 = m.vec(raw, "band2"), m.vec(raw, "band1")
    half = 0.5 * max(b2.max(), b1.max())
    if (b2[0] > half, b1[0] > half) != tuple(bool(x) for x in start):
        raise Missing(f"{run}_{tag}: BAND does not start at the bench's code")
    # Each step starts at the first bit's 50% point; the skew is the falling bit's time after the rising
    # bit's (positive: the rising bits lead).
    e2, e1 = edges(t, b2, half), edges(t, b1, half)
    hi, lo = (e2, e1) if start[0] == 0 else (e1, e2)          # the bits that rise at the first step
    n = len(phases)
    if not (len(hi[0]) == len(lo[1]) == 1 and len(hi[1]) == len(lo[0]) == n - 1):
        raise Missing(f"{run}_{tag}: the band bits do not make the bench's {n} step(s)")
    steps = [min(hi[0][0], lo[1][0])] + ([min(hi[1][0], lo[0][0])] if n == 2 else [])
    figs[f"skew_{run}_{tag}_ps"] = (lo[1][0] - hi[0][0]) * 1e12
    code0 = "c3" if start == (0, 1) else "c4dc"
    a0, f0, p0 = steady(t, vd, steps[0], f"{run}_{tag}: before the first step", 0.02)
    figs[f"a_{code0}_{tag}_v"] = a0
    figs[f"f_{code0}_{tag}_ghz"] = f0 / 1e9
    amin_all, tset_all = np.inf, 0.0
    for k, (name, code) in enumerate(phases):
        ts = steps[k]
        te = steps[k + 1] if k + 1 < n else t[-1]
        what = f"{run}_{tag}: step {name} at {ts * 1e9:.1f} ns"
        # The least peak over each period after the step: a running peak of |vd| over one period of the
        # slower steady state (|vd| peaks twice a period, so a passage up to twice that period is still
        # covered; a tank that stops decays in it).
        sel = (t >= ts) & (t <= te)
        tc = m.rising_crossings(t[sel], vd[sel])
        gaps = np.diff(np.concatenate([[ts], tc, [te]]))
        # Stopped: a gap of more than three periods of the first state without a rising zero crossing.
        stopped = gaps.max() > 3 * p0
        a_new, f_new, p_new = (0.0, 0.0, 0.0) if stopped else steady(t, vd, te, what, 0.02)
        env = m.envelope(t, np.abs(vd), max(p0, p_new))
        amin = float(np.min(env[sel]))
        kmin = np.nonzero(sel)[0][np.argmin(env[sel])]
        figs[f"amin_{name}_{tag}_v"] = amin
        figs[f"tmin_{name}_{tag}_ns"] = (t[kmin] - ts) * 1e9
        amin_all = min(amin_all, amin)
        if stopped:
            # The oscillation stopped: the least peak says so and fails the binding row; no resettling
            # time or new steady state exists.
            print(f"modes.py: {what}: the oscillation stops (longest gap between rising zero crossings "
                  f"{gaps.max() * 1e9:.2f} ns, least peak {amin * 1e3:.1f} mV); no resettling time is "
                  "taken", file=sys.stderr)
            return amin_all, np.inf
        figs[f"a_{code}_{tag}_v"] = a_new
        figs[f"f_{code}_{tag}_ghz"] = f_new / 1e9
        # Resettling: from the step to the last time the amplitude is outside +-10% of the new steady
        # amplitude; the two settled windows must follow it inside the phase.
        out = np.nonzero(sel & (np.abs(env / a_new - 1) > 0.1))[0]
        tlast = t[out[-1]] if len(out) else ts
        if tlast > te - 2 * WINDOW:
            raise Missing(f"{what}: the amplitude resettles only {(tlast - ts) * 1e9:.1f} ns after the "
                          "step, inside the settled windows at the phase's end")
        figs[f"tset_{name}_{tag}_ns"] = (tlast - ts) * 1e9
        tset_all = max(tset_all, tlast - ts)
    if run == "up":
        # Back at code 3 after 250 ns at code 4: how far the frequency and amplitude still are from the
        # first code-3 state (the units' switch nodes settle to VMID slowly, through a subthreshold switch).
        figs[f"df_back_{tag}_mhz"] = (figs[f"f_c3back_{tag}_ghz"] - figs[f"f_c3_{tag}_ghz"]) * 1e3
        figs[f"da_back_{tag}_pct"] = (figs[f"a_c3back_{tag}_v"] / a0 - 1) * 100
    return amin_all, tset_all


def bench_bandstep():
    """BAND 3 -> 4 -> 3 and settled 4 -> 3 while oscillating, both bit orders (benches/bandstep.spice)."""
    figs = {}
    amin, tset = np.inf, 0.0
    for run, start, phases in BANDSTEP_RUNS:
        for tag in ("rf", "ff"):
            a, ts = bandstep_run(run, start, phases, tag, figs)
            amin, tset = min(amin, a), max(tset, ts)
    figs["amin_v"] = amin
    if np.isfinite(tset):
        figs["tset_ns"] = tset * 1e9
    return figs


# ---------------------------------------------------------------- EN cycling (L7, L8)
def restart(t, vd, ton, tend, tag, figs):
    """Restart time of one on-phase, read as benches/measure.py's startup bench reads start-up: EN's
    50% point to the first 90% point after the last time the amplitude was below 10% of its final
    value, the final value the mean peak of the phase's last 20 ns, proven oscillating and settled
    (5%). Without steady oscillation the phase's span after EN is printed, a lower bound. Returns the
    restart time and the window of whole periods for the on-current (None without oscillation)."""
    ok, late, peak = m.steady_proof(t, vd, tend)
    if not ok:
        print(f"modes.py: on-phase {tag}: no steady oscillation in its last 20 ns ({len(late)} rising "
              f"zero crossings, differential peak {peak * 1e3:.2f} mV); the restart time is at least "
              f"the phase's {(tend - ton) * 1e9:.1f} ns after EN", file=sys.stderr)
        figs[f"tr{tag}_ns"] = (tend - ton) * 1e9
        figs[f"peak{tag}_v"] = peak
        return tend - ton, None
    amp, f, period = steady(t, vd, tend, f"on-phase {tag}", 0.05)
    tr = m.rise_time(t, vd, ton, tend, amp, period, f"on-phase {tag}")
    figs[f"tr{tag}_ns"] = tr * 1e9
    figs[f"peak{tag}_v"] = amp
    figs[f"f{tag}_ghz"] = f / 1e9
    # The on-current's window: whole periods, from the first to the last rising zero crossing of the
    # last 20 ns (the supply current carries a large 2 f0 ripple).
    return tr, (late[0], late[-1])


def mean_current(t, i, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 10:
        raise Missing("too few points in a current window")
    return np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0])


def bench_encycle():
    """EN low (DC point), on, off, on again (benches/encycle.spice)."""
    raw, t, vd = m.tran("encycle.raw")
    en = m.vec(raw, "en")
    isup = -m.vec(raw, "i(vsup)")
    rise, fall = edges(t, en, 0.5 * en.max())
    if len(rise) != 2 or len(fall) != 1 or not rise[0] < fall[0] < rise[1]:
        raise Missing(f"EN does not go on, off and on again ({len(rise)} rises, {len(fall)} falls)")
    figs = {}
    # EN-low supply current: the DC point's (before the first rise) and after the first on-phase (the
    # last 20 ns before the second rise, settled against the 20 ns before it within 2%).
    pre = rise[0] - 0.1e-9
    i0 = mean_current(t, isup, 0, pre)
    i1 = mean_current(t, isup, rise[1] - 0.1e-9 - WINDOW, rise[1] - 0.1e-9)
    i1p = mean_current(t, isup, rise[1] - 0.1e-9 - 2 * WINDOW, rise[1] - 0.1e-9 - WINDOW)
    if abs(i1p / i1 - 1) > 0.02:
        raise Missing(f"the EN-low current is not settled before the second rise ({i1p * 1e3:.4f} mA, "
                      f"then {i1 * 1e3:.4f} mA)")
    figs["ioff0_ma"] = i0 * 1e3
    figs["ioff1_ma"] = i1 * 1e3
    figs["ioff_ma"] = max(i0, i1) * 1e3
    # The second start must be a start from the kick alone: what is left of the first on-phase's ring
    # (half the peak-to-peak of vd over the last 2 ns before EN rises, the kick's DC level taken out)
    # must lie far below the kick's seed at f0 (a few uV, design review R9).
    for k, tr in enumerate(rise, 1):
        sel = (t >= tr - 2e-9) & (t <= tr - 0.1e-9)
        ring = 0.5 * (vd[sel].max() - vd[sel].min())
        figs[f"ring_on{k}_uv"] = ring * 1e6
        if ring > 0.05e-6:
            raise Missing(f"{ring * 1e6:.3f} uV of ring are left before EN's rise {k}: the off-phase is "
                          "too short for a start from the kick alone")
    worst = 0.0
    for k, (ton, tend) in enumerate(((rise[0], fall[0]), (rise[1], t[-1])), 1):
        tr, win = restart(t, vd, ton, tend, str(k), figs)
        worst = max(worst, tr)
        if win:
            figs[f"ion{k}_ma"] = mean_current(t, isup, *win) * 1e3
    figs["tr_ns"] = worst * 1e9
    return figs


def main(argv):
    m.main(argv, {k[6:]: v for k, v in globals().items() if k.startswith("bench_")})


if __name__ == "__main__":
    main(sys.argv[1:])
