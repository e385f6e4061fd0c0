* Behavioural VCO, divide-by-2 and MMD
*
* The deck provides two models: the d_osc tuning model sawquell_vco_table written by
* vco_table.py, and sawquell_mmd_model.so from build_cosim.sh in the working folder.
* tdiv is the delay from the 50% point of the core clock (node core) to that of fdiv.
* The kit buffer on fdiv takes tbuf of it, so tbuf must match that buffer at its load.

.subckt osc_dividers_behavioural vtune b5 b4 b3 b2 b1 b0 p3 p2 p1 p0 fdiv ftap vdd vss
+ tdiv=1n tbuf=65p tedge=50p ftap_on=1

* Band code and control
* Bands sit 10 V apart on the control input of the d_osc table.
bcontrol control 0 v = 10 * (32 * u(v(b5, vss) - v(vdd, vss) / 2) + 16 * u(v(b4, vss) - v(vdd, vss) / 2)
+ + 8 * u(v(b3, vss) - v(vdd, vss) / 2) + 4 * u(v(b2, vss) - v(vdd, vss) / 2)
+ + 2 * u(v(b1, vss) - v(vdd, vss) / 2) + u(v(b0, vss) - v(vdd, vss) / 2)) + v(vtune, vss)

* Core clock, VCO over 2
* The d_osc sets each half period from the control read three quarters of the
* way through the half period before it, and schedules each edge as an event at
* its own time, so the edges carry no time-step error (osc_accuracy.sp).
aoscillator control core_d sawquell_vco_table

* MMD, modulus 16 + p
cp3 p3 vss 2f
cp2 p2 vss 2f
cp1 p1 vss 2f
cp0 p0 vss 2f
ainputs [%vd(p3 vss) %vd(p2 vss) %vd(p1 vss) %vd(p0 vss)] [p3_d p2_d p1_d p0_d] modulus_in
.model modulus_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
ammd [core_d p3_d p2_d p1_d p0_d] [divided_d tap_d] mmd_counter
.model mmd_counter d_cosim simulation="./sawquell_mmd_model.so" irreversible=2
+ delay={tdiv - tbuf}

* Outputs
* The core clock is brought out on node core for the lock judgement. Its edges
* also give the kit buffer on fdiv the time points that keep its delay within
* about 1 ps (runs/loop/ab-core-events).
aout [core_d divided_d] [core divided] osc_out
.model osc_out dac_bridge out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge} input_load=1e-15
xfdiv fdiv divided vdd vss sg13g2_buf_1
vftap_on tap_on 0 {vdd * ftap_on}
aftap_on [tap_on] [tap_on_d] modulus_in
aftap_gate [tap_d tap_on_d] tap_gated_d tap_gate
.model tap_gate d_and rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15
aftap [tap_gated_d] [tap] osc_out
xftap ftap tap vdd vss sg13g2_buf_1

.ends osc_dividers_behavioural
