# Bias bench settling time spoiled by trapezoidal ringing

## What was seen

The bias bench (`benches/blocks/bias.sp`) at fast reported 3.4 us from the `en` edge until every output was within 1%, while all voltages had settled in under 0.6 us. The diode-load currents alternated by about 1.3% from one time point to the next, and so did the start-up sense node. With a 5 ns step limit at typical, a similar ringing shifted the mean of a 100 uA output by 2.5% until the next breakpoint.

## Cause

Trapezoidal integration is undamped, and the small, stiff nodes of the start-up circuit and the current-measuring sources rang at the step rate. The circuit itself was settled.

## Fix

The bench uses `xmu=0.4`, which damps the trapezoidal rule a little, and a 1 ns step limit. The fast corner then settles in 0.58 us after `en`. The settling times of the other benches do not depend on this.
