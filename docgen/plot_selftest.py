# ---------------------------------------------------------------------------
# plot_selftest.py    Plots the sequencer-driven self-test for the datasheet
# ---------------------------------------------------------------------------
"""Reads the st_run.dat table of the selftest deck, in which selftest_seq runs
the nominal tone and the tone 10 dB below as two tests of one transient,
20 us apart, and plots det_p - det_n, the comparator output and the
sequencer's signals against time, with the two reads of each case.

The reads are found as the deck finds them: four cmp_clk strobes a read,
det_p - det_n averaged over the microsecond before the first, q taken
0.45 periods after each strobe rises. Each read is checked against the
deck's own print in run.log, so the plot cannot drift from the sign-off.

    python3 docgen/plot_selftest.py RUNDIR [RUNDIR ...] --out doc/plots/selftest_tt.png

Of the run folders given, the one whose deck ran the cases nom and low is
plotted.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

COLUMNS = ("time", "det_diff_mv", "q_v", "v(det_en)", "v(bulk_en)", "v(cmp_clk)",
           "v(sq_done)", "v(sq_pon)", "v(sq_poff)")
CASES = {"nom": "nominal tone, -16.0 dBm", "low": "10 dB below, -26.0 dBm"}
T_CASE = 20.0      # us between the tests
T_PER = 0.25       # us, 4 MHz strobe clock
T_AVG = 1.0        # us of det_p - det_n before a read
T_FLAG = 18.4      # us from a test's start, flags read after done
STROBES = 4
READS = 2
TOL_US = 0.01
TOL_MV = 0.05


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_run(path):
    """{column: array} of st_run.dat, time in us; every column and row checked."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise ValueError(f"{path}: columns are not {' '.join(COLUMNS)}")
    if len(lines) < 3:
        raise ValueError(f"{path}: no data rows")
    rows = []
    for number, row in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in row]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
            raise ValueError(f"{path}: line {number} is not {len(COLUMNS)} finite numbers")
        rows.append(values)
    table = dict(zip(COLUMNS, numpy.array(rows).T))
    table["time"] = table["time"] * 1e6
    if numpy.any(numpy.diff(table["time"]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return table


def deck_prints(path):
    """{name: value} of the 'name = value' lines of a deck's log."""
    prints = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                prints[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return prints


def deck_cases(prints):
    """Case names of a deck, in the order of its tests."""
    return [name[:-len("_t_read_us_1")] for name in prints if name.endswith("_t_read_us_1")]


# ---------------------------------------------------------------------------
# Reads
# ---------------------------------------------------------------------------

def rises(time, values, level):
    """Interpolated times at which values rise through level."""
    above = values > level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def average(time, values, start, stop):
    """Mean of a piecewise-linear record over [start, stop]."""
    inside = (time > start) & (time < stop)
    t = numpy.concatenate(([start], time[inside], [stop]))
    v = numpy.concatenate(([numpy.interp(start, time, values)], values[inside],
                           [numpy.interp(stop, time, values)]))
    return float(numpy.sum((v[1:] + v[:-1]) / 2 * numpy.diff(t)) / (stop - start))


def find_reads(table, vdd):
    """[[read, read], ...] a test: each read's strobe times, first strobe
    from the test's start (t_read), det_p - det_n before it (det_mv), q
    high count (hits) and outcome (1 pass, 0 fail, 0.5 split)."""
    time, half = table["time"], vdd / 2
    strobes = rises(time, table["v(cmp_clk)"], half)
    tests = []
    for test in range(math.ceil(time[-1] / T_CASE)):
        t0 = test * T_CASE
        mine = strobes[(strobes >= t0) & (strobes < t0 + T_CASE)]
        if len(mine) != READS * STROBES:
            raise ValueError(f"test {test + 1} has {len(mine)} strobes, not {READS * STROBES}")
        reads = []
        for first in range(0, len(mine), STROBES):
            group = mine[first:first + STROBES]
            if numpy.any(numpy.abs(numpy.diff(group) - T_PER) > TOL_US):
                raise ValueError(f"test {test + 1}: strobes {group} are not one period apart")
            q = numpy.interp(group + 0.45 * T_PER, time, table["q_v"])
            hits = int(numpy.sum(q > half))
            reads.append({"strobes": group, "t_read": float(group[0] - t0),
                          "det_mv": average(time, table["det_diff_mv"], group[0] - T_AVG, group[0]),
                          "hits": hits, "outcome": {STROBES: 1.0, 0: 0.0}.get(hits, 0.5)})
        tests.append(reads)
    return tests


def sequencer_flags(table, vdd, test):
    """done, pass_on and pass_off of one test, after its done rises."""
    at = test * T_CASE + T_FLAG
    return {name: int(numpy.interp(at, table["time"], table[f"v(sq_{column})"]) > vdd / 2)
            for name, column in (("done", "done"), ("pass_on", "pon"), ("pass_off", "poff"))}


def check_against_deck(tests, prints, cases):
    """Raises ValueError where a read found here differs from the deck's print."""
    for name, reads in zip(cases, tests):
        for number, read in enumerate(reads, start=1):
            for key, mine, tolerance in (("t_read_us", read["t_read"], TOL_US),
                                         ("det_diff_mv", read["det_mv"], TOL_MV),
                                         ("hits", read["hits"], 0)):
                printed = prints.get(f"{name}_{key}_{number}")
                if printed is None:
                    raise ValueError(f"run.log lacks {name}_{key}_{number}")
                if abs(printed - mine) > tolerance:
                    raise ValueError(f"{name} read {number}: {key} {mine:.4g} here, {printed:.4g} in run.log")


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def plot(table, tests, flags, vdd, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = table["time"]
    figure, (top, middle, bottom) = plt.subplots(
        3, 1, sharex=True, figsize=(6.4, 5.2), dpi=100, gridspec_kw={"height_ratios": [3, 1, 2]})
    top.plot(time, table["det_diff_mv"], color="C0", linewidth=0.8)
    top.axhline(0, color="k", linewidth=0.6)
    middle.plot(time, table["q_v"], color="C3", linewidth=0.8)

    # sequencer signals as logic lanes
    lanes = (("det_en", "v(det_en)"), ("bulk_en", "v(bulk_en)"), ("cmp_clk", "v(cmp_clk)"),
             ("done", "v(sq_done)"))
    for lane, (label, column) in enumerate(lanes):
        base = 1.5 * (len(lanes) - 1 - lane)
        bottom.plot(time, base + table[column] / vdd, color="k", linewidth=0.7)
        bottom.text(-0.6, base + 0.3, label, ha="right", va="center", fontsize=7)
    bottom.set_yticks([])

    # the two reads of each test
    low, high = top.get_ylim()
    top.set_ylim(low, high + 0.2 * (high - low))
    for test, (name, reads) in enumerate(zip(CASES, tests)):
        t0 = test * T_CASE
        top.text(t0 + 0.3, 0.96, CASES[name], transform=top.get_xaxis_transform(), va="top", fontsize=7)
        for number, read in enumerate(reads, start=1):
            start = read["strobes"][0]
            for axes in (top, middle, bottom):
                axes.axvspan(start - T_AVG, read["strobes"][-1] + T_PER, color="0.88", zorder=0)
            verdict = {1.0: "pass", 0.0: "fail"}.get(read["outcome"], "split")
            top.text((start - T_AVG + read["strobes"][-1] + T_PER) / 2, 0.42,
                     f"read {number}\n{read['det_mv']:.1f} mV\n{verdict}", transform=top.get_xaxis_transform(),
                     ha="center", va="center", fontsize=6.5)
        seq = flags[test]
        bottom.text(t0 + 17.9, -0.1, f"pass_on {seq['pass_on']}, pass_off {seq['pass_off']}",
                    ha="right", va="top", fontsize=6.5)
    for axes in (top, middle, bottom):
        axes.axvline(T_CASE, color="0.5", linewidth=0.6, linestyle="--")
        axes.tick_params(labelsize=7)

    top.set_ylabel("det_p - det_n (mV)", fontsize=7)
    middle.set_ylabel("cmp_q (V)", fontsize=7)
    bottom.set_ylim(-0.6, 1.5 * len(lanes))
    bottom.set_xlim(-3.2, time[-1])
    bottom.set_xlabel("time (us); shaded: 1 us average and four strobes of each read", fontsize=7)
    top.set_title(title, fontsize=8)
    figure.tight_layout(h_pad=0.3)
    figure.savefig(out, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("rundirs", nargs="+", help="run folders of the self-test decks")
    parser.add_argument("--out", required=True)
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the run, V")
    parser.add_argument("--title", default="Self-test at tt, extracted core, driven by selftest_seq")
    args = parser.parse_args(argv)
    try:
        chosen = []
        for folder in args.rundirs:
            log = Path(folder, "run.log")
            if not log.is_file():
                raise ValueError(f"{log} is missing")
            prints = deck_prints(log)
            if deck_cases(prints) == list(CASES):
                chosen.append((Path(folder), prints))
        if len(chosen) != 1:
            raise ValueError(f"{len(chosen)} of the run folders ran the cases {', '.join(CASES)}, not one")
        folder, prints = chosen[0]
        table = read_run(folder / "st_run.dat")
        tests = find_reads(table, args.vdd)
        if len(tests) != len(CASES):
            raise ValueError(f"st_run.dat holds {len(tests)} tests, not {len(CASES)}")
        check_against_deck(tests, prints, list(CASES))
        flags = [sequencer_flags(table, args.vdd, test) for test in range(len(tests))]
        plot(table, tests, flags, args.vdd, args.title, args.out)
    except (OSError, ValueError) as error:
        print(f"plot_selftest.py: {error}", file=sys.stderr)
        return 1
    for name, reads in zip(CASES, tests):
        for number, read in enumerate(reads, start=1):
            print(f"{name} read {number}: {read['t_read']:.3f} us, {read['det_mv']:.3f} mV, "
                  f"{read['hits']} of {STROBES} strobes high")
    return 0


if __name__ == "__main__":
    sys.exit(main())
