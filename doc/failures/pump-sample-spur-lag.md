# Mismatch samples read the reference spur below the locked loop's

## What was seen

A mismatch sample ran the modulator pattern once at the lag where a constant lag balances, and took the spur from that run. In two samples at typical the pattern's mean charge at that lag was -10 to -14 fC a cycle, so a loop under the modulator would lock 13 to 18 ps later. The nominal gain runs, 20 ps either side of the balance, show the spur growing with the lag by 0.009 to 0.035 dB a picosecond, so the samples read the spur about 0.2 to 0.5 dB lower than the locked loop would give.

## Cause

Two things put the lock point above the balance. The pump gives less charge on its longest pulses, so under the pattern the mean charge falls below that of a constant lag with the same mean. And the balance is judged on the last cycles of a six-cycle run, which lands a few picoseconds short: a 32-cycle constant run at the balanced lag still took -2 to -6 fC a cycle. The nominal bench was not affected, because it takes the worse of its two gain runs, and the later one sits 20 ps above the balance, beyond the 15 to 19 ps where the two runs' mean charge crosses zero at typical.

## Fix

A sample now runs a steady lag 20 ps above its balance (`pump_spur` in `tools/pump_deck.sh`). At the same lag the steady line came out 0.3 to 0.5 dB above the pattern's. On the two samples at typical the steady run reads 0.62 to 0.77 dB above the old figure, and on the nominal devices 0.30 and 0.36 dB above the nominal spur at 0.40 and 0.80 V (`runs/pump/ab-cuts`).
