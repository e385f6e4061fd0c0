# Pump bench cuts, A against B at typical

Both runs are `signoff sim signoff/sawquell.toml pump --corner typical --samples 2 -j 1` with `SAWQUELL_PUMP_JOBS=2`, schematic cells, the nominal run and mismatch samples 1 and 2. A is commit e537f12, where every point's balance starts from 600 ps and a sample runs the modulator pattern once at its balanced lag. B is commit bf00b96, where the balance starts from the corner's balanced lag and a sample runs a steady lag 20 ps above its balance. Nothing else differs, and B is also the record in `runs/pump/typical`. A gave every figure of the record made on commit 873edf7 to the last printed digit, so the same decks give the same figures, and the difference between two runs of the nominal bench is where the balance lands.

## Nominal run

The first cut only moves the balance's start. At typical 600 ps was already within one round of every point, so A and B both took one round a point, and B landed -0.1 to +1.2 ps from A. To see what such a move does by itself, the two gain runs were repeated at set lags near A's, without a balance (`probe_pairs.txt`): 0.5 ps either side at every point, and 1.2 ps below at 0.80 and 0.85 V. The tables put B among these runs in the order of their lags. The noise of a figure is taken as its spread over the runs other than B.

0.35 V

| Figure | 603.7 (probe) | 604.2 (A) | 604.6 (B) | 604.7 (probe) | B - A | spread without B |
|---|---|---|---|---|---|---|
| charge_gain_ratio | 0.966402 | 0.962713 | 0.973208 | 0.961736 | +0.0105 | 0.00467 |
| charge_gain_ma | 0.773129 | 0.770178 | 0.778574 | 0.769396 | +0.0084 | 0.00373 |
| charge_gain_cycle_ma | 0.489619 | 0.489782 | 0.490386 | 0.49086 | +0.000604 | 0.00124 |
| ref_spur_dbc | -53.2528 | -53.2339 | -53.2352 | -53.2189 | -0.0013 | 0.0339 |
| vtune_ripple_uv | 6523.52 | 6537.7 | 6536.71 | 6549.04 | -0.99 | 25.5 |
| node_max_v | 0.517577 | 0.518913 | 0.519236 | 0.519544 | +0.000323 | 0.00197 |
| node_min_v | 0.172553 | 0.172624 | 0.173383 | 0.173409 | +0.000759 | 0.000856 |
| up_at_peak_ua | -31.4423 | 50.1442 | 66.8567 | -31.0708 | +16.7 | 81.6 |
| sink_at_trough_ua | 278.396 | 296.413 | 288.705 | 282.818 | -7.71 | 18 |

0.40 V

| Figure | 603.5 (probe) | 603.9 (B) | 604 (A) | 604.5 (probe) | B - A | spread without B |
|---|---|---|---|---|---|---|
| charge_gain_ratio | 0.970053 | 0.972031 | 0.971442 | 0.970236 | +0.000589 | 0.00139 |
| charge_gain_ma | 0.77605 | 0.777632 | 0.777161 | 0.776196 | +0.000471 | 0.00111 |
| charge_gain_cycle_ma | 0.511869 | 0.512001 | 0.512406 | 0.51224 | -0.000405 | 0.000537 |
| ref_spur_dbc | -52.7571 | -52.7465 | -52.7273 | -52.7204 | -0.0192 | 0.0367 |
| vtune_ripple_uv | 6906.62 | 6915.03 | 6930.36 | 6935.84 | -15.3 | 29.2 |
| node_max_v | 0.571045 | 0.573049 | 0.573761 | 0.574633 | -0.000712 | 0.00359 |
| node_min_v | 0.207157 | 0.207875 | 0.207892 | 0.208238 | -1.7e-05 | 0.00108 |
| up_at_peak_ua | 80.973 | -30.1104 | -34.5753 | -29.3603 | +4.46 | 116 |
| sink_at_trough_ua | 306.511 | 316.307 | 319.8 | 318.742 | -3.49 | 13.3 |

0.80 V

