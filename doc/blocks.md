# Blocks and ports

Every leaf block is one SPICE subcircuit in `cells/NAME.spice`, with the subcircuit named as the file. The levels above the leaves (`vco`, `mmd`, `sawquell_analog`) are in `levels/` and are included by the decks that use them. Leaf blocks use only kit devices (`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`, `rppd`, `rhigh`, `rsil`, `npn13G2`), kit standard cells (`sg13g2_*`) and estimated wire loads. The coil is the one exception, because the kit has no inductor model. The drawn blocks (`cap_bank` and the four varactor blocks) carry no wire loads, because their layouts are extracted, and each has one set of sizes, so the VCO's four varactor blocks are four leaf cells of the same structure.

Port order is part of the interface. Ports are listed as they appear on the `.subckt` line.

| Block | Ports | Notes |
|---|---|---|
| `coil` | `p n vss` | differential pi model, Q at 7.8 GHz from the global parameter `coil_q` |
| `vco_core` | `outp outn ibias en vdd vss` | `ibias` is the gate of a diode-connected PMOS, `bias_gen` sinks 100 uA from it |
| `cap_bank` | `outp outn b5 b4 b3 b2 b1 b0 vdd vss` | a higher code gives a higher frequency |
| `varactor_main` | `outp outn vtune vfix vhalf sel vdd vss` | `sel` high connects the varactor control to `vtune`; follows vtune in every band |
| `varactor_small0`, `varactor_small1`, `varactor_small2` | as `varactor_main` | one finger a varactor, selected in codes 0 to 15, 0 to 31 and 0 to 47 |
| `band_decoder` | `b5 b4 sel3 sel2 sel1 sel0 vdd vss` | kit gates only |
| `div2_cml` | `inp inn outp outn ibias vdd vss` | `ibias` is a diode-connected NMOS, `bias_gen` sources 100 uA into it |
| `out_buffer` | `inp inn outp outn ibias vdd vss` | as `div2_cml` |
| `mmd_cell_cml` | `clkp clkn p modin modout outp outn ibias vdd vss` | as `div2_cml` |
| `cml_to_cmos` | `inp inn out vdd vss` | self-biased |
| `mmd_cell_tspc` | `clk p modin modout out vdd vss` | |
| `pfd` | `ref div hold up upb dn dnb vdd vss` | rising edges compared; `hold` high clears both flops and keeps them clear |
| `charge_pump` | `up upb dn dnb out ibias vdd vss` | `ibias` as `div2_cml`, 100 uA of V_BG over rppd |
| `loop_filter` | `in out vpre pre vss` | `in` is the pump node, `out` is vtune |
| `bias_gen` | `en ibias_vco ibias_div ibias_buf ibias_mmd ibias_cp ibias_mon vhalf vfix vpre vdd vss` | `ibias_mon` sinks the monitor's bias through a 2 um by 2 um unit on the tail diode |
| `fast_counter` | `clk en q5 q4 q3 q2 q1 q0 carry vdd vss` | `clk` is `ftap`, `en` and the outputs are logic levels, every output through a kit `buf_1` |
| `vtune_monitor` | `vtune hi lo ibias vdd vss` | `ibias` is the gate of a PMOS master; the bias generator's `ibias_mon` sinks its current through a plain unit on the tail diode, not an exact copy of V_BG/R (see the monitor below) |
| `lock_window` | `up dn hold up_wide dn_wide vdd vss` | kit cells only; `up`, `dn` and `hold` as at the detector, the flags to the logic |

| Level | Ports |
|---|---|
| `vco` | `outp outn vtune vfix vhalf b5 b4 b3 b2 b1 b0 ibias en vdd vss` |
| `mmd` | `clkp clkn p3 p2 p1 p0 fdiv ftap ibias vdd vss` |
| `sawquell_analog` | `ref en pre b5 b4 b3 b2 b1 b0 p3 p2 p1 p0 count_en fdiv q5 q4 q3 q2 q1 q0 carry mon_hi mon_lo up_wide dn_wide clkp clkn vtune vdd vss` |

