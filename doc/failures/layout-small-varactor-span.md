# Small varactor blocks lost a fifth of their tuning span when drawn

## What was seen

The first drawing of the four varactor blocks passed DRC and LVS, but on the `varactor_blocks` configuration's bench (`tools/bench_drawn`, differential capacitance at 7.8 GHz with the block selected) the three small blocks' span from vtune 0.3 to 0.9 V came out 18 to 20 % below their schematics' at every corner (small0 at typical: 0.370 fF drawn against 0.457 fF). The main block was within 2 %.

## Cause

Each varactor's gate node carries 0.58 to 0.70 fF to the substrate in the drawn small blocks: about 0.3 fF is the fringe of the bias capacitor's Metal5 bottom plate, and the rest is the gate strap, the via stack and the head of the bias resistor. The pre-layout schematic allowed 0.2 fF. A single 0.3 um finger gives only about 1 fF, so the extra charge sharing through the bias capacitor costs a fifth of the span. Removing the gate-to-substrate capacitors alone from the extracted netlist brought the error to -0.6 %. Turning the bias capacitor over (top plate on the gate) moved it only to -18.8 %, because the TopMetal1 plate then has its own capacitance to the substrate and the next row. In the main block (four fingers of 1.15 um) the same strays are a smaller share and the kit's finger-by-finger simulation of the RF device adds a little gate capacitance, which leaves the span within 2 %.

## Fix

The bias capacitors of the small blocks were enlarged (small0 1.52 to 1.68 um, small1 1.49 to 1.65 um, small2 1.47 to 1.63 um) in the schematics and the layout, so that the drawn blocks gave back the span that the pre-layout design gave at each corner, on which the loop's local-gain budget was set. The row of each block holds its drawn span against that design span (`signoff/varactor_blocks.toml`). The schematics carry no wire loads any more, so a schematic simulation of a small block now reads about 17 % more span than the drawn block; only the extracted view is simulated in the benches.

The drawn bank then added about 32 fF to the tank (failure note "Drawn bank added capacitance to the tank"), so every block grew once more by about 8 % (small0 to 1.75 um and 0.37 um, small1 to 1.71 and 0.33 um, small2 to 1.69 and 0.31 um, the main block to 4.42 um and 4.88 um) and the rows moved to 1.08 times the design spans. Finger widths stay on multiples of 10 nm, because the kit's PCell draws a finger under 0.3 um without contacts otherwise.
