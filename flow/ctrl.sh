#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
design=$work/design
results=$work/results/ihp-sg13g2/ppfm_ctrl/base
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
export TMPDIR=/tmp

fail() {
  echo "ctrl.sh: $*" >&2
  exit 1
}

# FRESH COPY OF THE DESIGN
# Only the flow's own folders are cleared, because the work folder may hold other runs.
rm -rf "$design" "$work"/{logs,objects,reports,results,activity,sta}
mkdir -p "$design" "$work"/{activity,sta}
cp "$root"/flow/{config.mk,ctrl.sdc,make_tracks.tcl,fastroute.tcl} "$root/rtl/ppfm_ctrl.sv" "$design"/

# STOCK FLOW
start=$SECONDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || fail "the flow failed, see $work/flow.log"
echo "ctrl.sh: flow took $((SECONDS - start)) s" >&2
for file in 6_final.odb 6_final.spef 6_final.v; do
  [[ -s $results/$file ]] || fail "$results/$file is missing"
done

# ACTIVITY OF THE ROUTED NETLIST
# The real-number model runs at 3.6 V coupling and full loads with its typical values.
iverilog -g2012 -I "$root/model" -s ctrl_activity -o "$work/activity/ctrl_activity.vvp" \
  "$root/flow/ctrl_activity.sv" "$root/model/enkapo.sv" "$results/6_final.v" \
  "$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v" > "$work/activity/compile.log" 2>&1 \
  || fail "the netlist did not compile, see $work/activity/compile.log"
vvp -n "$work/activity/ctrl_activity.vvp" +vcd="$work/activity/ctrl.vcd" > "$work/activity/sim.log" 2>&1 \
  || fail "the netlist simulation failed, see $work/activity/sim.log"
grep -q '^pol periods' "$work/activity/sim.log" || fail "the netlist simulation did not finish"

# TIMING AND POWER
for step in timing power; do
  RESULTS=$results REPORTS=$work/sta SDC=$design/ctrl.sdc VCD=$work/activity/ctrl.vcd \
    openroad -no_init -threads 2 -exit "$root/flow/ctrl_$step.tcl" > "$work/sta/$step.log" 2>&1 \
    || fail "the $step run failed, see $work/sta/$step.log"
done
grep -Eq '^vcd +[1-9]' "$work/sta/activity.rpt" || fail "no activity was annotated"

# FIGURES
figure() {
  local value
  value=$(sed -n "s/^$1 = //p" "$work/sta/$2.txt")
  [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no figure $1"
  awk -v x="$value" 'BEGIN { exit !(x > -1e6 && x < 1e6) }' || fail "$1 = $value has no path behind it"
  echo "$value"
}
setup_slow=$(figure setup_slack_slow_ns timing)
setup_fast=$(figure setup_slack_fast_ns timing)
hold_slow=$(figure hold_slack_slow_ns timing)
hold_fast=$(figure hold_slack_fast_ns timing)
power=$(figure power_w power)
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$work/logs/ihp-sg13g2/ppfm_ctrl/base/5_2_route.json") || fail "no routing violation count"
[[ $violations =~ ^[0-9]+$ ]] || fail "no routing violation count"

echo "ctrl.sh: setup slack $setup_slow ns slow, $setup_fast ns fast; hold slack $hold_slow ns slow, $hold_fast ns fast" >&2
awk -v s1="$setup_slow" -v s2="$setup_fast" -v h1="$hold_slow" -v h2="$hold_fast" -v p="$power" -v v="$violations" 'BEGIN {
  printf "setup_slack_ns = %.3f\n", (s1 < s2 ? s1 : s2)
  printf "hold_slack_ns = %.3f\n", (h1 < h2 ? h1 : h2)
  printf "route_violations = %d\n", v
  printf "power_uw = %.2f\n", p * 1e6
}'
