# ---------------------------------------------------------------------------
# plot_corners.py    Noise figure and gain over the corners
# ---------------------------------------------------------------------------
"""Plots the model's DSB noise figure and the gain of the model and of the
transistors at each corner of one sign-off run, from its spec/values.csv.

    python docgen/plot_corners.py build/signoff/mixer/spec/values.csv --out doc/plots/nf_gain_corners.png
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from results_table import TableError, read_values  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def series(values, row):
    """The row's figure at each corner, in the order of CORNERS."""
    found = dict(values.get(row, []))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise TableError(f"row {row} has no figure at {', '.join(missing)}")
    return [found[corner] for corner in CORNERS]


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise figure and gain over the corners")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="Model NF and gain, extracted core, signoff run of signoff/mixer.toml")
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        noise = series(values, "nf_dsb")
        transistor = series(values, "gain_lo600")
        error = series(values, "model_gain")
    except (TableError, OSError) as error_found:
        print(f"plot_corners: {error_found}", file=sys.stderr)
        return 1
    model = [gain + delta for gain, delta in zip(transistor, error)]

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6.4, 3.2), dpi=100)
    places = range(len(CORNERS))
    left.bar(places, noise, color="tab:blue")
    left.axhline(14, color="tab:red", linestyle="--", label="limit 14 dB")
    left.set_ylabel("DSB NF at 2 MHz IF (dB), model")
    left.legend(loc="lower right", fontsize=8)
    right.plot(places, transistor, "o-", label="transistors")
    right.plot(places, model, "s--", label="model")
    right.axhline(5, color="tab:red", linestyle="--", label="limit 5 dB")
    right.set_ylabel("gain at 600 mVpp LO (dB)")
    right.legend(fontsize=8)
    for axis in (left, right):
        axis.set_xticks(list(places), CORNERS, fontsize=8)
        axis.grid(alpha=0.3)
    figure.suptitle(args.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
