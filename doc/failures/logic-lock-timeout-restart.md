# Lock wait started again by every loss of lock

## What was seen

The sequencer set its lock-wait timer to zero whenever it went from Locked back to LockWait. In the Icarus testbench a lock that was inside the window for 100 reference cycles out of every 300 was declared and lost nine times in 3000 cycles and never ended in Fail. In the loop model a pump that gave no current from the loop's close, at a target midway between two bands (+802 ppm at the search voltage), locked and lost lock 13 times in 120 us without `cal_fail`.

## Cause

With a window of 1.3 to 2.6 ns, a frequency error of a few hundred ppm or more walks the phase out of the window and back in less than the 10 us time-out, while each pass inside lasts more than 64 cycles. Every loss of lock gave the wait a fresh 10 us.

## Fix

The time-out counts the cycles spent without lock since the loop closed, and a loss of lock carries on from the count where it stood. Only a band step from Locked starts it again. The testbench's case now ends in Fail after 1705 cycles, and the model's `dead_pump_midpoint` after two locks.
