* First 2/3 cell of the MMD, CML latches on dc-coupled divide-by-2 clock
.subckt mmd_cell_cml clkp clkn p modin modout outp outn ibias vdd vss

* bias
xmdio ibias ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1  ; unit of the four tails, wide for a low tail drop
xcdec ibias vss cap_cmim w=8u l=8u  ; 96 fF, filters the bias line

* control inverters
xpinvp pb p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; static select, minimum
xpinvn pb p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; as xpinvp
xminvp modinb modin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; drives 14 fF of override gate in 30 ps
xminvn modinb modin vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as xminvp

* The swallow device sees M through a transmission gate and is grounded while p is low.
xtgn modout p mg vss sg13_lv_nmos w=4u l=0.13u ng=2  ; 1 kohm into 10 fF
xtgp modout pb mg vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; as xtgn
xmgoff mg pb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; holds the swallow device off
cw_mg mg vss 2f  ; 20 um

* A master, transparent while clk is low, d = not a or (m and p)
xamtail amtl ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 m=6  ; 0.6 mA
xamck amst clkn amtl vss sg13_lv_nmos w=6u l=0.13u ng=2  ; steers 0.6 mA with 0.25 V of clock
xamhd amsh clkp amtl vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamck
* The or of not a and mg is taken against the mid level of outp and outn, so a CML low
* on either input stays well off at the hot corner.
xamd1 amn outn amst vss sg13_lv_nmos w=6u l=0.13u ng=2  ; 100 uA/um at full current
xamsw amn mg amst vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamd1
xamref amp vref amst vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamd1
xrmidp outp vref vss rhigh w=0.5u l=8u  ; 26 kohm, 3% of the load
xrmidn outn vref vss rhigh w=0.5u l=8u  ; as xrmidp
xcmid vref vss cap_cmim w=8u l=8u  ; 96 fF, 60 MHz with the averaging resistors
xamx1 amn amp amsh vss sg13_lv_nmos w=8u l=0.13u ng=2  ; regenerates at the slow corner
xamx2 amp amn amsh vss sg13_lv_nmos w=8u l=0.13u ng=2  ; as xamx1
xamr1 vdd amp vss rppd w=1u l=4.2u  ; 1.15 kohm, 0.7 V swing for the converter at the slow corner
xamr2 vdd amn vss rppd w=1u l=4.2u  ; as xamr1
cw_amp amp vss 2f  ; to the slave
cw_amn amn vss 2f  ; as cw_amp

* A slave, transparent while clk is high
xastail astl ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 m=6  ; as xamtail
xasck asst clkp astl vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamck
xashd assh clkn astl vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamck
xasd1 outn amp asst vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamd1
xasd2 outp amn asst vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamd1
xasx1 outn outp assh vss sg13_lv_nmos w=8u l=0.13u ng=2  ; as xamx1
xasx2 outp outn assh vss sg13_lv_nmos w=8u l=0.13u ng=2  ; as xamx1
xasr1 vdd outp vss rppd w=1u l=4.2u  ; as xamr1
xasr2 vdd outn vss rppd w=1u l=4.2u  ; as xamr1
cw_outp outp vss 4f  ; both masters and the converter
cw_outn outn vss 4f  ; as cw_outp

* M master, transparent while clk is low, d = modin and not a
xmmtail mmtl ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 m=6  ; as xamtail
xmmck mmst clkn mmtl vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamck
xmmhd mmsh clkp mmtl vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamck
xmmd1 mmn outn mmst vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamd1
xmmd2 mmp outp mmst vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamd1
xmmsw mmp modinb mmst vss sg13_lv_nmos w=10u l=0.13u ng=2  ; full-swing override while modin is low, small drain load
xmmx1 mmn mmp mmsh vss sg13_lv_nmos w=8u l=0.13u ng=2  ; as xamx1
xmmx2 mmp mmn mmsh vss sg13_lv_nmos w=8u l=0.13u ng=2  ; as xamx1
xmmr1 vdd mmp vss rppd w=1u l=4.2u  ; as xamr1
xmmr2 vdd mmn vss rppd w=1u l=4.2u  ; as xamr1
cw_mmp mmp vss 2f  ; to the slave
cw_mmn mmn vss 2f  ; as cw_mmp

* M slave, transparent while clk is high
xmstail mstl ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 m=6  ; as xamtail
xmsck msst clkp mstl vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamck
xmshd mssh clkn mstl vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamck
xmsd1 mn mmp msst vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamd1
xmsd2 modout mmn msst vss sg13_lv_nmos w=6u l=0.13u ng=2  ; as xamd1
xmsx1 mn modout mssh vss sg13_lv_nmos w=8u l=0.13u ng=2  ; as xamx1
xmsx2 modout mn mssh vss sg13_lv_nmos w=8u l=0.13u ng=2  ; as xamx1
xmsr1 vdd modout vss rppd w=1u l=4.2u  ; as xamr1
xmsr2 vdd mn vss rppd w=1u l=4.2u  ; as xamr1
cw_modout modout vss 2f  ; to the transmission gate
cw_mn mn vss 1f  ; local

.ends mmd_cell_cml
