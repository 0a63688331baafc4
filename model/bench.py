#!/usr/bin/env python3
"""Giltune model bench: the sign-off tool's command bench `model`, one corner a run.

    python3 model/bench.py        (from the project's root, with the sign-off tool's environment)

It simulates the IP at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the core from its
regrouped extraction, bias, buffer, ctrl and the coil from their netlists), in the fixture of the
circuit benches (benches/fixture.spice: coil leads' resistance, the pair's gate loss, the 80 fF of
route, the prescaler load), then evaluates model/giltune_model.py and prints the figures as
`name = value`. The bench reads in the order of the estimate, one function a phase:

  1. coil: its three-port Z (P, N, CT) from three AC runs, as a scikit-rf network; Zd with the centre tap
     grounded, L_eff(f) and Q(f);
  2. tank grid: the tank outside the coil at each band code 0..7 and VTUNE 0.20..1.60 V in 0.05 V steps,
     AC runs at the oscillator's bias point (tail on), 1.7 to 3.4 GHz: each point's small-signal
     resonance, tuning gain and capacitance, and the varactor gate's share of the tank's swing;
  3. amplitudes: oscillator transients at both tuning ends of each code (16 ns from a 0.1 V kick,
     settled from 6 ns, benches/measure.py's reading of the differential peak);
  4. large signal (L5): the tank driven by an ideal source at the simulated amplitude and the
     small-signal resonance, at each code at VTUNE 0.2, 0.9 and 1.6 V; the fundamental of the drive
     current gives the core's large-signal admittance. The model's frequency is where the coil path's
     and that admittance's susceptances cancel; nothing is taken from the transient it is checked
     against;
  5. bands and overlap (the specification's reading);
  6. noise densities at the pair's bias point (.noise): white current noise across the tank (coil,
     leads, core, pair, buffer: the input-referred current at the tank port), with the varactor's
     channel loss (acnqsmod = 1 at each code's mid-step) added as 4kT G; the varactors' gate nodes'
     noise (own and common parts); the tail's noise at low offsets and near 2 f0, and the share of the
     latter that reaches the pair (L6). The pair's gate resistance sits in series with each pair gate
     in these runs (not as the circuit benches' shunt), so its noise 4kT Rg gm^2 is counted. Each poly
     resistor kind of the netlist is first checked to make 4kT Re(Z) in .noise;
  7. AM-PM (review finding M1): the tail's sensitivity df/dI at every point of the grid, the sum of
     - the varactor branch's part: the describing function of the coupling MIM and the gate node's
       charge-conserving capacitance (giltune_model.varactor_branch) over the gate's own C-V, measured
       at every grid VTUNE with the gate's DC moved by -0.6..0.6 V, driven by the tank's waveform
       (fundamental and common-mode second harmonic) at the tail current +-10 %;
     - the rest (the pair's capacitance, the harmonics' share, the pair's response to the common mode
       that the varactors' own second harmonic makes): +-10 % tail transients (12 ns from a 1.2 V
       kick) at three VTUNE of each code (both ends and the tuning-gain peak) less the varactor part
       there, carried over the range as a + b VTUNE + rho Re(q2), q2 the varactor branch's
       second-harmonic charge at each point.
     The varactor part is checked against the branch's charge read from the same transients, and the
     sum against direct +-10 % transients at points that were not fitted (code 0 at low VTUNE among
     them); both are printed;
  8. phase noise at 1 MHz (a model estimate from .noise at the pair's bias point), worst over the codes
     and the grid, the sum of four parts (white, the gates through the tuning gain, the tail's 2 f0
     through the pair's commutation, the tail's low-frequency noise through AM-PM); the worst point's
     inputs are kept in one dict for a later check;
  8b. the supply's path (review M4): |df/dVDD| at 1 MHz at every grid point, bounded by the static
     shift of the small-signal resonance with VSUP plus the tuning gain times the varactor gates' share
     of VDD above their corner (an AC run from VSUP); the supply noise density that keeps the supply's
     term 6 dB under the rest at every grid point, and the phase noise with it (supply_term);
  9. model_freq: the model against a transient of the extracted transistors at code 4, VTUNE 0.9 V
     (18 ns from a 0.1 V kick, the last 20 periods), and, for the project's stretch rows, at both tuning
     ends of codes 0 and 7 (there the model's drive amplitude comes from the very transient it is
     compared with; its capacitance does not);
 10. trims, at tt only, for the datasheet: phase noise, power and the figure of merit at trims 0, 4 and 7
     at trim 4's worst point; trim 4 is that point of the grid; trims 0 and 7 have their own tank,
     white and tail noise, amplitude and power there and the same AM-PM model (varactor part and rest
     from their own +-10 % transients at the code's three fitting points); and the figure of merit
     with the row's figure (fom_dbc: the worst point's phase noise and frequency, trim 4's power);
 11. the injection check (review M2, model/inject.py, at tt only): two conversions of the estimate at
     its worst point read from transients with a small deterministic injection (a 20 and a 40 MHz
     current at the common source for AM-PM; a tone across the tank at nominal offsets of 20 and
     40 MHz for the white part), each printed against the model's conversion in dB.

Everything runs in $SIGNOFF_DIR, one ngspice thread a run, two runs side by side. A failed simulation,
a missing raw file, a point without a single resonance, a gate swing beyond its sampled C-V or an
oscillation that is not steady stops the bench with an error and a non-zero exit: no figure is printed
for it. The results are also written to $SIGNOFF_DIR/model.json for the datasheet (docs/datasheet.py).
`--no-sim` reads a run folder's files again without simulating (while designing the model; the
sign-off tool never passes it).

Run time and step counts (2 workers; `signoff sim signoff/giltune.toml model --corner C`, 2026-12-25,
this machine with other benches beside it, load about 3): tt 4 min 22 s with the trims, ss_hot 3 min
28 s, ss_hot_rclow 3 min 13 s, ss_cold 4 min 30 s, ff_cold 4 min 54 s (the cold corners' runs are
slower). At tt ngspice works 478 CPU-s in 4 min 2 s, in three batches:
  - first, 2 min 34 s: the tank grid (232 AC runs, 2 x 24 s); 16 oscillator transients at the tuning
    ends (16 ns, about 4.6 s each on one core); 40 AM-PM transients, 32 at the tuning ends and 8 at the
    four check points (12 ns, about 3.4 s each); the gate's C-V (203 AC runs, 2 x 18 s); .noise (6 s);
    the coil, the poly check, the tail's share;
  - second, 51 s: 24 driven runs (2 x 23 s), 16 AM-PM transients at each code's tuning-gain peak, the
    channel-loss AC runs;
  - trims (tt only), 36 s: 12 AM-PM and 3 oscillator transients, their AC and .noise runs.
With the supply's AC runs (50 AC runs, in the second batch) and the four injection transients at tt
(170 ns each, about 45 CPU-s), `signoff sim signoff/giltune.toml model --corner tt` took 5 min 42 s
wall, 648 CPU-s (2026-12-25, with another bench beside it).
The AM-PM costs 56 of the 73 transients at every corner: two (+-10 %) at each of three VTUNE a code is
the least that fixes the rest's three coefficients at every code (its level, its trend and its dip
where the varactors' second harmonic peaks), and the four check points are the two that the review
named (code 0 at 0.45 and 0.65 V) and one more on codes 4 and 7. The gate's C-V on 0.2 V steps instead
of 0.1 V saves 60 % of its runs for 0.03 MHz/mA; the 12 ns transients from a 1.2 V kick save a
quarter of the AM-PM's time against 16 ns from 0.1 V for the same reading (AMPM_TRAN).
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
import inject  # noqa: E402  (review M2: the injection check at tt)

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
TRAN = "tran 8p 16n 0 8p"                                  # an oscillator transient (16 ns, 0.1 V kick)
PERIODS = 16                                               # periods a settled transient is read over
# An AM-PM transient: the tank kicked by 10 mA for 200 ps (about 1.2 V, near its final swing), 12 ns,
# read over its last 12 periods from 4 ns on. Against the 16 ns runs from a 0.1 V kick it read the
# same df/dI (-6.309 against -6.304 MHz/mA at code 0, 0.2 V; -5.239 against -5.234 at code 7, 1.6 V;
# a1 within 0.02 %; ff_cold, +-10 % tail, `set ngbehavior=hsa` as the sign-off runs ngspice) in a
# quarter less time. Either reads |df/dI| about 7 % low at code 7, 1.6 V against a 4 ps step (5.60
# MHz/mA) and 1 % high at code 0, 0.2 V (6.26): the 8 ps step's share of the error, left as it is.
AMPM_TRAN = ("tran 8p 12n 0 8p", "10m", 12, 4e-9)          # tran, kick, periods, earliest window start
# AM-PM. The gate's DC moved from VBV by -0.6 .. 0.6 V in 0.2 V steps (a cubic spline between them):
# the widest gate excursion the describing functions need is printed (gate_x_max_v: 0.40 V at tt with
# trim 7, 0.39 V at ss_cold; the five corners' runs of 2026-12-25). On 0.1 V steps the varactor part
# moved by at most 0.03 MHz/mA (code 0 at 0.2 to 1.6 V, tt, a scratch trial of 13 against 7 steps), under
# 0.3 % of the sensitivity there.
GATE_X = [round(-0.6 + 0.2 * k, 1) for k in range(7)]
GATE_F = (2.4e9, 2.6e9)                                    # the gate's C-V: 3 points, read at 2.5 GHz
# Direct +-10 % tail transients at points the AM-PM model is not fitted to: the review's low VTUNE at
# code 0 (M1: 9.0 and 9.7 MHz/mA at 0.65 and 0.45 V, tt), code 7 on the low flank, code 4 on the high.
AMPM_CHECKS = ((0, 0.45), (0, 0.65), (4, 1.15), (7, 0.65))


def tail_step(trim):
    """+-10 % of the tail (0.45 mA x (6 + trim)): the AM-PM transients' step, A."""
    return 0.1 * 0.45e-3 * (6 + trim)


