# Shorter hold timelines for the sweep, tried and not kept

The 64-code sweep is the model bench's longest lane, and each of its 512 points is a 2.3 ns transient. Two shorter timelines of `vco_deck`'s holds were tried on codes 0, 31 and 63 at every corner, against the references of `runs/vco-settling/CORNER` (1 µs settled, limit 100 ppm and 2 % of local gain) and against the recorded sweep tables there (the present timeline).

Command, from the project's root, on commit cf265c1 (2026-12-22):

    sed 's#command = "tools/bench_model"#command = "runs/vco-settling/ab-timeline/bench_timeline"#' signoff/sawquell.toml > build/tl.toml
    SQ_TL="HOLD RELEASE TAIL_HOLD TAIL_RELEASE SETTLE STOP" signoff sim build/tl.toml model --corner CORNER --out build/tl_CORNER

The bench prints two blocks of `settling_*` figures: the first against the reference, the second against the recorded sweep; `cpu` is the sweep deck's processor seconds (24 points), each run alone or beside at most seven others on the 8-core machine.

| Timeline (ns: holds let go, tail let go, window) | Corner | Worst against the reference (ppm) | Worst local gain (%) | Against the recorded sweep (ppm) | CPU s | Folder |
|---|---|---|---|---|---|---|
| 1.0-1.3, 1.5-1.8, 1.9-2.3 (present) | typical | 31.3 | 0.26 | 0 | 57.6 | `full_typical` |
| 0.7-0.9, 1.1-1.3, 1.4-1.8 (B) | typical | 146.4 | 0.57 | 115.4 | 43.4 | `B_typical` |
| | slow | 85.3 | 0.41 | 69.2 | 43.7 | `B_slow` |
| | fast | 295.6 | 0.94 | 236.4 | 44.2 | `B_fast` |
| 0.5-0.7, 0.8-1.0, 1.1-1.5 (A) | typical | 363.3 | 0.87 | 332.4 | 37.0 | `A_typical` |
| | slow | 238.9 | -1.89 | 222.8 | 37.6 | `A_slow` |
| | fast | 742.6 | -1.07 | 683.4 | 38.1 | `A_fast` |

Both shorter timelines miss 100 ppm at typical and fast, so the present one stays. The present timeline reproduced the recorded typical sweep table to every digit. Its 57.6 s for 24 points give about 20.5 processor minutes for the 64-code sweep at a corner on an idle machine; the 162 s recorded for the same deck in `runs/vco-settling/typical` was taken beside some twenty other runs.
