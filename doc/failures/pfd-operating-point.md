# No operating point for the detector bench

## What was seen

The detector bench (`benches/blocks/pfd.sp`) failed under `signoff sim` with "Transient op failed, timestep too small". The device named in the message changed from run to run (the bias generator's `xq1` at slow, the pump's `vbp` diode at fast), and small unrelated edits to `bias_gen` moved the failure between corners. The pump DC bench, with the same bias generator and pump but no detector, always found its operating point.

## Cause

At time zero both clocks are low, so the two flip-flops hold whatever state the solver lands on, and their reset path closes a loop through the NAND gate and the delay cell. The operating-point search wandered between latch states and did not settle, and it reported whichever device was furthest off at the end.

## Fix

`pfd` carries `.nodeset v(qup)=0 v(qdn)=0`, the state after a reset. With it the operating point of the detector bench is found at typical, slow, fast, slow at -40 C, and fast at 125 C and 1.14 V, with or without other hints. An earlier `.nodeset` on the bandgap core, added while the bias generator was suspected, was removed again.
