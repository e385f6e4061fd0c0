# Sourced: pump_charge VTUNE writes and runs a deck of the detector, pump and filter under a modulator phase pattern and prints the delivered charge per picosecond (charge_gain_ma, charge_gain_ratio), the node's extremes and the ripple figures; pump_spur VTUNE prints the ripple figures under a steady lag; pump_filter_values prints the corner's R1, C1 and C2.
#
# Needs $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_CORNER and $SIGNOFF_VDD, and
# works in the current folder. $root is the project's root and $measure the
# sqmeasure program; both default to the usual places.

root=${root:-$(pwd)}
measure=${measure:-$root/build/bin/sqmeasure}
# shellcheck source=tools/vco_deck.sh
source "$root/tools/vco_deck.sh"

# Modulator pattern: at N = 25.4 (3.81 GHz) seed 40 swings the divider edge
# from -471 to +474 ps about its mean over the 28 measured cycles, the widest
# of 200 seeds and five fractions tried, against the +-0.52 ns that the MASH
# can reach there.
pump_ratio=25.4
pump_seed=40
pump_pattern_length=40    # cycles drawn; the last pump_warm + pump_cycles are run
pump_cycles=28
pump_warm=4               # cycles before the measured ones, for the node to settle
pump_fref=150e6
pump_kvco=100e6           # the K_VCO ceiling, at the VCO
pump_icp_r1=7.72          # 0.8 mA times 9.65 kOhm, held across the resistor corners

# Divider lag behind the reference. Each point starts from its corner's
# balanced lag (pump_start_lag) and corrects it by short runs at a constant lag
# until the cycle charge balances within pump_balance_ps, which from there
# takes one round. The further rounds are for the mismatch samples, other
# temperatures and corners without a table, which start from pump_lag_ps; from
# a guess 0.2 ns away three rounds were not enough at slow and 0.85 V. The
# pattern then runs at the balanced lag less and more pump_step_ps, and the
# gain is taken between the two runs.
pump_lag_ps=${pump_lag_ps:-600}
pump_balance_cycles=6
pump_balance_rounds=3
pump_balance_ps=25
pump_step_ps=20

# Balanced lags in ps at vtune 0.35, 0.40, 0.80 and 0.85 V with the present
# loop filter: typical from its record on commit 873edf7, slow and fast from
# one balance run a point started at the first filter's lags
# (runs/pump/ab-cuts). The records in runs/pump/CORNER landed within 3.2 ps of
# them. Between these points the start is interpolated, and outside them held.
pump_lag_volts="0.35 0.40 0.80 0.85"
pump_start_lag() {  # vtune
    local lags
    [[ $1 =~ ^[0-9]*\.?[0-9]+$ ]] || { echo "pump_start_lag: '$1' is no tuning voltage" >&2; return 1; }
    case $SIGNOFF_CORNER in
        typical) lags="604.2 604.0 609.7 609.7" ;;
        slow) lags="557.8 555.7 564.2 570.5" ;;
        fast) lags="679.1 679.8 682.6 682.4" ;;
        *) echo "$pump_lag_ps"; return ;;
    esac
    awk -v v="$1" -v volts="$pump_lag_volts" -v lags="$lags" 'BEGIN {
        n = split(volts, x); split(lags, y)
        if (v + 0 <= x[1] + 0) { print y[1]; exit }
        for (k = 2; k <= n; k++)
            if (v + 0 <= x[k] + 0) { printf "%.1f\n", y[k - 1] + (y[k] - y[k - 1]) * (v - x[k - 1]) / (x[k] - x[k - 1]); exit }
        print y[n] }'
}

pump_value() { awk -v name="$1" '$1 == name { print $3 }' "$2"; }

