# Drift decks shared by the model and drift benches; sourced, not run

drift_codes="0 31 63"
drift_hold=0.60
drift_coarse="0.00 0.30 0.60 0.90 1.20"

# Drift at a fixed code: the corner's process and supply at -40 and 125 C,
# each with the bias generator's operating point at that temperature. The cold
# side runs the hold point alone. The hot side runs 0 to 1.2 V in 0.3 V steps
# and then the 0.1 V points inside the step that holds each code's cold
# frequency, so every crossing lies between two simulated points 0.1 V apart
# and none is extrapolated.
drift() {
    local side temp voltages vco_settle_ns=$vco_settle_long_ns vco_stop_ns=$vco_stop_long_ns
    grep -q '^\.temp ' "$SIGNOFF_HEADER" || { echo "drift: the header sets no temperature" >&2; return 1; }
    for side in cold hot; do
        if [ $side = cold ]; then temp=-40; else temp=125; fi
        sed "s/^\.temp .*/.temp $temp/" "$SIGNOFF_HEADER" > "header_$side.spice"
        local SIGNOFF_HEADER=$PWD/header_$side.spice
        vco_bias_point "bias_$side"
        voltages=$drift_hold
        [ $side = hot ] && voltages=$drift_coarse
        rm -f "drift_$side"_*.txt
        vco_deck vco "drift_$side.sp" "drift_$side" "$drift_codes" "$voltages"
        run_ngspice "drift_$side.sp" "drift_$side.log"
        vco_table "drift_$side" "$drift_codes" "$voltages" > "drift_${side}_table.txt"
    done
    drift_fine
}

# Hot decks at the 0.1 V points inside each code's coarse step, one deck for
# the codes that share their points. A code that misses its cold frequency
# gets none, and drift_measure then fails on it.
drift_fine() {
    local brackets code low high points group=0
    local -A codes_at=()
    brackets=$("$measure" drift-bracket drift_cold_table.txt drift_hot_table.txt --hold $drift_hold) || return 1
    while read -r code low high; do
        [ "$low" = none ] && continue
        points=$(awk -v low="$low" -v high="$high" 'BEGIN {
            for (step = 1; low + 0.1 * step < high - 0.05; step++) printf "%s%.2f", (step > 1 ? " " : ""), low + 0.1 * step }')
        [ -n "$points" ] && codes_at[$points]+="${codes_at[$points]:+ }$code"
    done <<< "$brackets"

    while read -r points; do
        [ -n "$points" ] || continue
        group=$((group + 1))
        vco_deck vco "drift_hot_fine$group.sp" drift_hot "${codes_at[$points]}" "$points"
        run_ngspice "drift_hot_fine$group.sp" "drift_hot_fine$group.log"
        vco_table drift_hot "${codes_at[$points]}" "$points" > "drift_hot_fine${group}_table.txt"
    done < <(printf '%s\n' "${!codes_at[@]}" | sort -n)
}

# Drift figures from the cold table and every hot table of drift; fails,
# printing no figure, when a code's hot curve misses its cold frequency
drift_measure() {
    local table tables=(drift_hot_table.txt)
    for table in drift_hot_fine*_table.txt; do
        [ -e "$table" ] && tables+=("$table")
    done
    "$measure" drift drift_cold_table.txt "${tables[@]}" --hold $drift_hold
}
