#!/usr/bin/env python3
"""Giltune model bench: the sign-off tool's command bench `model`, one corner a run.

    python3 model/bench.py        (from the project's root, with the sign-off tool's environment)

It simulates the IP at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the core from its
regrouped extraction, bias, buffer, ctrl and the coil from their netlists), in the fixture of the
circuit benches (benches/fixture.spice: coil leads' resistance, the 80 fF of route, the prescaler
load), then evaluates model/giltune_model.py and prints the figures as `name = value`:

  1. the coil: its three-port Z (P, N, CT) from three AC runs, as a scikit-rf network; Zd with the
     centre tap grounded, L_eff(f) and Q(f);
  2. the tank outside the coil at each band code 0..7 and VTUNE 0.20..1.60 V in 0.05 V steps: AC runs
     at the oscillator's bias point (tail on), 1.7 to 3.4 GHz; the small-signal resonance of each
     point, the tuning gain, the capacitance;
  3. the amplitude at each code from oscillator transients at both tuning ends (16 ns from a 0.1 V kick,
     settled from 6 ns, benches/measure.py's reading of the differential peak);
  4. the large-signal correction (L5): the tank driven by ideal sources (the coil taken out) at the
     simulated amplitude and the small-signal resonance, at each code at VTUNE 0.2, 0.9 and 1.6 V; the
     fundamental of the drive current gives the core's large-signal admittance, so the pair's and the
     varactors' capacitance at the simulated amplitude, the varactors averaged over their simulated gate
     swing. The model's frequency is where the coil path's and that admittance's susceptances cancel;
     nothing is taken from the transient it is checked against;
  5. band edges of all eight codes, and overlap (the specification's reading);
  6. phase noise at 1 MHz (a model estimate from .noise at the pair's bias point), worst over the codes
     and the 0.05 V tuning grid, the sum of four parts:
     - white current noise across the tank (coil, leads, core, pair, buffer: ngspice's input-referred
       current at the tank port), with the varactor's channel loss (acnqsmod = 1 on every varactor
       row, at each code's mid-step) added as 4kT G. The pair's noise at the bias point, where both
       devices conduct, is more than the switching pair's cycle-averaged noise: an upper bound;
     - the varactors' gate nodes' noise (bias resistors and VBV's generator, from .noise at the gates,
       split into each gate's own and the common part) through the simulated tuning gain, which bounds
       the gate's own gain (VTUNE also moves the channel's body bias). VTUNE comes from an ideal source:
       the IP adds no noise there; the density an integrator's VTUNE may carry is printed;
     - the tail's noise near 2 f0 (.noise at the common source) through the simulated share that
       reaches the pair (L6: an AC run through a 0 V probe between the pair's sources and the common
       source; the common-mode impedance 3 to 7 GHz is printed beside it), commutated onto the tank;
     - the tail's and the bias mirror's low-frequency noise through the simulated sensitivity of
       frequency to tail current (AM-PM: transients with the tail moved by +-10 % at code 0, at its
       tuning-gain peak and 0.2 V either side; the largest is applied at every point).
     Each poly resistor kind of the netlist is first checked to make 4kT Re(Z) in .noise;
  7. model_freq: the model against a transient of the extracted transistors at code 4, VTUNE 0.9 V
     (18 ns from a 0.1 V kick, the last 20 periods), and, for the project's stretch rows, at both tuning
     ends of codes 0 and 7 (there the model's drive amplitude comes from the very transient it is
     compared with; its capacitance does not);
  8. at tt only, for the datasheet: phase noise, power and the figure of merit at trims 0, 4 and 7 at
     trim 4's worst point, each trim with its own tank, white and tail noise, amplitude and AM-PM
     sensitivity at that point.

Everything runs in $SIGNOFF_DIR, one ngspice thread a run, two runs side by side. A failed simulation,
a missing raw file, a point without a single resonance or an oscillation that is not steady stops the
bench with an error and a non-zero exit: no figure is printed for it. The results are also written to
$SIGNOFF_DIR/model.json for the datasheet (docs/datasheet.py). `--no-sim` reads a run folder's files
again without simulating (while designing the model; the sign-off tool never passes it).
"""
import concurrent.futures as cf
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402  (raw reader and waveform figures of the circuit benches)
import giltune_model as gm  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")
measure.RUN = RUN
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))
TEMP = float(os.environ.get("SIGNOFF_TEMP", "nan"))
CORNER = os.environ.get("SIGNOFF_CORNER", "?")
WORKERS = 2

CODES = range(8)
VT_GRID = [round(0.2 + 0.05 * k, 2) for k in range(29)]   # 0.20 .. 1.60 V (R11)
VT_ENDS = (0.2, 1.6)
VT_LS = (0.2, 0.9, 1.6)                                    # driven (large-signal) points
AC_SWEEP = (35, 1.7e9, 3.4e9)                              # points, start, stop
OFFSET = 1e6                                               # Hz, the specification's offset
OFFSETS = [1e4 * 10 ** (k / 5) for k in range(16)]         # 10 kHz .. 10 MHz, 5 a decade
TAIL_STEP = 0.45e-3                                        # A, +-10 % of the tail for AM-PM


class BenchError(Exception):
    pass


def fail(msg):
    print(f"model: error: {msg}", file=sys.stderr)
    print(f"error: {msg}")
    sys.exit(1)


# ---------------------------------------------------------------- decks
def fixture_text():
    """The circuit benches' fixture with the cells left to $SIGNOFF_NETLIST: the top level's subckt
    (ip/giltune.spice without its .include lines) and benches/fixture.spice with its includes inlined."""
    top = [ln for ln in open(os.path.join(ROOT, "ip", "giltune.spice")) if not ln.lower().startswith(".include")]
    out = []

    def inline(path):
        for ln in open(path):
            low = ln.lower()
            if low.startswith(".include"):
                inc = ln.split(None, 1)[1].strip().strip("'\"")
                full = os.path.normpath(os.path.join(os.path.dirname(path), inc))
                if os.sep + "ip" + os.sep in full:
                    continue            # cells and the top level come from the netlist and above
                inline(full)
                continue
            out.append(ln if ln.endswith("\n") else ln + "\n")
    inline(os.path.join(ROOT, "benches", "fixture.spice"))
    return "".join(top) + "".join(out)


