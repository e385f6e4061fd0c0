* Charge pump DC currents over the pump node voltage
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias_gen.spice
.include cells/charge_pump.spice

.param upon=0 dnon=0

* supplies, pump on its own source
vddb vddb 0 {vdd}
vddp vddp 0 {vdd}
vddl vddl 0 {vdd}

* bias from the bias generator
ven eni 0 {vdd}
xben en eni vddl 0 sg13g2_buf_1
xbias en ibias_vco ibias_div ibias_buf ibias_mmd ibias_cp ibias_mon vhalf vfix vpre vddb 0 bias_gen
xload_mon ibias_mon ibias_mon vddb vddb sg13_lv_pmos w=2u l=2u
xlvco ibias_vco ibias_vco vddb vddb sg13_lv_pmos w=20u ng=4 l=0.5u
xldiv ibias_div ibias_div 0 0 sg13_lv_nmos w=25u ng=5 l=1u
xlbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=25u ng=5 l=1u
xlmmd ibias_mmd ibias_mmd 0 0 sg13_lv_nmos w=25u ng=5 l=1u

* switch drive from kit cells, as the detector drives them
vup upi 0 {upon*vdd}
vdn dni 0 {dnon*vdd}
xdup up upi vddl 0 sg13g2_buf_8
xdupb upb upi vddl 0 sg13g2_inv_4
xddn dn dni vddl 0 sg13g2_buf_8
xddnb dnb dni vddl 0 sg13g2_inv_2

* pump, node forced by the sweep source
xpump up upb dn dnb out ibias_cp vddp 0 charge_pump
vout out 0 0.6

.control
set num_threads=1

* idle, up, down, both
dc vout 0.15 1.05 0.05
let idle = i(vout)
let supply = -i(vddp)
alterparam upon=1
reset
dc vout 0.15 1.05 0.05
let iu = i(vout)
alterparam upon=0
alterparam dnon=1
reset
dc vout 0.15 1.05 0.05
let id = i(vout)
alterparam upon=1
reset
dc vout 0.15 1.05 0.05
let ib = i(vout)

* currents in uA, positive into the node
let up = 1e6*(dc2.iu - dc1.idle)
let down = 1e6*(dc1.idle - dc3.id)
let offset = -1e6*dc1.idle
let net = 1e6*dc4.ib
let mismatch = 100*(up/down - 1)

* indices 0, 2, 9, 16, 18 are 0.15, 0.25, 0.60, 0.95, 1.05 V
let x = up[0]
echo "up_0v15_ua = $&x"
let x = up[2]
echo "up_0v25_ua = $&x"
let x = up[9]
echo "up_0v60_ua = $&x"
let x = up[16]
echo "up_0v95_ua = $&x"
let x = up[18]
echo "up_1v05_ua = $&x"
let x = down[0]
echo "down_0v15_ua = $&x"
let x = down[2]
echo "down_0v25_ua = $&x"
let x = down[9]
echo "down_0v60_ua = $&x"
let x = down[16]
echo "down_0v95_ua = $&x"
let x = down[18]
echo "down_1v05_ua = $&x"
let x = net[0]
echo "net_0v15_ua = $&x"
let x = net[2]
echo "net_0v25_ua = $&x"
let x = net[9]
echo "net_0v60_ua = $&x"
let x = net[16]
echo "net_0v95_ua = $&x"
let x = net[18]
echo "net_1v05_ua = $&x"
let x = mismatch[0]
echo "mismatch_0v15_pct = $&x"
let x = mismatch[2]
echo "mismatch_0v25_pct = $&x"
let x = mismatch[9]
echo "mismatch_0v60_pct = $&x"
let x = mismatch[16]
echo "mismatch_0v95_pct = $&x"
let x = mismatch[18]
echo "mismatch_1v05_pct = $&x"
let x = offset[0]
echo "offset_0v15_ua = $&x"
let x = offset[9]
echo "offset_0v60_ua = $&x"
let x = offset[18]
echo "offset_1v05_ua = $&x"

* worst over 0.25 to 0.95 V, against the 0.60 V value
let k = 2
let spread = 0
let mis = 0
while k le 16
  let su = abs(up[k]/up[9] - 1)*100
  let sd = abs(down[k]/down[9] - 1)*100
  let spread = max(spread, max(su, sd))
  let mis = max(mis, abs(mismatch[k]))
  let k = k + 1
end
echo "spread_max_pct = $&spread"
echo "mismatch_max_pct = $&mis"

* up lead that cancels the offset at 150 MHz
let lead = offset[9]/(up[9]*150e6)*1e9
echo "lock_up_lead_ns = $&lead"
let isup = 1e6*dc1.supply[9]
echo "supply_idle_ua = $&isup"
.endc
.end
