# Deck writers of the model bench; sourced after tools/vco_deck.sh, not run

# Bias generator enabled through a kit buffer, with diode loads on the
# current outputs whose block is not in the deck. Arguments name the outputs
# that the deck connects itself (vco, div, buf, mmd, cp, mon).
bias_generator() {
    local used=" $* " output
    cat <<DECK
ven_source en_in 0 {vdd}
xen_buffer en en_in vdd 0 sg13g2_buf_1
xbias en ibias_vco ibias_div ibias_buf ibias_mmd ibias_cp ibias_mon vhalf vfix vpre vdd 0 bias_gen
DECK
    [[ $used == *" vco "* ]] || echo "xload_vco ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=20u ng=4 l=0.5u"
    [[ $used == *" mon "* ]] || echo "xload_mon ibias_mon ibias_mon vdd vdd sg13_lv_pmos w=2u l=2u"
    for output in div buf mmd cp; do
        [[ $used == *" $output "* ]] || echo "xload_$output ibias_$output ibias_$output 0 0 sg13_lv_nmos w=25u ng=5 l=1u"
    done
    for output in vco div buf mmd cp mon; do echo "cw_ibias_$output ibias_$output 0 30f"; done
    echo "cw_vfix vfix 0 30f"
    echo "cw_vhalf vhalf 0 30f"
    echo "cw_vpre vpre 0 30f"
}

# Six band bits from kit buffers, fed by sources named vband5_source to vband0_source
band_bits() {  # code
    local i
    for i in 5 4 3 2 1 0; do
        echo "vband${i}_source b${i}_in 0 $(awk -v c="$1" -v i=$i -v v="$SIGNOFF_VDD" 'BEGIN { print v * (int(c / 2 ^ i) % 2) }')"
        echo "xb${i}_buffer b$i b${i}_in vdd 0 sg13g2_buf_1"
    done
}

# Control lines that set the band sources to the code in the ngspice variable $code
band_alter_lines() {
    local i
    for i in 5 4 3 2 1 0; do
        echo "  let bit = $SIGNOFF_VDD * (floor(\$code / $((1 << i))) % 2)"
        echo "  alter vband${i}_source dc = \$&bit"
    done
}

# Pump currents against the pump node, switches static and driven as by the
# detector. Prints "pump_point V IDLE UP DOWN" with currents positive into the
# node for idle, and up and down as the switched currents (both positive).
model_pump_deck() {  # deck
    cat > "$1" <<DECK
* pump currents against the pump node, $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells

vdd vdd 0 {vdd}
$(bias_generator cp)

* switch drive from the detector's output cells
vup_source up_in 0 0
vdn_source dn_in 0 0
xup_driver up up_in vdd 0 sg13g2_buf_8
xupb_driver upb up_in vdd 0 sg13g2_inv_4
xdn_driver dn dn_in vdd 0 sg13g2_buf_8
xdnb_driver dnb dn_in vdd 0 sg13g2_inv_2
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f

xpump up upb dn dnb out ibias_cp vdd 0 charge_pump
vout out 0 0.6

.control
set num_threads=1
dc vout 0.15 1.05 0.05
let idle = i(vout)
alter vup_source dc = $SIGNOFF_VDD
dc vout 0.15 1.05 0.05
let with_up = i(vout)
alter vup_source dc = 0
alter vdn_source dc = $SIGNOFF_VDD
dc vout 0.15 1.05 0.05
let with_down = i(vout)
let node = v(out)
let up = dc2.with_up - dc1.idle
let down = dc1.idle - with_down
let k = 0
while k lt length(node)
  let x1 = node[k]
  let x2 = dc1.idle[k]
  let x3 = up[k]
  let x4 = down[k]
  echo "pump_point \$&x1 \$&x2 \$&x3 \$&x4"
  let k = k + 1
end
.endc
.end
DECK
}

