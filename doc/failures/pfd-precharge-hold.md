# Detector pulsing into the precharge switch

## What was seen

During the band search the MMD is held at 16 and fdiv runs at about 243 MHz against the 150 MHz reference. The detector kept comparing the two, so its down output was high for most of each reference cycle, and the pump sank up to 0.8 mA through the precharge switch, which is sized for the 80 uA offset. The loop model put vtune at 0.46 to 0.50 V during the search instead of the 0.58 to 0.60 V of the bias bench (failure note "Band search made at 0.48 V instead of vpre").

## Cause

Nothing held the detector while `pre` was high. The flip-flops' reset came only from the AND of their own outputs.

## Fix

The detector has a `hold` input, wired to the buffered `pre` in `sawquell_analog`. The nand that forms the reset is now an `sg13g2_a21oi_1`, whose single input takes `hold`, so a high `hold` keeps both flip-flops cleared and the reset path still has two stages (gate and delay cell). Every deck that runs a locked loop ties `pre` low.

The detector bench (`benches/blocks/pfd.sp`) now ends with three cycles under `hold` (-100, +100 and 0 ps) and one cycle at +100 ps after it falls:

| Corner | Reset width, nand | Reset width, a21oi | Highest up and down under hold | +100 ps cycle after hold |
|---|---|---|---|---|
| typical | 551 ps | 570 ps | below 0.01% of VDD | 98.2 ps |
| slow | | 806 ps | below 0.01% of VDD | 100.4 ps |
| fast | | 415 ps | below 0.01% of VDD | 98.1 ps |

The a21oi's two-high PMOS stack releases the reset about 20 ps later at typical, which only lengthens the overlap of the two pump currents. The 5 ps cycles still give 0.97 to 1.03 of the expected charge at the three corners, so the dead zone stays closed.

In the model the detector is held cleared in the same way. With the MMD at 16 and `pre` high, its test run keeps vtune at 0.584 V, vpre less the offset current across the 200 Ohm switch, where the model without the hold gave 0.478 V.
