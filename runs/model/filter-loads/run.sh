#!/usr/bin/env bash
# Adds the pump's and the monitor's loads to the recorded parameter files in
# tests/cases, from the filter decks alone at each file's corner and
# temperature, and runs the model's loop figures and filter check on them.
# Run from the clone's root: runs/model/filter-loads/run.sh
set -euo pipefail
here=runs/model/filter-loads
make -s tools model
cells='["coil", "vco_core", "cap_bank", "varactor_main", "varactor_small0", "varactor_small1", "varactor_small2", "band_decoder", "div2_cml", "out_buffer", "mmd_cell_cml", "cml_to_cmos", "mmd_cell_tspc", "pfd", "charge_pump", "loop_filter", "bias_gen", "fast_counter", "vtune_monitor", "lock_window"]'
printf 'include = "signoff/sawquell.toml"\nname = "sawquell-filter-loads"\n\n[[bench]]\nname = "filter_loads"\ncommand = "%s/filter_decks"\ncell = %s\nminutes = 20\n' \
    "$here" "$cells" > build/filter-loads.toml

for name in typical slow fast typical_cold typical_hot; do
    params=tests/cases/model_$name.params
    corner=$(awk '$1 == "corner" { print $2 }' "$params")
    temp=$(awk '$1 == "temp_c" { print $2 }' "$params")
    out=build/signoff/filter-loads-$name
    signoff sim build/filter-loads.toml filter_loads --corner "$corner" --at temp="$temp" --out "$out" > "$out.log" 2>&1 \
        || { tail "$out.log"; exit 1; }
    folders=("$out"/spec/filter_loads/*/)
    [ ${#folders[@]} = 1 ] && [ -d "${folders[0]}" ] || { echo "run.sh: expected one run folder in $out" >&2; exit 1; }
    folder=${folders[0]%/}
    figures=$folder/command.log
    value() { awk -v n="$1" '$1 == n && $2 == "=" { print $3 }' "$figures"; }
    mkdir -p "$here/$name"
    grep -E '^[a-z_0-9.]+ = ' "$figures" > "$here/$name/filter_figures.txt"

    # The six load items in place of monitor_filter_s, and a first line that says so
    awk -v name="$name" \
        -v pump_c="$(value pump_shunt_c_f)" -v pump_r="$(value pump_sense_r_ohm)" -v pump_s="$(value pump_sense_c_f)" \
        -v mon_c="$(value monitor_shunt_c_f)" -v mon_r="$(value monitor_sense_r_ohm)" -v mon_s="$(value monitor_sense_c_f)" '
        NR == 1 { sub(/; regenerate, do not edit$/, ""); print $0 "; the six load items in place of monitor_filter_s from filter.sp by runs/model/filter-loads/run.sh, on the commit that adds that folder; regenerate, do not edit"; next }
        $1 == "monitor_filter_s" {
            print "pump_load_c_f " pump_c "  # filter.sp, the idle pump'"'"'s own capacitance at its output"
            print "pump_sense_r_ohm " pump_r "  # filter.sp, the replica amplifier'"'"'s input low-pass"
            print "pump_sense_c_f " pump_s "  # filter.sp"
            print "monitor_load_c_f " mon_c "  # filter.sp, the monitor'"'"'s own capacitance at vtune"
            print "monitor_sense_r_ohm " mon_r "  # filter.sp, the monitor'"'"'s input low-pass"
            print "monitor_sense_c_f " mon_s "  # filter.sp"
            next }
        { print }' "$params" > "$params.new"
    mv "$params.new" "$params"

    {
        echo "# $name: the recorded tables with the loads, model loop and filter check"
        build/bin/sawquell_model loop --params "$params" | grep -E '^(bw|pm)_'
        build/bin/sawquell_model filter --params "$params" --pump-v 0.6 \
            --at "$(awk '$1 == "filter_loaded" { printf "%s%s,%s,%s", sep, $2, $3, $4; sep = " " }' \
                  "$folder/filter_loaded.log")"
    } > "$here/$name/model_loop.txt"
done
