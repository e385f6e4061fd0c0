* Behavioural phase-frequency detector, rising edges compared
*
* The detector is built from continuous behavioural sources rather than XSPICE gates,
* because an adc_bridge reports a crossing at the next time point and so adds several
* ps of jitter. Here the solver follows every edge, and the pump charge is the area
* of the state pulses whatever the edge shape.

.subckt pfd_behavioural ref div up upb dn dnb vdd vss treset=150p tedge=50p
+ tset=2p thold=5p tdetect=20p swing=20m

* Input levels, 0 to 1
bref_level ref_level vss v = 0.5 * (1 + tanh((v(ref, vss) - v(vdd, vss) / 2) / {swing}))
bdiv_level div_level vss v = 0.5 * (1 + tanh((v(div, vss) - v(vdd, vss) / 2) / {swing}))

* Rising-edge windows, tdetect long
rref_late ref_level ref_late 20
cref_late ref_late vss {tdetect / 20}
rdiv_late div_level div_late 20
cdiv_late div_late vss {tdetect / 20}

* States
* Each state is set inside its edge window and cleared by reset, and a weak pull to the
* nearer rail holds it at exactly 0 or 1 between edges.
bup_state vss up_state i = 1p * ((v(ref_level, vss) * (1 - v(ref_late, vss)) * (1 - v(up_state, vss))
+ - v(reset, vss) * v(up_state, vss)) / {tset}
+ + (0.5 * (1 + tanh((v(up_state, vss) - 0.5) / 0.05)) - v(up_state, vss)) / {thold})
cup_state up_state vss 1p
.ic v(up_state)=0
rup_state up_state vss 1e12
bdn_state vss dn_state i = 1p * ((v(div_level, vss) * (1 - v(div_late, vss)) * (1 - v(dn_state, vss))
+ - v(reset, vss) * v(dn_state, vss)) / {tset}
+ + (0.5 * (1 + tanh((v(dn_state, vss) - 0.5) / 0.05)) - v(dn_state, vss)) / {thold})
cdn_state dn_state vss 1p
.ic v(dn_state)=0
rdn_state dn_state vss 1e12

* Reset, treset after both states are high
* A timer charges while both states are high and empties once they are low, and the
* reset is a latch set by the timer and cleared when the states and the timer are low.
* Without that hysteresis the reset loop finds a steady point with every state part way.
bboth both vss v = v(up_state, vss) * v(dn_state, vss)
bboth_high both_high vss v = 0.5 * (1 + tanh((v(both, vss) - 0.05) / 0.01))
btimer vss timer i = 1p * (max(v(both, vss) - v(timer, vss), 0) * 0.693147 / {treset}
+ - (1 - v(both_high, vss)) * v(timer, vss) / {tset})
ctimer timer vss 1p
rtimer timer vss 1e12
btimer_high timer_high vss v = 0.5 * (1 + tanh((v(timer, vss) - 0.5) / 0.01))
breset_state vss reset i = 1p * ((v(timer_high, vss) * (1 - v(reset, vss))
+ - (1 - v(both_high, vss)) * (1 - v(timer_high, vss)) * v(reset, vss)) / {tset}
+ + (0.5 * (1 + tanh((v(reset, vss) - 0.5) / 0.05)) - v(reset, vss)) / {thold})
creset reset vss 1p
rreset reset vss 1e12
.ic v(reset)=0 v(timer)=0

* Outputs with tedge 10-90% edges
bup up_drive vss v = v(vdd, vss) * v(up_state, vss)
bupb upb_drive vss v = v(vdd, vss) * (1 - v(up_state, vss))
bdn dn_drive vss v = v(vdd, vss) * v(dn_state, vss)
bdnb dnb_drive vss v = v(vdd, vss) * (1 - v(dn_state, vss))
rup up_drive up 100
cup up vss {tedge / (2.2 * 100)}
rupb upb_drive upb 100
cupb upb vss {tedge / (2.2 * 100)}
rdn dn_drive dn 100
cdn dn vss {tedge / (2.2 * 100)}
rdnb dnb_drive dnb 100
cdnb dnb vss {tedge / (2.2 * 100)}

.ends pfd_behavioural
