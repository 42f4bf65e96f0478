#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow: slack, route violations and supply current
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

case "$run/" in
  "$root"/build/*) ;;
  "$root"/*) echo "flow: run folder $run is inside the repository" >&2; exit 1 ;;
esac
mkdir -p "$run"
cd "$run"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2)
results=results/sky130hd/sarzo_seq/base
logs=logs/sky130hd/sarzo_seq/base
started=$SECONDS

step() {
  local log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    tail -30 "$log" >&2
    echo "flow: $* failed, see $run/$log" >&2
    exit 1
  fi
}

# Flow through detailed route and its final report, short of make lvs, which fails as installed.
# Stale results would let make skip a step, so every run starts clean.
rm -rf results logs reports objects
step flow.log "${orfs[@]}" finish

# Slack at the slow and fast corners
step timing.log "${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl"

# One measurement on the routed netlist, which must give the RTL's results
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
step netlist_build.log iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s power_tb -o netlist.vvp \
  "$root/flow/power_tb.sv" "$results/6_final.v" -l "$cells/primitives.v" -l "$cells/sky130_fd_sc_hd.v"
step netlist_sim.log vvp -n netlist.vvp +vcd="$run/measure.vcd"
step rtl_build.log bash -c "cd '$root' && iverilog -g2012 -o '$run/rtl.vvp' -c rtl/sarzo_seq.f flow/power_tb.sv"
step rtl_sim.log vvp -n rtl.vvp
netlist_result=$(grep '^done on clock' netlist_sim.log || true)
rtl_result=$(grep '^done on clock' rtl_sim.log || true)
if [ -z "$rtl_result" ] || [ "$netlist_result" != "$rtl_result" ]; then
  echo "flow: routed netlist gave '$netlist_result', RTL '$rtl_result'" >&2
  exit 1
fi
echo "routed netlist and RTL: ${rtl_result}"

# Power at the typical corner from that activity
export SARZO_VCD=$run/measure.vcd
step power.log "${orfs[@]}" CORNERS= run RUN_SCRIPT="$root/flow/power.tcl"

python3 "$root/flow/figures.py" timing.log "$logs/5_2_route.json" power.log "$logs/6_report.json"
echo "flow run time $((SECONDS - started)) s"
