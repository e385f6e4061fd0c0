#!/usr/bin/env bash
# Behavioural loop run (or the oscillator accuracy run): build, write the tuning model, simulate, measure
# usage: run_behavioural.sh [loop|oscillator] [RUN_FOLDER]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
loop=$root/benches/loop
build=${SAWQUELL_BUILD:-$root/build}
kind=${1:-loop}
case $kind in
    loop) deck=behavioural ;;
    oscillator) deck=osc_accuracy ;;
    *) echo "run_behavioural: unknown run '$kind'" >&2; exit 2 ;;
esac
run=${2:-$build/runs/$deck}
mkdir -p "$run"
run=$(cd "$run" && pwd)
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"

"$loop/build_cosim.sh" "$build/cosim" > /dev/null

# Working folder: kit settings, co-simulation objects and the tuning model
cd "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
ln -sf "$build/cosim/sawquell_mash111_cosim.vvp" "$build/cosim/sawquell_mmd_model.so" .
if [ -n "${VCO_TABLE:-}" ]; then
    "$loop/vco_table.py" --table "$VCO_TABLE" --model sawquell_vco_table > vco_table.inc
else
    "$loop/vco_table.py" --linear --model sawquell_vco_table > vco_table.inc
fi

started=$(date +%s.%N)
PDK=ihp-sg13g2 ngspice -b "$loop/$deck.sp" > "$deck.log" 2>&1 || { tail -20 "$deck.log" >&2; exit 1; }
finished=$(date +%s.%N)
[ -s "$deck.txt" ] || { echo "run_behavioural: no waveforms written" >&2; exit 1; }

measure=$root/build/bin/sqmeasure
make -s -C "$root" tools
{
    awk -v a="$started" -v b="$finished" 'BEGIN { printf "run_time_s = %.1f\n", b - a }'
    if [ "$kind" = loop ]; then
        "$measure" lock "$deck.txt" --ratio 25.9 --reference 150e6 --core "v(xosc.core):0.6" \
            --ref "v(ref):0.6" --div "v(fdiv):0.6" --vtune "v(vtune)"
    else
        # d_osc edge 1 ps after the phase crossing, then half of the 50 ps bridge edge
        "$measure" oscillator "$deck.txt" --core "v(xosc.core):0.6" --centre 3.885e9 --deviation 1.8e6 \
            --modulation 2e6 --delay 26e-12
    fi
} | tee figures.txt
