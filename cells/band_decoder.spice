* Thermometer decode of band[5:4] into the four varactor block selects
.subckt band_decoder b5 b4 sel3 sel2 sel1 sel0 vdd vss
* Block 3 follows vtune in every band and each lower quarter adds one more block,
* so sel3 is tied high.
xtie sel3 vdd vss sg13g2_tiehi  ; always selected
xnand sel2 b5 b4 vdd vss sg13g2_nand2_1  ; quarters 0 to 2
xinv sel1 b5 vdd vss sg13g2_inv_1  ; quarters 0 and 1
xnor sel0 b5 b4 vdd vss sg13g2_nor2_1  ; quarter 0
.ends band_decoder
