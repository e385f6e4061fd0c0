#!/usr/bin/env bash
# Known answers for the start-up deck's settling rule (start_settle_lines) on made-up envelopes and currents
set -uo pipefail
cd "$(dirname "$0")/../.."
source tools/model_measure.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
source tests/check.sh

# Envelope, current and slow node that settle from 1 us as exponentials: the
# envelope and current rise as 1 - exp(-t/tau)/2 to 0.5 V and the current's
# final value, and the node's distance falls as 0.1 V exp(-t/tau)
run_case() {  # name envelope_tau current_tau current_final distance_tau [current [envelope [distance [expression]]]]
    local deck=$work/$1.sp
    local current=${6:-"time < 1e-6 ? 1e-6 : $4 * (1 - 0.5 * exp(-(time - 1e-6) / $3))"}
    local envelope=${7:-"time < 1e-6 ? 0 : 0.5 * (1 - 0.5 * exp(-(time - 1e-6) / $2))"}
    local distance=${8:-"time < 1e-6 ? 0.1 : 0.1 * exp(-(time - 1e-6) / $5)"}
    cat > "$deck" <<DECK
* settling rule, $1
benvelope envelope 0 v = $envelope
bcurrent isupply 0 v = $current
bslow slow 0 v = $distance
.control
set num_threads=1
let tseed = 0.6e-6
let tmax = 4e-6
let tcheck = 1.5e-6
let broken = 0
stop when time > \$&tcheck
tran 0.5n \$&tmax 0 0.5n
$(start_settle_lines "${9:-v(slow)}")
echo "settle tamp \$&tamp"
echo "settle tcur \$&tcur"
echo "settle tnow \$&tnow"
echo "settle tau \$&tau"
echo "settle isup_final \$&isup_final"
echo "settle env_final \$&env_final"
echo "settle broken \$&broken"
.endc
.end
DECK
    ngspice -b "$deck" > "$work/$1.log" 2>&1
}
value() { awk -v n="$2" '$1 == "settle" && $2 == n { print $3 }' "$work/$1.log"; }
near() { awk -v a="$1" -v b="$2" -v r="$3" 'BEGIN { exit !(a != "" && (a - b) ^ 2 <= (r * b) ^ 2) }'; }
between() { awk -v a="$1" -v low="$2" -v high="$3" 'BEGIN { exit !(a != "" && a >= low && a <= high) }'; }

# The bound from one exponential with time constant tau, stopped at tnow:
# the 20 ns mean before tnow lies (tau/20 ns)(exp(20 ns/tau) - 1) above the
# value at tnow, so the bound on what is left is that mean's distance from the
# final value, and the lowest final value allowed is the mean itself
bound_exit() {  # tnow tau
    awk -v t="$1" -v tau="$2" 'BEGIN {
        k = tau / 20e-9 * (exp(20e-9 / tau) - 1)
        left = 0.5 * exp(-(t - 1e-6) / tau) * k
        print t + tau * log(left / (0.01 * (1 - left)))
    }'
}

# A current that settles with the slow node: its exact exit from the 1 % band
# is at 1 us + tau ln 50, and the bound lies above it by tau ln(k / (1 - left))
# and a few ns for the trend's bend within the last 20 ns
run_case current_slower 100e-9 270e-9 2.4e-3 270e-9
check "stops at the first check" 'near "$(value current_slower tnow)" 1.5e-6 2e-3'
check "time constant 270 ns from the means" 'near "$(value current_slower tau)" 270e-9 5e-3'
check "current exit from the bound at 2.089 us" \
    'near "$(value current_slower tcur)" "$(bound_exit "$(value current_slower tnow)" 270e-9)" 5e-3'
check "current exit later than the exact 2.0562 us, by under 50 ns" \
    'between "$(value current_slower tcur)" 2.05624e-6 2.10624e-6'
check "current extrapolated to 2.4 mA" 'near "$(value current_slower isup_final)" 2.4e-3 1e-3'
check "envelope extrapolated to 0.5 V" 'near "$(value current_slower env_final)" 0.5 1e-3'
check "no failure" '[ "$(value current_slower broken)" = 0 ]'

