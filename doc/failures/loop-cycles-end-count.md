# Ten-cycle run ended too close to its last divider edge

## What was seen

Under CI on commit c3aaa8e the loop bench at typical stopped after its ten transistor cycles with `sqmeasure: core clock ends before the last divider edge`, so `lock_typical`, `lock_corners`, `model_agreement` and `power` had no value at typical and the sign-off failed. The record made an hour earlier at the same corner (`runs/loop/typical`) had counted all ten intervals.

## Cause

The cycles deck stopped 0.2 of a reference period (1.33 ns) after the tenth cycle's reference edge. The eleventh divider edge follows that reference edge by the lock offset (804 ps at typical) plus the modulator's swing of up to about 0.44 ns, so it can fall within one core clock period of the end of the run, and the count, which needs core clock edges after the last divider edge to close the last interval, refused it. Whether it falls there depends on where the settling run leaves the loop, which moved slightly once the settling run held the bias generator's nodes through its operating point.

## Fix

The run now ends 0.4 of a period after the tenth reference edge, at least 1.3 ns after the eleventh divider edge. No reference edge is added, so the correction, the power and the mean frequency over the last eight cycles are taken over the same edges; the run is 1.33 ns (under 2 %) longer.
