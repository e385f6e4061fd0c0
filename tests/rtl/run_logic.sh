#!/usr/bin/env bash
# Compile and run the sawquell_logic testbench in Icarus; exits non-zero on any failure
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
build=${SAWQUELL_BUILD:-$root/build}/tests/rtl
mkdir -p "$build"

sources=()
for file in "$root"/rtl/sawquell_*.sv; do
    case "$file" in *_cosim.sv) ;; *) sources+=("$file") ;; esac
done

iverilog -g2012 -Wall -Wno-timescale -o "$build/tb_sawquell_logic.vvp" -s tb_sawquell_logic \
    "${sources[@]}" "$root/tests/rtl/tb_sawquell_logic.sv"
log=$build/tb_sawquell_logic.log
rm -f "$log"
vvp -n "$build/tb_sawquell_logic.vvp" > "$log" || true
grep -E '^FAIL|^FATAL|^[0-9]+ passed' "$log" || true

# vvp can exit 0 after $fatal in some versions, so the summary line decides as well
grep -Eq '^[0-9]+ passed, 0 failed$' "$log"
