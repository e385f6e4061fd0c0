* 6-bit switched MIM bank, a set bit removes its capacitors
.subckt cap_bank outp outn b5 b4 b3 b2 b1 b0 vdd vss
* Each bit is 2^k copies of one unit cell (m), so the steps stay exactly binary and the
* frequency stays monotonic across 31/32. A clear bit turns its switch on, so code 0 is
* the lowest frequency. The pull-ups go to the bit itself, which puts the switch nodes at
* 0 V when the switch is on and at VDD when it is off, where its junctions are reverse biased.
* Every unit cap has its top plate on the switch node, so the substrate load of its Metal5
* bottom plate sits on the tank as fixed capacitance and not on the step. The bank has no
* fixed caps, because the drawn bottom plates and bus alone give more than the pre-layout
* bank's code-0 capacitance.

* bit 5
xinv5 g5 b5 vdd vss sg13g2_inv_1  ; static, smallest cell
xcp5 p5 outp cap_cmim w=1.905u l=1.905u m=32  ; top plate on the node, 5.7 fF puts the drawn steps on the design's
xsw5 p5 g5 n5 vss sg13_lv_nmos w=2u l=0.13u m=32  ; 2 um a unit, bank Q of 28 at code 0
xcn5 n5 outn cap_cmim w=1.905u l=1.905u m=32  ; as xcp5
xrp5 p5 b5 vss rhigh w=0.5u l=30u  ; 90 kohm, loads the tank by less than 1%
xrn5 n5 b5 vss rhigh w=0.5u l=30u  ; as xrp5

* bit 4
xinv4 g4 b4 vdd vss sg13g2_inv_1  ; as xinv5
xcp4 p4 outp cap_cmim w=1.905u l=1.905u m=16  ; as xcp5
xsw4 p4 g4 n4 vss sg13_lv_nmos w=2u l=0.13u m=16  ; as xsw5
xcn4 n4 outn cap_cmim w=1.905u l=1.905u m=16  ; as xcp5
xrp4 p4 b4 vss rhigh w=0.5u l=30u  ; as xrp5
xrn4 n4 b4 vss rhigh w=0.5u l=30u  ; as xrp5

* bit 3
xinv3 g3 b3 vdd vss sg13g2_inv_1  ; as xinv5
xcp3 p3 outp cap_cmim w=1.905u l=1.905u m=8  ; as xcp5
xsw3 p3 g3 n3 vss sg13_lv_nmos w=2u l=0.13u m=8  ; as xsw5
xcn3 n3 outn cap_cmim w=1.905u l=1.905u m=8  ; as xcp5
xrp3 p3 b3 vss rhigh w=0.5u l=30u  ; as xrp5
xrn3 n3 b3 vss rhigh w=0.5u l=30u  ; as xrp5

* bit 2
xinv2 g2 b2 vdd vss sg13g2_inv_1  ; as xinv5
xcp2 p2 outp cap_cmim w=1.905u l=1.905u m=4  ; as xcp5
xsw2 p2 g2 n2 vss sg13_lv_nmos w=2u l=0.13u m=4  ; as xsw5
xcn2 n2 outn cap_cmim w=1.905u l=1.905u m=4  ; as xcp5
xrp2 p2 b2 vss rhigh w=0.5u l=30u  ; as xrp5
xrn2 n2 b2 vss rhigh w=0.5u l=30u  ; as xrp5

* bit 1
xinv1 g1 b1 vdd vss sg13g2_inv_1  ; as xinv5
xcp1 p1 outp cap_cmim w=1.905u l=1.905u m=2  ; as xcp5
xsw1 p1 g1 n1 vss sg13_lv_nmos w=2u l=0.13u m=2  ; as xsw5
xcn1 n1 outn cap_cmim w=1.905u l=1.905u m=2  ; as xcp5
xrp1 p1 b1 vss rhigh w=0.5u l=30u  ; as xrp5
xrn1 n1 b1 vss rhigh w=0.5u l=30u  ; as xrp5

* bit 0
xinv0 g0 b0 vdd vss sg13g2_inv_1  ; as xinv5
xcp0 p0 outp cap_cmim w=1.905u l=1.905u m=1  ; as xcp5
xsw0 p0 g0 n0 vss sg13_lv_nmos w=2u l=0.13u m=1  ; as xsw5
xcn0 n0 outn cap_cmim w=1.905u l=1.905u m=1  ; as xcp5
xrp0 p0 b0 vss rhigh w=0.5u l=30u  ; as xrp5
xrn0 n0 b0 vss rhigh w=0.5u l=30u  ; as xrp5
.ends cap_bank
