# Lowest band above 7.60 GHz with ss transistors and bcs capacitors

## What was seen

`tb_vco` ran at every crossing with its one point, code 31 at 0.6 V (`runs/crossings/CROSSING/tb_vco`). At `slow_bcs` (ss, 1.14 V, 125 °C, bcs passives) that band sat at 8.120 GHz, 2.4% above the 7.929 GHz that the same bench gives at slow (`runs/crossings/slow/tb_vco`). The slow corner differs from this crossing only in its passives.

To see what that does to the band edges, we ran the deck that `make crossings` generated for `tb_vco` by hand, with `let code` and `let tune` changed to the points where the `vco` bench finds its edges. The runs are in `build/crossings-debug/vco` and are not recorded under `runs/`.

| Point | slow | `slow_bcs` | `slow_cold` | fast | `fast_hot` | `fast_wcs` | Row and limit |
|---|---|---|---|---|---|---|---|
| code 0, 0.3 V | 7.370 GHz | 7.639 GHz | | | | | `vco_low_edge`, at most 7.60 GHz |
| code 0, 0.5 V | 7.384 GHz | 7.652 GHz | 7.392 GHz | 7.334 GHz | 7.409 GHz | 7.122 GHz | `vco_low_edge_inner`, at most 7.60 GHz |
| code 63, 0.7 V | 8.647 GHz | 8.716 GHz | 8.662 GHz | 8.258 GHz | 8.370 GHz | 8.231 GHz | `vco_high_edge_inner`, at least 7.98 GHz |

At slow the changed deck agrees with the `vco` bench within 1 MHz (7.371 and 7.385 GHz at code 0 in `runs/vco/slow`), so the block bench stands for the edge rows here. At `slow_bcs` the lowest band misses `vco_low_edge` by 39 MHz and `vco_low_edge_inner` by 52 MHz. The high edge keeps at least 250 MHz of margin at every crossing, and the other crossings keep the low edge.

## Cause

The locked corners pair ss transistors with wcs capacitors, where the tank is heaviest, so the slow corner has the lowest bands. With bcs the MIM capacitors are 10% smaller. At code 0 every bank capacitor is in the tank, so the lowest band moves up by 3.6% (7.384 to 7.652 GHz at 0.5 V), more than code 31 moves.

## What is left

No circuit was changed. The lowest band needs about 60 MHz (0.8%) more reach downwards at this crossing, and any added tank capacitance also lowers the high edge, whose least margin is at `fast_wcs` (8.231 GHz at 0.7 V). Otherwise the case must be listed. The `vco` bench itself was not run at this crossing (90 minutes a corner), and neither were its gain and drift rows.
