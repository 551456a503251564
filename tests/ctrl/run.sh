#!/bin/sh
# one Icarus bench of legrim_ctrl, from the project's root: ctrl_bench or ctrl_reset
set -e
bench=$1
out=${SIGNOFF_DIR:-build/ctrl}

case "$bench" in
  ctrl_bench) sources="rtl/legrim_ctrl.sv model/legrim_modulator.sv tests/ctrl/ctrl_bench.sv" ;;
  ctrl_reset) sources="rtl/legrim_ctrl.sv tests/ctrl/ctrl_reset.sv" ;;
  *) echo "usage: $0 ctrl_bench|ctrl_reset" >&2; exit 2 ;;
esac

mkdir -p "$out"
iverilog -g2012 -Wall -s "$bench" -o "$out/$bench.vvp" $sources
vvp -n "$out/$bench.vvp"

# processor time of this script's children, as "0m1.234s 0m0.056s" on the second line of times
times | awk 'NR == 2 {
  total = 0
  for (field = 1; field <= 2; field++) { split($field, part, "m"); total += part[1] * 60 + part[2] }
  printf "cpu_seconds = %.2f\n", total
}'
