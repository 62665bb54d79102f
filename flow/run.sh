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

# the staircase's activity for the power report
iverilog -g2012 -o "$out/activity.vvp" "$root/tb/himara_ctrl_tb.sv" "$root/rtl/himara_ctrl.sv"
log="$out/activity.log"
(cd "$out" && vvp -n activity.vvp "+activity=$out/activity.vcd") > "$log"
if ! grep -q '^activity = 40 conversions$' "$log" || grep -q '^FAIL' "$log"; then
  cat "$log"
  echo "the activity run failed"
  exit 1
fi

# synthesis, floorplan, placement, clock tree and routing, from scratch
rm -rf "$out/orfs"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/orfs" \
    NUM_CORES=1 route > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log"
  echo "the flow failed; its log is $out/flow.log"
  exit 1
fi

# timing at each Liberty corner, power at typical
export HIMARA_RESULTS="$out/orfs/results/ihp-sg13g2/himara_ctrl/base"
export HIMARA_REPORTS="$out/orfs/reports/ihp-sg13g2/himara_ctrl/base"
export HIMARA_SDC="$root/flow/himara_ctrl.sdc"
export HIMARA_ACTIVITY="$out/activity.vcd"
export HIMARA_OUT="$out"
for corner in slow fast typ; do
  rm -f "$out/$corner.txt"
  if ! HIMARA_CORNER=$corner openroad -no_init -exit "$root/flow/report.tcl" \
      > "$out/$corner.log" 2>&1 || [ ! -s "$out/$corner.txt" ]; then
    tail -n 20 "$out/$corner.log"
    echo "timing at $corner failed; its log is $out/$corner.log"
    exit 1
  fi
done
cat "$out/slow.txt" "$out/fast.txt" "$out/typ.txt"
