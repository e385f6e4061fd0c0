* CML to CMOS converter, self-biased pair with mirror load
.subckt cml_to_cmos inp inn out vdd vss

* pair with a resistor tail
xmn1 d1 inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2  ; low density, tail near 0.45 V
xmn2 d2 inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2  ; as xmn1
xmp1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; mirror, pole well above 2 GHz
xmp2 d2 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; as xmp1
xrtail tail vss vss rppd w=1u l=3u  ; 840 ohm, about 0.5 mA from the input common mode
cw_d2 d2 vss 1f  ; local

* restore full swing
xi1p mid d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; first inverter
xi1n mid d2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xi1p
xi2p out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  ; drives the first TSPC cell and the counter
xi2n out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; as xi2p
cw_out out vss 5f  ; 50 um to the first TSPC cell

.ends cml_to_cmos
