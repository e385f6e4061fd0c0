Sawquell modulator output register to the MMD p input, slow corner

* Run in a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2 and PDK_ROOT set:
*   PDK=ihp-sg13g2 ngspice -b benches/loop/p_register.sp
* The register toggles (D from Q_N), so every other fdiv edge gives a rising and a
* falling p edge.

.param vdd=1.14
.temp 125
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* fdiv as the top level gives it: the MMD output through the kit buffer
vdivider divider_source 0 pulse(0 {vdd} 1n 100p 100p 3.23n 6.667n)
rdivider divider_source fdiv_i 50
xfdiv_buffer fdiv fdiv_i vdd 0 sg13g2_buf_2
cw_fdiv_i fdiv_i 0 5f
cw_fdiv fdiv 0 5f

* one p bit: a kit register at the logic's edge, about 100 um of route to the macro
vreset reset_n 0 pwl(0 0 0.5n 0 0.6n {vdd})
xregister p3_q p3_qn fdiv p3_qn reset_n vdd 0 sg13g2_dfrbp_1
rroute p3_q p3 50
cw_p3_near p3_q 0 10f
cw_p3 p3 0 10f

* the MMD's input buffer on p3 and the cell 3 input it drives
xp3_buffer p3_i p3 vdd 0 sg13g2_buf_1
cw_p3_i p3_i 0 5f

.control
set num_threads=1
tran 1p 30n
meas tran rise_1 trig v(fdiv) val=0.57 rise=1 targ v(p3) val=0.57 rise=1
meas tran fall_1 trig v(fdiv) val=0.57 rise=2 targ v(p3) val=0.57 fall=1
meas tran rise_2 trig v(fdiv) val=0.57 rise=3 targ v(p3) val=0.57 rise=2
meas tran fall_2 trig v(fdiv) val=0.57 rise=4 targ v(p3) val=0.57 fall=2
meas tran buffered_rise trig v(fdiv) val=0.57 rise=3 targ v(p3_i) val=0.57 rise=2
meas tran buffered_fall trig v(fdiv) val=0.57 rise=4 targ v(p3_i) val=0.57 fall=2
let p_pin_delay_ps = 1e12 * max(max(rise_1, fall_1), max(rise_2, fall_2))
let p_buffered_delay_ps = 1e12 * max(buffered_rise, buffered_fall)
print p_pin_delay_ps p_buffered_delay_ps
.endc
.end
