# Pump bench

The `pump` bench (`benches/pump/bench_pump`) runs the transistor detector, charge pump, loop filter and bias generator open loop, as they sit in `sawquell_analog`. The reference and the divider output come from sources with 100 ps edges through 50 Ω and kit `sg13g2_buf_2` buffers, and the filter's output is loaded by the VCO's four varactor blocks and band decoder (band 63, the least varactor on vtune). The divider edge follows the reference by a lag plus a MASH 1-1-1 pattern: at N = 25.4 with seed 40 the edge moves from -471 to +474 ps about its mean over the 28 measured cycles, close to the ±0.52 ns that the modulator can reach. Every filter node starts at the tuning voltage of the point, and the bench runs four points: 0.35, 0.40, 0.80 and 0.85 V.

Each point is a short series of runs:

1. Runs of six cycles at a constant lag set the lag at which the cycle charge balances (within 25 ps, three runs at most). The first run starts from the corner's balanced lag (`pump_start_lag` in `tools/pump_deck.sh`), so one run normally does. Corners without a table start from 600 ps.
2. The pattern then runs twice, 20 ps below and 20 ps above that lag, each with four cycles to settle and 28 measured cycles. The pump node starts at the shift across R1 that the 20 ps leaves in steady state.
3. The charge gain is the change of the mean cycle charge between the two runs over the change of the mean up-minus-down width. The pattern's own charge cancels, and the node's shift across R1 under a lasting phase error is included, which is what the loop sees at its bandwidth.

The deck writers are in `tools/pump_deck.sh`, so that other scripts can call `pump_filter_values` and `pump_charge VTUNE` with the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The figures come from `sqmeasure pattern`, `balance`, `pump` and `gain` (`tools/measure/pump.cpp`).

## Figures

Each point's figures are printed with the prefix `at_0v35_` and so on. `charge_gain_ratio` and `ref_spur_dbc` are printed once for every point as well, and each of them is judged.

| Figure | Meaning |
|---|---|
| `charge_gain_ma` | delivered charge per picosecond of up-minus-down width, from the two pattern runs, in fC/ps (mA) |
| `design_gain_ma` | 0.8 mA × 9.65 kΩ over the corner's R1, the gain the filter was designed for |
| `charge_gain_ratio` | the two above, one over the other; row `pump_charge_gain`, 0.93 to 1.11 |
| `charge_gain_cycle_ma` | slope of each cycle's charge against its own width, mean of the two runs; it includes the charge that the pattern moves between cycles |
| `node_max_v`, `node_min_v` | highest and lowest pump node over both runs |
| `up_at_peak_ua` | current into the filter 60 ps before the node's highest point, where the up source works alone |
| `sink_at_trough_ua` | current out of the filter 60 ps before the node's lowest point |
| `vtune_ripple_uv` | vtune component at 150 MHz over the measured cycles, after a straight line is removed; the larger of the two runs |
| `ref_spur_dbc` | sideband of that ripple on the VCO with the 100 MHz/V ceiling, 20 log(K V / 2 f_ref); row `ref_spur` and, over 10 mismatch samples, `ref_spur_mismatch` |
| `lag_ps` | the balanced lag of the divider behind the reference |
| `lag_start_ps`, `balance_rounds` | where the balance started and how many runs it took |

The spur is taken at the VCO. At the core clock, after the divide-by-2, it is 6 dB lower.

## Mismatch samples

A sample judges the reference spur alone, at 0.40 and 0.80 V only, the ends of the lock window. After its balance it runs a steady lag 20 ps above the balance for 12 reference cycles and measures the last 9 (`pump_spur`). The line at the reference frequency comes from the pulse that repeats every cycle, the offset charge with the mismatch, so it needs no modulator pattern. The 20 ps covers the lock point's shift under the pattern. The pump gives less charge on its longest pulses and the six-cycle balance lands a few picoseconds short, so a loop under the modulator locks 15 to 19 ps above the balanced lag at typical, where the mean charge of the two gain runs crosses zero, and the spur grows with the lag. At the same lag the steady line came out 0.3 to 0.5 dB above the pattern's. On the two samples at typical the steady run reads 0.62 to 0.77 dB above the earlier pattern run at the balance (`runs/pump/ab-cuts`). A sample prints the pattern run's figures less the gains and the spread of widths, which a steady lag does not have.

## Run time

Processor time of one ngspice run on commit bf00b96 (`runs/pump/ab-cuts/cpu_seconds.txt`): a balance run 22 to 31 s, a pattern run 110 to 140 s and a steady run 44 to 55 s. A nominal run costs 17 to 20 minutes of one core (17.2 at typical, 19.8 at slow, 18.7 at fast) and a sample 2.3 to 2.7. Two points run at a time (`SAWQUELL_PUMP_JOBS` sets how many).
