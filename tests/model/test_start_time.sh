#!/usr/bin/env bash
# The model's commands on a parameter file without the VCO's start-up time
set -uo pipefail
cd "$(dirname "$0")/../.."
model=build/bin/sawquell_model
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
source tests/check.sh
# the recorded typical file, or the one in SAWQUELL_MODEL_CASES as tools/bench_logic reads it
typical=${SAWQUELL_MODEL_CASES:-tests/cases}/model_typical.params

# exit status and error text of one command
run() {  # name command...
    local name=$1
    shift
    "$model" "$@" > "$work/$name.out" 2> "$work/$name.err"
    echo $? > "$work/$name.status"
}

grep -v '^vco_start_s ' "$typical" > "$work/no_start.params"
check "the start-up line is gone, nothing else" \
    '[ $(wc -l < "$work/no_start.params") = $(( $(wc -l < "$typical") - 1 )) ]'

# figures and cold start the VCO with en, so they refuse the file before any run
run figures figures --params "$work/no_start.params"
check "figures refuses the file" '[ "$(cat "$work/figures.status")" = 1 ] && grep -q "no vco_start_s" "$work/figures.err"'
check "figures prints no figure" '! grep -q " = " "$work/figures.out"'
run cold cold --params "$work/no_start.params" --ratio 25.9
check "cold refuses the file" '[ "$(cat "$work/cold.status")" = 1 ] && grep -q "no vco_start_s" "$work/cold.err"'

# The linear loop needs no start-up time
run loop loop --params "$work/no_start.params"
check "loop runs on the file" '[ "$(cat "$work/loop.status")" = 0 ] && grep -q "^bw_min_mhz = " "$work/loop.out"'

# A garbled start-up time is refused as before
sed 's/^vco_start_s .*/vco_start_s 2.1us/' "$typical" > "$work/garbled.params"
run garbled cold --params "$work/garbled.params" --ratio 25.9
check "garbled start-up time refused" '[ "$(cat "$work/garbled.status")" = 1 ] && ! grep -q "no vco_start_s" "$work/garbled.err"'

echo "$failures failed"
[ $failures = 0 ]
