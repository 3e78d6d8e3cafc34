# ---------------------------------------------------------------------------
# settle.py    Settling times of bias nodes after a supply ramp
# ---------------------------------------------------------------------------
"""Reads a wrdata table (one time column, a header of vector names) and prints
the time after which each node stays within a band around its final value.

The final value of a node is its mean over the last tenth of the run. A node
settles at the first time after which every sample lies within the band.
"""

import argparse
import math
import os
import sys
from pathlib import Path


def read_table(path):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data rows")
    names = lines[0]
    if names[0].lower() != "time":
        raise ValueError(f"{path}: the first column is {names[0]!r}, not time")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}: line {number} has {len(row)} values for {len(names)} names")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.pop(names[0])
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{path}: time does not rise")
    return time, columns


def final_value(time, values):
    start = time[0] + 0.9 * (time[-1] - time[0])
    tail = [value for moment, value in zip(time, values) if moment >= start]
    return sum(tail) / len(tail)


def settle_time(time, values, band):
    """The first time after which the node stays within band of its final value."""
    if band <= 0:
        raise ValueError("the band must be positive")
    final = final_value(time, values)
    settled = time[0]
    for moment, value in zip(time, values):
        if abs(value - final) > band:
            settled = moment
    return settled


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling times of the nodes of a wrdata table")
    parser.add_argument("table", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--band", type=float, default=0.01, help="half width of the band in volts")
    parser.add_argument("--start", type=float, default=0.0, help="time of the ramp's start in seconds")
    args = parser.parse_args(argv)

    path = Path(os.environ.get("SIGNOFF_DIR", "."), args.table)
    try:
        time, columns = read_table(path)
        times = {name: settle_time(time, values, args.band) - args.start for name, values in columns.items()}
    except (OSError, ValueError) as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    if not times:
        print(f"settle.py: {path} has no node column", file=sys.stderr)
        return 1
    if max(time) - max(times.values()) < 0.2 * (time[-1] - time[0]):
        print("settle.py: a node settles in the last fifth of the run, so the run is too short", file=sys.stderr)
        return 1

    for name, seconds in times.items():
        label = "".join(character if character.isalnum() else "_" for character in name).strip("_")
        print(f"settle_{label}_ns = {seconds * 1e9:.3f}")
    print(f"settle_ns = {max(times.values()) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
