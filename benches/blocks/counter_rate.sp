Band-search count on transistors: VCO, divide-by-2 and MMD held at 16, fast counter on ftap, 8 reference cycles
.include levels/vco.spice
.include levels/mmd.spice
.include ../../cells/fast_counter.spice

* Code 28 is the band nearest 7.80 GHz at 0.6 V at typical; the other corners run the same code.
.param tref=6.6667n tfirst=3n
.csparam supply={vdd}
.csparam tref={tref}
.csparam tfirst={tfirst}

vdd vdd 0 {vdd}
vcount vdd_count 0 {vdd}

* logic side, each control through a kit buffer: enable, precharge, band 28, modulus 16
vhigh high 0 {vdd}
vlow low 0 0
xen_buffer en high vdd 0 sg13g2_buf_1
xpre_buffer pre high vdd 0 sg13g2_buf_1
xb5_buffer b5 low vdd 0 sg13g2_buf_1
xb4_buffer b4 high vdd 0 sg13g2_buf_1
xb3_buffer b3 high vdd 0 sg13g2_buf_1
xb2_buffer b2 high vdd 0 sg13g2_buf_1
xb1_buffer b1 low vdd 0 sg13g2_buf_1
xb0_buffer b0 low vdd 0 sg13g2_buf_1
xp3_buffer p3 low vdd 0 sg13g2_buf_1
xp2_buffer p2 low vdd 0 sg13g2_buf_1
xp1_buffer p1 low vdd 0 sg13g2_buf_1
xp0_buffer p0 low vdd 0 sg13g2_buf_1

* bias, and vtune held at vpre by the filter's precharge as during the band search
xbias en ibias_vco ibias_div ibias_buf ibias_mmd ibias_cp ibias_mon vhalf vfix vpre vdd 0 bias_gen
xload_mon ibias_mon ibias_mon vdd vdd sg13_lv_pmos w=2u l=2u
xfilter pump vtune vpre pre 0 loop_filter
cw_pump pump 0 20f
xpump_load ibias_cp ibias_cp 0 0 sg13_lv_nmos w=25u ng=5 l=1u

* oscillator, divide-by-2, core clock buffer and MMD, as in the analog top level
xvco vco_p vco_n vtune vfix vhalf b5 b4 b3 b2 b1 b0 ibias_vco en vdd 0 vco
xdiv2 vco_p vco_n core_p core_n ibias_div vdd 0 div2_cml
xclock_buffer core_p core_n clkp clkn ibias_buf vdd 0 out_buffer
cl_clkp clkp 0 200f
cl_clkn clkn 0 200f
xmmd core_p core_n p3 p2 p1 p0 fdiv_i ftap ibias_mmd vdd 0 mmd
xfdiv_buffer fdiv fdiv_i vdd 0 sg13g2_buf_2
cw_fdiv fdiv 0 10f
cw_ibias_vco ibias_vco 0 30f
cw_ibias_div ibias_div 0 30f
cw_ibias_buf ibias_buf 0 30f
cw_ibias_mmd ibias_mmd 0 30f
cw_vfix vfix 0 30f
cw_vhalf vhalf 0 30f
cw_vpre vpre 0 30f
cw_core_p core_p 0 10f
cw_core_n core_n 0 10f

* Counter on ftap, gated from reference edge 0 to edge 8 by a kit flop, outputs into kit cells.
* The tank runs within 1 ns of its kick, so the gate opens at 3 ns.
xcount ftap count_en q5 q4 q3 q2 q1 q0 carry vdd_count 0 fast_counter
vreference ref_source 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {tref/2-100p} {tref})
xref_buffer ref ref_source vdd 0 sg13g2_buf_2
vpattern pattern_source 0 pwl(0 0 {tfirst-1n} 0 {tfirst-0.9n} {vdd}
+ {tfirst+7.5*tref} {vdd} {tfirst+7.5*tref+0.1n} 0)
xpattern_buffer pattern pattern_source vdd 0 sg13g2_buf_1
vreset reset_source 0 pwl(0 0 1n 0 1.1n {vdd})
xreset_buffer reset_n reset_source vdd 0 sg13g2_buf_1
xgate_flop count_en count_en_n ref pattern reset_n vdd 0 sg13g2_dfrbp_1
cw_count_en count_en 0 20f
xload0 load0 q0 vdd 0 sg13g2_buf_1
xload1 load1 q1 vdd 0 sg13g2_buf_1
xload2 load2 q2 vdd 0 sg13g2_buf_1
xload3 load3 q3 vdd 0 sg13g2_buf_1
xload4 load4 q4 vdd 0 sg13g2_buf_1
xload5 load5 q5 vdd 0 sg13g2_buf_1
xloadc loadc carry vdd 0 sg13g2_buf_1
cw_q0 q0 0 10f
cw_q1 q1 0 10f
cw_q2 q2 0 10f
cw_q3 q3 0 10f
cw_q4 q4 0 10f
cw_q5 q5 0 10f
cw_carry carry 0 10f

