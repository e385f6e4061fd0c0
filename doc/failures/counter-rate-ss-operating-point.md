# Counter rate bench finds no operating point at ss

## What was seen

`make crossings` ran every block bench at the four crossings (`runs/crossings`). Every bench ran and every row was met, except `tb_counter_rate` at both ss crossings (`slow_cold`, ss at -40 °C with wcs passives, and `slow_bcs`, ss at 125 °C with bcs passives). There the operating point of the transient failed after about 25 s: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, with ngspice pointing at `xbias.xq1` ("trouble with xbias.xq1") and reporting singular matrices at `ftap` and inside the varactor blocks. The row `counter_rate` was therefore not measured at those two crossings.

The same happens at the locked slow corner. `signoff sim signoff/sawquell.toml tb_counter_rate --corner slow` at the commit of the crossing runs stopped in the same way (`build/signoff/crossings-check-slow`), and so did the run at slow through the crossings configuration, which is recorded in `runs/crossings/slow/tb_counter_rate`. The record in `runs/counter/slow` passed at an earlier commit, before the bias generator took a PTAT share for the VCO current.

## Cause

The circuit counts correctly. It is the operating point of the bench that is not found. We copied the generated deck of each failing run and changed one thing at a time (runs by hand in `build/crossings-debug`, each an operating point alone or a transient of 0.1 ns):

| Change | ss, 125 °C, bcs passives | ss, 125 °C, wcs passives (slow) | ss, -40 °C, wcs passives |
|---|---|---|---|
| none | fails | fails | fails |
| without `option klu` | converges (source stepping) | | converges (source stepping) |
| MMD removed | converges (gmin stepping) | | converges (gmin stepping) |
| fast counter removed | fails | | |
| bias generator as before its PTAT share | converges | converges | fails |

Without `option klu` the whole bench ran at both crossings and counted every `ftap` edge (`ftap_count_error` 0), in 13 and 10.5 minutes, against 7 to 12 minutes with KLU at the other corners and crossings:

| Crossing | Counted | 128 N over the gate | `rate_error` (at least -1, at most 1) |
|---|---|---|---|
| `slow_cold` | 105 | 105.39 | -0.39 counts |
| `slow_bcs` | 107 | 107.44 | -0.44 counts |

So the operating point at ss sits at the edge of what the KLU solver finds from the balanced start of the CML latches, as in the note "Transistor loop operating point at the fast corner". The PTAT branch added to the bias generator (a second `npn13G2` and its PMOS diode) took the ss cases at 125 °C over that edge. At -40 °C the deck fails with the earlier bias generator too. The MMD bench, which has neither the bias generator nor the VCO, finds its operating point at every crossing.

## What is left

The bench deck needs a start that the solver finds at ss, for example the sparse solver in place of KLU, or a nodeset on the bias generator's core. No circuit was changed. Until then, the row `counter_rate` fails at the locked slow corner under `signoff run`.

## Fix

The bench deck now uses ngspice's default sparse solver instead of KLU. At the three corners it gave `rate_error` of +0.063 (typical), +0.059 (slow) and -0.248 counts (fast), with `ftap_count_error` 0, from `signoff sim signoff/sawquell.toml tb_counter_rate --corner CORNER` at the commit that made the change. The crossings were not rerun with it.

## Again at slow, after the loop filter was rescaled

Once the loop filter's resistors and capacitors were raised (R1 9.65 kOhm, C1 80 pF), the bench failed at slow in CI in the same way: dynamic gmin, true gmin and source stepping all failed, and ngspice pointed at `xbias.xq1` again. Only the filter had changed in the cells the deck reaches, so this is the same knife edge. On a copy of the generated slow deck (operating point alone, `build/crdbg`), none of these found it: `option klu`, `option rshunt=1e9`, `gminsteps=50 srcsteps=50`, `itl1=2000 itl6=2000`, `gmin=1e-10`, and a `.nodeset` of the generator's core near its slow values.

An `.ic` on the generator's core at values midway between the corners' (`na` 0.68 V, `vbp` 0.51 V) let the operating point converge, but the bench then counted nothing: the generator sat at those values through the whole 57 ns run (its core moves through a 2 pF capacitor on µA), the VCO bias current was low, the core clock's swing small, and `ftap` gave three edges. Holding the latch states and the TSPC cells' output stages as `.ic` as well did not change that. A hold is only safe at the corner's own values.

## Fix, second

`tb_counter_rate` is now a command bench (`tools/bench_counter_rate`). It solves the bias generator's operating point at the corner with the VCO and divide-by-2 as its loads (the vco bench's bias deck), and writes every generator node into the deck as an `.ic`, held through the operating point only. The deck also holds the divide-by-2 and first MMD cell's latch states and the three TSPC cells' output stages as `.ic`, as the loop bench does. The operating point then converges at slow by source stepping. `signoff sim signoff/sawquell.toml tb_counter_rate --corner CORNER` gave `rate_error` +0.063 at typical, +0.061 at slow and +0.751 at fast counts, with `ftap_count_error` 0 at each (`runs/tb_counter_rate/CORNER`). The fast figure moved from -0.248: the count is an integer against a fractional 128 N, and the gate's phase against `ftap` moved with the new start. The crossings were not rerun.
