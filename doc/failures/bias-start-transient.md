# Bias generator transient stopped at the enable edge, hot and fast

## What was seen

The bias bench (`benches/blocks/bias.sp`) run by hand at the crossing of ff transistors, bcs passives, 125 C and 1.14 V stopped 2.5 ns after the `en` edge with "timestep too small" in `xq1`, the unit bipolar of the core. The case with `en` rising with the supply finished and settled in 1.48 us. Typical, slow and fast finished.

## Cause

The kit's `npn13G2` carries a self-heating network (`selft=1`) with its own thermal node. At the few microwatts of the core it heats the device by under 0.1 K, but the thermal node did not converge when start-up drove the core from zero current to full current within a nanosecond.

## Fix

The three bipolar instances of `bias_gen` use `selft=0`. The same crossing then settles 0.63 us after `en`, with 107.8 uA at each current output and 0.588 V at `vfix`. At typical, `vfix` moves from 0.601 V at -40 C to 0.597 V at 125 C with the change.
