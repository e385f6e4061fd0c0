* Bandgap bias generator with current and voltage outputs
.subckt bias_gen en ibias_vco ibias_div ibias_buf ibias_mmd ibias_cp ibias_mon vhalf vfix vpre vdd vss

* vfix is fixtap times 0.8 V. Move the tap here when the varactor hold point changes.
.param fixtap=0.772

* enable
xoff vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ; pulls every mirror off while en is low
xoffb nbo en vdd vdd sg13_lv_pmos w=1u l=0.13u ; keeps the vpre output device off too

* Core, I = (Vbe + (R1/R0) Ut ln 8) / R1, about 1.08 V over R1, 10 uA per unit.
* R1/R0 is set for a flat I*R from -40 to 125 C. Self-heating is off in the
* bipolars: it is under 0.1 K at these currents, and its thermal node stopped
* the start-up transient at ff, 125 C and 1.14 V.
xm1 na vbp vdd vdd sg13_lv_pmos w=4u l=2u ; 10 uA unit, long for mirror accuracy
xm2 nb vbp vdd vdd sg13_lv_pmos w=4u l=2u ; as xm1
xm3 nbias vbp vdd vdd sg13_lv_pmos w=4u l=2u ; as xm1, feeds the NMOS bias
xq1 na na vss vss npn13G2 Nx=1 selft=0 ; unit emitter
xr0 nb nq2 vss rppd w=1u l=62u ; R0 16 kOhm, sets the PTAT share
xq2 nq2 nq2 vss vss npn13G2 Nx=1 m=8 selft=0 ; 8 units around xq1
xr1a na vss vss rppd w=1u l=418u ; R1 108 kOhm, sets the CTAT share and I
xr1b nb vss vss rppd w=1u l=418u ; as xr1a
xcbp vdd vbp cap_cmim w=36.5u l=36.5u ; 2 pF, dominant pole of the core loop

cw_vbp vbp vss 20f ; to ten mirrors, about 80 um
cw_na na vss 3f ; core, about 12 um
cw_nb nb vss 3f ; core, about 12 um

* core amplifier, NMOS inputs at Vbe
xbn nbias nbias vss vss sg13_lv_nmos w=2u l=2u ; 10 uA diode for the tails
xat nt nbias vss vss sg13_lv_nmos w=2u l=2u ; 10 uA tail
xa1 nd nb nt vss sg13_lv_nmos w=8u l=2u ; long pair, small offset against the 54 mV of dVbe
xa2 vbp na nt vss sg13_lv_nmos w=8u l=2u ; as xa1
xal1 nd nd vdd vdd sg13_lv_pmos w=2u l=2u ; same current density as xm1, so nd sits at vbp
xal2 vbp nd vdd vdd sg13_lv_pmos w=2u l=2u ; as xal1

* Start-up. The sense transistor matches xq1 and its collector sits on a PMOS
* diode, so it stays out of saturation. With the collector pulled down to a few mV
* it had been in hard saturation, and the closed-loop run stopped there with
* "timestep too small". Until four times the current of xq1 exceeds the weak
* pull-down, ns is low and xsn pulls vbp down so that the core conducts.
xsq nsc na vss vss npn13G2 Nx=1 selft=0 ; same size as xq1
xsd nsc nsc vdd vdd sg13_lv_pmos w=2u ng=2 l=2u ; diode load, collector at 0.45 to 0.7 V
xsm ns nsc vdd vdd sg13_lv_pmos w=8u ng=8 l=2u ; four times xsd
xsp ns en vss vss sg13_lv_nmos w=0.5u l=40u ; weak pull-down, 1 to 3 uA over the corners
xsc ns en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds start-up off while disabled
xsi nsg ns vdd vss sg13g2_inv_1 ; full-swing gate, so xsn is off in normal operation
xsn vbp nsg vss vss sg13_lv_nmos w=0.5u l=2u ; overrides the amplifier at start, weak so that vbp does not undershoot far
cw_ns ns vss 2f ; local
cw_nsc nsc vss 2f ; local

