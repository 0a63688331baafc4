#!/usr/bin/env bash
# Command bench ctrl_rtl: compiles rtl/ctrl.sv with the exhaustive testbench benches/ctrl_tb.sv in
# Icarus Verilog (-g2012) and runs it. The testbench prints each failing vector and 'failures = N'.
# Exits non-zero when the simulation itself fails (no iverilog or vvp, a compile error, a run that
# stops early or prints no count), so that the sign-off tool takes no figure from it.
# Run from the project's root; works in $SIGNOFF_DIR (build/ctrl_rtl when run by hand).
set -euo pipefail
dir=${SIGNOFF_DIR:-build/ctrl_rtl}
mkdir -p "$dir"
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || { echo "ctrl_rtl: $tool is not on this machine"; exit 2; }
done
iverilog -g2012 -Wall -Wno-timescale -o "$dir/ctrl_tb.vvp" -s ctrl_tb rtl/ctrl.sv benches/ctrl_tb.sv
# vvp's own status is kept; the log is checked for exactly one count line.
vvp -n "$dir/ctrl_tb.vvp" > "$dir/ctrl_tb.log" 2>&1 || { cat "$dir/ctrl_tb.log"; echo "ctrl_rtl: vvp failed"; exit 3; }
cat "$dir/ctrl_tb.log"
count=$(grep -cE '^failures = [0-9]+$' "$dir/ctrl_tb.log" || true)
if [ "$count" != "1" ]; then
  echo "ctrl_rtl: the testbench printed $count count lines, not one"
  exit 4
fi
