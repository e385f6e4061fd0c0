# Whole transistor run at typical, stopped before its end

`make loop-whole` (1.5 µs from the preset, 2.5 ps steps, one thread) has been started twice, and neither run reached its end.

| Started | Commit | Stopped after (wall, processor) | Why |
|---|---|---|---|
| 2026-12-20 23:34 | 2193781 | 2 h 40 min, 1 h 55 min | the machine was needed for a CI run |
| 2026-12-21 06:21 | 577dfee | 1 h 36 min, 1 h 8 min | it could not end before the session's CI run, beside up to twelve other simulations on the same eight cores |

The files here come from the second run; their first line names the commit at which they were written, which differs from the one the run started at only in records and documents. The transient had not ended either time, and ngspice writes its waves only at the end, so neither run gave a lock figure. The `ngspice failed on whole.sp` in `signoff.txt` is the stop, not an error of the deck. At about 18 ms a step the run needs about three hours of processor time on an idle core, which this machine has not had free for that long.
