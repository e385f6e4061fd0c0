# Transistor loop operating point at the fast corner

## What was seen

At fast (-40 C, 1.26 V) the loop bench's first transistor run never started. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point that ngspice falls back on ran for over 25 minutes without a result. Typical and slow converged, and so did the `vco` bench's operating point at fast.

## Cause

Runs of 20 ps at fast, each with one part of the top level removed, showed that the MMD causes it: without `xmmd` the operating point converged, without the clock buffer it did not. The divide-by-2 and the first MMD cell are CML latches in loops, and from their balanced state the solver did not find a solution in the cold fast corner. The MMD bench already needed a state on its first cell at the cold slow corner.

## Fix

The transistor deck gives the divide-by-2 (`mq`, `mqb`, `core_p`, `core_n`) and the first MMD cell (`amp`, `amn`, `a0p`, `a0n`) a `.nodeset` of 1.1 and 0.6 V. A nodeset on the first cell alone, in either state, was not enough. With both, the fast operating point converges in under two minutes.
