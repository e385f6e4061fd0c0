#!/usr/bin/env bash
# Known answers for pump_start_lag in tools/pump_deck.sh
set -uo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)
source tests/check.sh
source tools/pump_deck.sh

near() {  # value expected tolerance
    awk -v v="$1" -v e="$2" -v t="$3" 'BEGIN { exit !(v != "" && v - e <= t && e - v <= t) }'
}
start() {  # corner vtune
    SIGNOFF_CORNER=$1 pump_start_lag "$2"
}

# The table's own points, halfway between two of them, and held outside
check "typical at 0.35 V" 'near "$(start typical 0.35)" 604.2 0.01'
check "fast at 0.85 V" 'near "$(start fast 0.85)" 682.4 0.01'
check "slow at 0.80 V" 'near "$(start slow 0.80)" 564.2 0.01'
check "slow halfway from 0.80 to 0.85 V" 'near "$(start slow 0.825)" 567.35 0.051'
check "typical at 0.60 V, between 0.40 and 0.80 V" 'near "$(start typical 0.60)" 606.85 0.051'
check "fast below the table" 'near "$(start fast 0.20)" 679.1 0.01'
check "slow above the table" 'near "$(start slow 1.00)" 570.5 0.01'
check "fast and slow differ" '! near "$(start fast 0.40)" "$(start slow 0.40)" 50'

# A corner without a table starts from pump_lag_ps
check "other corner from 600 ps" 'near "$(start slow_cold 0.40)" 600 0.01'
check "other corner from a set guess" 'near "$(pump_lag_ps=650 start slow_cold 0.40)" 650 0.01'

# No tuning voltage, or a garbled one
check "no voltage fails" '! start typical "" 2> /dev/null'
check "a garbled voltage fails" '! start typical 0.4V 2> /dev/null'

[ $failures = 0 ] || { echo "test_pump_helpers: $failures failed"; exit 1; }
