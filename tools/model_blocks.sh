# Block decks of the model's parameter file and their figures, for the model and loop benches.
# Sourced after tools/vco_deck.sh, tools/pump_deck.sh and tools/model_measure.sh; works in
# the current folder and needs $measure.

# Seconds that each step took, for the run-time figures
timed() {  # name command...
    local name=$1 begin
    shift
    begin=$(date +%s)
    "$@"
    echo "$name $(( $(date +%s) - begin ))" >> run_times.txt
}

model_pump_currents() {
    model_pump_deck pump_dc.sp
    run_ngspice pump_dc.sp pump_dc.log
}
model_reset_delay() {
    model_reset_deck reset.sp
    run_ngspice reset.sp reset.log
}
# The filter's own values, the loads that the pump and the monitor put on it,
# and the whole as the top level wires it at the band with the largest C3
model_filter_values() {
    local out_list load code
    model_filter_deck filter.sp
    run_ngspice filter.sp filter.log
    out_list=$(awk '$1 == "filter_out" { printf "%s%s,%s", sep, $4, $5; sep = " " }' filter.log)
    [ "$(awk '$1 == "filter_out"' filter.log | wc -l)" = 4 ] || { echo "model_blocks: vtune admittance missing" >&2; return 1; }
    "$measure" filter --out-hz 2e5 --out "$out_list" --in-hz 2e5 \
        --in "$(model_field filter.log filter_in 3),$(model_field filter.log filter_in 4)" \
        --ratio "$(model_field filter.log filter_in 5),$(model_field filter.log filter_in 6)" > filter_figures.txt || return 1
    for load in pump monitor; do
        [ "$(awk -v n=$load '$1 == "filter_load" && $2 == n' filter.log | wc -l)" = 3 ] \
            || { echo "model_blocks: the $load's admittance missing" >&2; return 1; }
        "$measure" load --at "$(awk -v n=$load '$1 == "filter_load" && $2 == n { printf "%s%s,%s,%s", sep, $3, $4, $5; sep = " " }' filter.log)" \
            > "${load}_load.txt" || return 1
    done
    code=$(( 16 * $(filter_value c3_largest_index) ))
    model_filter_loaded_deck filter_loaded.sp $code
    run_ngspice filter_loaded.sp filter_loaded.log
    [ "$(awk '$1 == "filter_loaded"' filter_loaded.log | wc -l)" = 3 ] \
        || { echo "model_blocks: the loaded filter's transimpedance missing" >&2; return 1; }
}
model_divider_delay() {
    model_divider_deck divider.sp
    run_ngspice divider.sp divider.log
    "$measure" divider divider.txt --core core:0 --div "v(xdut.fdiv_i):$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" \
        > divider_figures.txt
}
model_monitor_thresholds() {
    model_monitor_deck monitor.sp
    run_ngspice monitor.sp monitor.log
}
model_lock_window() {
    model_lock_window_deck lock_window.sp
    run_ngspice lock_window.sp lock_window.log
}
# Points of the charge gain, "name vtune": the two monitor thresholds, from
# the monitor deck, which must have run first, and 0.6 V
model_charge_points() {
    local low high
    low=$(awk '$1 == "monitor_point" && $2 == "low_trip" { print $3 }' monitor.log)
    high=$(awk '$1 == "monitor_point" && $2 == "high_trip" { print $3 }' monitor.log)
    model_is_number "$low" && model_is_number "$high" || { echo "model_blocks: no monitor thresholds for the charge gain" >&2; return 1; }
    echo "bottom $low"
    echo "middle 0.60"
    echo "top $high"
}
# Delivered charge per picosecond under the modulator pattern at each point
model_charge_gain() {
    local name vtune
    model_charge_points > charge_points.txt || return 1
    pump_filter_values > charge_filter.txt || return 1
    # The list comes in on its own descriptor, so that nothing in the runs reads it
    while read -r name vtune <&3; do
        pump_charge "$vtune" "charge_$name" > "charge_${name}_figures.txt" || return 1
    done 3< charge_points.txt
}
model_vco_start() {
    vco_start_deck vco_start.sp
    run_ngspice_paused vco_start.sp vco_start.log
}

# The short decks one after another. The loop bench leaves out the divider
# deck, because its settling run has a divider delay of its own.
model_short_decks() {  # [divider]
    timed pump model_pump_currents
    timed reset model_reset_delay
    timed filter model_filter_values
    timed monitor model_monitor_thresholds
    timed lock_window model_lock_window
    [ "${1:-}" != divider ] || timed divider model_divider_delay
    timed charge model_charge_gain
}

