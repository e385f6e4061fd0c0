* Window comparator on vtune, thresholds from the V/R bias current on rppd
.subckt vtune_monitor vtune hi lo ibias vdd vss

* bias, 10 uA sunk from ibias by the bias generator
* xph has only 0.28 V across it at 1.14 V, so the master's drain is held 0.2 V above its
* gate to give both nearly the same drain voltage and the same current. A second 0.2 V drop
* brings ibias down towards the gate voltage of the generator's NMOS diode, which helps the
* generator's sink copy its current.
xbp bd pg vdd vdd sg13_lv_pmos w=32u l=4u ng=4  ; master, moderate inversion, long against the drain mismatch
xbr bd pg vss rppd w=1u l=77u  ; 20 kohm
xbi pg ibias vss rppd w=1u l=77u  ; 20 kohm
xbc pg vdd cap_cmim w=10u l=10u  ; 150 fF against coupling on the bias line
xpn nb pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2  ; feeds the NMOS diode
xbn nb nb vss vss sg13_lv_nmos w=2u l=2u  ; bias of the upper comparator
cw_pg pg vss 2f  ; local

* vtune filter
* The sawtooth at the reference rate is larger than the hysteresis, so vtune reaches the
* comparators through a low-pass of about 250 ns. The resistor also keeps their kickback off vtune.
* It loads the loop filter's output, so it is high-ohmic. With 30 fF here the monitor deck
* stopped at a trip (time step too small) at slow and fast; 96 fF or more runs.
xrf vtune vtf vss rhigh w=0.5u l=460u  ; about 1.5 Mohm, no DC current
xcf vtf vss cap_cmim w=9u l=9u  ; 120 fF, with the comparators' inputs about 250 ns
cw_vtf vtf vss 2f  ; local

* thresholds
* Each threshold is 10 uA of V_BG/R into rppd, so it holds over the resistor corners. A switch
* shorts the bottom segment of the string while the output is on one side, which sets the
* hysteresis as a resistor ratio.
xph rh pg vdd vdd sg13_lv_pmos w=32u l=4u ng=4  ; 10 uA, as xbp
xrhm rh rhs vss rppd w=1u l=325u  ; 84 kohm, 0.842 V at 10 uA
xrhh rhs vss vss rppd w=1u l=6u  ; 1.6 kohm, 16 mV of hysteresis
xrhs rhs hi_int vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; shorts xrhh while hi is set
xpl rlx pg vdd vdd sg13_lv_pmos w=32u l=4u ng=4  ; as xph
xrlx rlx rl vss rppd w=1u l=194u  ; 50 kohm, gives xpl the drain voltage of xph
xrlm rl rls vss rppd w=1u l=131u  ; 34 kohm, 0.342 V at 10 uA
xrlh rls vss vss rppd w=1u l=6u  ; as xrhh
xrls rls lo_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; shorts xrlh while lo is clear
cw_rh rh vss 2f  ; local
cw_rl rl vss 2f  ; local

* upper comparator, NMOS pair at 0.85 V
xht ht nb vss vss sg13_lv_nmos w=2u l=2u  ; 10 uA tail
xh1 hd vtf ht vss sg13_lv_nmos w=4u l=1u ng=2  ; weak inversion, small offset
xh2 ho rh ht vss sg13_lv_nmos w=4u l=1u ng=2  ; as xh1
xhl1 hd hd vdd vdd sg13_lv_pmos w=2u l=1u  ; mirror load
xhl2 ho hd vdd vdd sg13_lv_pmos w=2u l=1u  ; as xhl1
xh3 hg ho vdd vdd sg13_lv_pmos w=1u l=0.5u  ; second stage, off while vtune is above
xh4 hg nb vss vss sg13_lv_nmos w=1u l=2u  ; 5 uA load
xh5 hi_int hg vdd vdd sg13_lv_pmos w=1u l=0.13u  ; restores full levels
xh6 hi_int hg vss vss sg13_lv_nmos w=0.5u l=0.13u  ; as xh5
xhb hi hi_int vdd vss sg13g2_buf_1

* lower comparator, PMOS pair at 0.35 V
xlt lt pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2  ; 10 uA tail
xl1 ld vtf lt vdd sg13_lv_pmos w=8u l=1u ng=2  ; weak inversion, small offset
xl2 lg1 rl lt vdd sg13_lv_pmos w=8u l=1u ng=2  ; as xl1
xll1 ld ld vss vss sg13_lv_nmos w=1u l=1u  ; mirror load
xll2 lg1 ld vss vss sg13_lv_nmos w=1u l=1u  ; as xll1
xl3 lg lg1 vss vss sg13_lv_nmos w=0.5u l=0.5u  ; second stage, off while vtune is below
xl4 lg pg vdd vdd sg13_lv_pmos w=8u l=2u  ; 5 uA load
xl5 lo_n lg vdd vdd sg13_lv_pmos w=1u l=0.13u  ; restores full levels
xl6 lo_n lg vss vss sg13_lv_nmos w=0.5u l=0.13u  ; as xl5
xlb lo lo_n vdd vss sg13g2_inv_1
cw_lo_n lo_n vss 1f  ; local
cw_hi_int hi_int vss 1f  ; local

.ends vtune_monitor
