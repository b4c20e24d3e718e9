#!/usr/bin/env bash
# storc_logic through the stock ORFS flow (sky130hd) into build/flow, then the routed result judged
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/storc_logic/base
reports=$work/reports/sky130hd/storc_logic/base
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile in $FLOW_HOME"; exit 1; }
export TMPDIR=/tmp

# CORES
# signoff gives a command bench one core and sets OMP_NUM_THREADS=1, which nproc obeys; the router
# scales with threads, so the flow takes the machine's cores, four at most
cores=${NUM_CORES:-$(env -u OMP_NUM_THREADS nproc)}
(( cores > 4 )) && cores=4

config() {
  make --no-print-directory -f flow/config.mk --eval='print-%: ; @echo $($*)' "print-$1"
}
slow_lib=$(config SLOW_LIB_FILES)
fast_lib=$(config FAST_LIB_FILES)
typical_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# FLOW
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish drc > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "flow: ORFS failed (see $work/flow.log)"
  exit 1
fi
echo "flow_minutes = $(( ($(date +%s) - start) / 60 ))"
echo "flow_cores = $cores"

# JUDGE
# one corner loaded a session, on the final odb and SPEF; typical gives area and power
for corner in slow fast typical; do
  lib_var=${corner}_lib
  if ! FLOW_RESULTS=$results FLOW_SDC=$root/flow/storc_logic.sdc JUDGE_CORNER=$corner \
      JUDGE_LIB=${!lib_var} openroad -no_init -no_splash -exit flow/judge.tcl > "$work/judge_$corner.log" 2>&1; then
    tail -20 "$work/judge_$corner.log"
    echo "flow: the $corner judge failed"
    exit 1
  fi
done

python3 scripts/flow_figures.py "$reports" "$work/logs/sky130hd/storc_logic/base" "$work"