class BenchError(Exception):
    pass


def fail(msg):
    print(f"model: error: {msg}", file=sys.stderr)
    print(f"error: {msg}")
    sys.exit(1)


def note(msg):
    print(f"model: {msg}", file=sys.stderr)


# ---------------------------------------------------------------- decks
SHUNTS = ("RGP", "CGP", "RGN", "CGN")     # the pair's gate loss as a shunt (benches/core_wires.spice)


def fixture_text(shunts=True):
    """The circuit benches' fixture with the cells left to $SIGNOFF_NETLIST: the top level's subckt
    (ip/giltune.spice without its .include lines) and benches/fixture.spice with its includes inlined.
    shunts=False leaves out the pair's gate-loss shunts (RGP, CGP, RGN, CGN), for runs whose netlist
    carries the gate resistance in series (rgate_netlist)."""
    top = [ln for ln in open(os.path.join(ROOT, "ip", "giltune.spice")) if not ln.lower().startswith(".include")]
    out, dropped = [], []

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
            w = ln.split()
            if not shunts and w and w[0].upper() in SHUNTS:
                dropped.append(w[0].upper())
                continue
            out.append(ln if ln.endswith("\n") else ln + "\n")
    inline(os.path.join(ROOT, "benches", "fixture.spice"))
    if not shunts and sorted(dropped) != sorted(SHUNTS):
        raise BenchError(f"the fixture's gate-loss shunts are {dropped}, not {list(SHUNTS)}")
    return "".join(top) + "".join(out)