def deck(title, body, params="band=4 trim=4 vtune=0.9 en0=1 ten=1 vkick=0 ikick=0", extra="",
         options="sparse noopiter", netlist=None):
    return (f"Giltune model: {title}\n"
            f".include {HEADER}\n.include {netlist or NETLIST}\n"
            f".param {params} vsup={{vdd}} itx=0 amp=0 fd=2.4g\n"
            f"{fixture_text()}"
            f"* Test current at the pair's common source: AC for .noise and the tail's share, DC itx to\n"
            f"* move the tail current (AM-PM).\n"
            f"ICS {NODES['cs']} 0 DC {{itx}} AC 0\n"
            f"{extra}"
            f".options {options}\n"
            f".control\nset num_threads=1\nset filetype=binary\n{body}.endc\n.end\n")


def band_alters(code, vt):
    b = [(code >> k) & 1 for k in (2, 1, 0)]
    return (f"alter vb2 dc = {VDD * b[0]:.6g}\nalter vb1 dc = {VDD * b[1]:.6g}\nalter vb0 dc = {VDD * b[2]:.6g}\n"
            f"alter vtune dc = {vt:.6g}\n")


def run_deck(name, text, raws):
    """Runs one deck in $SIGNOFF_DIR; fails unless ngspice exits cleanly and wrote every raw file."""
    path = os.path.join(RUN, f"{name}.sp")
    with open(path, "w") as fh:
        fh.write(text)
    for r in raws:
        if os.path.exists(os.path.join(RUN, r)):
            os.remove(os.path.join(RUN, r))
    log = os.path.join(RUN, f"{name}.log")
    with open(log, "w") as fh:
        p = subprocess.run(["ngspice", "-b", path], cwd=RUN, stdout=fh, stderr=subprocess.STDOUT)
    text_log = open(log, errors="replace").read()
    bad = [ln for ln in text_log.splitlines()
           if re.search(r"\berror\b|singular|timestep too small|no convergence|not available", ln, re.I)]
    if p.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {p.returncode}: {bad[:3]} (see {log})")
    missing = [r for r in raws if not os.path.exists(os.path.join(RUN, r))]
    if missing:
        raise BenchError(f"{name}: no {missing[:3]} written (see {log})")
    return name


def run_all(jobs):
    if "--no-sim" in sys.argv:
        return
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        futs = [ex.submit(run_deck, *j) for j in jobs]
        for fu in futs:
            fu.result()


