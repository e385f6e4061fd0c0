# Modulator start-up shifts the divider phase

The first behavioural run placed the reference 0.5 ns late against the first divider
edge. The phase error then grew to 1.4 ns within six reference cycles, and vtune fell
from 0.62 V to 0.07 V before the loop recovered.

## Cause

From reset the modulator gives y = 0 for its first outputs, because the fraction
reaches the output through two cycles of pipeline. The running sum of the moduli
therefore trails n N by about two cycles of the fraction for good: at N = 25.9 the
divider edges settle 0.669 ns earlier on average than a grid drawn from the first edge,
and they swing from -1.16 to -0.18 ns around that grid. The first division cycle of the
behavioural MMD (26) adds to it. This is the modulator's normal behaviour. The preset,
not the design, was wrong.

## Fix

The deck places the first reference edge (`tref_first`) by the average divider phase
that the modulator will settle to, worked out from its reference sequence, so the
intended 0.5 ns is the error the loop sees. A deck for another ratio must recompute it.
The sequencer that closes the loop will see the same shift, which the lock detector's
window must allow for.
