# Loop bench at fast, stopped at its probe

`make record-loop CORNER=fast` was run on 2026-12-21 at commit f8e02f2 (filter with R1 of 9.7 kOhm). The band search ran (code 34), then the probe, the first transistor deck, found no operating point: dynamic gmin stepping, true gmin stepping and source stepping failed, and ngspice stopped with "too many iterations without convergence" 1.5 minutes in. The settling run, the model's step and the ten cycles did not run, so the run has no `locked` and no `model_error_pct`. The cause is in the failure note "Transistor loop operating point at the fast corner".
