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
