Sawquell behavioural loop at N = 25.9 from a preset vtune with a phase error

* Run in a folder that holds vco_table.inc (vco_table.py), the co-simulation objects
* (build_cosim.sh) and the kit's .spiceinit, as run_behavioural.sh arranges.

.param vdd=1.2
.param fref=150e6
.param band=32
.param vtune_start=0.62

* First reference crossing, 0.5 ns later than lock needs. The first fdiv edge comes at
* 2.952 ns and lock puts ref 0.667 ns ahead of fdiv: 2.952 - 0.667 + 0.5 ns. The
* modulator starts warm, so its start from reset does not move the divider phase.
.param tref_first=2.785n
.param tdiv=1n
.param tbuf=65p
.temp 25

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include vco_table.inc
.include osc_dividers_behavioural.inc
.include mash_cosim.inc
.include pfd_behavioural.inc
.include charge_pump_behavioural.inc
.include loop_filter_behavioural.inc

* Modulator, ratio 25.9, clock to p 350 ps as in the loop bench
.model sawquell_mash_vvp d_cosim simulation="ivlng" delay=350p
+ sim_args=["sawquell_mash111_cosim.vvp" "+ratio=25.9" "+warm=500"]

* Supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 100u
vpre vpre 0 0.6
vprecharge pre 0 0

* Band code
vb5 b5 0 {vdd * (floor(band / 32) - 2 * floor(band / 64))}
vb4 b4 0 {vdd * (floor(band / 16) - 2 * floor(band / 32))}
vb3 b3 0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
vb2 b2 0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vb1 b1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vb0 b0 0 {vdd * (band - 2 * floor(band / 2))}

* Reference, 100 ps edges through 50 Ohm into a kit buffer
* The source starts 90 ps early to allow for its half edge and the buffer.
vreference ref_source 0 pulse(0 {vdd} {tref_first - 90p} 100p 100p {0.5 / fref - 100p} {1 / fref})
rreference ref_source ref_in 50
xreference ref ref_in vdd vss sg13g2_buf_1

* Modulator reset, released before the first divider edge
vreset rst_n 0 pwl(0 0 0.3n 0 0.4n {vdd})

* Loop
xosc vtune b5 b4 b3 b2 b1 b0 p3 p2 p1 p0 fdiv ftap vdd vss osc_dividers_behavioural
+ tdiv={tdiv} tbuf={tbuf} ftap_on=0
xmash fdiv rst_n p3 p2 p1 p0 vdd vss mash_cosim
xpfd ref fdiv up upb dn dnb vdd vss pfd_behavioural
xpump up upb dn dnb pump ibias vdd vss charge_pump_behavioural
xfilter pump vtune vpre pre vss loop_filter_behavioural

* Wire loads, estimated
cw_fdiv fdiv vss 5f
cw_ref ref vss 5f

* Preset vtune 20 mV above lock
.ic v(pump)={vtune_start} v(vtune)={vtune_start} v(xfilter.zero)={vtune_start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 100p 5u
wrdata behavioural.txt v(xosc.core) v(ref) v(fdiv) v(vtune) v(pump) v(up) v(dn)
.endc

.end
