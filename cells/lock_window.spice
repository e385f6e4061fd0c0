* Lock window on the detector outputs, kit cells only
.subckt lock_window up dn hold up_wide dn_wide vdd vss

* Each pulse, delayed by a chain of delay cells, clocks a flip-flop whose D is the
* pulse itself, so the flag is high when the pulse was still high at the end of the
* chain. Every pulse clocks its flop again, and a pulse stuck high sets its flag.
* The flags change about 2 to 4 ns after the pulse starts, asynchronous to the logic,
* which synchronises them.

* clear while the detector is held
xhold_n hold_n hold vdd vss sg13g2_inv_1 ; drives the two reset pins

* up chain
* Seven of the longest kit delay cells set the threshold at 1.33 ns of up-down
* difference at fast, above the largest in lock (1.18 ns), and at 2.64 ns at slow,
* below half a reference period. Six gave 1.09 ns at fast.
xup1 up1 up vdd vss sg13g2_dlygate4sd3_1 ; light load on the detector output
xup2 up2 up1 vdd vss sg13g2_dlygate4sd3_1
xup3 up3 up2 vdd vss sg13g2_dlygate4sd3_1
xup4 up4 up3 vdd vss sg13g2_dlygate4sd3_1
xup5 up5 up4 vdd vss sg13g2_dlygate4sd3_1
xup6 up6 up5 vdd vss sg13g2_dlygate4sd3_1
xup7 up7 up6 vdd vss sg13g2_dlygate4sd3_1
xup_flag up_wide up_wide_n up7 up hold_n vdd vss sg13g2_dfrbp_1 ; smallest kit flip-flop with reset

* down chain, as the up chain
xdn1 dn1 dn vdd vss sg13g2_dlygate4sd3_1
xdn2 dn2 dn1 vdd vss sg13g2_dlygate4sd3_1
xdn3 dn3 dn2 vdd vss sg13g2_dlygate4sd3_1
xdn4 dn4 dn3 vdd vss sg13g2_dlygate4sd3_1
xdn5 dn5 dn4 vdd vss sg13g2_dlygate4sd3_1
xdn6 dn6 dn5 vdd vss sg13g2_dlygate4sd3_1
xdn7 dn7 dn6 vdd vss sg13g2_dlygate4sd3_1
xdn_flag dn_wide dn_wide_n dn7 dn hold_n vdd vss sg13g2_dfrbp_1 ; as xup_flag

cw_up up vss 2f ; input to the first cell and the flop's D, about 8 um
cw_dn dn vss 2f ; as cw_up
cw_up7 up7 vss 2f ; chain to the flop's clock, about 8 um
cw_dn7 dn7 vss 2f ; as cw_up7
cw_hold_n hold_n vss 3f ; to both flops, about 12 um
.ends lock_window
