# ---------------------------------------------------------------------------
# plot_well.py    Plots the well, LO pin and switch gate
# ---------------------------------------------------------------------------
"""Reads well_lo.dat from one run of the well_lo deck and plots the LO pin,
the switch gate behind its coupling cap, the p-well and the switch source
over the run's few LO periods.

    python3 docgen/plot_well.py RUNDIR --out doc/plots/well_lo_tt.png
"""

import argparse
import sys
from pathlib import Path

from runinfo import label, save

TRACES = {"lo_pin": ("LO pin lo_p", "C0", 1.2), "gate": ("switch gate lg_p", "C1", 1.2),
          "well": ("p-well pw_p", "C3", 1.5), "source": ("switch source d_p", "0.6", 0.8)}


def read_table(path):
    """Time in ns and each trace in volts, from a wrdata table."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    names = lines[0] if lines else []
    if len(lines) < 3 or sorted(names) != sorted(["time", *TRACES]):
        raise ValueError(f"{path}: not a table of time, {', '.join(TRACES)}")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise ValueError(f"{path}: line {number} is not {len(names)} numbers") from None
        if len(values) != len(names):
            raise ValueError(f"{path}: line {number} is not {len(names)} numbers")
        for name, value in zip(names, values):
            columns[name].append(value)
    columns["time"] = [value * 1e9 for value in columns["time"]]
    return columns


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("rundir", help="run folder of the well_lo bench")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        columns = read_table(Path(args.rundir, "well_lo.dat"))
        caption = label(args.rundir)
    except (OSError, ValueError) as error:
        print(f"plot_well.py: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, (text, color, width) in TRACES.items():
        axes.plot(columns["time"], columns[name], label=text, color=color, linewidth=width)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"400 mVpp LO, bulk drive on, {caption}", fontsize=9)
    axes.legend(fontsize=7, loc="center right", ncol=1)
    save(figure, axes, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
