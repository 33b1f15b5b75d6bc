#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/${FLOW_BUILD:-flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"
threads=${FLOW_THREADS:-2}

# a fresh work area every run, so that no stale result is timed
rm -rf "$work"
mkdir -p "$work"
cd "$work"
export PROJECT_ROOT=$root

# settings of a calling make must not reach the flow's own
unset MAKEFLAGS MFLAGS MAKELEVEL

started=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$threads" finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow: OpenROAD flow failed, log in $work/flow.log" >&2
  exit 1
fi

# one corner loaded at a time
results=$work/results/sky130hd/sequencer/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$library/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) liberty=$library/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  if ! FLOW_LIBERTY=$liberty FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
      FLOW_SDC=$root/flow/constraint.sdc \
      openroad -no_init -no_splash -threads "$threads" -exit "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1; then
    tail -n 20 "timing_$corner.log" >&2
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

cd "$root"
"${PYTHON:-python3}" -m flow.figures "$work" > "$work/figures.txt"
echo "flow_s = $(( $(date +%s) - started ))" >> "$work/figures.txt"
cat "$work/figures.txt"
