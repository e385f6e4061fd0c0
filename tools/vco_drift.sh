# Drift decks shared by the vco and drift benches; sourced, not run

# Drift at a fixed code: the corner's process and supply at -40 and 125 C,
# each with the bias generator's operating point at that temperature
drift() {
    local side temp vco_settle_ns=$vco_settle_long_ns vco_stop_ns=$vco_stop_long_ns
    grep -q '^\.temp ' "$SIGNOFF_HEADER" || { echo "drift: the header sets no temperature" >&2; return 1; }
    for side in cold hot; do
        if [ $side = cold ]; then temp=-40; else temp=125; fi
        sed "s/^\.temp .*/.temp $temp/" "$SIGNOFF_HEADER" > "header_$side.spice"
        local SIGNOFF_HEADER=$PWD/header_$side.spice
        vco_bias_point "bias_$side"
        local drift_voltages="0.50 0.60 0.70"
        [ $side = hot ] && drift_voltages="0.30 0.40 0.50 0.60 0.70 0.80 0.90"
        rm -f "drift_$side"_*.txt
        vco_deck vco "drift_$side.sp" "drift_$side" "0 31 63" "$drift_voltages"
        run_ngspice "drift_$side.sp" "drift_$side.log"
        vco_table "drift_$side" "0 31 63" "$drift_voltages" > "drift_${side}_table.txt"
    done
}
