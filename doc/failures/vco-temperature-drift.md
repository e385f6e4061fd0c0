# Frequency drift with temperature at a fixed code

## What was seen

At typical process and 1.2 V, with vtune at 0.6 V, the frequency rises from -40 C to 125 C by 22 MHz at code 0, 27 MHz at code 31 and 32 MHz at code 63. At the mean K_VCO of those bands the loop must move vtune by 0.33 V, 0.36 V and 0.43 V to hold the frequency, against the 0.15 V of the plan.

## Cause

Heating only one group of devices by 165 K, with the rest at -40 C, split the 27 MHz of code 31 as follows: core +27 MHz, varactors -5 MHz, bank switches +4 MHz, divide-by-2 load +2 MHz. The resistors and MIM capacitors move it by less than 1 MHz. The core does it through its amplitude. The tail runs at the edge of saturation, so a hot core draws about the same current but swings less (1.05 V against 1.12 V peak differential), and the large-signal capacitance of the cross-coupled devices falls with the swing. At -40 C the frequency moves by -2 MHz for every 1% more bias current (90, 100 and 110 uA gave 7.859, 7.836 and 7.819 GHz).

## Fix

`bias_gen` now gives the VCO a current that is one third PTAT: an 8-unit npn beside `xq2` copies its dVbe/R0 current, and a PMOS mirror adds it to the flat share in the sink diode. The VCO current is 94, 102 and 113 uA at -40, 25 and 125 C at typical (1.20 ratio), 1.28 times from cold to hot at the slow process and 1.19 times at the fast process. The other outputs and the settling times of the bias bench did not move.

The `vco` bench reports the drift as the change of vtune that holds the frequency that codes 0, 31 and 63 give at 0.6 V and -40 C, once heated to 125 C, at the corner's process, supply and passives (positive when vtune must rise). With the same decks run by hand before the record, with the flat current of the first bias generator and with the PTAT share:

| Process, supply and VCO current | Code 0 | Code 31 | Code 63 | Code 31 at 0.6 V, -40 to 125 C |
|---|---|---|---|---|
| typical, flat | -0.40 V | -0.43 V | -0.50 V | +31 MHz |
| typical, one third PTAT | +0.105 V | +0.077 V | +0.046 V | -6 MHz |
| slow (ss, 1.14 V), flat | +0.091 V | +0.115 V | +0.191 V | -10 MHz |
| slow, one third PTAT | +0.50 V | +0.54 V | +0.67 V | -38 MHz |
| fast (ff, 1.26 V), flat | -1.11 V | -1.25 V | -1.58 V | +86 MHz |
| fast, one third PTAT | -0.31 V | -0.40 V | -0.58 V | +26 MHz |

Drifts beyond 0.3 V are extrapolated from the end of the hot curve. At typical the drift is now inside 0.15 V. The temperature coefficient of the VCO itself depends on the process: with a flat current the frequency of code 31 rises by 86 MHz at the fast process and 1.26 V but falls by 10 MHz at the slow process and 1.14 V. The fast corner would need the hot current about 30% above the cold one and the slow corner about 5% below it, so no single PTAT share holds all three. We kept the 20% rise, which centres typical and leaves the worst drift at 0.67 V (slow) and 0.58 V (fast) against 1.58 V with the flat current. The `vco_drift` row fails at slow and fast, and the vtune monitor still has to follow the drift there by stepping the band. A VCO current that follows the core's amplitude (an amplitude loop) rather than temperature is the likely next step.
