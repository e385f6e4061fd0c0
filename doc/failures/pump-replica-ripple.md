# Modulator pattern turned into pump charge by the replica loop

## What was seen

The settling run at N = 25.9 (typical, transistor detector, pump, filter and bias generator around the behavioural oscillator and dividers, modulator in Icarus) showed a core-clock phase wander against the reference of 13.0 ps rms and 43 ps peak to peak from 0.7 to 1.5 us, with a straight line removed. The windows of 40 reference cycles read -72 to +31 ppm over the same span. With the behavioural pump in place of the transistor pump the wander was 1.3 ps. vtune moved over 0.48 to 0.73 V against 0.55 to 0.64 V with the behavioural pump.

## How it was found

We replayed the loop open: the detector, pump, filter and bias generator were driven with the `fdiv` lead on `ref` recorded in the settling run, and the charge into the filter was integrated over each reference cycle. The charge was fitted against the lead and vtune, and the residual was passed through a first-order low-pass at the 1.4 MHz loop bandwidth and divided by the pump gain, which gives an estimate of the phase wander that it causes. Some variants held a pump node with an ideal source, in a copy of the pump used only for this search.

| Replay variant | Residual, as phase |
|---|---|
| Pump as it was | 20 to 25 ps |
| Pump as it was, ideal detector outputs free of skew | 14 ps |
| Behavioural pump | 1.0 ps |
| `vgp` held by an ideal source | 1.5 ps |
| `dump` held at `out` by an ideal follower | 33 ps |
| `vcas` and `ibias` held by ideal sources | 26 ps |
| Replica input through a low-pass (the fix) | 1.4 to 1.9 ps |
| The fix, with ideal detector outputs free of skew | 1.0 to 1.5 ps |
| The fix, with a `buf_1` in place of the delay cell (494 ps reset) | 1.9 ps |

Only the variants that took the pump node's ripple away from the replica amplifier came near the behavioural pump. During an up pulse the pump delivered 640 to 740 uA instead of 800 uA, and the gain fitted over many cycles was 580 uA.

## Cause

The replica amplifier compared the replica node with `out` itself. `out` swings by 0.2 to 0.3 V within each reference cycle as the up pulse charges C2, and the amplifier followed that swing and moved `vgp` by several mV while the up current was on. The swing depends on the pulse width, so the up-current error is a product of the modulator pattern with itself, and its low-frequency part is a charge error of a few fC per cycle. The replica only has to match the currents at vtune, which moves slowly in lock.

The detector sets how much of this error reaches the loop. With the old pump, ideal skew-free outputs on the kit flip-flops brought the replay figure from 25 to 14 ps, and the behavioural detector (150 ps reset, 50 ps edges) gave 1.6 ps in the settling run from 0.2 to 0.42 us, against 11 ps with the transistor detector over the same span. With the fix in place the detector outputs no longer matter at this level. Ideal skew-free outputs changed the replay figure from 1.40 to 1.46 ps with the lead set for zero mean charge, which is within the spread of the method, so the detector is left as it was.

## Fix

The replica amplifier's inverting input takes `out` through a 150 kOhm `rhigh` and a 1 pF MIM capacitor (corner near 1 MHz). The DC path is unchanged, and the pump bench figures moved only with the bias generator's output current, by under 1%. A low-pass on the dump buffer's input as well gave no further gain in the replay (2.15 against 1.91 ps), so the buffer still follows `out` directly.

| Settling run, typical, 0.7 to 1.5 us | Wander rms | Peak to peak | vtune |
|---|---|---|---|
| Transistor detector and pump, before | 13.0 ps | 43 ps | 0.48 to 0.73 V |
| Transistor detector and pump, after | 1.15 ps | 5.9 ps | 0.56 to 0.64 V |
| Behavioural detector, transistor pump, after | 1.31 ps | 6.3 ps | 0.56 to 0.64 V |

In 3 us runs the 40-cycle windows from 2.0 to 3.0 us read -37 to +27 ppm before and -12 to +6 ppm after. What remains after the fix is mostly the slow tail of the loop's settling, which decays with about the R1 C1 time constant (0.8 us), and the windows stay within 10 ppm from 2.6 us.
