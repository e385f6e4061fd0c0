# Drawn bank: short steps, then capacitance added to the tank

## What was seen

The first drawing of `cap_bank` passed DRC and LVS, with its units interleaved along one row for a common centroid. On the `cap_bank` configuration's bench (`tools/bench_drawn`) its steps came out 34 to 70 % below the schematic's, and 13 to 19 % below once each bit's units were run together about the middle unit. Its code-0 differential capacitance was about 36 fF above the schematic's.

## Cause

Each unit's Metal5 bottom plate, with the 0.6 um border that the kit requires around the MIM, sat on the switch node and carried about 0.7 fF to the substrate; a switch node also carried about 0.3 fF to its twin at the switch and some coupling to the other bits. In the off state that charge is in series with the unit and takes a share of its step. The interleaved row needed a node wire along the whole row for every bit, which made it far worse. The code-0 excess was mostly the two 5 um buses along the 238 um row, about 39 fF each to the substrate. The kit's `cap_cmim` model has no bottom-plate parasitic, so the schematic never showed any of it.

## Fix

Every unit cap now has its top plate on the switch node and its bottom plate on the tank, the buses are 3 um of TopMetal2 alone, and the unit grew from 1.78 to 1.905 um so that the steps are the design's again (within 3.3 % at every corner, `signoff/cap_bank.toml`). The fixed caps went, but the bottom plates now load the tank, and the bank's code-0 capacitance stays 28 fF above the pre-layout bank at typical (199.3 against 171.4 fF). With the drawn varactor blocks' 4.4 fF that is about 32 fF more at the tank. The coil was cut from 1.0 to 0.92 nH to hold the band, which lowers K_VCO by the same share at a given frequency, so every varactor block grew by about 8 % to hold it (failure note "Small varactor blocks lost a fifth of their tuning span when drawn").

## What is left

The switch nodes still carry 0.75 to 0.88 fF a unit, mostly where the risers cross the band of pull-ups and links, and the bits couple to each other through the Metal4 links. Links on a lower metal and a shorter band would cut both and give back part of the tank capacitance. The 31 to 32 step was already about 3 LSB wider than the rest in the pre-layout design, and is slightly wider drawn.
