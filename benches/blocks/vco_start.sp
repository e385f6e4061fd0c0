* VCO start-up from zero supply with the bias generator and the divide-by-2 load
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias_gen.spice
.include cells/coil.spice
.include cells/vco_core.spice
.include cells/cap_bank.spice
.include cells/varactor_block.spice
.include cells/band_decoder.spice
.include cells/div2_cml.spice
.include levels/vco.spice

* enable with the supply (early=1) or 0.5 us after the ramp
.param early=1
.param code=0

* supply ramp from zero in 1 us, generator and VCO on their own sources
vddb vddb 0 pwl(0 0 1u {vdd})
vddv vddv 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vdd})
ven eni 0 pwl(0 0 1u {early*vdd} 1.5u {early*vdd} 1.505u {vdd})
xben en eni vddl 0 sg13g2_buf_1

* band code through kit buffers
vb5 b5i 0 pwl(0 0 1u {vdd*(floor(code/32)-2*floor(code/64))})
vb4 b4i 0 pwl(0 0 1u {vdd*(floor(code/16)-2*floor(code/32))})
vb3 b3i 0 pwl(0 0 1u {vdd*(floor(code/8)-2*floor(code/16))})
vb2 b2i 0 pwl(0 0 1u {vdd*(floor(code/4)-2*floor(code/8))})
vb1 b1i 0 pwl(0 0 1u {vdd*(floor(code/2)-2*floor(code/4))})
vb0 b0i 0 pwl(0 0 1u {vdd*(code-2*floor(code/2))})
xbb5 b5 b5i vddl 0 sg13g2_buf_1
xbb4 b4 b4i vddl 0 sg13g2_buf_1
xbb3 b3 b3i vddl 0 sg13g2_buf_1
xbb2 b2 b2i vddl 0 sg13g2_buf_1
xbb1 b1 b1i vddl 0 sg13g2_buf_1
xbb0 b0 b0i vddl 0 sg13g2_buf_1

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

* The tank is symmetric, so a simulation would hold it at rest. Its thermal noise
* (5.5 pA/rtHz across the 540 ohm tank at Q 11) starts it, as on the chip.
inoise outp outn dc 0 trnoise(1.7u 5p 0 0)

* probes: mean of |v(outp)-v(outn)| and the VCO supply current, each through 2 ns
bdet det 0 v=abs(v(outp)-v(outn))
rdet det env 1k
cdet env 0 2p
bsup sup 0 v=-i(vddv)
rsup sup isup 1k
csup isup 0 2p

.options method=trap xmu=0.4 klu

.control
set num_threads=1
let worst = 0
let stuck = 0
let broken = 0
save v(outp) v(outn) v(env) v(isup) i(vm_vco) i(vm_div)
foreach e 1 0
  alterparam early=$e
  reset

  * 5 ps steps, 27 a cycle: enough for the envelope, not for the frequency
  let tstop = 3u + (1 - $e)*1u
  tran 5p $&tstop 0 5p
  let ten = (1 - $e)*1.505e-6
  let tend = tstop - 20n

  * final values over the last 20 ns
  let envf = -1
  let ivcof = -1
  let vhi = -1
  let vlo = 1
  let ibv = -1
  let ibd = -1
  meas tran envf avg v(env) from=$&tend to=$&tstop
  meas tran ivcof avg v(isup) from=$&tend to=$&tstop
  meas tran vhi max v(outp,outn) from=$&tend to=$&tstop
  meas tran vlo min v(outp,outn) from=$&tend to=$&tstop
  meas tran ibv avg i(vm_vco) from=$&tend to=$&tstop
  meas tran ibd avg i(vm_div) from=$&tend to=$&tstop
  if envf lt 0 or ivcof lt 0 or vhi lt vlo or ibv lt 0 or ibd lt 0
    echo "error: final values not measured, early=$e"
    let broken = 1
  end
  let amp = (vhi - vlo)/2
  if amp lt 0.2
    let stuck = 1
  end
  if ibv lt 50e-6 or ibd lt 50e-6
    let stuck = 1
  end

  * last exit from the 5% and 1% bands
  let renv = abs(v(env)/max(envf, 1e-3) - 1)
  let rsup = abs(v(isup)/max(ivcof, 1e-6) - 1)
  let tamp = -1
  let tcur = -1
  meas tran tamp when renv=0.05 cross=last from=0.1u to=$&tend
  meas tran tcur when rsup=0.01 cross=last from=0.1u to=$&tend
  if tamp lt 0 or tcur lt 0
    echo "error: settling not measured, early=$e"
    let broken = 1
    let start = -1
    let current = -1
  else
    let start = (tamp - ten)*1e6
    let current = (tcur - ten)*1e6
    let worst = max(worst, start)
  end

  let ivco_ma = ivcof*1e3
  let ibv_ua = ibv*1e6
  let ibd_ua = ibd*1e6
  if $e eq 1
    echo "vco_start_after_supply_us = $&start"
    echo "vco_current_after_supply_us = $&current"
    echo "vco_amplitude_v = $&amp"
    echo "vco_current_ma = $&ivco_ma"
    echo "ibias_vco_ua = $&ibv_ua"
    echo "ibias_div_ua = $&ibd_ua"
  else
    echo "vco_start_after_en_us = $&start"
    echo "vco_current_after_en_us = $&current"
    echo "vco_amplitude_late_en_v = $&amp"
  end
  destroy all
end
if broken eq 1
  let worst = -1
end
echo "vco_start_max_us = $&worst"
echo "vco_stopped = $&stuck"
echo "measure_failed = $&broken"
.endc
.end
