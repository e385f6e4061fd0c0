# VCO bench start and vtune steps settle slowly

## What was seen

At code 31, typical, a transient started with `.ic v(outp)=0.8 v(outn)=0.4` ran 4.6 MHz above the same transient started from its operating point by a short NMOS pulse on `outp`, and the offset was still there after 15 ns. After a 50 mV step of vtune (0.55 V to 0.6 V) the frequency covered 50% of its 4.6 MHz change in 0.5 ns, 85% in 1.5 ns and 95% in 3 ns.

## Cause

The operating point of an `.ic` run is solved with the tank nodes held apart, so the bias capacitors of the varactors and the bank capacitors charge to the wrong voltages. They return through the 30 kohm varactor bias resistors, the 90 kohm bank pull-ups and the 50 kohm tail filter, whose time constants run from 1.5 ns to 291 ns. A vtune step shares charge between a varactor and its bias capacitor, and the varactor gate then returns with the 1.5 ns time constant of the bias resistor and capacitor.

## Fix

Our benches start the tank with a 50 ps pulse on a 16 um NMOS from its operating point and run one transient for each code and vtune. A start from the operating point still moves every slow node, because the tank's common mode and the rectified charge of the varactors and switches change as the oscillation builds, and the tail gate then needs about 1.5 us to return. Every VCO deck therefore holds the slow nodes at their operating point while the tank starts and lets them go before its window (failure note "VCO tuning tables described a VCO that had not settled"). A staircase of vtune steps in one transient needs 10 to 20 ns after each step for the varactor gates. The highest frequency at the slow corner is 8.67 GHz, so 50 steps a cycle needs a step of 2.3 ps or less there.

## Local slopes

The offset left on the varactor gates hardly moves a frequency, but it moves a slope over 0.1 V. Against 5 ns of settling, codes 0, 31 and 63 at typical gave local gains up to 8 % off after 0.6 ns (the 0.85 V slope low, the 0.6 V slope high) and up to 2.8 % off after 2 ns. With the holds the tables settle for 1.9 ns, and their local gains agree with settled runs as that note records.
