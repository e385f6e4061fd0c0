# VCO start-up at slow process and -40 °C

## What was seen

The model bench at slow process and -40 °C (`make record-model CORNER=slow TEMP=cold`, for the logic bench's heating case at slow) passed its divider deck and its 64-code sweep, but its start-up deck had not settled when the run was stopped at the end of the session, after 1 h 25 min. At 3.8 µs after the supply ramp began, the tank's envelope was 0.57 V (about 1.05 V at typical) and the VCO's supply current was still rising by about 0.4 % every 150 ns (1.985 mA at 3.85 µs). The sequencer waits 3.5 µs for the bias. The run folder was `build/signoff/model-slow_cold`, and no record was kept.

## Cause

Not found. The PTAT copy in the bias generator is partly saturated at slow and -40 °C (its collector 0.21 V below its base, seen while working on the drift), so the VCO's current may be creeping there as the generator settles.

## What is left

Run the start-up deck alone at slow and -40 °C to its end, and check the generator's PTAT branch there. The logic bench's `hot_relock_slow` case needs this corner's parameter file.
