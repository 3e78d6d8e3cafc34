# ---------------------------------------------------------------------------
# twotone.py    IM3 and IIP3 from the two-tone tables
# ---------------------------------------------------------------------------
"""Reads the index that twotone.sp writes and its table for each level, fits
the IF and the gate voltage by least squares at the known frequencies, and
prints the fundamentals, the IM3 products and the intercepts.

    python3 benches/twotone.py twotone.txt      (relative to $SIGNOFF_DIR)

Amplitudes are peak differential volts, printed in dBV. The port power of
one tone is its EMF a half squared over 100 ohm. The intercepts use the
means in dB of the two fundamentals and of the two IM3 products:

    IIP3 (dBm) = P_in + (P_fund - P_im3)/2
"""

import argparse
import math
import os
import sys
from pathlib import Path

# one thread, as every job on the shared machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy  # noqa: E402

FIELDS = ("file", "tone_emf_v", "f_lo_hz", "df1_hz", "df2_hz", "t_from_s", "t_to_s", "t_step_s")
LO_HARMONICS = 4
CHUNK = 20000


def read_index(path):
    """One dict per level from the index, in the order written."""
    levels = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != len(FIELDS):
            raise ValueError(f"{path}: line {number} has {len(words)} fields for {len(FIELDS)}")
        try:
            level = {"file": words[0], **{name: float(word) for name, word in zip(FIELDS[1:], words[1:])}}
        except ValueError:
            raise ValueError(f"{path}: line {number}: a value is not a number") from None
        levels.append(level)
    if len(levels) != 2:
        raise ValueError(f"{path}: {len(levels)} levels, two expected")
    return levels


