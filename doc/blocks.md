# Blocks and ports

Every leaf block is one SPICE subcircuit in `cells/NAME.spice`, with the subcircuit named as the file. The levels above the leaves (`vco`, `mmd`, `sawquell_analog`) are in `levels/` and are included by the decks that use them. Leaf blocks use only kit devices (`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`, `rppd`, `rhigh`, `rsil`, `npn13G2`), kit standard cells (`sg13g2_*`) and estimated wire loads. The coil is the one exception, because the kit has no inductor model.

Port order is part of the interface. Ports are listed as they appear on the `.subckt` line.

| Block | Ports | Notes |
|---|---|---|
| `coil` | `p n vss` | differential pi model, Q at 7.8 GHz from the global parameter `coil_q` |
| `vco_core` | `outp outn ibias en vdd vss` | `ibias` is the gate of a diode-connected PMOS, `bias_gen` sinks 100 uA from it |
| `cap_bank` | `outp outn b5 b4 b3 b2 b1 b0 vdd vss` | a higher code gives a higher frequency |
| `varactor_block` | `outp outn vtune vfix vhalf sel vdd vss` | `sel` high connects the varactor control to `vtune` |
| `band_decoder` | `b5 b4 sel3 sel2 sel1 sel0 vdd vss` | kit gates only |
| `div2_cml` | `inp inn outp outn ibias vdd vss` | `ibias` is a diode-connected NMOS, `bias_gen` sources 100 uA into it |
| `out_buffer` | `inp inn outp outn ibias vdd vss` | as `div2_cml` |
| `mmd_cell_cml` | `clkp clkn p modin modout outp outn ibias vdd vss` | as `div2_cml` |
| `cml_to_cmos` | `inp inn out vdd vss` | self-biased |
| `mmd_cell_tspc` | `clk p modin modout out vdd vss` | |
| `pfd` | `ref div up upb dn dnb vdd vss` | rising edges compared |
| `charge_pump` | `up upb dn dnb out ibias vdd vss` | `ibias` as `div2_cml`, 100 uA of V_BG over rppd |
| `loop_filter` | `in out vpre pre vss` | `in` is the pump node, `out` is vtune |
| `bias_gen` | `en ibias_vco ibias_div ibias_buf ibias_mmd ibias_cp vhalf vfix vpre vdd vss` | |

| Level | Ports |
|---|---|
| `vco` | `outp outn vtune vfix vhalf b5 b4 b3 b2 b1 b0 ibias en vdd vss` |
| `mmd` | `clkp clkn p3 p2 p1 p0 fdiv ftap ibias vdd vss` |
| `sawquell_analog` | `ref en pre b5 b4 b3 b2 b1 b0 p3 p2 p1 p0 fdiv ftap clkp clkn vtune vdd vss` |

`ftap` is the first TSPC cell's input (the `cml_to_cmos` output), which the fast counter will count. `fdiv` is the retimed divider output that feeds the detector and clocks the modulator. The MMD divides by `16 + 8 p3 + 4 p2 + 2 p1 + p0`.

## Conventions

- Supplies are `vdd` and `vss`. Decks take the supply from the parameter `vdd` and the coil's Q from `coil_q`.
- Each device carries a short comment with the reason for its size.
- Junction areas are left to the kit models, which compute them from `w` and `ng` when `as` is 0.
- Wire loads are explicit capacitors named `cw_NET`, placed beside the net that they load, with the estimate in the comment.
- Digital control pins (`en`, `pre`, band and modulus bits, the reference) are driven by kit standard cells in `sawquell_analog`, so that every crossing from the logic has a real driver.
