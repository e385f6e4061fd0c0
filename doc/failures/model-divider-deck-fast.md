# Model bench divider deck at fast

## What was seen

At fast the model bench's divider deck (the analog top level on transistors with the MMD held at 26, band code 31, filter nodes started at 0.6 V) stopped before its first step. With KLU the operating point was not found. With the default solver, dynamic and true gmin stepping failed, and source stepping stopped at 1.2586 V of the 1.26 V supply with "too many iterations without convergence". The deck wrote no data, so the bench wrote no parameter file at fast and every model row was unmeasured there. At typical and slow the same deck ran.

## Cause

The deck gave the divide-by-2 and the first MMD cell their latch states as a `.nodeset`, as the loop bench does. ngspice lets a nodeset go after the first iterations, and in the last iterations of the failed run both latches were back in their balanced state: `mq` and `mqb` at 0.994 V, `core_p` and `core_n` both at 0.939 V, `amp` and `amn` both at 0.969 V. The CML-to-CMOS converter then sat at mid-rail, so the TSPC cells saw no valid clock level, and the iterations swung at `mod3` of the last TSPC cell (0.5545 V against 0.5547 V) and never settled. Which start the solver reaches from the nodeset depends on the rest of the deck: the loop bench's probe, with code 34, vtune at 0.685 V and the modulator driving p, converges from the same nodeset at fast. This is a fault of the way the run is started, not of the circuit.

| Hand run of the divider deck at fast (build/divhand) | Result |
|---|---|
| as recorded, latch states as `.nodeset` | operating point failed in source stepping, 54 s |
| modulus 16 instead of 26 | operating point failed in source stepping |
| `option rshunt=1e12` added | source stepping failed as well |
| latch states as `.ic` | ran, 6435 points in 164 s |

## Fix

The divider deck now gives the same latch states as an `.ic`, which holds the nodes through the operating point and lets them go at the first step. The circuit is unchanged. Hand runs of the new deck gave these divider delays against the recorded ones.

| Corner | Divider delay, `.ic` (hand run) | Recorded with `.nodeset` |
|---|---|---|
| typical | 151.0 ps | 150.4 ps (runs/model/typical) |
| slow | 152.1 ps | 152.3 ps (runs/model/slow) |
| fast | 237.5 ps | none; the loop bench's probe gives 239.2 ps (runs/loop/fast) |

The delay is measured from the last core clock edge before each divider edge, as in the loop bench's probe, and at fast the two agree within 2 ps.

With this change the whole model bench ran at fast (`runs/model/fast`, 54 minutes beside other runs), and its divider deck gave the same 237.5 ps.

## At typical and 125 °C, and at slow and -40 °C

With the latch states as an `.ic` the deck still found no operating point for the records at typical and 125 °C and at slow and -40 °C, which the logic bench's heating cases need. At 125 °C the last iterations swung at the bias generator's PTAT copy (`xbias.npt` between -1.06 and +1.57 V); at -40 °C they crawled at the TSPC cells' and the detector's dynamic nodes near ground during source stepping. Hand runs of the divider deck (build/divhot):

| Change | typical, 125 °C | slow, -40 °C |
|---|---|---|
| none | fails | fails |
| `option rshunt=1e9` | fails | runs |
| bias generator's nodes held at its own operating point | runs | fails |
| both | runs, 165.1 ps | runs, 146.1 ps |

The deck now does both: it solves the bias generator alone first (the VCO and divide-by-2 as its loads, `vco_bias_point`), holds its nodes at those voltages through the operating point by `.ic`, and puts a 1 GΩ shunt on every node. At typical the divider delay came out 150.98 ps, against 151.0 ps with the latch states alone.
