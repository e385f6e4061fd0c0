VCO tank testbench: one code and vtune, frequency, amplitude and current, divide-by-2 as load
.include ../../cells/coil.spice
.include ../../cells/vco_core.spice
.include ../../cells/cap_bank.spice
.include ../../cells/varactor_main.spice
.include ../../cells/varactor_small0.spice
.include ../../cells/varactor_small1.spice
.include ../../cells/varactor_small2.spice
.include ../../cells/band_decoder.spice
.include ../../cells/div2_cml.spice
.include ../../levels/vco.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ven=1
.csparam supply={vdd}

* supplies, the VCO on its own so that its current is measured alone
vsup vdd 0 {vdd}
vsupl vddl 0 {vdd}
ibias ibias 0 dc 100u
idiv vddl ibdiv dc 100u

* enable and band bits from kit buffers
vensrc enin 0 {ven*vdd}
xen en enin vddl 0 sg13g2_buf_1
vb5 b5in 0 0
vb4 b4in 0 0
vb3 b3in 0 0
vb2 b2in 0 0
vb1 b1in 0 0
vb0 b0in 0 0
xb5 b5 b5in vddl 0 sg13g2_buf_1
xb4 b4 b4in vddl 0 sg13g2_buf_1
xb3 b3 b3in vddl 0 sg13g2_buf_1
xb2 b2 b2in vddl 0 sg13g2_buf_1
xb1 b1 b1in vddl 0 sg13g2_buf_1
xb0 b0 b0in vddl 0 sg13g2_buf_1

* vtune through the loop filter's output network, vfix and vhalf as from the bias generator
vtsrc tunein 0 0.6
xrtune tunein vtune 0 rppd w=0.5u l=2u
xctune vtune 0 cap_cmim w=13u l=13u
vfsrc fixin 0 0.6
xrfix fixin vfix 0 rppd w=0.5u l=2u
xcfix vfix 0 cap_cmim w=20u l=20u
xrh1 vddl vhalf 0 rppd w=0.5u l=10u
xrh2 vhalf 0 0 rppd w=0.5u l=10u
xchalf vhalf 0 cap_cmim w=20u l=20u

xdut outp outn vtune vfix vhalf b5 b4 b3 b2 b1 b0 ibias en vdd 0 vco

* divide-by-2 load, its outputs loaded as by the buffer and the MMD
xdiv outp outn divp divn ibdiv vddl 0 div2_cml
cdivp divp 0 20f
cdivn divn 0 20f

* A short pulse on a small NMOS starts the tank from its operating point. An .ic on the
* tank nodes would also offset the bias capacitors, which then take nanoseconds to recover.
xkick outp kickg 0 0 sg13_lv_nmos w=16u l=0.13u
xkickn outn 0 0 0 sg13_lv_nmos w=16u l=0.13u
vkick kickg 0 pwl(0 0 10p {vdd} 40p {vdd} 50p 0)

.control
set num_threads=1
option method=trap

* code 31 at 0.6 V
let code = 31
let tune = 0.6
let bit = supply*(floor(code/1)%2)
alter vb0 dc=$&bit
let bit = supply*(floor(code/2)%2)
alter vb1 dc=$&bit
let bit = supply*(floor(code/4)%2)
alter vb2 dc=$&bit
let bit = supply*(floor(code/8)%2)
alter vb3 dc=$&bit
let bit = supply*(floor(code/16)%2)
alter vb4 dc=$&bit
let bit = supply*(floor(code/32)%2)
alter vb5 dc=$&bit
alter vtsrc dc=$&tune

* 0.8 ns to settle, then 12 cycles; 2.4 ps keeps 50 steps a cycle up to 8.3 GHz
tran 2.4p 2.6n 0 2.4p
let vd = v(outp)-v(outn)
meas tran ta when vd=0 rise=1 td=0.8n
meas tran tb when vd=0 rise=11 td=0.8n
meas tran vhi max vd from=0.8n to=2.6n
meas tran vlo min vd from=0.8n to=2.6n
meas tran idd avg i(vsup) from=0.8n to=2.6n
meas tran cmp avg v(outp) from=0.8n to=2.6n
meas tran php max v(outp) from=0.8n to=2.6n
meas tran plo min v(outp) from=0.8n to=2.6n
let freq = 10/(tb-ta)/1e9
let amp = (vhi-vlo)/2
let current = -idd*1000
let power = current*supply
let swing = (php-plo)/2
echo "code = $&code"
echo "vtune_v = $&tune"
echo "freq_ghz = $&freq"
echo "amp_diff_v = $&amp"
echo "swing_se_v = $&swing"
echo "cm_v = $&cmp"
echo "current_ma = $&current"
echo "power_mw = $&power"
destroy all

* en low must hold the tank still; the bias generator is off with it
alterparam ven=0
reset
alter ibias dc=0
tran 2.4p 4n 0 2.4p
let vd = v(outp)-v(outn)
meas tran vhi max vd from=3n to=4n
meas tran idd avg i(vsup) from=3n to=4n
let current = -idd*1000
echo "amp_disabled_v = $&vhi"
echo "current_disabled_ma = $&current"
.endc
.end
