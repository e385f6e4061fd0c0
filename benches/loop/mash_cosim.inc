* MASH 1-1-1 in Icarus through d_cosim, clocked by fdiv, driving p through kit buffers
*
* The deck defines the modulator model with its ratio, for example
*   .model sawquell_mash_vvp d_cosim simulation="ivlng" delay=350p
*   + sim_args=["sawquell_mash111_cosim.vvp" "+ratio=25.9"]
* where delay is the clock-to-output delay of the p register, and runs ngspice in a
* folder that holds the .vvp built by build_cosim.sh. Only one Icarus instance can
* run in an ngspice process.

.subckt mash_cosim fdiv rst_n p3 p2 p1 p0 vdd vss tedge=50p

ainputs [%vd(fdiv vss) %vd(rst_n vss)] [fdiv_d rst_n_d] mash_in
.model mash_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
amash [fdiv_d rst_n_d] [p3_d p2_d p1_d p0_d] sawquell_mash_vvp
aoutputs [p3_d p2_d p1_d p0_d] [p3_a p2_a p1_a p0_a] mash_out
.model mash_out dac_bridge out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge} input_load=1e-15

* Drivers
xp3 p3 p3_a vdd vss sg13g2_buf_1
xp2 p2 p2_a vdd vss sg13g2_buf_1
xp1 p1 p1_a vdd vss sg13g2_buf_1
xp0 p0 p0_a vdd vss sg13g2_buf_1

.ends mash_cosim
