# The ten transistor cycles did not start in lock

## What was seen

In the clean-clone CI of commit 5d4cf70, the first on the extracted bank and blocks at every corner, the fast corner's ten transistor cycles ran 1242 ppm above the target, with `correction_ratio` at 0.32, against 0.92 on the schematics. vtune rose from 0.72 to 1.06 V through the cycles, above the monitor's 0.87 V threshold. `locked` stayed 1, because the moduli matched and the correction had the right sign (`runs/loop/cycles-start`).

## Cause

There are two causes, and both hold at every corner.

- The loop bench's transistor decks (the probe and the ten cycles) kick the tank from its operating point without the slow-node holds that the sweep and band decks got for the design review's R29. Their VCO therefore runs 0.1 to 0.2 % below the band's fitted curve, in the slow start that R29 measured. With the holds added by hand to the fast cycles deck, it followed the fit within 20 ppm after 40 ns.
- The cycles' reference is placed against the probe's second divider edge. The cycles' own first whole interval runs at another modulus (at fast 28 core cycles against the probe's 24, at typical 25 against 26). The MMD's load of p races the modulator's first update differently, since the two runs start with different vtunes. At fast the reference therefore came 1.0 ns earlier than intended, and vtune rose with or without the holds.

## Fix

Not made yet: listed as `loop_cycles_start` on the pending list. The transistor decks are to take the sweep's holds, and the reference is to be placed against a divider edge of the cycles' own run. Then the bench runs at every corner against `runs/loop/cycles-start`.
