# Behavioural PFD jitter from the adc_bridge

The first behavioural detector was built from XSPICE gates: an adc_bridge on `ref` and
`div`, two `d_dff` with a `d_and` reset and dac_bridges on the outputs. In the first
version of the closed loop at N = 25.9 (behavioural.sp, 5 µs, default tolerances) the
difference of the up and down pulse widths differed from the measured `div - ref` time
by 3.9 ps rms, with extremes of -13 and +6 ps. The delay from the `ref` crossing to the
`up` crossing spread over 13 ps.

## Cause

An adc_bridge reports a threshold crossing at the first time point after it, so every
edge is late by up to one time step. Around the kit buffers' edges the steps are about
5 ps. A 10 ps cap on the time step brought the error to 2.7 ps rms and a relative
tolerance of 1e-4 to 1.4 ps rms, at up to 2.5 times the run time.

## Fix

The detector in `pfd_behavioural.inc` is now made of continuous behavioural sources: the
input levels, edge windows, the up and down states and a latched reset are node voltages
that the solver follows like any other waveform. The same check then gave 0.07 ps rms
over a 1.5 µs run and 0.10 ps rms over the last 2.5 µs of the 5 µs run, at default
tolerances. The remaining timing noise of the loop is that of the transistor-level kit
buffers on `ref` and `fdiv`, about 0.75 and 0.84 ps rms, which comes from the placement
of time points on their edges.
