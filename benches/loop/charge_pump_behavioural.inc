* Behavioural charge pump with an offset current that sinks from the output

.subckt charge_pump_behavioural up upb dn dnb out ibias vdd vss icp=0.8m offset=0.1 headroom=0.1

* Switch fractions follow the differential drive, so the charge is Icp times the
* width at the 50% points. Each source fades out within headroom of its rail.
bsource vdd out i = {icp} * max(0, min(1, 0.5 + v(up, upb) / (2 * v(vdd, vss))))
+ * max(0, min(1, v(vdd, out) / {headroom}))
bsink out vss i = {icp} * max(0, min(1, 0.5 + v(dn, dnb) / (2 * v(vdd, vss))))
+ * max(0, min(1, v(out, vss) / {headroom}))
boffset out vss i = {offset * icp} * max(0, min(1, v(out, vss) / {headroom}))

* Bias input, about a diode-connected device at 100 uA
rbias ibias vss 5k

.ends charge_pump_behavioural
