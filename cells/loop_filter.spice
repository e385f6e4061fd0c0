* Third-order passive loop filter with vtune precharge
.subckt loop_filter in out vpre pre vss cvco=60f

* The VCO's tuning-input capacitance (cvco, default 60 fF) is part of C3. Override
* it on the instance; the MIM part of C3 shrinks so that the R3 C3 pole stays put.
.param c3total=222f cwout=10f c3side={sqrt((c3total-cvco-cwout)/1.5e-15)*1e-6}

* zero and main pole
xr1 in c1top vss rppd w=1u l=37.3u ; R1 9.7 kOhm, Icp R1 centres the bandwidth on 1.4 MHz
xc1 c1top vss cap_cmim w=57.6u l=57.6u m=16 ; C1 80 pF in 16 units, zero kept where it was
xc2 in vss cap_cmim w=29.4u l=29.4u ; C2 1.3 pF; the pump adds 0.6 pF of its own, which its headroom needs against the sawtooth

* third pole
* The VCO's tuning input at the low bands is about three times cvco, which pulls
* the pole down; R3 is cut so that the margin holds there.
xr3 in out vss rppd w=1u l=110.9u ; R3 28.7 kOhm, pole near 14 MHz with the VCO at code 0
xc3 out vss cap_cmim w={c3side} l={c3side} ; 152 fF with cvco of 60 fF

* Precharge to vpre at both ends of R1. The switch on in also carries the
* pump's 80 uA offset while pre is high, so it is wide to keep that drop near 10 mV.
xpin in pre vpre vss sg13_lv_nmos w=100u l=0.13u ng=20 ; 12 mV drop at 80 uA, slow
xpc1 c1top pre vpre vss sg13_lv_nmos w=20u l=0.13u ng=4 ; C1 within 1% in 0.5 us

cw_in in vss 20f ; pump to filter, about 80 um
cw_c1top c1top vss 15f ; across the C1 array, about 60 um
cw_out out vss {cwout} ; to the VCO tuning input, about 40 um
.ends loop_filter
