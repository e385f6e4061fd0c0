# Sourced: pump_charge VTUNE writes and runs a deck of the detector, pump and filter under a modulator phase pattern and prints the delivered charge per picosecond (charge_gain_ma, charge_gain_ratio), the node's extremes and the ripple figures; pump_filter_values prints the corner's R1, C1 and C2.
#
# Needs $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_CORNER and $SIGNOFF_VDD, and
# works in the current folder. $root is the project's root and $measure the
# sqmeasure program; both default to the usual places.

root=${root:-$(pwd)}
measure=${measure:-$root/build/bin/sqmeasure}
# shellcheck source=tools/vco_deck.sh
source "$root/tools/vco_deck.sh"

# Modulator pattern: at N = 25.4 (3.81 GHz) seed 40 swings the divider edge
# from -466 to +479 ps about its mean over the 36 measured cycles, the widest
# of 200 seeds and five fractions tried, against the +-0.52 ns that the MASH
# can reach there.
pump_ratio=25.4
pump_seed=40
pump_cycles=36
pump_warm=4               # cycles before the measured ones, for the sawtooth to settle
pump_fref=150e6
pump_kvco=100e6           # the K_VCO ceiling, at the VCO
pump_band=63              # the code with the least varactor on vtune, so the least filtering
pump_icp_r1=6.56          # 0.8 mA times 8.2 kOhm, held across the resistor corners

# Divider lag behind the reference that balances the offset current: 10% of
# the period, plus the detector's up-to-down skew measured in lock.
pump_lag_ps=${pump_lag_ps:-745}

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

# Divider source: one PWL edge pair a cycle, each rising edge pump_lag_ps plus
# the pattern after its reference edge
pump_divider_source() {  # first_reference_s period_s
    local core_period
    core_period=$(awk -v n=$pump_ratio -v f=$pump_fref 'BEGIN { printf "%.6e", 1 / (n * f) }')
    "$measure" pattern --fraction "$(awk -v n=$pump_ratio 'BEGIN { print n - int(n) }')" \
        --cycles $((pump_warm + pump_cycles)) --seed $pump_seed --period "$core_period" > pattern.txt
    awk -v t0="$1" -v period="$2" -v lag=$pump_lag_ps '
        BEGIN { printf "vdivider div_source 0 pwl(0 0" }
        { r = t0 + (NR - 1) * period + lag * 1e-12 + $1
          printf "\n+ %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", r - 50e-12, r + 50e-12, r + period / 2 - 50e-12, r + period / 2 + 50e-12 }
        END { print ")" }' pattern.txt
}

pump_bits() {
    local i
    for i in 5 4 3 2 1 0; do
        echo "vb$i b$i 0 $(awk -v c=$pump_band -v i=$i -v v="$SIGNOFF_VDD" 'BEGIN { print v * (int(c / 2 ^ i) % 2) }')"
    done
}

# The deck: reference and divider edges through kit buffers into the detector,
# the pump into the filter through an ammeter, the VCO's tuning input as the
# filter's load, every node of the filter started at vtune
pump_deck() {  # deck vtune
    local deck=$1 vtune=$2 period t0 stop
    period=$(awk -v f=$pump_fref 'BEGIN { printf "%.6e", 1 / f }')
    t0=2e-9
    stop=$(awk -v t=$t0 -v p="$period" -v n=$((pump_warm + pump_cycles)) 'BEGIN { printf "%.6e", t + (n - 0.5) * p + 1e-9 }')
    cat > "$deck" <<DECK
* detector, pump and filter under a modulator pattern, $SIGNOFF_CORNER, vtune $vtune V
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells
.include $root/levels/vco.spice

vdd vdd 0 {vdd}

* reference and divider, 100 ps edges through 50 Ohm into kit buffers
vreference ref_source 0 pulse(0 {vdd} $(awk -v t=$t0 'BEGIN { printf "%.6e", t - 50e-12 }') 100p 100p $(awk -v p="$period" 'BEGIN { printf "%.6e", p / 2 - 100e-12 }') $period)
rreference ref_source ref 50
$(pump_divider_source $t0 "$period")
rdivider div_source div 50
xref_buffer ref_i ref vdd 0 sg13g2_buf_2
xdiv_driver div_i div vdd 0 sg13g2_buf_2
xfdiv_buffer fdiv div_i vdd 0 sg13g2_buf_2
cl_fdiv fdiv 0 5f

* bias, with the other blocks' bias inputs as its loads
ven en 0 {vdd}
xen_buffer en_i en vdd 0 sg13g2_buf_1
xbias en_i ibias_vco ibias_div ibias_buf ibias_mmd ibias_cp vhalf vfix vpre vdd 0 bias_gen
xload_div ibias_div ibias_div 0 0 sg13_lv_nmos w=25u ng=5 l=1u
xload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=25u ng=5 l=1u
xload_mmd ibias_mmd ibias_mmd 0 0 sg13_lv_nmos w=25u ng=5 l=1u

* detector, pump and filter as in the IP
vpre_logic pre 0 0
xpre_buffer pre_i pre vdd 0 sg13g2_buf_1
xpfd ref_i div_i up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pump_out ibias_cp vdd 0 charge_pump
vmeter pump_out filter_in 0
xfilter filter_in vtune vpre pre_i 0 loop_filter

* The VCO loads vtune with its varactor switches and blocks. Its core is held
* off, because an oscillating tank would need 50 times more time steps.
vvco_off vco_en 0 0
$(pump_bits)
xvco vco_p vco_n vtune vfix vhalf b5 b4 b3 b2 b1 b0 ibias_vco vco_en vdd 0 vco

cw_ibias_vco ibias_vco 0 30f
cw_ibias_div ibias_div 0 30f
cw_ibias_buf ibias_buf 0 30f
cw_ibias_mmd ibias_mmd 0 30f
cw_ibias_cp ibias_cp 0 30f
cw_vfix vfix 0 30f
cw_vhalf vhalf 0 30f
cw_vpre vpre 0 30f
cw_ref_i ref_i 0 5f
cw_div_i div_i 0 5f
cw_pump_out pump_out 0 5f

.ic v(vtune)=$vtune v(xfilter.c1top)=$vtune v(pump_out)=$vtune v(filter_in)=$vtune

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

# Runs the deck at one vtune and prints its figures; the design gain is the
# corner's Icp R1 over its R1, so pump_filter_values must have run first
pump_charge() {  # vtune [name]
    local vtune=$1 name=${2:-pump_$1} period half design
    : "${filter_r1:?pump_filter_values first}"
    period=$(awk -v f=$pump_fref 'BEGIN { printf "%.6e", 1 / f }')
    half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
    design=$(awk -v p=$pump_icp_r1 -v r="$filter_r1" 'BEGIN { printf "%.6e", p / r }')
    pump_deck "$name.sp" "$vtune"
    run_ngspice "$name.sp" "$name.log"
    "$measure" pump "$name.txt" --ref "v(ref_i):$half" --div "v(div_i):$half" --up "v(up):$half" \
        --dn "v(dn):$half" --current current --node "v(pump_out)" --vtune "v(vtune)" \
        --integrating "v(xfilter.c1top)" --period "$period" \
        --skip $pump_warm --kvco $pump_kvco --design "$design"
}
