* VCO start-up from zero supply with the bias generator and the divide-by-2 load
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias_gen.spice
.include cells/coil.spice
.include cells/vco_core.spice
.include cells/cap_bank.spice
.include cells/varactor_block.spice
.include cells/band_decoder.spice
.include cells/div2_cml.spice
.include levels/vco.spice

* enable with the supply (early=1) or at 1.5 us, band code 0 starts slowest
.param early=1
.param code=0
.csparam late={1-early}

* Run length from the supply start, for en with the supply. At slow, -40 C and 1.14 V
* the VCO current still rises at 3 us, and a run there needs run_us=4.5.
.param run_us=3
.csparam run_end={run_us*1e-6}

* supply ramp from zero in 1 us, generator and VCO on their own sources
vddb vddb 0 pwl(0 0 1u {vdd})
vddv vddv 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vdd})
ven eni 0 pwl(0 0 1u {early*vdd} 1.5u {early*vdd} 1.505u {vdd})
xben en eni vddl 0 sg13g2_buf_1

* band code
vb5 b5 0 pwl(0 0 1u {vdd*(floor(code/32)-2*floor(code/64))})
vb4 b4 0 pwl(0 0 1u {vdd*(floor(code/16)-2*floor(code/32))})
vb3 b3 0 pwl(0 0 1u {vdd*(floor(code/8)-2*floor(code/16))})
vb2 b2 0 pwl(0 0 1u {vdd*(floor(code/4)-2*floor(code/8))})
vb1 b1 0 pwl(0 0 1u {vdd*(floor(code/2)-2*floor(code/4))})
vb0 b0 0 pwl(0 0 1u {vdd*(code-2*floor(code/2))})

* vtune through about the filter's output network
vtsrc tunei 0 0.6
xrtune tunei vtune 0 rppd w=0.5u l=2u
xctune vtune 0 cap_cmim w=11.3u l=11.3u

* bias generator, diode loads on the outputs that feed other blocks
xbias en ibias_vco ibias_div ibias_buf ibias_mmd ibias_cp vhalf vfix vpre vddb 0 bias_gen
xlbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=25u ng=5 l=1u
xlmmd ibias_mmd ibias_mmd 0 0 sg13_lv_nmos w=25u ng=5 l=1u
xlcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=25u ng=5 l=1u
cw_ibias_vco ibias_vco 0 30f
cw_ibias_div ibias_div 0 30f
cw_vfix vfix 0 30f
cw_vhalf vhalf 0 30f
cw_vpre vpre 0 30f

* oscillator and its divide-by-2 load
vm_vco ivco ibias_vco 0
xvco outp outn vtune vfix vhalf b5 b4 b3 b2 b1 b0 ivco en vddv 0 vco
vm_div ibias_div idiv 0
xdiv outp outn divp divn idiv vddl 0 div2_cml
cw_divp divp 0 20f
cw_divn divn 0 20f

* Transient analysis has no noise, and the symmetric tank would stay at rest. A 1 uA
* tone near the tank frequency stands in for it, switched on at 0.6 us or at the late
* en edge, before the core can oscillate. The start times moved by under 3 ns with a
* 10 nA tone from time zero.
iseed outp outn sin(0 1u 7.5g {0.6u + (1 - early)*0.905u})

* probes, each through 2 ns: mean of |v(outp)-v(outn)| and the VCO supply current
bdet det 0 v=abs(v(outp)-v(outn))
rdet det env 1k
cdet env 0 2p
bsup sup 0 v=-i(vddv)
rsup sup isup 1k
csup isup 0 2p

* Plain trapezoidal steps, because xmu=0.4 lowered the tank amplitude by 5% even at 2.5 ps
.options method=trap klu

.control
set num_threads=1
save v(outp) v(outn) v(env) v(isup) i(vm_vco) i(vm_div)

