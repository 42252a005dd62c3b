#!/usr/bin/env bash
# Controller and correction testbenches and the reset test in Icarus
set -euo pipefail

out="${SIGNOFF_DIR:-build/tb}"
mkdir -p "$out"
rtl=(rtl/scan_flop.sv rtl/clock_branch.sv rtl/sar_ctrl.sv rtl/sar_correct.sv rtl/sar_logic.sv rtl/sar_logic_cosim.sv)
weights=benches/nominal_weights.txt

simulate() {
  local bench=$1
  shift
  iverilog -g2012 -Wall -Wno-timescale -I rtl -o "$out/$bench.vvp" -s "$bench" "${rtl[@]}" "tb/$bench.sv"
  vvp -n "$out/$bench.vvp" "$@" > "$out/$bench.log" || { cat "$out/$bench.log"; exit 1; }
}

simulate sar_ctrl_tb "+weights=$weights"
simulate sar_correct_tb "+weights=$weights"
simulate sar_logic_reset_tb

# Print the failure messages, then each figure summed over its benches. A log
# without exactly one figure line means the simulation stopped early, and then
# no sum is printed.
status=0
failures=0
unknown_outputs=0
for check in "sar_ctrl_tb failures" "sar_correct_tb failures" "sar_logic_reset_tb unknown_outputs"; do
  set -- $check
  grep -E '^(FAIL|UNKNOWN) ' "$out/$1.log" || true
  lines=$(grep -E "^$2 = [0-9]+\$" "$out/$1.log" || true)
  if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
    echo "$1: not exactly one '$2' line in $out/$1.log" >&2
    status=1
    continue
  fi
  value=${lines##* = }
  echo "$1: $2 $value"
  case $2 in
    failures) failures=$((failures + value)) ;;
    unknown_outputs) unknown_outputs=$((unknown_outputs + value)) ;;
  esac
done
if [ $status -eq 0 ]; then
  echo "failures = $failures"
  echo "unknown_outputs = $unknown_outputs"
fi
exit $status
