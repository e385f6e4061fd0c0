* Phase detector pulse widths and dead zone, loaded by the pump
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias_gen.spice
.include cells/pfd.spice
.include cells/charge_pump.spice

* supplies, detector on its own source
vddf vddf 0 {vdd}
vddp vddp 0 {vdd}
vddl vddl 0 {vdd}

* 150 MHz reference and a divider edge that moves cycle by cycle:
* 0, 0, +5, -5, +10, -10, +20, -20, +50, -50, +100, -100, +670, 0 ps, then -100, +100 and 0 ps
* with hold high, and +100 ps after hold falls
vref refi 0 pwl(
+ 0 0 2.0000n 0 2.0500n {vdd} 5.3500n {vdd} 5.4000n 0 8.6667n 0 8.7167n {vdd} 12.0167n {vdd}
+ 12.0667n 0 15.3334n 0 15.3834n {vdd} 18.6834n {vdd} 18.7334n 0 22.0001n 0 22.0501n {vdd}
+ 25.3501n {vdd} 25.4001n 0 28.6668n 0 28.7168n {vdd} 32.0168n {vdd} 32.0668n 0 35.3335n 0
+ 35.3835n {vdd} 38.6835n {vdd} 38.7335n 0 42.0002n 0 42.0502n {vdd} 45.3502n {vdd} 45.4002n 0
+ 48.6669n 0 48.7169n {vdd} 52.0169n {vdd} 52.0669n 0 55.3336n 0 55.3836n {vdd} 58.6836n {vdd}
+ 58.7336n 0 62.0003n 0 62.0503n {vdd} 65.3503n {vdd} 65.4003n 0 68.6670n 0 68.7170n {vdd}
+ 72.0170n {vdd} 72.0670n 0 75.3337n 0 75.3837n {vdd} 78.6837n {vdd} 78.7337n 0 82.0004n 0
+ 82.0504n {vdd} 85.3504n {vdd} 85.4004n 0 88.6671n 0 88.7171n {vdd} 92.0171n {vdd} 92.0671n 0
+ 95.3338n 0 95.3838n {vdd} 98.6838n {vdd} 98.7338n 0 102.0005n 0 102.0505n {vdd} 105.3505n {vdd}
+ 105.4005n 0 108.6672n 0 108.7172n {vdd} 112.0172n {vdd} 112.0672n 0 115.3339n 0 115.3839n {vdd}
+ 118.6839n {vdd} 118.7339n 0)
vdiv divi 0 pwl(
+ 0 0 2.0000n 0 2.0500n {vdd} 5.3500n {vdd} 5.4000n 0 8.6667n 0 8.7167n {vdd} 12.0167n {vdd}
+ 12.0667n 0 15.3384n 0 15.3884n {vdd} 18.6884n {vdd} 18.7384n 0 21.9951n 0 22.0451n {vdd}
+ 25.3451n {vdd} 25.3951n 0 28.6768n 0 28.7268n {vdd} 32.0268n {vdd} 32.0768n 0 35.3235n 0
+ 35.3735n {vdd} 38.6735n {vdd} 38.7235n 0 42.0202n 0 42.0702n {vdd} 45.3702n {vdd} 45.4202n 0
+ 48.6469n 0 48.6969n {vdd} 51.9969n {vdd} 52.0469n 0 55.3836n 0 55.4336n {vdd} 58.7336n {vdd}
+ 58.7836n 0 61.9503n 0 62.0003n {vdd} 65.3003n {vdd} 65.3503n 0 68.7670n 0 68.8170n {vdd}
+ 72.1170n {vdd} 72.1670n 0 75.2337n 0 75.2837n {vdd} 78.5837n {vdd} 78.6337n 0 82.6704n 0
+ 82.7204n {vdd} 86.0204n {vdd} 86.0704n 0 88.6671n 0 88.7171n {vdd} 92.0171n {vdd} 92.0671n 0
+ 95.2338n 0 95.2838n {vdd} 98.5838n {vdd} 98.6338n 0 102.1005n 0 102.1505n {vdd} 105.4505n {vdd}
+ 105.5005n 0 108.6672n 0 108.7172n {vdd} 112.0172n {vdd} 112.0672n 0 115.4339n 0 115.4839n {vdd}
+ 118.7839n {vdd} 118.8339n 0)
xbref ref refi vddl 0 sg13g2_buf_2
xbdiv div divi vddl 0 sg13g2_buf_2
vhold holdi 0 pwl(0 0 93.5n 0 93.6n {vdd} 110n {vdd} 110.1n 0)
xbhold hold holdi vddl 0 sg13g2_buf_1

