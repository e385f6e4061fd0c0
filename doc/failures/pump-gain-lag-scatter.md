# Pump charge gain scatters with the last picosecond of the lag

## What was seen

At typical the pump bench was run twice on the same circuits, once from the old 600 ps start of the balance and once from the corner's recorded lag. The balance landed up to 1.2 ps apart, and `charge_gain_ratio` at 0.85 V went from 0.919 to 0.963, which turned the row `pump_charge_gain` at typical from missed to met. The two gain runs were then repeated with the same pattern and no balance, at lags 0.5 ps either side of the first landing and, at 0.80 and 0.85 V, 1.2 ps below it (schematic, `runs/pump/ab-cuts`):

| vtune | Lag of the gain runs (ps) | `charge_gain_ratio` | `ref_spur_dbc` |
|---|---|---|---|
| 0.35 V | 603.7, 604.2, 604.6, 604.7 | 0.966, 0.963, 0.973, 0.962 | -53.253, -53.234, -53.235, -53.219 |
| 0.80 V | 608.5, 609.2, 609.7, 610.2, 610.9 | 0.977, 0.960, 0.965, 0.962, 0.951 | -51.902, -51.900, -51.891, -51.883, -51.873 |
| 0.85 V | 608.5, 609.2, 609.7, 610.2, 610.9 | 0.955, 0.938, 0.919, 0.944, 0.963 | -52.047, -52.054, -52.045, -52.055, -52.043 |

The gain has no trend with the lag, and at 0.35 V two runs 0.1 ps apart differ by 0.011. The spur, the ripple and the node extremes move smoothly, the spur by 0.02 dB a picosecond at most.

## Cause

The gain is the difference of the mean cycle charge of the two runs (about 31 fC) over the difference of their mean widths (40 ps). Each mean is the small remainder of some 480 fC a cycle of up-minus-down charge against the offset charge, so an error of 1 fC in one run's mean, 0.2 % of that charge, moves the ratio by about 0.03. The scatter is of that size. We have not yet found whether it comes from the simulator's tolerances (the decks run with ngspice's default `reltol` and a 20 ps step limit) or from the pump itself.

## Fix

None yet, so a single run's gain at one point is good to only about ±0.02. The record at typical on commit 873edf7 (0.919 at 0.85 V) and the present one (0.951 at worst, at 0.80 V) are therefore both within the scatter of the 0.93 limit, and the row's verdict at typical depends on which picosecond the balance lands on. Averaging the gain over two or three pairs of runs a few picoseconds apart, or tighter tolerances on the two gain runs, would tell the two causes apart, at some processor time.
