#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# seqflow.sh    Sequencer through the stock flow, then timed
# ---------------------------------------------------------------------------
# Run from the project's root. Everything is written under $SIGNOFF_DIR, or
# build/seqflow without it; the flow itself is read-only.
# Prints setup_slack_ns, hold_slack_ns (worst of the slow and fast corners,
# 5% derate, flow's RCX parasitics) and route_violations. A figure whose
# step failed or whose report is missing or unread is not printed, and the
# script then exits 1.
set -euo pipefail

root=$(pwd)
[[ -f $root/flow/config.mk && -f $root/rtl/selftest_seq.sv ]] || {
  echo "seqflow: run from the project's root, with rtl/selftest_seq.sv" >&2; exit 1; }
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

out=$(realpath -m "${SIGNOFF_DIR:-build/seqflow}")
work=$out/orfs
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# stock flow, synthesis to final report; the working folder is build's,
# since the final extraction writes a scratch file where it runs
echo "seqflow: flow log in $out/flow.log"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${SEQFLOW_CORES:-2}" ) >"$out/flow.log" 2>&1; then
  echo "seqflow: stock flow failed (last lines of flow.log follow)" >&2
  tail -20 "$out/flow.log" >&2
  exit 1
fi
results=$work/results/sky130hd/selftest_seq/base
logs=$work/logs/sky130hd/selftest_seq/base
reports=$work/reports/sky130hd/selftest_seq/base
echo "seqflow: flow done in $(( $(date +%s) - start )) s"

status=0

# cell count from the final report (report_cell_usage)
cells=$(awk '/^Cell type report/ {on = 1} on && /^ *Total/ {print $2; exit}' \
          "$logs/6_report.log" 2>/dev/null || true)
if [[ $cells =~ ^[0-9]+$ ]]; then
  echo "seqflow: final cells $cells, fill and taps included (6_report.log)"
else
  echo "seqflow: cell count unread in 6_report.log" >&2; status=1
fi

# routed design at each corner alone, on the flow's SPEF
libdir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A lib=([slow]=sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib)
setup=""; hold=""; timed=1
for corner in slow fast; do
  log=$out/sta_$corner.log
  if ! SEQFLOW_LIB=$libdir/${lib[$corner]} SEQFLOW_ODB=$results/6_final.odb \
       SEQFLOW_SPEF=$results/6_final.spef SEQFLOW_SDC=$root/flow/constraint.sdc \
       openroad -no_init -no_splash -exit "$root/flow/sta.tcl" >"$log" 2>&1; then
    echo "seqflow: timing at $corner failed (sta_$corner.log)" >&2; timed=0; continue
  fi
  s=$(awk '$1 == "seqflow_sta" && $2 == "setup" {print $3}' "$log")
  h=$(awk '$1 == "seqflow_sta" && $2 == "hold" {print $3}' "$log")
  num='^-?[0-9]+\.[0-9]+$'
  if [[ ! $s =~ $num || ! $h =~ $num ]]; then
    echo "seqflow: slack unread in sta_$corner.log" >&2; timed=0; continue
  fi
  echo "seqflow: $corner (${lib[$corner]}): setup $s ns, hold $h ns"
  setup=$(awk -v a="$s" -v b="$setup" 'BEGIN {print (b == "" || a < b) ? a : b}')
  hold=$(awk -v a="$h" -v b="$hold" 'BEGIN {print (b == "" || a < b) ? a : b}')
done
if (( timed )); then
  echo "setup_slack_ns = $setup"
  echo "hold_slack_ns = $hold"
else
  status=1
fi

# violations left by detailed routing: the DRC report and the router's own
# count must both be there and agree
drc=$reports/5_route_drc.rpt
count=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json" 2>/dev/null || true)
if [[ ! -f $drc ]]; then
  echo "seqflow: route DRC report missing ($drc)" >&2; status=1
elif [[ ! $count =~ ^[0-9]+$ ]]; then
  echo "seqflow: route violation count unread in 5_2_route.json" >&2; status=1
elif (( $(grep -c '^violation type' "$drc" || true) != count )); then
  echo "seqflow: 5_route_drc.rpt and 5_2_route.json disagree" >&2; status=1
else
  echo "route_violations = $count"
fi

echo "seqflow: done in $(( $(date +%s) - start )) s"
exit $status
