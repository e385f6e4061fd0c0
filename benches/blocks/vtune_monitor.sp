vtune monitor testbench: thresholds on a slow vtune ramp, then a reference-rate sawtooth across each threshold
.include ../../cells/vtune_monitor.spice

.csparam supply={vdd}

* Bias generator stand-in: 10 uA of V_BG over rppd, like the generator's own currents, so the
* current follows the resistor corner. It is sunk from ibias through 300 um of bias line.
vbgref bgref 0 dc 1.08
xrbg bgref bgsense 0 rppd w=1u l=418u
vbgsense bgsense 0 dc 0
fbias ibias_line 0 vbgsense 1
xrline ibias_line ibias 0 rppd w=1u l=4u
cw_ibias_line ibias_line 0 15f
cw_ibias ibias 0 15f

* supplies, the monitor on its own source
vdd vdd 0 {vdd}
vmon vdd_monitor 0 {vdd}

* vtune through the filter's R3 and C3
* The first run ramps vtune at 5 mV/us through each threshold, so the monitor's 100 ns input
* filter lags by about 0.5 mV. The second puts a 150 MHz sawtooth of about 60 mV on vtune,
* the most that settling runs show from the pump's offset current, while the mean crosses the
* upper and then the lower threshold. The sawtooth is applied ahead of R3, so it is 0.6 V there.
.param stage=0
vramp ramp 0 pwl(0 {0.1*(1-stage)} 2u {0.3*(1-stage)} 22u {0.4*(1-stage)} 26u {0.8*(1-stage)}
+ 46u {0.9*(1-stage)} 48u {1.1*(1-stage)} 49u {1.1*(1-stage)} 51u {0.9*(1-stage)} 71u {0.8*(1-stage)}
+ 75u {0.4*(1-stage)} 95u {0.3*(1-stage)} 97u {0.1*(1-stage)})
vmean mean ramp pwl(0 {0.52*stage} 2.5u {0.58*stage} 3u {0.08*stage} 5.5u {0.02*stage})
vsaw saw mean pulse(0 {0.6*stage} 0 6.567n 0.1n 0 6.6667n)
xrsource saw vtune 0 rppd w=1u l=134.2u
xcsource vtune 0 cap_cmim w=13u l=13u
cw_vtune vtune 0 10f

xmon vtune hi lo ibias vdd_monitor 0 vtune_monitor

* logic inputs, each a synchroniser flop
xsynchi hiq hiqn clk hi vdd vdd 0 sg13g2_dfrbp_1
xsynclo loq loqn clk lo vdd vdd 0 sg13g2_dfrbp_1
vclk clk 0 0
cw_hi hi 0 10f
cw_lo lo 0 10f

.control
set num_threads=1
option method=trap
let half = supply/2

* thresholds
tran 10n 97u 0 20n
meas tran high_trip_v find v(vtune) when v(hi)=$&half rise=1
meas tran high_release_v find v(vtune) when v(hi)=$&half fall=1
meas tran low_release_v find v(vtune) when v(lo)=$&half fall=1
meas tran low_trip_v find v(vtune) when v(lo)=$&half rise=1
let hysteresis_high = (high_trip_v - high_release_v)*1000
let hysteresis_low = (low_release_v - low_trip_v)*1000
echo "hysteresis_high_mv = $&hysteresis_high"
echo "hysteresis_low_mv = $&hysteresis_low"
meas tran monitor_supply avg i(vmon) from=1u to=96u
let current_ua = -monitor_supply*1e6
echo "current_ua = $&current_ua"

* Output edges, 0 to 1 or 1 to 0, of both outputs in the current run
define edge_count(a, b) floor(mean(a ne b)*length(a) + 0.5)
let points = length(time)
let last = points - 1
let before = points - 2
let hi_level = v(hi) gt half
let lo_level = v(lo) gt half
let ramp_edges = edge_count(hi_level[1,$&last], hi_level[0,$&before]) + edge_count(lo_level[1,$&last], lo_level[0,$&before])
echo "ramp_edges = $&ramp_edges"
set ramp_count = $&ramp_edges

* sawtooth
alterparam stage=1
reset
tran 0.5n 5.5u 0 0.5n
let points = length(time)
let last = points - 1
let before = points - 2
let hi_level = v(hi) gt half
let lo_level = v(lo) gt half
meas tran sawtooth_low min v(vtune) from=1u to=1.1u
meas tran sawtooth_high max v(vtune) from=1u to=1.1u
let sawtooth_mv = (sawtooth_high - sawtooth_low)*1000
echo "sawtooth_on_vtune_mv = $&sawtooth_mv"
let sawtooth_edges = edge_count(hi_level[1,$&last], hi_level[0,$&before]) + edge_count(lo_level[1,$&last], lo_level[0,$&before])
echo "sawtooth_edges = $&sawtooth_edges"

* four edges on the ramp, three with the sawtooth
let extra = $ramp_count - 4 + sawtooth_edges - 3
echo "extra_edges = $&extra"
.endc
.end
