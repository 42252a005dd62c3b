#!/usr/bin/env bash
# sar_logic through the kit's stock OpenROAD flow, then OpenSTA at each Liberty corner
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"
root="$(pwd)"
work="$(realpath -m "${SIGNOFF_DIR:-build}/flow")"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
rm -rf "$work"
mkdir -p "$work"

# ABC can hang with a long TMPDIR when TERM is unset or dumb, so it gets /tmp.
export TMPDIR=/tmp

# Under make test, the jobserver flags of the outer make reach this one, and
# the stock flow's targets are not safe to build in parallel.
unset MAKEFLAGS MFLAGS MAKELEVEL

# comparator decision time at ss_cold, for the SDC
export DECISION_TCL="$work/decision.tcl"
(cd "$root" && python3 -m benches.decision "$DECISION_TCL") > "$work/decision.log" 2>&1 < /dev/null || {
  cat "$work/decision.log"
  echo "decision time failed, log in $work/decision.log" >&2
  exit 1
}
cat "$work/decision.log"

# place and route
start=$(date +%s)
if ! (cd "$work" && make -j1 -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" finish) > "$work/flow.log" 2>&1 < /dev/null; then
  tail -n 40 "$work/flow.log"
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow run took $(( $(date +%s) - start )) s"

# timing, one Liberty corner at a time
results="$work/results/sky130hd/sar_logic/base"
slow=()
fast=()
for corner in ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95 ff_100C_1v95; do
  log="$work/timing_$corner.log"
  if ! LIBERTY="$liberty/sky130_fd_sc_hd__$corner.lib" NETLIST="$results/6_final.v" \
       SPEF="$results/6_final.spef" SDC="$root/flow/constraint.sdc" \
       sta -no_init -exit "$root/flow/timing.tcl" > "$log" 2>&1 < /dev/null; then
    tail -n 20 "$log"
    echo "timing failed at $corner, log in $log" >&2
    exit 1
  fi
  case $corner in
    ss_*) slow+=(--slow "$log") ;;
    ff_*) fast+=(--fast "$log") ;;
  esac
done

logs="$work/logs/sky130hd/sar_logic/base"
python3 "$root/flow/read_reports.py" --route "$logs/5_2_route.json" --size "$logs/6_report.json" \
  "${slow[@]}" "${fast[@]}"
