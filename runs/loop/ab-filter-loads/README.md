# Processor time of the settling run before and after the filter's change

The settling run at typical from the clean-clone CI of commit 8dc7e68 (`settle.sp` and its include, from `build/signoff/sawquell/spec/loop/typical`), cut to its first 1 µs, was run twice side by side by hand, each alone on one core with the kit's `.spiceinit` beside it: once on that commit's cells, and once with `charge_pump`, `loop_filter` and `vtune_monitor` put back as they were at commit bed583a (150 kOhm into 1 pF before the replica amplifier, 200 kOhm into 0.5 pF before the monitor's comparators, R3 41 kOhm). Four model benches' worth of other runs shared the machine, the same for both.

| Cells | User and system seconds | Wall seconds |
|---|---|---|
| commit 8dc7e68 | 775.1 | 959.3 |
| bed583a's pump, filter and monitor | 770.9 | 954.5 |

The change costs the settling run 0.5 % of processor time. The 40 % more that the settling run took in that CI than in the one of commit 5d4cf70 came with about 30 % more in decks that the change does not touch (the 64-code sweep 33.9 against 26.1 minutes at typical, the counter-rate deck 7.9 against 6.0), so it is the machine's, not the circuit's. The figures of the two runs were not compared, since the circuits differ.
