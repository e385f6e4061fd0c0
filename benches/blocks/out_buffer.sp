output buffer testbench: divide-by-2 drive, 200 fF clock tree load, swing and current
.include ../../cells/div2_cml.spice
.include ../../cells/out_buffer.spice
.include ../../cells/mmd_cell_cml.spice

.param fin=7.8e9 amp=0.3 rsrc=150
.csparam supply={vdd}

* Bias generator stand-in. Like the bandgap currents it is V/R on rppd, 100 uA at typical,
* so the bias follows the resistor corner. Its own supply keeps the 100 uA out of the block currents.
vbgref bgref 0 dc 0.495
xrbg bgref bgsense 0 rppd w=1u l=19u
vbgsense bgsense 0 dc 0
vbias vddbias 0 {vdd}

* supplies and bias, the buffer on its own supply
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
fbiasd vddbias ibiasd vbgsense 1
fbiasb vddbias ibiasb vbgsense 1
fbiasm vddbias ibiasm vbgsense 1

* VCO-like drive into the divide-by-2
vsp sp 0 dc {vdd/2} sin({vdd/2} {amp} {fin} 0 0 0)
vsn sn 0 dc {vdd/2} sin({vdd/2} {amp} {fin} 0 0 180)
rsp sp inp {rsrc}
rsn sn inn {rsrc}
xdiv inp inn clkp clkn ibiasd vdd 0 div2_cml
ikick 0 xdiv.mq pulse(0 0.5m 0.1n 10p 10p 40p 1)

* first MMD cell on the same net
xmmd clkp clkn 0 0 mod0 a0p a0n ibiasm vdd 0 mmd_cell_cml
ikickm 0 xmmd.amp pulse(0 0.3m 0.3n 10p 10p 40p 1)

xdut clkp clkn outp outn ibiasb vddb 0 out_buffer

* clock tree input
ctreep outp 0 200f
ctreen outn 0 200f

.control
set num_threads=1
option method=trap

tran 1p 5n 0 1p
meas tran idd avg i(vsupb) from=2.5n to=5n
meas tran vhi max v(outp) from=2.5n to=5n
meas tran vlo min v(outp) from=2.5n to=5n
let vdiff = v(outp)-v(outn)
meas tran tlow when vdiff=-0.2 rise=1 td=3n
meas tran thigh when vdiff=0.2 rise=1 td=$&tlow
let swing = (vhi-vlo)*1000
let current = -idd*1000
let power = current*supply
let rise = (thigh-tlow)*1e12
echo "swing_mv = $&swing"
echo "current_ma = $&current"
echo "power_mw = $&power"
echo "rise_ps = $&rise"

* top of the band
alterparam fin=7.98e9
reset
tran 1p 5n 0 1p
meas tran vhi2 max v(outp) from=2.5n to=5n
meas tran vlo2 min v(outp) from=2.5n to=5n
let swing_top = (vhi2-vlo2)*1000
echo "swing_top_mv = $&swing_top"
.endc
.end
