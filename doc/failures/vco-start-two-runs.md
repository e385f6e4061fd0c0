# VCO start-up split into a bias run and a tank run

## What was seen

The model bench's start-up run (the bias generator and the VCO from zero supply, code 0) takes about 38 minutes at typical, because once the tank runs the steps stay near 6 ps for more than a microsecond. We tried to split it: a bias run from zero supply with a copy of the VCO core's bias diode in place of the VCO, then a run that kicks the tank from the settled operating point, their sum taken as a bound on the start-up.

At typical (a trial under `signoff sim`, not recorded) the bias outputs settled 1.20 µs after `en` and the kicked tank reached its final supply current within 1 % after 0.37 µs, a sum of 1.57 µs. The single run from zero supply (`runs/model/typical`, before this change) gave 2.14 µs. The sum is no bound.

With the whole VCO in the bias run the tank starts by itself at the end of the supply ramp (1.04 µs), from the small imbalance of its divide-by-2 load, and the run then needs the short steps anyway.

## Cause

The bias run leaves out the VCO's own slow networks, which start from zero with the supply: the tail gate filter (50 kΩ with 1.35 pF) and the varactor blocks' bias capacitors. In the single run they are still moving when the bias generator has settled.

## What is kept

The single run from zero supply stays, in a lane of its own beside the tuning sweep, so it no longer adds to the bench's run time.
