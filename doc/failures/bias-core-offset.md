# Bandgap core amplifier offset and temperature drift

## What was seen

In the first bias generator the two core nodes differed by 9 mV at typical and 13 mV at slow (DC operating point), against a designed ΔVbe of 54 mV. The output current was 90 uA instead of 100 uA at typical. After the amplifier was made longer (8 um by 2 um inputs and loads) the offset stayed at 8 to 12 mV.

## Cause

The amplifier's PMOS loads ran at a quarter of the current density of the core mirror, so the amplifier output (`vbp`) sat far from the voltage of its own diode load. The drain voltages of the input pair then differed by about 0.3 V, which the short-channel output conductance turned into a systematic input offset.

## Fix

The loads are now 2 um by 2 um, the same current density as the 4 um core units, so the diode side sits at `vbp` and the offset fell to 1 mV at typical and 2 mV at slow. This raised the PTAT part of the current, so R0 was lengthened from 50 to 62 um after a sweep of R0 over temperature, and R1 was set for 100 uA at typical. `vfix` now moves by 0.7% from -40 to 125 C at typical and by 1.6% at the slow process.
