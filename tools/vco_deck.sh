# Deck writers shared by the vco and loop benches; sourced, not run

stdcells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The tank starts from its operating point by a 50 ps kick, and each code and
# vtune gets its own transient. A staircase on vtune would need 3 ns after each
# step, because the varactor gates return through their bias resistors.
vco_settle_ns=0.6
vco_stop_ns=1.75
vco_step_ps=2.2    # 50 steps a cycle up to 9 GHz

# The varactor gates carry a rectified offset from the start, which decays
# through their bias resistors in about 1.5 ns. It hardly moves a frequency,
# but it does move a slope over 0.1 V. Against 5 ns of settling, codes 0, 31
# and 63 at typical gave local gains up to 8% off after 0.6 ns and up to 2.8%
# off after 2 ns, so the vco bench, which judges local slopes, settles for 2 ns.
vco_settle_long_ns=2.0
vco_stop_long_ns=2.85

# Bias of the VCO and its divider load: the bias generator's operating point at
# this corner, with those blocks as its loads. The sweeps then take these
# values from DC sources, which costs a third less time a step than carrying
# the generator through every transient. Sets bias_vco, bias_div, bias_vhalf
# and bias_vfix, and leaves every node voltage in NAME.nodes.
vco_bias_point() {  # [deck name, default bias_point]
    local name=${1:-bias_point}
    cat > "$name.sp" <<DECK
* bias operating point, $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells
.include $root/levels/vco.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ibias_vco_g ibias_div_g ibias_buf ibias_mmd ibias_cp ibias_mon vhalf vfix vpre vdd 0 bias_gen
xload_mon ibias_mon ibias_mon vdd vdd sg13_lv_pmos w=2u l=2u
cw_ibias_buf ibias_buf 0 30f
cw_ibias_mmd ibias_mmd 0 30f
cw_ibias_cp ibias_cp 0 30f
cw_vpre vpre 0 30f
vmeter_vco ibias_vco ibias_vco_g 0
vmeter_div ibias_div_g ibias_div 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vtune vtune 0 0.6
xvco outp outn vtune vfix vhalf b5 b4 b3 b2 b1 b0 ibias_vco en vdd 0 vco
xdiv outp outn divp divn ibias_div vdd 0 div2_cml

.control
set num_threads=1
op
print all > $name.nodes
echo "bias_vco $&i(vmeter_vco)"
echo "bias_div $&i(vmeter_div)"
echo "bias_vhalf $&v(vhalf)"
echo "bias_vfix $&v(vfix)"
.endc
.end
DECK
    run_ngspice "$name.sp" "$name.log"
    bias_vco=$(awk '$1 == "bias_vco" { print $2 }' "$name.log")
    bias_div=$(awk '$1 == "bias_div" { print $2 }' "$name.log")
    bias_vhalf=$(awk '$1 == "bias_vhalf" { print $2 }' "$name.log")
    bias_vfix=$(awk '$1 == "bias_vfix" { print $2 }' "$name.log")
    local value
    for value in "$bias_vco" "$bias_div" "$bias_vhalf" "$bias_vfix"; do
        awk -v v="$value" 'BEGIN { exit !(v + 0 > 0) }' || { echo "vco_bias_point: no bias point in $name.log" >&2; return 1; }
    done
}

