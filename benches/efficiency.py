#!/usr/bin/env python3
"""Efficiency of the macro from the regulation deck's waveforms."""

import argparse
import math
import os
import sys

COLUMNS = ("time", "vout", "iload", "vin", "iin")


class WaveformError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise WaveformError(f"{path} is empty")

    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise WaveformError(f"{path} lacks column(s) {', '.join(missing)}")
    index = [header.index(name) for name in COLUMNS]

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(fields[i]) for i in index]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(v) for v in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path} holds fewer than two samples")
    for earlier, later in zip(rows, rows[1:]):
        if later[0] < earlier[0]:
            raise WaveformError(f"{path}: time runs backwards at {later[0]:g} s")
    return rows


def mean_powers(rows, start, stop):
    """Trapezoidal means of output and input power over [start, stop]."""
    if not rows[0][0] <= start < stop <= rows[-1][0]:
        raise WaveformError(
            f"window {start:g} to {stop:g} s is not inside the run "
            f"({rows[0][0]:g} to {rows[-1][0]:g} s)")

    def clipped(row_a, row_b):
        t_a, t_b = row_a[0], row_b[0]
        lo, hi = max(t_a, start), min(t_b, stop)
        if hi <= lo or t_b == t_a:
            return None
        def at(t, column):
            share = (t - t_a) / (t_b - t_a)
            return row_a[column] + share * (row_b[column] - row_a[column])
        return lo, hi, at

    energy_out = energy_in = 0.0
    for row_a, row_b in zip(rows, rows[1:]):
        piece = clipped(row_a, row_b)
        if piece is None:
            continue
        lo, hi, at = piece
        p_out = [at(t, 1) * at(t, 2) for t in (lo, hi)]
        p_in = [at(t, 3) * at(t, 4) for t in (lo, hi)]
        energy_out += 0.5 * (p_out[0] + p_out[1]) * (hi - lo)
        energy_in += 0.5 * (p_in[0] + p_in[1]) * (hi - lo)
    span = stop - start
    return energy_out / span, energy_in / span


def efficiency_pct(rows, start, stop):
    p_out, p_in = mean_powers(rows, start, stop)
    if p_in <= 0:
        raise WaveformError(f"mean input power {p_in:g} W is not positive")
    return 100.0 * p_out / p_in


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", nargs="?", default="efficiency.txt",
                        help="wrdata table, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window end, s")
    args = parser.parse_args(argv)

    path = args.table
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        value = efficiency_pct(read_table(path), args.start, args.stop)
    except WaveformError as error:
        print(f"efficiency: error: {error}", file=sys.stderr)
        return 1
    print(f"efficiency_pct = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
