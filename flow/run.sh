#!/usr/bin/env bash
# rtl/sequencer.sv through OpenROAD-flow-scripts at 20 MHz, timed at slow and fast (doc/blocks/flow.md)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
pdk=${PDK_ROOT:-/opt/pdk}
rules=$pdk/ihp-sg13g2/libs.tech/librelane/openrcx
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

for file in "$rules/ihp-sg13g2.max.magic.rules" "$rules/ihp-sg13g2.min.magic.rules" \
  "$lib/sg13g2_stdcell_slow_1p08V_125C.lib" "$lib/sg13g2_stdcell_fast_1p32V_m40C.lib"; do
  [[ -f $file ]] || fail "missing $file"
done

mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs
rm -rf "$work" "$run/timing"
mkdir -p "$work" "$run/timing"

# ORFS' folders for this design, as its variables.mk names them
sub=ihp-sg13g2/sequencer/base
results=$work/results/$sub
logs=$work/logs/$sub
reports=$work/reports/$sub

# ORFS runs its steps one at a time, whatever make or job server called this script.
unset MAKEFLAGS MFLAGS

# The flow runs from the run folder, so that files a tool drops in its working folder land there.
cd "$run"
flow_log=$run/flow.log
echo "flow: ORFS through detailed routing and the final report, log in $flow_log" >&2
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  "$logs/6_report.log" >"$flow_log" 2>&1; then
  tail -n 30 "$flow_log" >&2
  fail "ORFS stopped; see $flow_log"
fi

odb=$results/6_final.odb
[[ -s $odb ]] || fail "no final ODB at $odb"

# Standard cells after synthesis, from Yosys' statistics
stat=$reports/synth_stat.txt
[[ -s $stat ]] || fail "no synthesis statistics at $stat"
cells=$(awk '$3 == "cells" && $1 ~ /^[0-9]+$/ {n = $1} END {print n}' "$stat")
[[ $cells =~ ^[0-9]+$ ]] || fail "no cell count in $stat"
echo "flow: $cells standard cells after synthesis" >&2

# Violations that detailed routing left, from its own metrics
route_json=$logs/5_2_route.json
[[ -s $route_json ]] || fail "no detailed routing metrics at $route_json"
violations=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
if not isinstance(value, int) or value < 0:
    sys.exit("drc_errors is not a count")
print(value)
' "$route_json") || fail "no violation count in $route_json"

# One openroad session per corner: slow cells with the kit's maximum RC, fast with its minimum
declare -A corner_lib=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
declare -A corner_rules=([slow]=ihp-sg13g2.max.magic.rules [fast]=ihp-sg13g2.min.magic.rules)
for corner in slow fast; do
  echo "flow: timing at $corner" >&2
  if ! TIMING_ODB=$odb TIMING_LIB=$lib/${corner_lib[$corner]} \
    TIMING_RULES=$rules/${corner_rules[$corner]} TIMING_SDC=$root/flow/sequencer.sdc \
    TIMING_OUT=$run/timing TIMING_CORNER=$corner \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
    >"$run/timing/$corner.log" 2>&1; then
    tail -n 20 "$run/timing/$corner.log" >&2
    fail "timing at $corner stopped; see $run/timing/$corner.log"
  fi
done

# The worst of both corners; a missing or unbounded slack is refused
slacks=$(python3 -c '
import math, sys
worst = {}
for path in sys.argv[1:]:
    values = dict(line.split() for line in open(path))
    for name in ("setup", "hold"):
        value = float(values[name])
        # A slack beyond a clock period means that no path was timed.
        if not math.isfinite(value) or abs(value) > 50:
            sys.exit("%s: %s slack %s is not a timed path" % (path, name, value))
        print("flow: %s: %s %.4f ns" % (path, name, value), file=sys.stderr)
        worst[name] = min(worst.get(name, value), value)
print("%.4f %.4f" % (worst["setup"], worst["hold"]))
' "$run/timing/slow.txt" "$run/timing/fast.txt") || fail "unreadable slack in $run/timing"
read -r setup hold <<<"$slacks"

echo "flow: CPU time (user, system) of this shell, then of the tools it ran:" >&2
times >&2

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
