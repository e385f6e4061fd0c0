#!/usr/bin/env bash
# Build the co-simulation objects for the loop decks into one folder
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
build=$(mkdir -p "${1:-${SAWQUELL_BUILD:-$root/build}/cosim}" && cd "${1:-${SAWQUELL_BUILD:-$root/build}/cosim}" && pwd)

# Modulator for Icarus (ivlng)
iverilog -g2012 -Wall -Wno-timescale -s sawquell_mash111_cosim -o "$build/sawquell_mash111_cosim.vvp" \
    "$root/rtl/sawquell_mash111.sv" "$root/rtl/sawquell_mash111_cosim.sv"

# Behavioural MMD for Verilator; vlnggen works in the current folder
cd "$build"
rm -f sawquell_mmd_model.so
ngspice vlnggen "$root/benches/loop/sawquell_mmd_model.v" > vlnggen.log 2>&1 || true
[ -f sawquell_mmd_model.so ] || { cat vlnggen.log >&2; echo "build_cosim: Verilator build failed" >&2; exit 1; }
echo "$build"
