# Lock window of six delay cells at fast

## What was seen

The first `lock_window` had six `sg13g2_dlygate4sd3_1` cells in each chain. On its block bench at fast the up flag set at 1.10 ns of up-down difference and the down flag at 1.09 ns, and the flag run marked the 1.18 ns cycles, which a locked loop can show at fast, as outside the window.

## Cause

The chain was sized from the kit's timing library, whose fast corner is at 1.32 V, and the detector's own reset (0.39 ns at fast) takes part of the chain's delay off the threshold.

## Fix

Seven cells in each chain: 1.33 to 1.35 ns at fast, 1.80 to 1.84 ns at typical and 2.59 to 2.64 ns at slow (`runs/tb_lock_window/CORNER`), inside the rows' 1.25 to 3 ns.
