# Local K_VCO peaks at mid-range

## What was seen

In every band the local gain near 0.6 V is well above the gain near the ends of the tuning range. The first varactor block (bias capacitor 54 fF, code 0, block 0 alone, typical) had a local K_VCO of 93 MHz/V at 0.3 V, 121 MHz/V at 0.6 V and 77 MHz/V at 0.9 V, from frequency steps of 50 mV. The varactor here had six 1 um fingers of 0.3 um.

## Cause

At 1.2 V the three cells of a block are biased 0.6 V apart, which is the whole tuning window. With the varactor gate on the biased node, only the cells at vdd and vhalf turn over inside 0.3 to 0.9 V (near 0.7 V and 0.2 V once the swing is included), and the cell at vss stays below threshold. The tank swing smooths each step, and the two smoothed steps overlap near 0.6 V. A larger bias capacitor passes more swing to the gate and makes the overlap, and so the peak, larger.

## Attempts

| Change (six fingers, block 0 alone, code 0, typical) | Local K_VCO across 0.3 to 0.9 V, max over min |
|---|---|
| bias capacitor 150 fF (10 um) | 1.74, peak at 0.5 V |
| bias capacitor 54 fF (6 um) | 1.57, peak at 0.6 V |
| bias capacitor 38 fF (5 um) | 1.33, peak near 0.55 V |
| bias capacitor 31 fF (4.5 um) | 1.36, dip near 0.45 V and peak near 0.65 V |
| bias capacitor 24 fF (4 um) | 1.48, dip near 0.45 V |
| varactor length 0.5 um or 0.8 um in place of 0.3 um | the vdd cell still turns over near 0.7 V |

The bias capacitor is now scaled from the 5 um point for every block. The peak that remains is part of the technique at 1.2 V, so the local gain at 0.35, 0.6 and 0.85 V is reported for every code for use in the loop model.
