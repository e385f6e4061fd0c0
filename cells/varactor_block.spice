* Self-controlled varactor block, three cells on one switched control node
.subckt varactor_block outp outn vtune vfix vhalf sel vdd vss wv=4u ng=4 cbw=5u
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
cw_ctrl ctrl vss 2f  ; 30 um to the six varactors

* cell biased at vdd
xcb1p outp g1p cap_cmim w={cbw} l={cbw}  ; 1.25 times the varactor maximum
xv1p ctrl g1p ctrl vss sg13_lv_nmos w={wv} l=0.3u ng={ng} rfmode=1  ; 0.3 um for Q, the block size sets K_VCO
xr1p g1p vdd vss rhigh w=0.5u l=10u  ; 30 kohm, sets a 1.5 ns bias time constant
xcb1n outn g1n cap_cmim w={cbw} l={cbw}  ; as xcb1p
xv1n ctrl g1n ctrl vss sg13_lv_nmos w={wv} l=0.3u ng={ng} rfmode=1  ; as xv1p
xr1n g1n vdd vss rhigh w=0.5u l=10u  ; as xr1p
cw_g1p g1p vss 0.2f  ; 5 um from the bias capacitor to the gate
cw_g1n g1n vss 0.2f  ; as cw_g1p

* cell biased at vhalf
xcb2p outp g2p cap_cmim w={cbw} l={cbw}  ; as xcb1p
xv2p ctrl g2p ctrl vss sg13_lv_nmos w={wv} l=0.3u ng={ng} rfmode=1  ; as xv1p
xr2p g2p vhalf vss rhigh w=0.5u l=10u  ; as xr1p
xcb2n outn g2n cap_cmim w={cbw} l={cbw}  ; as xcb1p
xv2n ctrl g2n ctrl vss sg13_lv_nmos w={wv} l=0.3u ng={ng} rfmode=1  ; as xv1p
xr2n g2n vhalf vss rhigh w=0.5u l=10u  ; as xr1p
cw_g2p g2p vss 0.2f  ; as cw_g1p
cw_g2n g2n vss 0.2f  ; as cw_g1p

* cell biased at vss
xcb3p outp g3p cap_cmim w={cbw} l={cbw}  ; as xcb1p
xv3p ctrl g3p ctrl vss sg13_lv_nmos w={wv} l=0.3u ng={ng} rfmode=1  ; as xv1p
xr3p g3p vss vss rhigh w=0.5u l=10u  ; as xr1p
xcb3n outn g3n cap_cmim w={cbw} l={cbw}  ; as xcb1p
xv3n ctrl g3n ctrl vss sg13_lv_nmos w={wv} l=0.3u ng={ng} rfmode=1  ; as xv1p
xr3n g3n vss vss rhigh w=0.5u l=10u  ; as xr1p
cw_g3p g3p vss 0.2f  ; as cw_g1p
cw_g3n g3n vss 0.2f  ; as cw_g1p
.ends varactor_block
