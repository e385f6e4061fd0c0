# Continuous PFD reset settling part way

The first continuous detector reset both states through a delayed product of the
states and a smooth threshold. In the loop it stopped working after the first reset:
both states sat at 0.65 to 0.70 with the reset at 0.17, the pump was held part on in
both directions, and the offset current pulled vtune to 0.1 V within 100 ns.

## Cause

The reset, the states and the delayed product formed a continuous negative-feedback
loop, which has a stable operating point where the reset is only partly asserted and
the states' hold term balances it. A gate-level detector escapes this point through
its delay and gain, but a smooth model does not.

## Fix

The reset is now a latch of its own. A timer charges while both states are high and
empties only once they are low; the reset is set when the timer passes one half and
cleared only when the states and the timer are low. The states, the timer and the reset start at
0 through `.ic` lines in the subcircuit. Without them the operating point failed to
converge (dynamic gmin stepping failed), because the hold term balances at one half.
