# Loop bandwidth below 1.0 MHz at the low bands

## What was seen

With the first loop filter (R1 8.2 kΩ, C1 94 pF, C2 2.1 pF, R3 34.8 kΩ, C3 262 fF with the VCO input) and the cascoded pump, the model gave a bandwidth of 0.9996 to 1.656 MHz at typical and 0.854 to 1.680 MHz at slow over the 64 bands and the five local-gain points, with margins of 60.9° and 58.1° (records of `runs/model/typical` and `runs/model/slow` at commits 0689481 and ddf454e). The lowest bandwidths sit at the low bands at 0.75 and 0.85 V, where the local gain is lowest, and `loop_bw_low` missed at both corners.

## Cause

The filter was sized for 60 MHz/V at 1.4 MHz. The local gain now runs from about 50 to 94 MHz/V (failure note "Local K_VCO outside 58 to 88 MHz/V"), and at slow the pump delivers about 0.875 of the 0.8 mA design current into an R1 that is 12 % higher, so Icp R1 holds but the bandwidth spread is the local gain's spread. The geometric mean of the bandwidths sat at 1.29 MHz at typical and 1.20 MHz at slow, below the 1.41 MHz centre of the 1.0 to 2.0 MHz window. At slow the spread is 1.97 to 1, so the window has almost no room there.

Raising the pump current alone moves the third pole's share of the phase: with Icp 1.2 times higher the model gave 54.6° at slow on the same tables. So the filter's impedance is scaled instead, which keeps the pump, its charge gain and its spur behaviour as they were.

## Fix (first attempt at the row)

R1 and R3 are 1.18 times higher, and C1 and the total of C3 with the VCO's input (262 to 222 fF) 1.18 times smaller, which raises the loop gain by 1.18 with the zero and the third pole about where they were. C2 is a further 0.75 times smaller (1.3 pF of MIM, 1.39 pF with the pump node's switch and wire), which moves the C2 pole up and restores the margin at the top of the range. Before the change we ran the model on the recorded tables of typical and slow with the filter values scaled in the parameter file, over a few scales of Icp, C2 and C3, and chose the one that leaves the most room at slow. The `pump` bench's design gain is now 0.8 mA × 9.65 kΩ over the corner's R1.

| Corner | Bandwidth, MHz | Margin | Cold start | Modulator share of the jitter | Run |
|---|---|---|---|---|---|
| typical | 1.175 to 1.949 | 60.4° | 21.15 µs | 0.886 ps | `runs/model/typical` |
| slow | 0.992 to 1.954 | 57.7° | 21.45 µs | 0.730 ps | `runs/model/slow` |
| fast | 0.9987 to 1.828 | 62.8° | 20.67 µs | 1.010 ps | `runs/model/fast` |

The row is met at typical and missed by 0.8 % at slow and 0.13 % at fast, and `loop_bw_high` and `phase_margin` are met at every corner.

## Second attempt, not kept

At slow the bandwidth spans 1.97 to 1, so the 1.0 to 2.0 MHz window leaves a scale of 1.008 to 1.023 on the filter's impedance for slow to fit, and fast needs at least 1.0013. We ran the model on the three recorded parameter files with R1 and R3 1.015 times higher and C1 and C2 1.015 times lower (the values edited in a copy of each file, then `sawquell_model figures`). It gave 1.191 to 1.974 MHz at typical, 1.006 to 1.979 MHz at slow and 1.012 to 1.853 MHz at fast, with margins of at least 57.2°. So the rows would be met at every corner, but with 0.6 % to spare at slow. The pump's delivered charge at slow moved by 1 % between two runs of the same deck that started the pump node from different design gains, and the local gains carry up to 8 % of settling error, so we did not take a change whose margin is smaller than the measurement's. The filter stays at R1 9.65 kΩ.

## Third attempt: the whole range of one gain scale

`make bw-scan` runs the model on the three recorded parameter files with the pump current scaled from 0.98 to 1.04 in steps of 0.005 (the same loop gain as scaling Icp R1 with the filter's zero and poles kept), and writes `runs/model/bw_scan.md`. The worst margin over the corners to the 1.0 and 2.0 MHz limits is at most +0.63 %, at scales 1.015 to 1.020, and negative below 1.010 and above 1.025. So no setting of the loop gain gives the row more than about 0.7 % of room at slow, where the spread is 1.97 to 1, less than the charge gain and the settling error move between runs (see above). The scan changes no cell; the filter stays at R1 9.65 kΩ.

## What is left

The bandwidth spread is the local gain's spread (failure note "Local K_VCO outside 58 to 88 MHz/V"), and the window cannot hold it at slow with margin until the varactor blocks hold the local gain flatter. The row stays pending with 0.992 MHz at slow as its figure.
| fast | 0.9987 to 1.828 | 62.8° | 20.67 µs | 1.010 ps | `runs/model/fast` |

The cost is in the modulator's share of the jitter, which rises from 0.65 to 0.89 ps at typical, because the wider loop passes more of the MASH quantisation noise. With the other lines of the jitter budget this still leaves the total near 1.0 ps against the 1.5 ps limit, but it runs against the direction of design-review finding R18, which asked for more filter capacitance. At slow the window stays nearly full, so the row holds there only as long as the local-gain spread does not grow. At fast the lowest bandwidth (band 6 at 0.45 V) is 0.13 % under the limit, so `loop_bw_low` still misses there, and the modulator's share of the jitter is 1.01 ps.