# The envelope settles with 100 ns, but it may still move by the current's
# share, 8.9 % at the stop, so its exit is where that share falls to 5 %
envelope_exit=$(awk -v t="$(value current_slower tnow)" 'BEGIN {
    tau = 270e-9; k = tau / 20e-9 * (exp(20e-9 / tau) - 1)
    left = 0.5 * k * exp(-(t - 1e-6) / tau)
    print t + tau * log(20 * left / (1 - left))
}')
check "envelope exit where the current's share falls to 5 %, after the exact 1.2303 us" \
    'near "$(value current_slower tamp)" "$envelope_exit" 2e-3 && between "$(value current_slower tamp)" 1.23026e-6 1.7e-6'

# A current that falls to its final value from 1.5 times it: the lowest final
# value allowed is then the exact one, so the bound lies above the exact exit
# only by tau ln k, 10 ns
run_case current_falling 100e-9 0 2.4e-3 270e-9 "time < 1e-6 ? 3.6e-3 : 2.4e-3 * (1 + 0.5 * exp(-(time - 1e-6) / 270e-9))"
check "falling current: exit at 2.0662 us" 'near "$(value current_falling tcur)" \
    "$(awk "BEGIN { tau = 270e-9; print 1e-6 + tau * log(50 * tau / 20e-9 * (exp(20e-9 / tau) - 1)) }")" 3e-3'

# A slow node slower than the current sets the bound: 400 ns against 270 ns
# gives a later exit than the current's own time constant would
run_case node_slower 100e-9 270e-9 2.4e-3 400e-9
check "time constant 400 ns from the slow node" 'near "$(value node_slower tau)" 400e-9 5e-3'
check "a slower node moves the exit later" \
    'awk -v a="$(value node_slower tcur)" -v b="$(value current_slower tcur)" "BEGIN { exit !(a > b + 50e-9) }"'

# Two modes in the current: 80 % of its step with 80 ns and 20 % with 300 ns,
# the slow node at 300 ns. The current's means alone show about 140 ns at the
# first check, which would put the exit before the exact one, found here on a
# 0.1 ns grid. With the node's 300 ns the bound lies after it, and the fast
# mode's share of the last step makes it about 110 ns late.
two_modes="time < 1e-6 ? 1e-6 : 2.4e-3 * (1 - 0.4 * exp(-(time - 1e-6) / 80e-9) - 0.1 * exp(-(time - 1e-6) / 300e-9))"
run_case two_modes 100e-9 0 2.4e-3 300e-9 "$two_modes"
two_modes_exit=$(awk 'BEGIN { for (t = 4e-6; t > 1e-6; t -= 1e-10) {
    if (0.4 * exp(-(t - 1e-6) / 80e-9) + 0.1 * exp(-(t - 1e-6) / 300e-9) > 0.01) { print t; exit } } }')
check "two modes: exact exit at 1.6929 us" 'near "$two_modes_exit" 1.6929e-6 1e-3'
check "two modes: the bound lies after it, by under 150 ns" \
    'between "$(value two_modes tcur)" "$two_modes_exit" "$(awk -v t="$two_modes_exit" "BEGIN { print t + 150e-9 }")"'

# A ripple of 0.5 % on the current at 50 MHz, so that each 20 ns mean holds
# one period. The exact exit, where the rippled current last leaves its band,
# is found on a 0.1 ns grid.
rippled="time < 1e-6 ? 1e-6 : 2.4e-3 * (1 - 0.5 * exp(-(time - 1e-6) / 270e-9) + 0.005 * sin(2 * 3.14159265 * 50e6 * time))"
run_case ripple 100e-9 0 2.4e-3 270e-9 "$rippled"
ripple_exit=$(awk 'BEGIN { for (t = 4e-6; t > 1e-6; t -= 1e-10) {
    e = -0.5 * exp(-(t - 1e-6) / 270e-9) + 0.005 * sin(2 * 3.14159265 * 50e6 * t)
    if (e > 0.01 || e < -0.01) { print t; exit } } }')
check "ripple: the bound lies after the exact exit of the rippled current" \
    'between "$(value ripple tcur)" "$ripple_exit" "$(awk -v t="$ripple_exit" "BEGIN { print t + 0.3e-6 }")"'
