# Transistor loop operating point under KLU

## What was seen

After the bias generator gained its PTAT share and the pump its cascodes, the `loop` bench stopped at slow and at fast in its first transistor deck, the 16 ns probe with the reference held off: gmin stepping and source stepping failed ("singular matrix" at a varactor cell's inner node), and the deck wrote no data. At typical the probe ran.

## Cause

The same operating point converges with ngspice's default sparse solver, where source stepping finds it after gmin stepping fails. The counter rate bench showed the same at slow (failure note "Counter rate bench finds no operating point at ss"). We did not find which device tips KLU over.

## Fix

The transistor decks of the `loop` bench and the divider deck of the `model` bench, which failed the same way at slow and fast, use the default solver.

## Settling run at slow and fast

With the default solver the probe then ran at slow and fast, but the settling run that follows it stopped with "timestep too small" at the logic supply's branch (`vlogic`), 162 ns in at slow and 324 ns in at fast. The settling run had locked at both corners before the bias generator's PTAT share, the detector's hold input and the cascoded pump came in.

### What sets it off

We cut the settling deck of each failed run down by hand (`build/repro-slow`, `build/repro-fast`, not kept) and swapped one block at a time back to its version before the change. The stop is a numerical one, not a circuit fault.

| Slow deck, 600 ns | Result |
|---|---|
| as failed | stops at 162.088 ns |
| bias generator without the PTAT share | stops at 162.088 ns, the same time point |
| detector with the nand in place of the hold input | runs to 600 ns |
| pump before the cascodes | runs to 600 ns |

The bias generator's change reaches the settling run only through the VCO's bias output, which drives a dummy load there, so it changes nothing. The detector and the pump each move the detector's edges and the settled phase against the core clock by some picoseconds. Either one alone, reverted, was enough to move the run off the stop.

The step size tells what happens. Every stop and every near stop falls on the first time point of a core clock edge from the behavioural oscillator (the `d_osc` and its bridge) that lands during a fast transition in the transistor blocks: the down flip-flop setting and the reset starting at slow, the reference buffer's falling edge at fast. There the step collapses from about 9 ps to below 1e-18 s before it grows again. At slow that happened at 148.7, 155.4 and 162.1 ns, one reference cycle apart, because the core edges keep their place against the divider's edges and the loop's phase moves slowly. At such steps every branch current is the difference of large capacitor companion currents, and the logic supply carries only the leakage of the modulator's four output buffers (2 nA at slow and 125 C, 0.3 nA at fast and -40 C). Its convergence limit, abstol (1 pA) plus 0.1 % of the current, is below the rounding of that difference, so Newton never converges and the step falls below the minimum. A 100 kOhm load on the logic supply in the same deck left the collapses in place, but the run then came back from each of them, which confirms the branch that fails.

### Fix

The settling deck sets `abstol` to 100 pA (`tools/bench_loop`). The detector and pump currents are microamperes to 0.8 mA, so the looser tolerance costs little accuracy: the typical record's settling deck rerun by hand with the default abstol (`build/typ-noabstol`, not kept) gave a phase offset of 613.0 ps against 612.6 ps, 0.96 against 0.83 ppm, a start of -447.4 against -447.8 ps, the same vtune range within 0.1 mV, and `model_error_pct` 3.27 % against 3.26 %. With it the slow deck above, still with the filter of before, ran 1.5 µs through 25 collapses and the fast deck 700 ns through two, each recovered. The circuit is unchanged.

### Results with the fix

The loop filter's impedance was raised while this was found (R1 9.7 kOhm, C1 80 pF, C2 1.3 pF), and the runs below have the raised filter.

| Run | Result |
|---|---|
| `make record-loop CORNER=slow` (`runs/loop/slow`) | settling run locked, 2.0 ppm over the last 40 cycles, 44 minutes; ten transistor cycles with 10 of 10 moduli and the right correction; `model_error_pct` 4.7 % |
| `make record-loop CORNER=typical` (`runs/loop/typical`) | settling run locked, 0.83 ppm, 42 minutes; ten transistor cycles with 10 of 10 moduli and the right correction; `model_error_pct` 3.3 % |
| `make record-loop CORNER=fast` (`runs/loop/fast`) | stops at its probe, before the settling run (failure note "Transistor loop operating point at the fast corner") |
| the fast settling deck of the run that stopped at 324 ns (its fit and probe from before the filter change), by hand with the raised filter and the fix, 3 µs | locked by `sqmeasure lock`, 0.31 ppm, phase moved 0.29 ps over the window, no step failure |

So the settling run now holds at both corners, and at fast the bench waits on its probe.
