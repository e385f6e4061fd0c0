#!/usr/bin/env python3
"""Tuning table for the behavioural oscillator of the loop decks."""

import argparse
import sys

BAND_SPACING = 10.0  # volts of control input between bands in the d_osc table


def linear_table(centre_hz, gain_hz_per_v, step, centre_code, voltages):
    rows = []
    for code in range(64):
        base = centre_hz * (1.0 + step) ** (code - centre_code)
        rows.append((code, [base + gain_hz_per_v * (v - 0.6) for v in voltages]))
    return rows


def read_table(lines):
    voltages = None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith('#'):
            continue
        if voltages is None:
            if words[0] != 'code' or len(words) < 3:
                raise ValueError("header must be 'code' then two or more voltages")
            voltages = [float(word) for word in words[1:]]
            continue
        if len(words) != len(voltages) + 1:
            raise ValueError(f'line {number}: wrong number of values')
        code = float(words[0])
        if code != int(code) or not 0 <= code <= 63:
            raise ValueError(f'line {number}: code must be a whole number from 0 to 63')
        frequencies = [float(word) for word in words[1:]]
        if min(frequencies) <= 0:
            raise ValueError(f'line {number}: frequency not positive')
        rows.append((int(code), frequencies))
    if voltages is None or not rows:
        raise ValueError('empty tuning table')
    if sorted(voltages) != voltages or len(set(voltages)) != len(voltages):
        raise ValueError('voltages must rise')
    return voltages, rows


def write_table(voltages, rows, out):
    out.write('code ' + ' '.join(f'{v:g}' for v in voltages) + '\n')
    for code, frequencies in rows:
        out.write(f'{code} ' + ' '.join(f'{f:.6f}' for f in frequencies) + '\n')


def osc_model(voltages, rows, name, low, high):
    """d_osc model at the core clock (half the VCO) with control 10 * code + vtune.

    Each band is extended in a straight line from its two outer points to low and
    high, so vtune outside the measured span still tunes the right way.
    """
    control = []
    frequency = []
    for code, vco in rows:
        core = [f / 2.0 for f in vco]
        points = list(zip(voltages, core))
        if low < voltages[0]:
            slope = (core[1] - core[0]) / (voltages[1] - voltages[0])
            points.insert(0, (low, core[0] + slope * (low - voltages[0])))
        if high > voltages[-1]:
            slope = (core[-1] - core[-2]) / (voltages[-1] - voltages[-2])
            points.append((high, core[-1] + slope * (high - voltages[-1])))
        for v, f in points:
            control.append(BAND_SPACING * code + v)
            frequency.append(f)

    lines = [f'* Core clock against {BAND_SPACING:g} * band code + vtune, from a tuning table',
             f'.model {name} d_osc duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12']
    for label, values, form in (('cntl_array', control, '{:.6f}'), ('freq_array', frequency, '{:.3f}')):
        lines.append(f'+ {label}=[')
        for start in range(0, len(values), 6):
            lines.append('+ ' + ' '.join(form.format(v) for v in values[start:start + 6]))
        lines.append('+ ]')
    return '\n'.join(lines) + '\n'


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument('--table', help='tuning table: code and VCO frequency in Hz at each vtune')
    source.add_argument('--linear', action='store_true',
                        help='straight-line bands around a centre code instead of a measured table')
    parser.add_argument('--centre', type=float, default=7.77e9, help='VCO frequency at the centre code and 0.6 V')
    parser.add_argument('--gain', type=float, default=72e6, help='K_VCO in Hz/V for --linear')
    parser.add_argument('--step', type=float, default=0.0022, help='relative frequency step a code for --linear')
    parser.add_argument('--code', type=int, default=32, help='centre code for --linear')
    parser.add_argument('--model', metavar='NAME', help='write a d_osc model of this name instead of the table')
    parser.add_argument('--low', type=float, default=0.0, help='lowest vtune the model covers')
    parser.add_argument('--high', type=float, default=1.2, help='highest vtune the model covers')
    args = parser.parse_args(argv)

    if args.table:
        with open(args.table) as handle:
            voltages, rows = read_table(handle)
    else:
        voltages = [0.3, 0.35, 0.6, 0.85, 0.9]
        rows = linear_table(args.centre, args.gain, args.step, args.code, voltages)

    if args.model:
        sys.stdout.write(osc_model(voltages, rows, args.model, args.low, args.high))
    else:
        write_table(voltages, rows, sys.stdout)
    return 0


if __name__ == '__main__':
    sys.exit(main())
