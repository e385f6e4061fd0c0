# Loop model

The model is an event-driven simulator of the whole loop built around the Verilated `sawquell_logic`. The logic runs cycle for cycle on the reference, the divider output and the register clock, and everything analog between its pins is computed from one parameter file of block figures that the `model` bench measures at a corner. Between events the analog state moves exactly, so the model needs no time step and a 60 µs cold start takes well under a second.

## What it integrates

**Filter.** The pump drives the pump node (C2), which feeds the integrating node through R1 into C1 and vtune through R3 into C3. Two blocks hang on these nodes in the top level, and the model carries both. The idle pump adds its own capacitance Cp at the pump node, and its replica amplifier reads the pump node through a low-pass (Rs into Cs). The monitor adds Cm at vtune and reads vtune through its own low-pass (Rm into Cmon), whose far end is what its comparators see. With the capacitor voltages as state,

```
C1 dv1/dt         = (v2 - v1) / R1 + Gpre (vpre - v1)
(C2 + Cp) dv2/dt  = Ipump(v2) - (v2 - v1) / R1 - (v2 - v3) / R3 - (v2 - vs) / Rs + Gpre (vpre - v2)
(C3 + Cm) dv3/dt  = (v2 - v3) / R3 - (v3 - vm) / Rm
Cs dvs/dt         = (v2 - vs) / Rs
Cmon dvm/dt       = (v3 - vm) / Rm
```

where Gpre is 1/`precharge_ohm` while `pre` is high and zero otherwise. vpre is `vpre_v` while `en` is high and ground without bias. Between events the pump is a Norton source along one straight piece of its curve, so the system is linear with a constant input, and we step it with the matrix exponential of the augmented state matrix (Eigen). A further state carries the integral of vtune for the VCO phase.

The `model` bench measures the loads on the blocks themselves, each alone on a source at 0.6 V. It fits Cp (or Cm), Rs and Cs (or Rm and Cmon) to the imaginary part of the node's admittance at 0.2, 1 and 5 MHz, around the loop's bandwidth; the pump's output has slower and faster parts of its own outside that span, which the loop does not see. The pump's output conductance is left out of that fit, because the offset sink's slope along the down curve already gives it (below). The bench then compares the model's transimpedance with the transistor filter as the top level wires it, with the idle pump, the monitor and the VCO's tuning input on it (`filter_model_error_pct`).

**VCO.** The band's row of the tuning table, interpolated straight between its voltages and continued straight past its ends, gives f(vtune). The VCO phase in cycles is the integral of f over time. Along one piece of the table f is linear in vtune, so the phase over an interval is f(v0) dt + K (integral of vtune - v0 dt), which is exact. When vtune or the pump node crosses a breakpoint of its table, the interval is split there, so the model is exact for the straight-piece curves it is given. The VCO runs from `vco_start_s` after `en` rises and stops when `en` falls.

**Dividers.** The divide-by-2 makes the core clock, one edge for every two VCO cycles. The MMD counts core edges and ends a cycle after 16 + p of them (its terminal count). fdiv rises `divider_delay_s` after the terminal count, and the logic's modulator, clocked by that edge, sets p for the cycle that began at the terminal count just before it, as the transistor MMD does. fdiv stays high for eight core cycles.

**Detector and pump.** A rising reference edge sets up, a rising fdiv edge sets down, and when both are high they clear together `reset_delay_s` later, so every cycle has a down pulse of the reset delay and an up pulse that is longer by the phase error. The pump delivers

```
Ipump(v) = k (up Iup(v) - dn Idn(v)) - offset_a Idn(v) / Idn(vpre)
k = g(v1) icp_a / ((Iup(v1) + Idn(v1)) / 2)
```

