# Sawquell datasheet

Sawquell makes the 3.80 to 3.99 GHz core clock of a many-core accelerator from a 150 MHz reference on IHP SG13G2 at 1.2 V ±5%, from -40 to 125 °C. The switched bank and the four varactor blocks are drawn, and every bench simulates their extracted netlists (reduced exactly, `tools/reduce_extracted`); every other analog block is a schematic on the kit's devices, and the loop locks in ngspice with the modulator running. Every figure names the run that made it. This sheet is not complete: the ports and registers are in `doc/blocks.md` and `doc/logic.md`, and the jitter estimate, the logic's layout and the plots that the datasheet still needs are not built.

## Frequency plan

| Quantity | Value |
|---|---|
| Reference | 150 MHz |
| VCO | 7.60 to 7.98 GHz required, 64 bands |
| Core clock | VCO / 2, 3.80 to 3.99 GHz |
| Division ratio N | core clock over reference, 25.334 to 26.600, a 5.24 fixed-point word |
| Moduli | floor(N) plus the MASH output (-3 to +4), 22 to 30, inside the MMD's 16 to 31 |

## VCO and the self-controlled varactor blocks

The tank is a 0.92 nH differential coil (a pi model, since the kit has none; 1 nH before layout, cut by 8 % for the 32 fF that the drawn bank and blocks add), a complementary cross-coupled core with a filtered PMOS tail, a 6-bit binary bank of MIM capacitors with NMOS switches, and four varactor blocks. A set bank bit removes its capacitors, so code 0 is the lowest band and code 63 the highest. Each bit is built from exact copies of one 5.7 fF unit, so the steps stay binary and the bands stay in order.

A plain varactor gives a gain that grows as f^3 across the bank, about 1.5 times from the bottom band to the top. The varactor blocks counter it. Each block holds three MOS varactor cells (sg13_lv_nmos in RF mode) in series with MIM bias capacitors, and the three gates are held at VDD, VDD/2 and 0 V through rhigh resistors. The channel side of every cell sits on the block's control node, which a pair of transmission gates connects to vtune when the block is selected and to vfix (0.60 V) otherwise. Block 3 follows vtune in every band and each lower quarter of the codes adds one small block (0.09 of the quarter-0 varactor each), so the varactor that tunes grows as 1/f^3 of the quarter's centre: 1, 0.91, 0.82 and 0.73. We chose this thermometer code over a one-hot code after simulating both. The gain ratio was about the same (1.12 against 1.14 at typical), but one-hot keeps most of the varactor on vfix, where it moves the frequency by 180 to 250 MHz/V of vfix against 0 to 25 MHz/V, and it needs 3.4 times the varactor area. An unselected block sits at vfix, the voltage at which its capacitance equals its mean over 0.3 to 0.9 V, so the frequency steps up cleanly at codes 15/16, 31/32 and 47/48.

The technique comes from a fractional-N synthesizer for mobile DTV in 0.18 µm CMOS at 1.8 V ("A Fractional-N Frequency Synthesizer with a Wide-band Small Gain-Fluctuation VCO for Mobile DTV Applications", Sections 3 and 4). Three things change here:

- Supply. At 1.8 V the three bias points are 0.9 V apart and sit outside a narrow tuning window. At 1.2 V they are 0.6 V apart, which is the whole 0.3 to 0.9 V window, and the cell biased at 0 V never turns over inside it. Only the tank swing blends the remaining two steps, so the local gain peaks near 0.6 V and falls toward the window's ends (61.7 to 90.7 MHz/V over every table segment inside the monitor's window at typical, below). The loop model therefore judges the loop on the local gain of every segment of every band.
- Tuning span. The reference design spans 65% with a conventional gain spread of ±76%. Here the span is 4.9%, widened to about 15% so that the corners and the MIM spread are covered, and the conventional spread is 1.5 to 1 (±21%). The blocks bring it to 1.12 to 1.17 across the corners (below).
- Coil. The 0.18 µm design used an on-chip spiral at 0.9 to 1.8 GHz. Here a 0.92 nH coil with a Q of 10 to 12 at 7.8 GHz is the largest that leaves room for the bank's parasitics and the drawn blocks' wiring, and its Q is a corner parameter.

## Blocks

