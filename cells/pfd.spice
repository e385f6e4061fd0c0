* Phase-frequency detector on kit flip-flops
.subckt pfd ref div hold up upb dn dnb vdd vss

* Both flip-flops start cleared. Without this hint the operating-point search
* wanders between latch states and failed at slow and fast in the detector bench.
.nodeset v(qup)=0 v(qdn)=0

* detector flip-flops, D held high
xtie high vdd vss sg13g2_tiehi ; one tie cell for both D pins
xup qup qupb ref high rstb vdd vss sg13g2_dfrbp_1 ; smallest kit flip-flop with reset
xdn qdn qdnb div high rstb vdd vss sg13g2_dfrbp_1 ; matches xup

* Reset goes through a delay cell so that both pump currents are fully on
* before it lands (about 0.5 ns of overlap at typical), which removes the dead zone.
* The AND-OR-invert takes the place of a nand, so hold clears both flip-flops
* with no extra stage in the reset path.
xboth both_n qup qdn hold vdd vss sg13g2_a21oi_1 ; light load on Q, hold on the single input
xdly rstb both_n vdd vss sg13g2_dlygate4sd1_1 ; shortest kit delay cell

* Outputs from Q only, so the complement has one stage less. A larger inverter on
* the PMOS switch gates keeps each complement crossing within 25 ps of its true one.
xupo up qup vdd vss sg13g2_buf_8 ; fast true output
xupbo upb qup vdd vss sg13g2_inv_4 ; drives the 64 um PMOS switch gates
xdno dn qdn vdd vss sg13g2_buf_8 ; as xupo
xdnbo dnb qdn vdd vss sg13g2_inv_2 ; the NMOS switch gates are lighter

cw_qup qup vss 3f ; flip-flop to nand and drivers, about 12 um
cw_qdn qdn vss 3f ; flip-flop to nand and drivers, about 12 um
cw_both_n both_n vss 1f ; nand to delay cell, abutted
cw_rstb rstb vss 4f ; delay cell to both flip-flops, about 15 um
cw_high high vss 2f ; tie cell to both D pins, about 8 um
.ends pfd
