# Deck writers shared by the vco and loop benches; sourced, not run

stdcells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The tank starts from its operating point by a 50 ps kick, and each code and
# vtune gets its own transient. The slow bias nodes are held at their operating
# point while the tank starts and let go before the window (vco_holds), so the
# window sees the settled VCO; the tail gate alone would need 1.5 us. At codes
# 0, 31 and 63 these times keep the tables within 35 ppm and 0.4 % of local
# gain of runs settled for hundreds of ns (make vco-settling).
vco_hold_ns=1.0          # bank, varactor gates, divider input: let go from here
vco_release_ns=1.3       # to here
vco_tail_hold_ns=1.5     # tail gate: let go from here
vco_tail_release_ns=1.8  # to here
vco_settle_ns=1.9        # window, three cycles or more
vco_stop_ns=2.3
vco_step_ps=2.2          # 50 steps a cycle up to 9 GHz

# The drift decks once settled longer than the sweep; now both are settled alike
vco_settle_long_ns=$vco_settle_ns
vco_stop_long_ns=$vco_stop_ns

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

# Bench-only holds. A hold takes its node's value at the operating point and
# pulls the node there with a conductance g times the voltage on WEIGHT. A
# pair is held in its common mode only, which leaves the tank's swing unloaded.
vco_hold_cells() {
    cat <<CELLS
.subckt node_hold node weight g=1m
cmemory memory 0 1
bsample memory 0 i = (time > 0 ? 0 : 1) * (v(memory) - v(node))
bhold node 0 i = {g} * v(weight) * (v(node) - v(memory))
.ends node_hold
.subckt pair_hold p n weight g=1m
cmemory memory 0 1
bsample memory 0 i = (time > 0 ? 0 : 1) * (v(memory) - 0.5 * (v(p) + v(n)))
bhold_p p 0 i = {g} * v(weight) * (0.5 * (v(p) + v(n)) - v(memory))
bhold_n n 0 i = {g} * v(weight) * (0.5 * (v(p) + v(n)) - v(memory))
.ends pair_hold
CELLS
}

# Holds of vco_deck on every slow bias node, each back within about 50 ps, let
# go along a half cosine before the window, so the window sees the design
# circuit alone. Every held node returns through a resistor to a bias that
# carries no DC current, so its settled mean is its operating point. The tail
# gate is let go last, once the tank's common mode has settled, because its
# gate-drain capacitance passes any later step of the tail node on to the gate.
vco_holds() {
    awk -v a="$vco_hold_ns" -v b="$vco_release_ns" -v c="$vco_tail_hold_ns" -v d="$vco_tail_release_ns" \
        -v e="$vco_settle_ns" -v f="$vco_stop_ns" 'BEGIN { exit !(0.1 < a && a < b && b <= c && c < d && d <= e && e < f) }' ||
        { echo "vco_holds: holds must end before the window" >&2; return 1; }
    local block bit gate control
    echo "* bench-only holds, let go before the window"
    vco_hold_cells
    cat <<HOLDS
bweight weight 0 v = time < ${vco_hold_ns}n ? 1 : (time < ${vco_release_ns}n ?
+ 0.5 * (1 + cos(3.14159265358979 * (time - ${vco_hold_ns}n) / (${vco_release_ns}n - ${vco_hold_ns}n))) : 0)
bweight_tail weight_tail 0 v = time < ${vco_tail_hold_ns}n ? 1 : (time < ${vco_tail_release_ns}n ?
+ 0.5 * (1 + cos(3.14159265358979 * (time - ${vco_tail_hold_ns}n) / (${vco_tail_release_ns}n - ${vco_tail_hold_ns}n))) : 0)
xhold_tail xvco.xcore.tailgate weight_tail node_hold g=0.1
xhold_clock xdiv.ckp xdiv.ckn weight pair_hold g=1.85m
HOLDS
    for block in 0 1 2 3; do
        gate=0.1m control=0.5m
        if [ $block = 3 ]; then gate=1.25m control=5m; fi
        echo "xhold_control$block xvco.xblock$block.ctrl weight node_hold g=$control"
        echo "xhold_g1_$block xvco.xblock$block.g1p xvco.xblock$block.g1n weight pair_hold g=$gate"
        echo "xhold_g2_$block xvco.xblock$block.g2p xvco.xblock$block.g2n weight pair_hold g=$gate"
        echo "xhold_g3_$block xvco.xblock$block.g3p xvco.xblock$block.g3n weight pair_hold g=$gate"
    done
    for bit in 0 1 2 3 4 5; do
        echo "xhold_bit$bit xvco.xbank.p$bit xvco.xbank.n$bit weight pair_hold g=$(awk -v k=$bit 'BEGIN { printf "%gm", 0.18 * 2 ^ k }')"
    done
}

# VCO with the divide-by-2 as its load, the bias of vco_bias_point and the kick
# that starts the tank; vtune_source gives VTUNE
vco_circuit() {  # variant vtune
    cat <<CIRCUIT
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
vtune_source vtune_in 0 $2
xrtune vtune_in vtune 0 rppd w=0.5u l=1u

xvco outp outn vtune vfix vhalf b5 b4 b3 b2 b1 b0 ibias_vco en vdd 0 $1

* divide-by-2 load, its outputs loaded as by the clock buffer and the MMD
xdiv outp outn divp divn ibias_div vdd 0 div2_cml
cw_divp divp 0 20f
cw_divn divn 0 20f

* start-up kick, and its twin on the other side for balance
xkick outp kick 0 0 sg13_lv_nmos w=16u l=0.13u
xkick_twin outn 0 0 0 sg13_lv_nmos w=16u l=0.13u
vkick kick 0 pwl(0 0 10p {vdd} 40p {vdd} 50p 0)

* a kick of the divider too: from its balanced operating point it starts late
* (2.1 ns at slow), and the tank runs some 50 ppm apart until it does
ikick_divider divp divn pwl(0 0 10p 100u 40p 100u 50p 0)
CIRCUIT
}

# The sweep: writes PREFIX_CODE_VTUNE.txt with the differential tank voltage
# for each code and vtune given
vco_deck() {  # variant deck prefix "codes" "voltages"
    local variant=$1 deck=$2 prefix=$3 codes=$4 voltages=$5 holds
    holds=$(vco_holds) || return 1
    cat > "$deck" <<DECK
* vco sweep, $variant, $SIGNOFF_CORNER
$(vco_circuit "$variant" 0.6)

$holds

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
# figures no other bench waits for may yield, and it yields as a whole, since
# each bench's lanes end in a wait that its longest chain goes through: a
# low-priority short lane once held the loop's chain up (its model lane behind
# some 30 pump runs). The pump bench and its mismatch samples take the lowest
# priority, 19, because they are many: at 10 they still took a third of the
# machine. The model bench takes 15 and the counter-rate bench 10, below the
# loop bench, whose chain of probe, settling run and ten transistor cycles is
# the longest of the sign-off, and above the pump runs: at 10 the 22 model runs
# still held the loop's probes to about 70 % of a core under CI, and the chain
# set CI's length (78 minutes). A priority moves no figure, only when a run ends.
yield_cores() {  # [niceness, default 19]
    renice -n "${1:-19}" -p "$BASHPID" > /dev/null || { echo "yield_cores: renice failed" >&2; return 1; }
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