def read_table(path):
    """Time, IF and gate columns of a wrdata table."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: no data rows")
    header = lines[0].split()
    missing = [name for name in ("time", "vif", "vgate") if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    try:
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: rows do not match the header, or hold values that are not finite")
    time = table[:, header.index("time")]
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return time, table[:, header.index("vif")], table[:, header.index("vgate")]


def fit(time, values, frequencies, others=()):
    """Amplitudes at the frequencies, fitted together with the others, an
    offset and a drift. Each sample is weighted by its share of the record
    (trapezoid), so the fit is the integral one on an uneven time step. The
    drift is not orthogonal to the sines, so every product of size that the
    record holds must be among the frequencies or the others."""
    span = time[-1] - time[0]
    every = list(frequencies) + list(others)
    for frequency in every:
        periods = span * frequency
        if abs(periods - round(periods)) > 1e-3 * max(1.0, periods) or round(periods) < 1:
            raise ValueError(f"the window of {span:g} s is not a whole number of periods of {frequency:g} Hz")
    weight = numpy.empty_like(time)
    weight[1:-1] = (time[2:] - time[:-2]) / 2
    weight[0] = (time[1] - time[0]) / 2
    weight[-1] = (time[-1] - time[-2]) / 2
    # normal equations, a block of rows at a time
    count = len(every)
    gram = numpy.zeros((2 * count + 2, 2 * count + 2))
    right = numpy.zeros(2 * count + 2)
    for start in range(0, len(time), CHUNK):
        rows = slice(start, start + CHUNK)
        local = time[rows] - time[0]
        phase = 2 * math.pi * numpy.outer(local, every)
        basis = numpy.column_stack([numpy.cos(phase), numpy.sin(phase), numpy.ones_like(local), local / span - 0.5])
        gram += basis.T @ (basis * weight[rows, None])
        right += basis.T @ (values[rows] * weight[rows])
    solution = numpy.linalg.solve(gram, right)
    return numpy.hypot(solution[:count], solution[count:2 * count])[:len(frequencies)]


def dbv(volts):
    if volts <= 0:
        raise ValueError("a fitted amplitude is zero")
    return 20 * math.log10(volts)


def level_figures(level, time, vif, vgate):
    """Figures of one level, from its fits."""
    f_lo, df1, df2 = level["f_lo_hz"], level["df1_hz"], level["df2_hz"]
    if not 0 < df1 < df2 < 2 * df1:
        raise ValueError(f"tone offsets {df1:g} and {df2:g} Hz: both IM3 products must fall at a positive IF")
    im3_low, im3_up = 2 * df1 - df2, 2 * df2 - df1
    # IF: every multiple of the common frequency up to six times the upper
    # tone, and the LO harmonics with their nearest sidebands
    common = math.gcd(round(df1), round(df2))
    if abs(df1 - round(df1)) > 1e-6 or abs(df2 - round(df2)) > 1e-6 or common < 1:
        raise ValueError(f"tone offsets {df1:g} and {df2:g} Hz: whole hertz expected")
    low = [k * common for k in range(1, 6 * round(df2) // common + 1)]
    lo = [n * f_lo + k * common for n in range(1, LO_HARMONICS + 1) for k in range(-2, 3)]
    named = [df1, df2, im3_low, im3_up, df2 - df1]
    if_amp = fit(time, vif, named, [f for f in low if f not in named] + lo)
    # gates: both tones, their IM3 at RF, the LO and its sidebands
    rf = [f_lo + df1, f_lo + df2, f_lo + im3_low, f_lo + im3_up]
    near = [f_lo + k * common for k in range(-6 * round(df2) // common, 6 * round(df2) // common + 1)]
    gate_amp = fit(time, vgate, rf, [f for f in near if f not in rf]
                   + [n * f_lo for n in range(2, LO_HARMONICS + 1)] + low[:6])

    p_in = 10 * math.log10(level["tone_emf_v"] ** 2 / 100 / 1e-3)
    fund = (dbv(if_amp[0]) + dbv(if_amp[1])) / 2
    im3 = (dbv(if_amp[2]) + dbv(if_amp[3])) / 2
    gate = (dbv(gate_amp[0]) + dbv(gate_amp[1])) / 2
    suppression = fund - im3
    return {
        "p_in_dbm": p_in,
        "gate_dbv": gate,
        "fund_dbv": fund,
        "fund1_dbv": dbv(if_amp[0]),
        "fund2_dbv": dbv(if_amp[1]),
        "im3_low_dbv": dbv(if_amp[2]),
        "im3_up_dbv": dbv(if_amp[3]),
        "im3_dbv": im3,
        "im3_dbc": suppression,
        "im2_dbc": fund - dbv(if_amp[4]),
        "gain_db": fund - gate,
        "iip3_gate_dbv": gate + suppression / 2,
        "oip3_dbv": fund + suppression / 2,
        "iip3_dbm": p_in + suppression / 2,
    }


def tag(p_in):
    """m30 for -30 dBm."""
    return ("m" if p_in < 0 else "p") + f"{abs(round(p_in)):d}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("index", help="index written by twotone.sp, relative to $SIGNOFF_DIR when set")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        levels = read_index(folder / args.index)
        results = []
        for level in levels:
            time, vif, vgate = read_table(folder / level["file"])
            results.append(level_figures(level, time, vif, vgate))
        low, high = sorted(results, key=lambda figures: figures["p_in_dbm"])
        step = high["p_in_dbm"] - low["p_in_dbm"]
        if step < 1:
            raise ValueError(f"the two levels are {step:.2f} dB apart; the slope needs at least 1 dB")
    except (OSError, ValueError) as error:
        print(f"twotone.py: {error}", file=sys.stderr)
        return 1

    for figures in (low, high):
        name = tag(figures["p_in_dbm"])
        for key, value in figures.items():
            stem, unit = key.rsplit("_", 1)
            print(f"{stem}_{name}_{unit} = {value:.3f}")
    slope = (high["im3_dbv"] - low["im3_dbv"]) / step
    print(f"fund_slope = {(high['fund_dbv'] - low['fund_dbv']) / step:.3f}")
    print(f"im3_slope = {slope:.3f}")
    # the intercept at the lower level is the one quoted
    print(f"iip3_dbm = {low['iip3_dbm']:.3f}")
    print(f"iip3_gate_dbv = {low['iip3_gate_dbv']:.3f}")
    if abs(slope - 3) > 0.3:
        print(f"twotone.py: the IM3 slope is {slope:.2f} dB/dB, not near 3: the IIP3 figures "
              "are not those of a third-order intercept", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
