* Gated six-bit ripple counter on ftap for the band search
.subckt fast_counter clk en q5 q4 q3 q2 q1 q0 carry vdd vss

* clock gate
* The kit gate latches en while clk is low, so an en edge that arrives while clk is high
* waits for the next low phase and gclk never carries a shortened pulse.
xgate gclk_k clk en vdd vss sg13g2_lgcp_1  ; about 6 fF on ftap
xgi1p gclk_n gclk_k vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; the kit gate drives only this pair
xgi1n gclk_n gclk_k vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xgi1p
xgi2p gclk gclk_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  ; four clock gates of the first stage, about 10 fF
xgi2n gclk gclk_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; as xgi2p
cw_gclk_k gclk_k vss 1f  ; local
cw_gclk gclk vss 2f  ; 20 um to the first stage

* first stage, TSPC toggle on gclk
xs1p1 s1u sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; two in series against one pull-down
xs1p2 sx gclk s1u vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; as xs1p1
xs1n sx sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; pulls sx while sb is high
xs2p sy gclk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; precharge
xs2n1 sy sx s2w vss sg13_lv_nmos w=1u l=0.13u ng=1  ; evaluate
xs2n2 s2w gclk vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xs2n1
xs3p sb sy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; output stage
xs3n1 sb sy s3w vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xs3p
xs3n2 s3w gclk vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xs3p
cw_sb sb vss 1f  ; local

* First-stage keeper. sb floats while gclk is low, and the gate holds gclk low for as long
* as the logic reads the count, so a weak inverter pair holds it statically.
xk1p s0 sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; forward, drives the ripple inverter and q0
xk1n s0 sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; as xk1p
xk2p sb s0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1  ; weak, stage 3 overrides it by about 10 times
xk2n sb s0 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1  ; as xk2p
xr0p r0 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; clocks the second bit when q0 falls
xr0n r0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; as xr0p
cw_s0 s0 vss 1f  ; local

* ripple stages, each toggled when the bit below falls
xtie tie_hi vdd vss sg13g2_tiehi
xbit1 n1 nb1 r0 nb1 tie_hi vdd vss sg13g2_dfrbp_1
xbit2 n2 nb2 nb1 nb2 tie_hi vdd vss sg13g2_dfrbp_1
xbit3 n3 nb3 nb2 nb3 tie_hi vdd vss sg13g2_dfrbp_1
xbit4 n4 nb4 nb3 nb4 tie_hi vdd vss sg13g2_dfrbp_1
xbit5 n5 nb5 nb4 nb5 tie_hi vdd vss sg13g2_dfrbp_1
cw_r0 r0 vss 1f  ; local
cw_nb1 nb1 vss 1f  ; local
cw_nb2 nb2 vss 1f  ; local
cw_nb3 nb3 vss 1f  ; local
cw_nb4 nb4 vss 1f  ; local

* outputs to the logic
xout0 q0 s0 vdd vss sg13g2_buf_1
xout1 q1 n1 vdd vss sg13g2_buf_1
xout2 q2 n2 vdd vss sg13g2_buf_1
xout3 q3 n3 vdd vss sg13g2_buf_1
xout4 q4 n4 vdd vss sg13g2_buf_1
xout5 q5 n5 vdd vss sg13g2_buf_1
xoutc carry nb5 vdd vss sg13g2_buf_1
cw_clk clk vss 2f  ; 20 um from the converter output

.ends fast_counter
