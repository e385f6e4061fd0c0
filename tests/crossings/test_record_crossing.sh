#!/usr/bin/env bash
# Known answers for tools/record_crossing and tools/summarize_crossings on made-up runs
set -uo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export RUNS=$work/runs
source tests/check.sh

# a run folder as signoff sim leaves it
make_run() {
    local run=$work/$1
    mkdir -p "$run/spec/tb_bias/slow_cold"
    printf '%s\n' "${@:2}" > "$run/spec/tb_bias/slow_cold/run.log"
    printf 'tb_bias slow_cold: ...\nrow bias_row, missed on the schematic: 0.5 V (at least 1) at slow_cold\n\nreal\t0m37.487s\nuser\t0m37.268s\nsys\t0m0.466s\n' > "$work/$1.log"
}
record() { tools/record_crossing slow_cold tb_bias "$1" "$work/$2" "$work/$2.log" > /dev/null 2>&1; }
figures=$RUNS/crossings/slow_cold/tb_bias/figures.txt

# figures kept with their sign and exponent, the measure window dropped
make_run good 'Doing analysis at TEMP = -40' 'isup                =  4.510397e-04 from=  4.000000e-06 to=  4.9e-06' \
    'monitor_supply = -7.099120e-05' 'ibias_div_ua = 88.4713'
record 0 good
check "exit 0 records a pass" "[ \$? -eq 0 ] && grep -qx 'result = pass' '$figures'"
check "meas window dropped" "grep -qx 'isup = 4.510397e-04' '$figures'"
check "negative figure kept negative" "grep -qx 'monitor_supply = -7.099120e-05' '$figures'"
check "echoed figure kept exactly" "grep -qx 'ibias_div_ua = 88.4713' '$figures'"
check "no analysis banner" "! grep -q TEMP '$figures'"
check "run time kept" "grep -q 'run time real' '$figures'"
check "sign-off tail kept" "grep -q '^row bias_row' '$RUNS/crossings/slow_cold/tb_bias/signoff.txt'"

# a missed row or a voided run fails, and its figures are still kept
record 1 good
check "exit 1 records a fail" "[ \$? -ne 0 ] && grep -q '^result = fail (signoff sim exited 1)' '$figures'"
check "figures of a failed run kept" "grep -qx 'ibias_div_ua = 88.4713' '$figures'"

# exit 0 without a deck log, or with a log that holds no figure, is no pass
mkdir -p "$work/empty"
printf 'tb_bias slow_cold:\n' > "$work/empty.log"
record 0 empty
check "missing deck log fails" "[ \$? -ne 0 ] && grep -q '^result = fail (no deck log' '$figures'"
make_run garbled 'Error: no such vector vm_div' 'ibias_div_ua = nan'
record 0 garbled
check "garbled deck log fails" "[ \$? -ne 0 ] && grep -qx 'result = fail (the deck printed no figures)' '$figures'"
tools/record_crossing slow_cold tb_bias ok "$work/good" "$work/good.log" > /dev/null 2>&1
check "status that is not a number is refused" "[ \$? -eq 2 ]"
tools/record_crossing slow_cold tb_bias 0 "$work/good" > /dev/null 2>&1
check "missing argument is refused" "[ \$? -eq 2 ]"

# summary: a fail, a pass and runs not made, a locked corner left out
record 0 good
tools/record_crossing fast_wcs tb_bias 1 "$work/good" "$work/good.log" > /dev/null 2>&1
mkdir -p "$RUNS/crossings/slow/tb_bias"
echo 'row slow_only, missed on the schematic: 2 (at most 1) at slow' > "$RUNS/crossings/slow/tb_bias/signoff.txt"
tools/summarize_crossings > /dev/null
summary=$RUNS/crossings/summary.md
check "summary row" "grep -qx '| \`tb_bias\` | pass | not run | not run | fail |' '$summary'"
check "summary lists a bench never run" "grep -qx '| \`tb_vco\` | not run | not run | not run | not run |' '$summary'"
check "summary lists the missed row" "grep -q '^- row bias_row, missed' '$summary'"
check "summary leaves out a locked corner" "! grep -q slow_only '$summary'"

[ $failures -eq 0 ] || { echo "$failures failed"; exit 1; }
echo "all passed"
