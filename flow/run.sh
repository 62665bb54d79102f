#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$out"
out="$(cd "$out" && pwd)"

for tool in openroad yosys iverilog vvp make; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
  echo "FLOW_HOME holds no OpenROAD flow: '${FLOW_HOME:-}'"
  exit 1
fi
export PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2"

# synthesis, floorplan, placement, clock tree and routing, from scratch
rm -rf "$out/orfs"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/orfs" \
    NUM_CORES=1 route > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log"
  echo "the flow failed; its log is $out/flow.log"
  exit 1
fi

# timing at each Liberty corner, at 400 MHz and at 600 MHz
export HIMARA_RESULTS="$out/orfs/results/ihp-sg13g2/himara_ctrl/base"
export HIMARA_REPORTS="$out/orfs/reports/ihp-sg13g2/himara_ctrl/base"
export HIMARA_SDC="$root/flow/himara_ctrl.sdc"
export HIMARA_ACTIVITY="$out/activity.vcd"
export HIMARA_OUT="$out"
report() {
  local name=$1
  rm -f "$out/$name.txt"
  if ! openroad -no_init -exit "$root/flow/report.tcl" > "$out/$name.log" 2>&1 ||
      [ ! -s "$out/$name.txt" ]; then
    tail -n 20 "$out/$name.log"
    echo "the report $name failed; its log is $out/$name.log"
    exit 1
  fi
}
HIMARA_CORNER=slow report slow
HIMARA_CORNER=fast report fast
HIMARA_CORNER=slow HIMARA_PERIOD=1.666667 report slow_600mhz
HIMARA_CORNER=fast HIMARA_PERIOD=1.666667 report fast_600mhz

# The routed netlist over the staircase in Icarus, for the power report. The kit's Verilog models
# use specify paths that Icarus rejects, so each cell is modelled from its Liberty function, and
# the clock gate, whose function the Liberty gives as a state table, from flow/sg13g2_lgcp_1.v.
typical="$PLATFORM_DIR/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
yosys -q -p "read_liberty -ignore_miss_func $typical; write_verilog -noattr $out/cells.v"
iverilog -g2012 -o "$out/activity.vvp" "$root/tb/himara_ctrl_activity_tb.sv" "$out/himara_ctrl.v" \
  "$out/cells.v" "$root/flow/sg13g2_lgcp_1.v"
log="$out/activity.log"
(cd "$out" && vvp -n activity.vvp "+activity=$out/activity.vcd") > "$log"
if ! grep -q '^conversions = 40$' "$log" || ! grep -q '^wrong_codes = 0$' "$log"; then
  cat "$log"
  echo "the routed netlist's activity run failed"
  exit 1
fi

# power at typical
HIMARA_CORNER=typ report typ
cat "$out"/{slow,fast,slow_600mhz,fast_600mhz,typ}.txt