# Figures from the logs; every value must be there exactly once
model_is_number() { awk -v v="$1" 'BEGIN { exit !(v ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/) }'; }
model_field() {  # file pattern column
    local values
    values=$(awk -v p="$2" -v c="$3" '$1 == p { print $c }' "$1")
    if [ "$(echo "$values" | grep -c .)" != 1 ] || ! model_is_number "$values"; then
        echo "model_blocks: no single '$2' value in $1" >&2
        return 1
    fi
    echo "$values"
}
start_figure() { awk -v n="$1" '$1 == "start_figure" && $2 == n { print $3 }' vco_start.log; }
pump_at() {  # voltage column (2 idle, 3 up, 4 down)
    awk -v v="$1" -v c="$2" 'function abs(x) { return x < 0 ? -x : x }
        abs($1 - v) < 1e-6 { print $c; found = 1 } END { exit !found }' pump_points.txt
}
filter_value() { awk -v n="$1" '$1 == n { print $3 }' filter_figures.txt; }
load_value() { awk -v n="$2" '$1 == n { print $3 }' "$1_load.txt"; }  # load item

# The charge gain over icp_a at each point of charge_points.txt, as
# charge_curve.txt ("vtune gain", for the parameter file) and charge_gains.txt
# ("name vtune gain ratio", for the figures). The points must still be those
# of monitor.log.
model_charge_curve() {
    local name vtune charge_ma ratio gain
    [ "$(model_charge_points)" = "$(cat charge_points.txt)" ] \
        || { echo "model_blocks: the charge gain was not measured at this run's monitor thresholds" >&2; return 1; }
    : > charge_curve.txt
    : > charge_gains.txt
    while read -r name vtune <&3; do
        charge_ma=$(awk '$1 == "charge_gain_ma" { print $3 }' "charge_${name}_figures.txt")
        ratio=$(awk '$1 == "charge_gain_ratio" { print $3 }' "charge_${name}_figures.txt")
        model_is_number "$charge_ma" && model_is_number "$ratio" \
            || { echo "model_blocks: no charge gain at $vtune V" >&2; return 1; }
        gain=$(awk -v g="$charge_ma" -v i="$model_icp" 'BEGIN { printf "%.6g", g * 1e-3 / i }')
        echo "$vtune $gain" >> charge_curve.txt
        echo "$name $vtune $gain $ratio" >> charge_gains.txt
    done 3< charge_points.txt
    [ "$(wc -l < charge_curve.txt)" = 3 ] || { echo "model_blocks: the charge gain needs three points" >&2; return 1; }
}

