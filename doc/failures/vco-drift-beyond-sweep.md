# Drift figures beyond the hot sweep

## What was seen

The drift decks swept the hot curve from 0.3 to 0.9 V. At slow and fast the cold frequency lay outside that range, so the figures of +0.67 V at slow and -0.58 V at fast came from the end segment extended, and only a warning said so. Swept from 0 to 1.2 V at slow (`runs/drift/slow`), the hot curves of codes 0, 31 and 63 never reach their cold frequencies at all.

| Code | Cold, 0.6 V | Hot, 0.9 V | Hot, 1.2 V | Short at 1.2 V | Hot gain 0.6 to 0.9 V | Hot gain 0.9 to 1.2 V |
|---|---|---|---|---|---|---|
| 0 | 7.4252 GHz | 7.4136 GHz | 7.4210 GHz | 4.2 MHz | 69 MHz/V | 25 MHz/V |
| 31 | 7.9676 GHz | 7.9523 GHz | 7.9612 GHz | 6.3 MHz | 74 MHz/V | 30 MHz/V |
| 63 | 8.6858 GHz | 8.6619 GHz | 8.6722 GHz | 13.7 MHz | 75 MHz/V | 34 MHz/V |

The extended 0.8 to 0.9 V slope had put the holding vtune at 1.10 to 1.27 V, where the curve does not get. At typical the gain above 0.9 V also falls, to 41 to 46 MHz/V against 70 to 77 MHz/V below it (`runs/drift/typical`). The curves still rise up to 1.2 V at both corners, and the decks ran without trouble at 0 and 1.2 V.

## Cause

The varactor cells held at VDD and VDD/2 turn over between 0.3 and 0.9 V, and the cell held at 0 V stays below threshold, so little capacitance is left to move above 0.9 V. At slow the hot tank at a fixed code is slower than the cold one by more than that remaining tuning. The slow supply is 1.14 V, so the pump could not take vtune to 1.2 V in any case.

## Fix

The measurement no longer extrapolates. The hot decks run 0 to 1.2 V in 0.3 V steps and then the 0.1 V points inside the step that holds each code's cold frequency, and `sqmeasure drift` interpolates only between two simulated points on a rising segment. A code that misses leaves no `vtune_drift_v`, so at slow the `vco_drift` row fails as not measured. The design is unchanged. The drift itself is the failure of the note "Frequency drift with temperature at a fixed code", and the vtune monitor's band step has to follow it. The fast corner has not been run on the new decks, so its figure of -0.58 V (code 63 held near 0.02 V) is still the extrapolated one.