# Detector reset: reference and divider edges together for two cycles, then
# the reference 0.67 ns ahead (about where the offset current holds it in
# lock) for two more. Both outputs are high from the later rise to the
# earlier fall. Prints "reset_cycle K OVERLAP UP_WIDTH DOWN_WIDTH" in seconds.
model_reset_deck() {  # deck
    local period=6.6667e-9
    cat > "$1" <<DECK
* detector reset delay, $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells

vdd vdd 0 {vdd}
$(bias_generator cp)

* 150 MHz reference and divider with 50 ps edges into kit buffers
vref_source ref_in 0 pulse(0 {vdd} 2n 50p 50p 3.2833n $period)
vdiv_source div_in 0 pwl(0 0
$(awk -v p=$period 'BEGIN {
    for (k = 0; k < 5; k++) {
        t = 2e-9 + k * p + (k >= 2 ? 0.67e-9 : 0)
        printf "+ %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0\n", t, t + 50e-12, t + 3.2833e-9, t + 3.2833e-9 + 50e-12
    } }'))
xref_buffer ref ref_in vdd 0 sg13g2_buf_2
xdiv_buffer div div_in vdd 0 sg13g2_buf_2
cw_ref ref 0 5f
cw_div div 0 5f

vpre_logic pre 0 0
xpre_buffer pre_i pre vdd 0 sg13g2_buf_1
xpfd ref div pre_i up upb dn dnb vdd 0 pfd
xpump up upb dn dnb out ibias_cp vdd 0 charge_pump
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
vout out 0 0.6

.control
set num_threads=1
tran 1p 31n 0 5p
let half = $SIGNOFF_VDD / 2
foreach k 2 4
  let upr = -1
  let upf = -1
  let dnr = -1
  let dnf = -1
  meas tran upr when v(up)=\$&half rise=\$k
  meas tran upf when v(up)=\$&half fall=\$k
  meas tran dnr when v(dn)=\$&half rise=\$k
  meas tran dnf when v(dn)=\$&half fall=\$k
  if upr lt 0 or upf lt 0 or dnr lt 0 or dnf lt 0
    echo "error: detector edges of cycle \$k not found"
  else
    let overlap = min(upf, dnf) - max(upr, dnr)
    let upw = upf - upr
    let dnw = dnf - dnr
    echo "reset_cycle \$k \$&overlap \$&upw \$&dnw"
  end
end
.endc
.end
DECK
}

# Lock window: the detector's up pulse width at which the window's up flag sets.
# The divider edge comes after the reference by an offset found by bisection
# from 0.8 to 3.8 ns (seven runs, to 23 ps), and the width is that of the up
# pulse at the cell, scaled to the middle of the last bracket. Prints
# "lock_window_point OFFSET WIDTH" in seconds.
model_lock_window_deck() {  # deck
    cat > "$1" <<DECK
* lock window threshold, $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells

vdd vdd 0 {vdd}

* reference and divider with 50 ps edges into kit buffers; the divider's edge is altered
vref_source ref_in 0 pwl(0 0 1.2n 0 1.25n {vdd} 3.2n {vdd} 3.25n 0)
vdiv_source div_in 0 pwl(0 0 3.2n 0 3.25n {vdd} 5.2n {vdd} 5.25n 0)
xref_buffer ref ref_in vdd 0 sg13g2_buf_2
xdiv_buffer div div_in vdd 0 sg13g2_buf_2
cw_ref ref 0 5f
cw_div div 0 5f

* hold clears the detector and the flags for the first 0.5 ns
vhold_source hold_in 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xhold_buffer hold hold_in vdd 0 sg13g2_buf_1

* detector loaded by the pump's switch gates, window loaded by the logic's synchronisers
xpfd ref div hold up upb dn dnb vdd 0 pfd
xload_up vdd up vdd vdd sg13_lv_pmos w=64u ng=16 l=0.13u
xload_upb vdd upb vdd vdd sg13_lv_pmos w=64u ng=16 l=0.13u
xload_dn 0 dn 0 0 sg13_lv_nmos w=40u ng=16 l=0.13u
xload_dnb 0 dnb 0 0 sg13_lv_nmos w=40u ng=16 l=0.13u
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
xwindow up dn hold up_wide dn_wide vdd 0 lock_window
vclock clock 0 0
xsync_up up_q up_qn clock up_wide vdd vdd 0 sg13g2_dfrbp_1
xsync_dn dn_q dn_qn clock dn_wide vdd vdd 0 sg13g2_dfrbp_1
cw_up_wide up_wide 0 10f
cw_dn_wide dn_wide 0 10f

.options method=trap

.control
set num_threads=1
let half = $SIGNOFF_VDD / 2
set half_text = "\$&half"
set low = 0.8e-9
set high = 3.8e-9
repeat 7
  let offset = (\$low + \$high)/2
  set offset_text = "\$&offset"
  let late = 1.2e-9 + offset
  let late_top = late + 50e-12
  let late_fall = late + 2e-9
  let late_end = late + 2.05e-9
  alter @vdiv_source[pwl] = [ 0 0 \$&late 0 \$&late_top $SIGNOFF_VDD \$&late_fall $SIGNOFF_VDD \$&late_end 0 ]
  tran 1p 7.1n 0 20p
  let flag = -1
  let width = -1
  meas tran flag find v(up_wide) at=7n
  meas tran width trig v(up) val=\$&half rise=1 targ v(up) val=\$&half fall=1
  if flag lt -0.5 or width le 0
    echo "error: no up pulse or flag at offset \$offset_text"
  end
  set width_text = "\$&width"
  set width_offset = "\$offset_text"
  if flag gt \$half_text
    set high = "\$offset_text"
  else
    set low = "\$offset_text"
  end
end
let threshold = (\$low + \$high)/2
let window = \$width_text - \$width_offset + threshold
echo "lock_window_point \$&threshold \$&window"
.endc
.end
DECK
}

# Loop filter in lock (pre low) with the VCO's tuning input on vtune, by small
# signal at the operating point. Prints "filter_out CODE F RE IM": the
# admittance at vtune with the pump node held, one line a band quarter;
# "filter_in F RE IM HRE HIM": the admittance at the pump node with vtune held,
# and the ratio of the C1 node to the pump node; "filter_load NAME F RE IM":
# the admittance that the idle pump and the monitor each put on their node at
# 0.6 V, at 0.2, 1 and 5 MHz; "filter_vpre V" from the bias generator; and
# "precharge_ohm R": the slope resistance from vpre to the pump node of a
# second filter with pre high and vpre held at 0.6 V.
model_filter_deck() {  # deck
    cat > "$1" <<DECK
* loop filter values, the pump's and the monitor's loads and the precharge switch, $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells
.include $root/levels/vco.spice

vdd vdd 0 {vdd}
$(bias_generator vco div cp mon)

* filter as in lock, both ends held at 0.6 V by the test sources
vpre_source pre_in 0 0
xpre_buffer pre pre_in vdd 0 sg13g2_buf_1
vin_source in 0 dc 0.6 ac 0
vout_source vtune 0 dc 0.6 ac 0
xfilter in vtune vpre pre 0 loop_filter

* VCO on vtune with its divide-by-2 load; the tank is at rest in this analysis
$(band_bits 0)
xvco outp outn vtune vfix vhalf b5 b4 b3 b2 b1 b0 ibias_vco en vdd 0 vco
xdiv outp outn divp divn ibias_div vdd 0 div2_cml
cw_divp divp 0 20f
cw_divn divn 0 20f

* the pump idle, as between the detector's pulses, and the monitor, each on a source
$(pump_idle_drive)
vpump_source pump_test 0 dc 0.6 ac 0
xpump up upb dn dnb pump_test ibias_cp vdd 0 charge_pump
vmonitor_source monitor_test 0 dc 0.6 ac 0
xmonitor monitor_test mon_hi mon_lo ibias_mon vdd 0 vtune_monitor
$(monitor_output_loads)

* precharge: pre high, vpre held, the pump node swept around it
vhigh_source high_in 0 {vdd}
xhigh_buffer pre_high high_in vdd 0 sg13g2_buf_1
vpre_test vpre_fixed 0 0.6
vtest_source test_in 0 0.6
xfilter_precharge test_in test_out vpre_fixed pre_high 0 loop_filter

.control
set num_threads=1
op
let x = v(vpre)
echo "filter_vpre \$&x"

* vtune admittance, one code in each quarter so that each set of varactor blocks is seen
alter @vout_source[acmag] = 1
foreach code 0 16 32 48
$(band_alter_lines)
  ac lin 1 200k 200k
  let y = -i(vout_source) / v(vtune)
  let yr = real(y)
  let yi = imag(y)
  echo "filter_out \$code 2e5 \$&yr \$&yi"
end

* pump-node admittance and the C1 node
$(band_alter_lines | sed 's/\$code/0/')
alter @vout_source[acmag] = 0
alter @vin_source[acmag] = 1
ac lin 1 200k 200k
let y = -i(vin_source) / v(in)
let h = v(xfilter.c1top) / v(in)
let yr = real(y)
let yi = imag(y)
let hr = real(h)
let hi = imag(h)
echo "filter_in 2e5 \$&yr \$&yi \$&hr \$&hi"

* loads of the pump and the monitor
alter @vin_source[acmag] = 0
alter @vpump_source[acmag] = 1
foreach f 2e5 1e6 5e6
  ac lin 1 \$f \$f
  let yr = real(-i(vpump_source))
  let yi = imag(-i(vpump_source))
  echo "filter_load pump \$f \$&yr \$&yi"
end
alter @vpump_source[acmag] = 0
alter @vmonitor_source[acmag] = 1
foreach f 2e5 1e6 5e6
  ac lin 1 \$f \$f
  let yr = real(-i(vmonitor_source))
  let yi = imag(-i(vmonitor_source))
  echo "filter_load monitor \$f \$&yr \$&yi"
end

dc vtest_source 0.59 0.61 0.02
let current = -i(vtest_source)
let r = 0.02 / (current[1] - current[0])
echo "precharge_ohm \$&r"
.endc
.end
DECK
}

# The filter as the analog top level wires it, by small signal at the
# operating point: the idle pump on the pump node, the monitor and the VCO's
# tuning input (band CODE) on vtune. The pump node's DC comes through a 1 kH
# choke, which no analysis frequency sees. Prints "filter_loaded F RE IM", vtune
# over a current into the pump node, at 1.0, 1.5 and 2.0 MHz.
model_filter_loaded_deck() {  # deck code
    cat > "$1" <<DECK
* loop filter with the pump, the monitor and the VCO on it, $SIGNOFF_CORNER, band $2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells
.include $root/levels/vco.spice

vdd vdd 0 {vdd}
$(bias_generator vco div cp mon)
vpre_source pre_in 0 0
xpre_buffer pre pre_in vdd 0 sg13g2_buf_1
$(band_bits "$2")

$(pump_idle_drive)
xpump up upb dn dnb pump_out ibias_cp vdd 0 charge_pump
xfilter pump_out vtune vpre pre 0 loop_filter
xmonitor vtune mon_hi mon_lo ibias_mon vdd 0 vtune_monitor
$(monitor_output_loads)
xvco outp outn vtune vfix vhalf b5 b4 b3 b2 b1 b0 ibias_vco en vdd 0 vco
xdiv outp outn divp divn ibias_div vdd 0 div2_cml
cw_divp divp 0 20f
cw_divn divn 0 20f
cw_pump_out pump_out 0 5f

vhold hold 0 0.6
lhold hold pump_out 1e3
iinject 0 pump_out dc 0 ac 1

.control
set num_threads=1
op
foreach f 1e6 1.5e6 2e6
  ac lin 1 \$f \$f
  let zr = real(v(vtune))
  let zi = imag(v(vtune))
  echo "filter_loaded \$f \$&zr \$&zi"
end
.endc
.end
DECK
}

# Switch inputs of an idle pump, from the detector's output cells
pump_idle_drive() {
    cat <<DECK
vidle_source idle 0 0
xup_driver up idle vdd 0 sg13g2_buf_8
xupb_driver upb idle vdd 0 sg13g2_inv_4
xdn_driver dn idle vdd 0 sg13g2_buf_8
xdnb_driver dnb idle vdd 0 sg13g2_inv_2
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
DECK
}

# The logic's synchroniser inputs on the monitor's outputs
monitor_output_loads() {
    cat <<DECK
xload_mon_hi load_mon_hi mon_hi vdd 0 sg13g2_buf_1
xload_mon_lo load_mon_lo mon_lo vdd 0 sg13g2_buf_1
DECK
}

# Whole analog top with the reference held low and a fixed modulus of 26, as
# the loop bench's probe: the delay from a core clock edge to the divider
# output that feeds the detector. Writes divider.txt.
model_divider_deck() {  # deck
    local bias_nodes
    vco_bias_point divider_bias || return 1
    bias_nodes=$(bias_ic_lines xdut. divider_bias.nodes) || return 1
    cat > "$1" <<DECK
* divider delay, $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells
.include $root/levels/vco.spice
.include $root/levels/mmd.spice
.include $root/levels/sawquell_analog.spice

vdd vdd 0 {vdd}
vreference ref 0 0
ven en 0 {vdd}
vpre pre 0 0
$(for i in 5 4 3 2 1 0; do echo "vb$i b$i 0 $(awk -v i=$i -v v="$SIGNOFF_VDD" 'BEGIN { print v * (int(31 / 2 ^ i) % 2) }')"; done)
* modulus 16 + 10
vp3 p3 0 {vdd}
vp2 p2 0 0
vp1 p1 0 {vdd}
vp0 p0 0 0

vcount count_en 0 0
xdut ref en pre b5 b4 b3 b2 b1 b0 p3 p2 p1 p0 count_en fdiv q5 q4 q3 q2 q1 q0 carry mon_hi mon_lo up_wide dn_wide clkp clkn
+ vtune vdd 0 sawquell_analog
xfdiv_load fdiv_load fdiv vdd 0 sg13g2_buf_1
cl_clkp clkp 0 200f
cl_clkn clkn 0 200f
* counter, monitor and lock window outputs into the logic's input cells
$(for out in q5 q4 q3 q2 q1 q0 carry mon_hi mon_lo up_wide dn_wide; do echo "xload_$out load_$out $out vdd 0 sg13g2_buf_1"; done)

.ic v(vtune)=0.6 v(xdut.xfilter.c1top)=0.6 v(xdut.pump_out)=0.6
* Latch states for the divide-by-2 and the first MMD cell, held through the
* operating point. As a nodeset they were let go at the cold fast corner, the
* latches fell back to their balanced state, and the operating point failed.
.ic v(xdut.xdiv2.mq)=1.1 v(xdut.xdiv2.mqb)=0.6 v(xdut.core_p)=1.1 v(xdut.core_n)=0.6
+ v(xdut.xmmd.xcell0.amp)=1.1 v(xdut.xmmd.xcell0.amn)=0.6 v(xdut.xmmd.a0p)=1.1 v(xdut.xmmd.a0n)=0.6
* The output stages of the three TSPC cells at 0 V and the detector's
* flip-flops cleared, as in the loop bench's transistor decks. Once the top
* level carried the counter, the monitor and the lock window, the solve failed
* at slow without them.
.ic v(xdut.xmmd.xcell1.ab)=0 v(xdut.xmmd.xcell1.mb)=0 v(xdut.xmmd.xcell2.ab)=0 v(xdut.xmmd.xcell2.mb)=0
+ v(xdut.xmmd.xcell3.ab)=0 v(xdut.xmmd.xcell3.mb)=0
.ic v(xdut.xpfd.xup.net6)=$SIGNOFF_VDD v(xdut.xpfd.xup.net4)=0 v(xdut.xpfd.xup.net5)=0 v(xdut.xpfd.xup.net2)=$SIGNOFF_VDD v(xdut.xpfd.qup)=0
.ic v(xdut.xpfd.xdn.net6)=$SIGNOFF_VDD v(xdut.xpfd.xdn.net4)=0 v(xdut.xpfd.xdn.net5)=0 v(xdut.xpfd.xdn.net2)=$SIGNOFF_VDD v(xdut.xpfd.qdn)=0
* The bias generator's nodes from its own operating point, held through this
* one. At typical and 125 C the solve lost the PTAT copy's collector and
* failed without them.
$bias_nodes

* tank start-up kick from the operating point, with its twin for balance
xkick xdut.vco_p kick 0 0 sg13_lv_nmos w=16u l=0.13u
xkick_twin xdut.vco_n 0 0 0 sg13_lv_nmos w=16u l=0.13u
vkick kick 0 pwl(0 0 10p {vdd} 40p {vdd} 50p 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* The default sparse solver: with KLU the operating point was not found at slow
* and fast (failure note "Transistor loop operating point under KLU").
optran 1 1 1 0 0 0
* A 1 GOhm shunt on every node gives the TSPC cells' and the detector's
* dynamic nodes a path during source stepping; without it the solve failed at
* slow and -40 C. It moves no delay of the 16 ns run.
option rshunt=1e9
save v(xdut.core_p) v(xdut.core_n) v(xdut.fdiv_i)
tran 2.5p 16n 0 2.5p
let core = v(xdut.core_p) - v(xdut.core_n)
wrdata divider.txt core v(xdut.fdiv_i)
.endc
.end
DECK
}

# Control lines that stop the start-up transient as soon as the rest of its
# settling can be bounded, checked every 50 ns from tcheck to tmax (ngspice
# vectors set by the deck, with tseed). The argument is an expression for the
# slowest node's distance from its final value.
#
# At each check we take three 20 ns means 150 ns apart of the envelope, the
# supply current and that distance. What is left of each signal is taken to
# decay as exponentials of one sign, none slower than tau, the longest time
# constant that the three signals' means show. The part left after the last
# mean is then at most its last step times r / (1 - r), with r =
# exp(-150 ns / tau), and it shrinks at least as fast as exp(-t / tau). The
# envelope may also still move by as large a part as the current, because its
# own steps can fade before its share of the current's rise has come. The
# ripple about the trend of the last mean is added to both.
#
# The run stops once the envelope's own steps keep it within 5 % of its final
# value. A signal whose bound is already inside its band (5 % for the
# envelope, 1 % for the current) exits at the last time it was outside the
# range that lies within the band of every final value the bound allows, and
# otherwise where the bound falls to its band. Both exits can only be late.
# Leaves tamp and tcur (the exits), tnow, tend, tau, envf and isupf (the last
# means), env_final and isup_final (extrapolated with each signal's own
# ratio), and sets broken on a failure.
start_settle_lines() {  # distance
    sed "s|@distance@|$1|" <<'LINES'
let settled = 0
while settled eq 0
  let tnow = time[length(time) - 1]
  let tend = tnow - 20e-9
  let tmid = tnow - 150e-9
  let tmid_start = tmid - 20e-9
  let tfirst = tnow - 300e-9
  let tfirst_start = tfirst - 20e-9
  let node_distance = 0 * time - 1e9
  let node_distance = @distance@
  let envf = -1
  let envm = -1
  let envb = -1
  let isupf = -1
  let isupm = -1
  let isupb = -1
  let distf = -1e9
  let distm = -1e9
  meas tran envf avg v(envelope) from=$&tend to=$&tnow
  meas tran envm avg v(envelope) from=$&tmid_start to=$&tmid
  meas tran envb avg v(envelope) from=$&tfirst_start to=$&tfirst
  meas tran isupf avg v(isupply) from=$&tend to=$&tnow
  meas tran isupm avg v(isupply) from=$&tmid_start to=$&tmid
  meas tran isupb avg v(isupply) from=$&tfirst_start to=$&tfirst
  meas tran distf avg node_distance from=$&tend to=$&tnow
  meas tran distm avg node_distance from=$&tmid_start to=$&tmid
  if envf le 0 or envm le 0 or envb le 0 or isupf le 0 or isupm le 0 or isupb le 0 or distf le -1e8 or distm le -1e8
    echo "error: settling checks not measured at $&tnow s"
    let broken = 1
    let settled = 1
  else
    * step ratios, 0 for a signal that no longer moves
    let isup_step = isupf - isupm
    let isup_ratio = -1
    if abs(isup_step) le 1e-5 * isupf
      let isup_ratio = 0
    else
      if isupm ne isupb
        let isup_ratio = isup_step / (isupm - isupb)
      end
    end
    let env_step = envf - envm
    let env_ratio = -1
    if abs(env_step) le 1e-5 * envf
      let env_ratio = 0
    else
      if envm ne envb
        let env_ratio = env_step / (envm - envb)
      end
    end
    let dist_ratio = -1
    if distm ne 0
      let dist_ratio = distf / distm
    end
    let isup_final = isupf
    if isup_ratio gt 0 and isup_ratio lt 1
      let isup_final = isupf + isup_step * isup_ratio / (1 - isup_ratio)
    end
    let env_final = envf
    if env_ratio gt 0 and env_ratio lt 1
      let env_final = envf + env_step * env_ratio / (1 - env_ratio)
    end

    let tamp = -1
    let tcur = -1
    let tau = -1
    if isup_ratio ge 0 and isup_ratio le 0.8 and env_ratio ge 0 and env_ratio lt 1 and dist_ratio gt 0 and dist_ratio lt 1
      * longest time constant
      let tau = -150e-9 / ln(dist_ratio)
      if isup_ratio gt 0
        let tau_signal = -150e-9 / ln(isup_ratio)
        if tau_signal gt tau
          let tau = tau_signal
        end
      end
      if env_ratio gt 0
        let tau_signal = -150e-9 / ln(env_ratio)
        if tau_signal gt tau
          let tau = tau_signal
        end
      end

      * ranges of the final values, and the ripple about the trend of the last mean
      let thalf = tnow - 10e-9
      let isup_early = -1
      let isup_late = -1
      let env_early = -1
      let env_late = -1
      meas tran isup_early avg v(isupply) from=$&tend to=$&thalf
      meas tran isup_late avg v(isupply) from=$&thalf to=$&tnow
      meas tran env_early avg v(envelope) from=$&tend to=$&thalf
      meas tran env_late avg v(envelope) from=$&thalf to=$&tnow
      let wobble = abs(v(isupply) - isupf - (isup_late - isup_early) * (time - thalf) / 10e-9)
      let isup_wobble = -1
      meas tran isup_wobble max wobble from=$&tend to=$&tnow
      let wobble = abs(v(envelope) - envf - (env_late - env_early) * (time - thalf) / 10e-9)
      let env_wobble = -1
      meas tran env_wobble max wobble from=$&tend to=$&tnow
      let ratio_bound = exp(-150e-9 / tau)
      let isup_left = abs(isup_step) * ratio_bound / (1 - ratio_bound)
      let env_own_left = abs(env_step) * ratio_bound / (1 - ratio_bound)
      let env_left = env_own_left
      let isup_low = isupf
      let isup_high = isupf
      if isup_step gt 0
        let isup_high = isupf + isup_left
      else
        let isup_low = isupf - isup_left
      end
      * The envelope's own steps can fade before its share of the current's slow
      * rise has come, so it may also move by as large a part as the current.
      if envf * isup_left / isup_low gt env_left
        let env_left = envf * isup_left / isup_low
      end
      let env_low = envf
      let env_high = envf
      if env_step gt 0
        let env_high = envf + env_left
      else
        let env_low = envf - env_left
      end

      let isup_wobble = isup_wobble * isup_high / isupf
      let env_wobble = env_wobble * env_high / envf
      if isup_early le 0 or isup_late le 0 or env_early le 0 or env_late le 0 or isup_wobble lt 0 or env_wobble lt 0
        echo "error: ripple not measured at $&tnow s"
        let broken = 1
        let settled = 1
      end

      * exits, once the envelope's own steps keep it in its band
      if settled eq 0 and env_own_left + env_wobble le 0.05 * env_low
        if env_left + env_wobble le 0.05 * env_low
          let below = 0.95 * env_high - v(envelope)
          let above = v(envelope) - 1.05 * env_low
          let outside = (below + above + abs(below - above)) / 2
          meas tran tamp when outside=0 cross=last from=$&tseed to=$&tnow
        else
          let tamp = tnow + tau * ln(env_left / (0.05 * env_low - env_wobble))
        end
        if isup_wobble ge 0.01 * isup_low
          echo "error: the current's ripple fills its band"
          let broken = 1
        else
          if isup_left + isup_wobble le 0.01 * isup_low
            let below = 0.99 * isup_high - v(isupply)
            let above = v(isupply) - 1.01 * isup_low
            let outside = (below + above + abs(below - above)) / 2
            meas tran tcur when outside=0 cross=last from=$&tseed to=$&tnow
          else
            let tcur = tnow + tau * ln(isup_left / (0.01 * isup_low - isup_wobble))
          end
        end
        let settled = 1
      end
    end
    if settled eq 0
      let tcheck = tcheck + 50e-9
      if tcheck gt tmax
        echo "error: the VCO has not settled by $&tmax s"
        let broken = 1
        let settled = 1
      else
        delete all
        stop when time > $&tcheck
        resume
      end
    end
  end
end
delete all
LINES
}

# VCO start-up from zero supply with the bias generator. The supplies ramp
# from zero in 1 us and en rises with them through a kit buffer, or with an
# edge at en_at seconds; band code 0 starts slowest. The run stops once the
# rest of the settling is bounded (start_settle_lines), checked from 1.5 us to
# 6 us after en starts. Prints "start_figure NAME VALUE" lines, times from en.
vco_start_deck() {  # deck [en_at]
    local en_at=${2:-0} en_source tseed
    if awk -v t="$en_at" 'BEGIN { exit !(t > 0) }'; then
        en_source="pwl(0 0 $en_at 0 $(awk -v t="$en_at" 'BEGIN { printf "%.6e", t + 5e-9 }') {vdd})"
    else
        en_source="pwl(0 0 1u {vdd})"
    fi
    tseed=$(awk -v t="$en_at" 'BEGIN { printf "%.6e", (t > 0.6e-6) ? t : 0.6e-6 }')
    cat > "$1" <<DECK
* VCO start-up from zero supply, $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells
.include $root/levels/vco.spice

* supply ramp, generator and VCO on their own sources
vddb vddb 0 pwl(0 0 1u {vdd})
vddv vddv 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vdd})
ven en_in 0 $en_source
xen_buffer en en_in vddl 0 sg13g2_buf_1
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* vtune through about the filter's output network
vtune_source tune_in 0 0.6
xrtune tune_in vtune 0 rppd w=0.5u l=2u
xctune vtune 0 cap_cmim w=11.3u l=11.3u

* bias generator, diode loads on the outputs that feed other blocks
xbias en ibias_vco ibias_div ibias_buf ibias_mmd ibias_cp ibias_mon vhalf vfix vpre vddb 0 bias_gen
xload_mon ibias_mon ibias_mon vddb vddb sg13_lv_pmos w=2u l=2u
xload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=25u ng=5 l=1u
xload_mmd ibias_mmd ibias_mmd 0 0 sg13_lv_nmos w=25u ng=5 l=1u
xload_cp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=25u ng=5 l=1u
cw_ibias_vco ibias_vco 0 30f
cw_ibias_div ibias_div 0 30f
cw_vfix vfix 0 30f
cw_vhalf vhalf 0 30f
cw_vpre vpre 0 30f

* oscillator and its divide-by-2 load
vmeter_vco ivco ibias_vco 0
xvco outp outn vtune vfix vhalf b5 b4 b3 b2 b1 b0 ivco en vddv 0 vco
vmeter_div ibias_div idiv 0
xdiv outp outn divp divn idiv vddl 0 div2_cml
cw_divp divp 0 20f
cw_divn divn 0 20f

* Transient analysis has no noise, and the symmetric tank would stay at rest. A
* 1 uA tone near the tank frequency stands in for it from 0.6 us or the en
* edge, before the core can oscillate. The start times moved by under 3 ns
* with a 10 nA tone from time zero. At typical the steps stay at 0.2 ns until
* the tank starts to grow at about 0.85 us, so a later tone would save no time.
iseed outp outn sin(0 1u 7.5g $tseed)

* probes through 2 ns: mean of |v(outp) - v(outn)| and the VCO supply current
bdetect detect 0 v=abs(v(outp) - v(outn))
rdetect detect envelope 1k
cdetect envelope 0 2p
bsupply supply 0 v=-i(vddv)
rsupply supply isupply 1k
csupply isupply 0 2p

* Plain trapezoidal steps, because xmu=0.4 lowered the tank amplitude by 5% even at 2.5 ps
.options method=trap klu

.control
set num_threads=1
save v(outp) v(outn) v(envelope) v(isupply) i(vmeter_vco) i(vmeter_div) v(xvco.xcore.tailgate) v(ibias_vco)

* Once the tank oscillates the error control keeps steps near 6 ps, and a run
* at 2.5 ps gave start times within 12 ns and an amplitude within 0.3% of
* these. Those steps take most of the run. The current then waits mostly for
* the tail gate, which follows the mirror diode through xrf with a time
* constant near 290 ns, so the run stops once the envelope has settled and
* the rest of the current's settling is bounded from the tail gate's distance
* to the diode and the signals' own steps.
let tseed = $tseed
let ten = $en_at
let tmax = ten + 6e-6
let tcheck = ten + 1.5e-6
let broken = 0
stop when time > \$&tcheck
tran 200p \$&tmax 0 200p

$(start_settle_lines 'v(xvco.xcore.tailgate) - v(ibias_vco)')

* final amplitude and bias currents
let vd = v(outp) - v(outn)
let vhi = -1
let vlo = 1
let ibv = -1
let ibd = -1
meas tran vhi max vd from=\$&tend to=\$&tnow
meas tran vlo min vd from=\$&tend to=\$&tnow
meas tran ibv avg i(vmeter_vco) from=\$&tend to=\$&tnow
meas tran ibd avg i(vmeter_div) from=\$&tend to=\$&tnow
if vhi lt vlo or ibv lt 0 or ibd lt 0
  echo "error: final values not measured"
  let broken = 1
end
let amplitude = (vhi - vlo)/2 * env_final / envf
let stopped = 0
if amplitude lt 0.2
  let stopped = 1
end
let stuck = 0
if ibv lt 50e-6 or ibd lt 50e-6
  let stuck = 1
end

let tgrow = -1
meas tran tgrow when v(envelope)=0.02 rise=1 from=\$&tseed to=\$&tend
if tamp lt 0 or tcur lt 0
  echo "error: settling times not measured"
  let broken = 1
end

* The tone must not set the start. A core that could already oscillate would
* grow from it within a few nanoseconds.
if tgrow gt 0 and tgrow lt tseed + 50e-9
  echo "error: the tank grew as soon as the tone came on, so the start time is the tone's"
  let broken = 1
end

let x = (tamp - ten)*1e6
echo "start_figure amplitude_settled_us \$&x"
let x = (tcur - ten)*1e6
echo "start_figure current_settled_us \$&x"
let x = (max(tamp, tcur) - ten)*1e6
echo "start_figure vco_start_us \$&x"
let x = (tgrow - ten)*1e6
echo "start_figure growth_us \$&x"
let x = tnow*1e6
echo "start_figure run_end_us \$&x"
echo "start_figure amplitude_v \$&amplitude"
let x = isup_final*1e3
echo "start_figure current_ma \$&x"
let x = tau*1e9
echo "start_figure settle_tau_ns \$&x"
let x = ibv*1e6
echo "start_figure ibias_vco_ua \$&x"
let x = ibd*1e6
echo "start_figure ibias_div_ua \$&x"
echo "start_figure stopped \$&stopped"
echo "start_figure zero_state \$&stuck"
echo "start_figure failed \$&broken"
.endc
.end
DECK
}

