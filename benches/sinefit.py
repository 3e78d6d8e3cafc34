# ---------------------------------------------------------------------------
# sinefit.py    Conversion gain from sine fits at two frequencies
# ---------------------------------------------------------------------------
"""Fits a sine of known frequency, with an offset, to each of two columns of a
wrdata table by least squares, and prints the ratio of their amplitudes in dB.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy


def read_columns(path, names):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data rows")
    header = lines[0]
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    try:
        table = numpy.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if table.shape[1] != len(header) or not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: rows do not match the header, or hold values that are not finite")
    return table[:, header.index("time")], [table[:, header.index(name)] for name in names]


def amplitude(time, values, frequency):
    """Amplitude of the best fit a cos(wt) + b sin(wt) + c."""
    if frequency <= 0:
        raise ValueError("the frequency must be positive")
    periods = (time[-1] - time[0]) * frequency
    if periods < 1:
        raise ValueError(f"the record holds only {periods:.2f} periods of {frequency:g} Hz")
    phase = 2 * math.pi * frequency * time
    basis = numpy.column_stack([numpy.cos(phase), numpy.sin(phase), numpy.ones_like(time)])
    (cosine, sine, _), *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(cosine, sine)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ratio of two fitted sine amplitudes, in dB")
    parser.add_argument("table", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--output", nargs=2, metavar=("COLUMN", "HZ"), required=True)
    parser.add_argument("--input", nargs=2, metavar=("COLUMN", "HZ"), required=True)
    parser.add_argument("--name", default="gain_db")
    args = parser.parse_args(argv)

    path = Path(os.environ.get("SIGNOFF_DIR", "."), args.table)
    try:
        time, (output, source) = read_columns(path, [args.output[0], args.input[0]])
        ratio = amplitude(time, output, float(args.output[1])) / amplitude(time, source, float(args.input[1]))
    except (OSError, ValueError) as error:
        print(f"sinefit.py: {error}", file=sys.stderr)
        return 1
    if ratio <= 0:
        print("sinefit.py: the input has no component at its frequency", file=sys.stderr)
        return 1
    print(f"{args.name} = {20 * math.log10(ratio):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
