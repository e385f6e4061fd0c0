* CML clock buffer, pre-amplifier and 2.9 mA driver into the core clock tree
.subckt out_buffer inp inn outp outn ibias vdd vss

* bias
xmdio ibias ibias vss vss sg13_lv_nmos w=4u l=0.18u ng=1  ; unit of both tail mirrors
xmt1 t1 ibias vss vss sg13_lv_nmos w=4u l=0.18u ng=1 m=14  ; 1.4 mA pre-amplifier tail
xmt2 t2 ibias vss vss sg13_lv_nmos w=4u l=0.18u ng=1 m=29  ; 2.9 mA driver tail
cw_t1 t1 vss 2f  ; tail strap
cw_t2 t2 vss 4f  ; tail strap

* pre-amplifier, dc-coupled to the divider
xm1p an inp t1 vss sg13_lv_nmos w=16u l=0.13u ng=4  ; 20 fF on the divider output
xm1n ap inn t1 vss sg13_lv_nmos w=16u l=0.13u ng=4  ; as xm1p
xr1p vdd ap vss rppd w=1u l=2.4u  ; 690 ohm, bandwidth for the driver gates
xr1n vdd an vss rppd w=1u l=2.4u  ; as xr1p
cw_ap ap vss 2f  ; to the coupling caps
cw_an an vss 2f  ; as cw_ap

* Driver gates sit near vdd through ac coupling, so the driver tail keeps its headroom at 1.14 V.
xccp ap gp cap_cmim w=14u l=14u  ; 290 fF, loses 15% to the driver gates
xccn an gn cap_cmim w=14u l=14u  ; as xccp
xrbp gp vbg vss rhigh w=0.5u l=8u  ; 26 kohm gate bias
xrbn gn vbg vss rhigh w=0.5u l=8u  ; as xrbp
xrtop vdd vbg vss rhigh w=0.5u l=1.5u  ; 5.2 kohm, with xrbot sets vbg at 0.92 vdd
xrbot vbg vss vss rhigh w=0.5u l=18.5u  ; 60 kohm
xcbg vbg vss cap_cmim w=10u l=10u  ; 150 fF, holds vbg against the gate kicks
cw_gp gp vss 2f  ; bottom plate and 20 um to the driver
cw_gn gn vss 2f  ; as cw_gp

* driver
xm2p outn gp t2 vss sg13_lv_nmos w=32u l=0.13u ng=8  ; steers 2.9 mA with 0.3 V at the gates
xm2n outp gn t2 vss sg13_lv_nmos w=32u l=0.13u ng=8  ; as xm2p
xr2p vdd outp vss rppd w=4u l=3.2u  ; 225 ohm, 0.65 V at dc, 48 ps with the 200 fF tree
xr2n vdd outn vss rppd w=4u l=3.2u  ; as xr2p
cw_outp outp vss 4f  ; pins to the tree
cw_outn outn vss 4f  ; as cw_outp

.ends out_buffer
