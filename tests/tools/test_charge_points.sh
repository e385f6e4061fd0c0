#!/usr/bin/env bash
# The charge gain's points and curve (model_charge_gain, model_charge_curve) on made-up monitor and pump figures
set -uo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)
source tools/model_blocks.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
source tests/check.sh

# Stand-ins for the pump decks: unequal gains at the three points, a failure where asked
pump_filter_values() { echo "filter_r1_ohm = 9650"; }
pump_charge() {  # vtune name
    echo "$1 $2" >> runs.txt
    [ "$1" != "${fail_at:-none}" ] || return 1
    case $1 in
        0.342) echo "charge_gain_ma = 0.770"; echo "charge_gain_ratio = 0.9625" ;;
        0.60) echo "charge_gain_ma = 0.774"; echo "charge_gain_ratio = 0.9675" ;;
        0.858) echo "charge_gain_ma = 0.735"; echo "charge_gain_ratio = 0.91875" ;;
    esac
}
monitor_log() {  # low high
    { echo "monitor_point high_trip $2"; echo "monitor_point low_trip $1"; } > monitor.log
}

# Each case in a folder of its own
case_dir() { mkdir -p "$work/$1" && cd "$work/$1"; }

case_dir good
monitor_log 0.342 0.858
model_charge_gain > out.txt 2> err.txt
check "three runs, in order, at the thresholds and 0.6 V" \
    '[ "$(cat runs.txt)" = "$(printf "0.342 charge_bottom\n0.60 charge_middle\n0.858 charge_top")" ]'
model_charge_curve 2> err.txt
check "curve of vtune and gain over icp_a, each gain at its own point" \
    '[ "$(cat charge_curve.txt)" = "$(printf "0.342 0.9625\n0.60 0.9675\n0.858 0.91875")" ]'
check "gains for the figures, with the ratios" \
    '[ "$(sed -n 3p charge_gains.txt)" = "top 0.858 0.91875 0.91875" ]'

case_dir no_threshold
echo "monitor_point high_trip 0.858" > monitor.log
model_charge_gain > out.txt 2> err.txt; status=$?
check "no lower threshold fails before any run" '[ $status != 0 ] && [ ! -e runs.txt ] && grep -q "no monitor thresholds" err.txt'

case_dir garbled_threshold
monitor_log 0.34x 0.858
model_charge_gain > out.txt 2> err.txt; status=$?
check "garbled threshold fails" '[ $status != 0 ] && [ ! -e runs.txt ]'

case_dir failed_run
monitor_log 0.342 0.858
fail_at=0.60 model_charge_gain > out.txt 2> err.txt; status=$?
check "a failed run at 0.6 V stops the lane there" '[ $status != 0 ] && [ "$(wc -l < runs.txt)" = 2 ]'

case_dir missing_gain
monitor_log 0.342 0.858
model_charge_gain > out.txt 2> err.txt
sed -i '/charge_gain_ma/d' charge_middle_figures.txt
model_charge_curve 2> err.txt; status=$?
check "a run without its gain fails" '[ $status != 0 ] && grep -q "no charge gain at 0.60 V" err.txt'

case_dir garbled_gain
monitor_log 0.342 0.858
model_charge_gain > out.txt 2> err.txt
sed -i 's/0.735/0.7.35/' charge_top_figures.txt
model_charge_curve 2> err.txt; status=$?
check "a garbled gain fails" '[ $status != 0 ]'

case_dir moved_threshold
monitor_log 0.342 0.858
model_charge_gain > out.txt 2> err.txt
monitor_log 0.342 0.851
model_charge_curve 2> err.txt; status=$?
check "thresholds other than those measured at fail" '[ $status != 0 ] && grep -q "not measured at this run" err.txt'

echo "$failures failed"
[ $failures = 0 ]
