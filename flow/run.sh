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

# ACTIVITY
# the routed netlist beside the RTL in the model harness (flow/storc_activity_tb.sv), which fails
# if the two differ. The flops' unit delay is needed: the clock tree's buffers are zero-delay
# too, so a flop's output must change after every flop has seen the edge.
activity=$work/activity
cell_models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$activity"
sed 's/^module storc_logic\b/module storc_logic_routed/' "$results/6_final.v" > "$activity/storc_logic_routed.v"
grep -q '^module storc_logic_routed\b' "$activity/storc_logic_routed.v" \
  || { echo "flow: no module storc_logic in $results/6_final.v"; exit 1; }
make_var() {
  make --no-print-directory --eval='print-%: ; @echo $($*)' "print-$1"
}
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s storc_activity_tb -o "$activity/activity.vvp" \
    $(make_var MODEL_SV) rtl/storc_logic_top.v $(make_var RTL) flow/storc_activity_tb.sv \
    "$activity/storc_logic_routed.v" "$cell_models/primitives.v" "$cell_models/sky130_fd_sc_hd.v" \
    > "$activity/iverilog.log" 2>&1; then
  tail -20 "$activity/iverilog.log"
  echo "flow: the activity testbench did not compile"
  exit 1
fi
# the example stage of the model tests; a -1 dBFS sine of 51 cycles in 256 conversions (99.6 kHz)
for window in calibration normal; do
  if ! vvp -n "$activity/activity.vvp" +params=tests/cases/model_tt_example.params +mode=sine \
      +sine_amp=0.53475 +sine_cycles=51 +sine_n=256 +avg=0 +noise=1 +seed=1 \
      +out="$activity/codes_$window.txt" +vcd="$activity/$window.vcd" +window=$window \
      > "$activity/$window.log" 2>&1 || ! grep -q '^activity_clocks = ' "$activity/$window.log"; then
    tail -20 "$activity/$window.log"
    echo "flow: the $window activity run failed"
    exit 1
  fi
done

# JUDGE
# one corner loaded an openroad run, on the final odb and SPEF; typical gives area and power
for corner in slow fast typical; do
  lib_var=${corner}_lib
  if ! FLOW_RESULTS=$results FLOW_SDC=$root/flow/storc_logic.sdc JUDGE_CORNER=$corner \
      JUDGE_VCD=$activity/normal.vcd JUDGE_VCD_CALIBRATION=$activity/calibration.vcd \
      JUDGE_LIB=${!lib_var} openroad -no_init -no_splash -exit flow/judge.tcl > "$work/judge_$corner.log" 2>&1; then
    tail -20 "$work/judge_$corner.log"
    echo "flow: the $corner judge failed"
    exit 1
  fi
done

python3 scripts/flow_figures.py "$reports" "$work/logs/sky130hd/storc_logic/base" "$work"