# VCO with the divide-by-2 as its load and the bias of vco_bias_point; writes
# PREFIX_CODE_VTUNE.txt with the differential tank voltage for each code and
# vtune given
vco_deck() {  # variant deck prefix "codes" "voltages"
    local variant=$1 deck=$2 prefix=$3 codes=$4 voltages=$5
    cat > "$deck" <<DECK
* vco sweep, $variant, $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells
.include $root/levels/vco.spice

vdd vdd 0 {vdd}

* bias as the generator gives it at this corner, through about its output resistances
ibias_vco ibias_vco 0 $bias_vco
ibias_div vdd ibias_div $bias_div
vhalf_source vhalf_in 0 $bias_vhalf
xrhalf vhalf_in vhalf 0 rppd w=0.5u l=4u
vfix_source vfix_in 0 $bias_vfix
xrfix vfix_in vfix 0 rppd w=0.5u l=4u
cw_ibias_vco ibias_vco 0 30f
cw_ibias_div ibias_div 0 30f

* static controls through a source resistance
ven en_in 0 {vdd}
xren en_in en 0 rppd w=0.5u l=4u
vb5 b5_in 0 0
vb4 b4_in 0 0
vb3 b3_in 0 0
vb2 b2_in 0 0
vb1 b1_in 0 0
vb0 b0_in 0 0
xrb5 b5_in b5 0 rppd w=0.5u l=4u
xrb4 b4_in b4 0 rppd w=0.5u l=4u
xrb3 b3_in b3 0 rppd w=0.5u l=4u
xrb2 b2_in b2 0 rppd w=0.5u l=4u
xrb1 b1_in b1 0 rppd w=0.5u l=4u
xrb0 b0_in b0 0 rppd w=0.5u l=4u

* vtune through about the filter's output resistance
vtune_source vtune_in 0 0.6
xrtune vtune_in vtune 0 rppd w=0.5u l=1u

xvco outp outn vtune vfix vhalf b5 b4 b3 b2 b1 b0 ibias_vco en vdd 0 $variant

* divide-by-2 load, its outputs loaded as by the clock buffer and the MMD
xdiv outp outn divp divn ibias_div vdd 0 div2_cml
cw_divp divp 0 20f
cw_divn divn 0 20f

* start-up kick, and its twin on the other side for balance
xkick outp kick 0 0 sg13_lv_nmos w=16u l=0.13u
xkick_twin outn 0 0 0 sg13_lv_nmos w=16u l=0.13u
vkick kick 0 pwl(0 0 10p {vdd} 40p {vdd} 50p 0)

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code $codes
  let bit = $SIGNOFF_VDD * (floor(\$code / 1) % 2)
  alter vb0 dc = \$&bit
  let bit = $SIGNOFF_VDD * (floor(\$code / 2) % 2)
  alter vb1 dc = \$&bit
  let bit = $SIGNOFF_VDD * (floor(\$code / 4) % 2)
  alter vb2 dc = \$&bit
  let bit = $SIGNOFF_VDD * (floor(\$code / 8) % 2)
  alter vb3 dc = \$&bit
  let bit = $SIGNOFF_VDD * (floor(\$code / 16) % 2)
  alter vb4 dc = \$&bit
  let bit = $SIGNOFF_VDD * (floor(\$code / 32) % 2)
  alter vb5 dc = \$&bit
  foreach vt $voltages
    alter vtune_source dc = \$vt
    tran ${vco_step_ps}p ${vco_stop_ns}n 0 ${vco_step_ps}p
    let vd = v(outp) - v(outn)
    wrdata ${prefix}_{\$code}_{\$vt}.txt vd
    destroy all
  end
end
.endc
.end
DECK
}

# Tuning table from the waves of vco_deck
vco_table() {  # prefix "codes" "voltages"
    local code voltage waves=()
    for code in $2; do
        for voltage in $3; do waves+=("$1_${code}_${voltage}.txt"); done
    done
    "$measure" tuning "$2" "$3" "${vco_settle_ns}e-9" vd "${waves[@]}"
}

# The bias generator's node voltages from a vco_bias_point run as .ic lines,
# each node under PREFIX (the generator's path in the deck, less xbias.)
bias_ic_lines() {  # prefix nodes_file
    awk -F' = ' -v prefix="$1" '$1 ~ /^xbias\.[A-Za-z0-9_.]+$/ { printf "%s v(%s%s)=%s\n", (count++ ? "+" : ".ic"), prefix, $1, $2 }
        END { if (!count) exit 1 }' "$2" || { echo "bias_ic_lines: no bias generator nodes in $2" >&2; return 1; }
}

# Lowers the priority of the calling (sub)shell and all that it starts. CI
# runs every bench at every corner at once on fewer cores. Only a bench whose
# figures no other bench waits for may yield: the pump bench and its mismatch
# samples. The lanes of the vco, model and loop benches all end in a wait that
# the bench's longest chain goes through, and at a low priority a short lane
# held that chain up (the loop's model lane behind some 30 pump runs). The
# lowest priority, 19, because the pump runs are many: at 10 they still took a
# third of the machine. A priority moves no figure, only when a run ends.
yield_cores() {
    renice -n 19 -p "$BASHPID" > /dev/null || { echo "yield_cores: renice failed" >&2; return 1; }
}

# Runs a deck; fails on an ngspice error or a message that voids the run
run_ngspice() {  # deck log
    if ! ngspice -b "$1" > "$2" 2>&1; then
        tail -20 "$2" >&2
        echo "ngspice failed on $1" >&2
        return 1
    fi
    if grep -qiE "^error|simulation interrupted|timestep too small|no such vector|can't find" "$2"; then
        grep -iE "^error|simulation interrupted|timestep too small|no such vector|can't find" "$2" | head -5 >&2
        echo "ngspice reported an error on $1" >&2
        return 1
    fi
}
