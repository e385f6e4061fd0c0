# Start-up sense transistor in hard saturation

## What was seen

Two settling runs at typical stopped with "timestep too small" in the bias generator. With the behavioural detector and the transistor pump the run stopped at 0.42 us in `xbias.xq1`. With the transistor detector and the pump after the replica fix (see "Modulator pattern turned into pump charge by the replica loop") it stopped at 1.38 us in `xbias.xsq`. The bias bench passed at every corner.

## Cause

The start-up sensed the current of `xq1` with a 4x npn whose collector hung on a weak 1.6 uA pull-up. In normal operation that collector sat at 9 mV, so `xsq` ran with 0.69 V forward on its base-collector junction. At that operating point the VBIC model shows a negative output conductance (-0.44 mS at typical) and more current into the substrate than into the base. Both failures named this transistor or the core transistor that shares its base, and both runs finish once it is out of saturation.

## Fix

`xsq` is now a unit device, the same size as `xq1`, with its collector on a PMOS diode, and a 1:4 PMOS mirror copies its current onto `ns` against a weak NMOS pull-down (0.5 by 40 um, 1 to 3 uA over the corners). A kit inverter drives the start device, so its gate is at a rail in both states, and the inverter on `en` is no longer needed. The base-collector voltage of `xsq` is now 0.06 to 0.12 V forward, and the start-up releases once `xq1` carries 0.25 to 0.75 uA of its 3 to 4 uA.

With a full-swing gate, a start device of the old size (1 by 0.5 um) pulled `vbp` to 0.24 V, and the outputs overshot to 300 uA, which lengthened the settling after `en` to 0.84 us at typical. It is now 0.5 by 2 um.

| Bias bench | Before | After |
|---|---|---|
| Output current, typical, slow, fast | 99.7, 87.7, 111.9 uA | 100.0, 88.6, 112.0 uA |
| `vfix`, typical, slow, fast | 0.600, 0.589, 0.601 V | 0.602, 0.594, 0.602 V |
| Settling after `en`, typical, slow, fast | 0.70, 0.78, 0.58 us | 0.55, 0.50, 0.44 us |
| Settling with the supply, typical, slow, fast | 1.25, 1.56, 1.19 us | 1.18, 1.45, 1.23 us |
| Supply, typical | 505 uA | 510 uA |

At fast with 125 C and 1.14 V the settling after `en` went from 0.63 to 0.41 us, and at slow with -40 C and 1.26 V from 0.67 to 0.59 us. Both settling runs above now finish.
