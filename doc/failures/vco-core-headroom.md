# VCO core starved by the 1.2 V stack

## What was seen

The first core had 12 um NMOS and 30 um PMOS cross-coupled pairs at 0.13 um and a 30 x 4 um tail at 0.5 um. At typical it drew 1.14 mA instead of 3 mA, its bias diode sat 0.92 V below the supply, and the tank had only reached 25 mV after 8 ns. Widening the pairs to 24 um and 48 um gave 2.3 mA and 0.95 V peak differential at typical, but at the slow corner the amplitude was 0.2 V after 10 ns and 0.5 V after 16 ns.

## Cause

With 1.5 mA a side, the NMOS and PMOS gate-source voltages add up to about 1.1 V, so the tail PMOS is left with about 0.1 V and runs in triode. The current is then set by the pairs, not by the mirror. The lv NMOS at 0.13 um also has a higher threshold than at 0.18 um: at 0.55 V gate and drain, typical, it carries 11.6 uA/um against 19.6 uA/um.

## Fix

The NMOS pair is 40 um at 0.18 um and the PMOS pair 120 um at 0.13 um, and the tail is 30 x 24 um at 0.3 um, so that its mirror still holds at 0.1 V. The VCO now draws 2.65 mA at typical, 2.39 mA at slow and 2.85 mA at fast (code 31, bias diode included), and the slow corner reaches 0.93 V peak differential at code 0 within half a nanosecond. The current stays below the 3 mA that the mirror asks for, because the tail remains at the edge of saturation.