* The 0.2 ns step limit applies only before the tone. From then on the error control
* keeps steps near 6 ps, and a run at 2.5 ps gave start times within 12 ns and an
* amplitude within 0.3% of these. Without the tone, 1 ns steps held the tank at rest
* until 1.65 us at typical.
let tseed = 0.6e-6 + late*0.905e-6
let ten = late*1.505e-6
let tstop = run_end + late*0.8e-6
tran 200p $&tstop 0 200p

let broken = 0
let last = length(time) - 1
let tlast = time[last]
if tlast lt tstop*0.999
  echo "error: the transient stopped at $&tlast s"
  let broken = 1
end

* final values over the last 20 ns
let tend = tstop - 20e-9
let envf = -1
let isupf = -1
let vhi = -1
let vlo = 1
let ibv = -1
let ibd = -1
meas tran envf avg v(env) from=$&tend to=$&tstop
meas tran isupf avg v(isup) from=$&tend to=$&tstop
let vd = v(outp) - v(outn)
meas tran vhi max vd from=$&tend to=$&tstop
meas tran vlo min vd from=$&tend to=$&tstop
meas tran ibv avg i(vm_vco) from=$&tend to=$&tstop
meas tran ibd avg i(vm_div) from=$&tend to=$&tstop
if envf lt 0 or isupf lt 0 or vhi lt vlo or ibv lt 0 or ibd lt 0
  echo "error: final values not measured"
  let broken = 1
end
let amp = (vhi - vlo)/2
let stopped = 0
if amp lt 0.2
  let stopped = 1
end
let stuck = 0
if ibv lt 50e-6 or ibd lt 50e-6
  let stuck = 1
end

* still settling at the end of the run
let tback = tend - 300e-9
let tback_end = tstop - 300e-9
let envb = -1
let isupb = -1
meas tran envb avg v(env) from=$&tback to=$&tback_end
meas tran isupb avg v(isup) from=$&tback to=$&tback_end
if envb lt 0 or isupb lt 0
  echo "error: drift not measured"
  let broken = 1
else
  if abs(isupf/isupb - 1) gt 0.003 or abs(envf/envb - 1) gt 0.01
    echo "error: the VCO still settles at the end of the run, so give a larger run_us"
    let broken = 1
  end
end

* last exit from the 5% and 1% bands
let renv = abs(v(env)/max(envf, 1e-3) - 1)
let rsup = abs(v(isup)/max(isupf, 1e-6) - 1)
let tamp = -1
let tcur = -1
let tgrow = -1
meas tran tamp when renv=0.05 cross=last from=$&tseed to=$&tend
meas tran tcur when rsup=0.01 cross=last from=$&tseed to=$&tend
meas tran tgrow when v(env)=0.02 rise=1 from=$&tseed to=$&tend
let start = -1
let settle = -1
if tamp lt 0 or tcur lt 0
  echo "error: settling times not measured"
  let broken = 1
else
  let start = (tamp - ten)*1e6
  let settle = (tcur - ten)*1e6
end

* The tone must not set the start. A core that could already oscillate would
* grow from it within a few nanoseconds.
if tgrow gt 0 and tgrow lt tseed + 50e-9
  echo "error: the tank grew as soon as the tone came on, so the start time is the tone's"
  let broken = 1
end

let current = isupf*1e3
let ibv_ua = ibv*1e6
let ibd_ua = ibd*1e6
if late eq 0
  echo "vco_start_after_supply_us = $&start"
  echo "vco_current_after_supply_us = $&settle"
else
  echo "vco_start_after_en_us = $&start"
  echo "vco_current_after_en_us = $&settle"
end
echo "vco_amplitude_v = $&amp"
echo "vco_current_ma = $&current"
echo "ibias_vco_ua = $&ibv_ua"
echo "ibias_div_ua = $&ibd_ua"
echo "vco_stopped = $&stopped"
echo "zero_state = $&stuck"
echo "measure_failed = $&broken"
.endc
.end