* current outputs
xodiv ibias_div vbp vdd vdd sg13_lv_pmos w=40u ng=10 l=2u ; 10 units, 100 uA
xobuf ibias_buf vbp vdd vdd sg13_lv_pmos w=40u ng=10 l=2u ; 10 units, 100 uA
xommd ibias_mmd vbp vdd vdd sg13_lv_pmos w=40u ng=10 l=2u ; 10 units, 100 uA
xocp ibias_cp vbp vdd vdd sg13_lv_pmos w=40u ng=10 l=2u ; 10 units, 100 uA
* VCO current, 100 uA at 25 C rising 20% from -40 to 125 C. A hot core with the
* same current swings less and runs fast, so a third of its bias is PTAT.
xvp nvco vbp vdd vdd sg13_lv_pmos w=2.3u l=2u ; flat share, 5.9 uA
xpq npt nq2 vss vss npn13G2 Nx=1 m=8 selft=0 ; same area and Vbe as xq2, copies its dVbe/R0 current
xpd npt npt vdd vdd sg13_lv_pmos w=2u l=2u ; 3.6 uA diode, holds the xpq collector near 0.6 V
xpm nvco npt vdd vdd sg13_lv_pmos w=2.4u l=2u ; PTAT share, 4.3 uA at 25 C
xvd nvco nvco vss vss sg13_lv_nmos w=2u l=2u ; 10 uA diode
xvo ibias_vco nvco vss vss sg13_lv_nmos w=20u ng=10 l=2u ; 10 x xvd, sinks 100 uA
* vtune monitor current, V/R without the PTAT share, so its thresholds hold over the corners
xomon ibias_mon nbias vss vss sg13_lv_nmos w=2u l=2u ; as xbn, sinks 10 uA
cw_npt npt vss 2f ; local

* vfix tap on a 0.8 V string
xfp nfix vbp vdd vdd sg13_lv_pmos w=4u l=2u ; one unit, 10 uA
xfh nfix vfix vss rppd w=1u l={(1-fixtap)*308.6u} ; upper part of 80 kOhm
xfl vfix vss vss rppd w=1u l={fixtap*308.6u} ; lower part, vfix = fixtap x 0.8 V
xfc vfix vss cap_cmim w=25.8u l=25.8u ; 1 pF against switching of the varactor blocks
cw_vfix vfix vss 10f ; to the VCO, about 40 um

* vpre reference and buffer
xpp npref vbp vdd vdd sg13_lv_pmos w=4u l=2u ; one unit, 10 uA
xpr npref vss vss rppd w=1u l=234.4u ; 60.8 kOhm, 0.6 V at the buffer output
xbt nbt nbias vss vss sg13_lv_nmos w=2u l=2u ; 10 uA tail
xb1 nbd vpre nbt vss sg13_lv_nmos w=8u l=2u ; inputs at 0.6 V
xb2 nbo npref nbt vss sg13_lv_nmos w=8u l=2u ; as xb1
xbl1 nbd nbd vdd vdd sg13_lv_pmos w=8u l=2u ; mirror load
xbl2 nbo nbd vdd vdd sg13_lv_pmos w=8u l=2u ; as xbl1
xbo vpre nbo vdd vdd sg13_lv_pmos w=40u ng=4 l=0.5u ; sources the precharge and the pump's 80 uA offset
xbs vpre nbias vss vss sg13_lv_nmos w=4u l=2u ; 20 uA class-A sink
xbc vpre nbo cap_cmim w=51.6u l=51.6u ; 4 pF Miller, 40 deg margin with the filter attached
xbd vpre vss cap_cmim w=57.7u l=57.7u ; 5 pF at the output
cw_vpre vpre vss 10f ; to the filter, about 40 um

* vhalf, no DC load
xh1 vdd vhalf vss rhigh w=0.5u l=50u ; 160 kOhm, 3.7 uA
xh2 vhalf nhf vss rhigh w=0.5u l=50u ; as xh1
xhf nhf en vss vss sg13_lv_nmos w=2u l=0.13u ; footer, under 1 mV of error
xhc vhalf vss cap_cmim w=25.8u l=25.8u ; 1 pF against coupling from the tank
cw_vhalf vhalf vss 10f ; to the VCO, about 40 um
.ends bias_gen
