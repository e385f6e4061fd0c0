#!/usr/bin/env bash
# Known answers for the drift decks' point choice (tools/vco_drift.sh), with made-up straight tuning curves in place of ngspice
set -uo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)
measure=$root/build/bin/sqmeasure
[ -x "$measure" ] || { echo "test_drift_decks: build sqmeasure first (make tools)"; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
source tests/check.sh
source tools/vco_deck.sh
source tools/vco_drift.sh

# Stand-ins: every deck is logged, and each code runs at 50 MHz/V from
# 7.5 GHz + 20 MHz a code, the hot side moved by its entry in SHIFTS (MHz)
vco_bias_point() { :; }
run_ngspice() { :; }
vco_deck() {  # variant deck prefix "codes" "voltages"
    echo "$3 | $4 | $5" >> decks.log
}
vco_table() {  # prefix "codes" "voltages"
    awk -v prefix="$1" -v codes="$2" -v voltages="$3" -v shifts="$SHIFTS" 'BEGIN {
        count = split(codes, code, " "); split(voltages, voltage, " "); split(shifts, shift, " ")
        printf "code"; for (j = 1; j in voltage; j++) printf " %.4f", voltage[j]; printf "\n"
        for (i = 1; i <= count; i++) {
            index_of = code[i] == 0 ? 1 : code[i] == 31 ? 2 : 3
            printf "%d", code[i]
            for (j = 1; j in voltage; j++)
                printf " %.9e", 7.5e9 + 20e6 * code[i] + 50e6 * voltage[j] + (prefix == "drift_hot" ? shift[index_of] * 1e6 : 0)
            printf "\n"
        }
    }'
}

run_case() {  # name "shifts of codes 0, 31 and 63"
    mkdir -p "$work/$1"
    printf '* made-up header\n.temp 27\n' > "$work/$1/header.spice"
    (cd "$work/$1" && SIGNOFF_HEADER=$work/$1/header.spice SHIFTS=$2 drift && drift_measure > figures.txt 2> errors.txt)
}
decks() { cat "$work/$1/decks.log"; }
figure() { awk -v name="$2" '$1 == name { print $3 }' "$work/$1/figures.txt"; }

# Drifts of 0.08, 0.12 and 0.14 V all hold inside 0.6 to 0.9 V: one fine deck
run_case together "-4 -6 -7"
check "cold deck at the hold point" '[ "$(decks together | sed -n 1p)" = "drift_cold | 0 31 63 | 0.60" ]'
check "hot deck over 0 to 1.2 V" '[ "$(decks together | sed -n 2p)" = "drift_hot | 0 31 63 | 0.00 0.30 0.60 0.90 1.20" ]'
check "one fine deck for codes that share a step" '[ "$(decks together | sed -n 3p)" = "drift_hot | 0 31 63 | 0.70 0.80" ]'
check "three decks in all" '[ "$(decks together | wc -l)" = 3 ]'
check "worst drift, together" '[ "$(figure together vtune_drift_v)" = 0.14 ]'
check "code of the worst drift, together" '[ "$(figure together vtune_drift_code)" = 63 ]'
check "code 0 drift, together" '[ "$(figure together vtune_drift_code0_v)" = 0.08 ]'

# Drifts of -0.2, +0.08 and +0.4 V hold in three different steps
run_case apart "10 -4 -20"
check "fine deck below the hold point" 'decks apart | grep -qx "drift_hot | 0 | 0.40 0.50"'
check "fine deck above the hold point" 'decks apart | grep -qx "drift_hot | 31 | 0.70 0.80"'
check "fine deck near the top" 'decks apart | grep -qx "drift_hot | 63 | 1.00 1.10"'
check "five decks in all" '[ "$(decks apart | wc -l)" = 5 ]'
check "worst drift, apart" '[ "$(figure apart vtune_drift_v)" = 0.4 ]'
check "falling drift keeps its sign" '[ "$(figure apart vtune_drift_code0_v)" = -0.2 ]'

# Code 63 would hold at 1.4 V, beyond the sweep: no fine points for it and no figure
run_case beyond "-4 -6 -40" > /dev/null 2>&1
status=$?
check "a code beyond the sweep fails the measurement" '[ $status != 0 ]'
check "no fine points for the code that misses" '[ "$(decks beyond | sed -n 3p)" = "drift_hot | 0 31 | 0.70 0.80" ]'
check "three decks with a miss" '[ "$(decks beyond | wc -l)" = 3 ]'
check "no drift figure printed" '! grep -q "^vtune_drift_v" "$work/beyond/figures.txt"'
check "the message names the code" 'grep -q "code 63 does not reach" "$work/beyond/errors.txt"'

# A stale fine table from an earlier run is not read again
printf 'code 0.7000 0.8000\n0 1e9 2e9\n' > "$work/together/drift_hot_fine9_table.txt"
rm "$work/together/decks.log"
run_case together "-4 -6 -7"
check "stale fine table removed" '[ ! -e "$work/together/drift_hot_fine9_table.txt" ]'
check "figure after a rerun" '[ "$(figure together vtune_drift_v)" = 0.14 ]'

[ $failures = 0 ] || { echo "test_drift_decks: $failures failed"; exit 1; }
