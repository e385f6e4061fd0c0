# Recorded runs

Each folder holds the figures of one bench run at one corner, with the date and commit in the first line of `figures.txt`, the tail of the sign-off output in `signoff.txt`, and the small tables that the plots are drawn from. They are written by `tools/record` from these make targets:

| Folder | Command |
|---|---|
| `vco/CORNER` | `make record-vco CORNER=CORNER` |
| `loop/CORNER` | `make record-loop CORNER=CORNER` |
| `loop-whole/typical` | `make loop-whole` |
| `model/CORNER` | `make record-model CORNER=CORNER` |
| `model/typical_cold`, `model/typical_hot` | `make record-model CORNER=typical TEMP=cold` (or `hot`), typical process and supply at -40 or 125 °C |

A `loop` record also keeps the fitted band's tuning (`fit_table.txt`), the moduli counted in the ten transistor cycles (`counts.txt`), the one-band parameter file of the model's phase step (`model_step.params`) and the two phase-step responses that `model_error_pct` compares (`step_compare.txt`: cycle, settling run and model, in ps).

A `model` record also keeps the tuning table, the pump curve and the filter values that went into the parameter file, and the run time of each deck (`run_times.txt`, seconds). The parameter file itself is kept as `tests/cases/model_NAME.params`, where the logic bench reads it.

A run with `--corner` applies that corner to every row of the bench, so the records at slow and fast also list `kvco_ratio_conventional` as not measured. That row is stated at typical only and is not run at the other corners under `signoff run`.
