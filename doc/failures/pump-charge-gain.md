# Pump charge gain off the design gain under the modulator pattern

## What was seen

In the ten transistor cycles of the `loop` bench the filter's integrating node moved 12.1 mV at typical and 9.1 mV at slow, against 20.3 and 21.7 mV predicted from 0.8 mA times the summed phase error over C1 + C2.

The `pump` bench measures the delivered charge per picosecond of up-minus-down width on the detector, pump and filter alone, with a MASH pattern on the divider edge (-471 to +474 ps) and the lag balanced at each tuning voltage. At typical, with the continuous offset current and C2 of 2.1 pF (`runs/pump/typical`):

| vtune | Gain, two runs 40 ps apart | Cycle by cycle | Ratio to the design gain | Pump node |
|---|---|---|---|---|
| 0.35 V | 0.949 mA | 0.682 mA | 1.184 | 0.160 to 0.595 V |
| 0.40 V | 0.810 mA | 0.696 mA | 1.011 | 0.207 to 0.636 V |
| 0.80 V | 0.707 mA | 0.700 mA | 0.882 | 0.610 to 1.009 V |
| 0.85 V | 0.605 mA | 0.675 mA | 0.756 | 0.661 to 1.048 V |

The design gain at typical is 0.801 mA (0.8 mA × 8.2 kΩ over the 8.19 kΩ of R1 at 25 °C). The ratio to it at the other corners (`runs/pump/slow`, `runs/pump/fast`):

| vtune | Slow, ratio | Slow, pump node | Fast, ratio | Fast, pump node |
|---|---|---|---|---|
| 0.35 V | 1.457 | 0.199 to 0.583 V | 1.200 | 0.121 to 0.636 V |
| 0.40 V | 1.186 | 0.243 to 0.613 V | 1.026 | 0.174 to 0.682 V |
| 0.80 V | 0.733 | 0.635 to 0.962 V | 0.956 | 0.574 to 1.052 V |
| 0.85 V | 0.603 | 0.689 to 1.004 V | 0.875 | 0.628 to 1.097 V |

At slow the gain at 0.85 V is 0.60 of the design gain. Runs of 24 cycles at a constant lag 60 ps either side of the balance, without the pattern, gave 0.39 there and 1.25 at 0.35 V, so the trend does not come from the method.

## Cause

Three things are mixed in the ten-cycle figure.

- **Charge still on C2.** The prediction took the whole charge as settled on C1 + C2. Through R1 the charge reaches the integrating node with the time constant R1 C1 C2 / (C1 + C2), 16.8 ns, so the last two or three cycles have moved it only in part. The `correction` measurement now carries each cycle's charge through the filter to the last reference edge (`sqmeasure correction`, `tools/measure/pump.cpp`), with R1, C1 and C2 measured at the corner and the design gain of the corner as the ideal pump current. In the `loop` bench at typical, rerun on the same cycles, an ideal pump predicts 16.3 mV, 0.80 of the old 20.3 mV, and the node moved 12.1 mV, 0.745 of the ideal pump.
- **The up source under the sawtooth.** During an up pulse the pump node rises by about 0.25 V. The up source has no cascode, and its drain node (the source of the two 64 µm switches and the drain of the 240 µm source, about 0.5 pF) follows the node, so part of the current charges that node instead of the filter. At typical with vtune at 0.6 V the current into the filter during a long pulse fell from 757 µA at 0.53 V to 713 µA at 0.70 V, against 805 µA from the pump's DC bench at 0.6 V. Cycle by cycle the gain is therefore 0.68 to 0.70 mA at every point.
- **The node's shift across R1.** When the phase error lasts, the mean pump current flows through R1 and lifts or lowers the pump node by R1 times that current. The pump currents depend on the node voltage, so the gain that the loop sees at its bandwidth differs from the cycle-by-cycle one. The bench takes it from two pattern runs 20 ps either side of the balance. With the continuous offset it falls from 1.18 of the design gain at 0.35 V to 0.76 at 0.85 V at typical, and from 1.46 to 0.60 at slow, so the loop bandwidth would move by tens of percent over the monitor's window from the pump alone. At the high end the up source runs out of headroom as the sawtooth lifts the node to 1.0 V and more. At the low end the gain rises above the design gain; the cause there was not isolated.