`ftap` is the first TSPC cell's input (the `cml_to_cmos` output), which the fast counter counts inside `sawquell_analog`; it is not a port of the level. `count_en` gates the counter, `q5` to `q0` and `carry` are its outputs, `mon_hi` and `mon_lo` the monitor's, and `up_wide` and `dn_wide` the lock window's, all to the logic. `fdiv` is the retimed divider output that feeds the detector and clocks the modulator. The MMD divides by `16 + 8 p3 + 4 p2 + 2 p1 + p0`.

## Fast counter

The fast counter counts rising edges of `ftap` for the band search. With the MMD held at 16, `ftap` is the core clock over two, so a gate of 256 reference cycles counts 128 N (3,315 at N = 25.9). A kit clock gate (`sg13g2_lgcp_1`) latches `en` while `clk` is low and passes `clk` to a TSPC toggle, and five kit flops ripple from it. The TSPC stage carries a weak keeper, because its output would otherwise float while the gate holds its clock low. The state is therefore static while `en` is low, for as long as the logic needs.

| Port | Use |
|---|---|
| `en` | high counts, low holds; an `en` edge within about 100 ps of a `clk` rising edge may count that edge or not |
| `q5` to `q0` | the count modulo 64, settled 1 ns after `en` falls at the pin and stable while `en` stays low |
| `carry` | the complement of `q5`, so it rises once each time the count wraps from 63 to 0 |

The logic forms the count as 64 times the `carry` rises while the gate was open, plus `q` after less `q` before. The last `carry` rise can come up to 1 ns after `en` falls at the pin. Each gate can be off by one edge at each of its two ends, which is 0.06% of a 256-cycle count.

The counter adds about 8 fF to `ftap` (the first TSPC cell presents about 18 fF), which delays `ftap` by 4 to 7 ps and the first TSPC cell's output by 8 to 14 ps. It takes about 0.34 mA at 1.95 GHz at typical and 0.03 mA while the gate is closed.

`tb_counter` runs `ftap` at 2.25 GHz, above the top code at 0.9 V at any corner (8.68 GHz at slow, so 2.17 GHz at `ftap`). Run by hand at the four crossings (ss at -40 C, ff at 125 C and 1.14 V, and each transistor corner with the other passive corner) it counted every gate exactly. At slow the counter still counts at 2.7 GHz, but each gate then comes out one edge short, and at 3.0 GHz it stops.

## vtune monitor

The monitor compares vtune with two thresholds, each a copy of the 10 uA bias current into an rppd string. The bias current is meant to be V_BG over an rppd resistor, so that the thresholds follow V_BG and not the resistor corner (see below for the generator as shipped). A switch shorts a 1.6 kohm segment at the foot of each string while the output is on one side, which gives about 15 mV of hysteresis. vtune reaches the comparators through a 1.5 Mohm, 120 fF low-pass, about 250 ns with the comparators' inputs, which takes the reference-rate sawtooth down by about 240 times and keeps the comparators' kickback off vtune. It is high-ohmic because it hangs on the loop filter's output: at 1.8 MHz it loads vtune with about 0.6 uS, against the 4 uS of C3 there, and the long resistor adds about 22 fF of its own, with no DC current. The `model` bench fits both to the monitor's admittance, and the model carries them. With 30 fF in place of 120 fF the model bench's monitor deck stopped at the upper trip at slow and fast (time step too small); the cause was not isolated, and with 96 fF or more the deck runs. The outputs are asynchronous to every clock. With the earlier 100 ns filter they followed a step of vtune within 0.12 us (0.8 to 0.9 V) to 0.4 us (0.9 to 0.3 V), mostly the filter's delay; that was not measured again with this one.

The thresholds move with the bias current, so the bias generator's output must sink 10 uA within about 1% of V_BG/R with its pin at 0.43 to 0.58 V. `tb_monitor` gives the monitor exactly that, an ideal copy of V_BG over rppd, and its rows are met at the three corners (`runs/monitor/CORNER`, clean-clone CI of commit 8dc7e68). Run by hand at the four crossings on that bench, before the input low-pass was changed, `hi` rose at 0.847 to 0.864 V and fell at 0.836 to 0.849 V, and `lo` rose at 0.339 to 0.345 V and fell at 0.356 to 0.361 V.

