# Local K_VCO outside 58 to 88 MHz/V

## What was seen

The local gain is the slope over 0.1 V at 0.35, 0.45, 0.6, 0.75 and 0.85 V. It must lie inside 58 to 88 MHz/V at every code and corner, and never outside 55 to 90 MHz/V. With the first varactor blocks and the flat VCO current of the first bias generator, code 63 alone (block 3 only, 3 ns of settling) gave these slopes:

| Corner | 0.35 V | 0.45 V | 0.6 V | 0.75 V | 0.85 V |
|---|---|---|---|---|---|
| typical | 69.3 | 74.0 | 89.3 | 72.0 | 64.6 |
| slow | 83.0 | 92.9 | 92.6 | 76.7 | 66.0 |
| fast | 58.8 | 55.3 | 75.1 | 70.8 | 60.1 |

The recorded sweeps of all 64 codes with the kept design (`runs/vco/CORNER`, 2 ns of settling, PTAT share in the VCO bias) give:

| Corner | Lowest local slope | Highest local slope |
|---|---|---|
| typical | 57.9 MHz/V (code 49, 0.85 V) | 90.3 MHz/V (code 60, 0.6 V) |
| slow | 57.4 MHz/V (code 2, 0.85 V) | 94.4 MHz/V (code 63, 0.45 V) |
| fast | 50.3 MHz/V (code 49, 0.45 V) | 77.2 MHz/V (code 15, 0.75 V) |

Over all corners the local gain runs from 50.3 to 94.4 MHz/V, a geometric mean of 69.0 MHz/V.

## Cause

We ran block 3 with only one of its three cells in place (code 63, typical, 0.6 ns of settling, MHz/V at the five points):

| Cell left in place | 0.35 V | 0.45 V | 0.6 V | 0.75 V | 0.85 V |
|---|---|---|---|---|---|
| gate biased at vdd | 11 | 29 | 70 | 68 | 60 |
| gate biased at vhalf | 57 | 43 | 19 | 4 | 3.5 |
| gate biased at vss | 3.6 | 3.6 | 3.6 | 3.6 | 3.6 |

The vdd cell rises steeply between 0.4 and 0.55 V, and from 0.6 to 0.85 V it falls by 15 to 20% whatever its bias capacitor. The vhalf cell falls slowly from below 0.3 V to about 0.7 V. Their sum therefore peaks near 0.6 V, and only the vdd cell is left at 0.85 V. The vss cell only adds a small, even slope. The supply moves the vdd cell twice as far as the vhalf cell, so at fast (1.26 V) the two cells move apart and the sum dips at 0.45 V, and at slow (1.14 V) they close up and the peak moves to 0.45 V.

The corners also scale the whole curve. The mean slope of code 63 is 83.9 MHz/V at slow and 64.7 MHz/V at fast, a ratio of 1.30, of which 1.18 is the f^3 of the bank's frequency (8.65 against 8.18 GHz at 0.6 V). The recorded mean slopes over all codes span 60 to 84 MHz/V, a ratio of 1.40, against 1.52 for 58 to 88 MHz/V. The shape of the curve would have to stay within about 4% across the window at every corner, and the flattest that we ran, for any code at any corner, had a highest over lowest slope of 1.21.

## Attempts

Each attempt changed every block in the same proportion, settled for 3 ns and ran with the flat VCO current of the first bias generator. Figures are the lowest and highest local slope over the codes run.

| Attempt | Codes | typical | slow | fast | Over all |
|---|---|---|---|---|---|
| 1. First blocks, unchanged | 63 | 64.6 to 89.3 | 66.0 to 92.9 | 55.3 to 75.1 | 55.3 to 92.9 |
| 2a. vdd bias capacitor at 0.7 of its area; vhalf varactor 1.4 times wider on 0.7 of the capacitor area; vss cell at 0.2; every block 1.21 times wider | 0, 15, 48, 63 | 54.4 to 80.2 | 57.9 to 88.5 | 43.9 to 71.2 | 43.9 to 88.5 |
| 2b. As 2a with the vdd cell unchanged and every block 1.08 times wider | 0, 15, 48, 63 | 58.6 to 85.6 | 61.7 to 93.3 | 47.4 to 76.5 | 47.4 to 93.3 |
| 3. Cell at vss turned round (gate on the control node, channel on the biased node) at 0.3; vhalf varactor 1.95 times wider on 0.98 of the capacitor area | 63 | 55.2 to 71.3 | 59.8 to 74.2 | transient stopped | no figure |

Attempt 2 flattened typical (a shape ratio of 1.25 against 1.38), but at fast the cells move apart and the dip at 0.45 and 0.6 V got deeper. Larger bias capacitors on both cells (1.5 times the area) made the peak larger at every corner, up to 121 MHz/V at slow. In attempt 3 the turned cell gains capacitance as vtune rises, so it takes slope away where the vhalf cell gives it. It flattened typical only to 1.29, and at fast the transient stopped with "timestep too small" at the turned cell's bias node at vtune 0.7 V, so it was dropped. Longer varactors (0.5 and 0.8 um at the same area) moved the vdd cell's rise to lower vtune and raised its peak.

## What is kept

The first blocks are kept, because no attempt raised the lowest slope over all corners, and the one that lowered the highest (2a) took the lowest down to 43.9 MHz/V. The bias generator's PTAT share raises the VCO current at slow (125 C) and lowers it at fast (-40 C), which moves the recorded slopes by a few percent against the table of code 63 above. A flatter gain needs a cell that turns over nearer 0.85 V, which the specification's three bias voltages do not give, and less spread of the mean gain between slow and fast.
