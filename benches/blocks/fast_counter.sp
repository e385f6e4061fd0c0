Fast counter testbench: ftap at 2.2 GHz from the converter, gate from a kit flop on the reference
.include ../../cells/cml_to_cmos.spice
.include ../../cells/mmd_cell_tspc.spice
.include ../../cells/fast_counter.spice

* 2.25 GHz is above the top code at 0.9 V at the slow corner (8.68 GHz) over four. It is 15
* times the reference, so every en edge meets ftap at the same phase, and the phase puts
* that edge near the middle of an ftap cycle.
.param fin=2.25e9 phase=-120 tref=6.6667n tfirst=2n
.csparam supply={vdd}
.csparam tref={tref}
.csparam tfirst={tfirst}

* supplies, the counter on its own source
vdd vdd 0 {vdd}
vcount vdd_count 0 {vdd}

* ftap: the converter driven as by the first MMD cell, 0.6 V differential from its 1.15 kohm loads
vclkp clkp_source 0 sin({vdd-0.35} 0.3 {fin} 0 0 {phase})
vclkn clkn_source 0 sin({vdd-0.35} 0.3 {fin} 0 0 {phase+180})
xrclkp clkp_source a0p 0 rppd w=1u l=4.2u
xrclkn clkn_source a0n 0 rppd w=1u l=4.2u
cw_a0p a0p 0 3f
cw_a0n a0n 0 3f
xconv a0p a0n ftap vdd 0 cml_to_cmos

* loads on ftap: the first TSPC cell at modulus 16 and the counter, each through a meter
vmeter_tspc ftap ftap_tspc 0
xtspc ftap_tspc 0 vdd mod1 a1 vdd 0 mmd_cell_tspc
vmeter_count ftap ftap_count 0
xcount ftap_count en q5 q4 q3 q2 q1 q0 carry vdd_count 0 fast_counter

* the same converter and TSPC cell without the counter, to show what the counter's load costs
xrbarep clkp_source a0p_bare 0 rppd w=1u l=4.2u
xrbaren clkn_source a0n_bare 0 rppd w=1u l=4.2u
cw_a0p_bare a0p_bare 0 3f
cw_a0n_bare a0n_bare 0 3f
xconv_bare a0p_bare a0n_bare ftap_bare vdd 0 cml_to_cmos
xtspc_bare ftap_bare 0 vdd mod1_bare a1_bare vdd 0 mmd_cell_tspc

* Gate: a kit flop on the reference, as the logic drives count_en. The pattern opens the gate
* at reference edges 1, 3, 6 and 10 and closes it at 2, 5, 9 and 16; the first opening only
* sets a known state after the operating point.
vreference ref_source 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {tref/2-100p} {tref})
xref_buffer ref ref_source vdd 0 sg13g2_buf_2
vpattern pattern_source 0 pwl(0 0 {tfirst+0.5*tref} 0 {tfirst+0.5*tref+0.1n} {vdd}
+ {tfirst+1.5*tref} {vdd} {tfirst+1.5*tref+0.1n} 0 {tfirst+2.5*tref} 0 {tfirst+2.5*tref+0.1n} {vdd}
+ {tfirst+4.5*tref} {vdd} {tfirst+4.5*tref+0.1n} 0 {tfirst+5.5*tref} 0 {tfirst+5.5*tref+0.1n} {vdd}
+ {tfirst+8.5*tref} {vdd} {tfirst+8.5*tref+0.1n} 0 {tfirst+9.5*tref} 0 {tfirst+9.5*tref+0.1n} {vdd}
+ {tfirst+15.5*tref} {vdd} {tfirst+15.5*tref+0.1n} 0)
xpattern_buffer pattern pattern_source vdd 0 sg13g2_buf_1
vreset reset_source 0 pwl(0 0 1n 0 1.1n {vdd})
xreset_buffer reset_n reset_source vdd 0 sg13g2_buf_1
xgate_flop en en_n ref pattern reset_n vdd 0 sg13g2_dfrbp_1
cw_en en 0 20f

* outputs into the logic's input cells, about 100 um away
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

.control
set num_threads=1
option method=trap
let stop = tfirst + 17*tref
tran 10p $&stop 0 10p

let half = supply/2
* An ftap edge closer than this to an en edge may fall either side of the gate's latch.
let guard = 100p
let settle_read = 4n

* rising edges and level changes as 0/1 vectors over the time steps
define count_of(x) floor(mean(x)*length(x) + 0.5)
let points = length(time)
let last = points - 1
let before = points - 2
let tpair = time[1,$&last]
let level = v(ftap) gt half
let ftap_rises = level[1,$&last] gt level[0,$&before]
let level = v(carry) gt half
let carry_rises = level[1,$&last] gt level[0,$&before]
let level = v(en) gt half
let en_rises = level[1,$&last] gt level[0,$&before]
let moves = 0*tpair
foreach pin q0 q1 q2 q3 q4 q5 carry
  let level = v($pin) gt half
  let moves = moves + (level[1,$&last] ne level[0,$&before])
