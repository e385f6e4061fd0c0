# Ten-cycle correction counted the clearing edge

## What was seen

In the ten transistor cycles at typical the integrating node moved 10.7 mV, against 2.50 mV that an ideal pump of the design gain predicts from the cycles' own phase errors through the corner's filter (`correction_ratio` 4.28 in the loop record made on commit 8e2c563). Only the sign was judged, so a pump four times too strong would have passed, and the one all-transistor check disagreed with the model by a factor of four while the settling run agreed with it within 3.3 %.

## Cause

The cycles deck holds the three filter nodes at the settling run's state until 1.5 ns before the first reference edge. Where the operating point puts a divider edge in the first nanosecond, the deck gives that edge a reference edge of its own 300 ps later, inside the hold, to clear the detector (2.54 ns at typical). `sqmeasure correction` counted every paired reference edge, so it took that clearing edge as a cycle with -951 ps of error, whose charge the hold took away and which never reached the filter, and it measured the node's move from that edge, through the hold's own pull. The design review read the cycles' waves of a rerun at typical: without the clearing edge the ten cycles sum to +1357 ps, an ideal pump predicts 11.7 mV, and the node moved 10.7 mV, a ratio of 0.91.

The measurement also took the reference period from its first two edges, which with a clearing edge is the gap from it to the first real edge.

## Fix

`sqmeasure correction --from T` counts only the reference edges at or after T, and measures the node from the first of them; the loop bench passes the end of the hold. The period comes from the last two edges. `tests/measure/test_pump.cpp` has a clearing edge before the hold's end, which `--from` leaves out and which counts without it. The bench prints `correction_ratio` beside `correction_ok` at every corner, since the ten cycles now run at all three.

| Corner | Cycles counted | Predicted (mV) | Measured (mV) | Ratio | Run |
|---|---|---|---|---|---|
| typical | 10 | 17.40 | 14.48 | 0.83 | `runs/loop/typical` |
| slow | 10 | 4.85 | 4.50 | 0.93 | `runs/loop/slow` |
| fast | 10 | 20.72 | 18.96 | 0.92 | `runs/loop/fast` |

The ratios are not those of the review's reading (0.91 at typical), because the runs differ: the tables are settled now, the decks hold the bias generator's nodes through the operating point, and the step that the cycles start from is the new settling run's. The CI run of commit 77f4778, whose settling run holds the bias generator's nodes through its operating point and whose cycles end 0.4 of a period later, gave 0.67, 0.93 and 0.76, all with the right sign and 10 of 10 moduli. All are under 1. The pump's measured charge gain at 0.6 V (0.95 to 0.97 of the design gain, `runs/model/CORNER`) accounts for part of that; the rest has not been broken down.
