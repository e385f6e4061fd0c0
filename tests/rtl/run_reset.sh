#!/usr/bin/env bash
# Icarus reset test of sawquell_logic; prints reset_unknowns only after a complete run
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
build=${SAWQUELL_BUILD:-$root/build}/tests/rtl
mkdir -p "$build"

sources=()
for file in "$root"/rtl/sawquell_*.sv; do
    case "$file" in *_cosim.sv) ;; *) sources+=("$file") ;; esac
done

log=$build/tb_sawquell_logic_reset.log
rm -f "$log"
iverilog -g2012 -Wall -Wno-timescale -o "$build/tb_sawquell_logic_reset.vvp" -s tb_sawquell_logic_reset \
    "${sources[@]}" "$root/tests/rtl/tb_sawquell_logic_reset.sv"
vvp -n "$build/tb_sawquell_logic_reset.vvp" > "$log"

grep -q '^reset test finished$' "$log" || { echo "run_reset: the testbench did not finish" >&2; exit 1; }
figure=$(grep -E '^reset_unknowns = [0-9]+$' "$log" || true)
[ "$(printf '%s\n' "$figure" | grep -c .)" -eq 1 ] || { echo "run_reset: no single figure in the log" >&2; exit 1; }
grep ' was unknown$' "$log" || true
echo "$figure"
