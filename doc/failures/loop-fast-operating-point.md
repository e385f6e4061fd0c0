# Transistor loop operating point at the fast corner

## What was seen

At fast (-40 C, 1.26 V) the loop bench's first transistor run never started. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point that ngspice falls back on ran for over 25 minutes without a result. Typical and slow converged, and so did the `vco` bench's operating point at fast.

## Cause

Runs of 20 ps at fast, each with one part of the top level removed, showed that the MMD causes it: without `xmmd` the operating point converged, without the clock buffer it did not. The divide-by-2 and the first MMD cell are CML latches in loops, and from their balanced state the solver did not find a solution in the cold fast corner. The MMD bench already needed a state on its first cell at the cold slow corner.

## Fix

The transistor deck gives the divide-by-2 (`mq`, `mqb`, `core_p`, `core_n`) and the first MMD cell (`amp`, `amn`, `a0p`, `a0n`) a `.nodeset` of 1.1 and 0.6 V. A nodeset on the first cell alone, in either state, was not enough. With both, the fast operating point converges in under two minutes.

## Start of the ten transistor cycles

The ten transistor cycles at fast start from the settled filter voltages (vtune 0.702 V, C1 at 0.681 V and the pump node at 0.641 V on code 36), and there the operating point still did not converge, with the same nodeset or with a nodeset of every node from a converged run. The same deck converged with all three filter nodes at 0.685 V and failed at 0.69 and 0.72 V, so it is a matter of the starting point rather than of one bad node. `option gmin=1e-10`, `option rshunt=1e12`, a kick device on the divide-by-2 outputs and a start with `uic` from a saved state did not help. ngspice's transient fallback ran for over 25 minutes without a result, so the deck turns it off (`optran 1 1 1 0 0 0`) and a failed operating point stops the run at once.

The transistor decks now never ask for an operating point at the settled voltages. Every one of them (the probe, the ten cycles and the whole run) solves it with the three filter nodes at the preset vtune, where the probe run has already found it at that corner. Three behavioural current sources on the bench then pull vtune, C1 and the pump node to the settled voltages through 0.02, 0.5 and 0.2 S, from 20 ps until 1.5 ns before the first reference edge, and their conductance ramps to exactly zero in the last 20 ps. The settled voltages are read from the settling run at the same point of its reference cycle, 1.5 ns before one of its last reference edges, so the pump node carries the right part of its sawtooth when it is let go. The bench prints how far the filter nodes are from those voltages at the end of the hold (`cycles_hold_error_mv`) and stops above 2 mV. The method is the same at every corner.

A short run of the fast deck in this form (operating point at 0.685 V, nodes held at 0.702, 0.681 and 0.641 V until 3.09 ns, reference at 4.5 ns) found its operating point in about two minutes, and the nodes reached their targets within 0.5 ns. It also showed that the detector's down flip-flop came up set, which is in its own note ("Detector set at the start of the transistor loop").

With both changes the `loop` bench at fast ran the ten cycles (`runs/loop/fast`): the divider counted the modulus it was given in all ten intervals, the integrating node moved +21.0 mV against +21.3 mV predicted, the filter nodes were within 0.8 mV of the settled state when the hold ended, and `locked` is 1. The run took 48 minutes, 25 of them in the ten cycles.