A static check agrees with the two-run figure. At typical and 0.6 V, runs of 24 cycles at a constant lag of 600 and 900 ps settled at -118 and +118 fC a cycle with the node 129 mV below and 175 mV above the integrating node, a gain of 0.785 mA. The two-run figure at the same point was 0.804 mA.

## Fix tried

The fallback of R13 was built: the continuous offset was replaced by a copy of the down source switched onto the pump node for about 1 ns after each up edge (a flip-flop set by up and cleared through a 12 kΩ, 50 fF RC), with C1 and C2 scaled by 1.5 (141 pF and 3.15 pF). In lock the up pulse and the offset pulse overlap, and the node stayed within about 0.1 V of vtune. At typical it gave:

| vtune | Gain, two runs | Cycle by cycle | Ratio | Pump node | Spur |
|---|---|---|---|---|---|
| 0.35 V | 0.520 mA | 0.723 mA | 0.649 | 0.242 to 0.452 V | -63.9 dBc |
| 0.40 V | 0.499 mA | 0.736 mA | 0.623 | 0.297 to 0.502 V | -64.4 dBc |
| 0.80 V | 0.861 mA | 0.793 mA | 1.075 | 0.692 to 0.911 V | -66.4 dBc |
| 0.85 V | 0.818 mA | 0.797 mA | 1.021 | 0.747 to 0.962 V | -66.7 dBc |

The spur improved by 12 to 15 dB and the cycle-by-cycle gain rose, but the gain at the loop's bandwidth spread further, because up, offset and down currents now flow together for about 1 ns in every cycle and each moves with the node. At low vtune the cascoded sinks work near the edge of saturation, and most likely the offset current rises with the node's shift across R1 and takes back much of the charge. Decoupling the cascode gate and the mirror line with 2 pF each made the 0.35 V point worse (cycle by cycle 0.683 against 0.724 mA), because the switching kicks then shifted `vcas` down by about 10 mV on average. Holding `vcas` and the mirror line with ideal sources, in a copy used only for this search, did not raise the gain (0.66 mA cycle by cycle), so the kicks are not the cause.

The fallback is not kept: the continuous offset stays, with C1 and C2 as designed, and the row `pump_charge_gain` stays on the pending list. A pump whose net current does not move with its node voltage over the pulse, in particular an up source with more output resistance than a single 0.5 µm device gives within 0.19 V of headroom at slow, is the next step.

## Cause at low vtune

We took the typical 0.35 V point of the `pump` bench apart, on the bench's own two pattern runs, with ammeters on the up switch, the down switch and the offset sink in a copy of the pump. From the run 20 ps below the balance to the run 20 ps above it the mean cycle charge rose by 38.9 fC, where 40 ps at 0.8 mA gives 32 fC:

| Branch | Low run | High run | Change |
|---|---|---|---|
| up, into the filter | 976.7 fC | 1011.9 fC | +35.2 fC |
| down, out of the filter | 472.0 fC | 465.8 fC | -6.2 fC |
| offset, out of the filter | 530.4 fC | 532.6 fC | +2.2 fC |

The down pulse had the same width in every cycle (0.52 ns), yet its charge ran from 427 to 524 fC from cycle to cycle. A fit of each cycle's down charge against the voltages at the start of its pulse gave -405 fC/V on `dump` and +267 fC/V on `out`. At that moment `dump` sat about 0.2 V below `out` (0.24 against 0.45 V in the low run), because during the lone part of the up pulse the down source still sinks 0.8 mA from `dump` while the up current goes to the filter, and the buffer cannot follow within the pulse. The switch source node `nsw` (the cascode drain and two switches, about 0.4 pF) starts each down pulse at the dumped level, so each pulse carries a charge-sharing term that moves with the node's level and with the length of the lone up pulse. When the lasting phase error lifts the node, that term takes less charge from the filter, which acts as a negative output conductance and lifts the gain.

