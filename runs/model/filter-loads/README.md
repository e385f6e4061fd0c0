# The loop figures with the pump's and the monitor's loads

`run.sh` (from the clone's root) ran the `model` bench's filter decks alone (`filter_decks`, the bench's own `model_filter_values`) at the corner and temperature of each recorded parameter file in `tests/cases`, on the circuit of the commit that holds this record. It wrote the six load items into those files in place of `monitor_filter_s`, and ran the model's linear loop and its filter check on them. The tuning tables, pump curves and charge gains are the records' own (`runs/model/NAME`, commit 0b0ec85), since the loads touch none of those decks. Each folder holds the decks' figures (`filter_figures.txt`) and the model's output (`model_loop.txt`). About 2.5 processor minutes in all.

| File | Pump's own C (fF) | Pump's sense low-pass | Monitor's sense low-pass | Bandwidth (MHz) | Margin (deg) | Model against the loaded filter |
|---|---|---|---|---|---|---|
| typical | 597 | 194 kOhm into 961 fF | 202 kOhm into 526 fF | 1.068 to 1.498 | 55.39 | 0.43 % |
| slow | 606 | 155 kOhm into 1317 fF | 200 kOhm into 580 fF | 0.964 to 1.483 | 53.39 | 0.48 % |
| fast | 598 | 160 kOhm into 875 fF | 175 kOhm into 473 fF | 1.024 to 1.469 | 55.79 | 0.29 % |
| typical at -40 °C | 599 | 224 kOhm into 970 fF | 234 kOhm into 526 fF | 1.065 to 1.551 | 56.20 | 0.26 % |
| typical at 125 °C | 603 | 122 kOhm into 1141 fF | 160 kOhm into 526 fF | 1.062 to 1.449 | 53.47 | 0.55 % |

Without the loads the same tables gave 1.246 to 1.824 MHz and 60.0° at typical, 1.155 to 1.879 MHz and 56.7° at slow, and 1.164 to 1.742 MHz and 62.3° at fast (`runs/model/CORNER`). At slow the smallest margin (band 15, 0.55 to 0.65 V) and the smallest bandwidth (band 48, 0.80 to 0.90 V) miss the specification's 55° and 1.0 MHz. The pump's output capacitance at the pump node (about 0.6 pF at every corner, against the 1.3 pF of C2) and the two sense low-passes, which at 1 to 2 MHz load their nodes about as much as C2 and C3 do, take the margin and about a fifth of the bandwidth.
