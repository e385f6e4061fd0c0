# Transistor loop operating point at the fast corner

## What was seen

At fast (-40 C, 1.26 V) the loop bench's first transistor run never started. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point that ngspice falls back on ran for over 25 minutes without a result. Typical and slow converged, and so did the `vco` bench's operating point at fast.

## Cause

Runs of 20 ps at fast, each with one part of the top level removed, showed that the MMD causes it: without `xmmd` the operating point converged, without the clock buffer it did not. The divide-by-2 and the first MMD cell are CML latches in loops, and from their balanced state the solver did not find a solution in the cold fast corner. The MMD bench already needed a state on its first cell at the cold slow corner.

## Fix

The transistor deck gives the divide-by-2 (`mq`, `mqb`, `core_p`, `core_n`) and the first MMD cell (`amp`, `amn`, `a0p`, `a0n`) a `.nodeset` of 1.1 and 0.6 V. A nodeset on the first cell alone, in either state, was not enough. With both, the fast operating point converges in under two minutes.

## Still open

The ten transistor cycles at fast start from the settled filter voltages (vtune 0.702 V, C1 at 0.681 V and the pump node at 0.641 V on code 36), and there the operating point still does not converge, with the same nodeset or with a nodeset of every node from a converged run. The same deck converged with all three filter nodes at 0.685 V and failed at 0.69 and 0.72 V, so it is a matter of the starting point rather than of one bad node. `option gmin=1e-10`, `option rshunt=1e12`, a kick device on the divide-by-2 outputs and a start with `uic` from a saved state did not help. The deck now turns off ngspice's transient fallback (`optran 1 1 1 0 0 0`), so a failed operating point stops the run at once instead of after hours, and the `loop` bench at fast ends without a `locked` figure. The settling run locks at fast. `lock_corners` is on the pending list until the ten cycles run there.
