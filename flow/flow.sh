#!/bin/sh
# Sequencer through the kit's stock flow, with its slack at each corner and its violations
set -e

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
base=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" ROOT="$root" \
    NUM_CORES=2 finish drc > "$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log"
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# routed design at one corner at a time
cat > "$work/slack.tcl" <<TCL
read_db $base/6_final.odb
read_liberty \$::env(CORNER_LIB)
read_sdc $base/6_final.sdc
read_spef $base/6_final.spef
set_propagated_clock [all_clocks]
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts "worst_slack [sta::format_time [expr {min(\$setup, \$hold)}] 4]"
TCL

figures=""
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  CORNER_LIB=$libs/sky130_fd_sc_hd__${corner#*:}.lib openroad -no_init -exit "$work/slack.tcl" \
    > "$work/slack_$name.log" 2>&1
  slack=$(sed -n 's/^worst_slack //p' "$work/slack_$name.log")
  if [ -z "$slack" ]; then
    echo "no slack at the $name corner, see $work/slack_$name.log" >&2
    exit 1
  fi
  figures="${figures}slack_${name}_ns = $slack
"
done

# detailed-route markers and KLayout DRC markers
if [ ! -f "$reports/5_route_drc.rpt" ] || [ ! -s "$reports/6_drc_count.rpt" ]; then
  echo "no routing or DRC report in $reports" >&2
  exit 1
fi
routing=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
drc=$(cat "$reports/6_drc_count.rpt")

printf '%s' "$figures"
echo "violations = $((routing + drc))"
