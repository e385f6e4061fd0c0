# Sawquell

Sawquell is a fractional-N LC PLL IP on IHP SG13G2 that clocks the cores of a many-core accelerator at 3.80 to 3.99 GHz from a 150 MHz reference. An LC VCO runs at twice the core clock, 7.60 to 7.98 GHz, and a CML divide-by-2 gives the core clock. Its distinguishing part is a set of self-controlled varactor blocks, switched by the top two bits of the 64-code capacitor bank, which hold K_VCO nearly flat across the bank. A MASH 1-1-1 modulator in SystemVerilog sets the multi-modulus divider every reference cycle.

Every analog block is a transistor circuit, the modulator acts in the transistor runs, and the logic (register block, start-up sequencer, band search, lock detection, modulator) is synthesisable SystemVerilog. A C++ model of the loop, built around the Verilated logic, runs on block figures that the `model` bench measures at each corner. The switched bank and the four varactor blocks are drawn, and every bench simulates their extracted layouts; the other blocks are schematics with estimated wire loads. What is not met or not built yet is listed in `signoff/pending`.

```
 ref 150 MHz -> [kit buffer] -> [PFD] -> [charge pump] -> [loop filter] -> vtune ---------+
                                  ^                                                     |
                                  |                                                     v
 fdiv <- [kit buffer] <- [MMD 16..31] <- [CML /2] <- [LC VCO 7.60..7.98 GHz, bank + 4 varactor blocks]
   |                      ^     |           |                    ^
   v                      |     +-> ftap    +-> [CML buffer] -> core clock 3.80..3.99 GHz
 [MASH 1-1-1] --- p[3:0] -+                                      band[5:0], band[5:4] -> [band decoder]
 [bias generator: bandgap, V/R currents, vhalf, vfix, vpre] -> every analog block
```

## Results

