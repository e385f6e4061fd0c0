# Monitor thresholds moved with the VCO's PTAT bias in the model bench

## What was seen

At slow the model bench's monitor deck stopped with "a monitor output did not rise": on the ramp up to 0.90 V the upper comparator never tripped.

## Cause

The bias generator has no output for the monitor yet, and the deck made the monitor's 10 µA from a copy of the VCO's sink diode. Since one third of the VCO current became PTAT, that diode carries more than 10 µA at 125 °C and less at -40 °C, and the monitor's thresholds move with the current.

## Fix

The deck copies the generator's flat 10 µA diode for the tails (`nbias`) instead. Run by hand through the deck alone under `signoff sim`, the thresholds are 0.333 and 0.832 V at slow, 0.341 and 0.855 V at typical and 0.351 and 0.882 V at fast. They still move by about 25 mV with the bias current's spread across the resistor corners, and the model uses the measured values. The generator's own monitor output is on the pending list.
