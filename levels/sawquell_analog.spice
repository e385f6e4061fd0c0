* Sawquell analog top level
.subckt sawquell_analog ref en pre b5 b4 b3 b2 b1 b0 p3 p2 p1 p0 count_en fdiv q5 q4 q3 q2 q1 q0 carry mon_hi mon_lo
+ up_wide dn_wide clkp clkn vtune vdd vss

* inputs from the logic and the reference, each through a kit buffer
xref_buffer ref_i ref vdd vss sg13g2_buf_2
xen_buffer en_i en vdd vss sg13g2_buf_1
xpre_buffer pre_i pre vdd vss sg13g2_buf_1
xb5_buffer b5_i b5 vdd vss sg13g2_buf_1
xb4_buffer b4_i b4 vdd vss sg13g2_buf_1
xb3_buffer b3_i b3 vdd vss sg13g2_buf_1
xb2_buffer b2_i b2 vdd vss sg13g2_buf_1
xb1_buffer b1_i b1 vdd vss sg13g2_buf_1
xb0_buffer b0_i b0 vdd vss sg13g2_buf_1
xp3_buffer p3_i p3 vdd vss sg13g2_buf_1
xp2_buffer p2_i p2 vdd vss sg13g2_buf_1
xp1_buffer p1_i p1 vdd vss sg13g2_buf_1
xp0_buffer p0_i p0 vdd vss sg13g2_buf_1
xcount_buffer count_en_i count_en vdd vss sg13g2_buf_1

* bias
xbias en_i ibias_vco ibias_div ibias_buf ibias_mmd ibias_cp ibias_mon vhalf vfix vpre vdd vss bias_gen

* oscillator, divide-by-2 and core clock buffer
xvco vco_p vco_n vtune vfix vhalf b5_i b4_i b3_i b2_i b1_i b0_i ibias_vco en_i vdd vss vco
xdiv2 vco_p vco_n core_p core_n ibias_div vdd vss div2_cml
xclock_buffer core_p core_n clkp clkn ibias_buf vdd vss out_buffer

* feedback divider, its output buffered to the logic
xmmd core_p core_n p3_i p2_i p1_i p0_i fdiv_i ftap ibias_mmd vdd vss mmd
xfdiv_buffer fdiv fdiv_i vdd vss sg13g2_buf_2

* band search counter on the first TSPC cell's input, and the vtune monitor
xcounter ftap count_en_i q5 q4 q3 q2 q1 q0 carry vdd vss fast_counter
xmonitor vtune mon_hi mon_lo ibias_mon vdd vss vtune_monitor

* detector, pump and filter
xpfd ref_i fdiv_i pre_i up upb dn dnb vdd vss pfd
xpump up upb dn dnb pump_out ibias_cp vdd vss charge_pump
xfilter pump_out vtune vpre pre_i vss loop_filter
xwindow up dn pre_i up_wide dn_wide vdd vss lock_window

* wire loads: bias lines run about 300 um across the macro, the core clock
* pair about 100 um to the buffer and the MMD, detector nets about 50 um
cw_ibias_vco ibias_vco vss 30f
cw_ibias_div ibias_div vss 30f
cw_ibias_buf ibias_buf vss 30f
cw_ibias_mmd ibias_mmd vss 30f
cw_ibias_cp ibias_cp vss 30f
cw_ibias_mon ibias_mon vss 30f
cw_vfix vfix vss 30f
cw_vhalf vhalf vss 30f
cw_vpre vpre vss 30f
cw_core_p core_p vss 10f
cw_core_n core_n vss 10f
cw_ref_i ref_i vss 5f
cw_fdiv_i fdiv_i vss 5f
cw_pump_out pump_out vss 5f
cw_ftap ftap vss 5f  ; 100 um from the MMD to the counter
.ends sawquell_analog