In a copy with `dump` driven by an ideal follower of `out`, the same point gave 1.025 of the design gain instead of 1.180, and the down charge changed by +0.7 fC between the runs instead of -6.2 fC. The up charge still rose by 35.8 fC, and the cycle-by-cycle gain stayed at 0.674 mA, because `psw` still follows `out` during each up pulse and takes part of its charge.

## Third attempt: a cascode after each steering switch

Both causes above come from the switch source nodes following `out`. In the third pump each of the four steering switches is followed by its own cascode with a fixed gate, so the node between a switch and its cascode (`pco`, `pcd`, `nco`, `ncd`) stays at its own level while `out` moves. No charge is shared with `out` during a pulse, and `dump` no longer has to follow `out`.

| Part | First design | Third design |
|---|---|---|
| Up path | 240 µm source, 64 µm switch to `out` | 480 µm source in triode, 64 µm switch, 480 µm × 0.5 µm cascode on `vcp` |
| Down path | 300 µm source, 300 µm cascode, 40 µm switch to `out` | 300 µm source, 40 µm switch, 300 µm × 0.5 µm cascode on `vcas` |
| `vcp` | none | one eighth of a cascode on 100 µA under a 70 mV drop, so the up source and its switch share 70 mV |
| Reference | cascoded diode | the same with a held-on copy of the down switch, so the down source sits at the reference's drain voltage |
| Offset sink | 0.8 × reference with the down cascode gate | own 80 µA mirror at low density and its own cascode gate, about 0.13 V on the sink |
| `dump` | buffer following `out`, 4 pF | the same buffer holding half the supply, 6 pF, stronger PMOS output |
| Replica | copy of source, switches and down cascode | copy of the whole up and down stacks, cascodes included |

The up source gets only the 70 mV under `vcp` because at 0.85 V the node reaches 0.95 V at slow (1.14 V) and 1.0 V at typical, which leaves the cascode about 0.12 V. The DC bench (`tb_pump`) keeps up within 0.3% of down from 0.25 to 0.95 V at every corner (1.4% at 1.05 V at typical), with the down current at 721, 809 and 904 µA at slow, typical and fast (design gain 715, 801 and 897 µA).

### Results

`signoff sim signoff/sawquell.toml pump --corner CORNER --samples 0`, schematic cells, mismatch rows left out:

| vtune | Slow, ratio | Slow, pump node | Typical, ratio | Typical, pump node | Fast, ratio | Fast, pump node |
|---|---|---|---|---|---|---|
| 0.35 V | 0.937 | 0.232 to 0.441 V | 0.977 | 0.205 to 0.473 V | 0.975 | 0.186 to 0.527 V |
| 0.40 V | 0.955 | 0.271 to 0.493 V | 0.987 | 0.245 to 0.527 V | 0.971 | 0.225 to 0.579 V |
| 0.80 V | 0.985 | 0.664 to 0.901 V | 1.005 | 0.635 to 0.931 V | 0.964 | 0.608 to 0.974 V |
| 0.85 V | 0.889 | 0.728 to 0.952 V | 1.004 | 0.684 to 0.974 V | 0.958 | 0.656 to 1.018 V |

