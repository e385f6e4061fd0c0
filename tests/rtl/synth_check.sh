#!/usr/bin/env bash
# Synthesise sawquell_logic with Yosys and fail on a latch, a leftover process or a netlist problem
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
build=${SAWQUELL_BUILD:-$root/build}/tests/rtl
mkdir -p "$build"
command -v yosys >/dev/null || { echo "synth_check: yosys is not installed" >&2; exit 1; }

# Every synthesisable source; the co-simulation wrapper is simulator-only
sources=()
for file in "$root"/rtl/sawquell_*.sv; do
    case "$file" in *_cosim.sv) ;; *) sources+=("$file") ;; esac
done

log=$build/synth_check.log
rtlil=$build/sawquell_logic_synth.il
yosys -l "$log" -q -p "read_slang ${sources[*]} --top sawquell_logic; synth -top sawquell_logic; \
    check -assert; select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*; \
    write_rtlil $rtlil; stat" > /dev/null

# A process left in the netlist was never mapped to cells
if grep -Eq '^ *process ' "$rtlil"; then
    echo "synth_check: unmapped process in the synthesised netlist" >&2
    exit 1
fi
if grep -q 'Latch inferred' "$log"; then
    echo "synth_check: latch inferred" >&2
    exit 1
fi
cells=$(awk '/ cells$/ { value = $1 } END { print value }' "$log")
[ -n "$cells" ] && [ "$cells" -gt 0 ] || { echo "synth_check: no cell count in the Yosys log" >&2; exit 1; }
echo "synth_check: sawquell_logic synthesised to $cells cells, no latch, no process"
