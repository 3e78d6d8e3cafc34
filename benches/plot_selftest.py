# ---------------------------------------------------------------------------
# plot_selftest.py    Plots the self-test transients for the datasheet
# ---------------------------------------------------------------------------
"""Reads the st_CASE.dat tables that the self-test decks write and plots the
detector difference of each case against time, with the strobe windows.

    python3 benches/plot_selftest.py RUNDIR [RUNDIR ...] --out doc/plots/selftest_tt.png
"""

import argparse
import sys
from pathlib import Path

CASES = {"nom": "nominal tone", "low": "10 dB below", "stuck": "LO stopped",
         "lost": "tone stops at the bulk_en edge"}
READS_US = ((7.0, 8.0), (15.0, 16.0))


def read_case(path):
    """Time in us and detector difference in mV from one st_CASE.dat table."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][:2] != ["time", "det_diff_mv"]:
        raise ValueError(f"{path}: not a table of time and det_diff_mv")
    time, diff = [], []
    for number, row in enumerate(lines[1:], start=2):
        try:
            time.append(float(row[0]) * 1e6)
            diff.append(float(row[1]))
        except (IndexError, ValueError):
            raise ValueError(f"{path}: line {number} is not two numbers") from None
    return time, diff


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("rundirs", nargs="+", help="run folders holding st_CASE.dat")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="self-test at tt, extracted core")
    args = parser.parse_args(argv)
    tables = {}
    for folder in args.rundirs:
        for name in CASES:
            path = Path(folder, f"st_{name}.dat")
            if path.exists():
                tables[name] = path
    if set(tables) != set(CASES):
        print(f"plot_selftest.py: missing cases {sorted(set(CASES) - set(tables))}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    try:
        for name, label in CASES.items():
            time, diff = read_case(tables[name])
            axes.plot(time, diff, label=label, linewidth=1)
    except (OSError, ValueError) as error:
        print(f"plot_selftest.py: {error}", file=sys.stderr)
        return 1
    for start, stop in READS_US:
        axes.axvspan(start, stop, color="0.9", zorder=0)
    axes.axhline(0, color="k", linewidth=0.6)
    axes.axvline(8.0, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlabel("time (us); bulk_en falls at 8 us, shaded: strobes")
    axes.set_ylabel("det_p - det_n (mV)")
    axes.set_title(args.title)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