The runs are in `build/signoff/pump3-slow`, `build/signoff/pump3-typical` and `build/signoff/pump3-fast` (10, 9 and 9 minutes by the bench's own count). Typical and fast now meet the row, and the spread at slow went from 0.60 to 1.46 down to 0.89 to 0.99. The reference spur is -58.7 dBc at slow, -54.5 dBc at typical and -50.5 dBc at fast at the worst point, 2 to 4 dB better than before.

The bench's first guess of the divider lag went from 750 to 600 ps (`pump_lag_ps` in `tools/pump_deck.sh`). This pump balances near 0.55 to 0.6 ns, and from 750 ps three balance rounds did not settle at slow and 0.85 V. The measurement itself is unchanged.

### What is left

The row still fails at slow and 0.85 V (0.889). Two things work against each other there.

- The up cascode leaves saturation at the top of each pulse. With 70 mV under `vcp` its source sits near 1.07 V at slow, so at the 0.95 V peak it has about 0.12 V, which is under four thermal voltages at 125 °C. In a DC sweep of the up stack alone at slow, with an ideal amplifier holding the replica at 0.85 V, the up current is 2% low at 0.9 V and 6% low at 0.95 V.
- At each up edge `pco` rises by about 0.2 V from its idle level, and the cascode's gate capacitance couples that into `vcp` (+11 mV at slow, in a 75 ns rerun of the high pattern deck at 0.85 V in `build/signoff/q6-slow` with the inner nodes saved). The up source works in triode with 30 to 40 mV across it, so `vcp` moves its current for the rest of the pulse.

We tried the following variants at slow on the 0.35 and 0.85 V points only, with a copy of the bench that takes the list of points from the environment (`build/bench_pump_quick`, run through `build/quick.toml`):

| Variant | Folder | 0.35 V | 0.85 V |
|---|---|---|---|
| As kept | `build/signoff/pump3-slow` | 0.937 | 0.889 |
| 960 µm × 0.5 µm up cascodes, 60 mV under `vcp`, 240 µm × 2 µm offset cascode | `build/signoff/q4-slow` | 0.892 | 0.959 |
| The same with the offset cascode as kept | `build/signoff/q5-slow` | 0.883 | not run |
| 960 µm × 0.3 µm up cascodes, 70 mV | `build/signoff/q6-slow` | 0.947 | 0.871 |
| The same with 6 pF on `vcp` and a 200 µA generator | `build/signoff/q7-slow` | 0.980 | 0.825 |
| The same with 60 mV | `build/signoff/q8-slow` | 0.970 | 0.830 |

More decoupling on `vcp` raised the low end and lowered the high end, and no variant met both ends, so the pump with the smallest worst-case error was kept. The first version of this pump (240 µm × 0.3 µm up cascodes, 0.13 V under `vcp`, 25 µA keep-alive currents on the switch nodes) gave 0.927 and 0.713 at typical (`build/signoff/q1-typ`). The keep-alive currents were dropped because they did not match between up and down and pulled the replica 2 to 5% off.

The pump now adds about 0.4 pF to the pump node (0.53 pF against 0.12 pF with the switches idle, AC at 150 MHz at typical), mostly the cascode drains. That adds to the filter's 2.1 pF C2, which by our estimate costs about 1.5° of phase margin at 1.4 MHz. The loop and model benches have not been rerun with this pump. The idle supply rose from 1.23 to 1.47 mA at typical.

The `charge_gain_cycle_ma`, `up_at_peak_ua` and `sink_at_trough_ua` figures no longer mean what their names suggest. `pco` keeps the charge it took at turn-on and gives it back to `out` through the cascode after the pulse, most of it within 1 ns and the rest over the cycle, so the node peaks after the up pulse and each cycle's charge is spread in time. The charge per cycle is the same, so the gain from the two pattern runs is not affected.

An up source with real headroom at slow and 0.85 V needs either a lower sawtooth on the pump node or a cascode that is switched at its gate, which removes the `pco` swing and its kick into `vcp` but needs a stiff `vcp` rail for the gate drivers.

## With the rescaled loop filter

The loop filter's impedance was raised to centre the bandwidth (failure note "Loop bandwidth below 1.0 MHz at the low bands"), and C2 went from 2.1 to 1.3 pF. Under the same pattern the pump node now swings further: at vtune 0.85 V it runs from 0.63 to 1.00 V, and the charge gain there fell to 0.919 of the design gain at typical, against 1.004 with the first filter. The other three points give 0.963 to 0.971 (`runs/pump/typical`). The reference spur rose by 2.6 dB to -51.9 dBc at worst. Slow and fast have not been rerun with this filter. The two aims pull against each other: a smaller C2 buys phase margin at the top of the bandwidth range and costs headroom at the top of the tuning range.