* A state for the divide-by-2 and the first MMD cell, because at the cold fast corner the
* operating point does not converge from their balanced state; held through the operating
* point and let go at time zero.
.ic v(xdiv2.mq)=1.1 v(xdiv2.mqb)=0.6 v(core_p)=1.1 v(core_n)=0.6
+ v(xmmd.xcell0.amp)=1.1 v(xmmd.xcell0.amn)=0.6 v(xmmd.a0p)=1.1 v(xmmd.a0n)=0.6
* The output stages of the three TSPC cells at 0 V, whose dynamic nodes have no DC path
* with the clock held; held, like the latch states, through the operating point only.
.ic v(xmmd.xcell1.ab)=0 v(xmmd.xcell1.mb)=0 v(xmmd.xcell2.ab)=0 v(xmmd.xcell2.mb)=0
+ v(xmmd.xcell3.ab)=0 v(xmmd.xcell3.mb)=0
* The bias generator's nodes from its own operating point at this corner, held through
* this one (tools/bench_counter_rate writes them in place of the next line). At slow the
* solver found no operating point from the generator's zero state, and a hold at values
* away from the corner's left the generator settling for longer than the whole run.
* @bias_nodes@
* The counter's state is read before the gate first opens, so its latches start away from
* their balanced points.
.nodeset v(xcount.sb)=0 v(xcount.n1)=0 v(xcount.n2)=0 v(xcount.n3)=0 v(xcount.n4)=0 v(xcount.n5)=0

* tank start-up kick from the operating point, and its twin for balance
xkick vco_p kick 0 0 sg13_lv_nmos w=16u l=0.13u
xkick_twin vco_n 0 0 0 sg13_lv_nmos w=16u l=0.13u
vkick kick 0 pwl(0 0 10p {vdd} 40p {vdd} 50p 0)

.control
set num_threads=1
option method=trap
* The default sparse solver: with KLU the operating point is not found at slow (failure note "Counter rate bench finds no operating point at ss")
let stop = tfirst + 8*tref + 4n
save v(core_p) v(core_n) v(ftap) v(count_en) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(carry) vcount#branch
tran 2.5p $&stop 0 2.5p

let half = supply/2
let guard = 100p
define count_of(x) floor(mean(x)*length(x) + 0.5)
let points = length(time)
let last = points - 1
let before = points - 2
let tpair = time[1,$&last]
let core = v(core_p) - v(core_n)
let level = core gt 0
let core_rises = level[1,$&last] gt level[0,$&before]
let level = v(ftap) gt half
let ftap_rises = level[1,$&last] gt level[0,$&before]
let level = v(carry) gt half
let carry_rises = level[1,$&last] gt level[0,$&before]

meas tran t_open when v(count_en)=$&half rise=1
meas tran t_close when v(count_en)=$&half fall=1

* count from the outputs, read before the gate opens and after it has closed
let t_before = t_open - 0.3n
let t_after = stop - 0.3n
let early = 0
let late = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran bit_before find v(q$bit) at=$&t_before
  meas tran bit_after find v(q$bit) at=$&t_after
  let early = early + weight*(bit_before gt half)
  let late = late + weight*(bit_after gt half)
  let weight = 2*weight
end
let carries = count_of(carry_rises*(tpair gt t_open)*(tpair lt t_after))
let counted = 64*carries + late - early

* N from the core clock edges inside the gate
let core_edges = count_of(core_rises*(tpair gt t_open)*(tpair lt t_close))
meas tran t_core_first when core=0 rise=1 td=$&t_open
meas tran t_core_last when core=0 rise=$&core_edges td=$&t_open
let f_core = (core_edges - 1)/(t_core_last - t_core_first)
let ratio_n = f_core*tref
let gate_cycles = (t_close - t_open)/tref
let expected = 128*ratio_n*gate_cycles/256
let rate_error = counted - expected

* and the count against the ftap edges between the en edges
let sure = count_of(ftap_rises*(tpair gt t_open + guard)*(tpair lt t_close - guard))
let possible = count_of(ftap_rises*(tpair gt t_open - guard)*(tpair lt t_close + guard))
let ftap_error = max(max(sure - counted, counted - possible), 0)

let f_core_ghz = f_core*1e-9
echo "f_core_ghz = $&f_core_ghz"
echo "ratio_n = $&ratio_n"
echo "gate_cycles = $&gate_cycles"
echo "counted = $&counted"
echo "expected_128n = $&expected"
echo "rate_error = $&rate_error"
echo "ftap_edges: $&sure to $&possible"
echo "ftap_count_error = $&ftap_error"
meas tran count_supply avg i(vcount) from=$&t_open to=$&t_close
let current_ma = -count_supply*1000
echo "current_ma = $&current_ma"
.endc
.end