| Block | Function | Current at typical |
|---|---|---|
| `vco_core` | cross-coupled NMOS/PMOS pair, tail mirrored 1:30 from 100 µA | 2.65 mA |
| `cap_bank` | 6-bit binary MIM bank, 5.7 fF units, drawn | static |
| `varactor_main`, `varactor_small0` to `varactor_small2` | three varactor cells each, switched control, drawn | static |
| `band_decoder` | thermometer decode of band[5:4] | leakage |
| `div2_cml` | CML master-slave divide-by-2, AC-coupled input of 17.6 fF a side | 2.91 mA |
| `out_buffer` | CML pre-amplifier and driver into 200 fF a side | 3.88 mA |
| `mmd_cell_cml` | first 2/3 cell, CML | 2.04 mA |
| `cml_to_cmos` | level converter, its output is `ftap` | 0.37 mA |
| `mmd_cell_tspc` | three TSPC 2/3 cells | 0.12, 0.056, 0.022 mA |
| `pfd` | two sg13g2_dfrbp_1 with a NAND and delay-cell reset | 0.10 mA |
| `charge_pump` | current steering with a cascode after each switch, replica loop, dump held at half the supply, 10% sinking offset | 1.47 mA idle |
| `loop_filter` | R1 9.65 kΩ, C1 80 pF, C2 1.3 pF (1.9 pF with the pump's own output), R3 28.7 kΩ, C3 222 fF with a 60 fF VCO input, precharge switches | none |
| `bias_gen` | bandgap on npn13G2 with start-up, V_BG over rppd, vhalf, vfix, vpre | 0.51 mA |

The block currents come from the block benches at typical (`tb_vco`, `tb_div2`, `tb_out_buffer`, `tb_mmd`, `tb_pfd`, `tb_pump`, `tb_bias` in `signoff/sawquell.toml`). The ports are in `doc/blocks.md`.

## Tuning and gain

The `model` bench owns the 64-code sweep on the extracted bank and blocks. The figures below are from the clean-clone CI of commit 8dc7e68 (2026-12-24), each corner's `model` run (`runs/model/CORNER`); the mean gain is the slope over 0.3 to 0.9 V, and the local gain the slope of each measured segment of the table inside the vtune monitor's window, over all 64 bands.

| Corner | Range at 0.3 to 0.9 V | Mean K_VCO, min to max | Ratio | Local K_VCO, min to max |
|---|---|---|---|---|
| typical | 7.411 to 8.559 GHz | 69.4 to 77.7 MHz/V | 1.119 | 61.7 to 90.7 MHz/V |
| slow | 7.411 to 8.725 GHz | 72.2 to 84.8 MHz/V | 1.174 | 60.6 to 93.7 MHz/V |
| fast | 7.371 to 8.333 GHz | 62.2 to 69.7 MHz/V | 1.121 | 52.9 to 79.0 MHz/V |

One plain varactor in place of the blocks gives a mean-gain ratio of 1.486 at typical (`kvco_ratio_conventional`, same run). The local gain misses its limits at two corners, 52.9 MHz/V at fast against at least 55 and 93.7 at slow against at most 90; both rows are on the pending list after three recorded attempts at the varactor blocks.

![Tuning curves at typical](plots/tuning_typical.png)

## Results

The clean-clone CI of commit 8dc7e68 (2026-12-24, `signoff run signoff/sawquell.toml`, SIGNOFF OPEN: 31 of 40 items, every failing row on the pending list). "Model" figures come from the loop model on parameter files that the same run measured at each corner, with the charge pump's and the vtune monitor's loads on the filter; "transistors" figures from the transistor decks with the extracted bank and blocks.

| Row | Limit | Typical | Slow | Fast | From |
|---|---|---|---|---|---|
| Lowest VCO frequency, 64 codes, 0.3 to 0.9 V | at most 7.60 GHz | 7.411 | 7.411 | 7.371 | transistors |
| Highest VCO frequency, 64 codes, 0.3 to 0.9 V | at least 7.98 GHz | 8.559 | 8.725 | 8.333 | transistors |
| Lowest VCO frequency at vtune 0.5 V | at most 7.60 GHz | 7.424 | 7.425 | 7.383 | transistors |
| Highest VCO frequency at vtune 0.7 V | at least 7.98 GHz | 8.545 | 8.710 | 8.319 | transistors |
| K_VCO max over min, 64 codes | at most 1.5 | 1.119 | 1.174 | 1.121 | transistors |
| Largest K_VCO | at most 100 MHz/V | 77.7 | 84.8 | 69.7 | transistors |
| Smallest loop bandwidth, every segment of 64 bands inside the monitor's window, no pump trim | at least 1.0 MHz | 1.194 | 1.092 | 1.092 | model |
| Largest loop bandwidth, the same segments | at most 2.0 MHz | 1.743 | 1.761 | 1.634 | model |
| Smallest phase margin over 64 bands | at least 55° | 60.2 | 57.6 | 62.1 | model |
| Bias and VCO settled after en rises with the supply from zero | at most 3.5 µs | 2.23 | 2.29 | 1.81 | transistors |
| Reset to within 10 ppm, band search included | at most 25 µs | 20.7 | 21.4 | 21.1 | model |
| Reference spur, largest K_VCO | at most -40 dBc | -50.3 | -54.5 | -46.6 | transistors |
| Reference spur under mismatch, ten samples | at most -40 dBc | -49.4 (worst sample) | | | transistors |
| Loop locks at every corner (settling run and ten transistor cycles) | 1 | 1 | 1 | 1 (the ten cycles do not start in lock; README, results) | transistors |
| Model against transistors on the phase step | at most 20 % | 1.7 | 3.1 | 4.6 | both |
| Supply power in lock | at most 90 mW | 17.5 | | | transistors |
| Model's loaded filter against the transistor filter, 1.0 to 2.0 MHz | at most 2 % | 0.49 | 0.52 | 0.33 | both |
| Pump charge gain over the design gain, every point | 0.93 to 1.11 | 0.935 to 0.982 | 0.873 to 0.946 | 0.933 to 0.955 | transistors; pending at slow |
| Random jitter, 10 kHz to 100 MHz | at most 1.5 ps | not built | | | |
| Logic through the OpenROAD flow | routed, no negative slack | not in the sign-off yet | | | |

The whole list, with the rows that are pending and why, is `signoff/pending`; the README's results table cites the recorded runs behind each row.
