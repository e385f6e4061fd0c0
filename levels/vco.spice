* Sawquell VCO: tank, core, bank and the four self-controlled varactor blocks
.subckt vco outp outn vtune vfix vhalf b5 b4 b3 b2 b1 b0 ibias en vdd vss
xcoil outp outn vss coil
xcore outp outn ibias en vdd vss vco_core
xbank outp outn b5 b4 b3 b2 b1 b0 vdd vss cap_bank
xdecoder b5 b4 sel3 sel2 sel1 sel0 vdd vss band_decoder

* varactor blocks
* Block 3 tunes every band and each lower quarter of the codes adds one small block, so
* the varactor that follows vtune grows as 1/f^3 of the quarter's centre (1, 0.91, 0.82,
* 0.73). The small blocks are a single narrow finger, and their parasitics matter.
xblock0 outp outn vtune vfix vhalf sel0 vdd vss varactor_small0  ; 0.09 of the quarter-0 varactor
xblock1 outp outn vtune vfix vhalf sel1 vdd vss varactor_small1  ; 0.09
xblock2 outp outn vtune vfix vhalf sel2 vdd vss varactor_small2  ; 0.09
xblock3 outp outn vtune vfix vhalf sel3 vdd vss varactor_main  ; 0.73, about 75 MHz/V at 8.4 GHz

* wire loads
cw_outp outp vss 15f  ; 250 um of tank wiring from the coil across core, bank and blocks
cw_outn outn vss 15f  ; as cw_outp
cw_sel0 sel0 vss 1f  ; 20 um
cw_sel1 sel1 vss 1f  ; as cw_sel0
cw_sel2 sel2 vss 1f  ; as cw_sel0
cw_sel3 sel3 vss 1f  ; as cw_sel0
.ends vco

* Comparison variant: every block follows vtune in every band, as one plain varactor
.subckt vco_conventional outp outn vtune vfix vhalf b5 b4 b3 b2 b1 b0 ibias en vdd vss
xcoil outp outn vss coil
xcore outp outn ibias en vdd vss vco_core
xbank outp outn b5 b4 b3 b2 b1 b0 vdd vss cap_bank
xtie selected vdd vss sg13g2_tiehi  ; every block on vtune

xblock0 outp outn vtune vfix vhalf selected vdd vss varactor_small0  ; as in vco
xblock1 outp outn vtune vfix vhalf selected vdd vss varactor_small1  ; as in vco
xblock2 outp outn vtune vfix vhalf selected vdd vss varactor_small2  ; as in vco
xblock3 outp outn vtune vfix vhalf selected vdd vss varactor_main  ; as in vco

cw_outp outp vss 15f  ; as in vco
cw_outn outn vss 15f  ; as in vco
cw_selected selected vss 2f  ; 40 um to four blocks
.ends vco_conventional