Every figure below names the recorded run that made it (`runs/BENCH/CORNER`, whose first line gives the date and commit). The `model`, `loop`, `pump` and `monitor` records at the three corners are the runs of the clean-clone CI of commit 8dc7e68 on the extracted bank and varactor blocks, and the VCO rows carry the figure on the schematics before the layout in brackets where it moved; the other rows name whether their run had the drawn blocks. Rows that are not met are on the pending list with their reasons.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| VCO lowest frequency, 64 codes, 0.3 to 0.9 V | ≤ 7.60 GHz | 7.411 (7.370) | 7.411 (7.380) | 7.371 (7.311) | `runs/model/CORNER` (transistors, extracted bank and blocks, settled tables) |
| VCO highest frequency | ≥ 7.98 GHz | 8.559 (8.491) | 8.725 (8.668) | 8.333 (8.243) | `runs/model/CORNER` |
| Lowest frequency at vtune 0.5 V (own row) | ≤ 7.60 GHz | 7.424 (7.383) | 7.425 (7.394) | 7.383 (7.323) | `runs/model/CORNER` |
| Highest frequency at vtune 0.7 V (own row) | ≥ 7.98 GHz | 8.545 (8.477) | 8.710 (8.654) | 8.319 (8.230) | `runs/model/CORNER` |
| Smallest band overlap | ≥ 10 % | 16.8 (30.9) | 12.0 (26.4) | 22.5 (36.1) | `runs/model/CORNER`, at code 47 in all three |
| K_VCO max / min, mean slope 0.3 to 0.9 V | ≤ 1.5 | 1.119 (1.108) | 1.174 (1.169) | 1.121 (1.131) | `runs/model/CORNER` |
| Largest and smallest K_VCO, mean slope | ≤ 100 MHz/V | 77.7 and 69.4 (76.0 and 68.6) | 84.8 and 72.2 (83.7 and 71.6) | 69.7 and 62.2 (68.2 and 60.3) | `runs/model/CORNER` |
| Local K_VCO at 0.35, 0.45, 0.6, 0.75 and 0.85 V, lowest and highest (own rows) | 55 to 90 MHz/V | 61.7 to 90.7 (60.4 to 88.8) | 60.6 to 93.7 (59.9 to 93.5) | 52.9 to 79.0 (52.1 to 76.6) | `runs/model/CORNER`; pending at all three |
| vtune that holds codes 0, 31 and 63 from -40 to 125 °C (own row) | ≤ 0.15 V | no figure: the hot curves of all three codes miss their cold frequencies over 0 to 1.2 V (schematics: code 0 alone) | no figure, as typical | 0.253 (0.213) | `runs/model/CORNER`; pending |
| K_VCO max / min with one plain varactor | stretch, printed | 1.486 | | | `runs/model/typical` |
| Tables against runs settled for hundreds of ns, codes 0, 31 and 63 (own check) | ≤ 100 ppm, ≤ 2 % of local gain | 31.3 ppm, 0.26 % | 16.2 ppm, 0.21 % | 61.5 ppm, 0.91 % | `runs/vco-settling/CORNER` |
| Reference spur, worst of vtune 0.35, 0.4, 0.8 and 0.85 V | ≤ -40 dBc | -50.3 (ten mismatch samples at 0.4 and 0.8 V: -49.4 at worst) | -54.5 | -46.6 | `runs/pump/CORNER` (transistors, extracted varactor blocks as the filter's load) |
| Pump charge gain over the design gain, same four points (own row) | 0.93 to 1.11 | 0.935 to 0.982 | 0.873 to 0.946 | 0.933 to 0.955 | `runs/pump/CORNER`; pending at slow |
| Pump up against down current, pump node 0.25 to 0.95 V (own row) | ≤ 3 % | 0.26 | 0.27 | 0.11 | `runs/tb_pump/CORNER` (transistors) |
| Loop bandwidth, lowest and highest over 64 bands and every segment inside the monitor's window, with the pump's and the monitor's loads on the filter | 1.0 to 2.0 MHz | 1.194 to 1.743 | 1.092 to 1.761 | 1.092 to 1.634 | `runs/model/CORNER` (model on the extracted tables and the loaded filter); before the sense low-passes were lightened and R3 cut, 1.068 to 1.498, 0.964 to 1.483 and 1.024 to 1.469 (`runs/model/filter-loads`) |
| The same over the segments at 7.60 to 7.98 GHz (information) | | 1.254 to 1.743 | 1.177 to 1.761 | 1.127 to 1.601 | `runs/model/CORNER` |
| Phase margin, lowest, with the loads | ≥ 55° | 60.2 (before the change 55.4) | 57.6 (53.4) | 62.1 (55.8) | `runs/model/CORNER`; in brackets `runs/model/filter-loads` |
| The model's loaded filter against the transistor filter with the idle pump, the monitor and the VCO on it, 1.0 to 2.0 MHz (own row) | ≤ 2 % | 0.49 | 0.52 | 0.33 | `runs/model/CORNER` |
| Cold start to 10 ppm, worst of N = 25.334, 25.9 and 26.6 | ≤ 25 µs | 20.71 (20.91) | 21.36 (21.25) | 21.15 (not held at N = 26.6) | `runs/model/CORNER` |
| Fractional spur near an integer ratio | stretch, ≤ -45 dBc | -73.9 (-71.8) | -74.5 (-69.4) | -73.5 (-32.1) | `runs/model/CORNER` |
| Modulator share of the jitter, worst band | part of ≤ 1.5 ps | 0.711 ps (0.818) | 0.597 ps (0.696) | 0.802 ps (0.947) | `runs/model/CORNER` |
| Bias generator and VCO settled from zero supply (own row) | ≤ 3.5 µs | 2.23 (2.23) | 2.29 (2.31) | 1.81 (1.79) | `runs/model/CORNER` (transistors, bounded run) |
| Loop locks (`locked`) | = 1 | 1 (settling run +0.34 ppm; ten cycles: 10 of 10 moduli, correction of the right sign; band 23) | 1 (+1.13 ppm; 10 of 10, right sign; band 20) | 1 (+1.38 ppm; 10 of 10, right sign; band 29) | `runs/loop/CORNER`, extracted bank and blocks |
| Ten-cycle correction against an ideal pump (`correction_ratio`, information) | | 0.70 | 0.85 | 0.33 | `runs/loop/CORNER`. The ten cycles ran 1201, -390 and 1559 ppm from the target at typical, slow and fast, so they do not start in lock (see below) |
| Model against the settling run on its phase step (`model_error_pct`) | ≤ 20 % | 1.7 (2.7 before the model had the filter's loads) | 3.1 (5.1) | 4.6 (8.9) | `runs/loop/CORNER`; in brackets the clean-clone CI of commit 5d4cf70 |
| Supply power in the ten transistor cycles | ≤ 90 mW at typical | 17.5 mW (slow 13.9, fast 21.5) | | | `runs/loop/CORNER` |
| Logic bench failures | 0 | 4 of 34 on the five recorded parameter files of commit 8dc7e68, each listed: `override_slow_26p497_band31`, `edge_bottom`, `hot_relock_slow` (no slow -40 °C file) and `clock_delay_1ns_slow`, which passed on the tables of commit 0b0ec85 (Magic's netlists) and now meets a target near the midpoint of two bands | | | `tools/bench_logic` on `tests/cases/`; pending |
| Unknown logic outputs after reset | 0 | 0 | | | `tools/bench_logic` |
| Counter count error, 8 gates | 0 | 0 | 0 | 0 | `runs/counter/CORNER` (transistors) |
| Counter over 8 reference cycles with VCO, divide-by-2 and MMD at 16, less 128 N (own row) | ±1 count | +0.063 | +0.061 | +0.751 | `runs/tb_counter_rate/CORNER`, with the bias generator held at its own operating point (failure note on the counter rate bench) |
| Monitor thresholds, rising and falling (own rows), with the bench's exact 10 µA | 0.83 to 0.87 and 0.33 to 0.37 V | 0.859 and 0.341 | 0.852 and 0.340 | 0.864 and 0.343 | `runs/monitor/CORNER` (`tb_monitor`, transistors, its 10 µA an ideal copy of V_BG over rppd) |
| The same with the bias generator as shipped: upper trip and release, lower trip and release | same ranges | 0.856 and 0.839, 0.340 and 0.358 | 0.833 and 0.818, 0.332 and 0.350 | 0.883 and 0.866, 0.351 and 0.369 | `runs/model/CORNER` (the model bench's monitor deck); at slow and -40 °C 0.795 and 0.749, 0.315 and 0.334 (`runs/model/monitor-slow-cold`). The upper trip is missed at fast, the upper release at slow, and both rows at slow and -40 °C; listed on the pending list |
| Lock window, smallest and largest phase difference that sets a flag (own rows) | ≥ 1.25 ns and ≤ 3 ns | 1.80 and 1.84 | 2.59 and 2.64 | 1.33 and 1.35 | `runs/tb_lock_window/CORNER` (transistors) |
| Whole transistor loop, 2.5 µs from the preset (`make loop-whole`) | lock rule | not recorded: about five hours of one core | | | `runs/loop-whole/typical` holds two earlier runs stopped before their end; pending |

On the extracted bank and blocks the loop bench chooses bands 23, 20 and 29 at typical, slow and fast (22 and 34 at slow and fast on the schematics). Since the model's filter carries the pump's and the monitor's loads, its error on the settling run's phase step is 1.7, 3.1 and 4.6 % (2.7, 5.1 and 8.9 % without them, clean-clone CI of commit 5d4cf70). Every row holds, but the ten transistor cycles do not start in lock (`runs/loop/cycles-start`, and `loop_cycles_start` on the pending list): they run 1201, -390 and 1559 ppm from the target where the settling runs locked within 1.4 ppm, and `correction_ratio` is 0.70, 0.85 and 0.33 (`runs/loop/CORNER`). In the clean-clone CI of commit 5d4cf70, before the filter's change, they ran -192 ppm at typical and 1242 ppm at fast. At every corner their VCO ran 0.1 to 0.2 % below the band's fitted curve at the same vtune. The loop bench's transistor decks kick the tank without the slow-node holds that the sweep and band decks use (the design review's R29), so their VCO is in the slow start that R29 measured. With those holds added by hand at fast, it follows the fit within 20 ppm after 40 ns. Their reference is also placed up to 1 ns from where the settling run's lock offset puts it. It is placed against the probe's second divider edge, but the cycles' first whole interval ran at another modulus (at fast 28 core cycles against the probe's 24), so at fast the divider followed it by 2.16 ns against 1.16 intended. There vtune rose from 0.72 to 1.06 V through the cycles, with or without the holds. The fit and the model's tables are not in question; the cycles' start is.

The VCO and model rows come from the `model` bench's runs on the settled tables of the extracted bank and blocks, on the reduced netlists, in the clean-clone CI of commit 8dc7e68; the figures in brackets are from the records on the schematics (typical and fast on commit a0f0087, slow on commit cf265c1). The band moved up by 40 to 90 MHz because the coil was cut by a little more than the drawn tank needed, the blocks grown for K_VCO put the local gain at typical 0.7 MHz/V over its limit, and the overlap at the code 47 to 48 carry fell by about half while staying above 10 %. The counter and lock-window rows come from their records on the schematics. The model bench's divider deck holds its latch states, the output stages of the TSPC cells, the detector's flip-flops and the bias generator's nodes through its operating point and puts a 1 GΩ shunt on every node, without which it did not converge at fast, at typical and 125 °C, at slow and -40 °C, or, once the counter, the monitor and the lock window were in the top level, at slow (failure note "Model bench divider deck at fast"). The `loop` bench's settling run sets a current tolerance of 100 pA (failure note "Transistor loop operating point under KLU") and holds the bias generator's nodes through its operating point, without which it failed at slow once the monitor and the lock window were on the generator. Its transistor decks hold the same latch states and bias nodes and carry the same 1 GΩ shunts (failure note "Transistor loop operating point at the fast corner"). The pending list says which rows fail where.

The `model` bench (`tools/bench_model`) owns the 64-code sweep: all 64 codes at vtune 0.30, 0.40, 0.50, 0.55, 0.65, 0.70, 0.80 and 0.90 V, one transient a point, in four decks of 16 codes side by side. Its table gives the VCO rows (edges, overlap, K_VCO ratio and ceiling, local gains, inner edges) and the model's tuning, and no other bench reads it. The local gain at 0.35, 0.45, 0.6, 0.75 and 0.85 V is the slope between the two swept voltages 50 mV either side, so no figure is interpolated. Every point starts from the operating point with a kick, and the slow bias nodes (the tail gate, the varactor gates and control nodes, the bank's switch nodes and the divider's clock inputs) are held at their operating-point values while the tank starts and let go before the window, so the window (1.9 to 2.3 ns) sees the settled VCO on the design circuit alone (`vco_holds` in `tools/vco_deck.sh`, failure note "VCO tuning tables described a VCO that had not settled"). Without the holds the tail gate alone needs about 1.5 µs, and the tables read a VCO up to 1970 ppm slower than the one in the loop. `make vco-settling CORNER=...` checks the tables at codes 0, 31 and 63 against one reference run a code held for 150 ns and 20 ns a voltage (with the tail gate's mean held, see the note): the worst frequency error is 31.3, 16.2 and 61.5 ppm and the worst local-gain error 0.26, 0.21 and 0.91 % at typical, slow and fast (`runs/vco-settling/CORNER`), against 100 ppm and 2 %. Two shorter hold timelines missed 100 ppm and were not kept (`runs/vco-settling/ab-timeline`). The loop bench's band search and fit, the drift decks and the conventional sweep use the same deck. The drift decks run codes 0, 31 and 63 at 0.60 V at -40 °C and at 0 to 1.2 V in 0.3 V steps at 125 °C, then again hot at the 0.1 V points inside the step where each code's curve reaches its cold frequency; a code whose hot curve misses its cold frequency over 0 to 1.2 V leaves `vtune_drift_v` unprinted, so the `vco_drift` row fails as not measured and is never extrapolated (`tests/tools/test_drift_decks.sh` has such a case). The conventional bank is swept at 0.30 and 0.90 V at typical only, the two points that its mean slope needs (with 0.60 V as well it gave the same `kvco_ratio_conventional`, 1.51335, on the earlier table). `make vco CORNER=...` runs the sweep alone through a configuration of its own; no `vco` bench is in `signoff/sawquell.toml`.

![Tuning curves at typical](doc/plots/tuning_typical.png)

![Settling run at typical](doc/plots/lock_settling_typical.png)

## Processor time

Every ngspice run under `.ci/run` goes through `tools/ngspice_timed`, and `tools/time_breakdown` prints the processor minutes by bench, corner and deck at the end of CI. The `.ci/run` on a clean clone of commit 8dc7e68 (2026-12-24, empty HOME, nothing else running) ended SIGNOFF OPEN (31 of 40 items, every failing row pending; both drawn-block configurations SIGNOFF PASS) and spent 561.6 processor minutes in 303 ngspice runs in 98 minutes. That is over the 80 minutes that CI aims at and inside the 120 of a landing, and its processor total is inside the 590 that the sign-off may spend with the layout (550 before it, and 40 for it). In brackets, the clean-clone CI of commit 5d4cf70, the same runs less the loaded-filter deck:

| Bench | Typical | Slow | Fast | Largest decks at typical (minutes) |
|---|---|---|---|---|
| `loop` | 90.6 (65.2) | 75.9 (57.1) | 98.4 (75.2) | settling run 37.7, ten transistor cycles 36.3, probe 6.3 |
| `model` | 70.2 (53.0) | 61.9 (45.8) | 65.6 (48.0) | 64-code sweep 33.9 (four decks), start-up 10.9, conventional sweep 8.0, divider 3.9 |
| `pump` | 13.2 (8.9), and 19.5 (13.8) for the ten mismatch samples | 12.9 (8.8) | 13.4 (9.1) | |
| `tb_counter_rate` | 7.9 (6.0) | 8.1 (6.2) | 8.2 (6.2) | |
| drawn blocks (`cap_bank`, `varactor_blocks`) | under 0.1 | under 0.1 | under 0.1 | DRC, LVS, extraction and the blocks' own benches take 16 s of wall time |
| what the drawn blocks add in `model`, `loop` and `pump`, both forms side by side (`runs/drawn-cost`) | 8.9 (samples 1.2 of it) | | | sweep 3.8, start-up 0.7, conventional sweep 0.8, ten cycles 0.8 |

The rise from the CI of commit 5d4cf70 is the machine's, not the filter's change: decks that the change does not touch took about 30 % more processor time (the 64-code sweep 33.9 against 26.1 minutes at typical, the counter-rate deck 7.9 against 6.0), and the settling run at typical, cut to 1 µs and run side by side on the cells before and after the change, took 770.9 and 775.1 processor seconds (`runs/loop/ab-filter-loads`). The loaded-filter deck adds a few seconds to each model bench. At fast the loop bench's chain (probe 6.7, settling run 41.7, ten cycles 39.1 minutes) set CI's length; on a machine as slow as this one, CI comes within about 20 minutes of the landing's 120.

The drawn blocks' own configurations cost almost nothing. Simulating Magic's netlists of them in every bench cost much more than the schematics, most of it in the decks that hold the VCO: the extracted bank brings 219 devices and the blocks' floating wires bring nodes joined to the rest by capacitors alone. The benches now simulate those netlists reduced exactly (section "Drawn blocks"), which halves a VCO sweep deck. Measured side by side at typical, each bench in both forms at the same time (`runs/drawn-cost`), the reduced drawn blocks add 8.9 processor minutes to the schematics: 5.8 in the `model` bench (the sweep 29.8 against 26.0), 1.2 in the `loop` bench, 0.7 in the `pump` bench and 1.2 in its samples. At the same share per corner that is about 25 processor minutes over the three corners, inside the 40 that the layout may add; slow and fast were not run in both forms. The two CI runs with nothing else on the machine agree: 385.2 processor minutes on the schematics (commit 77f4778) and 417.1 on the drawn blocks, 32 more. The CI of commit 4d488d3 is not a measure of the layout: with other runs beside it, decks that hold no drawn block took 30 to 50 % more processor time there (the counter-rate bench 8.5 minutes at typical against 6.0 here, the settling run 38.0 against 26.9). Copies of one settling deck took 68.6 processor seconds each with four runs on the machine, 81 with eight and 91 with sixteen (section "Processor time against load" of `runs/loop/ab-core-events`).

The reduction did not shorten CI, because CI's length is set by the loop bench's chain at each corner (band search, probe, settling run, then the ten transistor cycles, which start from the settled state), and those decks gained nothing: the settling run has a behavioural oscillator, and the ten cycles spend their time outside the drawn blocks. At fast the chain took 72 minutes of wall time in the CI of commit 5d4cf70 (probe 7, settling run 34.5, ten cycles 30.6) and 100 minutes in that of commit 4d488d3 (settling run 46, ten cycles 39), which shared the machine: the chain's length follows the load beside it. The review's cut for it, an oscillator that emits the divider edge alone, was tried in its first step: the core clock left digital and its edges read from ngspice's event listing. The oscillator stays exact, but the core clock's time points were also what kept the kit buffer on fdiv accurate; without them the divider edge reached the detector 1.1 ps later and three times noisier, and putting time points back on the buffers' edges cost more than the cut saved (9 to 17 % of the settling run before, 4 % more after; `runs/loop/ab-core-events`). It was not kept. Starting the ten cycles before the settling run ends would put them in a loop that has not settled: at typical the run is still 11 ppm off at 2 µs and meets the lock rule only near its 3 µs end. CI runs `make test`, about four minutes of one core, beside the sign-off rather than before it, from commit 5d4cf70 on.

The earlier figures in this section are from the CI run of commit 77f4778 on the schematics. Its total was well inside the 550 processor minutes that the sign-off may spend before the layout, the flow and the jitter estimate, but CI's length is set by the loop bench's chain, not by the total: at each corner the band search, the probe, the settling run and the ten transistor cycles run one after another, about 55 processor minutes at typical, while 385 minutes on 8 cores would take 48. The benches that no other bench waits for therefore run at lower priorities (`yield_cores` in `tools/vco_deck.sh`): the model bench at niceness 15, the counter-rate bench at 10, the pump bench and its samples at 19. With the model bench at 10 the loop's probes still ran at about 70 % of a core beside the 22 model runs, and the CI run of commit c3aaa8e took 78 minutes (434 processor minutes, the same runs beside more load); at 15 the probes ran at about 87 % and CI took 72. The priorities move no figure. Processor time per run depends on the load: the same three-code sweep deck took 57.6 s alone and 162 s beside some twenty other runs (`runs/vco-settling/ab-timeline`), so the figures above are CI's own and a record made beside other runs says so.

Cuts with their A/B runs: the pump bench starts from its corner's balance lag and the mismatch samples run a short steady pattern (`runs/pump/ab-cuts`; 9.7 processor minutes a corner and 1.4 a sample under CI); the start-up run stops simulating the tank where a bound allows (`runs/model/ab-start`, 40.7 to 17.6 minutes at typical, both beside other runs; 9.6 under CI); the conventional sweep drops 0.6 V (the same `kvco_ratio_conventional` to the last digit on the recorded table). Not cut: two shorter hold timelines for the sweep missed 100 ppm (`runs/vco-settling/ab-timeline`), and the settling run's oscillator that emits the divider edge alone, measured at 26.9 to 20.7 processor minutes at typical in a branch that was lost before it was merged: its first step, the core clock left digital, cost the kit buffers their accuracy, and time points put back on their edges cost more than it saved (`runs/loop/ab-core-events`).

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and judges itself only by it: the last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout (with its Python module), Magic and netgen for the drawn blocks, Icarus Verilog, Verilator, g++ and GNU make, all of which are on the machine; `.ci/run` installs the rest from Debian.

| Command | What it does |
|---|---|
| `make loop` | builds everything and runs the main job, the `loop` bench at typical |
| `make test` | builds and runs the project's own tests |
| `make layout` | the drawn blocks' GDS into `build/gds/` and their plots, by the scripts in `layout/` (seconds); `signoff run signoff/cap_bank.toml` and `signoff/varactor_blocks.toml` check them |
| `make reduced` | Magic's netlists of the drawn blocks (`signoff extract`) reduced exactly by `tools/reduce_extracted` into `build/reduced/`, which the benches simulate (seconds; part of `make all`) |
| `make vco CORNER=slow` | the 64-code sweep alone at one corner (no row reads it) |
| `make vco-settling CORNER=slow` | the tables at codes 0, 31 and 63 against runs settled for hundreds of ns, recorded under `runs/vco-settling/` |
| `make start CORNER=slow` | the `model` bench's start-up run alone (`tools/bench_start`), about 20 processor minutes a corner, with its figures and processor time |
| `make drift CORNER=slow` | the `model` bench's drift decks alone (`tools/bench_drift`), about 3 processor minutes a corner, with the VCO current cold and hot |
| `make loop-whole` | the whole transistor loop at typical (hours on one thread), recorded under `runs/loop-whole/` |
| `make record-model CORNER=slow` | the `model` bench at one corner, recorded under `runs/model/` with its parameter file in `tests/cases/` (`TEMP=cold` or `hot` for typical at -40 or 125 °C) |
| `make record-block BENCH=tb_pump CORNER=slow` | one block bench at one corner, recorded under `runs/BENCH/CORNER` |
| `make bw-scan` | the model's bandwidth over a range of loop-gain scales on the recorded parameter files, into `runs/model/bw_scan.md` (seconds) |
| `make logic-test` | the logic's own tests (synthesis check, behavioural loop, reset) |
| `make signoff` | `signoff run -j 22 signoff/sawquell.toml`, every bench at every corner, from a pool of 22 runs (see `.ci/run`) |
| `.ci/run` | what CI runs on a clean clone |

Benches run with `set num_threads=1` and fixed seeds; `signoff run` starts the benches and corners in parallel.

## The loop bench and the lock rule

The `loop` bench (`tools/bench_loop`) runs at N = 25.9, a 3.885 GHz core clock, in fractional mode with the modulator acting through `d_cosim`. A whole transistor run of the loop takes hours on one thread (about 18 ms a time step at 2.5 ps, so the 2.5 µs run that `make loop-whole` makes is 1,000,000 steps, about five hours; the earlier 1.5 µs runs had not finished after 4 hours beside other runs), so CI takes the two runs that the specification allows in its place, and the whole run is the make target `make loop-whole`, whose recorded result is cited in the results table.

1. **Fit.** On the transistor VCO with its divide-by-2 load, a binary search at vtune 0.6 V picks the band nearest the target, and that band's frequency is measured from 0.3 to 0.9 V. A short run of the whole transistor loop with the reference held off gives the first divider edge and the delay from the core clock to the divider output.
2. **Settling run.** The transistor detector, pump, filter and bias generator close the loop around a behavioural oscillator and dividers (an XSPICE `d_osc` on the fitted tuning curve and a Verilated MMD with the fitted delay). It starts with vtune 5 mV above the fitted lock point and the reference about 300 ps earlier than its position in lock, runs for 3 µs, and is judged by the lock rule. The reference is placed 950 ps plus 300 ps before the first divider edge, because in lock the reference sits about 950 ps before the first divider edge of a warm-started modulator (the detector's offset with the pump's offset current, plus the modulator's divider phase at that edge). The run prints the phase error that it really started with (`settle_phase_start_ps`, negative when the reference is early), and the lock offset of the corner that it found (`lock_offset_ps`).
3. **Ten reference cycles on transistors.** The whole transistor loop starts from the settled filter voltages, with the reference 300 ps earlier than the corner's lock offset. The tank is started by a short kick from its operating point, as in the sweep. It must divide by exactly the modulus that the modulator sets in every cycle, and the filter's integrating node must move with the sign that the measured phase errors call for. The supply power is taken over these cycles. `cycles_freq_error_ppm` is the mean core-clock frequency over the last eight of these cycles while the loop is still correcting the 300 ps, not a lock figure.
4. **Model on the same step.** From the start of the bench, a second lane runs the `model` bench's short block decks at the corner in the run's `model` folder (pump currents, detector reset, filter, monitor thresholds and charge gain, about 6 minutes) and writes the model's parameter file from them as the `model` bench does, with three exceptions. Its tuning is the fitted band alone (`fit_table.txt`, written as `tuning_band`), because the 64-code sweep is the `model` bench's longest run (58 minutes in `runs/model/typical`). Its divider delay is the probe's, the one that the settling run's oscillator is fitted with. It has no start-up time, because the VCO start-up from zero supply (about 50 minutes) plays no part in the step. The model then runs its phase step (`sawquell_model step`, `model/README.md`) on that band at N = 25.9, with vtune, the pump node and the integrating node set to the settling run's start voltage and the reference moved by `settle_phase_start_ps`.

The bench runs the model before the ten transistor cycles, and the cycles run at every corner, under CI as in `make record-loop`. `locked` is 1 when the settling run meets the lock rule and the transistor run shows the right count and a correction of the right sign. The correction counts only the reference edges after the hold on the filter nodes ends; the clearing edge that a deck may place inside the hold once gave a ratio of 4.3 at typical (failure note "Ten-cycle correction counted the clearing edge"). The bench prints `correction_ratio`, the integrating node's move over the move that an ideal pump of the design gain predicts from the cycles' own phase errors, beside `correction_ok`. The whole run (`SAWQUELL_LOOP=whole`) is judged by the lock rule alone.

`model_error_pct` compares the two responses to that step, cycle by cycle (`sqmeasure agreement`):

- cycle 0 is the settling run's first reference edge and the model's first reference edge after the step, and cycle k is the k-th reference edge after it in each;
- the phase error of a cycle is the core clock's phase at its reference edge less N cycles a reference cycle from cycle 0, in time at N times 150 MHz, against that response's own mean over the last 40 cycles of the settling run;
- the figure is the rms difference of the two errors over every cycle of the settling run (450 in 3 µs), as a percentage of the largest magnitude of the settling run's error.

An early reference gives a negative error in both. The bench prints both starts and both peaks beside the figure, and `step_compare.txt` holds the two responses. At typical the two start at -446.6 and -447.3 ps and `model_error_pct` is 1.7 %; at slow -475.9 and -477.4 ps and 3.1 %; at fast -392.8 and -393.3 ps and 4.6 % (`runs/loop/CORNER`, clean-clone CI of commit 8dc7e68).

![Phase step of the settling run and the model at typical](doc/plots/step_agreement_typical.png)

The lock rule is judged over the last 40 reference cycles of a run (`sqmeasure lock`, `tools/measure`):

- the mean core-clock frequency, the slope of a least-squares line through every rising core-clock edge in the window, is within 10 ppm of N times 150 MHz;
- the mean phase error has stopped moving: the core clock's phase at each reference edge, less N cycles a reference cycle, averaged over the second half of the window, differs from its average over the first half by 5 ps or less;
- vtune stays inside 0.3 to 0.9 V throughout the window.

The phase error is read on the core clock rather than on the divider output, because the modulator moves every divider edge by up to ±0.44 ns and the mean of 20 such edges wanders by tens of ps in a loop that is locked.

## The model bench

The `model` bench (`tools/bench_model`, decks in `tools/model_measure.sh`, their figures in `tools/model_blocks.sh`) measures at its corner what the model needs and writes one parameter file: the tuning table above, the pump's up and down currents against the pump node from 0.15 to 1.05 V with its offset, the delivered charge per picosecond under the modulator pattern at the corner's two measured monitor thresholds and at 0.6 V, the filter's values and the loads that the idle pump and the monitor put on its two nodes (each block's own capacitance and its sense low-pass), the detector's reset delay, the divider delay, the monitor's trip and release thresholds, the lock window's threshold and the start-up time of the bias generator and the VCO from zero supply (code 0, the supply ramping in 1 µs with `en`). It then runs the model on that file, and compares the model's loaded filter with the transistor filter as the top level wires it, with the idle pump, the monitor and the VCO's tuning input on it (`filter_model_error_pct`, within 2 % from 1.0 to 2.0 MHz). The model gives the bandwidth and phase margin of every band on every measured segment of its table inside the monitor's window (seven segments, each with its own local gain and the charge gain interpolated at its vtune), and, as information, the same figures over the segments whose frequency lies in 7.60 to 7.98 GHz, where the loop can lock (`bw_lockable_*`, `pm_lockable_min_deg`), the cold start with the real sequencer and search at N = 25.334, 25.9 and 26.6, the fractional spur near an integer ratio and the modulator's share of the jitter. `model/README.md` describes the model and its figures.

The start-up run is the bench's longest after the sweep, because once the tank runs its steps stay near 6 ps, so it has a lane of its own beside the sweep and stops simulating the tank as soon as the rest of the settling can be bounded. By the time the envelope has settled, the supply current waits for the VCO's tail gate, which follows the mirror diode through its 50 kΩ filter with a time constant near 290 ns. Every 50 ns from 1.5 µs the deck takes three 20 ns means, 150 ns apart, of the envelope, the supply current and the tail gate's distance from the diode. What is left of each signal is taken to decay as exponentials of one sign, none slower than the longest time constant that these means show, which bounds both its final value and the rest of its approach. The envelope may also still move by as large a part as the current, and the ripple about the last mean's trend is added to both. The run stops once the envelope's own steps keep it within 5 % of its final value. A start time is then the last time its signal was outside the range that lies within its band (5 % for the envelope, 1 % for the current) for every final value the bound allows, or the time at which the bound falls to that band, so it can only be late. The tail gate is needed for this: in the full run at typical the current's own means show 245 to 250 ns from 1.6 to 1.8 µs, against the tail gate's 285 to 295 ns, and a bound on them alone would give 2.08 to 2.10 µs, before the full run's 2.160 µs. The amplitude and current figures are extrapolated from the last means with each signal's own step ratio. An earlier attempt to split the run into a bias run and a tank run is described in the failure note "VCO start-up split into a bias run and a tank run".

`runs/model/ab-start` holds the A/B runs of the start-up deck alone (`make start`, transistors). At typical the full run went on to 2.40 µs and gave 2.160 µs in 40.7 processor minutes. The bounded run stopped at 1.65 µs and gave 2.231 µs, 71 ns (3.3 %) late, in 17.6 minutes, with the amplitude (1.0539 V) and the current (2.6526 mA) within 0.02 % of the full run's. The bound is tightest at fast, where it stopped at 1.50 µs and gave 1.764 µs against the 1.702 µs of the full run in `runs/model/fast` (62 ns late) in 18.6 minutes. At slow it gave 2.314 µs against 2.142 µs (172 ns late) in 15.6 minutes, and there the amplitude comes out 2.4 % low (failure note "VCO start-up bound early on the envelope at slow"). The model's cold start moves with these times by -0.10, -0.14 and -0.70 µs at worst of its three ratios, because the time at which the VCO starts sets its phase against the reference: at typical, start times from 2.10 to 2.30 µs in 10 ns steps give 20.5 to 21.8 µs with no trend.

The `logic` bench (`tools/bench_logic`) closes the Verilated logic around the model on the parameter files recorded at typical, slow and fast and at typical process at -40 and 125 °C (`tests/cases/model_*.params`, written by `make record-model`), and then runs the Icarus reset test. Its cases are listed in `model/README.md`. A case that fails stays in as written and is named in `tests/cases/logic_misses` with its reason; the row counts it as a failure and stays on the pending list. `tools/bench_logic --strict` also exits 1 when any case fails that the list does not name, which is how the planted logic fault (the ratio check on the integer and fraction fields apart, `tests/faults/logic_ratio_fields.patch`) is caught.

## Drawn blocks

The switched bank and the four varactor blocks are drawn, each by its own KLayout script in `layout/` that places and wires the kit's PCells (`cap_cmim`, `sg13_lv_nmos`, `sg13_lv_pmos`, `rhigh`, the substrate and well taps) and the kit's `sg13g2_inv_1`. `make layout` builds `build/gds/CELL.gds` and the plots below; GDS is never committed. The coil stays a pi model outside the drawn cells, and every other block keeps its schematic with estimated wire loads.

| Block | Size | Area | Configuration and row | Typical | Slow | Fast |
|---|---|---|---|---|---|---|
| `cap_bank` | 253 × 42 µm | 10,565 µm² | `signoff/cap_bank.toml`: largest difference of a bit's step from the pre-layout design, ≤ 5 % | 2.75 % | 2.78 % | 3.25 % |
| `varactor_main` | 35 × 32.5 µm | 1,140 µm² | `signoff/varactor_blocks.toml`: tuning span 0.3 to 0.9 V, 4.06 to 4.52 fF | 4.258 | 4.288 | 4.392 |
| `varactor_small0` | 31 × 24.5 µm | 762 µm² | same, 0.445 to 0.494 fF | 0.463 | 0.458 | 0.488 |
| `varactor_small1` | 31 × 24.4 µm | 758 µm² | same, 0.424 to 0.472 fF | 0.437 | 0.430 | 0.460 |
| `varactor_small2` | 31 × 24.3 µm | 756 µm² | same, 0.410 to 0.456 fF | 0.423 | 0.417 | 0.447 |

The figures are from `signoff run` on both configurations and `signoff sim` of their benches at each corner, on the layouts of commit f5ffa91 (SIGNOFF PASS on both). Both configurations (kind `analog`, the three corners) require zero DRC errors in the kit's KLayout deck and an LVS match, extract capacitance only, and simulate the extracted cell in `tools/bench_drawn` beside its schematic (differential capacitance at 7.8 GHz with the tank side at 0.52 V). Every bench of `signoff/sawquell.toml` simulates the extracted bank and blocks (their `layout` and `extracted` keys). Together the two configurations take about 20 s, the planted layout fault included.

The benches simulate Magic's extraction reduced by `tools/reduce_extracted` (`make reduced`, into `build/reduced/`, from `signoff extract`), in two exact steps: equal devices in parallel on the same nets become one device with m = n (the bank's 219 devices become 42, its six shorted dummies dropped), and each floating wire, a net that only capacitors touch, is folded into a capacitive mesh between its neighbours (12 in the bank, 6 in each block). Every device and every coupling to a driven net stays; the reduced netlists hold 82 to 94 % of Magic's capacitance, the rest being the floating wires' series capacitance. Magic's own netlists cost about twice the processor time in every deck that holds the VCO. The A/B runs at typical (`runs/model/ab-reduced`, `runs/loop/ab-reduced`) show what the reduction moves: the tuning figures by at most 0.08 %, the loop's lock, count, correction and power by at most 0.013 %, and the charge gains (and the bandwidth from them) by up to 2 %, where an exact rewrite of the same netlist moved them by 0.6 %. The whole CI on the reduced netlists (commit 4d488d3, against commit 09b9724 on Magic's) kept every row's verdict; the figures that moved most were the cold start at slow (20.63 to 21.39 µs, now the worst corner; the start sets the VCO's phase against the reference, which spreads it by about ±0.65 µs, `runs/model/ab-start`), the bounded start-up run at fast (1.909 to 1.811 µs, its amplitude exit 1.279 to 1.242 µs), the charge gains at fast by up to 2.5 %, and the lowest bandwidth (1.155 to 1.152 MHz). The drawn blocks' own configurations still simulate Magic's netlists.

The bank is one row of 63 units and a dummy at each end. Every bit is a run of neighbouring units centred on the middle unit (bit 0 in the middle, bit 5 on units 16 to 31 from it on both sides), so every bit's centroid is the array's centre, and the p half of each unit is the mirror image of its n half. Each unit cap has its top plate on the switch node, so the Metal5 bottom plate loads the tank rather than the step. The varactor blocks draw one half as a cell and place it twice, mirrored, with the switch pair and its inverter at the bottom.

Drawing cost the tank about 32 fF (the bank 28 fF at code 0 above the pre-layout bank, the blocks 4.4 fF), and it cost the small blocks a fifth of their span, so the coil went from 1.0 to 0.92 nH and every block grew by about 8 % on top of what the small blocks needed (failure notes "Drawn bank: short steps, then capacitance added to the tank" and "Small varactor blocks lost a fifth of their tuning span when drawn"). The planted layout fault (`tests/faults/layout_bank_gate_open.patch`) leaves out the via from the bit-2 inverter to its gate track, and LVS catches it.

![Switched bank](doc/plots/layout_cap_bank.png)

![Main varactor block](doc/plots/layout_varactor_main.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a leaf block, with the reason for each size beside the device |
| `levels/` | `vco`, `mmd` and `sawquell_analog`, the levels above the leaves |
| `rtl/` | the logic (`sawquell_logic` and its parts), the MASH 1-1-1 and its co-simulation wrapper |
| `model/` | the loop model and the logic bench around it (its own README) |
| `benches/blocks/` | short block benches (`tb_*` in `signoff/sawquell.toml`); `counter_rate.sp` is run by `tools/bench_counter_rate`, which writes the bias generator's operating point into it |
| `benches/loop/`, `benches/pump/` | behavioural parts and co-simulation for the loop bench, and the pump bench |
| `tools/` | the bench scripts, the deck writers, the measurement code (`tools/measure`, C++) and the plot scripts |
| `tests/` | tests of the measurement code, the model, the logic and the modulator; `tests/cases/` holds the recorded parameter files, `tests/faults/` the planted faults |
| `layout/` | the KLayout scripts of the drawn blocks |
| `signoff/` | the configurations (`sawquell.toml`, and one for each drawn block), the locked limits and the pending list |
| `runs/` | recorded results of long runs, with the command that made them |
| `doc/` | the block ports, the logic's registers and states, the design review table, failure notes and plots |