# R1, C1 and C2 of the filter's netlist at this corner; sets filter_r1, filter_c1
# and filter_c2 and prints them
pump_filter_values() {
    local lines
    lines=$(awk '/^\.subckt loop_filter /{inside = 1} inside && /^\.ends/{inside = 0}
        inside && ($1 == "xr1" || $1 == "xc1" || $1 == "xc2") {
            for (i = 2; i <= NF; i++) if ($i == "rppd" || $i == "cap_cmim") break
            if (i > NF) exit 1
            rest = ""
            for (j = i; j <= NF; j++) rest = rest " " $j
            print $1 rest }' "$SIGNOFF_NETLIST") || { echo "pump_filter_values: no R1, C1 or C2 device in the netlist" >&2; return 1; }
    [ "$(echo "$lines" | grep -c .)" = 3 ] || { echo "pump_filter_values: loop_filter lacks xr1, xc1 or xc2" >&2; return 1; }
    local r1 c1 c2
    r1=$(echo "$lines" | awk '$1 == "xr1" { $1 = ""; print }')
    c1=$(echo "$lines" | awk '$1 == "xc1" { $1 = ""; print }')
    c2=$(echo "$lines" | awk '$1 == "xc2" { $1 = ""; print }')
    cat > filter_values.sp <<DECK
* filter values, $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* R1 with 50 mV across it near the middle of the tuning range, C1 and C2 at 1 MHz
vr1_top r1_top 0 0.65
vr1_bottom r1_bottom 0 0.6
xr1 r1_top r1_bottom 0 $r1
vc1 c1_top 0 dc 0.6 ac 1
xc1 c1_top 0 $c1
vc2 c2_top 0 dc 0.6 ac 1
xc2 c2_top 0 $c2

.control
set num_threads=1
op
let r = 0.05 / i(vr1_bottom)
echo "filter_r1_ohm = \$&r"
ac lin 1 1meg 1meg
let c = imag(-i(vc1)) / (2 * pi * 1e6)
echo "filter_c1_f = \$&c"
let c = imag(-i(vc2)) / (2 * pi * 1e6)
echo "filter_c2_f = \$&c"
.endc
.end
DECK
    run_ngspice filter_values.sp filter_values.log
    filter_r1=$(pump_value filter_r1_ohm filter_values.log)
    filter_c1=$(pump_value filter_c1_f filter_values.log)
    filter_c2=$(pump_value filter_c2_f filter_values.log)
    local value
    for value in "$filter_r1" "$filter_c1" "$filter_c2"; do
        awk -v v="$value" 'BEGIN { exit !(v + 0 > 0) }' || { echo "pump_filter_values: no value in filter_values.log" >&2; return 1; }
    done
    echo "filter_r1_ohm = $filter_r1"
    echo "filter_c1_f = $filter_c1"
    echo "filter_c2_f = $filter_c2"
}

# Divider source: one PWL edge pair a cycle, each rising edge lag_ps plus the
# pattern's offset after its reference edge
pump_divider_source() {  # first_reference_s period_s lag_ps pattern_file
    awk -v t0="$1" -v period="$2" -v lag="$3" '
        BEGIN { printf "vdivider div_source 0 pwl(0 0" }
        { r = t0 + (NR - 1) * period + lag * 1e-12 + $1
          printf "\n+ %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", r - 50e-12, r + 50e-12, r + period / 2 - 50e-12, r + period / 2 + 50e-12 }
        END { print ")" }' "$4"
}

# Modulator pattern: the last pump_warm plus pump_cycles edge offsets of the
# drawn sequence about their own mean, in s
pump_pattern() {  # file
    local core_period
    core_period=$(awk -v n=$pump_ratio -v f=$pump_fref 'BEGIN { printf "%.6e", 1 / (n * f) }')
    "$measure" pattern --fraction "$(awk -v n=$pump_ratio 'BEGIN { print n - int(n) }')" \
        --cycles $pump_pattern_length --seed $pump_seed --period "$core_period" |
        tail -n $((pump_warm + pump_cycles)) |
        awk '{ v[NR] = $1; s += $1 } END { for (k = 1; k <= NR; k++) printf "%.6e\n", v[k] - s / NR }' > "$1"
}

# The VCO's tuning input: its four varactor blocks and band decoder, taken
# from the vco level. The tank is an AC ground at the reference frequency and
# reaches the varactor gates only through the bias capacitors, so its nodes
# are tied to ground here; the core and bank stay out, which halves the run.
pump_vco_load() {
    echo ".subckt pump_vco_load vtune vfix vhalf b5 b4 vdd vss"
    awk '/^\.subckt vco /{inside = 1} inside && /^\.ends/{exit}
        inside && /^(xdecoder|xblock|cw_sel)/ {
            sub(/;.*/, "")
            if ($1 ~ /^xblock/) { $2 = "vss"; $3 = "vss" }
            print }' "$root/levels/vco.spice"
    echo ".ends pump_vco_load"
}

# The deck: reference and divider edges through kit buffers into the detector,
# the pump into the filter through an ammeter, the VCO's tuning input and the
# monitor on vtune as in the top level, every node of the filter started at vtune
pump_deck() {  # deck vtune lag_ps pattern_file [node_offset_v]
    local deck=$1 vtune=$2 lag=$3 pattern=$4 offset=${5:-0} period t0 stop node
    period=$(awk -v f=$pump_fref 'BEGIN { printf "%.6e", 1 / f }')
    t0=2e-9
    stop=$(awk -v t=$t0 -v p="$period" -v n="$(grep -c . "$pattern")" 'BEGIN { printf "%.6e", t + (n - 0.5) * p + 1e-9 }')
    node=$(awk -v v="$vtune" -v o="$offset" 'BEGIN { printf "%.4f", v + o }')
    cat > "$deck" <<DECK
* detector, pump and filter under a modulator pattern, $SIGNOFF_CORNER, vtune $vtune V
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells
$(pump_vco_load)

vdd vdd 0 {vdd}

* reference and divider, 100 ps edges through 50 Ohm into kit buffers
vreference ref_source 0 pulse(0 {vdd} $(awk -v t=$t0 'BEGIN { printf "%.6e", t - 50e-12 }') 100p 100p $(awk -v p="$period" 'BEGIN { printf "%.6e", p / 2 - 100e-12 }') $period)
rreference ref_source ref 50
$(pump_divider_source $t0 "$period" "$lag" "$pattern")
rdivider div_source div 50
xref_buffer ref_i ref vdd 0 sg13g2_buf_2
xdiv_driver div_i div vdd 0 sg13g2_buf_2
xfdiv_buffer fdiv div_i vdd 0 sg13g2_buf_2
cl_fdiv fdiv 0 5f

* bias, with the other blocks' bias inputs as its loads
ven en 0 {vdd}
xen_buffer en_i en vdd 0 sg13g2_buf_1
xbias en_i ibias_vco ibias_div ibias_buf ibias_mmd ibias_cp ibias_mon vhalf vfix vpre vdd 0 bias_gen
xload_div ibias_div ibias_div 0 0 sg13_lv_nmos w=25u ng=5 l=1u
xload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=25u ng=5 l=1u
xload_mmd ibias_mmd ibias_mmd 0 0 sg13_lv_nmos w=25u ng=5 l=1u

* detector, pump and filter as in the IP
vpre_logic pre 0 0
xpre_buffer pre_i pre vdd 0 sg13g2_buf_1
xpfd ref_i div_i pre_i up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pump_out ibias_cp vdd 0 charge_pump
vmeter pump_out filter_in 0
xfilter filter_in vtune vpre pre_i 0 loop_filter
xmonitor vtune mon_hi mon_lo ibias_mon vdd 0 vtune_monitor
xload_mon_hi load_mon_hi mon_hi vdd 0 sg13g2_buf_1
xload_mon_lo load_mon_lo mon_lo vdd 0 sg13g2_buf_1

* the VCO's tuning input and its bias input
vb5 b5 0 {vdd}
vb4 b4 0 {vdd}
xvtune_load vtune vfix vhalf b5 b4 vdd 0 pump_vco_load
xload_vco ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=20u ng=4 l=0.5u

cw_ibias_vco ibias_vco 0 30f
cw_ibias_div ibias_div 0 30f
cw_ibias_buf ibias_buf 0 30f
cw_ibias_mmd ibias_mmd 0 30f
cw_ibias_cp ibias_cp 0 30f
cw_ibias_mon ibias_mon 0 30f
cw_vfix vfix 0 30f
cw_vhalf vhalf 0 30f
cw_vpre vpre 0 30f
cw_ref_i ref_i 0 5f
cw_div_i div_i 0 5f
cw_pump_out pump_out 0 5f

.ic v(vtune)=$vtune v(xfilter.c1top)=$vtune v(pump_out)=$node v(filter_in)=$node

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option klu
save v(ref_i) v(div_i) v(up) v(dn) v(pump_out) v(vtune) v(xfilter.c1top) vmeter#branch
tran 1p $stop 0 20p
let current = i(vmeter)
wrdata ${deck%.sp}.txt v(ref_i) v(div_i) v(up) v(dn) current v(pump_out) v(vtune) v(xfilter.c1top)
.endc
.end
DECK
}

# Balance at a constant lag, taken over the last half of each short run; sets
# period, half, design and lag for the caller. The design gain is the corner's
# Icp R1 over its R1, so pump_filter_values must have run first.
pump_balance() {  # vtune name
    local vtune=$1 name=$2 round correction
    : "${filter_r1:?pump_filter_values first}"
    period=$(awk -v f=$pump_fref 'BEGIN { printf "%.6e", 1 / f }')
    half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
    design=$(awk -v p=$pump_icp_r1 -v r="$filter_r1" 'BEGIN { printf "%.6e", p / r }')
    lag=$(pump_start_lag "$vtune") || return 1
    echo "lag_start_ps = $lag"
    awk -v n=$pump_balance_cycles 'BEGIN { for (k = 0; k < n; k++) print 0 }' > "${name}_constant.txt"
    for round in $(seq 1 $pump_balance_rounds); do
        pump_deck "${name}_balance.sp" "$vtune" "$lag" "${name}_constant.txt"
        run_ngspice "${name}_balance.sp" "${name}_balance.log"
        "$measure" balance "${name}_balance.txt" --ref "v(ref_i):$half" --current current --period "$period" \
            --skip $((pump_balance_cycles / 2)) --gain "$design" > "${name}_balance_$round.txt"
        correction=$(pump_value lag_correction_ps "${name}_balance_$round.txt")
        lag=$(awk -v l="$lag" -v c="$correction" 'BEGIN { printf "%.1f", l + c }')
        awk -v c="$correction" -v b=$pump_balance_ps 'BEGIN { exit !(c < b && c > -b) }' && break
    done
    awk -v c="$correction" -v b=$pump_balance_ps 'BEGIN { exit !(c < b && c > -b) }' ||
        { echo "pump_balance: the lag at $vtune V did not settle in $pump_balance_rounds rounds" >&2; return 1; }
    echo "balance_rounds = $round"
    echo "lag_ps = $lag"
}

# Shift of the pump node across R1 that a lasting lag of sign times
# pump_step_ps leaves in steady state, with design from pump_balance
pump_node_shift() {  # sign
    awk -v s="$1" -v g="$design" -v r="$filter_r1" -v d=$pump_step_ps -v p="$period" \
        'BEGIN { printf "%.4f", s * g * d * 1e-12 * r / p }'
}

# Reference spur alone, for the mismatch samples: a steady lag in place of the
# modulator's pattern. The line at the reference frequency is the pulse that
# repeats every cycle, the offset charge with the pump's mismatch, and a few
# cycles of a steady lag give it in under half the pattern run's time. A
# steady run at the balance would read low, though. Under the pattern the mean
# charge at the balanced lag is negative (the pump gives less charge on its
# longest pulses, and the six-cycle balance lands a few ps short), so a loop
# under the modulator locks 15 to 19 ps later at typical, where the two gain
# runs' mean charge crosses zero, and the line grows with the lag. The steady
# run therefore sits pump_step_ps above the balance, like the later gain run
# that gives the nominal spur. At the same lag the steady line came out 0.3 to
# 0.5 dB above the pattern's (runs/pump/ab-cuts).
pump_steady_warm=2
pump_steady_cycles=9    # measured; the first edge's cycle starts before the run
pump_spur() {  # vtune [name]
    local vtune=$1 name=${2:-pump_$1} period half design lag
    pump_balance "$vtune" "$name" || return 1
    awk -v n=$((1 + pump_steady_warm + pump_steady_cycles)) 'BEGIN { for (k = 0; k < n; k++) print 0 }' \
        > "${name}_steady.txt"
    pump_deck "${name}_spur.sp" "$vtune" "$(awk -v l="$lag" -v d=$pump_step_ps 'BEGIN { print l + d }')" \
        "${name}_steady.txt" "$(pump_node_shift 1)"
    run_ngspice "${name}_spur.sp" "${name}_spur.log"
    pump_figures "${name}_spur.txt" $pump_steady_warm steady
}

# Figures of one run, with half and period from pump_balance
pump_figures() {  # waves [skip pattern]
    "$measure" pump "$1" --ref "v(ref_i):$half" --div "v(div_i):$half" --up "v(up):$half" \
        --dn "v(dn):$half" --current current --node "v(pump_out)" --vtune "v(vtune)" \
        --integrating "v(xfilter.c1top)" --period "$period" --skip "${2:-$pump_warm}" --kvco $pump_kvco \
        --pattern "${3:-modulator}"
}

# Runs the deck at one vtune and prints its figures, the gain taken between
# two pattern runs either side of the balance
pump_charge() {  # vtune [name]
    local vtune=$1 name=${2:-pump_$1} period half design lag
    pump_balance "$vtune" "$name" || return 1

    # Pattern runs just below and above the balance. The pump node starts at
    # the shift across R1 that the step leaves in steady state.
    pump_pattern "${name}_pattern.txt"
    local side sign node_shift
    for side in low high; do
        sign=$([ $side = low ] && echo -1 || echo 1)
        node_shift=$(pump_node_shift $sign)
        pump_deck "${name}_$side.sp" "$vtune" "$(awk -v l="$lag" -v s=$sign -v d=$pump_step_ps 'BEGIN { print l + s * d }')" \
            "${name}_pattern.txt" "$node_shift"
        run_ngspice "${name}_$side.sp" "${name}_$side.log"
        pump_figures "${name}_$side.txt" > "${name}_$side.fig"
    done
    "$measure" gain "${name}_low.fig" "${name}_high.fig" --design "$design"
}
