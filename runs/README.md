# Recorded runs

Each folder holds the figures of one bench run at one corner, with the date and commit in the first line of `figures.txt`, the tail of the sign-off output in `signoff.txt`, and the small tables that the plots are drawn from. They are written by `tools/record` from these make targets:

| Folder | Command |
|---|---|
| `vco/CORNER` | `make record-vco CORNER=CORNER` |
| `loop/CORNER` | `make record-loop CORNER=CORNER` |
| `loop-whole/typical` | `make loop-whole`; the run kept there was stopped before its end (`stopped.md`) |
| `model/CORNER` | `make record-model CORNER=CORNER` |
| `model/typical_cold`, `model/typical_hot` | `make record-model CORNER=typical TEMP=cold` (or `hot`), typical process and supply at -40 or 125 °C |

A `model` record also keeps the tuning table, the pump curve and the filter values that went into the parameter file, and the run time of each deck (`run_times.txt`, seconds). The parameter file itself is kept as `tests/cases/model_NAME.params`, where the logic bench reads it.

A run with `--corner` applies that corner to every row of the bench, so the records at slow and fast also list `kvco_ratio_conventional` as not measured. That row is stated at typical only and is not run at the other corners under `signoff run`.

The `pump` records at typical and slow come from the output folder of a whole `signoff run` that was stopped after those benches had ended, and the one at fast from `signoff sim signoff/sawquell.toml pump --corner fast --samples 0`; in these three `signoff.txt` holds the end of the bench's own output. The mismatch samples have not been recorded.
