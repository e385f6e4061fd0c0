# Lock rule against modulator phase noise

The behavioural loop at N = 25.9 was judged with the project's lock rule (`sqmeasure
lock`) over the last 40 reference cycles of a 5 µs run of behavioural.sp. The mean
frequency error was 0.26 ppm, but the mean divider phase moved by 13.2 ps between the
two halves of the window against a limit of 10 ps, so the run was reported as not
locked. The same loop at N = 26.0, where the modulator is idle (the deck with the ratio
changed, the first reference edge at 0.99 ns and the table centred on 7.8 GHz), moved
0.03 ps.

## Cause

The phase rule compares divider edges with reference edges, and the modulator moves
each divider edge by up to ±0.44 ns. The sum of 20 consecutive deviations is bounded
only by two core cycles (the change of the last accumulator's first difference), so
the mean of a half window can move by up to ±26 ps and a 10 ps limit fails at random in
a loop that is locked. The frequency part of the rule also sees the modulator's noise
through the loop. From 2.5 to 5 µs the error of a 40-cycle window ranged from -10.2 to
+9.9 ppm (3.0 ppm rms), against -1.1 to +1.6 ppm after 3 µs with the modulator idle.

## Fix

The rule now takes the phase error from the core clock instead of the divider. At each
reference edge the core clock's phase is read by interpolating between its edges, less
25.9 cycles a reference cycle, so the modulator's divider pattern does not enter it. The
mean frequency is the least-squares line through every core clock edge of the window
instead of its two end edges. On the same behavioural run the last 40 cycles then read
-0.13 ppm with the phase moving 0.5 ps (`sqmeasure lock`), and windows ending from 3 to
4.5 us stayed within -3.8 to +5.3 ppm.
