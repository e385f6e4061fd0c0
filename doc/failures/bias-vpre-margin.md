# vpre buffer margin with the filter attached

## What was seen

The `vpre` buffer (NMOS-input amplifier and a PMOS output stage with a 2 pF Miller capacitor and 5 pF at the output) had 58 to 70 deg of phase margin unloaded, but only 35 deg at fast when `pre` was high and the filter hung on its output through the precharge switches. The loop gain was taken with a series AC source at the amplifier's negative input.

## Cause

About 100 pF of filter capacitance behind a few hundred Ohms of switch puts a second pole near the buffer's unity-gain frequency.

## Fix and what is left

The Miller capacitor went to 4 pF:

| Corner | Unloaded | Loaded |
|---|---|---|
| typical | 74 deg | 48 deg |
| slow | 78 deg | 57 deg |
| fast | 71 deg | 40 deg |

A 5 pF Miller capacitor gave 44 deg loaded at fast, and tripling the output stage's bias gave 45 deg, so neither was kept. The loaded case only lasts while vtune is precharged and held for the band search. The precharge transient settles without ringing that reaches 1% (bias bench, every corner), so 40 deg is left as it is and noted here.