* detector into the pump
xpfd ref div hold up upb dn dnb vddf 0 pfd
ven eni 0 {vdd}
xben en eni vddl 0 sg13g2_buf_1
xbias en ibias_vco ibias_div ibias_buf ibias_mmd ibias_cp ibias_mon vhalf vfix vpre vddl 0 bias_gen
xload_mon ibias_mon ibias_mon vddl vddl sg13_lv_pmos w=2u l=2u
xlvco ibias_vco ibias_vco vddl vddl sg13_lv_pmos w=20u ng=4 l=0.5u
xpump up upb dn dnb out ibias_cp vddp 0 charge_pump
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f

* pump node held at mid range
vout out 0 0.6

.options method=trap
.tran 1p 121.9n 0 5p

.control
set num_threads=1
run
meas tran vsup find v(vddl) at=1n
let vh = vsup/2
let iout = i(vout)
meas tran wu0 trig v(up) val=$&vh rise=1 targ v(up) val=$&vh fall=1
meas tran wd0 trig v(dn) val=$&vh rise=1 targ v(dn) val=$&vh fall=1
meas tran q0 integ iout from=0.3333n to=7.0000n
meas tran wu1 trig v(up) val=$&vh rise=2 targ v(up) val=$&vh fall=2
meas tran wd1 trig v(dn) val=$&vh rise=2 targ v(dn) val=$&vh fall=2
meas tran q1 integ iout from=7.0000n to=13.6667n
meas tran wu2 trig v(up) val=$&vh rise=3 targ v(up) val=$&vh fall=3
meas tran wd2 trig v(dn) val=$&vh rise=3 targ v(dn) val=$&vh fall=3
meas tran q2 integ iout from=13.6667n to=20.3334n
meas tran wu3 trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
meas tran wd3 trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
meas tran q3 integ iout from=20.3334n to=27.0001n
meas tran wu4 trig v(up) val=$&vh rise=5 targ v(up) val=$&vh fall=5
meas tran wd4 trig v(dn) val=$&vh rise=5 targ v(dn) val=$&vh fall=5
meas tran q4 integ iout from=27.0001n to=33.6668n
meas tran wu5 trig v(up) val=$&vh rise=6 targ v(up) val=$&vh fall=6
meas tran wd5 trig v(dn) val=$&vh rise=6 targ v(dn) val=$&vh fall=6
meas tran q5 integ iout from=33.6668n to=40.3335n
meas tran wu6 trig v(up) val=$&vh rise=7 targ v(up) val=$&vh fall=7
meas tran wd6 trig v(dn) val=$&vh rise=7 targ v(dn) val=$&vh fall=7
meas tran q6 integ iout from=40.3335n to=47.0002n
meas tran wu7 trig v(up) val=$&vh rise=8 targ v(up) val=$&vh fall=8
meas tran wd7 trig v(dn) val=$&vh rise=8 targ v(dn) val=$&vh fall=8
meas tran q7 integ iout from=47.0002n to=53.6669n
meas tran wu8 trig v(up) val=$&vh rise=9 targ v(up) val=$&vh fall=9
meas tran wd8 trig v(dn) val=$&vh rise=9 targ v(dn) val=$&vh fall=9
meas tran q8 integ iout from=53.6669n to=60.3336n
meas tran wu9 trig v(up) val=$&vh rise=10 targ v(up) val=$&vh fall=10
meas tran wd9 trig v(dn) val=$&vh rise=10 targ v(dn) val=$&vh fall=10
meas tran q9 integ iout from=60.3336n to=67.0003n
meas tran wu10 trig v(up) val=$&vh rise=11 targ v(up) val=$&vh fall=11
meas tran wd10 trig v(dn) val=$&vh rise=11 targ v(dn) val=$&vh fall=11
meas tran q10 integ iout from=67.0003n to=73.6670n
meas tran wu11 trig v(up) val=$&vh rise=12 targ v(up) val=$&vh fall=12
meas tran wd11 trig v(dn) val=$&vh rise=12 targ v(dn) val=$&vh fall=12
meas tran q11 integ iout from=73.6670n to=80.3337n
meas tran wu12 trig v(up) val=$&vh rise=13 targ v(up) val=$&vh fall=13
meas tran wd12 trig v(dn) val=$&vh rise=13 targ v(dn) val=$&vh fall=13
meas tran q12 integ iout from=80.3337n to=87.0004n
meas tran wu13 trig v(up) val=$&vh rise=14 targ v(up) val=$&vh fall=14
meas tran wd13 trig v(dn) val=$&vh rise=14 targ v(dn) val=$&vh fall=14
meas tran q13 integ iout from=87.0004n to=93.6671n

