* Multi-modulus divider, 16 to 31, four 2/3 cells
.subckt mmd clkp clkn p3 p2 p1 p0 fdiv ftap ibias vdd vss

* cells
xcell0 clkp clkn p0 mod1 mod0 a0p a0n ibias vdd vss mmd_cell_cml
xconv a0p a0n ftap vdd vss cml_to_cmos
xcell1 ftap p1 mod2 mod1 a1 vdd vss mmd_cell_tspc
xcell2 a1 p2 mod3 mod2 a2 vdd vss mmd_cell_tspc
xcell3 a2 p3 vdd mod3 a3 vdd vss mmd_cell_tspc
cw_a0p a0p vss 3f  ; 30 um to the converter
cw_a0n a0n vss 3f  ; as cw_a0p

* retiming
* The flop is clocked by a1 rather than ftap. mod3 settles three TSPC delays after an ftap
* edge, about one ftap period at the slow corner, so an ftap-clocked flop would pick a
* corner-dependent edge. On a1 it samples four input periods after the edge that set mod3.
* The modulus bits must settle at p3 to p0 here within 0.68 ns of this level's own fdiv
* rising edge (slow corner, 3.99 GHz), because cell 3 reads p3 on the next a2 edge. A later
* change splits the word over two cycles. At the analog top's pins the budget is shorter by
* its fdiv buffer and the p pins' buffers.
xretime fdivq fdivqn a1 mod3 vdd vdd vss sg13g2_dfrbp_1  ; one flop, 1 GHz clock
xfdivbuf fdiv fdivq vdd vss sg13g2_buf_4  ; drives the detector flop and the modulator clock root

.ends mmd
