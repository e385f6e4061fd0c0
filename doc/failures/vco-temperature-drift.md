# Frequency drift with temperature at a fixed code

## What was seen

At typical process and 1.2 V, with vtune at 0.6 V, the frequency rises from -40 C to 125 C by 22 MHz at code 0, 27 MHz at code 31 and 32 MHz at code 63. At the mean K_VCO of those bands the loop must move vtune by 0.33 V, 0.36 V and 0.43 V to hold the frequency, against the 0.15 V of the plan.

## Cause

Heating only one group of devices by 165 K, with the rest at -40 C, split the 27 MHz of code 31 as follows: core +27 MHz, varactors -5 MHz, bank switches +4 MHz, divide-by-2 load +2 MHz. The resistors and MIM capacitors move it by less than 1 MHz. The core does it through its amplitude. The tail runs at the edge of saturation, so a hot core draws about the same current but swings less (1.05 V against 1.12 V peak differential), and the large-signal capacitance of the cross-coupled devices falls with the swing. At -40 C the frequency moves by -2 MHz for every 1% more bias current (90, 100 and 110 uA gave 7.859, 7.836 and 7.819 GHz).

## First attempt: a PTAT share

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

## Second attempt: an amplitude loop

A peak detector on the tank that sets the tail holds the core's swing, so we first asked what an exactly held swing gives. The drift decks cannot carry such a loop, because it settles in microseconds and each deck runs 2.85 ns from a kick. We therefore judged the loop at its best. The cold side keeps the current of `bias_gen`, and the hot side gets the current that brings the swing of code 31 at 0.6 V back to its cold value, found from a current sweep at 125 C. The swings of codes 0 and 63 then came back within 7 mV as well. The runs used a scratch form of what is now `make drift` (the `drift` decks of the `vco` bench alone, `tools/bench_drift`), which also printed the swings and here forced the hot current, into the folders named below. On the present cells `make drift` gives the drift figures of `runs/vco/typical` and `runs/vco/fast` to the last printed digit (`build/signoff/drift-typical`, `build/signoff/drift-fast`).

| Corner | VCO current, -40 / 125 C | Swing of code 31, -40 / 125 C | Code 0 | Code 31 | Code 63 | Run folder |
|---|---|---|---|---|---|---|
| typical | 95.2 / 137.5 uA | 1.113 / 1.113 V | +0.417 V | +0.389 V | +0.388 V | `build/signoff/drift-amp-typical` |
| slow | 78.3 / 119.8 uA | 1.005 / 1.005 V | +0.731 V | +0.781 V | +0.934 V | `build/signoff/drift-amp-slow` |
| fast | 109.4 / 142.7 uA | 1.168 / 1.171 V | -0.020 V | -0.119 V | -0.273 V | `build/signoff/drift-amp-fast` |

Drifts beyond 0.3 V are extrapolated from the end of the hot curve. The loop helps only at fast and makes typical and slow worse than the PTAT share, so we did not build the detector. At equal swing the hot tank of code 31 is still 7 MHz faster at fast, but 29 MHz slower at typical and 52 MHz slower at slow.

To see why, we heated one part of the core at a time by 165 K at -40 C with the current held (code 31 at 0.6 V, hand runs of the drift deck that were not recorded):

| Heated alone | fast | slow |
|---|---|---|
| whole core | +68 MHz, swing -62 mV | -7.5 MHz, swing -57 mV |
| NMOS pair | +67 MHz, swing -27 mV | +7 MHz, swing -25 mV |
| PMOS pair | +23 MHz, swing -39 mV | -15 MHz, swing -21 mV |
| tail mirror | +0.5 MHz, no change | +10 MHz, swing -15 mV |

The swing falls by about 60 mV at every corner, but the frequency moves with the swing by -1.2 GHz/V at fast, -0.96 GHz/V at typical and -0.70 GHz/V at slow, and at equal swing the pairs' own capacitance moves too. Once the swing is allowed for, the NMOS pair's capacitance falls when hot at fast and rises a little at slow, and the PMOS pair's rises at both. The hot to cold current ratio that holds code 31 at the present cold currents is therefore about 1.36 at fast, 1.17 at typical and 0.9 to 0.96 at slow. Running the VCO at a lower current narrows the ratios (1.12 to 1.16 at fast and 0.97 to 0.99 at slow between 50 and 75 uA), but the frequency then moves by 4 to 5 MHz for each microampere, so the spread in frequency stays near 40 MHz.

