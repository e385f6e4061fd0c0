# Divide-by-2 latches without regeneration

## What was seen

The first divide-by-2 used a three-level latch: a mirrored tail, a clock pair driven through the input coupling caps, and the data and cross-coupled pairs on top. On the hand-run divide-by-2 bench at typical, 7.8 GHz in, the output swing stayed at 40 mV and the output crossings came at random. The tail node sat at 0.12 V, so the tail was in triode, and a kick on the master output decayed within two clock cycles.

A second try removed the tail and let the clock devices act as tails, with their gates biased from the `ibias` diode. It still did not divide. A DC sweep of one latch in hold showed a cross-pair gain gm R of about 0.7: with 4 um devices the pair ran at 0.88 V of gate drive and a gm/Id near 4.6 /V.

## Cause

At 1.14 V there is no room for three stacked devices plus a 0.35 V load drop, and the kit NMOS carries only about 65 uA/um at 0.75 V of gate drive. Small devices therefore sit at high overdrive, where gm/Id is too low for the latch to regenerate.

## Fix

The latches are tail-less: the clock device is the tail, and its gate sits at the diode voltage through rhigh behind the input coupling cap. The data pairs are 12 um and the cross pairs 20 um, which keeps them at low overdrive. With these sizes the latch shows negative differential resistance in hold, and the divider divides from 6.0 to 8.4 GHz at the slow corner and from 6.0 to 10 GHz at typical and fast, with 0.6 V peak differential in.
