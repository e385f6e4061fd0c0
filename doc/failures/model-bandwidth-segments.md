# Loop bandwidth above 2.0 MHz on a segment that the five points skipped

## What was seen

The model used to judge the bandwidth and margin at the local gain over ±50 mV about 0.35, 0.45, 0.6, 0.75 and 0.85 V. With the model bench's eight voltages those spans never cover 0.50 to 0.55 V or 0.65 to 0.70 V, although the loop can sit there. Taken on every segment inside the monitor's window, the model on the recorded slow parameter file (`runs/model/slow`, kept as `tests/cases/model_slow.params`, tuning from the schematic sweep) gives these extremes, with that file's one charge gain of 0.863 given at all three points of the new curve:

| Figure | Value | Band and segment |
|---|---|---|
| `bw_min_mhz` | 0.992 | band 3, 0.70 to 0.80 V (42.4 MHz/V) |
| `bw_max_mhz` | 2.028 | band 63, 0.50 to 0.55 V (106.0 MHz/V) |
| `pm_min_deg` | 56.9 | band 63, 0.50 to 0.55 V |

The recorded slow figure for the highest bandwidth was 1.954 MHz, so `loop_bw_high` at slow was judged met on points that miss the steepest segment. The spread of 2.04 to 1 leaves no common pump-current scale that meets both limits at slow (`tools/bw_scan` on the same file).

## Cause

The table's slope changes from segment to segment more than the ±50 mV spans show. Both extremes at slow are single segments: 42.4 MHz/V between neighbours of 78.5 and 56.6, and 106.0 MHz/V between 95.0 and 96.1. The sweep settles 0.6 ns a point, which the Sawquell overview (section "Results") puts at up to 8 % of error on a slope over 100 mV, and the same frequency error on a 50 mV segment doubles that. So part of the spread may be the sweep's settling error rather than the VCO.

## Fix

The model now takes every segment between two adjacent table voltages that overlaps the monitor's window, at its own slope, mean frequency and the charge gain at its centre (document "Loop model", section "Segments"). This changes no cell. The rows at slow and fast have to be recorded again with the new parameter file, and the extreme segments checked against runs settled for longer, before the pump current or the filter is moved.