with Iup and Idn the measured curves against the pump node, v1 the integrating node and g the delivered charge gain (`curve charge_gain`) at that voltage. The curves carry the shape and the up/down mismatch, and k scales them so that a picosecond of up-minus-down width delivers g times `icp_a` of charge with the filter resting at v1, which is how the pump bench measures g. The curves' own slope then acts only across the ripple and the drop on R1, and is not counted a second time. We take g at the integrating node rather than at vtune because the two agree in lock (no DC current flows in R1 or R3), while vtune carries the pulses' ripple (about 20 mV peak to peak in the tests' corner, against 0.3 mV on the integrating node) and would be read at the same phase of it before every pulse. k is held over each interval at its starting value. The offset current sinks all the time, through a source shaped like the down source. The down curve is run to zero current at ground and the up curve at the supply, so a pump node driven to a rail stops there.

g is measured at the corner's two monitor thresholds and at 0.6 V. Between them it is interpolated linearly, and outside them it is held at the value of the nearer threshold, because the pump bench has nothing beyond them and the loop is not held there: past a threshold the monitor steps the band. In the loop k is held there as a whole, so the pump curves' own change past the threshold still acts (0.12 % from 0.855 to 0.90 V on the pump curve of `runs/model/typical`).

**Lock window.** The `lock_window` cell's flags are emulated from the pulses. `lock_window_s` after a pulse rises, its flag takes the pulse's level, as the cell's flip-flop does when the delayed pulse clocks it, so a flag is set when its pulse is wider than `lock_window_s`. `pre` clears both flags with the detector. The logic sees `up_wide` and `dn_wide` as they stand at each of its clock edges.

**Counter and monitor.** While `count_en` is high the fast counter counts ftap edges, one for every four VCO cycles, and holds its state while the gate is shut. `count_q` is the count modulo 64 and `count_carry` the complement of its bit 5. The monitor's comparators see the far end of its input low-pass, which takes out the reference-rate sawtooth on vtune, larger than the monitor's hysteresis. While the bias is on, `mon_hi` rises when that voltage passes `monitor_high_v` and falls below `monitor_high_release_v`, and `mon_lo` rises below `monitor_low_v` and falls above `monitor_low_release_v`. The logic sees both at each of its clock edges.

**Case hooks.** The logic bench can give the loop faults and delays that the logic must survive, all in the model: a delay of every `ref_clk` and `fdiv` edge on its way to the logic, as through a clock tree (the MMD then takes p at the delayed `fdiv` edge); `count_en` reaching the counter late; extra counts each time the counter's gate opens; and a pump that gives no current from the loop's close.

## Events

| Event | What happens |
|---|---|
| reference rises | the loop's state is recorded; the logic is clocked with the inputs from before the edge; up is set and its lock window check scheduled |
| reference falls | the logic is clocked |
| terminal count | found by Newton's method on the VCO phase; fdiv is scheduled after the divider delay |
| fdiv rises | the logic is clocked, down is set and its lock window check scheduled, and p sets the length of the running MMD cycle |
| fdiv falls | the logic is clocked |
| detector reset ends | up and down clear |
| lock window check | the pulse's flag takes the pulse's level |
| delayed logic edge | with a clock delay, the logic is clocked here instead of at the reference or fdiv edge, and at a rising fdiv edge p sets the MMD cycle |
| count enable at the counter | with a count enable delay, the counter's gate opens or closes here |
| VCO start | the VCO, divide-by-2 and MMD start from phase zero |
| straight piece ends | vtune or the pump node crosses a breakpoint of its curve; the interval is split |
| pclk edge | the register bus moves; the analog side sees it only through the logic's outputs |

The logic's outputs are read after every clock edge, and a change of `en`, `pre`, `band` or `count_en` acts from that instant.

## Figures

`sawquell_model figures --params FILE` prints every figure of the model at one corner. All of them come from the model, and the jitter figure is an estimate.

| Figure | How it is made |
|---|---|
| `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg` | open-loop gain L(s) = icp g Z(s) K / (N_VCO s) e^(-sT) for each of the 64 bands on each segment of the tuning table (see below); unity-gain frequency and 180° plus its phase there. T is half a reference period, the divider delay and the reset delay. Each worst is printed with its band and segment (`bw_min_band`, `bw_min_from_v`, `bw_min_to_v` and so on). No pump trim |
| `jitter_mash_ps` | the modulator's share of the jitter at the core clock, 10 kHz to 100 MHz: the summed quantisation error of the MASH, (1 - z^-1)^2 on uniform noise of 1/12, through L/(1 + L) on the same segments, worst band and segment. No device noise |
| `bw_lockable_min_mhz`, `bw_lockable_max_mhz`, `pm_lockable_min_deg` | information, read by no row: the same three figures over the lockable segments alone, each with its band and segment |
| `jitter_mash_run_ps` | the same share from the phase of a locked run at N = 25.9 (65,536 reference cycles), 10 kHz to 75 MHz, a check on the linear estimate |
| `filter_model_error_pct` | `sawquell_model filter --params FILE --pump-v V --at "HZ,RE,IM ..."`: the largest difference of Z(s), with the loads and the idle pump's conductance at V, from a measured transimpedance, over its magnitude |
| `cold_start_us` | worst of the cold starts at N = 25.334, 25.9 and 26.6, each printed as well |
| `frac_spur_dbc` | largest sideband at 1 to 8 times 146 kHz in the core clock's phase over 65,536 reference cycles locked at N = 26 + 2^-10 (Hann window) |

The phase of a run is the core clock's phase at each reference edge less N cycles a reference cycle.

### Segments

The loop can sit anywhere between the monitor's thresholds, so the linear figures are taken on every segment between two adjacent voltages of the tuning table that lies in or overlaps `monitor_low_v` to `monitor_high_v`. With the model bench's voltages (0.30, 0.40, 0.50, 0.55, 0.65, 0.70, 0.80 and 0.90 V) and thresholds near 0.34 and 0.86 V these are all seven segments of every band, 448 in all. Each segment is taken as a loop of its own, with these values:

| Value | Taken as |
|---|---|
| K | the segment's slope, the difference of its two frequencies over its width (50 or 100 mV here) |
| N_VCO | the mean of its two frequencies over the reference |
| g | the charge gain at its centre, interpolated as in the pump above |
| Z | the filter with both loads, and the idle pump's conductance at the segment's centre (the offset's share of the down curve's slope there) |

A segment with a slope of zero or below stops the model with an error.

A segment is lockable when the band's frequency over the part of the segment inside the window reaches into 7.60 to 7.98 GHz, the VCO range that the loop must cover. A segment that straddles 7.60 or 7.98 GHz counts, with its whole slope and its mean frequency, because the loop can lock on the part inside the range. Its part outside the window does not count, because the monitor steps the band before the loop settles there. If no segment is lockable, a comment line says so and the lockable figures are left out.

## Cold start and the 10 ppm rule

A cold start releases reset, writes RATIO and then CTRL with enable over the register bus, and lets the real sequencer go through bias, precharge, band search and lock. Its time counts from the release of reset.

The core clock is within 10 ppm from the end of the first window of 150 reference cycles (1 µs) whose mean frequency is within 10 ppm of N times 150 MHz and after which every window is, to the end of a 60 µs run, which must go on for at least 20 µs after that point. The mean frequency of a window is the least-squares slope of the core clock's phase at its 151 reference edges. A window that is within 10 ppm once and then leaves does not count. We use 150 cycles because the modulator's pattern moves the phase at each reference edge by a few picoseconds, which puts 40-cycle windows about 5 ppm rms apart in a loop that is locked.

A cold start that does not hold 10 ppm is printed as the run's 60 µs, with a comment line.

## Phase step

```
build/bin/sawquell_model step --params FILE --ratio 25.9 --band 26 --vtune 0.625 --phase-ps -300 --cycles 450 --out FILE
```

The run forces the band (BAND register and the override bit), locks, waits 10 µs more, and then, 2.5 ns after a reference edge with the detector idle, sets vtune and the pump node to `--vtune` and the integrating node to `--integrating` (default the same) and moves every later reference edge by `--phase-ps` (negative is earlier). Without `--vtune` the filter keeps its locked state. The output file has one line for each reference cycle from the step on: cycle, time, phase error in ps against its mean over the last 40 cycles, vtune and the integrating node. A reference that comes early gives a negative error. The program prints the error at the step (`model_phase_start_ps`).

The `loop` bench runs this on a parameter file whose tuning is the one band that its settling run uses (`tuning_band`, below), because the 64-code sweep is the `model` bench's longest run. With such a file the VCO does not start until the logic selects that band. The sequencer selects the forced band as the precharge ends, so the VCO then starts from phase zero, and the loop locks from there. A band change away from it, or a precharge that ends on another band, stops the run with an error. `figures`, `loop`, `cold` and the logic bench refuse a one-band file.

## Logic bench

`tools/bench_logic` runs `sawquell_model bench` on the corner files in `tests/cases/` and then the Icarus reset test. It prints one comment line for each case and `failures` and `reset_unknowns`. A corner file that has not been recorded yet is passed as `none`, and every case that needs it counts as a failure with that reason; the typical file is always needed.

| Case | What must happen |
|---|---|
| `cold_CORNER_N`, N of 25.334, 25.9 and 26.6 at each corner | lock, 10 ppm held, cal_done and no cal_fail, STATUS band equal to the band output, vtune inside the monitor's window, the searched band the nearest at the search voltage (within 0.05%), COUNT within 1% of 128 N |
| `ratio_refused_25p2`, `ratio_refused_26p7` | ratio_err set, RATIO unchanged, cleared by CLEAR, lock at 25.9 |
| `ratio_accepted_25p8` | no ratio_err, RATIO taken, lock at 25.8 |
| `divider_delay_1ns` | lock with 1 ns more divider delay, on the same band as without it |
| `clock_delay_0p5ns_CORNER`, `clock_delay_1ns_CORNER` | every logic clock edge 0.5 ns (1 ns) late, at each corner: lock as a cold start must, on the same band as without it |
| `dead_pump`, `dead_pump_midpoint` | the pump gives no current from the loop's close, at N = 25.9 and at the target of `midpoint`: cal_fail output and flag, no lock, failure state, within 120 µs |
| `count_enable_late_1ns` | `count_en` 1 ns late at the counter: lock, on the same band as without it |
| `midpoint` | target half a count above the midpoint of the two bands around 25.9 at the search voltage: lock as a cold start must, on one of the two |
| `midpoint_extra_count` | the same with one count added to every decision of the search |
| `band_step_up`, `band_step_down` | lock at 25.9, then the table scaled by a factor derived from it so that the lock point lies 20 mV or more past a monitor trip and the next band lands inside the window: one step, relock within 20 mV of the table's lock point |
| `band_step_two_up` | the same with the next band's lock point also 20 mV past the trip: two steps and relock |
| `cold_slow_26p497` | cold start at slow at N = 26.497, where the two bands around the target are equally near at the search voltage and the lower locks near the upper trip: lock on one of the two |
| `override_slow_26p497_band31` | band 31 forced with the override at the same target: lock and 10 ppm with vtune inside the window |
| `hot_relock` | lock on the typical table at -40 °C, then the one at 125 °C: the monitor steps the band and the loop holds 10 ppm again |
| `hot_relock_slow` | the same at slow process and 1.14 V, from -40 °C to the slow corner's 125 °C |
| `edge_top`, `edge_bottom` | table scaled so that code 63 reaches 26.6 at 0.70 V (code 0 reaches 25.334 at 0.40 V): lock at the end code |
| `out_of_reach` | table scaled so that code 63 at 0.90 V is 3% short of 26.6: cal_fail output and flag, no lock, failure state |

## Running it

| Command | What it does |
|---|---|
| `make model` | Verilates the logic into `build/verilated` and builds `build/bin/sawquell_model` |
| `make test` | the model's tests (`tests/model`) with the rest of the project's |
| `sawquell_model loop --params FILE` | the linear figures only |
| `sawquell_model cold --params FILE --ratio N` | one cold start with its band, search voltage and status word; `--clock-delay-ps` delays every logic clock edge |

The tests check the filter's step response against its closed form, the linear loop against the textbook's second-order crossover and margin, the worst band picked from an unequal pair in both orders, a table steepest on 0.50 to 0.55 V whose bandwidth and band must be reported from that segment, the charge gain interpolated between unequal points and held past them, the lockable segments with one that straddles 7.98 GHz and one that reaches it only below the window, garbled and incomplete parameter files, the lock offset at three vtunes against the charge gain there, a small phase step against the linear loop's response (within 1% of the peak, where twice the pump gain is 8% off), and the same step on a one-band file against the whole table. They also check the lock window's flags on pulses 50 ps narrower and wider than `lock_window_s`, the clock delay, the counter hooks, the dead pump's charge, the monitor's hysteresis and its low-pass on a sawtooth, the loads' charge sharing against its closed form, and the loaded transimpedance against nodal analysis.

## Parameter file

One item a line, `#` starts a comment, SI units. The reader refuses an unknown key, a key given twice, a missing key, a number it cannot read in full, a data block of the wrong length and a charge gain of other than three points. A single `charge_gain` number, which older files hold, is refused with a message that asks for the curve. `vco_start_s` alone may be left out, as the `loop` bench does in its phase-step file: the step then starts the VCO as `en` rises, which only moves the lock that the step starts from, while `figures`, `cold`, the logic bench and every other start with `en` refuse the file.

| Key | Meaning |
|---|---|
| `corner`, `source` | corner name, and the runs and commit that made the file |
| `fref_hz`, `vdd_v`, `temp_c` | reference, supply and temperature |
| `icp_a`, `offset_a` | design pump current and offset current (sinking, positive) |
| `r1_ohm`, `c1_f`, `c2_f`, `r3_ohm`, `c3_f` | filter, C3 with the VCO's tuning input |
| `reset_delay_s`, `divider_delay_s`, `vco_start_s` | detector reset, core clock edge to fdiv, enable to a settled VCO |
| `vpre_v`, `precharge_ohm` | precharge voltage and switch resistance |
| `monitor_low_v`, `monitor_high_v` | vtune monitor thresholds, where each output rises |
| `monitor_low_release_v`, `monitor_high_release_v` | where each monitor output falls again |
| `pump_load_c_f`, `pump_sense_r_ohm`, `pump_sense_c_f` | the idle pump's own capacitance at its output, and its replica amplifier's input low-pass |
| `monitor_load_c_f`, `monitor_sense_r_ohm`, `monitor_sense_c_f` | the monitor's own capacitance at vtune, and its input low-pass |
| `lock_window_s` | detector pulse width above which the lock window sets its flag |
| `curve charge_gain 3` | 3 lines of vtune and delivered charge gain over `icp_a`, at `monitor_low_v`, 0.6 V and `monitor_high_v` (each within 1 mV), the gains positive |
| `curve pump_up N`, `curve pump_down N` | N lines of node voltage and current, both positive |
| `tuning 64 M V1 .. VM` | 64 lines of code and M frequencies; the voltages must include 0.30, 0.40, 0.50, 0.55, 0.65, 0.70, 0.80 and 0.90, the model bench's sweep, whose segments the linear figures use |
| `tuning_band M V1 .. VM` | in place of `tuning`, for the phase step alone: one line of a code and M frequencies, M of two or more |
