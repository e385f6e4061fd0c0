* TSPC 2/3 cell of the MMD, swallows by stretching the high phase of out
.subckt mmd_cell_tspc clk p modin modout out vdd vss

* A flip-flop, first stage gives not d with d = not a or (m and p)
xa1p1 a1u ab vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; three in series against one pull-down
xa1p2 a1v modout a1u vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; as xa1p1
xa1p3 a1v p a1u vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; as xa1p1
xa1p4 ax clk a1v vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; as xa1p1
xa1n1 ax ab vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; pulls ax while a is low
xa1n2 ax modout a1w vss sg13_lv_nmos w=1u l=0.13u ng=1  ; swallow path, m and p
xa1n3 a1w p vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xa1n2
xa2p ay clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; precharge
xa2n1 ay ax a2w vss sg13_lv_nmos w=1u l=0.13u ng=1  ; evaluate
xa2n2 a2w clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xa2n1
xa3p ab ay vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; output stage
xa3n1 ab ay a3w vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xa3p
xa3n2 a3w clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xa3p
xaop out ab vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  ; drives the next clock, about 25 fF
xaon out ab vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; as xaop
cw_ab ab vss 1f  ; local
cw_out out vss 5f  ; 50 um to the next cell

* M flip-flop, first stage gives not d with d = modin and not a
xm1p1 mx modin m1u vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; in series with the clock device
xm1p2 mx ab m1u vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; as xm1p1
xm1p3 m1u clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; as xm1p1
xm1n1 mx modin m1w vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series
xm1n2 m1w ab vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xm1n1
xm2p my clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; precharge
xm2n1 my mx m2w vss sg13_lv_nmos w=1u l=0.13u ng=1  ; evaluate
xm2n2 m2w clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xm2n1
xm3p mb my vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; output stage
xm3n1 mb my m3w vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xm3p
xm3n2 m3w clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xm3p
xmop modout mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; previous cell and the retiming flop
xmon modout mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xmop
cw_modout modout vss 4f  ; 40 um back to the previous cell

.ends mmd_cell_tspc
