* Main self-controlled varactor block, follows vtune in every band
.subckt varactor_main outp outn vtune vfix vhalf sel vdd vss
* The varactor gate faces the tank through its bias capacitor and the channel sits on the
* control node, so a higher control voltage lowers the capacitance and raises the frequency.
* Keep the bias capacitor near 1.25 times the largest varactor capacitance (cbw with wv). The
* tank swing then smooths the cells' steps into a nearly even slope, and a larger capacitor
* makes the slope peak near 0.6 V.
* At 1.2 V only the cells at vdd and vhalf turn over between 0.3 and 0.9 V. The cell at vss
* stays below threshold and adds a nearly constant capacitance.

* control switch pair
xinv selb sel vdd vss sg13g2_inv_1  ; static select
xtn1 vtune sel ctrl vss sg13_lv_nmos w=2u l=0.13u  ; passes only the second-harmonic ripple
xtp1 vtune selb ctrl vdd sg13_lv_pmos w=2u l=0.13u  ; as xtn1
xtn2 vfix selb ctrl vss sg13_lv_nmos w=2u l=0.13u  ; as xtn1
xtp2 vfix sel ctrl vdd sg13_lv_pmos w=2u l=0.13u  ; as xtn1

* cell biased at vdd
xcb1p outp g1p cap_cmim w=4.42u l=4.42u  ; 1.25 times the varactor maximum
xv1p ctrl g1p ctrl vss sg13_lv_nmos w=4.88u l=0.3u ng=4 rfmode=1  ; 0.3 um for Q, 0.73 of the quarter-0 varactor, 6 % over the pre-layout 4.6 um for the drawn tank's extra 32 fF
xr1p g1p vdd vss rhigh w=0.5u l=10u  ; 30 kohm, sets a 1.5 ns bias time constant
xcb1n outn g1n cap_cmim w=4.42u l=4.42u  ; as xcb1p
xv1n ctrl g1n ctrl vss sg13_lv_nmos w=4.88u l=0.3u ng=4 rfmode=1  ; as xv1p
xr1n g1n vdd vss rhigh w=0.5u l=10u  ; as xr1p

* cell biased at vhalf
xcb2p outp g2p cap_cmim w=4.42u l=4.42u  ; as xcb1p
xv2p ctrl g2p ctrl vss sg13_lv_nmos w=4.88u l=0.3u ng=4 rfmode=1  ; as xv1p
xr2p g2p vhalf vss rhigh w=0.5u l=10u  ; as xr1p
xcb2n outn g2n cap_cmim w=4.42u l=4.42u  ; as xcb1p
xv2n ctrl g2n ctrl vss sg13_lv_nmos w=4.88u l=0.3u ng=4 rfmode=1  ; as xv1p
xr2n g2n vhalf vss rhigh w=0.5u l=10u  ; as xr1p

* cell biased at vss
xcb3p outp g3p cap_cmim w=4.42u l=4.42u  ; as xcb1p
xv3p ctrl g3p ctrl vss sg13_lv_nmos w=4.88u l=0.3u ng=4 rfmode=1  ; as xv1p
xr3p g3p vss vss rhigh w=0.5u l=10u  ; as xr1p
xcb3n outn g3n cap_cmim w=4.42u l=4.42u  ; as xcb1p
xv3n ctrl g3n ctrl vss sg13_lv_nmos w=4.88u l=0.3u ng=4 rfmode=1  ; as xv1p
xr3n g3n vss vss rhigh w=0.5u l=10u  ; as xr1p
.ends varactor_main
