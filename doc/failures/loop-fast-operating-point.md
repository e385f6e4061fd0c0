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


## Probe at fast with the raised filter impedance

Once the filter's R1 went to 9.7 kOhm, C1 to 80 pF, C2 to 1.3 pF and C3 to 222 fF, the probe's operating point at fast failed again (`make record-loop CORNER=fast`, run folder `build/signoff/loop-fast`): dynamic gmin, true gmin and source stepping all failed, and ngspice stopped with "too many iterations without convergence" after 1.5 minutes. The settling run never started. The same probe deck with the filter of before converged through source stepping, so the filter values set it off. The filter nodes are held by `.ic` during the operating point and carry no current, so this is the same knife edge as above rather than a new fault in the filter.

In the last iterations the nodes that did not settle were the MMD's second TSPC cell (`xcell2`), `mod3` and the retiming flip-flop. Their dynamic nodes have no DC path with the clock held, and in the converged solution of the old filter they sat at 0.6 to 0.75 V. These were tried on the probe deck at fast, each stopping as above:

| Change to the probe deck | Result |
|---|---|
| `option klu` | fails |
| filter nodes started at 0.68 or 0.70 V instead of 0.6847 V | fails |
| `gminsteps=100 srcsteps=100 itl1=500` | fails |
| `option noopiter` | fails |
| filter nodes held by the hold sources in place of `.ic` | fails |
| `.nodeset` of all 510 node voltages of the old filter's solution | fails |
| `.ic` on the retiming flip-flop's master and slave, either state | fails |
| `.ic` on `ab` and `mb` of the three TSPC cells at the supply | fails |
| the divide-by-2 and first MMD cell states as `.ic` in place of `.nodeset`, which let the model bench's divider deck converge at fast | fails |
| `.ic` on all 110 MMD nodes from the old filter's solution | converges by dynamic gmin stepping |
| the latch states as `.ic`, and `ab` and `mb` of the three TSPC cells as `.ic`, all at the supply or all at 0 V | converges by dynamic gmin stepping |

The run with all 110 MMD nodes needs a solution from another circuit, so it is no method for the bench. The model bench's divider deck, the same top level with the MMD held at 26, now converges at fast with its latch states as `.ic` (failure note "Model bench divider deck at fast"), but the same change alone did not help the probe. Together with the TSPC cells' output-stage nodes it did, in either state, and that is a state the bench can write for itself at any corner. A copy of the bench with both changes in `transistor_deck` (all at 0 V) was started at fast: its probe found the operating point by dynamic gmin stepping and gave a divider delay of 239.0 ps (239.2 ps before the filter change), and its settling run had started when the run was stopped for want of time. The probe decks of the typical and slow records with the same two changes found their operating points by dynamic gmin stepping too (operating point and first 20 ps only). It is not in the bench yet, because the typical and slow records were made without it and no whole bench run has been made with it.

## A shunt on every node, tried and not kept

The probe was given a 1 GΩ shunt on every node (`option rshunt=1e9`), the aid that lets the model bench's divider deck converge at slow and -40 °C. At fast the probe then found its operating point and the whole bench locked at 0.31 ppm with `model_error_pct` 8.7 % (`signoff sim ... loop --corner fast`, run folder `build/signoff/loop-fast-ci`). But at slow the probe's operating point then failed in all three steppings, and at typical the shunt moved the probe's first divider edge 4 ps earlier, which left the ten cycles' deck no room for its hold before the first reference edge, so the bench stopped there (run folders `build/signoff/loop-slow-ci` and `build/signoff/loop-typical-ci`). The shunt was taken out again, and the probe at fast stays without an operating point.

## Fix, with the raised filter impedance

The transistor decks now hold the divide-by-2's and the first MMD cell's latch states as `.ic` in place of the `.nodeset`, and the output-stage nodes `ab` and `mb` of the three TSPC cells at 0 V, all through the operating point only. With that change the whole `loop` bench was run at each corner (`signoff sim signoff/sawquell.toml loop --corner CORNER`, run folders `build/signoff/lf_CORNER` of the working copy):

| Corner | Probe's divider delay | Settling run | `model_error_pct` | Ten cycles |
|---|---|---|---|---|
| fast | 239.0 ps (239.2 ps before the filter change) | locked, -0.072 ppm | 8.68 % | not run (typical alone under CI) |
| slow | 135.1 ps (134.3 ps in `runs/loop/slow`) | locked, -1.68 ppm | 4.70 % | not run |
| typical | 145.4 ps (145.6 ps in `runs/loop/typical`) | locked | see `runs/loop/typical` | ran |

So `lock_corners` and `model_agreement` are met at all three corners. At fast `model_error_pct` of 8.7 % is the same figure as the run with the 1 GOhm shunt, against 20 % allowed.