# Runs a deck that pauses itself with "stop when"; an interruption counts
# only where a stop condition was met
run_ngspice_paused() {  # deck log
    if ! ngspice -b "$1" > "$2" 2>&1; then
        tail -20 "$2" >&2
        echo "ngspice failed on $1" >&2
        return 1
    fi
    local pauses interruptions
    pauses=$(grep -c "condition met: stop" "$2" || true)
    interruptions=$(grep -ci "simulation interrupted" "$2" || true)
    if grep -qiE "^error|timestep too small|no such vector|can't find" "$2" || [ "$interruptions" -gt "$pauses" ]; then
        grep -iE "^error|timestep too small|no such vector|can't find|simulation interrupted" "$2" | head -5 >&2
        echo "ngspice reported an error on $1" >&2
        return 1
    fi
}

# vtune monitor thresholds on slow ramps of vtune through the filter's R3 and
# C3: up through the upper threshold and back, then down through the lower one
# and back. Prints "monitor_point NAME V" for high_trip (hi rises), high_release
# (hi falls), low_trip (lo rises) and low_release (lo falls).
model_monitor_deck() {  # deck
    cat > "$1" <<DECK
* vtune monitor thresholds, $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $stdcells

vdd vdd 0 {vdd}
$(bias_generator mon)

* 5 mV/us ramps, so the monitor's 250 ns input filter lags by about 1.3 mV
vramp ramp 0 pwl(0 0.78 1u 0.78 25u 0.90 49u 0.78 50u 0.42 51u 0.42 75u 0.30 99u 0.42)
xr3 ramp vtune 0 rppd w=1u l=134.2u
xc3 vtune 0 cap_cmim w=13u l=13u
cw_vtune vtune 0 10f

xmonitor vtune hi lo ibias_mon vdd 0 vtune_monitor

* the logic's synchroniser flops as loads
vclock clock 0 0
xsync_hi hi_q hi_qn clock hi vdd vdd 0 sg13g2_dfrbp_1
xsync_lo lo_q lo_qn clock lo vdd vdd 0 sg13g2_dfrbp_1
cw_hi hi 0 10f
cw_lo lo 0 10f

.control
set num_threads=1
tran 10n 99u 0 20n
let half = $SIGNOFF_VDD / 2
let high_trip = -1
let high_release = -1
let low_trip = -1
let low_release = -1
meas tran high_trip find v(vtune) when v(hi)=\$&half rise=1
meas tran high_release find v(vtune) when v(hi)=\$&half fall=1
meas tran low_trip find v(vtune) when v(lo)=\$&half rise=1
meas tran low_release find v(vtune) when v(lo)=\$&half fall=1
if high_trip gt 0 and high_release gt 0 and low_trip gt 0 and low_release gt 0
  echo "monitor_point high_trip \$&high_trip"
  echo "monitor_point high_release \$&high_release"
  echo "monitor_point low_trip \$&low_trip"
  echo "monitor_point low_release \$&low_release"
else
  echo "error: a monitor output did not rise and fall"
end

.endc
.end
DECK
}
