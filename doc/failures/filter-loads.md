# Loop margin and bandwidth at slow below the specification once the pump and the monitor load the filter

## What was seen

The model took its filter from a deck that drove the loop filter with only the VCO's tuning input on vtune, and its transimpedance held R1, C1, C2, R3 and C3 alone. In the top level two more blocks hang on the filter's nodes. Measured on transistors at the operating point, each alone on a source at 0.6 V (`filter.sp`):

| Corner | Pump's own capacitance | Replica amplifier's input low-pass | Monitor's input low-pass |
|---|---|---|---|
| typical | 597 fF | 194 kOhm into 961 fF | 202 kOhm into 526 fF |
| slow | 606 fF | 155 kOhm into 1317 fF | 200 kOhm into 580 fF |
| fast | 598 fF | 160 kOhm into 875 fF | 175 kOhm into 473 fF |

At 1.8 MHz and slow, vtune over the pump current was 7.60 kOhm at -36.8° with both blocks on, against 10.06 kOhm at -29.7° without them. With the loads in the model (`runs/model/filter-loads`, on the recorded tables) the smallest margin at slow was 53.4° (band 15, 0.55 to 0.65 V) and the smallest bandwidth 0.964 MHz (band 48, 0.80 to 0.90 V), against 55° and 1.0 MHz. Typical gave 55.4° and fast 55.8°.

## Cause

Both sense low-passes were sized for their own blocks, as a corner near 1 MHz, with no thought of what they put on the filter. Across the loop bandwidth the monitor's 200 kOhm and 0.5 pF admit about as much as C3, and the replica's 150 kOhm and 1 pF a fair share of C2. The pump's wide output cascodes and offset sink add 0.6 pF at the pump node, which C2's 1.3 pF had not counted. The model bench never saw any of it, and the model's agreement with the settling run on a phase step (within 9 %) did not show a loop gain about a fifth low.

## Fix

The bench first: the filter deck fits each block's own capacitance and its sense low-pass to the block's admittance at 0.2, 1 and 5 MHz, the model carries both low-passes as states (the monitor's comparators read the far end of theirs), and the linear loop takes the loaded transimpedance with the idle pump's conductance. A new own row, `filter_model_error`, holds the model within 2 % of the transistor filter with the pump, the monitor and the VCO on it as the top level wires them.

Then the circuit. Both sense low-passes are now 1.5 MOhm, into 80 fF at the replica amplifier and 120 fF at the monitor, which cuts their load on the filter about six to ten times across the bandwidth. That alone left 54.1° at slow, because of the pump's 0.6 pF. The monitor first had 30 fF, a corner near 1 MHz like the replica's, but then the model bench's monitor deck stopped at the upper trip at slow and fast with a time step too small (in the bias generator and at `ibias_mon`), in the first clean-clone CI of the change (commit 61113e6). With 96 fF or more it ran at both. We take the comparators' switching on the high-ohmic node as the likely cause, but it was not isolated; 120 fF gives about 250 ns and lags the deck's 5 mV/us ramp by about 1 mV.

We first counted that 0.6 pF in C2, with C2's MIM cut from 1.3 to 0.7 pF. The model then gave 57.5° at slow, but the larger sawtooth on the pump node took the pump's headroom: the charge gain fell to 0.827 to 0.926 at typical and 0.774 at slow on the pump bench, and a run with the old replica low-pass gave the same, so the cut and not the low-pass was the cause. C2 stays 1.3 pF.

R3 is cut from 41 to 28.7 kOhm instead. With the VCO's tuning input at code 0 (about 380 fF of C3 in all) the third pole moves from about 9 to 13 MHz at slow, which gives back the margin without touching the pump node's sawtooth. It costs about 1.5 dB of reference spur.

| Corner | Bandwidth | Margin | Model against the loaded filter | Reference spur | Pump charge gain |
|---|---|---|---|---|---|
| typical | 1.194 to 1.743 MHz | 60.2° | 0.49 % | -50.3 dBc | 0.935 to 0.982 |
| slow | 1.092 to 1.761 MHz | 57.6° | 0.52 % | -54.5 dBc | 0.873 to 0.946 |
| fast | 1.092 to 1.634 MHz | 62.1° | 0.33 % | -46.6 dBc | 0.933 to 0.955 |

These are the `model` and `pump` benches in the clean-clone CI of commit 8dc7e68 (`runs/model/CORNER`, `runs/pump/CORNER`). Before the change the clean-clone CI of commit 5d4cf70 gave -51.9, -56.1 and -48.1 dBc of spur and 0.945 to 0.979, 0.872 to 0.944 and 0.925 to 0.974 of charge gain, so the spur rose by 1.5 to 1.6 dB and the charge gain at slow, a listed miss, held. With the loads in the model its error on the settling run's phase step fell from 2.7, 5.1 and 8.9 % to 1.7, 3.1 and 4.6 % (`runs/loop/CORNER`).
