# Whole transistor run at typical, stopped before its end

`make loop-whole` (1.5 µs from the preset, 2.5 ps steps, one thread) was started on 2026-12-20 at 23:34 at commit 2193781. Its ngspice run was stopped by hand on 2026-12-21 after 2 h 40 min of wall time and 1 h 55 min of processor time, beside up to twenty other simulations on the same eight cores, so that a CI run could have the machine. The transient had not ended, and ngspice writes its waves only at the end, so the run gave no lock figure. The `ngspice failed on whole.sp` in `signoff.txt` is that stop, not an error of the deck. At about 18 ms a step the run needs about three hours of processor time on an idle core.
