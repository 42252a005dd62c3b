#!/usr/bin/env bash
# Controller testbench and reset test in Icarus
set -euo pipefail

out="${SIGNOFF_DIR:-build/tb}"
mkdir -p "$out"
rtl=(rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv)

# self-checking testbench
iverilog -g2012 -Wall -Wno-timescale -o "$out/sar_ctrl_tb.vvp" -s sar_ctrl_tb "${rtl[@]}" tb/sar_ctrl_tb.sv
vvp -n "$out/sar_ctrl_tb.vvp" +weights=benches/nominal_weights.txt > "$out/sar_ctrl_tb.log" \
  || { cat "$out/sar_ctrl_tb.log"; exit 1; }

# reset test
iverilog -g2012 -Wall -Wno-timescale -o "$out/sar_ctrl_reset_tb.vvp" -s sar_ctrl_reset_tb "${rtl[@]}" tb/sar_ctrl_reset_tb.sv
vvp -n "$out/sar_ctrl_reset_tb.vvp" > "$out/sar_ctrl_reset_tb.log" \
  || { cat "$out/sar_ctrl_reset_tb.log"; exit 1; }

# Print the failure messages with the figures. A log without its figure
# line means the simulation stopped early.
status=0
for check in "sar_ctrl_tb failures" "sar_ctrl_reset_tb unknown_outputs"; do
  set -- $check
  grep -E '^(FAIL|UNKNOWN) ' "$out/$1.log" || true
  if ! grep -E "^$2 = [0-9]+\$" "$out/$1.log"; then
    echo "$1: no '$2' line in $out/$1.log" >&2
    status=1
  fi
done
exit $status
