#!/usr/bin/env bash
# Compile and run the MASH 1-1-1 testbench in Icarus; exits non-zero on any failure
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
build=${SAWQUELL_BUILD:-$root/build}/tests/rtl
mkdir -p "$build"

iverilog -g2012 -Wall -Wno-timescale -o "$build/tb_sawquell_mash111.vvp" -s tb_sawquell_mash111 \
    "$root/rtl/sawquell_mash111.sv" "$root/tests/rtl/tb_sawquell_mash111.sv"
vvp -n "$build/tb_sawquell_mash111.vvp" | tee "$build/tb_sawquell_mash111.log"

# vvp can exit 0 after $fatal in some versions, so the summary line decides as well
grep -Eq '^[0-9]+ passed, 0 failed$' "$build/tb_sawquell_mash111.log"