# Checks the decks' logs and writes params_figures.txt, the items of the
# parameter file, and charge_curve.txt, its charge gain. With no arguments
# these are the model bench's, with the divider deck and the start-up. The
# phase step's file ("step") takes its divider delay of $2 seconds from the
# run named in $3 and has no start-up time, which only a cold start needs.
# Sets the model_* values that the figures print.
model_param_figures() {  # [step divider_s divider_source]
    local step=0
    if [ $# -gt 0 ]; then
        [ "$1" = step ] && [ $# = 3 ] || { echo "model_param_figures: give no arguments, or step, a delay and its run" >&2; return 1; }
        step=1
    fi
    model_vco_start_us=
    if [ $step = 0 ]; then
        [ "$(start_figure failed)" = 0 ] || { grep -i "^error" vco_start.log >&2; echo "model_blocks: start-up run failed" >&2; return 1; }
        [ "$(start_figure stopped)" = 0 ] || { echo "model_blocks: the VCO did not oscillate" >&2; return 1; }
        [ "$(start_figure zero_state)" = 0 ] || { echo "model_blocks: a bias current stayed at zero" >&2; return 1; }
        model_vco_start_us=$(start_figure vco_start_us)
        model_is_number "$model_vco_start_us" && awk -v v="$model_vco_start_us" 'BEGIN { exit !(v > 0) }' \
            || { echo "model_blocks: no start-up time" >&2; return 1; }
    fi

    awk '$1 == "pump_point" { print $2, $3, $4, $5 }' pump_dc.log > pump_points.txt
    [ "$(wc -l < pump_points.txt)" = 19 ] || { echo "model_blocks: pump sweep incomplete" >&2; return 1; }
    awk 'function abs(x) { return x < 0 ? -x : x }
        { k = ($1 - 0.15) / 0.15 } abs(k - int(k + 0.5)) < 1e-6 { print $1, $3, $4 }' pump_points.txt > pump_curve.txt
    [ "$(wc -l < pump_curve.txt)" = 7 ] || { echo "model_blocks: pump curve points missing" >&2; return 1; }
    model_offset=$(awk -v i="$(pump_at 0.6 2)" 'BEGIN { printf "%.6g", -i }')

    model_reset_s=$(awk '$1 == "reset_cycle" && $2 == 2 { print $3 }' reset.log)
    model_reset_lock_s=$(awk '$1 == "reset_cycle" && $2 == 4 { print $3 }' reset.log)
    model_is_number "$model_reset_s" && model_is_number "$model_reset_lock_s" \
        || { echo "model_blocks: detector edges missing in reset.log" >&2; return 1; }

    local key item
    for key in r1_ohm c1_f c2_f r3_ohm c3_f; do
        model_is_number "$(filter_value $key)" || { echo "model_blocks: no $key in filter_figures.txt" >&2; return 1; }
    done
    for key in pump monitor; do
        for item in shunt_c_f sense_r_ohm sense_c_f; do
            model_is_number "$(load_value $key $item)" || { echo "model_blocks: no $item in ${key}_load.txt" >&2; return 1; }
        done
    done
    model_vpre=$(model_field filter.log filter_vpre 2)
    model_precharge=$(model_field filter.log precharge_ohm 2)

    local divider_note
    if [ $step = 1 ]; then
        model_divider_s=$2
        divider_note="$3, core clock edge to the divider output"
    else
        model_divider_s=$(awk '$1 == "divider_delay_s" { print $3 }' divider_figures.txt)
        divider_note="divider.sp, core clock edge to the divider output"
    fi
    model_is_number "$model_divider_s" || { echo "model_blocks: no divider delay" >&2; return 1; }

    model_monitor_high=$(awk '$1 == "monitor_point" && $2 == "high_trip" { print $3 }' monitor.log)
    model_monitor_low=$(awk '$1 == "monitor_point" && $2 == "low_trip" { print $3 }' monitor.log)
    model_monitor_high_release=$(awk '$1 == "monitor_point" && $2 == "high_release" { print $3 }' monitor.log)
    model_monitor_low_release=$(awk '$1 == "monitor_point" && $2 == "low_release" { print $3 }' monitor.log)
    model_is_number "$model_monitor_high" && model_is_number "$model_monitor_low" \
        && model_is_number "$model_monitor_high_release" && model_is_number "$model_monitor_low_release" \
        || { echo "model_blocks: no monitor thresholds" >&2; return 1; }
    model_charge_curve || return 1
    model_lock_window_s=$(model_field lock_window.log lock_window_point 3) \
        || { echo "model_blocks: no lock window threshold" >&2; return 1; }

    {
        echo "fref_hz $model_fref  # design reference"
        echo "vdd_v $SIGNOFF_VDD  # corner supply"
        echo "temp_c $SIGNOFF_TEMP  # corner temperature"
        echo "icp_a $model_icp  # design pump current"
        echo "# The pump curves are the switched up and down currents, and this offset comes on top of them."
        echo "offset_a $model_offset  # pump_dc.sp, sinking at 0.6 V"
        echo "r1_ohm $(filter_value r1_ohm)  # filter.sp"
        echo "c1_f $(filter_value c1_f)  # filter.sp"
        echo "c2_f $(filter_value c2_f)  # filter.sp, with the pump node's switch and wire"
        echo "r3_ohm $(filter_value r3_ohm)  # filter.sp"
        echo "c3_f $(filter_value c3_f)  # filter.sp, largest over the band quarters, VCO tuning input with the tank at rest"
        echo "reset_delay_s $model_reset_s  # reset.sp, both outputs high with coincident edges"
        echo "divider_delay_s $model_divider_s  # $divider_note"
        [ $step = 1 ] || echo "vco_start_s $(awk -v u="$model_vco_start_us" 'BEGIN { printf "%.6g", u * 1e-6 }')  # vco_start.sp, en with the supply ramp to amplitude within 5 % and current within 1 %"
        echo "vpre_v $model_vpre  # filter.sp, bias generator output"
        echo "precharge_ohm $model_precharge  # filter.sp, vpre to the pump node with pre high"
        echo "monitor_low_v $model_monitor_low  # monitor.sp, lo rises on a falling ramp"
        echo "monitor_high_v $model_monitor_high  # monitor.sp, hi rises on a rising ramp"
        echo "monitor_low_release_v $model_monitor_low_release  # monitor.sp, lo falls on a rising ramp"
        echo "monitor_high_release_v $model_monitor_high_release  # monitor.sp, hi falls on a falling ramp"
        echo "pump_load_c_f $(load_value pump shunt_c_f)  # filter.sp, the idle pump's own capacitance at its output"
        echo "pump_sense_r_ohm $(load_value pump sense_r_ohm)  # filter.sp, the replica amplifier's input low-pass"
        echo "pump_sense_c_f $(load_value pump sense_c_f)  # filter.sp"
        echo "monitor_load_c_f $(load_value monitor shunt_c_f)  # filter.sp, the monitor's own capacitance at vtune"
        echo "monitor_sense_r_ohm $(load_value monitor sense_r_ohm)  # filter.sp, the monitor's input low-pass"
        echo "monitor_sense_c_f $(load_value monitor sense_c_f)  # filter.sp"
        echo "lock_window_s $model_lock_window_s  # lock_window.sp, up pulse width that sets the window's flag"
    } > params_figures.txt
}

# Design values that the parameter file carries
model_fref=150e6
model_icp=8.0e-4