Resizing the core moves the drift of the two corners together and leaves their difference near 50 to 75 MHz. With the PTAT share of the first attempt (code 31, MHz from -40 to 125 C, hand runs not recorded):

| Core change | fast | slow |
|---|---|---|
| none | +26 | -37.5 |
| NMOS pair 28 um instead of 40 um | +15 | -37 |
| NMOS pair at 0.13 um | +19 | -35 |
| NMOS pair at 0.25 um | +11 | -49 |
| NMOS pair at 0.3 um | -4 | -60 |
| PMOS pair 80 um instead of 120 um | +41 | -34 |
| PMOS pair at 0.18 um | 0 | -65 |
| PMOS pair bulk on the tail | +24 | -40 |
| tail twice as wide | +28 | -33 |

The supply is part of the difference. The fast process at 1.14 V drifts by -1 MHz and the slow process at 1.26 V by -15 MHz, against +26 and -37.5 MHz at their own corners' supplies. A regulated VCO supply cannot help here, because the slow corner would need more than its 1.14 V.

## Third attempt: a share that follows the process

The second attempt shows that the VCO current must rise more with temperature at fast than at slow, and a plain bandgap share cannot do that. An NMOS at a fixed gate voltage near its zero temperature coefficient can. At 0.5 V (1 um by 2 um, 0.55 V drain) its current rises by 10% from -40 to 125 C at ss, falls by 7% at tt and falls by 19% at ff. Taken out of the VCO current, it lets the current rise more when hot at fast than at slow. The first cut changed `bias_gen` as follows:

| Device | Change |
|---|---|
| `xz` (new) | lv NMOS 0.64 um by 2 um, gate on a new 0.5 V tap of the vfix string, drain on the VCO sink diode, takes about 2.5 uA at ss and 6 uA at ff when cold |
| `xfl` | split at 0.625 of the 0.8 V string to make the tap, vfix unchanged |
| `xvp` | flat share 2.3 um to 3.85 um (9.9 uA) |
| `xpm` | PTAT share 2.4 um to 0.7 um (1.3 uA at 25 C) |

We chose the sizes from the current sweeps of code 31 behind the tables above. For each set of sizes, the operating point of `bias_gen` at the three corners and both temperatures gave the cold and hot currents, and the sweeps gave the frequency at each. That predicted code 31 within 0.02 V of the bench. The bench runs (same scratch bench, no forced current):

| Corner | VCO current, -40 / 125 C | Code 0 | Code 31 | Code 63 | Run folder |
|---|---|---|---|---|---|
| typical | 77.8 / 82.2 uA | -0.117 V | -0.136 V | -0.165 V | `build/signoff/drift-ztc-typical` |
| slow | 77.8 / 78.8 uA | +0.084 V | +0.103 V | +0.174 V | `build/signoff/drift-ztc-slow` |
| fast | 74.9 / 86.2 uA | +0.016 V | -0.016 V | -0.057 V | `build/signoff/drift-ztc-fast` |

The worst drift falls from 0.67 V to 0.17 V, but the row still fails at slow and typical, so the circuit is not in `cells/`. The two corners now pull opposite ways. Typical needs a little more current when hot and slow a little less, and code 63 widens the gap (0.07 V above code 31 at slow, 0.03 V below it at typical). The share cannot separate them, because its own change with temperature places typical about 40% of the way from slow to fast, whereas the core needs it about two thirds of the way. A search over the three widths and the tap with the same prediction found nothing better than about 0.16 V at code 63. The design also has open points of its own. `xz` is small (1.3 um²), so its mismatch moves the VCO current by several percent, and the VCO current is lower than today at typical and fast (78 and 75 uA cold, against 95 and 109 uA). The swing, the start-up and the other `vco` rows were not checked with it.

## What is left

No bias current with one temperature coefficient can hold all three corners, and an amplitude loop is worse. A share that follows the process brings the drift to about 0.17 V. Closing the last 0.025 V needs a second, independent process term in the bias, or a core whose frequency depends less on its pairs' thresholds. Until then the `vco_drift` row fails at slow and fast with the PTAT share of the first attempt, and the vtune monitor follows the drift by stepping the band.