check "ripple: later than without it" \
    'awk -v a="$(value ripple tcur)" -v b="$(value current_slower tcur)" "BEGIN { exit !(a > b) }"'

# An envelope whose own steps hide its slow part: 4 % of it settles with
# 800 ns, slower than any time constant the means show. At the stop its steps
# are those of the fast part, and a bound on them alone would put its exit
# before the exact one at 1.197 us (found on a 0.1 ns grid). The current's
# share, 10.7 % at the stop, covers it, and the exit is where that falls to 5 %.
hidden="time < 1e-6 ? 0 : 0.5 * (1 - 0.5 * exp(-(time - 1e-6) / 60e-9) - 0.04 * exp(-(time - 1e-6) / 800e-9))"
run_case hidden 0 300e-9 2.4e-3 300e-9 "" "$hidden"
hidden_exit=$(awk 'BEGIN { for (t = 4e-6; t > 1e-6; t -= 1e-10) {
    if (0.5 * exp(-(t - 1e-6) / 60e-9) + 0.04 * exp(-(t - 1e-6) / 800e-9) > 0.05) { print t; exit } } }')
check "hidden slow part: exact exit at 1.197 us" 'near "$hidden_exit" 1.197e-6 2e-3'
check "hidden slow part: exit where the current's share falls to 5 %" 'near "$(value hidden tamp)" \
    "$(awk -v t="$(value hidden tnow)" "BEGIN { tau = 300e-9; k = tau / 20e-9 * (exp(20e-9 / tau) - 1)
        left = 0.5 * k * exp(-(t - 1e-6) / tau); print t + tau * log(20 * left / (1 - left)) }")" 2e-3'

# The envelope ramps to a flat top at 2 us, so the run waits for it; the
# current has settled long before and its exit is found on the wave. A ramp
# that stops is no sum of exponentials, and its last steps still allow a
# final value 4 % high, so the envelope's exit comes out at 1.99 us against
# the exact 1.95 us.
run_case envelope_slower 0 100e-9 2.4e-3 100e-9 "" "time < 1e-6 ? 0 : 0.5 * min(1, (time - 1e-6) / 1e-6)"
check "slow envelope exit after the exact 1.95 us" 'between "$(value envelope_slower tamp)" 1.95e-6 2e-6'
check "fast current exit on the wave, at or after 1.3912 us" \
    'between "$(value envelope_slower tcur)" 1.39120e-6 1.42e-6'
check "the envelope holds the run" 'between "$(value envelope_slower tnow)" 2e-6 2.2e-6'

run_case small_current 100e-9 270e-9 2.4e-6 270e-9
check "a current a thousand times smaller gives the same exit" \
    'near "$(value small_current tcur)" "$(value current_slower tcur)" 1e-3'

# A current that keeps rising never settles, nor does a node that moves away;
# a dead current or a missing node cannot be measured
run_case rising 100e-9 270e-9 2.4e-3 270e-9 "time < 1e-6 ? 1e-6 : 2.4e-3 * (time / 1e-6)"
check "a rising current is not settled" '[ "$(value rising broken)" = 1 ] && grep -q "has not settled" "$work/rising.log"'
run_case dead 100e-9 270e-9 2.4e-3 270e-9 "0"
check "a dead current fails" '[ "$(value dead broken)" = 1 ] && grep -q "not measured" "$work/dead.log"'
run_case growing 100e-9 270e-9 2.4e-3 270e-9 "" "" "time < 1e-6 ? 0.1 : 0.1 * exp((time - 1e-6) / 270e-9)"
check "a node that moves away is not settled" '[ "$(value growing broken)" = 1 ] && grep -q "has not settled" "$work/growing.log"'
run_case missing 100e-9 270e-9 2.4e-3 270e-9 "" "" "" "v(nowhere)"
check "a missing node fails" '[ "$(value missing broken)" = 1 ] && grep -q "not measured" "$work/missing.log"'
check "no search error on a good run" '! grep -qi "^error" "$work/current_slower.log"'

[ $failures = 0 ] || { echo "$failures failed"; exit 1; }
