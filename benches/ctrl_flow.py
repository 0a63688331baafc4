#!/usr/bin/env python3
"""Command bench ctrl_flow: rtl/ctrl.sv through OpenROAD-flow-scripts on sky130hd, then its reports.

    python3 benches/ctrl_flow.py     (the sign-off tool's command, from the project's root)

Runs flow/ctrl/run.sh (the flow from Verilog to GDS in build/flow/ctrl, emptied first, then OpenSTA at
the slow and the fast Liberty corner, flow/ctrl/sta.tcl) with its log in $SIGNOFF_DIR, and reads:
  - OpenSTA's worst setup (max) and hold (min) path at each corner: setup_slack_slow_ns,
    setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns; check_setup must be clean (no
    unconstrained endpoint, no missing delay, no loop), else no path is believed;
  - the detailed router's DRC report (5_route_drc.rpt, one 'violation type:' entry a violation) against
    its log's last 'Number of violations': drc_violations;
  - the antenna check after detailed routing (drt_antennas.log, one 'Net: ' entry a violating net)
    against its log's last net count: antenna_violations.
A report that is missing, does not parse or disagrees with its log exits non-zero with no figure.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.getcwd()
RUN = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "ctrl_flow"))
WORK = os.path.join(ROOT, "build", "flow", "ctrl")
REPORTS = os.path.join(WORK, "reports", "sky130hd", "ctrl", "base")
LOGS = os.path.join(WORK, "logs", "sky130hd", "ctrl", "base")
STA = os.path.join(WORK, "sta")


def fail(msg):
    print(f"ctrl_flow: error: {msg}")
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail(f"{os.path.relpath(path, ROOT)} is missing")
    with open(path, errors="replace") as f:
        return f.read()


def slack(corner, kind):
    """The worst path's slack (ns) in OpenSTA's report of one corner and one check."""
    path = os.path.join(STA, f"{corner}_{kind}.rpt")
    text = read(path)
    want_type = "max" if kind == "setup" else "min"
    if f"Corner: {corner}" not in text or f"Path Type: {want_type}" not in text:
        fail(f"{os.path.relpath(path, ROOT)} holds no {want_type} path at corner {corner}")
    found = re.findall(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", text, re.M)
    if len(found) != 1:
        fail(f"{os.path.relpath(path, ROOT)}: {len(found)} slack lines, not one")
    value = float(found[0][0])
    if (value < 0) != (found[0][1] == "VIOLATED"):
        fail(f"{os.path.relpath(path, ROOT)}: slack {value} disagrees with its label {found[0][1]}")
    shutil.copy(path, RUN)
    return value


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        fail(f"the route log states no {what}")
    return int(found[-1])


def main():
    os.makedirs(RUN, exist_ok=True)
    log = os.path.join(RUN, "flow.log")
    r = subprocess.run(["bash", "flow/ctrl/run.sh", log], cwd=ROOT, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    # run.sh prints only on failure (the flow's own output is in the log, whose '=' lines would read
    # as figures); its words are shown here without them.
    for line in r.stdout.splitlines():
        print(line.replace("=", ":"))
    if r.returncode != 0:
        fail(f"flow/ctrl/run.sh exited with {r.returncode} (log {log})")
    if not os.path.isfile(os.path.join(WORK, "results", "sky130hd", "ctrl", "base", "6_final.gds")):
        fail("the flow built no GDS")

    check = read(os.path.join(STA, "check_setup.rpt"))
    if check.strip():
        print(check.replace("=", ":"))
        fail("OpenSTA's check_setup is not clean: the slacks would not cover every path")
    figures = {}
    for corner in ("slow", "fast"):
        figures[f"setup_slack_{corner}_ns"] = slack(corner, "setup")
        figures[f"hold_slack_{corner}_ns"] = slack(corner, "hold")

    route_log = read(os.path.join(LOGS, "5_2_route.log"))
    drc_rpt = read(os.path.join(REPORTS, "5_route_drc.rpt"))
    drc_entries = len(re.findall(r"^\s*violation type:", drc_rpt, re.M))
    drc_log = last_count(route_log, r"Number of violations = (\d+)\.", "DRC count")
    if drc_entries != drc_log:
        fail(f"the DRC report lists {drc_entries} violations, the route log {drc_log}")
    figures["drc_violations"] = drc_log

    ant_rpt = read(os.path.join(REPORTS, "drt_antennas.log"))
    ant_entries = len(re.findall(r"^Net: ", ant_rpt, re.M))
    ant_log = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                         "antenna net count")
    if ant_entries != ant_log:
        fail(f"the antenna report lists {ant_entries} nets, the route log {ant_log}")
    figures["antenna_violations"] = ant_log
    for name in ("5_route_drc.rpt", "drt_antennas.log"):
        shutil.copy(os.path.join(REPORTS, name), RUN)

    print(f"flow: build/flow/ctrl (GDS results/sky130hd/ctrl/base/6_final.gds); "
          f"STA reports in build/flow/ctrl/sta")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
