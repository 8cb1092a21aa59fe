#!/bin/sh
# gain_sequencer through the stock flow, then its violations and slacks at each corner
set -eu

root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Yosys's abc hangs with a dumb terminal and a long TMPDIR.
export TMPDIR=/tmp
export PROJECT_ROOT="$root"
export WORK_HOME="$out/orfs"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# place and route, no LVS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" finish >"$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "flow: make failed, see $out/flow.log" >&2
  exit 1
fi

results="$WORK_HOME/results/sky130hd/gain_sequencer/base"
reports="$WORK_HOME/reports/sky130hd/gain_sequencer/base"
logs="$WORK_HOME/logs/sky130hd/gain_sequencer/base"
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# one corner loaded at a time
for corner in slow fast; do
  case $corner in
    slow) lib="$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib" ;;
    fast) lib="$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
  esac
  if ! FLOW_LIB="$lib" FLOW_ODB="$results/6_final.odb" FLOW_SPEF="$results/6_final.spef" \
       FLOW_SDC="$root/flow/constraint.sdc" \
       openroad -no_init -no_splash -exit "$root/flow/corner_timing.tcl" >"$out/timing_$corner.log" 2>&1; then
    tail -n 20 "$out/timing_$corner.log" >&2
    echo "flow: timing at $corner failed" >&2
    exit 1
  fi
done

python3 "$root/flow/flow_report.py" \
  --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" \
  --antenna-report "$reports/drt_antennas.log" \
  --slow "$out/timing_slow.log" \
  --fast "$out/timing_fast.log"
