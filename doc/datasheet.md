# Sawquell datasheet

Sawquell makes the 3.80 to 3.99 GHz core clock of a many-core accelerator from a 150 MHz reference on IHP SG13G2 at 1.2 V ±5%, from -40 to 125 °C. This sheet covers the first loop: every analog block is a schematic on the kit's devices, and the loop locks in ngspice with the modulator running. Every figure names the run that made it; none comes from an extracted layout yet.

## Frequency plan

| Quantity | Value |
|---|---|
| Reference | 150 MHz |
| VCO | 7.60 to 7.98 GHz required, 64 bands |
| Core clock | VCO / 2, 3.80 to 3.99 GHz |
| Division ratio N | core clock over reference, 25.334 to 26.600, a 5.24 fixed-point word |
| Moduli | floor(N) plus the MASH output (-3 to +4), 22 to 30, inside the MMD's 16 to 31 |

## VCO and the self-controlled varactor blocks

The tank is a 1 nH differential coil (a pi model, since the kit has none), a complementary cross-coupled core with a filtered PMOS tail, a 6-bit binary bank of MIM capacitors with NMOS switches, and four varactor blocks. A set bank bit removes its capacitors, so code 0 is the lowest band and code 63 the highest. Each bit is built from exact copies of one 5 fF unit, so the steps stay binary and the bands stay in order.

A plain varactor gives a gain that grows as f^3 across the bank, about 1.5 times from the bottom band to the top. The varactor blocks counter it. Each block holds three MOS varactor cells (sg13_lv_nmos in RF mode) in series with MIM bias capacitors, and the three gates are held at VDD, VDD/2 and 0 V through rhigh resistors. The channel side of every cell sits on the block's control node, which a pair of transmission gates connects to vtune when the block is selected and to vfix (0.60 V) otherwise. Block 3 follows vtune in every band and each lower quarter of the codes adds one small block (0.09 of the quarter-0 varactor each), so the varactor that tunes grows as 1/f^3 of the quarter's centre: 1, 0.91, 0.82 and 0.73. We chose this thermometer code over a one-hot code after simulating both. The gain ratio was about the same (1.12 against 1.14 at typical), but one-hot keeps most of the varactor on vfix, where it moves the frequency by 180 to 250 MHz/V of vfix against 0 to 25 MHz/V, and it needs 3.4 times the varactor area. An unselected block sits at vfix, the voltage at which its capacitance equals its mean over 0.3 to 0.9 V, so the frequency steps up cleanly at codes 15/16, 31/32 and 47/48.

The technique comes from a fractional-N synthesizer for mobile DTV in 0.18 µm CMOS at 1.8 V ("A Fractional-N Frequency Synthesizer with a Wide-band Small Gain-Fluctuation VCO for Mobile DTV Applications", Sections 3 and 4). Three things change here:

- Supply. At 1.8 V the three bias points are 0.9 V apart and sit outside a narrow tuning window. At 1.2 V they are 0.6 V apart, which is the whole 0.3 to 0.9 V window, and the cell biased at 0 V never turns over inside it. Only the tank swing blends the remaining two steps, so the local gain peaks near 0.6 V (80 to 94 MHz/V at typical) and falls to 49 to 65 MHz/V near 0.85 V. The loop model must therefore use the local gain, and the `vco` bench reports it at 0.35, 0.6 and 0.85 V for every code.
- Tuning span. The reference design spans 65% with a conventional gain spread of ±76%. Here the span is 4.9%, widened to about 15% so that the corners and the MIM spread are covered, and the conventional spread is 1.5 to 1 (±21%). The blocks bring it to about 1.13 to 1.
- Coil. The 0.18 µm design used an on-chip spiral at 0.9 to 1.8 GHz. Here a 1 nH coil with a Q of 10 to 12 at 7.8 GHz is the largest that leaves room for the bank's parasitics, and its Q is a corner parameter.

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
| `loop_filter` | R1 9.65 kΩ, C1 80 pF, C2 1.3 pF, R3 41 kΩ, C3 222 fF with the VCO input, precharge switches | none |
| `bias_gen` | bandgap on npn13G2 with start-up, V_BG over rppd, vhalf, vfix, vpre | 0.51 mA |

The block currents come from the block benches at typical (`tb_vco`, `tb_div2`, `tb_out_buffer`, `tb_mmd`, `tb_pfd`, `tb_pump`, `tb_bias` in `signoff/sawquell.toml`). The ports are in `doc/blocks.md`.

## Tuning and gain

The `vco` bench (recorded in `runs/vco/typical`, `slow` and `fast`, schematic) gives the figures below. Every edge is reached inside the vtune monitor's window less the drift allowance, and the gain spread is 1.11 to 1.24 against 1.52 for one plain varactor at typical.

| Corner | Range at 0.3 to 0.9 V | Mean K_VCO, min to max | Ratio | Local K_VCO at 0.35 / 0.6 / 0.85 V, lowest |
|---|---|---|---|---|
| typical | 7.355 to 8.480 GHz | 66.6 to 75.5 MHz/V | 1.135 | 60.4 / 79.6 / 49.2 MHz/V |
| slow | 7.388 to 8.677 GHz | 67.5 to 83.7 MHz/V | 1.240 | 67.0 / 80.5 / 56.1 MHz/V |
| fast | 7.270 to 8.203 GHz | 60.0 to 66.6 MHz/V | 1.110 | 52.4 / 64.7 / 55.1 MHz/V |

The local gain falls below the 60 MHz/V that the loop filter was sized for near both ends of the window (49 MHz/V at 0.85 V at typical, 52 MHz/V at 0.35 V at fast). Inside the 0.4 to 0.8 V lock window it stays higher, but the loop model must use the local values when it checks the 1.0 MHz bandwidth floor.

![Tuning curves at typical](plots/tuning_typical.png)

## Results

The results table is in the README, with the run that made each figure.
