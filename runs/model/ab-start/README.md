# Start-up run, full against bounded

The model bench's start-up run (bias generator and VCO from zero supply, code 0) on transistors, run alone. A runs the tank until both bands have held for 150 ns. B stops once the envelope's own steps keep it in its band and bounds the rest of the settling (`start_settle_lines` in `tools/model_measure.sh`). Times are from en, processor minutes are the user time of the one ngspice process under `nice -n 5`, beside other runs on the machine.

| Corner | Run | Stopped at (µs) | Start (µs) | Amplitude settled (µs) | Current settled (µs) | Amplitude (V) | Current (mA) | Time constant (ns) | Processor minutes |
|---|---|---|---|---|---|---|---|---|---|
| typical | A, `typical_a.txt` | 2.40 | 2.160 | 1.526 | 2.160 | 1.0538 | 2.6529 | | 40.7 |
| typical | B, `typical_b.txt` | 1.65 | 2.231 | 1.765 | 2.231 | 1.0539 | 2.6526 | 288 | 17.6 |
| fast | A, `runs/model/fast` | | 1.702 | 1.140 | 1.702 | 1.1290 | 2.9576 | | |
| fast | B, `fast_b.txt` | 1.50 | 1.764 | 1.205 | 1.764 | 1.1346 | 2.9611 | 257 | 18.6 |
| slow | A, `runs/model/slow` | | 2.142 | 1.660 | 2.142 | 0.9151 | 2.4110 | | |
| slow | B, `slow_b.txt` | 1.70 | 2.314 | 1.830 | 2.314 | 0.8930 | 2.3926 | 305 | 15.6 |

B runs from `make start CORNER=...` at commit ac93934. A at typical is the deck that `vco_start_deck` wrote at commit e537f12, run by hand in the typical environment of `signoff sim` with two lines added at its end to save the tail gate and bias nodes and write their waves; saving moves no figure. A at fast and slow are the full model bench runs recorded in `runs/model/fast` (commit 48dcfc0) and `runs/model/slow` (commit 6b75d19), whose start-up decks and cells are those of commit e537f12 but for comments. Their run times were taken beside the bench's other lanes and are not comparable.

A first B at typical, by hand at commit c156bb3 with the envelope bounded by its own steps alone, gave the same figures but for an amplitude exit of 1.577 µs, in 17.0 minutes. At slow that form put the amplitude exit at 1.636 µs, before A's (failure note "VCO start-up bound early on the envelope at slow").

The model's cold start on the recorded parameter files with only `vco_start_s` changed from A to B (`sawquell_model cold`, worst of N = 25.334, 25.9 and 26.6) went from 21.05 to 20.95 µs at typical, 20.67 to 20.53 µs at fast and 21.45 to 20.75 µs at slow. Start times from 2.10 to 2.30 µs in 10 ns steps on the typical file give 20.5 to 21.8 µs with no trend, because the start sets the VCO's phase against the reference.
