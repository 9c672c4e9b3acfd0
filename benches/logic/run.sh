#!/usr/bin/env bash
# Calibration logic bench and reset test in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
benches=$root/benches/logic
rtl=${HULDO_CAL_RTL:-$root/rtl/huldo_cal.sv}
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

[ -s "$rtl" ] || { echo "no calibration RTL at $rtl" >&2; exit 1; }

# top module, its sources, the end figure it must print and where its figures go
run_bench() {
  local top=$1 last=$2
  shift 2
  if ! iverilog -g2012 -o "$work/$top.vvp" -s "$top" "$@" "$rtl" >"$work/$top.compile.log" 2>&1; then
    cat "$work/$top.compile.log" >&2
    echo "$top did not compile" >&2
    exit 1
  fi

  if ! vvp -n "$work/$top.vvp" >"$work/$top.log" 2>&1; then
    tail -20 "$work/$top.log" >&2
    echo "$top did not run to its end" >&2
    exit 1
  fi

  if [ "$(grep -cE "^$last = [0-9]+$" "$work/$top.log")" != 1 ]; then
    tail -20 "$work/$top.log" >&2
    echo "$top printed no single $last" >&2
    exit 1
  fi
  grep -E "^(FAIL|unknown output|results one code off|gain )" "$work/$top.log" >&2 || true
  grep -E "^[a-z_]+ = [0-9]+$" "$work/$top.log"
}

run_bench huldo_cal_bench failures "$benches/huldo_cal_analog.sv" "$benches/huldo_cal_bench.sv"
run_bench huldo_cal_reset unknown_outputs "$benches/huldo_cal_reset.sv"
