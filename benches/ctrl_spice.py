#!/usr/bin/env python3
"""Command bench ctrl_spice: the transistor ctrl (ip/ctrl.spice) against rtl/ctrl.sv, all 128 vectors.

    python3 benches/ctrl_spice.py     (the sign-off tool's command, from the project's root)

1. Expected outputs: Icarus Verilog runs rtl/ctrl.sv in benches/ctrl_tb.sv with +dump, one line a
   vector of the design's 11 outputs.
2. ngspice runs benches/ctrl_spice.spice, copied into $SIGNOFF_DIR with $SIGNOFF_HEADER and
   $SIGNOFF_NETLIST included after its title; it drives the vectors as a binary counter (4 ns each,
   100 ps edges) and writes the inputs and outputs.
3. Each output is read 50 ps before its vector ends and taken as 1 above VDD/2, 0 below; each input
   is read the same way and must spell the vector's index, so that a wrong drive cannot pass.

Prints each mismatching vector (in words, with no '=' sign, so that no figure is read from it), the
least distance of any output from VDD/2, and 'mismatches = N' (vectors with any output wrong). A
missing tool, a failed compile or simulation, a short or missing waveform or a line that does not parse
exits non-zero with no figure.
"""
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
RUN = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "ctrl_spice"))
T_NS = 4.0          # one vector, as in the deck
READ_NS = 0.05      # read this long before a vector's end
N_VEC = 128
OUTPUTS = ["EN_ON", "EN_OFF", "SW2", "SW1", "SW0", "SWB2", "SWB1", "SWB0",
           "TRIM_ON2", "TRIM_ON1", "TRIM_ON0"]
INPUTS = ["EN", "BAND2", "BAND1", "BAND0", "TRIM2", "TRIM1", "TRIM0"]   # bits 6 down to 0


def fail(msg):
    print(f"ctrl_spice: error: {msg}")
    sys.exit(1)


def run(cmd, log, cwd):
    """Runs a command with its output in a log; a non-zero exit fails the bench."""
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        with open(log) as f:
            sys.stdout.write(f.read()[-3000:])
        fail(f"{cmd[0]} exited with {r.returncode} (log {log})")


def expected():
    """The RTL's outputs for the 128 vectors, from Icarus: {vector: [11 bits]}."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on this machine")
    vvp = os.path.join(RUN, "ctrl_tb.vvp")
    dump = os.path.join(RUN, "rtl_outputs.txt")
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", vvp, "-s", "ctrl_tb",
         os.path.join(ROOT, "rtl/ctrl.sv"), os.path.join(ROOT, "benches/ctrl_tb.sv")],
        os.path.join(RUN, "iverilog.log"), RUN)
    if os.path.exists(dump):
        os.remove(dump)
    run(["vvp", "-n", vvp, f"+dump={dump}"], os.path.join(RUN, "ctrl_tb.log"), RUN)
    table = {}
    with open(dump) as f:
        for line in f:
            parts = line.split()
            if len(parts) != 1 + len(OUTPUTS) or any(p not in ("0", "1") for p in parts[1:]):
                fail(f"the RTL dump has a line that does not parse (an X or Z output?): {line.strip()}")
            table[int(parts[0])] = [int(p) for p in parts[1:]]
    if sorted(table) != list(range(N_VEC)):
        fail(f"the RTL dump holds {len(table)} vectors, not 0 to {N_VEC - 1}")
    return table


def simulate():
    """ngspice on the deck; returns (time in ns, {node: voltages})."""
    if shutil.which("ngspice") is None:
        fail("ngspice is not on this machine")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not os.path.exists(header) or not os.path.exists(netlist):
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the sign-off tool's files")
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)   # the deck runs in RUN
    with open(os.path.join(ROOT, "benches/ctrl_spice.spice")) as f:
        lines = f.read().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    with open(os.path.join(RUN, "ctrl_spice.spice"), "w") as f:
        f.write("\n".join(deck) + "\n")
    dat = os.path.join(RUN, "ctrl_spice.dat")
    if os.path.exists(dat):
        os.remove(dat)
    log = os.path.join(RUN, "ngspice.log")
    run(["ngspice", "-b", "ctrl_spice.spice"], log, RUN)
    with open(log) as f:
        text = f.read()
    for bad in ("Error", "error:", "Timestep too small", "singular matrix"):
        if bad in text:
            fail(f"ngspice reported '{bad}' (log {log})")
    if not os.path.exists(dat):
        fail("ngspice wrote no waveform")
    with open(dat) as f:
        names = f.readline().split()
    want = ["time"] + [f"v({n.lower()})" for n in INPUTS + OUTPUTS]
    if [n.lower() for n in names] != want:
        fail(f"the waveform's columns are {names}, not {want}")
    data = np.loadtxt(dat, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(want) or not np.all(np.isfinite(data)):
        fail("the waveform does not parse")
    t = data[:, 0] * 1e9
    if t[-1] < N_VEC * T_NS - 1e-3:
        fail(f"the transient stopped at {t[-1]:.3f} ns, before {N_VEC * T_NS:.0f} ns")
    return t, {n: data[:, i + 1] for i, n in enumerate(INPUTS + OUTPUTS)}


def main():
    os.makedirs(RUN, exist_ok=True)
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not vdd_text:
        fail("SIGNOFF_VDD is not set")
    vdd = float(vdd_text)
    exp = expected()
    t, v = simulate()
    half = vdd / 2
    mismatches = 0
    least = (np.inf, None, None)
    for vec in range(N_VEC):
        at = (vec + 1) * T_NS - READ_NS
        drive = 0
        for bit, name in zip(range(6, -1, -1), INPUTS):
            level = float(np.interp(at, t, v[name]))
            if abs(level - half) < 0.4 * vdd:
                fail(f"input {name} is at {level:.3f} V at {at:.2f} ns, not at a rail")
            drive |= (level > half) << bit
        if drive != vec:
            fail(f"vector {vec} was driven as {drive}: the deck's counter is wrong")
        wrong = []
        for name, want in zip(OUTPUTS, exp[vec]):
            level = float(np.interp(at, t, v[name]))
            got = int(level > half)
            if abs(level - half) < least[0]:
                least = (abs(level - half), vec, name)
            if got != want:
                wrong.append(f"{name} {level:.3f} V (RTL {want})")
        if wrong:
            mismatches += 1
            print(f"MISMATCH vector {vec} (EN {vec >> 6 & 1} BAND {vec >> 3 & 7:03b} "
                  f"TRIM {vec & 7:03b}): " + ", ".join(wrong))
    print(f"least distance of an output from VDD/2: {least[0]:.3f} V (vector {least[1]}, {least[2]}); "
          f"VDD {vdd} V, {N_VEC} vectors of {T_NS:.0f} ns, read {READ_NS * 1000:.0f} ps before each end")
    print(f"mismatches = {mismatches}")


if __name__ == "__main__":
    main()
