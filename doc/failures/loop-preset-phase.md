# Loop bench started with a much smaller phase error than intended

## What was seen

The loop bench is meant to start the settling run with the reference 300 ps earlier than in lock. A measurement of the oscillator phase at the first reference edge against its settled value (now `phase_start_ps` of `sqmeasure lock`) gave -32 ps at typical and +3 ps at slow. The runs locked, but they tested the loop with a phase error ten times smaller than the bench claimed. The ten transistor cycles, placed from the settled detector offset, started about 110 ps off instead of 300 ps.

## Cause

The bench placed the reference 667 ps plus 300 ps before the first divider edge. 667 ps is the detector's static offset from the pump's offset current (a tenth of the reference period), a mean over many cycles. The first divider edge after the modulator's warm start lies about 200 ps after the mean divider phase, so in lock the reference sits about 950 ps before that edge, and the 300 ps preset was mostly used up by the difference.

## Fix

The settling run places the reference from a lock offset of 950 ps, taken from the typical and slow runs, and prints the phase error that it really started with. From that figure and its own first divider edge it works out the corner's lock offset (`lock_offset_ps`), which places the reference of the ten transistor cycles. The whole-run record made before this fix started with the small error, and says so.
