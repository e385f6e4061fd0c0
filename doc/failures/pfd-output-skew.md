# Detector outputs with 50 ps between true and complement

## What was seen

The first detector drove `up` and `upb` from Q and Q_N through two `buf_2` cells. Q_N comes one inverter earlier than Q inside `sg13g2_dfrbp_1`, and the complement crossed 36 to 45 ps before the true output. Driving both from Q (a `buf_8` for the true output, an `inv_2` for the complement) fixed this into a 40 fF load, but the detector bench (`benches/blocks/pfd.sp`, typical) with the pump as load then showed `upb` crossing 51 ps after `up` on the rising edge and 48 ps on the falling edge. The 64 um PMOS switch gates are much heavier than 40 fF.

## Cause

The complement inverter was sized for a guessed load and not for the pump's PMOS switches.

## Fix

`upb` is now driven by an `inv_4`. At typical the up pair crosses within 9 to 13 ps and the down pair within 15 to 22 ps.
