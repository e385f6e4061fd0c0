# Pump current lost at the ends of the range at slow

## What was seen

The first complete pump (simple NMOS mirror for the down source, 10 um NMOS and 20 um PMOS switches, 2 um PMOS loads in the replica amplifier) was swept at slow with the node forced from 0.1 to 1.1 V and 100 uA into `ibias`:

| Node voltage | Up (uA) | Down (uA) | Up against down |
|---|---|---|---|
| 0.25 V | 637 | 631 | +1.0% |
| 0.60 V | 770 | 770 | 0.0% |
| 0.95 V | 631 | 782 | -19.3% |

Down lost 18% from 0.6 to 0.25 V, and up lost 19% at 0.95 V, so the pump missed both the 10% current window and the 3% match.

## Cause

Three things added up.

- The short-channel NMOS has a low output resistance even at `l=1u` (about 20% current change from 0.25 to 0.95 V for a plain mirror at slow), so a plain mirror cannot hold 10%.
- The 10 um NMOS switch dropped 100 mV at 0.25 V, and the 20 um PMOS switch 110 mV at 0.95 V, leaving the sources with almost no headroom.
- The replica amplifier's 2 um PMOS diode loads needed 0.75 V of Vsg at slow, which pushed its NMOS input pair into triode when the inputs were at 0.95 V. The replica node then stopped at 0.89 V and the up source was no longer matched.

## Fix

The down source and the offset sink became low-voltage cascodes, with the cascode gate leaving about 0.15 V on the source device. The source fingers went from 5 to 7.5 um. The NMOS switches went to 40 um and the PMOS switches to 64 um, the up source to 240 um, and the replica amplifier's PMOS loads to 10 um at `l=0.5u`. The pump DC bench at slow now gives 676 uA at 0.25 V against 707 uA at 0.6 V (4.4% worst over 0.25 to 0.95 V) and up within 0.7% of down over the same range.

The current still sags outside that range at slow: 20% low at 0.15 V (both directions), and up is 2.4% below down at 1.05 V.
