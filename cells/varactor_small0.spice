* Small self-controlled varactor block for codes 0 to 15
.subckt varactor_small0 outp outn vtune vfix vhalf sel vdd vss
* The cells are those of varactor_main with one narrow finger each.

* control switch pair
xinv selb sel vdd vss sg13g2_inv_1  ; static select
xtn1 vtune sel ctrl vss sg13_lv_nmos w=2u l=0.13u  ; passes only the second-harmonic ripple
xtp1 vtune selb ctrl vdd sg13_lv_pmos w=2u l=0.13u  ; as xtn1
xtn2 vfix selb ctrl vss sg13_lv_nmos w=2u l=0.13u  ; as xtn1
xtp2 vfix sel ctrl vdd sg13_lv_pmos w=2u l=0.13u  ; as xtn1

* cell biased at vdd
xcb1p outp g1p cap_cmim w=1.75u l=1.75u  ; 1.52 um before layout; gives back the span lost to the drawn gate's 0.6 fF, and 8 % more for the drawn tank
xv1p ctrl g1p ctrl vss sg13_lv_nmos w=0.37u l=0.3u ng=1 rfmode=1  ; one narrow finger, 0.09 of the quarter-0 varactor (0.34 um before layout)
xr1p g1p vdd vss rhigh w=0.5u l=10u  ; 30 kohm, sets a 1.5 ns bias time constant
xcb1n outn g1n cap_cmim w=1.75u l=1.75u  ; as xcb1p
xv1n ctrl g1n ctrl vss sg13_lv_nmos w=0.37u l=0.3u ng=1 rfmode=1  ; as xv1p
xr1n g1n vdd vss rhigh w=0.5u l=10u  ; as xr1p

* cell biased at vhalf
xcb2p outp g2p cap_cmim w=1.75u l=1.75u  ; as xcb1p
xv2p ctrl g2p ctrl vss sg13_lv_nmos w=0.37u l=0.3u ng=1 rfmode=1  ; as xv1p
xr2p g2p vhalf vss rhigh w=0.5u l=10u  ; as xr1p
xcb2n outn g2n cap_cmim w=1.75u l=1.75u  ; as xcb1p
xv2n ctrl g2n ctrl vss sg13_lv_nmos w=0.37u l=0.3u ng=1 rfmode=1  ; as xv1p
xr2n g2n vhalf vss rhigh w=0.5u l=10u  ; as xr1p

* cell biased at vss
xcb3p outp g3p cap_cmim w=1.75u l=1.75u  ; as xcb1p
xv3p ctrl g3p ctrl vss sg13_lv_nmos w=0.37u l=0.3u ng=1 rfmode=1  ; as xv1p
xr3p g3p vss vss rhigh w=0.5u l=10u  ; as xr1p
xcb3n outn g3n cap_cmim w=1.75u l=1.75u  ; as xcb1p
xv3n ctrl g3n ctrl vss sg13_lv_nmos w=0.37u l=0.3u ng=1 rfmode=1  ; as xv1p
xr3n g3n vss vss rhigh w=0.5u l=10u  ; as xr1p
.ends varactor_small0
