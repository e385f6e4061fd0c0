# Model's vtune monitor on the unfiltered vtune

## What was seen

The first band-step case of the logic bench scaled the typical table so that the locked band's lock point sat 20 mV above the monitor's upper trip. The model's loop settled there, but the monitor never held `mon_hi` for the 256 cycles of a trip, and the band was not stepped in 80 us. vtune at the reference edges moved between 0.827 and 0.885 V in samples taken every microsecond.

## Cause

The model compared vtune itself with the thresholds. In lock vtune carries a sawtooth at the reference rate of several tens of millivolts from the pump's pulses, larger than the monitor's 15 mV of hysteresis, so the output fell at its release threshold every few cycles and the trip count started again. The transistor monitor sees vtune through its own low-pass of about 100 ns, which takes the sawtooth down about a hundred times.

## Fix

The model carries the monitor's input as a state of the filter, vtune through a first-order low-pass whose time constant the model bench measures on the monitor's deck (`monitor_filter_s`, 85 to 126 ns over the corners and temperatures), and compares that with the trip and release thresholds. The case then stepped the band once and relocked where the table predicts.