# ---------------------------------------------------------------- the netlist's nodes
def find_nodes():
    """The pair's common source and the varactors' gate nodes, read from the core's netlist (the
    extraction names them from the drawn labels)."""
    text = open(NETLIST).read()
    m = re.search(r"^\.subckt\s+core\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError("no core subcircuit in $SIGNOFF_NETLIST")
    cs = gp = gn = None
    for ln in m.group(0).splitlines():
        w = ln.split()
        if not w:
            continue
        name = w[0].lower()
        if re.match(r"x\w*pair\w*_xm1$", name):
            cs = w[3]
        if re.match(r"x\w*var\w*_xvp\d+$", name):
            gp = w[2]
        if re.match(r"x\w*var\w*_xvn\d+$", name):
            gn = w[2]
    if not (cs and gp and gn):
        raise BenchError("the core's netlist is not the regrouped extraction (no XPAIR_XM1 or XVAR_XVP/XVN rows)")
    return {"cs": f"xdut.xcore.{cs.lower()}", "gp": f"xdut.xcore.{gp.lower()}", "gn": f"xdut.xcore.{gn.lower()}"}


def probe_netlist():
    """A copy of the netlist with the pair's sources on a node of their own, joined to the common
    source by VPROBE_CS (0 V): reads the current that the pair carries. Written into the run folder."""
    cs = NODES["cs"].split(".")[-1]
    out, n, done = [], 0, False
    for ln in open(NETLIST):
        w = ln.split()
        if w and re.match(r"x\w*pair\w*_xm[12]$", w[0], re.I) and w[3].lower() == cs:
            w[3] = cs + "_probe"
            ln = " ".join(w) + "\n"
            n += 1
        if w and w[0].lower() == ".ends" and n == 2 and not done:
            out.append(f"VPROBE_CS {cs}_probe {cs} DC 0\n")
            done = True
        out.append(ln)
    if n != 2:
        raise BenchError("the pair's two devices were not found for the current probe")
    path = os.path.join(RUN, "cells_probe.spice")
    with open(path, "w") as fh:
        fh.writelines(out)
    return path


def lead_resistance():
    """The coil leads' series resistance (RTRP + RTRN of benches/core_wires.spice) at the corner."""
    total = 0.0
    for ln in open(os.path.join(ROOT, "benches", "core_wires.spice")):
        m = re.match(r"^(RTR[PN])\s+\S+\s+\S+\s+(\S+)\s+tc1=(\S+)", ln, re.I)
        if m:
            total += gm.series_r(float(m.group(2)), float(m.group(3)), TEMP)
    if total <= 0:
        raise BenchError("no RTRP/RTRN in benches/core_wires.spice")
    return total


def poly_resistors():
    """Each kind of res_high_po instance (model and length) in the netlist."""
    kinds = set()
    for ln in open(NETLIST):
        m = re.match(r"^x\S*\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_\w+)\s+(.*)$", ln.strip(), re.I)
        if m:
            lm = re.search(r"\bl=([\d.e+-]+)", m.group(2), re.I)
            wm = re.search(r"\bw=([\d.e+-]+)", m.group(2), re.I)
            kinds.add((m.group(1).lower(), lm.group(1) if lm else "1", wm.group(1) if wm else ""))
    return sorted(kinds)


# ---------------------------------------------------------------- noise vectors
MOS_PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")


def device_noise(raw, k=0):
    """{device path: output noise density (V^2/Hz)} at point k of a noise1 plot, device totals only."""
    out = {}
    for name, v in raw.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        rest = name[len("onoise"):].lstrip("._")
        if rest.endswith(("_1overf", "_thermal", "_shot")):
            continue
        if re.search(r"\.m[^.]*\.(%s)$" % "|".join(MOS_PARTS), rest):
            continue
        out[rest] = float(np.real(v[k])) ** 2
    return out


def group_of(dev):
    d = dev.lower()
    for key, grp in (("xcoil", "coil"), ("rtrp", "coil leads"), ("rtrn", "coil leads"), ("rgp", "pair gate poly"),
                     ("rgn", "pair gate poly"), ("xpair_xmt", "tail"), ("xpair", "pair"), ("xcore.xvar", "varactors"),
                     ("xcore.xbank", "bank"), ("xcore", "core poly resistors"), ("xbias", "bias"), ("xbuf", "buffer"),
                     ("xctrl", "ctrl"), ("xpre", "prescaler")):
        if key in d:
            return grp
    return "other"


def noise_split(raw, k=0):
    """Output noise density by block at point k, checked against ngspice's total."""
    dev = device_noise(raw, k)
    tot = float(np.real(raw["onoise_spectrum"][k])) ** 2
    s = sum(dev.values())
    if not math.isclose(s, tot, rel_tol=0.02):
        raise BenchError(f"device noise sums to {s:.4g} against the total {tot:.4g}: a source is not read")
    groups = {}
    for d, v in dev.items():
        groups[group_of(d)] = groups.get(group_of(d), 0.0) + v
    gain2 = tot / float(np.real(raw["inoise_spectrum"][k])) ** 2
    return groups, gain2


def tail_noise(raw):
    """The tail's current noise density (A^2/Hz) at each point of a .noise run at the common source
    whose input is the test current there: the tail's and the bias block's parts, input-referred (the
    pair's own noise circulates through its two devices and moves no tail current)."""
    out = []
    for k in range(len(measure.vec(raw, "frequency"))):
        grp, gain2 = noise_split(raw, k)
        out.append((grp.get("tail", 0) + grp.get("bias", 0)) / gain2)
    return np.array(out)


# ---------------------------------------------------------------- runs
def tran_amp_freq(name, periods=20):
    """Differential peak amplitude and frequency of a settled oscillator transient."""
    raw, t, vd = measure.tran(name)
    f, t0, t1 = measure.frequency(t, vd, periods)
    tend = t[-1]
    if t0 < 6e-9:
        raise BenchError(f"{name}: the frequency window starts before 6 ns")
    amp = measure.mean_peak(t, np.abs(vd), tend - 4e-9, tend)
    prev = measure.mean_peak(t, np.abs(vd), tend - 8e-9, tend - 4e-9)
    if amp < 0.2 or abs(prev / amp - 1) > 0.02:
        raise BenchError(f"{name}: no settled oscillation (peak {amp:.3f} V, {prev:.3f} V 4 ns before)")
    return amp, f


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(var):
            fail(f"{var} is not set: run through the sign-off tool")
    global NODES
    try:
        NODES = find_nodes()
        figs, data = model()
    except (BenchError, measure.Missing, ValueError) as e:
        fail(str(e))
    for k, v in figs.items():
        if not np.isfinite(v):
            fail(f"{k} is not a number")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    with open(os.path.join(RUN, "model.json"), "w") as fh:
        json.dump(data, fh, indent=1)


NODES = {}


def model():
    figs, data = {}, {"corner": CORNER, "vdd": VDD, "temp": TEMP}
    fa = f"ac lin {AC_SWEEP[0]} {AC_SWEEP[1]:.6g} {AC_SWEEP[2]:.6g}\n"

    # ---- phase 1: the coil, the tank grid, the noise runs, the oscillator transients
    jobs = []
    # The coil alone: 1 A into one port, the others open; the three port voltages are a column of Z.
    coil_body = "".join(f"alter i{p} ac = 1\nac lin 161 1.5g 3.5g\nwrite coil_{p}.raw v(p) v(n) v(ct)\n"
                        f"alter i{p} ac = 0\ndestroy all\n" for p in ("p", "n", "ct"))
    coil_deck = (f"Giltune model: the coil's three-port Z\n.include {HEADER}\n.include {NETLIST}\n"
                 "XCOIL P N CT coil\nIP 0 P DC 0 AC 0\nIN 0 N DC 0 AC 0\nICT 0 CT DC 0 AC 0\n"
                 "RDP P 0 1e12\nRDN N 0 1e12\nRDC CT 0 1e12\n"
                 f".control\nset num_threads=1\nset filetype=binary\n{coil_body}.endc\n.end\n")
    jobs.append(("coil", coil_deck, [f"coil_{p}.raw" for p in ("p", "n", "ct")]))
    # Poly resistors: each kind alone, its .noise against 4kT Re(Z) from an AC run.
    kinds = poly_resistors()
    if not kinds:
        raise BenchError("no poly resistor found in the netlist")
    rbody = ""
    for k, (mdl, ln, w) in enumerate(kinds):
        wpar = f" w={w}" if w else ""
        rbody += f"I{k} 0 r{k} DC 0 AC 0\nX{k} r{k} 0 0 {mdl} l={ln}{wpar}\n"
    rctl = "".join(f"alter i{k} ac = 1\nnoise v(r{k}) i{k} lin 1 1meg 1meg\nprint onoise_spectrum > res_{k}.txt\n"
                   f"destroy all\nac lin 1 1meg 1meg\nprint v(r{k}) > res_{k}_z.txt\nalter i{k} ac = 0\ndestroy all\n"
                   for k in range(len(kinds)))
    jobs.append(("poly", f"Giltune model: poly resistor noise\n.include {HEADER}\n{rbody}.options sparse\n"
                 f".control\nset num_threads=1\n{rctl}.endc\n.end\n", [f"res_{k}_z.txt" for k in range(len(kinds))]))
    # The tank grid, split in two runs.
    for half, codes in (("a", (0, 1, 2, 3)), ("b", (4, 5, 6, 7))):
        body, raws = "", []
        for c in codes:
            for vt in VT_GRID:
                body += band_alters(c, vt) + fa + f"write tank_c{c}_v{vt:.2f}.raw v(tankp) v(tankn)\ndestroy all\n"
                raws.append(f"tank_c{c}_v{vt:.2f}.raw")
        jobs.append((f"grid_{half}", deck("tank admittance grid", "alter ikick ac = 1\n" + body), raws))
    # Noise: white at the tank port (each code, three tuning points), the gates and the common source
    # at low offsets, the common source near 2 f0; the tail's share and the common-mode impedance (AC).
    nbody, nraws = "", []
    for c in CODES:
        for vt in VT_LS:
            nbody += (band_alters(c, vt) + "alter ikick ac = 1\nnoise v(tankp,tankn) ikick lin 3 2.0g 3.0g 1\n"
                      f"setplot noise1\nwrite noise_c{c}_v{vt:.2f}.raw all\ndestroy all\n")
            nraws.append(f"noise_c{c}_v{vt:.2f}.raw")
    lo, hi = OFFSETS[0], OFFSETS[-1]
    nbody += band_alters(0, 0.9)
    nbody += (f"noise v({NODES['gp']}) ikick dec 5 {lo:.6g} {hi:.6g} 1\nsetplot noise1\nwrite noise_gp.raw all\ndestroy all\n"
              f"noise v({NODES['gp']},{NODES['gn']}) ikick dec 5 {lo:.6g} {hi:.6g} 1\nsetplot noise1\n"
              "write noise_gd.raw all\ndestroy all\nalter ikick ac = 0\nalter ics ac = 1\n"
              f"noise v({NODES['cs']}) ics dec 5 {lo:.6g} {hi:.6g} 1\nsetplot noise1\nwrite noise_cs_lf.raw all\ndestroy all\n"
              f"noise v({NODES['cs']}) ics lin 15 3.6g 6.6g 1\nsetplot noise1\nwrite noise_cs_2f.raw all\ndestroy all\n"
              "alter ics ac = 0\n"
              "alter icmp ac = 1\nalter icmn ac = 1\nac lin 41 3g 7g\nwrite cm_z.raw v(tankp) v(tankn)\ndestroy all\n")
    nraws += ["noise_gp.raw", "noise_gd.raw", "noise_cs_lf.raw", "noise_cs_2f.raw", "cm_z.raw"]
    jobs.append(("noise", deck("noise densities at the bias point", nbody,
                               extra="ICMP 0 TANKP DC 0 AC 0\nICMN 0 TANKN DC 0 AC 0\n",
                               ), nraws))
    # The tail's share (L6): a copy of the netlist with a 0 V source between the pair's sources and the
    # common source (a current probe, nothing else changed); 1 A drawn from the common source, the
    # probe's current is the part that the pair carries.
    jobs.append(("tail_share", deck("the tail's share into the pair", band_alters(4, 0.9) + "alter ics ac = 1\n"
                                    "ac lin 15 3.6g 6.6g\nwrite tail_share.raw i(v.xdut.xcore.vprobe_cs)\ndestroy all\n"
                                    f"ac dec 5 {lo:.6g} {hi:.6g}\nwrite tail_share_lf.raw i(v.xdut.xcore.vprobe_cs)\n",
                                    netlist=probe_netlist()), ["tail_share.raw", "tail_share_lf.raw"]))
    # Oscillator transients: amplitude at both tuning ends of each code, and the checked point.
    for half, codes in (("a", (0, 1, 2, 3)), ("b", (4, 5, 6, 7))):
        body, raws = "", []
        for c in codes:
            for vt in VT_ENDS:
                body += (f"alterparam band={c}\nalterparam vtune={vt}\nreset\ntran 8p 16n 0 8p\n"
                         f"write osc_c{c}_v{vt:.2f}.raw v(tankp) v(tankn)\ndestroy all\n")
                raws.append(f"osc_c{c}_v{vt:.2f}.raw")
        if half == "b":
            body += ("alterparam band=4\nalterparam vtune=0.9\nreset\ntran 8p 18n 0 8p\n"
                     "write check_c4_v0.90.raw v(tankp) v(tankn)\ndestroy all\n")
            raws.append("check_c4_v0.90.raw")
        jobs.append((f"osc_{half}", deck("oscillator transients", "save v(tankp) v(tankn)\n" + body,
                                         params="band=0 trim=4 vtune=0.2 en0=1 ten=1 vkick=0 ikick=1m"), raws))
    run_all(jobs)

    # ---- the coil
    f_c = None
    z3 = []
    for p in ("p", "n", "ct"):
        r = measure.read_raw(f"coil_{p}.raw")
        f_c = measure.vec(r, "frequency")
        z3.append([measure.vec(r, n) for n in ("p", "n", "ct")])
    z3 = np.array(z3).transpose(2, 1, 0)          # [f, row (voltage), column (driven port)]
    net = gm.coil_network(f_c, z3)
    zd = gm.coil_zd(net)
    r_leads = lead_resistance()
    zpath = zd + r_leads
    for fq in (2.0e9, 2.4e9, 2.9e9):
        k = int(np.argmin(abs(f_c - fq)))
        figs[f"coil_leff_{fq / 1e9:.1f}g_nh".replace(".", "p")] = gm.l_eff(f_c, zd)[k] * 1e9
        figs[f"coil_q_{fq / 1e9:.1f}g".replace(".", "p")] = gm.q_of(zd)[k]
    figs["leads_mohm"] = r_leads * 1e3
    data["coil"] = {"f": f_c.tolist(), "leff_nh": (gm.l_eff(f_c, zd) * 1e9).tolist(), "q": gm.q_of(zd).tolist()}

    def y_coil(f):
        return 1 / (np.interp(f, f_c, zpath.real) + 1j * np.interp(f, f_c, zpath.imag))

    # ---- poly resistors: 4kT Re(Z) in .noise
    ratios = []
    for k, kind in enumerate(kinds):
        sv = read_print(f"res_{k}.txt", "onoise_spectrum") ** 2
        z = read_print(f"res_{k}_z.txt", f"v(r{k})")
        ratios.append(sv / gm.thermal_density(z, TEMP))
    data["poly_noise"] = [{"kind": f"{m} l={ln}", "ratio": r} for (m, ln, _), r in zip(kinds, ratios)]
    figs["poly_noise_ratio_min"] = min(ratios)
    figs["poly_noise_ratio_max"] = max(ratios)
    if not all(0.9 < r < 1.1 for r in ratios):
        raise BenchError(f"a poly resistor does not make 4kT Re(Z) in .noise: {data['poly_noise']}")

    # ---- the tank grid: small-signal resonance, capacitance, tuning gain
    grid = {}
    for c in CODES:
        for vt in VT_GRID:
            r = measure.read_raw(f"tank_c{c}_v{vt:.2f}.raw")
            f = measure.vec(r, "frequency")
            zt = measure.vec(r, "tankp") - measure.vec(r, "tankn")
            yx = gm.y_outside(zt, 1 / y_coil(f))
            btot = (1 / zt).imag
            f0 = gm.resonance(f, btot)
            grid[(c, vt)] = {"f": f, "yx": yx, "btot": btot, "f0": f0, "slope": gm.slope(f, btot, f0),
                             "c": float(np.interp(f0, f, gm.capacitance(f, yx))),
                             "g": float(np.interp(f0, f, yx.real))}
    kvco = {}
    for c in CODES:
        f0s = np.array([grid[(c, vt)]["f0"] for vt in VT_GRID])
        k = np.gradient(f0s, np.array(VT_GRID))
        for vt, kk in zip(VT_GRID, k):
            kvco[(c, vt)] = abs(kk)
    kmax = max(kvco.items(), key=lambda kv: kv[1])
    figs["kvco_max_mhz_per_v"] = kmax[1] / 1e6
    figs["kvco_max_code"] = kmax[0][0]
    figs["kvco_max_vtune_v"] = kmax[0][1]

    # ---- amplitudes (transients)
    amp, f_osc = {}, {}
    for c in CODES:
        for vt in VT_ENDS:
            amp[(c, vt)], f_osc[(c, vt)] = tran_amp_freq(f"osc_c{c}_v{vt:.2f}.raw", periods=16)
    a_check, f_check = tran_amp_freq("check_c4_v0.90.raw", periods=20)

    def amp_at(c, vt):
        return gm.amplitude_at(vt, VT_ENDS, [amp[(c, v)] for v in VT_ENDS])

    # ---- phase 2: driven transients (large signal), the varactor's channel loss, AM-PM
    jobs = []
    for half, codes in (("a", (0, 1, 2, 3)), ("b", (4, 5, 6, 7))):
        body, raws = "", []
        for c in codes:
            for vt in VT_LS:
                fd = grid[(c, vt)]["f0"]
                a = amp_at(c, vt)
                tstop = 3e-9 + 6 / fd
                body += (f"alterparam band={c}\nalterparam vtune={vt}\nalterparam amp={a:.6g}\nalterparam fd={fd:.6g}\n"
                         f"reset\ntran {1 / fd / 64:.4g} {tstop:.4g} 0 {1 / fd / 64:.4g}\n"
                         f"write drv_c{c}_v{vt:.2f}.raw i(vmp) v(tankp) v(tankn) v({NODES['gp']}) v({NODES['gn']})\n"
                         "destroy all\n")
                raws.append(f"drv_c{c}_v{vt:.2f}.raw")
        drive = ("* The drive: a floating source across the tank, the differential voltage a sine of the simulated\n"
                 "* amplitude at fd (ramped over 1 ns); the coil stays, so the common mode is the circuit's own.\n"
                 "* VMP reads the drive current into TANKP (out of TANKN).\n"
                 "BDRV DP TANKN V = {amp}*min(time/1n,1)*sin(2*pi*{fd}*time)\n"
                 "VMP DP TANKP DC 0\n")
        jobs.append((f"drv_{half}", deck("driven tank (large signal)", "save all\n" + body, extra=drive), raws))
    # The varactor's channel loss: acnqsmod = 1 on every varactor instance, at each code's mid-step
    # (its small-signal tuning-gain peak), against the same point quasi-static.
    vnames = [ln.split()[0].lower() for ln in open(NETLIST) if re.match(r"^x\w*var\w*_xv[pn]\d+\s", ln, re.I)]
    alters = "".join(f"alter @m.xdut.xcore.{n}.msky130_fd_pr__pfet_01v8[acnqsmod] = 1\n" for n in vnames)
    mid = {c: max(VT_GRID, key=lambda vt: kvco[(c, vt)]) for c in CODES}
    qbody, qraws = "alter ikick ac = 1\n", []
    for c in CODES:
        qbody += band_alters(c, mid[c]) + fa + f"write nqs0_c{c}.raw v(tankp) v(tankn)\ndestroy all\n"
        qraws.append(f"nqs0_c{c}.raw")
    qbody += alters
    for c in CODES:
        qbody += band_alters(c, mid[c]) + fa + f"write nqs1_c{c}.raw v(tankp) v(tankn)\ndestroy all\n"
        qraws.append(f"nqs1_c{c}.raw")
    jobs.append(("nqs", deck("varactor channel loss", qbody), qraws))
    # AM-PM: code 0 (the varactors' largest share) at its tuning-gain peak and 0.2 V either side, the
    # tail moved by +-10 % with a DC current at the common source.
    vpk = mid[0]
    am_pts = sorted({min(max(round(vpk + d, 2), 0.2), 1.6) for d in (-0.2, 0.0, 0.2)})
    body, raws = "", []
    for vt in am_pts:
        for sgn, tag in ((1, "up"), (-1, "dn")):
            body += (f"alterparam band=0\nalterparam vtune={vt}\nalterparam itx={sgn * TAIL_STEP:.6g}\nreset\n"
                     f"tran 8p 16n 0 8p\nwrite ampm_{tag}_v{vt:.2f}.raw v(tankp) v(tankn)\ndestroy all\n")
            raws.append(f"ampm_{tag}_v{vt:.2f}.raw")
    jobs.append(("ampm", deck("AM-PM: frequency against tail current", "save v(tankp) v(tankn)\n" + body,
                              params="band=0 trim=4 vtune=0.2 en0=1 ten=1 vkick=0 ikick=1m"), raws))
    run_all(jobs)

    # ---- large signal: the model's frequency at the driven points
    f_model, gate_swing, dc_ls, g_ls = {}, {}, {}, {}
    for c in CODES:
        for vt in VT_LS:
            g = grid[(c, vt)]
            fd = g["f0"]
            r = measure.read_raw(f"drv_c{c}_v{vt:.2f}.raw")
            t = measure.vec(r, "time")
            vd = measure.vec(r, "tankp") - measure.vec(r, "tankn")
            v1 = gm.fundamental(t, vd, fd, 4)
            y_tot = gm.fundamental(t, measure.vec(r, "i(vmp)"), fd, 4) / v1
            y_ls = y_tot - y_coil(fd)
            g_ls[(c, vt)] = y_tot.real
            a_drv = abs(v1)
            if abs(a_drv / amp_at(c, vt) - 1) > 0.02:
                raise BenchError(f"driven point c{c} v{vt}: drive amplitude {a_drv:.3f} V against {amp_at(c, vt):.3f} V")
            yss = np.interp(fd, g["f"], g["yx"].real) + 1j * np.interp(fd, g["f"], g["yx"].imag)
            dc = (y_ls.imag - yss.imag) / (2 * np.pi * fd)
            dc_ls[(c, vt)] = dc
            btot = g["btot"] + 2 * np.pi * g["f"] * dc
            f_model[(c, vt)] = gm.resonance(g["f"], btot)
            gsw = abs(gm.fundamental(t, measure.vec(r, NODES["gp"]), fd, 4))
            gate_swing[(c, vt)] = gsw
    # model_freq: code 4 at 0.9 V, and the ends of codes 0 and 7 (stretch)
    ferr = abs(f_model[(4, 0.9)] - f_check) / f_check * 100
    figs["ferr_pct"] = ferr
    figs["f_model_c4_v0p9_ghz"] = f_model[(4, 0.9)] / 1e9
    figs["f_tran_c4_v0p9_ghz"] = f_check / 1e9
    figs["f_ss_c4_v0p9_ghz"] = grid[(4, 0.9)]["f0"] / 1e9
    for c in (0, 7):
        for vt in VT_ENDS:
            tag = f"c{c}_v{vt:.1f}".replace(".", "p")
            figs[f"ferr_{tag}_pct"] = abs(f_model[(c, vt)] - f_osc[(c, vt)]) / f_osc[(c, vt)] * 100
    figs["ferr_ends_pct"] = max(figs[f"ferr_c{c}_v{v}_pct"] for c in (0, 7) for v in ("0p2", "1p6"))
    figs["dc_ls_c4_v0p9_ff"] = dc_ls[(4, 0.9)] * 1e15
    figs["gate_swing_c4_v0p9_v"] = gate_swing[(4, 0.9)]
    figs["amp_c4_v0p9_v"] = amp_at(4, 0.9)

    # ---- bands and overlap (large signal at the tuning ends)
    bands = []
    for c in CODES:
        e = [f_model[(c, vt)] for vt in VT_ENDS]
        bands.append((min(e), max(e)))
        figs[f"band_c{c}_bottom_ghz"] = min(e) / 1e9
        figs[f"band_c{c}_top_ghz"] = max(e) / 1e9
    least, kworst, shares = gm.overlap(bands)
    figs["overlap_pct"] = least * 100
    figs["overlap_worst_pair"] = kworst
    figs["fmin_ghz"] = bands[7][0] / 1e9
    figs["fmax_ghz"] = bands[0][1] / 1e9

    # ---- the varactor's channel loss at mid-step
    g_nqs = {}
    for c in CODES:
        ys = []
        for tag in ("nqs0", "nqs1"):
            r = measure.read_raw(f"{tag}_c{c}.raw")
            f = measure.vec(r, "frequency")
            zt = measure.vec(r, "tankp") - measure.vec(r, "tankn")
            yx = gm.y_outside(zt, 1 / y_coil(f))
            ys.append(np.interp(grid[(c, mid[c])]["f0"], f, yx.real))
        g_nqs[c] = max(ys[1] - ys[0], 0.0)
    figs["g_nqs_max_us"] = max(g_nqs.values()) * 1e6

    # ---- AM-PM sensitivity
    dfdi = 0.0
    for vt in am_pts:
        fu = tran_amp_freq(f"ampm_up_v{vt:.2f}.raw", periods=16)[1]
        fdn = tran_amp_freq(f"ampm_dn_v{vt:.2f}.raw", periods=16)[1]
        dfdi = max(dfdi, abs(fu - fdn) / (2 * TAIL_STEP))
    figs["dfdi_mhz_per_ma"] = dfdi / 1e9

    # ---- noise densities
    kT4 = 4 * gm.K_BOLTZMANN * (TEMP + 273.15)
    white = {}
    split_tank = {}
    for c in CODES:
        for vt in VT_LS:
            r = measure.read_raw(f"noise_c{c}_v{vt:.2f}.raw")
            fn = measure.vec(r, "frequency")
            s_in = np.abs(measure.vec(r, "inoise_spectrum")) ** 2
            white[(c, vt)] = (fn, s_in)
            if vt == 0.9:
                k = 1
                grp, gain2 = noise_split(r, k)
                split_tank[c] = {g: v / gain2 for g, v in grp.items()}
    rgp = measure.read_raw("noise_gp.raw")
    rgd = measure.read_raw("noise_gd.raw")
    rcs = measure.read_raw("noise_cs_lf.raw")
    rc2 = measure.read_raw("noise_cs_2f.raw")
    fo = measure.vec(rgp, "frequency")
    s_own, s_common = [], []
    for k in range(len(fo)):
        grp, _ = noise_split(rgp, k)
        gd, _ = noise_split(rgd, k)
        # Each gate's own noise: half the difference of the two gates (the common part cancels);
        # the common part: the rest of one gate's noise.
        own = sum(gd.values()) / 2
        s_own.append(own)
        s_common.append(max(sum(grp.values()) - own, 0.0))
    s_own, s_common = np.array(s_own), np.array(s_common)
    s_tail_lf = tail_noise(rcs)
    f2 = measure.vec(rc2, "frequency")
    s_tail_2f = tail_noise(rc2)
    probe = "i(v.xdut.xcore.vprobe_cs)"                  # the test current is 1 A
    rts = measure.read_raw("tail_share.raw")
    ft = measure.vec(rts, "frequency")
    h_tail = np.abs(measure.vec(rts, probe))
    figs["tail_share_2f0"] = float(np.interp(2 * grid[(4, 0.9)]["f0"], ft, h_tail))
    rtl = measure.read_raw("tail_share_lf.raw")
    figs["tail_share_1mhz"] = float(np.interp(OFFSET, measure.vec(rtl, "frequency"), np.abs(measure.vec(rtl, probe))))
    rcm = measure.read_raw("cm_z.raw")
    fcm = measure.vec(rcm, "frequency")
    zcm = (measure.vec(rcm, "tankp") + measure.vec(rcm, "tankn")) / 2 / 2
    kpk = int(np.argmax(np.abs(zcm)))
    figs["zcm_peak_ghz"] = fcm[kpk] / 1e9
    figs["zcm_peak_ohm"] = abs(zcm[kpk])

    lf = {"f": fo, "own": s_own, "common": s_common, "tail": s_tail_lf}

    # ---- phase noise over the grid
    best = None
    pn_grid = {}
    point = {}
    for c in CODES:
        for vt in VT_GRID:
            g = grid[(c, vt)]
            f0 = g["f0"]
            fn_lo = [white[(c, v)] for v in VT_LS]
            s_w = float(np.interp(vt, VT_LS, [np.interp(f0, fn, s) for fn, s in fn_lo])) + kT4 * g_nqs[c]
            pt = {"s_w": s_w, "slope": g["slope"], "amp": amp_at(c, vt), "kvco": kvco[(c, vt)],
                  "h2": float(np.interp(2 * f0, ft, h_tail)), "s2": float(np.interp(2 * f0, f2, s_tail_2f)),
                  "dfdi": dfdi}
            total = gm.db(sum(pn_parts(pt, lf, OFFSET).values()))
            pn_grid[(c, vt)] = total
            point[(c, vt)] = pt
            if best is None or total > best[0]:
                best = (total, c, vt)
    figs["pn_dbc"] = best[0]
    figs["pn_worst_code"] = best[1]
    figs["pn_worst_vtune_v"] = best[2]
    pw = point[(best[1], best[2])]
    for k, v in pn_parts(pw, lf, OFFSET).items():
        figs[f"pn_{k}_dbc"] = gm.db(v)
    figs["pn_c4_v0p9_dbc"] = pn_grid[(4, 0.9)]
    # VTUNE's path: the benches drive VTUNE from an ideal source, so the IP adds nothing there; an
    # integrator's VTUNE noise acts through the whole tuning gain. The density that alone would give
    # -120 dBc/Hz at 1 MHz where the gain peaks: L = K^2 S_v / (2 df^2).
    figs["vtune_noise_for_m120_nv_rthz"] = math.sqrt(2 * OFFSET ** 2 * 1e-12) / kmax[1] * 1e9
    print("model: phase noise is a model estimate from .noise at the pair's bias point; worst at band code "
          f"{best[1]}, VTUNE {best[2]:.2f} V: {best[0]:.1f} dBc/Hz at 1 MHz", file=sys.stderr)

    # ---- at tt: phase noise and power at trims 0, 4 and 7 at the worst point of trim 4 (datasheet)
    if CORNER == "tt":
        data["trims"] = trims(best[1], best[2], lf, g_nqs[best[1]], ft, h_tail, figs)

    # ---- data for the datasheet
    data["tuning"] = {str(c): {"vtune": VT_GRID, "f_ss_ghz": [grid[(c, v)]["f0"] / 1e9 for v in VT_GRID],
                               "f_model_ghz": {f"{v:.2f}": f_model[(c, v)] / 1e9 for v in VT_LS},
                               "pn_dbc": [pn_grid[(c, v)] for v in VT_GRID],
                               "kvco_mhz_per_v": [kvco[(c, v)] / 1e6 for v in VT_GRID]} for c in CODES}
    data["pn_offset"] = {"code": best[1], "vtune": best[2], "offset_hz": OFFSETS,
                         "parts_dbc": {k: [gm.db(pn_parts(pw, lf, df)[k]) for df in OFFSETS]
                                       for k in ("white", "gates", "tail_2f0", "am_pm")},
                         "total_dbc": [gm.db(sum(pn_parts(pw, lf, df).values())) for df in OFFSETS]}
    p4 = point[(4, 0.9)]
    data["pn_offset_c4"] = {"offset_hz": OFFSETS,
                            "total_dbc": [gm.db(sum(pn_parts(p4, lf, df).values())) for df in OFFSETS]}
    data["white_split_c4_v0p9"] = split_tank[4]
    data["amplitude_v"] = {f"{c}_{vt}": amp[(c, vt)] for c in CODES for vt in VT_ENDS}
    data["figures"] = figs
    data["check"] = {"f_tran_c4_v0p9_ghz": f_check / 1e9, "a_tran_c4_v0p9_v": a_check,
                     "f_tran_ends_ghz": {f"{c}_{vt}": f_osc[(c, vt)] / 1e9 for c in (0, 7) for vt in VT_ENDS}}
    data["zcm"] = {"f_ghz": (fcm / 1e9).tolist(), "ohm": np.abs(zcm).tolist()}
    return figs, data


def at_offset(f, x, df):
    """A noise density sampled on a log grid of offsets, interpolated log-log at df."""
    return float(np.exp(np.interp(np.log(df), np.log(f), np.log(x))))


def pn_parts(pt, lf, df):
    """The four parts of the phase noise (linear, 1/Hz) at offset df of one point: white current noise
    across the tank, the gates' noise through the tuning gain, the tail's 2 f0 noise, AM-PM."""
    return {"white": gm.pn_white(pt["s_w"], pt["slope"], pt["amp"], df),
            "gates": gm.pn_fm(gm.s_f_gates(pt["kvco"], at_offset(lf["f"], lf["own"], df),
                                           at_offset(lf["f"], lf["common"], df)), df),
            "tail_2f0": gm.pn_white(gm.s_i_tail_2f0(pt["s2"], pt["h2"]), pt["slope"], pt["amp"], df),
            "am_pm": gm.pn_am_pm(at_offset(lf["f"], lf["tail"], df), pt["dfdi"], df)}


def trims(c, vt, lf, g_nqs, ft, h_tail, figs):
    """Phase noise and power at trims 0, 4 and 7 at one point (code c, VTUNE vt), at tt: each trim's
    own small-signal tank, white and tail noise, amplitude, power and AM-PM sensitivity; the gates'
    noise and the tail's share as at trim 4. Power: V(VDD) x I(VSUP) over the transient's last periods
    (the IP's pin and the coil's centre tap, R4)."""
    kT4 = 4 * gm.K_BOLTZMANN * (TEMP + 273.15)
    fa = f"ac lin {AC_SWEEP[0]} {AC_SWEEP[1]:.6g} {AC_SWEEP[2]:.6g}\n"
    jobs = []
    for t in (0, 4, 7):
        step = 0.1 * 0.45e-3 * (6 + t)
        body = f"alter ikick ac = 1\n{fa}write trim{t}_ac.raw v(tankp) v(tankn)\ndestroy all\n"
        for tag, dv in (("lo", -0.05), ("hi", 0.05)):
            body += f"alter vtune dc = {vt + dv:.4g}\n{fa}write trim{t}_ac_{tag}.raw v(tankp) v(tankn)\ndestroy all\n"
        body += (f"alter vtune dc = {vt:.4g}\nnoise v(tankp,tankn) ikick lin 3 2.0g 3.0g 1\nsetplot noise1\n"
                 f"write trim{t}_noise.raw all\ndestroy all\nalter ikick ac = 0\nalter ics ac = 1\n"
                 f"noise v({NODES['cs']}) ics dec 5 {OFFSETS[0]:.6g} {OFFSETS[-1]:.6g} 1\nsetplot noise1\n"
                 f"write trim{t}_cs_lf.raw all\n"
                 f"destroy all\nnoise v({NODES['cs']}) ics lin 15 3.6g 6.6g 1\nsetplot noise1\n"
                 f"write trim{t}_cs_2f.raw all\ndestroy all\nalter ics ac = 0\n")
        for tag, itx in (("0", 0.0), ("up", step), ("dn", -step)):
            body += (f"alterparam itx={itx:.6g}\nreset\nsave v(tankp) v(tankn) v(vdd) i(vsup)\ntran 8p 16n 0 8p\n"
                     f"write trim{t}_osc_{tag}.raw v(tankp) v(tankn) v(vdd) i(vsup)\ndestroy all\n")
        raws = [f"trim{t}_{x}.raw" for x in ("ac", "ac_lo", "ac_hi", "noise", "cs_lf", "cs_2f", "osc_0", "osc_up", "osc_dn")]
        jobs.append((f"trim{t}", deck(f"trim {t}", body, params=f"band={c} trim={t} vtune={vt} en0=1 ten=1 vkick=0 ikick=1m"),
                     raws))
    run_all(jobs)
    out = {}
    for t in (0, 4, 7):
        step = 0.1 * 0.45e-3 * (6 + t)
        f0s, slope = [], None
        for tag in ("ac_lo", "ac", "ac_hi"):
            r = measure.read_raw(f"trim{t}_{tag}.raw")
            f = measure.vec(r, "frequency")
            b = (1 / (measure.vec(r, "tankp") - measure.vec(r, "tankn"))).imag
            f0s.append(gm.resonance(f, b))
            if tag == "ac":
                slope = gm.slope(f, b, f0s[-1])
        f0 = f0s[1]
        kv = abs(f0s[2] - f0s[0]) / 0.1
        rn = measure.read_raw(f"trim{t}_noise.raw")
        s_w = float(np.interp(f0, measure.vec(rn, "frequency"), np.abs(measure.vec(rn, "inoise_spectrum")) ** 2))
        s_w += kT4 * g_nqs
        s_lf = tail_noise(measure.read_raw(f"trim{t}_cs_lf.raw"))
        r2 = measure.read_raw(f"trim{t}_cs_2f.raw")
        f2 = measure.vec(r2, "frequency")
        s2 = tail_noise(r2)
        amp, fosc = tran_amp_freq(f"trim{t}_osc_0.raw", periods=16)
        fu = tran_amp_freq(f"trim{t}_osc_up.raw", periods=16)[1]
        fd = tran_amp_freq(f"trim{t}_osc_dn.raw", periods=16)[1]
        raw, tt_, vd = measure.tran(f"trim{t}_osc_0.raw")
        _, t0, t1 = measure.frequency(tt_, vd, 16)
        p = measure.supply_power(raw, tt_, t0, t1)
        pt = {"s_w": s_w, "slope": slope, "amp": amp, "kvco": kv, "h2": float(np.interp(2 * f0, ft, h_tail)),
              "s2": float(np.interp(2 * f0, f2, s2)), "dfdi": abs(fu - fd) / (2 * step)}
        lf_t = dict(lf, tail=s_lf)     # the tail's low-frequency noise at this trim (same offsets)
        parts = pn_parts(pt, lf_t, OFFSET)
        pn = gm.db(sum(parts.values()))
        fom = pn - 20 * math.log10(fosc / OFFSET) + 10 * math.log10(p / 1e-3)
        out[str(t)] = {"pn_dbc": pn, "p_mw": p * 1e3, "f_ghz": fosc / 1e9, "amp_v": amp, "fom_dbc": fom,
                       "parts_dbc": {k: gm.db(v) for k, v in parts.items()}}
        figs[f"trim{t}_pn_dbc"] = pn
        figs[f"trim{t}_p_mw"] = p * 1e3
        figs[f"trim{t}_fom_dbc"] = fom
    return out


def read_print(name, vector):
    """A value from an ngspice `print ... > file` listing ('name = value')."""
    path = os.path.join(RUN, name)
    if not os.path.exists(path):
        raise BenchError(f"{name} was not written")
    for ln in open(path):
        m = re.match(r"^\s*%s\s*=\s*([-+\d.eE]+)(?:,\s*([-+\d.eE]+))?" % re.escape(vector), ln)
        if m:
            return float(m.group(1))
    raise BenchError(f"{vector} not found in {name}")


if __name__ == "__main__":
    main()
