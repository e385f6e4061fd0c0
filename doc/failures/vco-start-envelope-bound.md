# VCO start-up bound early on the envelope at slow

## What was seen

The first form of the bounded start-up run took the envelope's final value from the envelope's own steps alone. At slow it stopped at 1.70 µs and put the envelope's exit from its 5 % band at 1.636 µs, 24 ns before the 1.660 µs of the full run in `runs/model/slow`, and its amplitude came out 0.893 V against 0.915 V. At the stop the envelope's three means (0.5081, 0.5489 and 0.5638 V) showed a time constant of 150 ns, the supply current's 220 ns and the tail gate's distance from the mirror diode 305 ns. The bound allowed the envelope at most 0.5873 V, and the full run's exit implies a final envelope near 0.590 V. The start time itself, set by the current 0.7 µs later, was not affected (2.314 µs against 2.142 µs).

## Cause

The envelope's last steps belong to its own settling after the growth. Its share of the current's slower rise is small in those steps, so a bound on them misses part of what is still to come. At typical the envelope rose by 3.0 % after the stop and the current by 6.1 %; at slow by 4.7 % and 5.4 %.

## Fix

The envelope may now move by as large a part as the current's bound allows as well as by its own, and its exit is placed where that falls to 5 % when the bound does not keep it in the band at the stop. The stop itself still waits for the envelope's own steps, so the run ends at the same time, and at slow the envelope's exit moved to 1.830 µs (`runs/model/ab-start`). The settling test has a case whose envelope hides a slow part from its steps. The amplitude figure is still extrapolated from the envelope's own steps, so at slow it stays about 2 % low.