def deck(title, body, params="band=4 trim=4 vtune=0.9 en0=1 ten=1 vkick=0 ikick=0", extra="",
         options="sparse noopiter", netlist=None, shunts=True):
    return (f"Giltune model: {title}\n"
            f".include {HEADER}\n.include {netlist or NETLIST}\n"
            f".param {params} vsup={{vdd}} itx=0 amp=0 fd=2.4g\n"
            f"{fixture_text(shunts)}"
            f"* Test current at the pair's common source: AC for .noise and the tail's share, DC to move\n"
            f"* the tail current (AM-PM).\n"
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
    """Runs the decks two at a time, the longest first (each job's first field is its expected cost)."""
    if "--no-sim" in sys.argv:
        return
    jobs = sorted(jobs, key=lambda j: -j[0])
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        futs = [ex.submit(run_deck, *j[1:]) for j in jobs]
        for fu in futs:
            fu.result()


def chunks(items, n):
    return [items[k:k + n] for k in range(0, len(items), n)]


# ---------------------------------------------------------------- the netlist's nodes and copies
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


def core_lines():
    """The netlist's lines and the span (first, .ends) of the core subcircuit."""
    lines = open(NETLIST).readlines()
    i0 = next((i for i, ln in enumerate(lines) if re.match(r"\.subckt\s+core\s", ln, re.I)), None)
    if i0 is None:
        raise BenchError("no core subcircuit in $SIGNOFF_NETLIST")
    i1 = next(i for i in range(i0, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines, i0, i1


def write_netlist(name, lines):
    path = os.path.join(RUN, name)
    with open(path, "w") as fh:
        fh.writelines(lines)
    return path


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
    return write_netlist("cells_probe.spice", out)


def gate_netlist():
    """A copy of the netlist in which each varactor gate's bias chain (the res_high_po segments from the
    gate node to VBV) ends on VGOFP / VGOFN, a DC source from VBV: `alter` on it moves the gate's DC by
    its value, and no DC current flows, so the gate sits exactly there. At RF the 2 MOhm chain is open:
    the gate's C-V at each VTUNE, the model's AM-PM input. Written into the run folder."""
    lines, i0, i1 = core_lines()
    res = {}
    for i in range(i0, i1):
        w = lines[i].split()
        if len(w) > 4 and w[0][0] in "xX" and re.match(r"sky130_fd_pr__res_", w[4], re.I):
            res[i] = (w[1], w[2])
    ends = {}
    for side in ("gp", "gn"):
        node, seen = NODES[side].split(".")[-1], set()
        while True:
            nxt = [i for i, (a, b) in res.items() if i not in seen and node.lower() in (a.lower(), b.lower())]
            if len(nxt) != 1:
                raise BenchError(f"the bias chain of {NODES[side]}: {len(nxt)} resistors at {node}")
            i = nxt[0]
            seen.add(i)
            a, b = res[i]
            node = b if a.lower() == node.lower() else a
            if node.upper() == "VBV":
                ends[side] = i
                break
    for side, i in ends.items():
        w = ["vbv_of" + side if x.upper() == "VBV" else x for x in lines[i].split()]
        lines[i] = " ".join(w) + f"\nVGOF{side[1].upper()} vbv_of{side} VBV DC 0\n"
    return write_netlist("cells_gate.spice", lines)


def gate_resistance():
    """The pair's gate resistance (poly and metal) of each device at 27 C and its tc1, as layout/core.py
    wrote it from layout/pair.py's resistances() into benches/core_wires.spice's comments:
    {device: (net of its gate, ohm, tc1)}."""
    out = {}
    for ln in open(os.path.join(ROOT, "benches", "core_wires.spice")):
        m = re.match(r"^\*\s*(XM\d)'s gate on (TANK[PN]):\s*([\d.]+) Ohm of poly and metal \(tc1 ([-+\d.eE]+)\)", ln)
        if m:
            out[m.group(1)] = (m.group(2), float(m.group(3)), float(m.group(4)))
    if sorted(out) != ["XM1", "XM2"]:
        raise BenchError(f"benches/core_wires.spice states the gate resistance of {sorted(out)}, not XM1 and XM2")
    return out


def rgate_netlist():
    """A copy of the netlist with each pair device's gate resistance in series with its gate (RGATE_XM1,
    RGATE_XM2 inside the core, the values and tc1 of benches/core_wires.spice): the noise runs' netlist,
    with the fixture's shunts left out (deck(shunts=False)), so that the loss is counted once and the
    resistance's noise 4kT Rg reaches the drain through gm (about a third of the channel's noise).
    In `signoff sim signoff/giltune.toml model --corner tt` (2026-12-25) this resistance makes 21 % of
    the white noise at code 4, 0.9 V (figure white_rgate_share_pct).
    The other gate on the tank, the buffer's input pair (ip/buffer.spice, schematic, 4 fingers of 5 um a
    side), has at most about 133 Ohm of poly (48 Ohm/sq x 5 / (3 x 0.15) a finger contacted at one end,
    4 in parallel) in series with about 34 fF: its noise reaches the tank as 4kT Rg (w Cgg)^2, 5.1e-5 S
    a side at 2.9 GHz, and through gm (4.8 mS) into the buffer's 500 Ohm load and back through about
    6 fF of Cgd, another 0.9e-5 S; as a differential source 3e-5 S against the white noise's 28 mS
    (s_w / 4kT at the worst point, code 0, 0.50 V, of the same run): 0.1 %, left out. The varactors'
    gate poly carries no gm; its resistance is in the coil leads' RTRP / RTRN, which make its noise."""
    rg = gate_resistance()
    lines, i0, i1 = core_lines()
    n = 0
    for i in range(i0, i1):
        w = lines[i].split()
        m = re.match(r"x\w*pair\w*_(xm[12])$", w[0], re.I) if w else None
        if not m:
            continue
        dev = m.group(1).upper()
        net, r, tc = rg[dev]
        if w[2].upper() != net:
            raise BenchError(f"{w[0]}'s gate is on {w[2]}, benches/core_wires.spice says {net}")
        w[2] = f"xpair_g{dev[-1]}"
        lines[i] = " ".join(w) + f"\nRGATE_{dev} {net} xpair_g{dev[-1]} {r:.6g} tc1={tc:.6g}\n"
        n += 1
    if n != 2:
        raise BenchError("the pair's two devices were not found for the gate resistance")
    return write_netlist("cells_rgate.spice", lines)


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
    for key, grp in (("rgate_xm", "pair gate resistance"), ("xcoil", "coil"), ("rtrp", "coil leads"),
                     ("rtrn", "coil leads"), ("rgp", "pair gate poly"), ("rgn", "pair gate poly"),
                     ("xpair_xmt", "tail"), ("xpair", "pair"), ("xcore.xvar", "varactors"),
                     ("xcore.xbank", "bank"), ("xcore", "core poly resistors"), ("xbias", "bias"),
                     ("xbuf", "buffer"), ("xctrl", "ctrl"), ("xpre", "prescaler")):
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


# ---------------------------------------------------------------- transients
def tran_amp_freq(name, periods=20, t_start=6e-9):
    """Differential peak amplitude and frequency of a settled oscillator transient: the frequency over
    its last periods (starting no earlier than t_start), the peak over its last 4 ns, within 2 % of the
    4 ns before."""
    raw, t, vd = measure.tran(name)
    f, t0, t1 = measure.frequency(t, vd, periods)
    tend = t[-1]
    if t0 < t_start:
        raise BenchError(f"{name}: the frequency window starts before {t_start * 1e9:.0f} ns")
    amp = measure.mean_peak(t, np.abs(vd), tend - 4e-9, tend)
    prev = measure.mean_peak(t, np.abs(vd), tend - 8e-9, tend - 4e-9)
    if amp < 0.2 or abs(prev / amp - 1) > 0.02:
        raise BenchError(f"{name}: no settled oscillation (peak {amp:.3f} V, {prev:.3f} V 4 ns before)")
    return amp, f


def waveform(name):
    """A settled AM-PM transient's frequency, differential peak (amp) and, over its last periods: the
    fundamental's differential peak a1, the tank's common-mode second harmonic v2 relative to the
    fundamental's phase (v = a1/2 cos th + Re(v2 e^{2j th}) a side), and the varactor gate's
    fundamental over the tank node's (g_share; the waveform's own branch reading)."""
    n = AMPM_TRAN[2]
    amp, f = tran_amp_freq(name, n, AMPM_TRAN[3])
    raw, t, vd = measure.tran(name)
    vp, vn = measure.vec(raw, "tankp"), measure.vec(raw, "tankn")
    x1 = gm.fundamental(t, vd, f, n)
    u = x1 / abs(x1)
    y2 = gm.fundamental(t, (vp + vn) / 2, 2 * f, 2 * n)
    g1 = gm.fundamental(t, measure.vec(raw, NODES["gp"]), f, n)
    return {"f": f, "amp": amp, "a1": abs(x1), "v2": complex(y2 / u ** 2),
            "g_share": complex(g1 / gm.fundamental(t, vp, f, n))}


def osc_transients(tag, points, trim, group, tran=(TRAN, "1m")):
    """Jobs of settled oscillator transients at (code, VTUNE, tail step, suffix) points, four a deck
    (decks f"{tag}_{group}{k}"): raw files f"{tag}_c{c}_v{vt:.2f}{suffix}.raw" with the tank nodes and
    the P gate; tran: the analysis and the kick. Each transient starts from a reset circuit
    (alterparam, reset). With `alter` alone every transient after a deck's first drifted and failed the
    settle check (tt, 2026-12-25, with the M3 TAILG filter in ip/bias.spice: code 4 at 1.6 V fell from a
    0.93 V to a 0.67 V peak over 10 ns) while each deck's first settled."""
    jobs = []
    for k, part in enumerate(chunks(points, 4)):
        body, raws = "", []
        for c, vt, itx, suffix in part:
            raw = f"{tag}_c{c}_v{vt:.2f}{suffix}.raw"
            body += (f"alterparam band={c}\nalterparam vtune={vt}\nalterparam itx={itx:.6g}\nreset\n{tran[0]}\n"
                     f"write {raw} v(tankp) v(tankn) v({NODES['gp']})\ndestroy all\n")
            raws.append(raw)
        save = f"save v(tankp) v(tankn) v({NODES['gp']})\n"
        cost = 0.33 * float(tran[0].split()[2].rstrip("n")) * len(part)      # CPU-s, about 0.33 s an ns
        params = f"band=0 trim={trim} vtune=0.2 en0=1 ten=1 vkick=0 ikick={tran[1]}"
        jobs.append((cost, f"{tag}_{group}{k}", deck(f"oscillator transients ({tag})", save + body, params=params), raws))
    return jobs


# ================================================================ 1. the coil
def coil_jobs():
    """The coil alone: 1 A into one port, the others open; the three port voltages are a column of Z."""
    body = "".join(f"alter i{p} ac = 1\nac lin 161 1.5g 3.5g\nwrite coil_{p}.raw v(p) v(n) v(ct)\n"
                   f"alter i{p} ac = 0\ndestroy all\n" for p in ("p", "n", "ct"))
    text = (f"Giltune model: the coil's three-port Z\n.include {HEADER}\n.include {NETLIST}\n"
            "XCOIL P N CT coil\nIP 0 P DC 0 AC 0\nIN 0 N DC 0 AC 0\nICT 0 CT DC 0 AC 0\n"
            "RDP P 0 1e12\nRDN N 0 1e12\nRDC CT 0 1e12\n"
            f".control\nset num_threads=1\nset filetype=binary\n{body}.endc\n.end\n")
    return [(1, "coil", text, [f"coil_{p}.raw" for p in ("p", "n", "ct")])]


def coil(figs, data):
    """Zd, L_eff and Q of the coil, and the coil path's admittance (coil and leads) against f."""
    z3, f_c = [], None
    for p in ("p", "n", "ct"):
        r = measure.read_raw(f"coil_{p}.raw")
        f_c = measure.vec(r, "frequency")
        z3.append([measure.vec(r, n) for n in ("p", "n", "ct")])
    z3 = np.array(z3).transpose(2, 1, 0)          # [f, row (voltage), column (driven port)]
    zd = gm.coil_zd(gm.coil_network(f_c, z3))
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
    return y_coil


# ================================================================ 2. the tank grid
def grid_jobs():
    """AC runs at every code and VTUNE of the grid, two decks (the tank nodes and the varactor gates)."""
    fa = f"ac lin {AC_SWEEP[0]} {AC_SWEEP[1]:.6g} {AC_SWEEP[2]:.6g}\n"
    jobs = []
    for half, codes in (("a", (0, 1, 2, 3)), ("b", (4, 5, 6, 7))):
        body, raws = "", []
        for c in codes:
            for vt in VT_GRID:
                body += (band_alters(c, vt) + fa + f"write tank_c{c}_v{vt:.2f}.raw v(tankp) v(tankn) "
                         f"v({NODES['gp']}) v({NODES['gn']})\ndestroy all\n")
                raws.append(f"tank_c{c}_v{vt:.2f}.raw")
        jobs.append((22, f"grid_{half}", deck("tank admittance grid", "alter ikick ac = 1\n" + body), raws))
    return jobs


def tank_grid(y_coil, figs):
    """Each grid point's small-signal resonance f0, susceptance slope, capacitance and conductance
    outside the coil at f0, and the P gate's share k of the P tank node's swing; the tuning gain; the
    coupling capacitance C_m of the varactor branch from each code's k and capacitance."""
    grid = {}
    for c in CODES:
        for vt in VT_GRID:
            r = measure.read_raw(f"tank_c{c}_v{vt:.2f}.raw")
            f = measure.vec(r, "frequency")
            vp = measure.vec(r, "tankp")
            zt = vp - measure.vec(r, "tankn")
            yx = gm.y_outside(zt, 1 / y_coil(f))
            btot = (1 / zt).imag
            f0 = gm.resonance(f, btot)
            grid[(c, vt)] = {"f": f, "yx": yx, "btot": btot, "f0": f0, "slope": gm.slope(f, btot, f0),
                             "c": float(np.interp(f0, f, gm.capacitance(f, yx))),
                             "g": float(np.interp(f0, f, yx.real)),
                             "k": float(np.interp(f0, f, (measure.vec(r, NODES["gp"]) / vp).real))}
    kvco = {}
    for c in CODES:
        f0s = np.array([grid[(c, vt)]["f0"] for vt in VT_GRID])
        for vt, kk in zip(VT_GRID, np.gradient(f0s, np.array(VT_GRID))):
            kvco[(c, vt)] = abs(kk)
    kmax = max(kvco.items(), key=lambda kv: kv[1])
    figs["kvco_max_mhz_per_v"] = kmax[1] / 1e6
    figs["kvco_max_code"] = kmax[0][0]
    figs["kvco_max_vtune_v"] = kmax[0][1]
    mid = {c: max(VT_GRID, key=lambda vt: kvco[(c, vt)]) for c in CODES}
    cms = {}
    for c in CODES:
        cm, _, res = gm.coupling_c([grid[(c, v)]["k"] for v in VT_GRID], [grid[(c, v)]["c"] for v in VT_GRID])
        cms[c] = cm
        if res > 1e-3 * cm:
            raise BenchError(f"code {c}: the tank's capacitance is not linear in the gate's share (rms {res:.3g} F)")
    figs["c_m_pf"] = cms[0] * 1e12
    figs["c_m_spread_pct"] = (max(cms.values()) - min(cms.values())) / cms[0] * 100
    return grid, kvco, kmax, mid, cms[0]


# ================================================================ 3. the amplitudes
def amplitude_jobs():
    """Oscillator transients at both tuning ends of each code, and the checked point (code 4, 0.9 V)."""
    pts = [(c, vt, 0.0, "") for c in CODES for vt in VT_ENDS]
    jobs = osc_transients("osc", pts, 4, "")
    chk = ("alterparam band=4\nalterparam vtune=0.9\nreset\ntran 8p 18n 0 8p\n"
           "write check_c4_v0.90.raw v(tankp) v(tankn)\ndestroy all\n")
    jobs.append((5, "check", deck("the checked point", "save v(tankp) v(tankn)\n" + chk,
                                  params="band=4 trim=4 vtune=0.9 en0=1 ten=1 vkick=0 ikick=1m"),
                 ["check_c4_v0.90.raw"]))
    return jobs


def amplitudes(figs):
    amp, f_osc = {}, {}
    for c in CODES:
        for vt in VT_ENDS:
            amp[(c, vt)], f_osc[(c, vt)] = tran_amp_freq(f"osc_c{c}_v{vt:.2f}.raw", periods=PERIODS)
    a_check, f_check = tran_amp_freq("check_c4_v0.90.raw", periods=20)

    def amp_at(c, vt):
        return gm.amplitude_at(vt, VT_ENDS, [amp[(c, v)] for v in VT_ENDS])
    figs["amp_c4_v0p9_v"] = amp_at(4, 0.9)
    return amp, f_osc, amp_at, a_check, f_check


# ================================================================ 4. large signal
def driven_jobs(grid, amp_at):
    """The tank driven across by an ideal source at the simulated amplitude and the small-signal
    resonance, at each code at VTUNE 0.2, 0.9 and 1.6 V."""
    drive = ("* The drive: a floating source across the tank, the differential voltage a sine of the simulated\n"
             "* amplitude at fd (ramped over 1 ns); the coil stays, so the common mode is the circuit's own.\n"
             "* VMP reads the drive current into TANKP (out of TANKN).\n"
             "BDRV DP TANKN V = {amp}*min(time/1n,1)*sin(2*pi*{fd}*time)\n"
             "VMP DP TANKP DC 0\n")
    jobs = []
    for half, codes in (("a", (0, 1, 2, 3)), ("b", (4, 5, 6, 7))):
        body, raws = "", []
        for c in codes:
            for vt in VT_LS:
                fd = grid[(c, vt)]["f0"]
                tstop = 3e-9 + 6 / fd
                body += (f"alterparam band={c}\nalterparam vtune={vt}\nalterparam amp={amp_at(c, vt):.6g}\n"
                         f"alterparam fd={fd:.6g}\nreset\ntran {1 / fd / 64:.4g} {tstop:.4g} 0 {1 / fd / 64:.4g}\n"
                         f"write drv_c{c}_v{vt:.2f}.raw i(vmp) v(tankp) v(tankn) v({NODES['gp']}) v({NODES['gn']})\n"
                         "destroy all\n")
                raws.append(f"drv_c{c}_v{vt:.2f}.raw")
        jobs.append((26, f"drv_{half}", deck("driven tank (large signal)", "save all\n" + body, extra=drive), raws))
    return jobs


def large_signal(grid, amp_at, y_coil, figs):
    """The model's frequency at the driven points: the coil path's susceptance against the small-signal
    grid's plus the large-signal change of the core's capacitance at the simulated amplitude."""
    f_model, dc_ls, gate_swing = {}, {}, {}
    for c in CODES:
        for vt in VT_LS:
            g = grid[(c, vt)]
            fd = g["f0"]
            r = measure.read_raw(f"drv_c{c}_v{vt:.2f}.raw")
            t = measure.vec(r, "time")
            v1 = gm.fundamental(t, measure.vec(r, "tankp") - measure.vec(r, "tankn"), fd, 4)
            y_ls = gm.fundamental(t, measure.vec(r, "i(vmp)"), fd, 4) / v1 - y_coil(fd)
            if abs(abs(v1) / amp_at(c, vt) - 1) > 0.02:
                raise BenchError(f"driven point c{c} v{vt}: drive amplitude {abs(v1):.3f} V against {amp_at(c, vt):.3f} V")
            yss = np.interp(fd, g["f"], g["yx"].real) + 1j * np.interp(fd, g["f"], g["yx"].imag)
            dc = (y_ls.imag - yss.imag) / (2 * np.pi * fd)
            dc_ls[(c, vt)] = dc
            f_model[(c, vt)] = gm.resonance(g["f"], g["btot"] + 2 * np.pi * g["f"] * dc)
            gate_swing[(c, vt)] = abs(gm.fundamental(t, measure.vec(r, NODES["gp"]), fd, 4))
    figs["dc_ls_c4_v0p9_ff"] = dc_ls[(4, 0.9)] * 1e15
    figs["gate_swing_c4_v0p9_v"] = gate_swing[(4, 0.9)]
    return f_model, gate_swing


# ================================================================ 5. bands and overlap
def bands(f_model, figs):
    """Band edges of every code (the model's large-signal frequency at the tuning ends) and overlap."""
    edges = []
    for c in CODES:
        e = [f_model[(c, vt)] for vt in VT_ENDS]
        edges.append((min(e), max(e)))
        figs[f"band_c{c}_bottom_ghz"] = min(e) / 1e9
        figs[f"band_c{c}_top_ghz"] = max(e) / 1e9
    least, kworst, _ = gm.overlap(edges)
    figs["overlap_pct"] = least * 100
    figs["overlap_worst_pair"] = kworst
    figs["fmin_ghz"] = edges[7][0] / 1e9
    figs["fmax_ghz"] = edges[0][1] / 1e9


# ================================================================ 6. noise densities
def poly_jobs(kinds):
    """Each poly resistor kind alone: its .noise against 4kT Re(Z) from an AC run."""
    body = ""
    for k, (mdl, ln, w) in enumerate(kinds):
        body += f"I{k} 0 r{k} DC 0 AC 0\nX{k} r{k} 0 0 {mdl} l={ln}{f' w={w}' if w else ''}\n"
    ctl = "".join(f"alter i{k} ac = 1\nnoise v(r{k}) i{k} lin 1 1meg 1meg\nprint onoise_spectrum > res_{k}.txt\n"
                  f"destroy all\nac lin 1 1meg 1meg\nprint v(r{k}) > res_{k}_z.txt\nalter i{k} ac = 0\ndestroy all\n"
                  for k in range(len(kinds)))
    return [(1, "poly", f"Giltune model: poly resistor noise\n.include {HEADER}\n{body}.options sparse\n"
             f".control\nset num_threads=1\n{ctl}.endc\n.end\n", [f"res_{k}_z.txt" for k in range(len(kinds))])]


def poly_check(kinds, figs, data):
    ratios = []
    for k in range(len(kinds)):
        sv = read_print(f"res_{k}.txt", "onoise_spectrum") ** 2
        ratios.append(sv / gm.thermal_density(read_print(f"res_{k}_z.txt", f"v(r{k})"), TEMP))
    data["poly_noise"] = [{"kind": f"{m} l={ln}", "ratio": r} for (m, ln, _), r in zip(kinds, ratios)]
    figs["poly_noise_ratio_min"] = min(ratios)
    figs["poly_noise_ratio_max"] = max(ratios)
    if not all(0.9 < r < 1.1 for r in ratios):
        raise BenchError(f"a poly resistor does not make 4kT Re(Z) in .noise: {data['poly_noise']}")


def noise_jobs():
    """.noise on the netlist with the pair's gate resistance in series (rgate_netlist, the shunts left
    out): white at the tank port (each code, VTUNE 0.2, 0.9 and 1.6 V), the gates and the common source
    at low offsets, the common source near 2 f0, and the common-mode impedance (AC); the tail's share
    (L6) on the probe netlist: 1 A drawn from the common source, the probe's current the pair's part."""
    lo, hi = OFFSETS[0], OFFSETS[-1]
    body, raws = "", []
    for c in CODES:
        for vt in VT_LS:
            body += (band_alters(c, vt) + "alter ikick ac = 1\nnoise v(tankp,tankn) ikick lin 3 2.0g 3.0g 1\n"
                     f"setplot noise1\nwrite noise_c{c}_v{vt:.2f}.raw all\ndestroy all\n")
            raws.append(f"noise_c{c}_v{vt:.2f}.raw")
    body += band_alters(0, 0.9)
    body += (f"noise v({NODES['gp']}) ikick dec 5 {lo:.6g} {hi:.6g} 1\nsetplot noise1\nwrite noise_gp.raw all\ndestroy all\n"
             f"noise v({NODES['gp']},{NODES['gn']}) ikick dec 5 {lo:.6g} {hi:.6g} 1\nsetplot noise1\n"
             "write noise_gd.raw all\ndestroy all\nalter ikick ac = 0\nalter ics ac = 1\n"
             f"noise v({NODES['cs']}) ics dec 5 {lo:.6g} {hi:.6g} 1\nsetplot noise1\nwrite noise_cs_lf.raw all\ndestroy all\n"
             f"noise v({NODES['cs']}) ics lin 15 3.6g 6.6g 1\nsetplot noise1\nwrite noise_cs_2f.raw all\ndestroy all\n"
             "alter ics ac = 0\n"
             "alter icmp ac = 1\nalter icmn ac = 1\nac lin 41 3g 7g\nwrite cm_z.raw v(tankp) v(tankn)\ndestroy all\n")
    raws += ["noise_gp.raw", "noise_gd.raw", "noise_cs_lf.raw", "noise_cs_2f.raw", "cm_z.raw"]
    share = (band_alters(4, 0.9) + "alter ics ac = 1\nac lin 15 3.6g 6.6g\nwrite tail_share.raw i(v.xdut.xcore.vprobe_cs)\n"
             f"destroy all\nac dec 5 {lo:.6g} {hi:.6g}\nwrite tail_share_lf.raw i(v.xdut.xcore.vprobe_cs)\n")
    return [(8, "noise", deck("noise densities at the bias point", body, extra="ICMP 0 TANKP DC 0 AC 0\nICMN 0 TANKN DC 0 AC 0\n",
                              netlist=rgate_netlist(), shunts=False), raws),
            (2, "tail_share", deck("the tail's share into the pair", share, netlist=probe_netlist()),
             ["tail_share.raw", "tail_share_lf.raw"])]


def nqs_jobs(mid):
    """The varactor's channel loss: acnqsmod = 1 on every varactor instance, at each code's mid-step (its
    small-signal tuning-gain peak), against the same point quasi-static."""
    fa = f"ac lin {AC_SWEEP[0]} {AC_SWEEP[1]:.6g} {AC_SWEEP[2]:.6g}\n"
    vnames = [ln.split()[0].lower() for ln in open(NETLIST) if re.match(r"^x\w*var\w*_xv[pn]\d+\s", ln, re.I)]
    alters = "".join(f"alter @m.xdut.xcore.{n}.msky130_fd_pr__pfet_01v8[acnqsmod] = 1\n" for n in vnames)
    body, raws = "alter ikick ac = 1\n", []
    for tag in ("nqs0", "nqs1"):
        body += alters if tag == "nqs1" else ""
        for c in CODES:
            body += band_alters(c, mid[c]) + fa + f"write {tag}_c{c}.raw v(tankp) v(tankn)\ndestroy all\n"
            raws.append(f"{tag}_c{c}.raw")
    return [(4, "nqs", deck("varactor channel loss", body), raws)]


def noise_densities(grid, mid, y_coil, figs, data):
    """The noise densities at the pair's bias point: white current noise at the tank port (each code,
    VT_LS), the varactor's channel loss as 4kT G at mid-step, the gates' own and common noise, the
    tail's noise at low offsets and near 2 f0 and its share into the pair, the common-mode impedance."""
    kt4 = 4 * gm.K_BOLTZMANN * (TEMP + 273.15)
    g_nqs = {}
    for c in CODES:
        ys = []
        for tag in ("nqs0", "nqs1"):
            r = measure.read_raw(f"{tag}_c{c}.raw")
            f = measure.vec(r, "frequency")
            yx = gm.y_outside(measure.vec(r, "tankp") - measure.vec(r, "tankn"), 1 / y_coil(f))
            ys.append(np.interp(grid[(c, mid[c])]["f0"], f, yx.real))
        g_nqs[c] = max(ys[1] - ys[0], 0.0)
    figs["g_nqs_max_us"] = max(g_nqs.values()) * 1e6
    white, split = {}, {}
    for c in CODES:
        for vt in VT_LS:
            r = measure.read_raw(f"noise_c{c}_v{vt:.2f}.raw")
            white[(c, vt)] = (measure.vec(r, "frequency"), np.abs(measure.vec(r, "inoise_spectrum")) ** 2)
            if vt == 0.9:
                grp, gain2 = noise_split(r, 1)
                split[c] = {g: v / gain2 for g, v in grp.items()}
    # The pair's gate resistance in series: its share of the white noise at 2.5 GHz, code 4, 0.9 V.
    figs["white_rgate_share_pct"] = split[4].get("pair gate resistance", 0.0) / sum(split[4].values()) * 100
    if figs["white_rgate_share_pct"] <= 0:
        raise BenchError("the pair's gate resistance makes no noise in the noise runs")
    rgp, rgd = measure.read_raw("noise_gp.raw"), measure.read_raw("noise_gd.raw")
    fo = measure.vec(rgp, "frequency")
    s_own, s_common = [], []
    for k in range(len(fo)):
        grp, _ = noise_split(rgp, k)
        gd, _ = noise_split(rgd, k)
        # Each gate's own noise: half the difference of the two gates (the common part cancels); the
        # common part: the rest of one gate's noise.
        own = sum(gd.values()) / 2
        s_own.append(own)
        s_common.append(max(sum(grp.values()) - own, 0.0))
    rc2 = measure.read_raw("noise_cs_2f.raw")
    probe = "i(v.xdut.xcore.vprobe_cs)"                  # the test current is 1 A
    rts = measure.read_raw("tail_share.raw")
    ft, h_tail = measure.vec(rts, "frequency"), np.abs(measure.vec(rts, probe))
    figs["tail_share_2f0"] = float(np.interp(2 * grid[(4, 0.9)]["f0"], ft, h_tail))
    rtl = measure.read_raw("tail_share_lf.raw")
    figs["tail_share_1mhz"] = float(np.interp(OFFSET, measure.vec(rtl, "frequency"), np.abs(measure.vec(rtl, probe))))
    rcm = measure.read_raw("cm_z.raw")
    fcm = measure.vec(rcm, "frequency")
    zcm = (measure.vec(rcm, "tankp") + measure.vec(rcm, "tankn")) / 2 / 2
    kpk = int(np.argmax(np.abs(zcm)))
    figs["zcm_peak_ghz"] = fcm[kpk] / 1e9
    figs["zcm_peak_ohm"] = abs(zcm[kpk])
    data["white_split_c4_v0p9"] = split[4]
    data["zcm"] = {"f_ghz": (fcm / 1e9).tolist(), "ohm": np.abs(zcm).tolist()}
    return {"white": white, "g_nqs": g_nqs, "kt4": kt4, "ft": ft, "h_tail": h_tail,
            "f2": measure.vec(rc2, "frequency"), "s2": tail_noise(rc2),
            "lf": {"f": fo, "own": np.array(s_own), "common": np.array(s_common),
                   "tail": tail_noise(measure.read_raw("noise_cs_lf.raw"))}}


# ================================================================ 7. AM-PM
def gate_cv_jobs():
    """The gate's own C-V at every grid VTUNE (code 0; the branch holds no bank part): the gate's DC
    moved by each of GATE_X through VGOFP / VGOFN (gate_netlist), the gate's share of the tank's swing
    at 2.5 GHz. 29 x 7 AC runs, each from its own operating point (about 0.18 s each on one core)."""
    nl = gate_netlist()
    jobs = []
    for half, vts in (("a", VT_GRID[:15]), ("b", VT_GRID[15:])):
        body, raws = "alter ikick ac = 1\n", []
        for vt in vts:
            body += band_alters(0, vt)
            for x in GATE_X:
                raw = f"gate_v{vt:.2f}_x{x:+.1f}.raw"
                body += (f"alter @v.xdut.xcore.vgofp[dc] = {x}\nalter @v.xdut.xcore.vgofn[dc] = {x}\n"
                         f"ac lin 3 {GATE_F[0]:.6g} {GATE_F[1]:.6g}\nwrite {raw} v(tankp) v({NODES['gp']})\ndestroy all\n")
                raws.append(raw)
        jobs.append((0.19 * len(raws), f"gate_{half}", deck("the varactor gate's C-V", body, netlist=nl), raws))
    return jobs


def gate_cv(grid, c_m, figs):
    """C_g(x) at every grid VTUNE: the gate node's capacitance to AC ground against its DC offset x,
    gm.gate_c of its share k of the tank node's swing. The offset-0 share is checked against the tank
    grid's at code 0 (another frequency); k must move with x (the offset source acted)."""
    cg, err, moved = {}, 0.0, 0.0
    for vt in VT_GRID:
        ks = []
        for x in GATE_X:
            r = measure.read_raw(f"gate_v{vt:.2f}_x{x:+.1f}.raw")
            f = measure.vec(r, "frequency")
            if len(f) != 3 or abs(f[1] - sum(GATE_F) / 2) > 1e6:
                raise BenchError(f"gate_v{vt:.2f}_x{x:+.1f}.raw holds {len(f)} points, not 3 about 2.5 GHz")
            ks.append(float((measure.vec(r, NODES["gp"]) / measure.vec(r, "tankp"))[1].real))
        err = max(err, abs(ks[GATE_X.index(0.0)] - grid[(0, vt)]["k"]))
        moved = max(moved, max(ks) - min(ks))
        cg[vt] = gm.gate_c(ks, c_m)
    figs["gate_k_err"] = err
    if err > 2e-3 or moved < 0.05:
        raise BenchError(f"the gate's C-V runs disagree with the tank grid ({err:.4f}) or did not move the gate ({moved:.4f})")
    return {"x": np.array(GATE_X), "cg": cg, "c_m": c_m}


def ampm_points(c, vts, trim):
    """AM-PM transients at code c at each of vts, the tail +- tail_step(trim)."""
    s = tail_step(trim)
    return [(c, vt, sgn * s, f"_{tag}") for vt in vts for sgn, tag in ((1, "up"), (-1, "dn"))]


def branch(gcv, vt, wf):
    """The varactor branch at grid VTUNE vt under the waveform wf (a1, v2)."""
    return gm.varactor_branch(gcv["x"], gcv["cg"][vt], gcv["c_m"], wf["a1"] / 2, wf["v2"])


def am_pm_code(c, trim, fit_vts, gcv, grid):
    """df/dI at every grid VTUNE of code c at trim `trim` (Hz/A, signed), from the +-tail transients at
    fit_vts (both ends and the tuning-gain peak):
      varactor part  dfdi_of_c of the branch's describing-function capacitance at +- (varactor_branch
                     under the tank's fundamental and common-mode second harmonic; between the fitting
                     points the waveforms are interpolated in VTUNE);
      rest           the transients' df/dI less the varactor part at the fitting points, as
                     a + b VTUNE + rho Re(q2) (rest_fit; q2 the branch's second-harmonic charge).
    Returns the grid's arrays (total, varactor, rest, gate excursion) and the fit's values."""
    step = tail_step(trim)
    tag = f"ampm_t{trim}"
    wf = {(vt, s): waveform(f"{tag}_c{c}_v{vt:.2f}_{s}.raw") for vt in fit_vts for s in ("up", "dn")}

    def var_part(vt, up, dn):
        bu, bd = branch(gcv, vt, up), branch(gcv, vt, dn)
        # The varactor's own second harmonic: the branch's q2 under the fundamental alone (the tank's
        # common mode would add its linear share C_m C_g / (C_m + C_g) v2, which is no nonlinearity).
        mean = branch(gcv, vt, {"a1": (up["a1"] + dn["a1"]) / 2, "v2": 0.0})
        g = grid[(c, vt)]
        return (gm.dfdi_of_c(g["f0"], g["slope"], bu["c1"], bd["c1"], step), mean["q2"].real,
                max(bu["x_peak"], bd["x_peak"]))

    fit = {"vtune": list(fit_vts), "direct": [], "varactor": [], "varactor_wave": [], "feat": [], "rest": []}
    for vt in fit_vts:
        up, dn = wf[(vt, "up")], wf[(vt, "dn")]
        var, feat, _ = var_part(vt, up, dn)
        direct = (up["f"] - dn["f"]) / (2 * step)
        # The branch read from the waveforms themselves: C_m (v_p - v_g) over v_p at the fundamental.
        g = grid[(c, vt)]
        wave = gm.dfdi_of_c(g["f0"], g["slope"], gcv["c_m"] * (1 - up["g_share"].real) / 2,
                            gcv["c_m"] * (1 - dn["g_share"].real) / 2, step)
        for k, v in (("direct", direct), ("varactor", var), ("varactor_wave", wave), ("feat", feat),
                     ("rest", direct - var)):
            fit[k].append(v)
    a, b, rho = gm.rest_fit(fit_vts, fit["rest"], fit["feat"])
    fit.update(a=a, b=b, rho=rho)
    out = {"total": [], "varactor": [], "rest": [], "x_peak": 0.0, "fit": fit, "wf": wf}
    for vt in VT_GRID:
        w = {}
        for s in ("up", "dn"):
            w[s] = {"a1": np.interp(vt, fit_vts, [wf[(v, s)]["a1"] for v in fit_vts]),
                    "v2": complex(np.interp(vt, fit_vts, [wf[(v, s)]["v2"].real for v in fit_vts]),
                                  np.interp(vt, fit_vts, [wf[(v, s)]["v2"].imag for v in fit_vts]))}
        var, feat, xpk = var_part(vt, w["up"], w["dn"])
        rest = a + b * vt + rho * feat
        out["total"].append(var + rest)
        out["varactor"].append(var)
        out["rest"].append(rest)
        out["x_peak"] = max(out["x_peak"], xpk)
    return out


def am_pm(grid, mid, gcv, figs, data):
    """The AM-PM sensitivity over the whole grid at trim 4, its checks, and its figures (MHz/mA:
    magnitudes; model.json holds the signed values)."""
    sens = {c: am_pm_code(c, 4, (VT_ENDS[0], mid[c], VT_ENDS[1]), gcv, grid) for c in CODES}
    mag = {(c, vt): abs(sens[c]["total"][i]) for c in CODES for i, vt in enumerate(VT_GRID)}
    worst = max(mag, key=mag.get)
    figs["dfdi_max_mhz_per_ma"] = mag[worst] / 1e9
    figs["dfdi_max_code"] = worst[0]
    figs["dfdi_max_vtune_v"] = worst[1]
    for c in CODES:
        vt = max(VT_GRID, key=lambda v: mag[(c, v)])
        figs[f"dfdi_c{c}_max_mhz_per_ma"] = mag[(c, vt)] / 1e9
        figs[f"dfdi_c{c}_max_vtune_v"] = vt
        figs[f"dfdi_c{c}_min_mhz_per_ma"] = min(mag[(c, v)] for v in VT_GRID) / 1e9
        note(f"AM-PM |df/dI| (MHz/mA), code {c}, VTUNE 0.20..1.60 V: " +
             " ".join(f"{mag[(c, v)] / 1e9:.2f}" for v in VT_GRID))
    figs["gate_x_max_v"] = max(s["x_peak"] for s in sens.values())
    figs["ampm_varactor_err_mhz_per_ma"] = max(abs(v - w) for s in sens.values()
                                               for v, w in zip(s["fit"]["varactor"], s["fit"]["varactor_wave"])) / 1e9
    # Direct +-10 % transients at points not fitted against the model there.
    step, checks, ratios = tail_step(4), [], []
    for c, vt in AMPM_CHECKS:
        up = waveform(f"ampm_t4_c{c}_v{vt:.2f}_up.raw")
        dn = waveform(f"ampm_t4_c{c}_v{vt:.2f}_dn.raw")
        direct = (up["f"] - dn["f"]) / (2 * step)
        model = sens[c]["total"][VT_GRID.index(vt)]
        tag = f"c{c}_v{vt:.2f}".replace(".", "p")
        figs[f"dfdi_check_{tag}_model_mhz_per_ma"] = abs(model) / 1e9
        figs[f"dfdi_check_{tag}_direct_mhz_per_ma"] = abs(direct) / 1e9
        ratios.append(model / direct)
        checks.append({"code": c, "vtune": vt, "model_mhz_per_ma": model / 1e9, "direct_mhz_per_ma": direct / 1e9})
        note(f"AM-PM check, code {c}, VTUNE {vt:.2f} V: model {abs(model) / 1e9:.2f}, direct +-10 % transients "
             f"{abs(direct) / 1e9:.2f} MHz/mA")
    figs["ampm_check_ratio_min"] = min(ratios)
    figs["ampm_check_ratio_max"] = max(ratios)
    data["ampm"] = {
        "vtune": VT_GRID, "step_ma": step * 1e3, "c_m_pf": gcv["c_m"] * 1e12, "checks": checks,
        "codes": {str(c): {"dfdi_mhz_per_ma": [v / 1e9 for v in s["total"]],
                           "varactor_mhz_per_ma": [v / 1e9 for v in s["varactor"]],
                           "rest_mhz_per_ma": [v / 1e9 for v in s["rest"]],
                           "fit": {"vtune": s["fit"]["vtune"],
                                   "direct_mhz_per_ma": [v / 1e9 for v in s["fit"]["direct"]],
                                   "varactor_mhz_per_ma": [v / 1e9 for v in s["fit"]["varactor"]],
                                   "varactor_wave_mhz_per_ma": [v / 1e9 for v in s["fit"]["varactor_wave"]],
                                   "q2_fc": [v * 1e15 for v in s["fit"]["feat"]],
                                   "a_mhz_per_ma": s["fit"]["a"] / 1e9, "b_mhz_per_ma_v": s["fit"]["b"] / 1e9,
                                   "rho_mhz_per_ma_fc": s["fit"]["rho"] / 1e9 * 1e-15}}
                  for c, s in sens.items()}}
    return sens


# ================================================================ 8. phase noise over the grid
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


def phase_noise(grid, kvco, kmax, amp_at, nz, sens, f_model, figs, data):
    """Phase noise at 1 MHz at every grid point; the worst point and its inputs (one dict, for a later
    large-signal check of the conversions: f0, f_osc, s_w, slope, amp, kvco, dfdi, h2, s2, itail, code,
    vtune)."""
    pn_grid, point = {}, {}
    for c in CODES:
        for i, vt in enumerate(VT_GRID):
            g = grid[(c, vt)]
            f0 = g["f0"]
            s_w = float(np.interp(vt, VT_LS, [np.interp(f0, *nz["white"][(c, v)]) for v in VT_LS]))
            pt = {"code": c, "vtune": vt, "f0": f0, "s_w": s_w + nz["kt4"] * nz["g_nqs"][c], "slope": g["slope"],
                  "amp": amp_at(c, vt), "kvco": kvco[(c, vt)], "dfdi": abs(sens[c]["total"][i]),
                  "h2": float(np.interp(2 * f0, nz["ft"], nz["h_tail"])), "s2": float(np.interp(2 * f0, nz["f2"], nz["s2"]))}
            pn_grid[(c, vt)] = gm.db(sum(pn_parts(pt, nz["lf"], OFFSET).values()))
            point[(c, vt)] = pt
    wc, wv = max(pn_grid, key=pn_grid.get)
    worst = dict(point[(wc, wv)])
    # The model's large-signal frequency there: f0 plus the large-signal shift, interpolated in VTUNE.
    worst["f_osc"] = worst["f0"] + float(np.interp(wv, VT_LS, [f_model[(wc, v)] - grid[(wc, v)]["f0"] for v in VT_LS]))
    worst["itail"] = 0.45e-3 * (6 + 4)
    figs["pn_dbc"] = pn_grid[(wc, wv)]
    figs["pn_worst_code"] = wc
    figs["pn_worst_vtune_v"] = wv
    parts = pn_parts(worst, nz["lf"], OFFSET)
    for k, v in parts.items():
        figs[f"pn_{k}_dbc"] = gm.db(v)
    figs["dfdi_mhz_per_ma"] = worst["dfdi"] / 1e9
    figs["pn_c4_v0p9_dbc"] = pn_grid[(4, 0.9)]
    # VTUNE's path: the benches drive VTUNE from an ideal source, so the IP adds nothing there; an
    # integrator's VTUNE noise acts through the whole tuning gain. The density that alone would give
    # -120 dBc/Hz at 1 MHz where the gain peaks: L = K^2 S_v / (2 df^2).
    figs["vtune_noise_for_m120_nv_rthz"] = math.sqrt(2 * OFFSET ** 2 * 1e-12) / kmax[1] * 1e9
    note(f"phase noise is a model estimate from .noise at the pair's bias point; worst at band code {wc}, "
         f"VTUNE {wv:.2f} V: {pn_grid[(wc, wv)]:.1f} dBc/Hz at 1 MHz (" +
         ", ".join(f"{k} {gm.db(v):.1f}" for k, v in parts.items()) + f"; |df/dI| {worst['dfdi'] / 1e9:.2f} MHz/mA)")
    data["pn_offset"] = {"code": wc, "vtune": wv, "offset_hz": OFFSETS,
                         "parts_dbc": {k: [gm.db(pn_parts(worst, nz["lf"], df)[k]) for df in OFFSETS]
                                       for k in ("white", "gates", "tail_2f0", "am_pm")},
                         "total_dbc": [gm.db(sum(pn_parts(worst, nz["lf"], df).values())) for df in OFFSETS]}
    p4 = point[(4, 0.9)]
    data["pn_offset_c4"] = {"offset_hz": OFFSETS,
                            "total_dbc": [gm.db(sum(pn_parts(p4, nz["lf"], df).values())) for df in OFFSETS]}
    data["worst_point"] = {k: (int(v) if k == "code" else float(v)) for k, v in worst.items()}
    return pn_grid, worst


# ================================================================ 8b. the supply's path (review M4)
SUPPLY_STEP = 0.05          # V, VSUP either side of the corner's VDD for the static part


def supply_jobs():
    """AC runs from VSUP (the IP's pin and the coil's centre tap together, R4) to the varactor gates at
    codes 0 and 4, VTUNE 0.9 V, 1 Hz to 100 MHz; and the small-signal resonance at VDD -+ 50 mV at each
    code's VT_LS points (every slow node at its DC: the static part of df/dVDD)."""
    fa = f"ac lin {AC_SWEEP[0]} {AC_SWEEP[1]:.6g} {AC_SWEEP[2]:.6g}\n"
    body, raws = "alter ikick ac = 0\nalter vsup ac = 1\n", []
    for c in (0, 4):
        body += band_alters(c, 0.9) + (f"ac dec 10 1 100meg\nwrite sup_ac_c{c}.raw v(vdd) v({NODES['gp']}) "
                                       f"v({NODES['gn']})\ndestroy all\n")
        raws.append(f"sup_ac_c{c}.raw")
    body += "alter vsup ac = 0\nalter ikick ac = 1\n"
    for tag, dv in (("lo", -SUPPLY_STEP), ("hi", SUPPLY_STEP)):
        body += f"alter vsup dc = {VDD + dv:.6g}\n"
        for c in CODES:
            for vt in VT_LS:
                body += band_alters(c, vt) + fa + f"write sup_{tag}_c{c}_v{vt:.2f}.raw v(tankp) v(tankn)\ndestroy all\n"
                raws.append(f"sup_{tag}_c{c}_v{vt:.2f}.raw")
    return [(6, "supply", deck("the supply's path", body), raws)]


def supply_term(grid, kvco, pn_grid, figs, data):
    """The supply's term in the phase noise at 1 MHz at every grid point (review M4). Above the gate
    network's corner (about 13 kHz) the varactor gates follow VDD by a share x_g (the tank's common mode
    through the coupling MIM; the n-well, VNW, is VDD through the bias block's RC, corner 1 to 2 kHz,
    and holds still above it); below it they sit at VBV,
    which follows VDD by x_g(DC). So |df/dVDD| at the offset is bounded by
        K_sup = |K_static| + K_VCO (|x_g(f)| - x_g(DC)),
    K_static the small-signal resonance's shift with VSUP at DC (every slow node settled: the n-well's
    body effect, junctions, VBV; the well's part is gone above the well filter's corner, so at 1 MHz
    this overstates), interpolated in VTUNE between VT_LS; K_VCO the tuning gain, which
    bounds the gate's own gain (VTUNE also moves the channel's body bias); x_g from the AC run at the
    nearer of codes 0 and 4. The two parts are added as magnitudes (a bound); the supply bench
    (benches/supply.spice) measures the whole at codes 0 and 4 in oscillation. The term is
    L_sup = K_sup^2 S_vdd / (2 df^2) for a supply noise density S_vdd; the density that keeps it 6 dB
    under the rest of the estimate at every grid point is printed as the supply noise the IP needs, and
    the phase noise with that supply noise added."""
    xg = {}
    for c in (0, 4):
        r = measure.read_raw(f"sup_ac_c{c}.raw")
        f = measure.vec(r, "frequency")
        x = np.abs((measure.vec(r, NODES["gp"]) + measure.vec(r, NODES["gn"])) / 2 / measure.vec(r, "vdd"))
        if not (x[0] < 0.5 and np.interp(OFFSET, f, x) > x[0]):
            raise BenchError(f"supply AC run at code {c}: the gates' share {x[0]:.3f} at 1 Hz and "
                             f"{np.interp(OFFSET, f, x):.3f} at 1 MHz is not a high-pass")
        xg[c] = {"dc": float(x[0]), "f": f, "x": x}
        figs[f"sup_xg_dc_c{c}"] = float(x[0])
        figs[f"sup_xg_1m_c{c}"] = float(np.interp(OFFSET, f, x))
        # The corner: where the share's rise from DC reaches 1/sqrt(2) of its rise at 10 MHz.
        knee = x[0] + (np.interp(1e7, f, x) - x[0]) / math.sqrt(2)
        figs[f"sup_gate_corner_c{c}_khz"] = float(np.interp(knee, x, f)) / 1e3
    k_static = {}
    for c in CODES:
        ks = []
        for vt in VT_LS:
            f0 = []
            for tag in ("lo", "hi"):
                r = measure.read_raw(f"sup_{tag}_c{c}_v{vt:.2f}.raw")
                f = measure.vec(r, "frequency")
                f0.append(gm.resonance(f, (1 / (measure.vec(r, "tankp") - measure.vec(r, "tankn"))).imag))
            ks.append(abs(f0[1] - f0[0]) / (2 * SUPPLY_STEP))
        for vt in VT_GRID:
            k_static[(c, vt)] = float(np.interp(vt, VT_LS, ks))
    ksup, s_max = {}, math.inf
    for (c, vt), pn in pn_grid.items():
        x = xg[0 if c < 2 else 4]
        dx = float(np.interp(OFFSET, x["f"], x["x"])) - x["dc"]
        ksup[(c, vt)] = k_static[(c, vt)] + kvco[(c, vt)] * dx
        # 6 dB under the rest at this point: K^2 S / (2 df^2) = 10^(pn/10) / 4.
        s_max = min(s_max, 10 ** (pn / 10) / 4 * 2 * OFFSET ** 2 / ksup[(c, vt)] ** 2)
    kmax = max(ksup, key=ksup.get)
    figs["ksup_max_mhz_per_v"] = ksup[kmax] / 1e6
    figs["ksup_max_code"] = kmax[0]
    figs["ksup_max_vtune_v"] = kmax[1]
    for c in (0, 4):
        figs[f"ksup_c{c}_v0p9_mhz_per_v"] = ksup[(c, 0.9)] / 1e6
        figs[f"kstatic_c{c}_v0p9_mhz_per_v"] = k_static[(c, 0.9)] / 1e6
    figs["supply_noise_max_nv_rthz"] = math.sqrt(s_max) * 1e9
    with_sup = {p: gm.db(10 ** (pn / 10) + gm.pn_fm(ksup[p] ** 2 * s_max, OFFSET)) for p, pn in pn_grid.items()}
    wp = max(with_sup, key=with_sup.get)
    figs["pn_with_supply_dbc"] = with_sup[wp]
    figs["pn_supply_dbc"] = gm.db(gm.pn_fm(ksup[wp] ** 2 * s_max, OFFSET))
    note(f"supply: |df/dVDD| at 1 MHz up to {ksup[kmax] / 1e6:.0f} MHz/V (code {kmax[0]}, {kmax[1]:.2f} V); "
         f"{math.sqrt(s_max) * 1e9:.2f} nV/rtHz of supply noise at 1 MHz keeps its term 6 dB under the rest "
         f"at every grid point (with it: {with_sup[wp]:.2f} dBc/Hz worst)")
    data["supply"] = {"xg_dc": {str(c): xg[c]["dc"] for c in xg},
                      "xg_f_hz": xg[0]["f"].tolist(), "xg": {str(c): xg[c]["x"].tolist() for c in xg},
                      "ksup_mhz_per_v": {str(c): [ksup[(c, v)] / 1e6 for v in VT_GRID] for c in CODES},
                      "kstatic_mhz_per_v": {str(c): [k_static[(c, v)] / 1e6 for v in VT_GRID] for c in CODES},
                      "noise_max_nv_rthz": math.sqrt(s_max) * 1e9}


# ================================================================ 9. model_freq
def model_freq(f_model, f_osc, f_check, grid, figs):
    """The model's frequency against the transistors' at code 4, 0.9 V (the row), and at both tuning
    ends of codes 0 and 7 (stretch)."""
    figs["ferr_pct"] = abs(f_model[(4, 0.9)] - f_check) / f_check * 100
    figs["f_model_c4_v0p9_ghz"] = f_model[(4, 0.9)] / 1e9
    figs["f_tran_c4_v0p9_ghz"] = f_check / 1e9
    figs["f_ss_c4_v0p9_ghz"] = grid[(4, 0.9)]["f0"] / 1e9
    for c in (0, 7):
        for vt in VT_ENDS:
            tag = f"c{c}_v{vt:.1f}".replace(".", "p")
            figs[f"ferr_{tag}_pct"] = abs(f_model[(c, vt)] - f_osc[(c, vt)]) / f_osc[(c, vt)] * 100
    figs["ferr_ends_pct"] = max(figs[f"ferr_c{c}_v{v}_pct"] for c in (0, 7) for v in ("0p2", "1p6"))


# ================================================================ 10. trims (tt)
def trim_jobs(worst, mid):
    """At trim 4's worst point (code c, VTUNE vt): for trims 0 and 7 the tank's AC there and 0.05 V
    either side, .noise on the gate-resistance netlist, a settled transient for amplitude and power, and
    the AM-PM transients at the code's three fitting points; for trim 4 the transient alone."""
    c, vt = worst["code"], worst["vtune"]
    fa = f"ac lin {AC_SWEEP[0]} {AC_SWEEP[1]:.6g} {AC_SWEEP[2]:.6g}\n"
    jobs = []
    for t in (0, 4, 7):
        body = ""
        if t != 4:
            body += f"alter ikick ac = 1\n{fa}write trim{t}_ac.raw v(tankp) v(tankn)\ndestroy all\n"
            for tag, dv in (("lo", -0.05), ("hi", 0.05)):
                body += f"alter vtune dc = {vt + dv:.4g}\n{fa}write trim{t}_ac_{tag}.raw v(tankp) v(tankn)\ndestroy all\n"
            body += f"alter vtune dc = {vt:.4g}\nalter ikick ac = 0\n"
        body += (f"save v(tankp) v(tankn) v(vdd) i(vsup)\n{TRAN}\nwrite trim{t}_osc.raw v(tankp) v(tankn) v(vdd) i(vsup)\n"
                 "destroy all\n")
        raws = [f"trim{t}_osc.raw"] + ([f"trim{t}_{x}.raw" for x in ("ac", "ac_lo", "ac_hi")] if t != 4 else [])
        jobs.append((5 + 2 * (t != 4), f"trim{t}", deck(f"trim {t}", body, params=f"band={c} trim={t} vtune={vt} en0=1 ten=1 vkick=0 ikick=1m"),
                     raws))
        if t == 4:
            continue
        nb = (f"alter ikick ac = 1\nnoise v(tankp,tankn) ikick lin 3 2.0g 3.0g 1\nsetplot noise1\n"
              f"write trim{t}_noise.raw all\ndestroy all\nalter ikick ac = 0\nalter ics ac = 1\n"
              f"noise v({NODES['cs']}) ics dec 5 {OFFSETS[0]:.6g} {OFFSETS[-1]:.6g} 1\nsetplot noise1\n"
              f"write trim{t}_cs_lf.raw all\ndestroy all\nnoise v({NODES['cs']}) ics lin 15 3.6g 6.6g 1\nsetplot noise1\n"
              f"write trim{t}_cs_2f.raw all\ndestroy all\n")
        jobs.append((3, f"trim{t}_noise", deck(f"trim {t} noise", nb, params=f"band={c} trim={t} vtune={vt} en0=1 ten=1 vkick=0 ikick=0",
                                                netlist=os.path.join(RUN, "cells_rgate.spice"), shunts=False),
                     [f"trim{t}_{x}.raw" for x in ("noise", "cs_lf", "cs_2f")]))
        jobs += osc_transients(f"ampm_t{t}", ampm_points(c, (VT_ENDS[0], mid[c], VT_ENDS[1]), t), t, "fit", AMPM_TRAN)
    return jobs


def trims(worst, mid, gcv, grid, nz, figs):
    """Phase noise, power and the figure of merit at trims 0, 4 and 7 at trim 4's worst point. Trim 4
    is that point of the grid (its inputs and parts are the rows'); trims 0 and 7 take their own tank
    (AC there), white and tail noise, amplitude and power, and their AM-PM sensitivity from the same
    model as the rows (am_pm_code on their own transients); the gates' noise and the tail's share as at
    trim 4. Power: V(VDD) x I(VSUP) over the transient's last periods (the IP's pin and the coil's
    centre tap, R4)."""
    c, vt = worst["code"], worst["vtune"]
    out = {}
    for t in (0, 4, 7):
        amp, fosc = tran_amp_freq(f"trim{t}_osc.raw", periods=PERIODS)
        raw, tt_, vd = measure.tran(f"trim{t}_osc.raw")
        _, t0, t1 = measure.frequency(tt_, vd, PERIODS)
        p = measure.supply_power(raw, tt_, t0, t1)
        if t == 4:
            pt, lf_t = worst, nz["lf"]
        else:
            f0s, slope = [], None
            for tag in ("ac_lo", "ac", "ac_hi"):
                r = measure.read_raw(f"trim{t}_{tag}.raw")
                f = measure.vec(r, "frequency")
                b = (1 / (measure.vec(r, "tankp") - measure.vec(r, "tankn"))).imag
                f0s.append(gm.resonance(f, b))
                if tag == "ac":
                    slope = gm.slope(f, b, f0s[-1])
            f0 = f0s[1]
            rn = measure.read_raw(f"trim{t}_noise.raw")
            s_w = float(np.interp(f0, measure.vec(rn, "frequency"), np.abs(measure.vec(rn, "inoise_spectrum")) ** 2))
            r2 = measure.read_raw(f"trim{t}_cs_2f.raw")
            sens = am_pm_code(c, t, (VT_ENDS[0], mid[c], VT_ENDS[1]), gcv, grid)
            figs["gate_x_max_v"] = max(figs["gate_x_max_v"], sens["x_peak"])
            pt = {"s_w": s_w + nz["kt4"] * nz["g_nqs"][c], "slope": slope, "amp": amp, "kvco": abs(f0s[2] - f0s[0]) / 0.1,
                  "h2": float(np.interp(2 * f0, nz["ft"], nz["h_tail"])),
                  "s2": float(np.interp(2 * f0, measure.vec(r2, "frequency"), tail_noise(r2))),
                  "dfdi": abs(sens["total"][VT_GRID.index(vt)])}
            lf_t = dict(nz["lf"], tail=tail_noise(measure.read_raw(f"trim{t}_cs_lf.raw")))   # same offsets
        parts = pn_parts(pt, lf_t, OFFSET)
        pn = gm.db(sum(parts.values()))
        fom = pn - 20 * math.log10(fosc / OFFSET) + 10 * math.log10(p / 1e-3)
        out[str(t)] = {"pn_dbc": pn, "p_mw": p * 1e3, "f_ghz": fosc / 1e9, "amp_v": amp, "fom_dbc": fom,
                       "dfdi_mhz_per_ma": pt["dfdi"] / 1e9, "parts_dbc": {k: gm.db(v) for k, v in parts.items()}}
        figs[f"trim{t}_pn_dbc"] = pn
        figs[f"trim{t}_p_mw"] = p * 1e3
        figs[f"trim{t}_fom_dbc"] = fom
        figs[f"trim{t}_dfdi_mhz_per_ma"] = pt["dfdi"] / 1e9
    return out


# ================================================================ the estimate
NODES = {}


def model():
    figs, data = {}, {"corner": CORNER, "vdd": VDD, "temp": TEMP}
    kinds = poly_resistors()
    if not kinds:
        raise BenchError("no poly resistor found in the netlist")
    # First batch: everything that needs no result of another run.
    ends = [p for c in CODES for p in ampm_points(c, VT_ENDS, 4)]
    checks = [p for c, vt in AMPM_CHECKS for p in ampm_points(c, (vt,), 4)]
    run_all(coil_jobs() + grid_jobs() + amplitude_jobs() + poly_jobs(kinds) + noise_jobs() + gate_cv_jobs() +
            osc_transients("ampm_t4", ends, 4, "ends", AMPM_TRAN) + osc_transients("ampm_t4", checks, 4, "check", AMPM_TRAN))
    y_coil = coil(figs, data)                                          # 1
    grid, kvco, kmax, mid, c_m = tank_grid(y_coil, figs)               # 2
    amp, f_osc, amp_at, a_check, f_check = amplitudes(figs)            # 3
    # Second batch: the driven points (amplitudes), the channel loss and the AM-PM transients at each
    # code's tuning-gain peak (the grid).
    run_all(driven_jobs(grid, amp_at) + nqs_jobs(mid) + supply_jobs() +
            osc_transients("ampm_t4", [p for c in CODES for p in ampm_points(c, (mid[c],), 4)], 4, "mid", AMPM_TRAN))
    f_model, _ = large_signal(grid, amp_at, y_coil, figs)             # 4
    bands(f_model, figs)                                               # 5
    poly_check(kinds, figs, data)                                      # 6
    nz = noise_densities(grid, mid, y_coil, figs, data)
    gcv = gate_cv(grid, c_m, figs)                                     # 7
    sens = am_pm(grid, mid, gcv, figs, data)
    pn_grid, worst = phase_noise(grid, kvco, kmax, amp_at, nz, sens, f_model, figs, data)   # 8
    supply_term(grid, kvco, pn_grid, figs, data)                       # 8b
    model_freq(f_model, f_osc, f_check, grid, figs)                    # 9
    if CORNER == "tt":                                                 # 10, 11
        # The trims, and the large-signal check of the conversions at the worst point (review M2,
        # model/inject.py: four transients of 170 ns, about 45 CPU-s each).
        run_all(trim_jobs(worst, mid) + [(9,) + j for j in inject.jobs(deck, worst, NODES["cs"])])
        data["trims"] = trims(worst, mid, gcv, grid, nz, figs)
        # FoM at tt with the row's figure: the worst point's phase noise, frequency and the IP's power
        # there at trim 4 (the power row's definition: VDD pin and centre tap).
        t4 = data["trims"]["4"]
        figs["fom_dbc"] = figs["pn_dbc"] - 20 * math.log10(t4["f_ghz"] * 1e9 / OFFSET) + 10 * math.log10(t4["p_mw"])
        inj = inject.figures(worst, measure)
        figs.update(inj)
        data["inject"] = dict(inj, pn_white_dbc=figs["pn_white_dbc"], pn_am_pm_dbc=figs["pn_am_pm_dbc"])
    data["tuning"] = {str(c): {"vtune": VT_GRID, "f_ss_ghz": [grid[(c, v)]["f0"] / 1e9 for v in VT_GRID],
                               "f_model_ghz": {f"{v:.2f}": f_model[(c, v)] / 1e9 for v in VT_LS},
                               "pn_dbc": [pn_grid[(c, v)] for v in VT_GRID],
                               "kvco_mhz_per_v": [kvco[(c, v)] / 1e6 for v in VT_GRID],
                               "dfdi_mhz_per_ma": [abs(x) / 1e9 for x in sens[c]["total"]]} for c in CODES}
    data["amplitude_v"] = {f"{c}_{vt}": amp[(c, vt)] for c in CODES for vt in VT_ENDS}
    data["figures"] = figs
    data["check"] = {"f_tran_c4_v0p9_ghz": f_check / 1e9, "a_tran_c4_v0p9_v": a_check,
                     "f_tran_ends_ghz": {f"{c}_{vt}": f_osc[(c, vt)] / 1e9 for c in (0, 7) for vt in VT_ENDS}}
    return figs, data


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(var):
            fail(f"{var} is not set: run through the sign-off tool")
    global NODES
    try:
        NODES = find_nodes()
        figs, data = model()
    except (BenchError, inject.InjectError, measure.Missing, ValueError) as e:
        fail(str(e))
    for k, v in figs.items():
        if not np.isfinite(v):
            fail(f"{k} is not a number")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    with open(os.path.join(RUN, "model.json"), "w") as fh:
        json.dump(data, fh, indent=1)


if __name__ == "__main__":
    main()
