#!/usr/bin/env python3
"""The ten transistor cycles' VCO frequency against the band's fitted curve.

Reads a loop bench run folder (fit_table.txt and a cycles waveform, by default
cycles.txt) and prints, for each 10 ns of the run, the VCO frequency from the
rising zero crossings of the core clock (twice the core frequency), its offset
from the target N x 150 MHz x 2, the mean vtune, and its offset from the fitted
curve at that vtune (straight lines between the fit's points).

usage: cycles_vs_fit.py RUN_FOLDER [WAVE]
"""
import bisect
import sys


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    folder = argv[1]
    wave = argv[2] if len(argv) > 2 else f'{folder}/cycles.txt'
    with open(f'{folder}/fit_table.txt') as handle:
        header, row = handle.read().split('\n')[:2]
    voltages = [float(x) for x in header.split()[1:]]
    frequencies = [float(x) for x in row.split()[1:]]
    if len(voltages) < 2 or len(voltages) != len(frequencies):
        sys.exit('cycles_vs_fit: unreadable fit_table.txt')

    def fitted(v):
        i = min(max(bisect.bisect_right(voltages, v) - 1, 0), len(voltages) - 2)
        slope = (frequencies[i + 1] - frequencies[i]) / (voltages[i + 1] - voltages[i])
        return frequencies[i] + (v - voltages[i]) * slope

    with open(wave) as handle:
        names = handle.readline().split()
        rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
    core, vtune = names.index('core'), names.index('v(vtune)')
    time = [r[0] for r in rows]
    edges = [time[i - 1] - rows[i - 1][core] * (time[i] - time[i - 1]) / (rows[i][core] - rows[i - 1][core])
             for i in range(1, len(rows)) if rows[i - 1][core] < 0 <= rows[i][core]]
    target = 2 * 25.9 * 150e6
    print('| ns | VCO (GHz) | against the target (ppm) | mean vtune (V) | against the fit at that vtune (ppm) |')
    print('|---|---|---|---|---|')
    start = 0.0
    while start + 10e-9 <= time[-1] + 1e-15:
        window = [t for t in edges if start <= t <= start + 10e-9]
        if len(window) < 3:
            sys.exit(f'cycles_vs_fit: too few core edges from {start * 1e9:.0f} ns')
        f = 2 * (len(window) - 1) / (window[-1] - window[0])
        v = [rows[i][vtune] for i in range(len(rows)) if start <= time[i] <= start + 10e-9]
        mean = sum(v) / len(v)
        print(f'| {start * 1e9:.0f} to {start * 1e9 + 10:.0f} | {f / 1e9:.5f} | {(f / target - 1) * 1e6:+.0f} '
              f'| {mean:.4f} | {(f / fitted(mean) - 1) * 1e6:+.0f} |')
        start += 10e-9


if __name__ == '__main__':
    main(sys.argv)