| Figure | 608.5 (probe) | 609.2 (probe) | 609.7 (A) | 610.2 (probe) | 610.9 (B) | B - A | spread without B |
|---|---|---|---|---|---|---|---|
| charge_gain_ratio | 0.976713 | 0.959517 | 0.965032 | 0.962184 | 0.950641 | -0.0144 | 0.0172 |
| charge_gain_ma | 0.781378 | 0.767621 | 0.772033 | 0.769754 | 0.76052 | -0.0115 | 0.0138 |
| charge_gain_cycle_ma | 0.501165 | 0.500606 | 0.500093 | 0.499539 | 0.49918 | -0.000913 | 0.00163 |
| ref_spur_dbc | -51.9024 | -51.9002 | -51.8914 | -51.8831 | -51.873 | +0.0184 | 0.0193 |
| vtune_ripple_uv | 7620.81 | 7622.74 | 7630.45 | 7637.81 | 7646.61 | +16.2 | 17 |
| node_max_v | 0.966879 | 0.967261 | 0.968619 | 0.969088 | 0.96916 | +0.000541 | 0.00221 |
| node_min_v | 0.576752 | 0.577455 | 0.578116 | 0.579111 | 0.5802 | +0.00208 | 0.00236 |
| up_at_peak_ua | 78.3063 | 63.3314 | 52.9537 | 79.6623 | 66.5088 | +13.6 | 26.7 |
| sink_at_trough_ua | 289.297 | 395.674 | 288.348 | 340.001 | 321.546 | +33.2 | 107 |

0.85 V

| Figure | 608.5 (probe) | 609.2 (probe) | 609.7 (A) | 610.2 (probe) | 610.9 (B) | B - A | spread without B |
|---|---|---|---|---|---|---|---|
| charge_gain_ratio | 0.954504 | 0.93825 | 0.918757 | 0.943588 | 0.962999 | +0.0442 | 0.0357 |
| charge_gain_ma | 0.76361 | 0.750607 | 0.735012 | 0.754877 | 0.770406 | +0.0354 | 0.0286 |
| charge_gain_cycle_ma | 0.460155 | 0.458868 | 0.458539 | 0.457914 | 0.456173 | -0.00237 | 0.00224 |
| ref_spur_dbc | -52.0469 | -52.0535 | -52.0453 | -52.0549 | -52.0427 | +0.0026 | 0.0096 |
| vtune_ripple_uv | 7495.12 | 7489.35 | 7496.46 | 7488.15 | 7498.69 | +2.23 | 8.31 |
| node_max_v | 1.00196 | 1.00147 | 1.00154 | 1.00291 | 1.00378 | +0.00224 | 0.00144 |
| node_min_v | 0.626497 | 0.627823 | 0.628745 | 0.629021 | 0.629742 | +0.000997 | 0.00252 |
| up_at_peak_ua | 8.13524 | 70.4096 | 54.4686 | 10.494 | -9.18419 | -63.7 | 62.3 |
| sink_at_trough_ua | 385.902 | 398.941 | 402.041 | 399.601 | 284.354 | -118 | 16.1 |

By that measure B moved every figure at 0.40 and 0.80 V by no more than its noise, and every figure at 0.35 V except the gain of the two runs (`charge_gain_ratio` by 0.0105 against a spread of 0.0047, and `charge_gain_ma` with it). At 0.85 V six figures moved more than the spread of the other four runs: `charge_gain_ratio` (0.044 against 0.036), `charge_gain_ma`, `charge_gain_cycle_ma` (0.0024 against 0.0022 mA), `node_max_v` (2.2 against 1.4 mV), `up_at_peak_ua` (64 against 62 µA) and `sink_at_trough_ua` (118 against 16 µA).

Two kinds of figure show here. The spur, the ripple, the node extremes and the cycle gain follow the lag smoothly, and B sits on their trends; at 0.85 V its lag lies 0.7 ps beyond the last probe. The gain of the two runs and the two currents sampled at one instant scatter without a trend. The ratio spans 0.919 to 0.963 at 0.85 V and 0.951 to 0.977 at 0.80 V over 2.4 ps of lag, and at 0.35 V B and the probe 0.1 ps from it differ by 0.011, which is more than B's move from A. At 0.85 V the node's lowest point fell in the same cycle in A and B, 10 ps later in B, and the sample 60 ps before it lands on the edge of the sink current, which is why `sink_at_trough_ua` jumps. The failure note "Pump charge gain scatters with the last picosecond of the lag" describes the gain's scatter.

Of the judged figures, `ref_spur_dbc` moved from -51.891 to -51.873 dBc (at 0.80 V, 1.2 ps later) and the lowest `charge_gain_ratio` from 0.919 (0.85 V) to 0.951 (0.80 V). That second move takes the row `pump_charge_gain` at typical from missed to met, and it lies inside the ratio's scatter at those two points.

## Mismatch samples

