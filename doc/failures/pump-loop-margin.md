# Replica and dump loops with little phase margin

## What was seen

With 1 pF (replica) and 0.5 pF (dump) Miller capacitors, a 0.4 V step on the pump node at fast left the dump node still 0.13 V off 200 ns later. The capacitors were raised to 3 pF and 2 pF, but a 10 mV step at fast still made the dump node overshoot by about 100% and the replica node by 30 to 50%. Loop gains taken by breaking each amplifier's positive input (series AC source at the gate) gave these phase margins with 20 uA tails:

| Loop | 0.25 V | 0.6 V | 0.95 V |
|---|---|---|---|
| Replica, typical | 65 deg | 50 deg | 67 deg |
| Dump, typical | 67 deg | 49 deg | 77 deg |
| Replica, fast | 61 deg | 43 deg | 60 deg |
| Dump, fast | 60 deg | 42 deg | 64 deg |

## Cause

Near mid range both input pairs of the complementary amplifiers conduct, so their transconductance doubles and the unity-gain frequency (up to 27 MHz at fast) came close to the output pole of the second stage.

## Fix

Both amplifier tails were halved to 10 uA, with the 3 pF and 2 pF capacitors kept. The worst margin is now 56 deg (dump, fast, 0.6 V) and 58 deg (replica, fast, 0.6 V), with unity-gain frequencies of 0.7 to 17 MHz over the corners and node voltages.
