# Band search made at 0.48 V instead of vpre

## What was seen

The loop model ran the logic's cold start on parameter files written by hand from the recorded `vco` tables (`runs/vco/CORNER`), with the filter, pump and delay values of the design (icp 0.8 mA, offset 80 uA, `precharge_ohm` 200). During the band search vtune sat at 0.46 to 0.50 V at all three corners, not at 0.58 to 0.60 V as on the bias bench.

## Cause

While `pre` is high the MMD is held at 16, so fdiv runs at about 243 MHz against the 150 MHz reference. The detector still compares the two, and because the divider edges come more often its down output is high for most of each reference cycle. The pump then sinks about 0.5 mA on average through the precharge switch, which the switch was sized for 80 uA. The failure note on the precharged vtune already asks that the pump's pulses not run while `pre` is high, but nothing in the logic or the analog part stops them.

## Fix

Not fixed here. The search still picks the nearest band at the voltage where it runs, so the loop locks, but it locks about 0.1 V lower in the window than planned, and the bandwidth follows the local gain there. Holding the detector in reset while `pre` is high (a logic output into the detector's reset path) would keep the search at vpre. The model reports the search voltage (`sawquell_model cold`, `search_vtune_v`), so the fix can be checked there.
