#!/usr/bin/env python3
"""Figures of the Giltune circuit benches, from the waveforms that a deck wrote into its run folder.

    python3 benches/measure.py BENCH          (the sign-off tool's `post`, in $SIGNOFF_DIR)

Each deck writes ngspice raw files (binary) named for its runs; this script reads them and prints the
bench's figures as `name = value`. A run that is missing, a waveform that does not oscillate or any
figure that cannot be computed stops the script with an error, so that the run fails: nothing is
printed for it, and no old value stands.
"""
import math
from collections import deque
import os
import re
import sys

import numpy as np

RUN = os.environ.get("SIGNOFF_DIR", ".")
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))


class Missing(Exception):
    pass


def fail(msg):
    print(f"measure.py: error: {msg}", file=sys.stderr)
    print(f"error: {msg}")
    sys.exit(1)


# ---------------------------------------------------------------- raw files
def read_raw(name):
    """Reads an ngspice binary raw file: returns {vector name (lower case): numpy array}."""
    path = os.path.join(RUN, name)
    if not os.path.exists(path):
        raise Missing(f"{name} was not written (the simulation failed)")
    with open(path, "rb") as f:
        data = f.read()
    head_end = data.find(b"Binary:\n")
    if head_end < 0:
        raise Missing(f"{name} is not a binary raw file")
    head = data[:head_end].decode("latin-1").splitlines()
    nvars = npts = None
    names, flags, in_vars = [], "", False
    for line in head:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            flags = line.split(":")[1].strip().lower()
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    body = data[head_end + len(b"Binary:\n"):]
    cplx = "complex" in flags
    width = nvars * (2 if cplx else 1)
    arr = np.frombuffer(body, dtype="<f8")
    npts = min(npts, arr.size // width)
    if npts < 2:
        raise Missing(f"{name} holds no points")
    arr = arr[: npts * width].reshape(npts, width)
    out = {}
    for k, n in enumerate(names):
        out[n] = arr[:, 2 * k] + 1j * arr[:, 2 * k + 1] if cplx else arr[:, k]
    if cplx:
        out[names[0]] = out[names[0]].real
    return out


def vec(raw, name):
    key = name.lower()
    if key in raw:
        return raw[key]
    if f"v({key})" in raw:
        return raw[f"v({key})"]
    raise Missing(f"vector {name} missing")


# ---------------------------------------------------------------- waveform figures
def rising_crossings(t, v, level=0.0):
    s = v - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def frequency(t, vd, periods=20):
    """Frequency from rising zero crossings of the differential tank voltage over the last periods."""
    tc = rising_crossings(t, vd)
    if len(tc) < periods + 1:
        raise Missing(f"only {len(tc)} zero crossings: no steady oscillation")
    tc = tc[-(periods + 1):]
    return periods / (tc[-1] - tc[0]), tc[0], tc[-1]


def window_pp(t, v, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 10:
        raise Missing("too few points in the measuring window")
    return v[sel].max() - v[sel].min()


def mean_peak(t, vd, t0, t1):
    """Mean of the positive peaks of vd (one a period) between t0 and t1."""
    sel = np.nonzero((t >= t0) & (t <= t1))[0]
    x = vd[sel]
    i = np.nonzero((x[1:-1] > x[:-2]) & (x[1:-1] >= x[2:]) & (x[1:-1] > 0))[0] + 1
    if len(i) < 5:
        raise Missing("no settled oscillation to take the mean peak from")
    return x[i].mean()


def envelope(t, x, period):
    """Largest x over the preceding period at each sample (a running peak detector)."""
    out = np.empty_like(x)
    q = deque()
    for i in range(len(x)):
        while q and x[q[-1]] <= x[i]:
            q.pop()
        q.append(i)
        while t[q[0]] < t[i] - period:
            q.popleft()
        out[i] = x[q[0]]
    return out


# Steady oscillation (review finding L1): in the window before a time tend, at least 20 rising zero
# crossings, the last within 2 ns of tend, and a differential peak of at least STEADY_FLOOR. A dead tank
# settles at its kick's DC level and would otherwise read as settled.
STEADY_WINDOW = 20e-9
STEADY_FLOOR = 0.2


def steady_proof(t, vd, tend):
    """(proven, the rising zero crossings in the window before tend, the largest |vd| there)."""
    tc = rising_crossings(t, vd)
    late = tc[(tc >= tend - STEADY_WINDOW) & (tc <= tend)]
    peak = float(np.max(np.abs(vd[(t >= tend - STEADY_WINDOW) & (t <= tend)])))
    return len(late) >= 20 and late[-1] >= tend - 2e-9 and peak >= STEADY_FLOOR, late, peak


def reach_90(t, vd, ton, tend, peak, period):
    """The first time after ton at which |vd| reaches 90% of peak, after the last time its envelope (the
    largest |vd| over one period) was below 10% of peak after ton, so that a kick transient or a false
    early swing does not count; None if it does not by tend."""
    sel = (t >= ton - period) & (t <= tend)
    ts, x = t[sel], np.abs(vd[sel])
    env = envelope(ts, x, period)
    low = np.nonzero((ts > ton) & (env < 0.1 * peak))[0]
    start = ts[low[-1]] if len(low) else ton
    early = np.nonzero((ts > start) & (x >= 0.9 * peak))[0]
    return ts[early[0]] if len(early) else None


def rise_time(t, vd, ton, tend, peak, period, what):
    """Start-up time (L1) from ton to reach_90 of the final peak. Raises if that point lies in the
    settled window."""
    t90 = reach_90(t, vd, ton, tend, peak, period)
    if t90 is None or t90 > tend - STEADY_WINDOW:
        raise Missing(f"{what}: the tank reaches 90% of its final amplitude only in the settled window")
    return t90 - ton


def resonance(f, z):
    """Frequency of the largest |Z| of a sampled sweep, refined by a parabola through three points."""
    m = np.abs(z)
    k = int(np.argmax(m))
    if k == 0 or k == len(m) - 1:
        raise Missing("the resonance lies outside the swept band")
    y0, y1, y2 = m[k - 1], m[k], m[k + 1]
    d = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    return f[k] + d * (f[k + 1] - f[k])


def tran(name):
    raw = read_raw(name)
    t = vec(raw, "time")
    return raw, t, vec(raw, "tankp") - vec(raw, "tankn")


# ---------------------------------------------------------------- benches
def bench_band():
    figs = {}
    f = {}
    margin = None
    for code in (0, 7):
        for vt in ("0.2", "1.6"):
            raw, t, vd = tran(f"band_c{code}_v{vt}.raw")
            f[(code, vt)] = frequency(t, vd)[0]
            figs[f"f_c{code}_v{vt.replace('.', 'p')}_ghz"] = f[(code, vt)] / 1e9
            # The varactors' p+ source and drain (VTUNE) against their n-well (VNW): the least reverse
            # bias over the whole run, DC point and oscillation (negative would be a forward bias).
            low = float(np.min(vec(raw, "xdut.vnw") - vec(raw, "vtune")))
            margin = low if margin is None else min(margin, low)
    figs["vnw_vtune_min_mv"] = margin * 1e3
    figs["fmin_ghz"] = min(f[(7, "0.2")], f[(7, "1.6")]) / 1e9
    figs["fmax_ghz"] = max(f[(0, "0.2")], f[(0, "1.6")]) / 1e9
    mono, kmax = 1, 0.0
    for code in (0, 7):
        curve = []
        for k in range(15):
            raw = read_raw(f"band_ac_c{code}_v{0.2 + 0.1 * k:.1f}.raw")
            curve.append(resonance(vec(raw, "frequency"), vec(raw, "tankp") - vec(raw, "tankn")))
        df = np.diff(curve)
        if not (np.all(df < 0) or np.all(df > 0)):
            mono = 0
        kmax = max(kmax, float(np.max(np.abs(df))) / 0.1 / 1e6)
        figs[f"ac_c{code}_top_ghz"] = max(curve) / 1e9
        figs[f"ac_c{code}_bottom_ghz"] = min(curve) / 1e9
        # Issue 4 case 3: the oscillating frequency against the small-signal resonance at each tuning
        # end; a large shift at one end means the varactor leaves its saturated region in oscillation.
        for vt, fac in (("0.2", curve[0]), ("1.6", curve[-1])):
            figs[f"ls_ss_c{code}_v{vt.replace('.', 'p')}_pct"] = 100 * (f[(code, vt)] / fac - 1)
    figs["tuning_monotonic"] = mono
    figs["kvco_max_mhz_per_v"] = kmax
    return figs


def bench_startup():
    figs = {}
    worst = 0.0
    aref = {}
    ten50 = 5e-9 + 50e-12
    for vt in ("0p2", "1p6"):
        raw, t, vd = tran(f"startup_c7_v{vt}.raw")
        pre = np.nonzero(t < 4.9e-9)[0]
        if len(pre) == 0:
            raise Missing("no point before EN rises")
        viref = vec(raw, "iref")[pre[-1]]
        vtail = vec(raw, "xdut.tailg")[pre[-1]]
        figs[f"viref_off_v{vt}_v"] = viref
        figs[f"vtailg_off_v{vt}_v"] = vtail
        if vt == "0p2":
            # the reference's filtered line, VBV and VMID at the EN-low point: what the power-up runs
            # (startup_powerup) are short of until they settle
            for name, key in BIAS_NODES:
                figs[f"{key}_off_v"] = vec(raw, name)[pre[-1]]
        # R13: with EN low the 20 uA reference must sit at a diode voltage, not parked at volts or ground.
        # The binding row reference_diode judges the bias bench's own figure of it; here a start-up from
        # such a point means nothing, so t90 is then not printed at all and the startup row fails
        # unmeasured.
        figs["viref_off_v"] = viref
        if not 0.3 < viref < 1.3:
            print(f"measure.py: V(IREF) = {viref:.3f} V with EN low is not a diode voltage (R13); "
                  "no start-up figure is taken", file=sys.stderr)
            return {k: v for k, v in figs.items() if k.startswith(("viref", "vtailg"))}
        tend = t[-1]
        # L1: prove steady oscillation before taking a final amplitude (steady_proof). Without it no
        # final amplitude exists: t90 is then printed as the run's span after EN, a lower bound, so
        # that the startup row fails measured.
        ok, late, peak = steady_proof(t, vd, tend)
        if not ok:
            print(f"measure.py: VTUNE {vt}: no steady oscillation in the last 20 ns ({len(late)} rising "
                  f"zero crossings, differential peak {peak * 1e3:.2f} mV); t90 is at least the run's "
                  f"{(tend - ten50) * 1e9:.1f} ns after EN", file=sys.stderr)
            figs[f"t90_v{vt}_ns"] = (tend - ten50) * 1e9
            figs[f"peak_v{vt}_v"] = peak
            worst = max(worst, tend - ten50)
            continue
        peak = mean_peak(t, np.abs(vd), tend - STEADY_WINDOW, tend)
        # The last 20 ns must be settled: the amplitude there within 5% of the 20 ns before it.
        prev = mean_peak(t, np.abs(vd), tend - 2 * STEADY_WINDOW, tend - STEADY_WINDOW)
        if abs(prev / peak - 1) > 0.05:
            raise Missing(f"oscillation not settled by the end of the run (VTUNE {vt})")
        period = (late[-1] - late[0]) / (len(late) - 1)
        t90 = rise_time(t, vd, ten50, tend, peak, period, f"VTUNE {vt}")
        figs[f"t90_v{vt}_ns"] = t90 * 1e9
        figs[f"peak_v{vt}_v"] = peak
        worst = max(worst, t90)
        aref[vt] = (peak, period)
    figs["t90_ns"] = worst * 1e9
    figs.update(startup_powerup(aref))
    return figs


PU_STEP_MAX = 12.5e-12
PU_JUDGED = 150e-9
BIAS_NODES = (("xdut.xbias.ng", "ng"), ("xdut.vbv", "vbv"), ("xdut.vmid", "vmid"))


def startup_powerup(aref):
    """The power-up runs (row startup_powerup): every node from 0 V, the supply, IREF, VTUNE and the
    static pins ramped with EN low, EN raised a wait after the ramp's end. t90_pu: EN's 50% point to
    reach_90 of the DC-point start's mean peak at the same VTUNE (aref). The deck stops a run 60 ns after
    EN once the tank is near that peak, else runs it past 150 ns after EN: a tank that never gets there
    then prints the run's span after EN, a lower bound, so that the row fails measured; so does a VTUNE end
    whose DC-point start gave no proven amplitude to hold it to. Where the deck did not run the power-up
    (its DC-point start did not oscillate) or a run stopped short of 150 ns holds no 90% point, t90_pu is
    not printed and the row fails unmeasured."""
    figs = {}
    worst = 0.0
    judged = 0
    for vt in ("0p2", "1p6"):
        if vt not in aref and not os.path.exists(os.path.join(RUN, f"startup_pu_c7_v{vt}.raw")):
            print(f"measure.py: power-up VTUNE {vt} not run (its DC-point start does not oscillate); "
                  "t90_pu is not measured", file=sys.stderr)
            continue
        raw, t, vd = tran(f"startup_pu_c7_v{vt}.raw")
        vdd, en = vec(raw, "vdd"), vec(raw, "en")
        vfin = vdd[-1]
        if not (abs(vfin / VDD - 1) < 1e-3 and vdd[0] < 1e-3 * vfin):
            raise Missing(f"power-up VTUNE {vt}: VDD runs from {vdd[0]:.3g} to {vfin:.4g} V, not from 0 to "
                          f"the corner's {VDD} V")
        t_up = t[np.nonzero(vdd >= 0.999 * vfin)[0][0]]
        rise = rising_crossings(t, en, 0.5 * vfin)
        if len(rise) == 0:
            raise Missing(f"power-up VTUNE {vt}: EN does not rise")
        ton = rise[0]
        if np.any(en[t < ton - 100e-12] > 0.01 * vfin) or ton < t_up:
            raise Missing(f"power-up VTUNE {vt}: EN is not low through the ramp until it rises")
        step = float(np.max(np.diff(t[t >= ton])))
        if step > PU_STEP_MAX:
            raise Missing(f"power-up VTUNE {vt}: a step of {step * 1e12:.1f} ps after EN (the step "
                          f"limiter holds it at {PU_STEP_MAX * 1e12:.1f} ps or less)")
        figs["pu_wait_us"] = (ton - t_up) * 1e6
        pre = np.nonzero(t < ton - 100e-12)[0][-1]
        for name, key in BIAS_NODES:
            figs[f"pu_{key}_v{vt}_v"] = vec(raw, name)[pre]
        tend = t[-1]
        span = tend - ton
        figs[f"pu_span_v{vt}_ns"] = span * 1e9
        if vt not in aref:
            print(f"measure.py: power-up VTUNE {vt}: the DC-point start gave no proven amplitude; t90_pu is "
                  f"at least the run's {span * 1e9:.1f} ns after EN", file=sys.stderr)
            figs[f"t90_pu_v{vt}_ns"] = span * 1e9
            worst, judged = max(worst, span), judged + 1
            continue
        peak, period = aref[vt]
        x = np.abs(vd)
        figs[f"pu_amp_end_v{vt}_pct"] = 100 * float(np.max(x[t > tend - 10e-9])) / peak
        t90 = reach_90(t, vd, ton, tend, peak, period)
        if t90 is None and span < PU_JUDGED:
            print(f"measure.py: power-up VTUNE {vt}: the run ends {span * 1e9:.1f} ns after EN with no 90% "
                  "point; t90_pu is not measured", file=sys.stderr)
            continue
        if t90 is None:
            print(f"measure.py: power-up VTUNE {vt}: the tank does not reach 90% of the DC-point start's "
                  f"{peak:.4f} V; t90_pu is at least the run's {span * 1e9:.1f} ns after EN", file=sys.stderr)
            t90 = tend
        figs[f"t90_pu_v{vt}_ns"] = (t90 - ton) * 1e9
        worst, judged = max(worst, t90 - ton), judged + 1
    if judged == 2:
        figs["t90_pu_ns"] = worst * 1e9
    return figs


def bench_gm():
    figs = {}
    least, where = math.inf, None
    for code in range(8):
        for vt in ("0.2", "1.6"):
            on = read_raw(f"gm_on_c{code}_v{vt}.raw")
            off = read_raw(f"gm_off_c{code}_v{vt}.raw")
            f = vec(on, "frequency")
            y_on = 1 / (vec(on, "tankp") - vec(on, "tankn"))
            y_off = 1 / (vec(off, "tankp") - vec(off, "tankn"))
            b = y_on.imag
            k = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
            if len(k) != 1:
                raise Missing(f"code {code} VTUNE {vt}: {len(k)} resonances of the biased tank in the sweep")
            k = k[0]
            a = -b[k] / (b[k + 1] - b[k])
            f0 = f[k] + a * (f[k + 1] - f[k])
            g_off = (1 - a) * y_off.real[k] + a * y_off.real[k + 1]
            g_on = (1 - a) * y_on.real[k] + a * y_on.real[k + 1]
            if g_off <= 0:
                raise Missing(f"code {code} VTUNE {vt}: tank loss {g_off} S is not positive")
            ratio = (g_off - g_on) / g_off
            tag = f"c{code}_v{vt.replace('.', 'p')}"
            figs[f"ratio_{tag}"] = ratio
            # The biased tank's resonance and loss at each point, for the schematic-against-extracted
            # table (L4): the loss is the whole tank's (coil, core, buffer gates, wires) with the tail off.
            figs[f"f0_{tag}_ghz"] = f0 / 1e9
            figs[f"loss_{tag}_ms"] = g_off * 1e3
            if ratio < least:
                least, where = ratio, (code, vt, f0, g_off, g_off - g_on)
    figs["ratio"] = least
    figs["worst_code"] = where[0]
    figs["worst_vtune_v"] = float(where[1])
    figs["worst_f_ghz"] = where[2] / 1e9
    figs["worst_loss_ms"] = where[3] * 1e3
    figs["worst_gneg_ms"] = where[4] * 1e3
    return figs


def bench_swing():
    figs = {}
    least = math.inf
    for run in ("c0_v0p2", "c7_v1p6"):
        raw, t, vd = tran(f"swing_{run}.raw")
        f, t0, t1 = frequency(t, vd)
        vout = vec(raw, "outp") - vec(raw, "outn")
        vpp = window_pp(t, vout, t0, t1)
        figs[f"vpp_{run}_mv"] = vpp * 1e3
        figs[f"f_{run}_ghz"] = f / 1e9
        least = min(least, vpp)
    figs["vpp_mv"] = least * 1e3
    return figs


def supply_power(raw, t, t0, t1):
    """Mean of V(VDD) x I(VSUP) from t0 to t1 (VSUP feeds the IP's VDD pin and the coil's centre tap,
    R4)."""
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 10:
        raise Missing("too few points in the power window")
    return -np.trapezoid(vec(raw, "vdd")[sel] * vec(raw, "i(vsup)")[sel], t[sel]) / (t[sel][-1] - t[sel][0])


def bench_power():
    raw, t, vd = tran("power_c4.raw")
    f, t0, t1 = frequency(t, vd)
    v = vec(raw, "vdd")
    sel = (t >= t0) & (t <= t1)
    p = supply_power(raw, t, t0, t1)
    # The core's current enters through the coil's centre tap (VCT, from VDD into the tap); the rest of
    # VSUP's current is the IP's VDD pin (buffer, bias, ctrl).
    p_core = np.trapezoid(v[sel] * vec(raw, "i(vct)")[sel], t[sel]) / (t[sel][-1] - t[sel][0])
    if not 0 < p_core < p:
        raise Missing(f"the core's power {p_core * 1e3:.3f} mW is not a part of the whole {p * 1e3:.3f} mW")
    return {"p_mw": p * 1e3, "f_ghz": f / 1e9, "i_ma": p / v[sel].mean() * 1e3,
            "p_core_mw": p_core * 1e3, "p_pin_mw": (p - p_core) * 1e3}


def bench_pushing():
    f = {}
    for tag in ("1v75", "1v85"):
        _, t, vd = tran(f"pushing_{tag}.raw")
        f[tag] = frequency(t, vd)[0]
    return {"f_1v75_ghz": f["1v75"] / 1e9, "f_1v85_ghz": f["1v85"] / 1e9,
            "mhz_per_v": abs(f["1v85"] - f["1v75"]) / 0.1 / 1e6}


# ---------------------------------------------------------------- peak terminal voltages
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$", re.I)


def flatten(path):
    """MOS devices of the deck as (instance path, d, g, s, b) with full node names."""
    lines, subckts, top = [], {}, []

    def read(p):
        with open(p) as fh:
            for raw in fh:
                raw = raw.rstrip("\n")
                if raw.startswith("+") and lines:
                    lines[-1] += " " + raw[1:]
                elif raw.lower().startswith(".include") and "/pdk" not in raw.lower():
                    inc = raw.split(None, 1)[1].strip().strip("'\"")
                    read(inc if os.path.isabs(inc) else os.path.join(os.path.dirname(p), inc))
                else:
                    lines.append(raw)
    read(path)
    cur = None
    for line in lines:
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        key = w[0].lower()
        if key == ".subckt":
            ports = [p.lower() for p in w[2:] if "=" not in p]
            cur = subckts.setdefault(w[1].lower(), (ports, []))
            del cur[1][:]
        elif key == ".ends":
            cur = None
        elif key.startswith("x"):
            (cur[1] if cur else top).append(w)
    devices = []

    def walk(insts, prefix, nodemap):
        for w in insts:
            args = [a for a in w[1:] if "=" not in a]
            model = args[-1].lower()
            nodes = [a.lower() for a in args[:-1]]
            name = prefix + w[0].lower()
            full = [nodemap.get(n, n if n == "0" else (prefix + n)) for n in nodes]
            if MOS.match(model):
                devices.append((name, model, *full[:4]))
            elif model in subckts:
                ports, body = subckts[model]
                walk(body, name + ".", dict(zip(ports, full)))

    walk(top, "", {})
    return devices


# Device classes of the peak-voltage table (datasheet), by instance path.
CLASSES = (("xdut.xcore.xpair_xmt", "tail"), ("xdut.xcore.xpair", "pair"), ("xdut.xcore.xvar", "varactor"),
           ("xdut.xcore.xbank", "bank"), ("xdut.xbuf.", "buffer"), ("xdut.xbias.", "bias"), ("xdut.xctrl.", "ctrl"))


def device_class(name):
    for prefix, cls in CLASSES:
        if name.startswith(prefix):
            return cls
    raise Missing(f"device {name} is in no class of the peak-voltage table")


def bench_peakv():
    devices = [d for d in flatten(os.path.join(RUN, "run.sp")) if d[0].startswith("xdut.")]
    if not devices:
        raise Missing("no MOS of the IP found in the deck")
    by_class = {cls: (0.0, None) for _, cls in CLASSES}
    best = (0.0, None)
    inrange = 0.0
    vgb = (0.0, None)
    vj = (0.0, None)
    nwf = (None, None)
    nwv = (None, None)
    for cond in ("c0_v0p2", "c0_v1p6", "c7_v0p2", "c7_v1p6", "c7_vvdd"):
        raw, t, vd = tran(f"peakv_{cond}.raw")
        _, t0, t1 = frequency(t, vd)
        sel = (t >= t0) & (t <= t1)

        def v(n):
            return np.zeros(sel.sum()) if n == "0" else vec(raw, n)[sel]
        for name, model, d, g, s, b in devices:
            vdn, vg, vs, vb = v(d), v(g), v(s), v(b)
            for pair, x in (("gs", vg - vs), ("gd", vg - vdn), ("ds", vdn - vs)):
                m = float(np.max(np.abs(x)))
                if m > best[0]:
                    best = (m, f"{name} |V{pair}| at {cond}")
                cls = device_class(name)
                if m > by_class[cls][0]:
                    by_class[cls] = (m, f"{name} |V{pair}| at {cond}")
                if cond != "c7_vvdd":
                    inrange = max(inrange, m)
            m = float(np.max(np.abs(vg - vb)))
            if m > vgb[0]:
                vgb = (m, f"{name} |Vgb| at {cond}")
            # Junction reverse bias: drain or source against bulk, the polarity of the device's diodes.
            sign = 1 if "nfet" in model else -1
            m = float(np.max(sign * np.concatenate([vdn - vb, vs - vb])))
            if m > vj[0]:
                vj = (m, f"{name} junction at {cond}")
            # Forward bias of a p+ diffusion over its n-well (every pfet: the varactors on VNW, whose
            # well is fed through the bias block's RC low-pass, among them): latch-up care (review M4).
            if "pfet" in model:
                m = float(np.max(np.concatenate([vdn - vb, vs - vb])))
                if nwf[0] is None or m > nwf[0]:
                    nwf = (m, f"{name} at {cond}")
                if name.startswith("xdut.xcore.xvar") and (nwv[0] is None or m > nwv[0]):
                    nwv = (m, f"{name} at {cond}")
    print(f"peakv: largest terminal voltage {best[0]:.3f} V: {best[1]}")
    print(f"peakv: largest gate-to-bulk {vgb[0]:.3f} V: {vgb[1]}")
    print(f"peakv: largest junction reverse bias {vj[0]:.3f} V: {vj[1]}")
    if nwf[1] is None or nwv[1] is None:
        raise Missing("no pfet of the IP, or no varactor row, in the deck")
    print(f"peakv: largest forward bias of a p+ diffusion over its n-well {nwf[0] * 1e3:.2f} mV: {nwf[1]}")
    print(f"peakv: the varactors' p+ (VTUNE) over their well (VNW): largest forward bias {nwv[0] * 1e3:.2f} mV: "
          f"{nwv[1]}")
    for cls, (m, where) in by_class.items():
        if where is None:
            raise Missing(f"no device of class {cls} in the deck")
        print(f"peakv: {cls}: {m:.3f} V: {where}")
    # vmax_v covers the five conditions; vmax_tuning_v leaves out VTUNE = VDD, the input out of range;
    # vmax_CLASS_v is each device class's largest |Vgs|, |Vgd| or |Vds| over the five conditions.
    figs = {"vmax_v": best[0], "vmax_tuning_v": inrange, "vgb_max_v": vgb[0], "vj_max_v": vj[0],
            "nwell_fwd_max_mv": nwf[0] * 1e3, "var_well_fwd_max_mv": nwv[0] * 1e3}
    figs.update({f"vmax_{cls}_v": m for cls, (m, _) in by_class.items()})
    return figs


def main(argv, benches=None):
    """Runs the bench named in argv and prints its figures; benches maps names to functions (default:
    this file's bench_ functions; benches/modes.py passes its own)."""
    if benches is None:
        benches = {k[6:]: v for k, v in globals().items() if k.startswith("bench_")}
    script = os.path.basename(sys.argv[0]) if sys.argv and sys.argv[0] else "measure.py"
    if len(argv) != 1 or argv[0] not in benches:
        fail(f"usage: {script} BENCH, one of {sorted(benches)}")
    try:
        figs = benches[argv[0]]()
    except Missing as e:
        fail(str(e))
    for k, v in figs.items():
        if not np.isfinite(v):
            fail(f"{k} is not a number")
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
