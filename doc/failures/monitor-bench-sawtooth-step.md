# vtune monitor bench missed its own sawtooth

## What was seen

The first monitor bench ran the slow ramp and the 150 MHz sawtooth in one transient with a 20 ns largest step. At typical it reported every expected output edge. At slow and fast it reported one and two edges too few, because the upper comparator never tripped in the sawtooth part. vtune carried 3 mV of ripple there, not 60 mV.

## Cause

With a 20 ns step the simulator stepped over the pulse source that made the sawtooth, so the sawtooth's 30 mV mean was missing and the mean of vtune stayed below the fast corner's threshold.

## Fix

The bench runs the ramp and the sawtooth as two transients, the second with 0.5 ns steps, and prints the ripple that reached vtune (47 to 69 mV over the corners). Every edge count now matches at the three corners.
