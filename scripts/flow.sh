#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh   stock OpenROAD flow and power of the sequencer
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
work=$out/orfs
results=$work/results/sky130hd/wh_sequencer/base
reports=$work/reports/sky130hd/wh_sequencer/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

export FLOW_RESULTS=$results
export SEQUENCER_SDC=$root/flow/wh_sequencer.sdc

fail() { echo "flow: $*" >&2; exit 1; }

# One figure "name = number" from a log, or stop
figure() {
  local value
  value=$(awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $1 in $2"
  echo "$value"
}

openroad_run() {
  openroad -no_init -no_splash -threads 2 -exit "$1" > "$2" 2>&1 || { tail -20 "$2"; fail "$1 failed, see $2"; }
}

for source in rtl/wh_clock_gate.sv rtl/wh_sequencer.sv; do
  [[ -f $root/$source ]] || fail "$source is missing"
done

rm -rf "$work" "$out/activity"
mkdir -p "$work" "$out/activity"

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
  tail -40 "$out/flow.log"
  fail "the flow stopped, see $out/flow.log"
fi
awk '/^Log +Elapsed/ { table = "" } { table = table $0 "\n" } /^Total +[0-9]+ +[0-9]+ *$/ { printf "%s", table; exit }' "$out/flow.log"
echo "flow: $((SECONDS - start)) s"

for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "$file was not written"
done

gates=$(grep -c 'sky130_fd_sc_hd__dlclkp_[0-9]' "$results/6_final.v" || true)
(( gates > 0 )) || fail "no clock gate left in 6_final.v"
echo "clock gates: $gates"

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

# The router writes its report even when it is clean
[[ -f $reports/5_route_drc.rpt ]] || fail "no routing DRC report"
drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)

openroad_run "$root/flow/violations.tcl" "$out/violations.log"
antenna=$(figure antenna_nets "$out/violations.log")
unrouted=$(figure unrouted_nets "$out/violations.log")
echo "routing DRC $drc, antenna $antenna, unrouted $unrouted"

# ------------------------------------------------------------------------------
# Slack, one corner at a time
# ------------------------------------------------------------------------------

declare -A corner_lib=(
  [slow]=sky130_fd_sc_hd__ss_n40C_1v60.lib
  [fast]=sky130_fd_sc_hd__ff_100C_1v95.lib
)
declare -A slack
for corner in slow fast; do
  CORNER_LIB=$libs/${corner_lib[$corner]} openroad_run "$root/flow/slack.tcl" "$out/slack_$corner.log"
  setup=$(figure setup_slack_ns "$out/slack_$corner.log")
  hold=$(figure hold_slack_ns "$out/slack_$corner.log")
  slack[$corner]=$(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b) ? a : b }')
  echo "$corner: setup $setup ns, hold $hold ns"
done

# ------------------------------------------------------------------------------
# Activity and power
# ------------------------------------------------------------------------------
# Activity: a gate-level run of 6_final.v with the kit's functional models in
# the default mode (period 1024, full windows), host inputs static after one
# code write, dumped over two whole refresh periods (2048 cycles at 1 MHz) and
# read into OpenSTA with read_vcd.

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s wh_sequencer_activity_tb \
  -o "$out/activity/tb.vvp" "$models/primitives.v" "$models/sky130_fd_sc_hd.v" \
  "$results/6_final.v" "$root/flow/wh_sequencer_activity_tb.sv" \
  > "$out/activity/compile.log" 2>&1 || { tail -20 "$out/activity/compile.log"; fail "gate-level compile failed"; }
vvp -n "$out/activity/tb.vvp" +vcd="$out/activity/activity.vcd" > "$out/activity/sim.log" 2>&1 \
  || { tail -20 "$out/activity/sim.log"; fail "gate-level run failed"; }
windows=$(figure activity_windows "$out/activity/sim.log")

TT_LIB=$libs/sky130_fd_sc_hd__tt_025C_1v80.lib VCD_FILE=$out/activity/activity.vcd \
  VCD_SCOPE=wh_sequencer_activity_tb/dut openroad_run "$root/flow/power.tcl" "$out/power.log"
sed -n '/^group/,/^leakage/p' "$out/power.log"
current=$(figure current_ua "$out/power.log")
echo "power: tt, 1.8 V, 1 MHz, routed netlist and SPEF, VCD activity of $windows refresh periods in the default mode (period 1024, full windows) with static host inputs"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

echo "violations = $((drc + antenna + unrouted))"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "current_ua = $current"
