# MMD retiming on ftap picks a corner-dependent edge

## What was seen

The first level retimed the last cell's modulus output (mod3) with a kit flip-flop clocked by ftap. On the hand-run MMD level bench at typical, ratio 26, mod3 rose only 93 ps before the ftap edge that sampled it.

## Cause

mod3 settles three TSPC delays after an ftap edge. That is about 0.4 ns at typical and 0.75 ns at slow, against an ftap period of 0.51 ns, so the flip-flop would sample on one ftap edge at one corner and on the next at another, and close to metastable in between.

## Fix

The flip-flop is clocked by a1, the output of the first TSPC cell. mod3 then arrives two TSPC delays after an a1 edge and is sampled on the next one, four input periods later, with at least 0.5 ns of setup at every corner. The cost is one TSPC delay more from the input edge to fdiv, and a window for the modulus bits that ends 0.68 ns after the fdiv edge at the slow corner and 3.99 GHz.
