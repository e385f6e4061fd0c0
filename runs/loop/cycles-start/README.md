# The ten transistor cycles do not start in lock

The ten transistor cycles of the `loop` bench are meant to start in lock. They start from the settling run's filter voltages, with the reference 300 ps early. Two things keep them from it. First, at every corner the whole transistor loop's VCO ran 0.1 to 0.2 % below the band's fitted curve at the same vtune through the cycles. Second, the reference is placed up to 1 ns away from where it was meant to be (below). Through the cycles vtune rose by 0.16 V at typical, and at fast from 0.72 to 1.06 V, above the vtune monitor's 0.87 V threshold and past the fit's 0.9 V.

The first table below gathers what `cycles_vs_fit.py` (in this folder) prints from the waveforms and fit tables of the clean-clone CI of commit 5d4cf70 (2026-12-23, extracted bank and blocks). The waveforms are not committed. For each 10 ns the script takes the VCO frequency from the core clock's rising zero crossings, its offset from the target (2 x 25.9 x 150 MHz), the mean vtune, and the offset from the fitted curve at that vtune. The fitted curve runs as straight lines between the fit's points, and past 0.9 V it continues the last segment. Command, from the root of the CI's clone:

    runs/loop/cycles-start/cycles_vs_fit.py build/signoff/sawquell/spec/loop/CORNER

| ns | Typical: against the fit (ppm), vtune (V) | Slow | Fast |
|---|---|---|---|
| 0 to 10 | -2020, 0.627 | +1154, 0.689 | -2022, 0.723 |
| 10 to 20 | -2027, 0.649 | -1177, 0.722 | -2032, 0.859 |
| 20 to 30 | -1944, 0.691 | -1130, 0.749 | -2039, 0.969 |
| 30 to 40 | -1850, 0.724 | -1091, 0.734 | -2070, 1.024 |
| 40 to 50 | -1760, 0.762 | -1024, 0.729 | -2049, 1.047 |
| 50 to 60 | -1699, 0.788 | -1021, 0.724 | -2002, 1.056 |
| 60 to 70 | -1652, 0.786 | -959, 0.725 | -1923, 1.056 |

The loop bench's `cycles_freq_error_ppm`, over the last eight cycles against the target, was -192 at typical, -463 at slow and +1242 at fast. Its `correction_ratio` was 0.86, 0.83 and 0.32.

## Cause

The sweep and band decks (`vco_deck` in `tools/vco_deck.sh`) hold the VCO's slow nodes at their operating point while the tank starts, and let them go before the measuring window. Those nodes are the tail gate, the divide-by-2's inputs, the varactor blocks' control and gate-bias nodes, and the bank's switch nodes. This is the design review's R29 repair, which brought the tables within 100 ppm of runs settled for 1 µs. The loop bench's transistor decks (`transistor_deck` in `tools/bench_loop`: the probe and the ten cycles) kick the tank from the operating point with no such holds. Their VCO therefore runs in the slow start that R29 found, about 1500 ppm below the settled frequency and rising over a microsecond. The probe shows the same thing: over 4 to 10 ns it ran 2000 ppm (typical), 980 ppm (slow) and 2030 ppm (fast) below the fit at its own mean vtune.

## The cycles at fast with the holds

The fast corner's cycles deck from that CI was run again by hand with the sweep's holds added before the kick. It has the same hold cells and the same timing (bank, varactor blocks and divider input let go over 1.0 to 1.3 ns, the tail gate over 1.5 to 1.8 ns), on the same nodes under `xdut.xvco` and `xdut.xdiv2`. It ran alone on one thread (1680 processor seconds, against 1836 under CI):

| ns | Against the target (ppm) | Mean vtune (V) | Against the fit at that vtune (ppm) |
|---|---|---|---|
| 0 to 10 | +817 | 0.723 | +501 |
| 10 to 20 | +1875 | 0.858 | +275 |
| 20 to 30 | +2790 | 0.968 | +196 |
| 30 to 40 | +3173 | 1.021 | +90 |
| 40 to 50 | +3299 | 1.043 | +20 |
| 50 to 60 | +3350 | 1.051 | -2 |
| 60 to 70 | +3318 | 1.049 | -12 |

With the holds, the VCO follows its fitted curve within 20 ppm after 40 ns, so the holds cure the slow start. But vtune still climbs from 0.72 to 1.05 V. That rise is a second fault, and it lies in the phase at which the cycles start. The cycles place the reference the corner's lock offset plus 300 ps before a divider edge of the probe run. In the cycles themselves the divider edge followed the reference edge by these amounts (ps; the clearing edge inside the hold is left out):

| Corner | Intended at the first edge (lock offset + 300) | First edge | Mean over the cycles | Range |
|---|---|---|---|---|
| typical | 1104 | 801 | 818 | 577 to 1069 |
| slow | 1074 | 1010 | 619 | 326 to 1010 |
| fast | 1157 | 2158 | 1871 | 1536 to 2158 |

At fast the first reference comes 1.0 ns earlier than intended, and the loop keeps a phase error of 1.5 to 2.2 ns through the cycles, so it drives vtune up throughout. At typical it comes 0.3 ns later than intended, which is about where lock would be. The placement takes a divider edge from the probe, the transistor loop with the reference held, and the lock offset from the settling run. Both runs put the first divider edge at the same time (2.254 ns at typical, 2.079 and 2.080 ns at fast), but not the second. The reference is placed against that second edge:

| Corner | Second divider edge, probe (ns) | The same in the cycles (ns) | Core cycles in the first whole interval, probe and cycles |
|---|---|---|---|
| typical | 8.966 | 8.702 | 26, 25 |
| fast | 8.276 | 9.300 | 24, 28 |

(The counts are the interval over the core period of 257.5 ps.) The first whole interval runs at a different modulus in the two runs. The MMD loads its modulus from p, which the modulator updates 350 ps after the first divider edge. The two runs start that interval with different vtunes: the probe's falls from its start, and the cycles' is held at the settled value. So the load and the update race differently, and at fast the cycles' reference lands 4 core cycles (1.0 ns) earlier against its divider edge than the probe promised. The count check still passes, because it compares each interval with the p that was set. Nothing in the bench was changed here.
