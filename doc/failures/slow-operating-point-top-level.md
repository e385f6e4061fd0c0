# Operating points at slow once the top level carried the counter, monitor and lock window

## What was seen

After the fast counter, the vtune monitor and the lock window went into `sawquell_analog` and onto the bias generator's monitor output, three decks found no operating point at slow: the model bench's divider deck ("The operating point could not be simulated successfully", so `make record-model CORNER=slow` wrote no parameter file), the loop bench's probe (too many iterations without convergence) and its settling run (time step too small at the first time point, on the generator's PTAT transistor `xbias.xq1`). Typical and fast still converged.

## Cause

The new blocks add flip-flops and delay cells whose states are undefined at DC and load the generator's outputs; from the default start the solver at slow did not reach the generator's operating point before it gave up. The loop's transistor decks already held the latch states and the TSPC output stages, and the divider deck already held the generator's nodes and shunted every node with 1 GΩ, but neither deck had both.

## Fix

Every deck of the whole top level now holds, through its operating point only, the divide-by-2 and first MMD latches, the three TSPC output stages, the detector's flip-flops cleared, and the bias generator's node voltages from the generator's own operating point at the corner (`bias_ic_lines`), with 1 GΩ on every node. The settling run, which has the generator but not the top level, holds the generator's nodes. The slow model record (`runs/model/slow`) and the loop records and CI runs at all three corners converged with these. The divider delay at typical and fast moved by 0.6 and 0.2 ps against the records made before (162.0 to 161.4 ps and 245.1 to 244.9 ps, from the deck alone).
