# VCO tuning tables described a VCO that had not settled

## What was seen

Every tuning table (the sweep, the drift decks, the loop bench's band search and fit, and through them the model) took its frequencies 0.6 to 2.85 ns after the tank was kicked from its operating point. At band 26 and 0.45 V at typical that deck's VCO ran at 7.7566 GHz after 2 ns and 7.7658 GHz after 390 ns, still rising, and a whole transistor loop run ran 11 to 15 MHz above the fitted curve. Against runs settled for hundreds of nanoseconds, codes 0, 31 and 63 at typical read up to 1970 ppm low, and their local gains up to 8.9 % off (0.80 to 0.90 V), with the deck of commit e537f12 and frequencies from cubic crossings.

A plain run of the same deck for 1.03 µs at 2.2 ps steps (code 26, 0.45 V, typical, 45 processor minutes) gave these cycle averages:

| Time | Frequency (GHz) | Tail gate (V) | Bank bit 4 (V) | Varactor gate, block 3 (V) | Divider input (V) |
|---|---|---|---|---|---|
| operating point | | 0.64849 | 1.19999 | 0.60061 | 0.83316 |
| 2 ns | 7.761414 | 0.64106 | 1.19637 | 0.59718 | 0.83217 |
| 20 ns | 7.757065 | 0.64172 | 1.19946 | 0.60060 | 0.83314 |
| 200 ns | 7.762548 | 0.64452 | 1.19989 | 0.60061 | 0.83315 |
| 1025 ns | 7.768974 | 0.64757 | 1.19998 | 0.60062 | 0.83316 |

A fit of the tail gate from 100 ns on gives a time constant of 291 ns and a frequency 44 ppm above the value at 1.03 µs, with 268 ppm of frequency a millivolt of tail gate.

## Cause

When the tank starts, the mean of the tail node falls by about 40 mV (1.107 V at the operating point). The tail device's gate-drain capacitance passes a fifth of that step to the tail gate, 7 mV, which returns through the 50 kΩ of `xrf` with `xcf` and the tail device's gate, 5.8 pF in all. The rest of the slow nodes take the start the same way, from the tank's common mode and the rectified charge of their nonlinear capacitances, and return through their own resistors: the varactor gates through 30 kΩ in about 1.5 ns, the divider's clock inputs through 26 kΩ in 2 to 3 ns, and the bank's switch nodes through 90 kΩ in up to 20 ns (bit 5). Each of these nodes returns through a resistor to a bias that carries no DC current, so its settled mean is its operating point; the table above shows every one of them there after 1 µs except the tail gate, which needs about 1.5 µs.

A tail gate left free for microseconds at 2.2 ps steps goes further, to about 0.7 mV below its operating point (band 26). That part is the solver's: with the tail gate held at its operating point the hold supplies 5 to 23 nA at 2.2 ps steps (codes 0 to 63, higher codes more) and under 1 nA at 1.1 ps, so it comes from the time step and not from the circuit, and a plain run of any length at 2.2 or 2.5 ps carries it. The same comparison shows that 2.2 ps steps put the whole VCO about 890 ppm below the limit of small steps (7.838604 GHz at 2.2 ps and 7.843808 GHz at 1.1 ps, code 31 at 0.30 V), so tables and transistor runs agree only at the same step.

## Fix

`vco_deck` holds every slow bias node at its operating-point value while the tank starts: the tail gate, the varactor gates and control nodes of the four blocks, the bank's switch nodes and the divider's clock inputs. A hold is a bench-only current source in `vco_holds` that samples its node at the operating point and pulls the node back within about 50 ps. Pairs are held in their common mode only, so the tank's own swing is not loaded. The holds are let go along a half cosine, the bank, varactor and divider holds from 1.0 to 1.3 ns and the tail gate from 1.5 to 1.8 ns, once the tank's common mode has settled, and the frequency is taken from 1.9 to 2.3 ns on the design circuit alone. Frequencies come from rising crossings refined on the cubic through the two samples either side (`smooth_crossings`), because the linear estimate wanders by tens of ppm from edge to edge at 50 samples a cycle.

The first check at slow turned up one more late start. The divide-by-2 begins at a balanced operating point and, at slow, toggled only from 2.1 ns on; until then it loads the tank differently, and code 31 ran some 50 ppm apart inside the window. The decks now kick the divider's outputs apart with 100 µA for 30 ps beside the tank's kick, and it toggles from 0.09 ns.

`make vco-settling CORNER=...` (`tools/bench_vco_settling`) checks the tables at codes 0, 31 and 63 against one reference run a code: 150 ns at 0.30 V, then 20 ns at each later voltage and at 0.30 V again, measured over the last 4 ns of each step. Nothing is held in the reference but the tail gate's mean, through 1 kΩ for the whole run (6 ns, and 0.1 % of the gate's impedance at twice the carrier), so that the solver's current does not pull it away. The change between the two windows at 0.30 V is the reference's own drift.

| Corner | Worst frequency error (ppm) | Worst local gain error (%) | Worst of the five gain points (%) | Reference drift (ppm) | Run |
|---|---|---|---|---|---|
| typical | 31.3 (code 0, 0.70 V) | 0.26 (code 63, 0.65 to 0.70 V) | 0.19 | -0.72 | `runs/vco-settling/typical` |
| slow | 16.2 (code 0, 0.70 V) | 0.21 (code 63, 0.55 to 0.65 V) | 0.21 | -0.62 | `runs/vco-settling/slow` |
| fast | 61.5 (code 0, 0.90 V) | 0.91 (code 63, 0.50 to 0.55 V) | 0.40 | -1.03 | `runs/vco-settling/fast` |

The reference is not a plain 1 µs run: its tail gate's mean is held at the operating point, and each later voltage gets 20 ns. The plain 1.03 µs run above shows every slow node back at its operating point by then, and the 2.2 ps step's own pull on a free tail gate would add a solver artefact of about 0.7 mV (some 190 ppm) to a plain run, so the held reference is the closer one to the circuit.

## Cost

A sweep point now runs 2.3 ns instead of 1.75 ns, and the holds add about 5 % a step: about 2.4 processor seconds a point, 20.5 minutes for the 64-code sweep at a corner on an idle machine (`runs/vco-settling/ab-timeline`). Two shorter timelines, window from 1.4 ns and from 1.1 ns, missed 100 ppm at typical and fast and were not kept (same folder).
