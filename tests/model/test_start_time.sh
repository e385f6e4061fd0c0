#!/usr/bin/env bash
# The model's commands on a parameter file without the VCO's start-up time
set -uo pipefail
cd "$(dirname "$0")/../.."
model=build/bin/sawquell_model
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
source tests/check.sh

# exit status and error text of one command
run() {  # name command...
    local name=$1
    shift
    "$model" "$@" > "$work/$name.out" 2> "$work/$name.err"
    echo $? > "$work/$name.status"
}

# A corner file of flat pump curves and straight tuning lines, as the model's tests write it
{
    printf 'corner typical\nsource written by tests/model/test_start_time.sh\n'
    printf 'fref_hz 150e6\nvdd_v 1.2\ntemp_c 25\nicp_a 8e-4\noffset_a 8e-5\n'
    printf 'r1_ohm 9650\nc1_f 7.98e-11\nc2_f 1.39e-12\nr3_ohm 40750\nc3_f 3.39e-13\n'
    printf 'reset_delay_s 5.35e-10\ndivider_delay_s 1.5e-10\nvco_start_s 2.15e-6\n'
    printf 'vpre_v 0.6\nprecharge_ohm 72.7\nmonitor_low_v 0.341\nmonitor_high_v 0.855\n'
    printf 'monitor_low_release_v 0.357\nmonitor_high_release_v 0.843\n'
    printf 'pump_load_c_f 6e-13\npump_sense_r_ohm 1.5e6\npump_sense_c_f 1.3e-13\n'
    printf 'monitor_load_c_f 3e-15\nmonitor_sense_r_ohm 1e6\nmonitor_sense_c_f 1e-13\nlock_window_s 2.38e-9\n'
    printf 'curve charge_gain 3\n0.341 0.96\n0.6 0.97\n0.855 0.92\n'
    for name in pump_up pump_down; do
        printf 'curve %s 7\n' $name
        for v in 0.15 0.30 0.45 0.60 0.75 0.90 1.05; do echo "$v 8.0e-4"; done
    done
    echo "tuning 64 8 0.30 0.40 0.50 0.55 0.65 0.70 0.80 0.90"
    awk 'BEGIN { split("0.30 0.40 0.50 0.55 0.65 0.70 0.80 0.90", v, " ")
        for (code = 0; code < 64; code++) {
            line = code
            for (i = 1; i <= 8; i++) line = line sprintf(" %.9e", 7.4e9 + 1.6e7 * code + 7.5e7 * (v[i] - 0.6))
            print line } }'
} > "$work/typical.params"
grep -v '^vco_start_s ' "$work/typical.params" > "$work/no_start.params"
check "the start-up line is gone, nothing else" \
    '[ $(wc -l < "$work/no_start.params") = $(( $(wc -l < "$work/typical.params") - 1 )) ]'
run whole loop --params "$work/typical.params"
check "loop runs on the whole file" '[ "$(cat "$work/whole.status")" = 0 ] && grep -q "^bw_min_mhz = " "$work/whole.out"'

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
sed 's/^vco_start_s .*/vco_start_s 2.1us/' "$work/typical.params" > "$work/garbled.params"
run garbled cold --params "$work/garbled.params" --ratio 25.9
check "garbled start-up time refused" '[ "$(cat "$work/garbled.status")" = 1 ] && ! grep -q "no vco_start_s" "$work/garbled.err"'

echo "$failures failed"
[ $failures = 0 ]
