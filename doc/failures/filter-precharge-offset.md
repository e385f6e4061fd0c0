# Precharged vtune held below 0.6 V by the pump's offset current

## What was seen

The pump sinks its 80 uA offset from the filter's input node all the time, also while `pre` is high. With 20 um NMOS precharge switches at both plates of the zero and a 500 Ohm test source for `vpre`, vtune settled at 0.528 V at slow instead of 0.6 V. With a 100 um switch on `in` and a 50 Ohm source it settled at 0.584 V (slow), 0.591 V (typical) and 0.593 V (fast).

## Cause

The filter has no `vdd` pin, so the precharge switches are NMOS only. Their gate sees 1.14 V against 0.6 V at slow, which leaves about 0.1 V of overdrive after body effect and makes even a wide switch several hundred Ohms. The offset current flows through it.

## Fix and what is left

The switch on `in` is 100 um (about 150 Ohm at slow) and the one on the C1 plate 20 um. The bias bench (`benches/blocks/bias.sp`), with the real `vpre` buffer, the pump and the filter, gives:

| Corner | vtune after precharge | Time to within 1% |
|---|---|---|
| typical | 0.590 V | 0.59 us |
| slow | 0.579 V | 0.60 us |
| fast | 0.593 V | 0.44 us |

The time meets the 1 us step of the start-up budget. The level is 7 to 21 mV below 0.6 V, about 0.5 to 1.5 MHz of VCO frequency during the band search at 72 MHz/V, which is well under one band step. The pump's pulses must not run while `pre` is high, because the switch cannot absorb 0.8 mA.