end
let moved = moves gt 0

let gates = count_of(en_rises)
if gates ne 4
  echo "error: $&gates gate openings where 4 were set, so no count is judged"
end
if gates eq 4

* gates 2 to 4: count from the outputs against the ftap edges between the en edges
let count_error = 0
let settle_worst = 0
let margin_worst = 1e6
let gate = 2
while gate le 4
  let previous = gate - 1
  let next = gate + 1
  meas tran t_open when v(en)=$&half rise=$&gate
  meas tran t_close when v(en)=$&half fall=$&gate
  meas tran t_previous when v(en)=$&half fall=$&previous
  if gate lt 4
    meas tran t_next when v(en)=$&half rise=$&next
  else
    let t_next = stop
  end

  * state read early after the previous gate and late before the next, so a change
  * while the gate is closed counts as an error too
  let t_early = t_previous + settle_read
  let t_late = t_next - 0.3n
  let early = 0
  let late = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    meas tran bit_early find v(q$bit) at=$&t_early
    meas tran bit_late find v(q$bit) at=$&t_late
    let early = early + weight*(bit_early gt half)
    let late = late + weight*(bit_late gt half)
    let weight = 2*weight
  end
  let carries = count_of(carry_rises*(tpair gt t_open)*(tpair lt t_late))
  let counted = 64*carries + late - early

  let sure = count_of(ftap_rises*(tpair gt t_open + guard)*(tpair lt t_close - guard))
  let possible = count_of(ftap_rises*(tpair gt t_open - guard)*(tpair lt t_close + guard))
  let error = max(max(sure - counted, counted - possible), 0)
  let distance = abs(tpair - t_open) + 1*(1 - ftap_rises)
  let margin_open = vecmin(distance)
  let distance = abs(tpair - t_close) + 1*(1 - ftap_rises)
  let margin_close = vecmin(distance)
  let margin = min(margin_open, margin_close)*1e12
  let margin_worst = min(margin_worst, margin)
  let after_open = (t_open - vecmax(ftap_rises*tpair*(tpair lt t_open)))*1e12
  let after_close = (t_close - vecmax(ftap_rises*tpair*(tpair lt t_close)))*1e12
  let count_error = max(count_error, error)

  let last_move = vecmax(moved*tpair*(tpair gt t_close)*(tpair lt t_late))
  let settle = max(last_move - t_close, 0)*1e9
  let settle_worst = max(settle_worst, settle)
  echo "gate $&gate: ftap edges $&sure to $&possible, counted $&counted (q $&early to $&late, $&carries carries), settled $&settle ns after en fell, en edges $&after_open and $&after_close ps after an ftap edge"
  let gate = gate + 1
end
echo "count_error = $&count_error"
echo "settle_ns = $&settle_worst"
echo "en_to_ftap_ps = $&margin_worst"

* supply while counting in the last gate and while closed after it
let t_busy = t_open + 1n
meas tran count_supply avg i(vcount) from=$&t_busy to=$&t_close
let current_ma = -count_supply*1000
echo "current_ma = $&current_ma"
let t_idle = t_close + settle_read
meas tran idle_supply avg i(vcount) from=$&t_idle to=$&stop
let idle_current_ma = -idle_supply*1000
echo "idle_current_ma = $&idle_current_ma"

* Load on ftap: charge into each pin over one rising edge, 10 to 90 %, over that swing
let t_mid = (t_open + t_close)/2
let level_low = 0.1*supply
let level_high = 0.9*supply
meas tran t_low when v(ftap)=$&level_low rise=1 td=$&t_mid
meas tran t_high when v(ftap)=$&level_high rise=1 td=$&t_mid
meas tran charge_count integ i(vmeter_count) from=$&t_low to=$&t_high
meas tran charge_tspc integ i(vmeter_tspc) from=$&t_low to=$&t_high
let clk_load_ff = charge_count/(0.8*supply)*1e15
let tspc_clk_load_ff = charge_tspc/(0.8*supply)*1e15
echo "clk_load_ff = $&clk_load_ff"
echo "tspc_clk_load_ff = $&tspc_clk_load_ff"

* added delay at ftap and at the first TSPC cell's output, against the copy without the counter
let period = 1/2.25e9
meas tran t_ftap when v(ftap)=$&half rise=1 td=$&t_mid
meas tran t_ftap_bare when v(ftap_bare)=$&half rise=1 td=$&t_mid
meas tran t_a1 when v(a1)=$&half rise=1 td=$&t_mid
meas tran t_a1_bare when v(a1_bare)=$&half rise=1 td=$&t_mid
let ftap_delay_added_ps = (t_ftap - t_ftap_bare)*1e12
let a1_shift = t_a1 - t_a1_bare
let a1_shift = a1_shift - period*floor(a1_shift/period + 0.5)
let tspc_delay_added_ps = a1_shift*1e12
echo "ftap_delay_added_ps = $&ftap_delay_added_ps"
echo "tspc_delay_added_ps = $&tspc_delay_added_ps"
end
.endc
.end
