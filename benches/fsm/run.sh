#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Lint and benches of the start-up FSM
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
benches=$root/benches/fsm
rtl=$root/rtl/baoread_cal.sv
model=$benches/baoread_macro_model.sv

run=${SIGNOFF_DIR:-$root/build/fsm}
mkdir -p "$run"
run=$(cd "$run" && pwd)

die() {
  echo "fsm bench: $*" >&2
  exit 1
}

# Prints the value of one "name = N" line of a log, and fails unless there is
# exactly one
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+\$" "$log" || true)
  [[ -n $lines && $(wc -l <<<"$lines") -eq 1 ]] || die "no single '$name' line in $log"
  echo "${lines##* = }"
}

# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------

if ! verilator --lint-only -Wall "$rtl" >"$run/lint.log" 2>&1; then
  cat "$run/lint.log" >&2
  die "verilator lint of $rtl failed"
fi

# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

# Each bench ends on its own watchdog in cycles. A run is complete only when it
# exits cleanly and prints its closing line.
simulate() {
  local top=$1 bench=$2
  local log=$run/$top.log

  rm -f "$run/$top.vvp" "$log"
  if ! iverilog -g2012 -Wall -Wno-timescale -I "$benches" -o "$run/$top.vvp" -s "$top" \
      "$model" "$rtl" "$bench" >"$run/$top.compile.log" 2>&1; then
    cat "$run/$top.compile.log" >&2
    die "compilation of $top failed"
  fi

  if ! vvp -n "$run/$top.vvp" </dev/null >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    die "simulation of $top stopped with an error"
  fi
  grep -q '^end of simulation' "$log" || die "simulation of $top did not reach its end"
  grep -E '^(FAIL|UNKNOWN) ' "$log" >&2 || true
}

simulate baoread_cal_tb       "$benches/baoread_cal_tb.sv"
simulate baoread_cal_reset_tb "$benches/baoread_cal_reset_tb.sv"

failures=$(figure failures "$run/baoread_cal_tb.log")
checks=$(figure checks "$run/baoread_cal_tb.log")
unknowns=$(figure reset_unknowns "$run/baoread_cal_reset_tb.log")

[[ $checks -gt 0 ]] || die "the testbench made no check"

# Only the figures go to stdout. Tool output stays in the run folder's logs,
# and failing checks and errors go to stderr.

echo "failures = $failures"
echo "checks = $checks"
echo "reset_unknowns = $unknowns"
