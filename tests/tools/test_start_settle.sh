#!/usr/bin/env bash
# Known answers for the start-up deck's settling rule (start_settle_lines) on made-up envelopes and currents
set -uo pipefail
cd "$(dirname "$0")/../.."
source tools/model_measure.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
source tests/check.sh

# Envelope and current that rise from 1 us as 1 - exp(-t/tau) to half their
# final values, with the current's final value and the time constants as given
run_case() {  # name envelope_tau current_tau current_final [current_expression [envelope_expression]]
    local deck=$work/$1.sp
    local current=${5:-"time < 1e-6 ? 1e-6 : $4 * (1 - 0.5 * exp(-(time - 1e-6) / $3))"}
    local envelope=${6:-"time < 1e-6 ? 0 : 0.5 * (1 - 0.5 * exp(-(time - 1e-6) / $2))"}
    cat > "$deck" <<DECK
* settling rule, $1
benvelope envelope 0 v = $envelope
bcurrent isupply 0 v = $current
.control
set num_threads=1
let tseed = 0.6e-6
let tmax = 4e-6
let tcheck = 1.5e-6
let broken = 0
stop when time > \$&tcheck
tran 1n \$&tmax 0 1n
$(start_settle_lines)
echo "settle tamp \$&tamp"
echo "settle tcur \$&tcur"
echo "settle tnow \$&tnow"
echo "settle broken \$&broken"
.endc
.end
DECK
    ngspice -b "$deck" > "$work/$1.log" 2>&1
}
value() { awk -v n="$2" '$1 == "settle" && $2 == n { print $3 }' "$work/$1.log"; }
near() { awk -v a="$1" -v b="$2" -v r="$3" 'BEGIN { exit !(a != "" && (a - b) ^ 2 <= (r * b) ^ 2) }'; }

# Exits from the bands: 1 us + tau ln 10 for 5 % of half the envelope, and
# 1 us + tau ln 50 for 1 % of half the current
run_case current_slower 100e-9 270e-9 2.4e-3
check "envelope band exit at 1.2303 us" 'near "$(value current_slower tamp)" 1.23026e-6 2e-3'
check "current band exit at 2.0562 us" 'near "$(value current_slower tcur)" 2.05624e-6 2e-3'
check "stops within 0.3 us of the later exit" 'near "$(value current_slower tnow)" 2.3e-6 0.1'
check "no failure" '[ "$(value current_slower broken)" = 0 ]'

# The envelope's band is taken about its last mean, so here it ramps to a flat
# top at 2 us and leaves its 5 % band at 1.95 us, after the current's at 1.3912 us
run_case envelope_slower 0 100e-9 2.4e-3 "" "time < 1e-6 ? 0 : 0.5 * min(1, (time - 1e-6) / 1e-6)"
check "slow envelope band exit at 1.95 us" 'near "$(value envelope_slower tamp)" 1.95e-6 2e-3'
check "fast current band exit at 1.3912 us" 'near "$(value envelope_slower tcur)" 1.39120e-6 2e-3'
check "the later exit holds the run" 'awk -v t="$(value envelope_slower tnow)" "BEGIN { exit !(t >= 2.12e-6 && t < 2.3e-6) }"'

run_case small_current 100e-9 270e-9 2.4e-6
check "a current a thousand times smaller exits at the same time" 'near "$(value small_current tcur)" 2.05624e-6 2e-3'

# A current that keeps rising never settles, and a dead one cannot be measured
run_case rising 100e-9 270e-9 2.4e-3 "time < 1e-6 ? 1e-6 : 2.4e-3 * (time / 1e-6)"
check "a rising current is not settled" '[ "$(value rising broken)" = 1 ] && grep -q "has not settled" "$work/rising.log"'
run_case dead 100e-9 270e-9 2.4e-3 "0"
check "a dead current fails" '[ "$(value dead broken)" = 1 ] && grep -q "not measured" "$work/dead.log"'
check "no search error on a good run" '! grep -qi "^error" "$work/current_slower.log"'

[ $failures = 0 ] || { echo "$failures failed"; exit 1; }
