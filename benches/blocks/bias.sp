* Bias generator start-up, final values and vtune precharge
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias_gen.spice
.include cells/charge_pump.spice
.include cells/loop_filter.spice

* enable with the supply (early=1) or after it, then precharge at 5 us
.param early=0

* supply ramp from zero in 1 us, generator on its own source
vddb vddb 0 pwl(0 0 1u {vdd})
vddp vddp 0 pwl(0 0 1u {vdd})
ven eni 0 pwl(0 0 1u {early*vdd} 1.5u {early*vdd} 1.505u {vdd})
xben en eni vddp 0 sg13g2_buf_1
vpr pri 0 pwl(0 0 5u 0 5.005u {vdd})
xbpr pre pri vddp 0 sg13g2_buf_1

* loads: the pump, diode inputs of the other blocks and the monitor, the filter on vpre
vm_div ibias_div ndiv 0
xldiv ndiv ndiv 0 0 sg13_lv_nmos w=25u ng=5 l=1u
vm_buf ibias_buf nbuf 0
xlbuf nbuf nbuf 0 0 sg13_lv_nmos w=25u ng=5 l=1u
vm_mmd ibias_mmd nmmd 0
xlmmd nmmd nmmd 0 0 sg13_lv_nmos w=25u ng=5 l=1u
vm_vco nvco ibias_vco 0
xlvco nvco nvco vddp vddp sg13_lv_pmos w=20u ng=4 l=0.5u
vm_mon nmon ibias_mon 0
xlmon nmon nmon vddp vddp sg13_lv_pmos w=2u l=2u
vz zi 0 0
xdup up zi vddp 0 sg13g2_buf_8
xdupb upb zi vddp 0 sg13g2_inv_4
xddn dn zi vddp 0 sg13g2_buf_8
xddnb dnb zi vddp 0 sg13g2_inv_2
xpump up upb dn dnb pump ibias_cp vddp 0 charge_pump
xfilt pump vtune vpre pre 0 loop_filter
cvco vtune 0 60f

xbias en ibias_vco ibias_div ibias_buf ibias_mmd ibias_cp ibias_mon vhalf vfix vpre vddb 0 bias_gen

* Trapezoidal steps ring by about 1% on the diode-load currents at -40 C
* and spoil the 1% settling test, so a little damping is added.
.options method=trap xmu=0.4
.tran 1n 8u 0 1n

.control
set num_threads=1
let worst = 0
let stuck = 0
foreach e 0 1
  alterparam early=$e
  reset
  run

  * final values just before the precharge
  meas tran idiv find i(vm_div) at=4.9u
  meas tran ibuf find i(vm_buf) at=4.9u
  meas tran immd find i(vm_mmd) at=4.9u
  meas tran ivco find i(vm_vco) at=4.9u
  meas tran imon find i(vm_mon) at=4.9u
  meas tran vcp find v(ibias_cp) at=4.9u
  meas tran vh find v(vhalf) at=4.9u
  meas tran vf find v(vfix) at=4.9u
  meas tran vp find v(vpre) at=4.9u

  * last exit from a 1% band, after the enable edge
  let ten = 1.505e-6 - $e*1.505e-6
  let r1 = abs(i(vm_div)/idiv - 1)
  let r2 = abs(i(vm_buf)/ibuf - 1)
  let r3 = abs(i(vm_mmd)/immd - 1)
  let r4 = abs(i(vm_vco)/ivco - 1)
  let r5 = abs(v(ibias_cp)/vcp - 1)
  let r6 = abs(v(vhalf)/vh - 1)
  let r7 = abs(v(vfix)/vf - 1)
  let r8 = abs(v(vpre)/vp - 1)
  let r9 = abs(i(vm_mon)/imon - 1)
  let rall = max(max(max(max(r1, r2), max(r3, r4)), max(max(r5, r6), max(r7, r8))), r9)
  meas tran tset when rall=0.01 cross=last from=0.1u to=4.9u
  let settle = (tset - ten)*1e6
  let worst = max(worst, settle)

  * a start that never leaves zero current
  if idiv lt 50e-6
    let stuck = 1
  end
  if ivco lt 50e-6
    let stuck = 1
  end

  * precharge of vtune from zero
  meas tran vt find v(vtune) at=7.9u
  let rt = abs(v(vtune)/vt - 1)
  meas tran tpre when rt=0.01 cross=last from=5.005u to=7.9u
  let pre_us = (tpre - 5.005e-6)*1e6
  let ib = -i(vddb)
  meas tran isup avg ib from=4u to=4.9u
  if $e eq 0
    meas tran ioff avg ib from=1.2u to=1.4u
    let x = ioff*1e6
    echo "supply_disabled_ua = $&x"
    echo "settle_after_en_us = $&settle"
    let x = idiv*1e6
    echo "ibias_div_ua = $&x"
    let x = ibuf*1e6
    echo "ibias_buf_ua = $&x"
    let x = immd*1e6
    echo "ibias_mmd_ua = $&x"
    let x = ivco*1e6
    echo "ibias_vco_ua = $&x"
    let x = imon*1e6
    echo "ibias_mon_ua = $&x"
    echo "ibias_cp_pin_v = $&vcp"
    echo "vhalf_v = $&vh"
    echo "vfix_v = $&vf"
    echo "vpre_v = $&vp"
    let x = isup*1e6
    echo "supply_ua = $&x"
    echo "precharge_us = $&pre_us"
    echo "vtune_precharged_v = $&vt"
  else
    echo "settle_en_with_supply_us = $&settle"
  end
end
echo "settle_max_us = $&worst"
echo "zero_state = $&stuck"
.endc
.end
