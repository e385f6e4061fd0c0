# Transistor loop operating point under KLU

## What was seen

After the bias generator gained its PTAT share and the pump its cascodes, the `loop` bench stopped at slow and at fast in its first transistor deck, the 16 ns probe with the reference held off: gmin stepping and source stepping failed ("singular matrix" at a varactor cell's inner node), and the deck wrote no data. At typical the probe ran.

## Cause

The same operating point converges with ngspice's default sparse solver, where source stepping finds it after gmin stepping fails. The counter rate bench showed the same at slow (failure note "Counter rate bench finds no operating point at ss"). We did not find which device tips KLU over.

## Fix

The transistor decks of the `loop` bench and the divider deck of the `model` bench, which failed the same way at slow and fast, use the default solver.
