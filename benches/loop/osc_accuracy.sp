Behavioural oscillator and dividers with vtune swept by a sine, for timing accuracy

* Run in a folder prepared as for behavioural.sp. The core edges are compared with
* the analytic phase of f = 7.77 GHz + 72 MHz/V (vtune - 0.6 V) at band 32.

.param vdd=1.2
.param tdiv=1n
.param tbuf=65p
.temp 25

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include vco_table.inc
.include osc_dividers_behavioural.inc

vdd vdd 0 {vdd}
vss vss 0 0

* Band 32, modulus 26
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vp3 p3 0 {vdd}
vp2 p2 0 0
vp1 p1 0 {vdd}
vp0 p0 0 0

vtune vtune 0 sin(0.6 0.05 2meg)
xosc vtune b5 b4 b3 b2 b1 b0 p3 p2 p1 p0 fdiv ftap vdd vss osc_dividers_behavioural
+ tdiv={tdiv} tbuf={tbuf} ftap_on=1
cw_fdiv fdiv vss 5f
cw_ftap ftap vss 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 100p 2u
wrdata osc_accuracy.txt v(xosc.core) v(fdiv) v(ftap) v(vtune)
.endc

.end
