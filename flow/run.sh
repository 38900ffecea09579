#!/bin/bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log"
  echo "flow: the OpenROAD flow stopped, see $work/flow.log" >&2
  exit 1
}

# Folders as the flow names them under WORK_HOME
results=$work/results/ihp-sg13g2/calibration/base
logs=$work/logs/ihp-sg13g2/calibration/base

# One library a session, so no corner's clock latency leaks into the other
: > "$work/timing.log"
for corner in slow fast; do
  case $corner in
    slow) library=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) library=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS_DIR=$results PROJECT_ROOT=$root CORNER_NAME=$corner CORNER_LIB=$library \
    openroad -exit -no_init flow/report.tcl >> "$work/timing.log" 2>&1
done

python3 -m bazmdac.flow --timing "$work/timing.log" --route "$logs/5_2_route.log"
