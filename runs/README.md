# Recorded runs

Each folder holds the figures of one bench run at one corner, with the date and commit in the first line of `figures.txt`, the tail of the sign-off output in `signoff.txt`, and the small tables that the plots are drawn from. They are written by `tools/record` from these make targets:

| Folder | Command |
|---|---|
| `vco/CORNER` | `make record-vco CORNER=CORNER` |
| `drift/CORNER` | `make record-drift CORNER=CORNER`. The two kept were run as `make drift` and recorded with `tools/record` on the same commit, and their drift tables copied as that target now does. `command.log` is the bench's own output, copied by hand because the message of a failed measurement is cut short in `signoff.txt`. `ngspice_times.txt` gives the processor seconds of each ngspice process, from a timing wrapper around ngspice that is not part of the project |
| `loop/CORNER` | the loop bench with its ten transistor cycles in the clean-clone CI of commit 8dc7e68, kept by `tools/record` from its run folders (`make record-loop CORNER=CORNER` makes the same run alone); `signoff.txt` holds that CI's rows on the loop bench |
| `loop-whole/typical` | `make loop-whole`; the run kept there was stopped before its end (`stopped.md`) |
| `model/CORNER` | `make record-model CORNER=CORNER`; typical, slow and fast are the model bench's runs in the clean-clone CI of commit 8dc7e68, kept by `tools/record_model` from its run folders, with that CI's rows on the model bench in `signoff.txt` |
| `model/ab-start` | the start-up run alone, full against bounded: `make start CORNER=CORNER` for the bounded runs, the full run at typical by hand (its `README.md`) |
| `vco-settling/ab-timeline` | two shorter hold timelines of the sweep at every corner against the settled references, by `bench_timeline` there (its `README.md`) |
| `vco-settling/CORNER` | `make vco-settling CORNER=CORNER`: the sweep's tables at codes 0, 31 and 63 (`sweep_table.txt`) against one settled reference run a code (`reference_table.txt`, its drift in `reference_drift.txt`), compared point by point and segment by segment in `settling_compare.md`; `cpu_times.txt` gives each deck's processor seconds |
| `drawn-cost` | the `model`, `loop` and `pump` benches at typical on the drawn blocks and with `--schematic`, side by side, for the processor time that the layout adds (its `README.md`) |
| `loop/ab-core-events` | the settling run with the oscillator's core clock left digital, by hand on copies of the bench's deck, and the bench at typical on a branch (its `README.md`); not kept |
| `loop/ab-filter-loads` | the settling run at typical, cut to 1 µs, on the cells before and after the filter's change, side by side by hand, for its processor time (its `README.md`) |
| `loop/cycles-start` | the ten transistor cycles' VCO against the band's fitted curve, from the clean-clone CI of commit 5d4cf70 by `cycles_vs_fit.py` there, and one cycles deck at fast with the sweep's slow-node holds (its `README.md`) |
| `faults/pump_up_fingers` | the `model` bench at typical on a clone with the pump fault applied (its `README.md`); `compare.md` by `compare.py` there |
| `monitor/CORNER` | `tb_monitor` in the clean-clone CI of commit 8dc7e68, its figures from the run's own log and that CI's rows on it in `signoff.txt` |
| `model/filter-loads` | the `model` bench's filter decks alone at the corner of each recorded parameter file, which gave those files the pump's and the monitor's loads, and the model's loop figures on them (`run.sh` there, its `README.md`) |
| `model/monitor-slow-cold` | the model bench's monitor deck alone at slow process, 1.14 V and -40 °C, with the bias generator as shipped (`run.sh` there) |
| `model/bw_scan.md` | `make bw-scan`, the model on the three recorded parameter files over a range of pump-current scales |
| `tb_pump/CORNER` | `make record-block BENCH=tb_pump CORNER=CORNER` |
| `tb_lock_window/CORNER` | `make record-block BENCH=tb_lock_window CORNER=CORNER` |
| `tb_counter_rate/CORNER` | `make record-block BENCH=tb_counter_rate CORNER=CORNER` (the three kept were run as `signoff sim signoff/sawquell.toml tb_counter_rate --corner CORNER` and recorded with `tools/record`) |
| `model/typical_cold`, `model/typical_hot` | `make record-model CORNER=typical TEMP=cold` (or `hot`), typical process and supply at -40 or 125 °C |
| `crossings/CROSSING/BENCH` | `make crossings` (or `CROSSINGS=... BLOCK_BENCHES=...` for some of them), every block bench at the crossings of `benches/crossings/crossings.toml` |

A `loop` record also keeps the fitted band's tuning (`fit_table.txt`), the moduli counted in the ten transistor cycles (`counts.txt`), the one-band parameter file of the model's phase step (`model_step.params`) and the two phase-step responses that `model_error_pct` compares (`step_compare.txt`: cycle, settling run and model, in ps).

A `model` record also keeps the tuning table, the pump curve and the filter values that went into the parameter file, and the run time of each deck (`run_times.txt`, seconds). The parameter file itself is kept as `tests/cases/model_NAME.params`, where the logic bench reads it.

A run with `--corner` applies that corner to every row of the bench, so the records at slow and fast also list `kvco_ratio_conventional` as not measured. That row is stated at typical only and is not run at the other corners under `signoff run`.

The `pump` records at all three corners are the pump bench's nominal runs in the clean-clone CI of commit 8dc7e68, kept by `tools/record` from its run folders; `figures.txt` holds the nominal run, and `signoff.txt` that CI's rows on the pump bench, the ten mismatch samples at typical included. `pump/ab-cuts` compares the bench before and after its start from the corner's balanced lag and its steady sample run, at typical.
The block benches at the crossings are recorded by `tools/record_crossing` whether they pass or not. The second line of `figures.txt` gives the result, and `crossings/summary.md` tables them all. A pass means that `signoff sim` exited 0 and the deck printed figures. Only `tb_monitor`, `tb_counter` and `tb_counter_rate` have rows, so for the other benches a pass says only that the deck ran, and their figures must be read against the blocks' own targets. The crossings are:

| Crossing | Process | Supply | Temperature | res, cap | hbt | coil_q |
|---|---|---|---|---|---|---|
| `slow_cold` | ss | 1.14 V | -40 °C | wcs | wcs | 10 |
| `fast_hot` | ff | 1.14 V | 125 °C | bcs | bcs | 12 |
| `slow_bcs` | ss | 1.14 V | 125 °C | bcs | wcs | 12 |
| `fast_wcs` | ff | 1.26 V | -40 °C | wcs | bcs | 10 |

The configuration also holds the three locked corners, so `make crossings CROSSINGS=slow BLOCK_BENCHES=tb_vco` gives a reference run at the nearest corner in the same form. `crossings/typical`, `slow` and `fast` hold such runs of `tb_vco` and `tb_bias`, and `slow` also one of `tb_counter_rate`. `summary.md` covers the four crossings only.