The bias generator as shipped does not give that current. Its `ibias_mon` is a plain 2 um by 2 um sink on the tail diode (`xomon`), which sinks 1.3% less at slow and 3.1% more at fast. With it the thresholds are those of the `model` bench's monitor deck:

| Condition | `hi` rises | `hi` falls | `lo` rises | `lo` falls | Run |
|---|---|---|---|---|---|
| typical | 0.856 V | 0.839 V | 0.340 V | 0.358 V | `runs/model/typical` |
| slow | 0.833 V | 0.818 V | 0.332 V | 0.350 V | `runs/model/slow` |
| fast | 0.883 V | 0.866 V | 0.351 V | 0.369 V | `runs/model/fast` |
| slow, -40 °C | 0.795 V | 0.749 V | 0.315 V | 0.334 V | `runs/model/monitor-slow-cold` |

So with the shipped generator the upper trip misses 0.83 to 0.87 V at fast, the upper release misses it at slow, and at slow and -40 °C both the upper row and the lower trip (0.33 to 0.37 V) are missed. These misses are on the pending list. No binding row is missed by them, because the model takes its thresholds from this deck with the real generator. The monitor takes about 60 uA at typical from its own supply.

## Lock window

The lock window tells the logic whether the detector's last up and down pulses differed by more than a fixed time, without using the logic's clock. Each output of the detector runs through seven `sg13g2_dlygate4sd3_1` cells into the clock of an `sg13g2_dfrbp_1` whose D is the same output, so the flop holds whether the pulse was still high at the end of the chain. Both pulses of a cycle last at least the detector's reset delay, so the flag of the leading side is set when its pulse is longer than the other by more than the chain's delay less that reset delay. Every pulse clocks its flop again, and a pulse that never ends leaves its flag set. `hold` clears both flops through a kit inverter.

| Port | Use |
|---|---|
| `up`, `dn` | the detector's outputs, each also driving the pump's switches |
| `hold` | the detector's hold (`pre` through its kit buffer), clears both flags |
| `up_wide`, `dn_wide` | high when the last up (down) pulse outlasted the chain, changing 2 to 4 ns after that pulse starts, asynchronous to every clock |

`tb_lock_window` drives the detector through kit buffers, with the pump's switch gates as its load and the logic's synchroniser flops on the flags, and finds by bisection the phase difference at the detector's inputs at which each flag sets.

| Corner | Up leads | Down leads | Detector reset |
|---|---|---|---|
| typical | 1.84 ns | 1.80 ns | 0.54 ns |
| slow | 2.64 ns | 2.59 ns | 0.77 ns |
| fast | 1.35 ns | 1.33 ns | 0.39 ns |

These are the thresholds of the schematic, from `runs/tb_lock_window/CORNER`, each to within 12 ps. In lock the pulses differ by at most 1.07 ns at slow and 1.18 ns at fast, and half a reference period is 3.33 ns, so the rows ask for at least 1.25 ns and at most 3 ns. With six delay cells the threshold at fast was 1.09 ns (failure note "Lock window of six delay cells at fast"). The same bench checks that a difference of 1.18 ns either way leaves both flags low and clears a flag set before, that 4 ns sets the late side's flag, and that `hold` clears it. The model bench measures the up pulse's width at which the flag sets (`lock_window_s`), with the same bisection.

In `sawquell_analog` the cell takes `up` and `dn` from the detector and `hold` from `pre_i`, and its flags leave the level as `up_wide` and `dn_wide` for the logic.

## Conventions

- Supplies are `vdd` and `vss`. Decks take the supply from the parameter `vdd` and the coil's Q from `coil_q`.
- Each device carries a short comment with the reason for its size.
- Junction areas are left to the kit models, which compute them from `w` and `ng` when `as` is 0.
- Wire loads are explicit capacitors named `cw_NET`, placed beside the net that they load, with the estimate in the comment.
- Digital control pins (`en`, `pre`, band and modulus bits, the reference) are driven by kit standard cells in `sawquell_analog`, so that every crossing from the logic has a real driver.
