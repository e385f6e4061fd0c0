# Transistor loop operating point under KLU

## What was seen

After the bias generator gained its PTAT share and the pump its cascodes, the `loop` bench stopped at slow and at fast in its first transistor deck, the 16 ns probe with the reference held off: gmin stepping and source stepping failed ("singular matrix" at a varactor cell's inner node), and the deck wrote no data. At typical the probe ran.

## Cause

The same operating point converges with ngspice's default sparse solver, where source stepping finds it after gmin stepping fails. The counter rate bench showed the same at slow (failure note "Counter rate bench finds no operating point at ss"). We did not find which device tips KLU over.

## Fix

The transistor decks of the `loop` bench and the divider deck of the `model` bench, which failed the same way at slow and fast, use the default solver.

## Settling run at slow and fast

With the default solver the probe then ran at slow and fast, but the settling run that follows it stopped with "timestep too small" at the logic supply's branch (`vlogic`), 162 ns in at slow and 324 ns in at fast (`runs/loop/slow`, `runs/loop/fast`). The settling run locked at both corners before the bias generator's PTAT share, the detector's hold input and the cascoded pump came in (the records before these, in the history of `runs/loop`). Which of the three sets it off has not been found, so `lock_corners` is on the pending list.
