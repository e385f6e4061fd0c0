# Lock detector that read the divider edge on the logic's clock

## What was seen

The first lock detector sampled `pfd_dn` on the rising edge of `ref_clk` and `pfd_up` on the falling edge, and counted a cycle as inside the window when both samples were low. The loop model gave the logic's clocks a delay, as a clock tree would, and a copy of the tree with the first detector ran the cold start at N = 25.9 on the recorded parameter files. With 0.5 ns the loop still locked at every corner, but with 0.6 ns it ended in `cal_fail` at fast and with 0.7 ns at every corner, although the loop itself had settled within 10 ppm. In lock the model put the divider edge 0.23 to 1.18 ns after the reference at typical (median 0.69 ns), so in about one cycle in eight the down pulse was still high at a reference edge delayed by 0.5 ns.

## Cause

The rising edge of the reference starts the detector's up pulse, and the divider edge follows it by the offset current's lead less the modulator's swing, a few hundred picoseconds at the extremes. Any insertion delay of `ref_clk` moves the sampling edge into the down pulse. Sampling both pulses on the falling edge would not depend on the delay, but that window covers 5.9 of the 6.67 ns at slow, so a loop off frequency by less than about 1.4 % would count as locked.

## Fix

A leaf cell, `lock_window`, times each pulse with kit delay cells and latches the result with the pulse itself, and the logic only synchronises the two flags. A cycle is outside the window when the pulses differ by more than 1.33 to 2.64 ns over the corners (`runs/tb_lock_window/CORNER`). The logic bench now runs the cold start with the logic's clocks 0.5 ns and 1 ns late at every corner, and all six lock.