The second cut changes what a sample measures, so its spur is held to one side only: it must not read lower than the modulator's pattern would where the row is judged.

| Sample | vtune | A lag (ps) | A spur (dBc) | B lag (ps) | B spur (dBc) | B - A (dB) |
|---|---|---|---|---|---|---|
| 1 | 0.40 V | 596.7 | -53.79 | 597.2 | -53.11 | +0.68 |
| 1 | 0.80 V | 601.1 | -52.87 | 602.2 | -52.21 | +0.66 |
| 2 | 0.40 V | 589.4 | -53.39 | 590.7 | -52.62 | +0.77 |
| 2 | 0.80 V | 598.4 | -52.29 | 599.1 | -51.66 | +0.62 |

B reads 0.62 to 0.77 dB above A on both samples at both points. Two probes split that up.

- A steady lag at A's balanced lag, run for 32 cycles (`probe_steady_balance_*.txt`), read 0.37 to 0.47 dB above the pattern at the same lag on both samples (-53.36, -52.49, -52.92 and -51.92 dBc against A's -53.79, -52.87, -53.39 and -52.29).
- On the nominal devices, the new sample run (`probe_steady_above_nominal.txt`) gives -52.44 dBc at 0.40 V and -51.51 dBc at 0.80 V, against -52.75 and -51.87 dBc from the nominal's later gain run at the same lag, which is what the row `ref_spur` judges. That is 0.30 and 0.36 dB above.

A's samples read low against the locked loop, as the failure note "Mismatch samples read the reference spur below the locked loop's" explains, so B's rise is partly a correction. The short window costs little. In the 32-cycle steady runs, 9 cycles measured after 2 read 0.02 to 0.09 dB below 27 cycles after 4, against the 0.3 dB or more that the 20 ps adds.

A sample no longer prints `charge_gain_cycle_ma`, `charge_gain_edge_ma`, `charge_fit_residual_fc`, `width_difference_min_ps` and `width_difference_max_ps`, which a steady lag does not have. `lag_start_ps` and `balance_rounds` are new in every run.

## Processor time

Each ngspice process was timed by `probes/ngspice_timed` on the path, and each whole run by `/usr/bin/time` on `signoff sim` (`cpu_seconds.txt`). The machine was shared with other runs, which stretches an ngspice process's time by up to 30 %.

| Run | Processor minutes |
|---|---|
| A, nominal and two samples, timed as a whole | 30.8 |
| B, nominal and two samples | 22.0 (nominal 17.2, samples 2.3 and 2.4) |

In B a balance run took 23 to 28 s, a pattern run 110 to 127 s and a steady run 45 to 49 s. A sample of A is two balance runs and two pattern runs, about 4.7 minutes at B's times, so the steady run halves a sample. The first cut saves nothing at typical. At slow and fast the corner's lag lies 40 to 80 ps from 600 ps, and the old start cost a second balance round at every point and every sample there, about 25 s each. Started from the table, every point and sample of the records at slow and fast balanced in one round.

The probes cost 14.3 minutes (steady at the balance), 41.3 (the gain pairs), 2.8 (the steady sample run on nominal devices) and 2.8 (the balances at slow and fast).

## Files

| File | Contents |
|---|---|
| `a_*.txt`, `b_*.txt` | each run's printed figures (nominal and samples 1 and 2) and the end of the `signoff sim` output |
| `probe_pairs.txt` | the gain runs at set lags |
| `probe_steady_balance_*.txt` | 32-cycle steady runs at A's balanced lags, spur over windows of `n` edges less `s` skipped cycles |
| `probe_steady_above_nominal.txt` | the sample's steady run on the nominal devices |
| `probe_balance_slow.txt`, `probe_balance_fast.txt` | one balance run a point with the present filter, from the first filter's lags; the start table in `tools/pump_deck.sh` |
| `cpu_seconds.txt` | processor time of every ngspice process, including the records at slow and fast |
| `compare.py` | makes the tables above from the figure files |
| `probes/` | the probe scripts and the configuration they ran under |

The probes ran as `signoff sim build/ab/probe.toml NAME --corner CORNER -j 1` from the project's root, with `build/ab/` holding the files in `probes/` and `PATH` leading to `ngspice_timed` under the name `ngspice`. `steady` read A's lags from its run folder (`STEADY_FROM`), `balance` took its starts from `BALANCE_STARTS` and `pair` its lags from `PAIR_LAGS` (the lags are in `probe_pairs.txt`).