* widths in ps, charge in fC relative to the zero-error cycle
let t = 1e12
let fc = 1e15
let x = wd1*t
echo "reset_width_ps = $&x"
let x = wu1*t
echo "up_width_0ps_ps = $&x"
let x = (wu2-wd2)*t
echo "width_diff_p5_ps = $&x"
let x = (wu3-wd3)*t
echo "width_diff_m5_ps = $&x"
let x = (wu4-wd4)*t
echo "width_diff_p10_ps = $&x"
let x = (wu5-wd5)*t
echo "width_diff_m10_ps = $&x"
let x = (wu6-wd6)*t
echo "width_diff_p20_ps = $&x"
let x = (wu7-wd7)*t
echo "width_diff_m20_ps = $&x"
let x = (wu10-wd10)*t
echo "width_diff_p100_ps = $&x"
let x = (wu11-wd11)*t
echo "width_diff_m100_ps = $&x"
let x = (wu12-wd12)*t
echo "width_diff_p670_ps = $&x"

* true and complement crossing skew on cycle 1, positive when the complement is late
meas tran sur trig v(up) val=$&vh rise=2 targ v(upb) val=$&vh fall=2
meas tran suf trig v(up) val=$&vh fall=2 targ v(upb) val=$&vh rise=2
meas tran sdr trig v(dn) val=$&vh rise=2 targ v(dnb) val=$&vh fall=2
meas tran sdf trig v(dn) val=$&vh fall=2 targ v(dnb) val=$&vh rise=2
let x = sur*t
echo "skew_up_rise_ps = $&x"
let x = suf*t
echo "skew_up_fall_ps = $&x"
let x = sdr*t
echo "skew_dn_rise_ps = $&x"
let x = sdf*t
echo "skew_dn_fall_ps = $&x"

* pump charge per cycle and the slope of charge against phase error
let icp = (q10-q11)/200e-12
let x = icp*1e6
echo "icp_pulse_ua = $&x"
let x = (q1-q13)*fc
echo "repeat_fc = $&x"
let x = (q2-q3)/10e-12/icp
echo "gain_5ps = $&x"
let x = (q4-q5)/20e-12/icp
echo "gain_10ps = $&x"
let x = (q6-q7)/40e-12/icp
echo "gain_20ps = $&x"
let x = q1*fc
echo "charge_0ps_fc = $&x"
let x = q12*fc
echo "charge_p670_fc = $&x"

* up lead where the cycle charge crosses zero, from the 100 and 670 ps cycles
let x = (100e-12 - q10*(670e-12-100e-12)/(q12-q10))*1e9
echo "lock_up_lead_ns = $&x"

* held: no pulse while hold is high, and the detector works again after it
meas tran uheld max v(up) from=94n to=112n
meas tran dheld max v(dn) from=94n to=112n
let x = uheld/vsup
echo "held_up_max_rel = $&x"
let x = dheld/vsup
echo "held_dn_max_rel = $&x"
meas tran wu14 trig v(up) val=$&vh rise=15 targ v(up) val=$&vh fall=15
meas tran wd14 trig v(dn) val=$&vh rise=15 targ v(dn) val=$&vh fall=15
let x = (wu14-wd14)*t
echo "width_diff_p100_after_hold_ps = $&x"

let ifd = -i(vddf)
meas tran ifavg avg ifd from=8.6667n to=88.667n
let x = ifavg*1e6
echo "supply_ua = $&x"
.endc
.end
