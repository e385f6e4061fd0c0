# Recorded runs

Each folder holds the figures of one bench run at one corner, with the date and commit in the first line of `figures.txt`, the tail of the sign-off output in `signoff.txt`, and the small tables that the plots are drawn from. They are written by `tools/record` from these make targets:

| Folder | Command |
|---|---|
| `vco/CORNER` | `make record-vco CORNER=CORNER` |
| `loop/CORNER` | `make record-loop CORNER=CORNER` |
| `loop-whole/typical` | `make loop-whole` |

A run with `--corner` applies that corner to every row of the bench, so the records at slow and fast also list `kvco_ratio_conventional` as not measured. That row is stated at typical only and is not run at the other corners under `signoff run`.
