# ---------------------------------------------------------------------------
# plot_s11.py    Plots the RF port return loss against frequency
# ---------------------------------------------------------------------------
"""Reads s11.dat from one run of the s11 deck, prints the return loss at
2.44 GHz and its best point, and plots |S11| in dB against frequency.

    python3 docgen/plot_s11.py RUNDIR --out doc/plots/s11_tt.png
"""

import argparse
import sys
from pathlib import Path

from runinfo import label, save

F_LO = 2.44e9


def read_s11(path):
    """Frequency in Hz, |S11| in dB, and the port impedance in ohm."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != ["frequency", "s11_mag_db", "zin_re", "zin_im"]:
        raise ValueError(f"{path}: not a table of frequency, s11_mag_db, zin_re and zin_im")
    rows = []
    for number, row in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise ValueError(f"{path}: line {number} is not four numbers") from None
        if len(values) != 4:
            raise ValueError(f"{path}: line {number} is not four numbers")
        rows.append(values)
    return [list(column) for column in zip(*rows)]


def at(frequency, values, target):
    """Linear interpolation at target, which must lie inside the sweep."""
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target:g} Hz lies outside the sweep")
    for index in range(1, len(frequency)):
        if frequency[index] >= target:
            left, right = frequency[index - 1], frequency[index]
            share = (target - left) / (right - left)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise ValueError(f"{target:g} Hz lies outside the sweep")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("rundir", help="run folder of the s11 bench")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        frequency, s11_db, z_re, z_im = read_s11(Path(args.rundir, "s11.dat"))
        caption = label(args.rundir)
        s11_lo = at(frequency, s11_db, F_LO)
        z_lo = (at(frequency, z_re, F_LO), at(frequency, z_im, F_LO))
    except (OSError, ValueError) as error:
        print(f"plot_s11.py: {error}", file=sys.stderr)
        return 1
    best = min(range(len(frequency)), key=lambda index: s11_db[index])
    print(f"s11_db = {s11_lo:.3f}")
    print(f"z_re_ohm = {z_lo[0]:.3f}")
    print(f"z_im_ohm = {z_lo[1]:.3f}")
    print(f"s11_best_db = {s11_db[best]:.3f}")
    print(f"f_best_ghz = {frequency[best] / 1e9:.3f}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot([f / 1e9 for f in frequency], s11_db, linewidth=1.2)
    axes.plot([F_LO / 1e9], [s11_lo], "o", color="C3")
    axes.annotate(f"{s11_lo:.2f} dB at 2.44 GHz\nZ = {z_lo[0]:.1f} {'+' if z_lo[1] >= 0 else '-'} j{abs(z_lo[1]):.1f} ohm",
                  (F_LO / 1e9, s11_lo), textcoords="offset points", xytext=(20, 60), fontsize=8,
                  arrowprops={"arrowstyle": "-", "color": "0.5"})
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S11| (dB), 50 ohm differential")
    axes.set_title(f"RF port return loss, {caption}", fontsize=9)
    axes.text(0.99, 0.97, ".ac with the LO static at its common mode, bulk drive on",
              transform=axes.transAxes, fontsize=7, color="0.3", ha="right", va="top")
    save(figure, axes, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
