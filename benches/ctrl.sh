#!/bin/sh
set -eu

case "${1:-}" in
    bench | reset) test="$1" ;;
    *) echo "usage: benches/ctrl.sh bench|reset" >&2; exit 2 ;;
esac
folder="${SIGNOFF_DIR:-build/ctrl}"
mkdir -p "$folder"

iverilog -g2012 -Wall -o "$folder/ctrl_$test.vvp" "benches/ctrl_$test.sv" rtl/tusvel_ctrl.sv
exec vvp -n "$folder/ctrl_$test.vvp"
