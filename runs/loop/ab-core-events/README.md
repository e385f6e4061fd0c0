# The settling run with the core clock left digital: tried, not kept

The design review's cut for the settling run is an oscillator that emits only the divider edge, with the core clock's phase taken from the moduli. The first step of it was tried here: the oscillator's core clock stays a digital node (`core_d`), its edges are read from ngspice's event listing (`eprint`), and only the divider output leaves through a dac_bridge. The behavioural oscillator itself stays exact without the analog node, but the settling run lost accuracy in the kit buffers, and putting the time points back cost more than the cut saved. Nothing of it is on main except the corrected description of the d_osc in `benches/loop/README.md`.

## The decks

Each variant is the settling deck that the `loop` bench wrote at typical on the reduced netlists (band 23, vtune preset 0.6096 V, reference 300 ps early; the bench at commit d8afe59 with the reduction, which commit 4d488d3 later committed, still uncommitted), run for its first 400 ns (60 reference cycles) with `set num_threads=1`. Each line below changes only what it names:

- A: the deck as the bench writes it, with the core clock on node `core` through a dac_bridge with 50 ps edges;
- B: `aout [divided_d] [divided] osc_out` in place of `aout [core_d divided_d] [core divided] osc_out`, and `eprint xosc.core_d` for the edges, read 25 ps after each event (the 50 % point of a 50 ps edge, where the fitted divider delay starts);
- A and B with the largest time step at 99, 50 or 30 ps in place of 100 ps;
- G: B with time points on both kit buffers' edges: seven d_buffer copies of the divider output 20 ps apart on unloaded dac_bridge outputs, and five unloaded pulse sources 40 ps apart on the reference edges.

Processor seconds are ngspice's user time, each batch run at once on the 8-core machine beside other runs (the first batch beside about twenty, the second beside three), so the batches do not compare with each other.

| Deck | Batch | Processor s | Time points | Core edges, largest difference from A (ps) | fdiv after the core edge before it: mean, rms (ps) |
|---|---|---|---|---|---|
| A | 1 | 279.6 | 25,712 | 0 | 161.61, 0.41 |
| A, 99 ps | 1 | 282.7 | 25,730 | 0.33 | |
| A, 30 ps | 1 | 289.9 | 28,617 | 0.40 | 161.57, 0.28 |
| B | 1 | 231.6 (-17 %) | 15,814 | 4.04 | 162.72, 1.18 |
| B, 99 ps | 1 | 244.2 | 15,819 | 4.01 | |
| B, 50 ps | 1 | 235.9 | 17,055 | 4.52 | 163.09, 1.29 |
| B, 30 ps | 1 | 224.8 | 19,081 | 4.73 | 163.16, 1.00 |
| A | 2 | 310.1 | 25,712 | 0 | |
| B | 2 | 282.4 (-9 %) | 15,814 | 4.04 | |
| G | 2 | 323.7 (+4 %) | 22,240 | 1.43 | 161.42, 0.14 |

A run again, or with its lines in another order, gives the same edges to the last digit; a 99 ps step moves A by 0.33 ps, so about 0.3 ps is this deck's own spread. B differs from A by about 4 ps whatever its step, so the difference is not the step size.

## Where the 4 ps come from

- The oscillator is not the cause. In `benches/loop/osc_accuracy.sp`, with vtune swept by 50 mV at 2 MHz and by 10 mV at 150 MHz, both forms put 7,770 core edges within 0.013 ps of the analytic phase. In the 400 ns decks each run's core edges follow the integral of the tuning table over that run's own vtune within 0.31 ps (B) and 0.13 ps (A).
- The behavioural MMD is not the cause: a d_osc driving the Verilated MMD alone puts every divider edge its delay plus 25 ps after the terminal-count edge, with or without the core node.
- The kit buffer on fdiv is. The same chain with the buffer (`sg13g2_buf_1`, 5 fF load, typical), run for 200 ns: with 2 ps steps every edge comes out 88.004 ps after the buffer's input edge; with 100 ps steps and the core node 88.94 ps at every edge; with 100 ps steps and no core node between 89.34 and 92.30 ps, edge by edge; with 20 ps steps 87.57 ps. Without the core clock's time points the buffer's edges get few points, and in the loop the divider edge reaches the detector 1.1 ps later on average and with three times the scatter. `option trtol=1` and `=3` gave the same points, since the buffer's error does not trip the truncation-error check.

G puts time points back on both buffers' edges and comes within 1.4 ps of A with the fdiv edge as steady as A's, but it takes more processor time than A: the points that the core clock forces are mostly cheap ones between edges, while the points on the edges are where the transistors switch and Newton needs most iterations.

## The whole bench with B

The `loop` bench at typical with B (the change in `core_events.patch`, written by `git diff 8193dfe f09935e`, which `git apply` takes on commit 8193dfe; commit f09935e is on a branch, not on main), `signoff sim signoff/sawquell.toml loop --corner typical`, started 20 minutes after the A/B of `runs/drawn-cost` and beside it: the settling run took 30.4 processor minutes against 33.9 for A in that A/B's drawn arm (-10 %, under loads that were not the same).

| Figure | A (`runs/drawn-cost`, drawn arm) | B |
|---|---|---|
| `settle_locked` | 1 | 1 |
| `settle_freq_error_ppm` | 0.016 | -0.059 |
| `settle_phase_drift_ps` | 0.34 | 0.27 |
| `settle_phase_offset_ps` | 613.7 | 611.6 |
| `settle_phase_start_ps` | -446.4 | -448.8 |
| `lock_offset_ps` | 803.6 | 801.2 |
| `model_error_pct` | 2.717 | 2.709 |
| `count_ok`, `correction_ok` | 1, 1 | 1, 1 |
| `correction_ratio` | 0.859 | 0.852 |
| `cycles_freq_error_ppm` | -192.2 | -205.9 |
| `power_mw` | 17.4634 | 17.4632 |

Every verdict holds, and the detector's offsets moved by about 2 ps, the size of the fdiv buffer's error above; A's own figures came out identical to the last digit in its earlier run (`runs/loop/ab-reduced`).

## Processor time against load

Copies of deck A cut to 100 ns, started together beside three `loop` bench runs (the two of `runs/drawn-cost` and B's), one thread each:

| Copies at once | Runs on the 8-core machine | Processor s per copy (mean) |
|---|---|---|
| 1 | 4 | 68.6 |
| 2 | 5 | 73.2 |
| 5 | 8 | 80.9 |
| 13 | 16 | 90.9 |

A run's processor time grows by about a third between a half-empty machine and one with twice as many runs as cores, so processor minutes from two CI runs, or from a run beside others, compare only under the same load. Five copies at niceness 0 beside eleven at niceness 15 (and the three `loop` bench runs) got 98 % of a core each, the eleven 43 %.

## Commands

From a copy of a bench's run folder (deck `settle.sp`, its include and the `.spiceinit` of the run's `spice` folder):

    sed 's/tran 20p 3e-6 0 100p/tran 20p 400n 0 100p/' settle.sp > sA.sp
    SPICE_USERINIT_DIR=RUN/spice ngspice -b sA.sp

The B, G and step variants edit the include and the `tran` line as listed above. The kit buffer chain is a 20-line deck of a d_osc at 3.885 GHz, the MMD's `d_cosim` with `delay=935p`, the dac_bridge and the buffer.
