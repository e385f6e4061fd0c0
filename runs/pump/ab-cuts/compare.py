#!/usr/bin/env python3
"""Tables of README.md from the figure files in this folder (python3 compare.py)."""
import re


def read(path):
    values = {}
    for line in open(path):
        match = re.match(r'^(\S+) = (\S+)$', line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


a, b, pairs = read('a_nominal.txt'), read('b_nominal.txt'), read('probe_pairs.txt')
figures = ['charge_gain_ratio', 'charge_gain_ma', 'charge_gain_cycle_ma', 'ref_spur_dbc', 'vtune_ripple_uv',
           'node_max_v', 'node_min_v', 'up_at_peak_ua', 'sink_at_trough_ua']

# Each point's runs in order of lag: the probes, A and B
for point in ['0v35', '0v40', '0v80', '0v85']:
    runs = {}
    for name, value in pairs.items():
        if name.startswith(f'at_{point}_lag_'):
            lag, figure = name[len(f'at_{point}_lag_'):].split('_', 1)
            runs.setdefault(float(lag.replace('v', '.')), {'label': 'probe'})[figure] = value
    for label, source in (('A', a), ('B', b)):
        lag = source[f'at_{point}_lag_ps']
        runs[lag] = {'label': label, **{f: source[f'at_{point}_{f}'] for f in figures}}
    lags = sorted(runs)
    print(f'{point.replace("v", ".")} V')
    print()
    print('| Figure | ' + ' | '.join(f'{lag:g} ({runs[lag]["label"]})' for lag in lags) +
          ' | B - A | spread without B |')
    print('|---|' + '---|' * (len(lags) + 2))
    for figure in figures:
        values = [runs[lag][figure] for lag in lags]
        others = [runs[lag][figure] for lag in lags if runs[lag]['label'] != 'B']
        value_a = next(runs[lag][figure] for lag in lags if runs[lag]['label'] == 'A')
        value_b = next(runs[lag][figure] for lag in lags if runs[lag]['label'] == 'B')
        print(f'| {figure} | ' + ' | '.join(f'{v:.6g}' for v in values) +
              f' | {value_b - value_a:+.3g} | {max(others) - min(others):.3g} |')
    print()

print('| Sample | vtune | A lag (ps) | A spur (dBc) | B lag (ps) | B spur (dBc) | B - A (dB) |')
print('|---|---|---|---|---|---|---|')
for sample in (1, 2):
    old, new = read(f'a_sample_{sample}.txt'), read(f'b_sample_{sample}.txt')
    for point in ('0v40', '0v80'):
        spur_a, spur_b = old[f'at_{point}_ref_spur_dbc'], new[f'at_{point}_ref_spur_dbc']
        print(f'| {sample} | {point.replace("v", ".")} V | {old[f"at_{point}_lag_ps"]:g} | {spur_a:.2f} | '
              f'{new[f"at_{point}_lag_ps"]:g} | {spur_b:.2f} | {spur_b - spur_a:+.2f} |')
