# Pump mirror ratio off by 40% with unequal finger widths

## What was seen

A DC sweep of the down-current mirror at typical (a 25 um diode at 100 uA against a 200 um output) gave 1.18 mA at 0.6 V instead of about 0.8 mA. The same output drawn as eight 25 um devices, or as one 200 um device with `ng=8`, gave 0.84 mA.

## Cause

The PSP model of `sg13_lv_nmos` depends strongly on the finger width. A single 200 um finger is not the same device as eight 25 um fingers, so a mirror whose two sides have different finger widths does not copy its ratio.

## Fix

Every mirror in `charge_pump` and `bias_gen` is built from one unit finger (7.5 um for the pump's NMOS sources, 5 um for its PMOS sources, 4 um for the bias generator's PMOS units) and scaled with `ng`. The ratios now hold within 1% in the pump DC bench (`benches/blocks/pump_dc.sp`), for example 802.8 uA of down current for 100 uA in at typical.
