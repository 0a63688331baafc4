#!/usr/bin/env bash
# Runs OpenROAD-flow-scripts on flow/ctrl/config.mk from Verilog to GDS in build/flow/ctrl (emptied
# first: nothing of an earlier run is read), then flow/ctrl/sta.tcl, which writes OpenSTA's reports at
# the slow and the fast corner. Run from the project's root; the flow's output goes to the log named
# as the first argument (default build/flow/ctrl/flow.log). Exits non-zero when a step fails.
set -euo pipefail
root=$(pwd)
work="$root/build/flow/ctrl"
log=${1:-$work/flow.log}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
[ -d "$flow_home" ] || { echo "run.sh: no OpenROAD-flow-scripts at $flow_home"; exit 2; }
[ -n "${PDK_ROOT:-}" ] || { echo "run.sh: PDK_ROOT is not set"; exit 2; }
rm -rf "$work"
mkdir -p "$work" "$(dirname "$log")"
# Two cores for the flow (CI shares the machine).
make -C "$flow_home" DESIGN_CONFIG="$root/flow/ctrl/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  >"$log" 2>&1 || { tail -40 "$log"; echo "run.sh: the flow failed (log $log)"; exit 3; }
results="$work/results/sky130hd/ctrl/base"
for f in 6_final.gds 6_final.odb 6_final.spef; do
  [ -s "$results/$f" ] || { echo "run.sh: the flow wrote no $f"; exit 4; }
done
# The corners' Liberty files as config.mk sets them (one place), through the flow's print- target.
lib_files() {
  make -s -C "$flow_home" DESIGN_CONFIG="$root/flow/ctrl/config.mk" WORK_HOME="$work" "print-$1" \
    | sed -n "s/^$1: //p"
}
slow_libs=$(lib_files SLOW_LIB_FILES)
fast_libs=$(lib_files FAST_LIB_FILES)
[ -n "$slow_libs" ] && [ -n "$fast_libs" ] || { echo "run.sh: no corner Liberty from config.mk"; exit 4; }
CTRL_RESULTS="$results" CTRL_REPORTS="$work/sta" CTRL_SDC="$root/flow/ctrl/constraint.sdc" \
  CTRL_SLOW_LIB_FILES="$slow_libs" CTRL_FAST_LIB_FILES="$fast_libs" \
  openroad -no_init -exit -threads 1 "$root/flow/ctrl/sta.tcl" >"$work/sta.log" 2>&1 \
  || { tail -40 "$work/sta.log"; echo "run.sh: OpenSTA failed (log $work/sta.log)"; exit 5; }
