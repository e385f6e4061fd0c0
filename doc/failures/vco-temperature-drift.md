# Frequency drift with temperature at a fixed code

## What was seen

At typical process and 1.2 V, with vtune at 0.6 V, the frequency rises from -40 C to 125 C by 22 MHz at code 0, 27 MHz at code 31 and 32 MHz at code 63. At the mean K_VCO of those bands the loop must move vtune by 0.33 V, 0.36 V and 0.43 V to hold the frequency, against the 0.15 V of the plan.

## Cause

Heating only one group of devices by 165 K, with the rest at -40 C, split the 27 MHz of code 31 as follows: core +27 MHz, varactors -5 MHz, bank switches +4 MHz, divide-by-2 load +2 MHz. The resistors and MIM capacitors move it by less than 1 MHz. The core does it through its amplitude. The tail runs at the edge of saturation, so a hot core draws about the same current but swings less (1.05 V against 1.12 V peak differential), and the large-signal capacitance of the cross-coupled devices falls with the swing. At -40 C the frequency moves by -2 MHz for every 1% more bias current (90, 100 and 110 uA gave 7.859, 7.836 and 7.819 GHz).

## Fix

Not fixed in the VCO. With 120 uA instead of 100 uA at 125 C the amplitude returns to 1.09 V and code 31 lands 4 MHz from its -40 C frequency, which is 0.06 V of vtune. A VCO bias current that rises by about 20% from -40 C to 125 C (about 1200 ppm/K) would therefore hold the drift well inside 0.15 V. Until the bias generator provides it, the vtune monitor has to follow the drift by stepping the band, one or two steps across the whole temperature range.
