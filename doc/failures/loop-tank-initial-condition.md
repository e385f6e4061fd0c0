# Transistor loop started with its tank held apart

## What was seen

In the loop bench's ten transistor cycles at slow, the core clock ran at 3.934 GHz against the 3.885 GHz target, 1.3 % fast, although vtune started at the lock point of the fitted tuning curve (0.52 V on code 22). vtune fell by 0.11 V within 50 ns as the loop pulled the VCO back. At typical the divider probe gave 7.846 GHz at 0.62 V on code 26, where the `vco` bench gives 7.768 GHz. The count and the sign of the correction were still right, so the bench reported lock, but the ten cycles did not start in lock as intended.

## Cause

The transistor deck started the tank with `.ic v(xdut.vco_p)=0.9 v(xdut.vco_n)=0.3`. The operating point is then solved with the tank nodes held, so the bank and varactor bias capacitors charge to the wrong voltages and return through resistors of 30 to 90 kohm. This is the effect recorded in "VCO bench start and vtune steps settle slowly", much larger here. Runs on code 26 at typical separated the causes one at a time.

| Deck, code 26, typical, 1.5 to 3 ns | VCO frequency |
|---|---|
| `vco` bench deck, kick from the operating point | 7.7656 GHz |
| same deck, real bias generator in place of the fitted sources | 7.7656 GHz |
| transistor loop, `.ic` at 0.9 and 0.3 V | 7.8532 GHz |
| transistor loop, `.ic` at 0.61 and 0.59 V | 7.8268 GHz |
| transistor loop without the clock buffer and the MMD, `.ic` at 0.61 and 0.59 V | 7.8275 GHz |
| transistor loop, kick from the operating point | 7.7714 GHz (vtune 0.61 V) |

## Fix

The transistor deck starts the tank the way the `vco` bench does: a 50 ps pulse on a 16 um NMOS on `vco_p`, with an idle twin on `vco_n`, both connected from the deck to the flattened tank nodes. Only the filter nodes keep an `.ic`. The loop bench was rerun at every corner after the change.
