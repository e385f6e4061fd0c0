# Detector set at the start of the transistor loop

## What was seen

A short run of the fast transistor deck, with the filter nodes held at their settled voltages until 3.09 ns, showed the pump node 5 mV below its target during the hold, and after the hold it fell from 0.632 V to 0.17 V within 1.3 ns, before the first reference edge at 4.5 ns had arrived. vtune followed it through R3 from 0.701 V to 0.657 V. The probe run, which has no reference at all, showed the same from time zero: the pump node went from 0.685 V to 0.07 V in 2 ns and vtune to 0.17 V by 16 ns.

## Cause

The pump sank its full current from the start. In the operating point the detector's down flip-flop (`qdn`) was set and its up flip-flop cleared, although the detector carries `.nodeset v(qup)=0 v(qdn)=0`. fdiv is high in that operating point and the flip-flop's D pin is tied high, so a set state is as consistent as a cleared one for the solver, and the nodeset on the output alone did not choose between them. The same deck at typical, code 26 and 0.626 V, came up with both flip-flops cleared.

## Fix

The transistor decks give both detector flip-flops the cleared state by `.ic`, on the outputs and on the master and slave nodes of the kit cell (`net6` and `net2` at VDD, `net4` and `net5` at 0 V), which is the detector's state between reference edges in lock. With it the fast operating point converged as before, both flip-flops stayed cleared, and the held pump node sat 0.4 mV from its target, which is the offset current across the hold conductance.

The settling run has the same detector, and its probe at fast (no reference) showed the pump node falling only at the offset current, 41 mV in the first nanosecond, until the first divider edge. Its detector came up cleared, so the settling deck was left as it is.

## Early divider edge

With the detector cleared in the operating point, the probe at fast found fdiv low at time zero, a divider edge at 0.67 ns and the next at 5.80 ns, where the earlier operating point had fdiv high from the start and its first edge at 5.80 ns. The edge at 0.67 ns leaves no room for the hold before a reference placed 1.2 ns ahead of it, and it sets the down flip-flop with no reference edge to clear it. The ten cycles therefore place the reference against the probe's first divider edge that leaves at least 1 ns of hold, and an earlier divider edge gets a reference pulse of its own 300 ps after it, inside the hold. In a 5.5 ns run of the fast deck the detector was set at 0.8 ns, cleared again by 1.8 ns, and idle until the reference edge at 4.59 ns.

A second voltage source in series with the reference, for that pulse, made the fast operating point fail again (dynamic and true gmin stepping failed), although its value at time zero was 0 V. Every transistor deck now drives the reference from one piecewise-linear source, so that the probe and the ten cycles have the same elements and the same operating point.

