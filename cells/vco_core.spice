* Complementary cross-coupled VCO core with a filtered PMOS tail
.subckt vco_core outp outn ibias en vdd vss
* tail mirror
xdiode ibias ibias vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4  ; 100 uA from the bias generator
xtail tail tailgate vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4 m=30  ; 3 mA, wide so that it needs only 0.1 V
cw_tail tail vss 5f  ; 60 um strap to both pair sources

* enable
xinv enb en vdd vss sg13g2_inv_1  ; static
xtgn ibias en gateraw vss sg13_lv_nmos w=1u l=0.13u  ; carries no DC current
xtgp ibias enb gateraw vdd sg13_lv_pmos w=1u l=0.13u  ; as xtgn
xoff tailgate en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pulls the tail off when en is low

* tail filter
xrf gateraw tailgate vss rhigh w=0.5u l=17u  ; 50 kohm, 0.7 MHz with xcf and the tail gate
xcf tailgate vdd cap_cmim w=30u l=30u  ; 1.35 pF, to vdd so that the tail follows the supply
xct tail vss cap_cmim w=30u l=30u  ; 1.35 pF, shorts the tail noise near twice the carrier

* cross-coupled pairs
xpp outp outn tail vdd sg13_lv_pmos w=120u l=0.13u ng=40  ; starts at the slow corner with code 0
xpn outn outp tail vdd sg13_lv_pmos w=120u l=0.13u ng=40  ; as xpp
xnp outp outn vss vss sg13_lv_nmos w=40u l=0.18u ng=20  ; 0.18 um has a lower threshold than 0.13 um
xnn outn outp vss vss sg13_lv_nmos w=40u l=0.18u ng=20  ; as xnp
.ends vco_core
