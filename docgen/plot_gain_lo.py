# ---------------------------------------------------------------------------
# plot_gain_lo.py    Tabulates and plots gain against LO level
# ---------------------------------------------------------------------------
"""Reads the runs of the bulkgain deck swept over lo_vpp, writes a table of
the zero-IF gain with the bulk drive on and off at each LO level, and plots
both against the level.

    python3 docgen/plot_gain_lo.py BENCHDIR --table T.txt [--made-by TEXT] --out P.png
"""

import argparse
import re
import sys
from pathlib import Path

from runinfo import label, save

FIGURES = ("gain_on_db", "gain_off_db", "delta_db")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def lo_vpp(folder):
    """The last lo_vpp set on a .param line of run.sp, as the deck saw it."""
    found = re.findall(rf"^\.param\b.*?\blo_vpp\s*=\s*({NUMBER})", Path(folder, "run.sp").read_text(), re.M)
    if not found:
        raise ValueError(f"{folder}: run.sp sets no lo_vpp")
    return float(found[-1])


def figures(folder):
    """gain_on_db, gain_off_db and delta_db as the deck printed them."""
    text = Path(folder, "run.log").read_text()
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{folder}/run.log: {len(found)} values of {name}, one expected")
        values[name] = float(found[0])
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("benchdir", help="folder holding one run folder per LO level")
    parser.add_argument("--table", required=True)
    parser.add_argument("--made-by", default="", help="command named in the table's first line")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        folders = sorted(path for path in Path(args.benchdir).iterdir() if path.is_dir())
        if len(folders) < 2:
            raise ValueError(f"{args.benchdir}: {len(folders)} runs, two LO levels at least expected")
        rows = sorted((lo_vpp(folder), figures(folder), label(folder)) for folder in folders)
    except (OSError, ValueError) as error:
        print(f"plot_gain_lo.py: {error}", file=sys.stderr)
        return 1
    captions = {caption for _, _, caption in rows}
    if len(captions) != 1:
        print(f"plot_gain_lo.py: the runs differ in corner or netlist: {sorted(captions)}", file=sys.stderr)
        return 1
    caption = captions.pop()

    lines = [f"# written by {args.made_by or 'plot_gain_lo.py'}",
             f"# zero-IF gain against LO level, bulkgain deck, {caption}",
             "lo_vpp_v  gain_on_db  gain_off_db  delta_db"]
    lines += [f"{vpp:8.2f}  {f['gain_on_db']:10.2f}  {f['gain_off_db']:11.2f}  {f['delta_db']:8.2f}"
              for vpp, f, _ in rows]
    Path(args.table).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    levels = [vpp for vpp, _, _ in rows]
    axes.plot(levels, [f["gain_on_db"] for _, f, _ in rows], "o-", label="bulk drive on")
    axes.plot(levels, [f["gain_off_db"] for _, f, _ in rows], "s--", label="bulk drive disabled")
    for vpp, f, _ in rows:
        axes.annotate(f"{f['delta_db']:+.2f}", (vpp, (f["gain_on_db"] + f["gain_off_db"]) / 2),
                      textcoords="offset points", xytext=(5, 0), fontsize=7, color="0.3", va="center")
    axes.set_xlabel("LO level (Vpp differential); step of the drive in dB beside each level")
    axes.set_xlim(levels[0] - 0.04, levels[-1] + 0.08)
    axes.set_ylabel("zero-IF gain, gates to IF (dB)")
    axes.set_title(f"gain against LO level, {caption}", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, axes, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
