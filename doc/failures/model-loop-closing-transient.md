# Loop closing pins the pump node and the monitor steps the band

## What was seen

In the same model runs, the first 1.5 to 2 us after `pre` falls hold the pump node near ground and vtune at 0.05 to 0.1 V. At typical and N = 25.9 the monitor's low threshold stayed tripped for its 256 cycles, the sequencer stepped the band from 27 to 26 while waiting for lock, and the loop locked on band 26 at 0.62 V instead of band 27 at about 0.44 V. Two of the nine cold starts (typical at 25.9, fast at 26.6) stepped this way. All nine reached 10 ppm in 20.3 to 22.1 us.

## Cause

The loop closes at whatever phase the reference and the released MMD happen to have. When the first divider edges land well before the reference edges, the down pulses last several nanoseconds, 0.8 mA for 5 ns is about 4 pC on the 2.1 pF of C2, and the pump node runs into ground, where the down source loses its headroom. The phase then slips out only as fast as the VCO's frequency error allows (about 20 ps a cycle here), which takes about as long as the monitor's 256-cycle filter.

## Fix

Not fixed here. Starting the MMD so that its first edge follows a reference edge by about the lock offset, or resetting the detector when the loop closes, would avoid the pinned start. A monitor that waits for the first lock after closing would avoid the step in the wrong direction. The logic bench's cold-start cases do not fail on a step as long as the loop then locks, so the model's `band_stepped` status bit (STATUS bit 4) is the place to watch.
