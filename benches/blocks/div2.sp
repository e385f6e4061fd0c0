divide-by-2 testbench: VCO-like drive, division range, swing, current and input capacitance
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

* supplies and bias, the loads on their own supply
vsup vdd 0 {vdd}
vsupl vddl 0 {vdd}
fbias vddbias ibias vbgsense 1
fbiasb vddbias ibiasb vbgsense 1
fbiasm vddbias ibiasm vbgsense 1

* tank-like drive, 0.6 V peak differential around vdd/2
vsp sp 0 dc {vdd/2} sin({vdd/2} {amp} {fin} 0 0 0)
vsn sn 0 dc {vdd/2} sin({vdd/2} {amp} {fin} 0 0 180)
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut inp inn outp outn ibias vdd 0 div2_cml

* next stages, output buffer into the clock tree and the first MMD cell
xbuf outp outn treep treen ibiasb vddl 0 out_buffer
ctreep treep 0 200f
ctreen treen 0 200f
xmmd outp outn 0 0 mod0 a0p a0n ibiasm vddl 0 mmd_cell_cml

* Short kicks stand in for the noise that starts a real divider.
ikick 0 xdut.mq pulse(0 0.5m 0.1n 10p 10p 40p 1)
ikickm 0 xmmd.amp pulse(0 0.3m 0.3n 10p 10p 40p 1)

.control
set num_threads=1
option method=trap

* nominal frequency
tran 1p 5n 0 1p
meas tran t1 when v(outp)=v(outn) cross=10
meas tran t2 when v(outp)=v(outn) cross=30
meas tran idd avg i(vsup) from=2.5n to=5n
meas tran vhi max v(outp) from=2.5n to=5n
meas tran vlo min v(outp) from=2.5n to=5n
let fout = 10/(t2-t1)/1e9
let swing = (vhi-vlo)*1000
let current = -idd*1000
let power = current*supply
echo "fout_ghz = $&fout"
echo "swing_mv = $&swing"
echo "current_ma = $&current"
echo "power_mw = $&power"

* input capacitance from the fundamental of the drive current
linearize
let n1 = 2.5e-9/1e-12
let n2 = length(time)-1
let w = 2*pi*7.8e9
let c = cos(w*time[n1,n2])
let s = sin(w*time[n1,n2])
let ii = (v(sp)[n1,n2]-v(inp)[n1,n2])/150
let vv = v(inp)[n1,n2]
let ic = mean(ii*c)
let is = mean(ii*s)
let vc = mean(vv*c)
let vs = mean(vv*s)
let cin = (ic*vs-is*vc)/(vc*vc+vs*vs)/w*1e15
echo "cin_ff = $&cin"

* division ratio at the edges of the range with margin
alterparam fin=7.2e9
reset
tran 1p 5n 0 1p
meas tran ta when v(outp)=v(outn) td=2n cross=1
meas tran tb when v(outp)=v(outn) td=2n cross=17
let ratio = 7.2e9*(tb-ta)/8
echo "ratio_7g20 = $&ratio"

alterparam fin=7.6e9
reset
tran 1p 5n 0 1p
meas tran ta when v(outp)=v(outn) td=2n cross=1
meas tran tb when v(outp)=v(outn) td=2n cross=17
let ratio = 7.6e9*(tb-ta)/8
echo "ratio_7g60 = $&ratio"

alterparam fin=7.98e9
reset
tran 1p 5n 0 1p
meas tran ta when v(outp)=v(outn) td=2n cross=1
meas tran tb when v(outp)=v(outn) td=2n cross=17
let ratio = 7.98e9*(tb-ta)/8
echo "ratio_7g98 = $&ratio"

alterparam fin=8.4e9
reset
tran 1p 5n 0 1p
meas tran ta when v(outp)=v(outn) td=2n cross=1
meas tran tb when v(outp)=v(outn) td=2n cross=17
let ratio = 8.4e9*(tb-ta)/8
echo "ratio_8g40 = $&ratio"
.endc
.end
