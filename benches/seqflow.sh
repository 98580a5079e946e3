#!/usr/bin/env bash
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/orfs
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base
kit_lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "seqflow: $*" >&2
  exit 1
}

# FLOW
# The platform's KLayout deck asks for four threads, so a copy with one is run instead.
rm -rf "$work"
mkdir -p "$work"
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/drc.lydrc"
grep -qx 'threads(1)' "$work/drc.lydrc" || fail "no thread setting in the KLayout deck"

if ! (cd "$work" && timeout 3600 make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/seqflow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    KLAYOUT_DRC_FILE="$work/drc.lydrc" finish drc) > "$work/make.log" 2>&1; then
  tail -n 30 "$work/make.log" >&2
  fail "flow failed, see $work/make.log"
fi

# VIOLATIONS
for report in "$reports/5_route_drc.rpt" "$reports/drt_antennas.log" "$reports/6_drc_count.rpt"; do
  [[ -f $report ]] || fail "missing $report"
done

route_drc=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)
antenna=$(grep -o 'ANT-0002\] Found [0-9]* net violations' "$logs/5_2_route.log" | tail -n 1 | awk '{print $3}')
klayout_drc=$(tr -d '[:space:]' < "$reports/6_drc_count.rpt")
for count in "$route_drc" "$antenna" "$klayout_drc"; do
  [[ $count =~ ^[0-9]+$ ]] || fail "unreadable violation count '$count'"
done

# TIMING
# Each corner is timed in a session of its own, because with both loaded a generated or gated
# clock's latency mixes them.
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  log=$work/timing_$corner.log
  RESULTS=$results CORNER_LIB=$lib SEQUENCER_SDC=$root/flow/seqflow/constraint.sdc \
    timeout 600 openroad -no_init -exit -threads 1 "$root/flow/seqflow/timing.tcl" > "$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "timing at $corner failed"; }

  for check in setup hold; do
    value=$(awk -v check="$check" '$1 == "slack" && $2 == check {print $3}' "$log")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $check slack at $corner"
    slack[${check}_$corner]=$value
  done
  cells=$(awk '$1 == "cells" {print $2}' "$log")
  [[ $cells =~ ^[0-9]+$ ]] || fail "no cell count at $corner"
done

# FIGURES
echo "violations = $((route_drc + antenna + klayout_drc))"
echo "route_drc_violations = $route_drc"
echo "antenna_violations = $antenna"
echo "klayout_drc_violations = $klayout_drc"
for name in setup_slow hold_slow setup_fast hold_fast; do
  echo "${name%_*}_slack_${name#*_}_ns = ${slack[$name]}"
done
printf '%s\n' "${slack[@]}" | sort -g | head -n 1 | sed 's/^/worst_slack_ns = /'
echo "cells = $cells"
