#!/usr/bin/env bash
# HULDO calibration logic through the stock ORFS flow on sky130hd, then the routed block's violations, slack and current
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
for tool in openroad yosys sta make python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

# Nothing may depend on the caller's HOME, which can be empty or shared, so the tools get one here.
export HOME="$work/home"
mkdir -p "$HOME"

# stock flow, from scratch every time
rm -rf "$work/orfs"
start=$(date +%s)
(cd "$work" && make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work/orfs" NUM_CORES=2 finish) > "$work/orfs.log" 2>&1 \
  || { tail -30 "$work/orfs.log"; echo "the flow failed"; exit 1; }
echo "flow_s = $(( $(date +%s) - start ))"

results="$work/orfs/results/sky130hd/huldo_cal/base"
reports="$work/orfs/reports/sky130hd/huldo_cal/base"
logs="$work/orfs/logs/sky130hd/huldo_cal/base"

# antennas, cells and area of the routed block
HULDO_ODB="$results/6_final.odb" openroad -no_init -exit -threads 2 "$root/flow/routed.tcl" > "$work/routed.log" 2>&1 \
  || { tail -20 "$work/routed.log"; echo "the check of the routed block failed"; exit 1; }

# timing with one corner loaded at a time, power at typical
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in slow:ss_n40C_1v60 fast:ff_100C_1v95 typical:tt_025C_1v80; do
  name=${corner%%:*}
  HULDO_LIB="$lib/sky130_fd_sc_hd__${corner#*:}.lib" HULDO_NETLIST="$results/6_final.v" HULDO_SPEF="$results/6_final.spef" \
    HULDO_SDC="$root/flow/huldo_cal.sdc" HULDO_REPORT="$work/timing_$name.rpt" \
    sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/sta_$name.log" 2>&1 \
    || { tail -20 "$work/sta_$name.log"; echo "OpenSTA failed at the $name corner"; exit 1; }
done

python3 "$root/flow/reports.py" --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --routed "$work/routed.log" --timing "$work/timing_slow.rpt" "$work/timing_fast.rpt" --power "$work/timing_typical.rpt"
