# ---------------------------------------------------------------------------
# loopgain.py    Loop gain of the bulk drivers by double injection
# ---------------------------------------------------------------------------
"""Breaks each self-biased stage of the bulk drivers in a copy of the netlist
that signoff hands over, runs Middlebrook's voltage and current injections in
the whole mixer, and prints the phase margin of every loop.

Each stage's pfet takes its gate bias from the stage output through a
res_high_po, which closes the stage's only DC loop; the nfet gate is biased
from the driver bias and closes none, nor does the open-loop bias block. The
break is made at run time, at the output end of that resistor, so the drawn
and extracted cells keep no probe source. It finds the resistor by its two
nets: oN and gpN inside the bulkdrv subcircuit of a schematic, or INSTANCE_oN
and INSTANCE_gpN in a flat extracted core.

    python3 benches/loopgain.py            (as a signoff command bench)
"""

import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.equations import ModelError  # noqa: E402
from model.netlist import bench_arguments, levels_above  # noqa: E402

STAGES = (1, 2)
DRIVERS = ("xbd_p", "xbd_n")


def loop_ends(stage):
    """Nets of a stage's loop resistor: the stage output and the pfet gate."""
    return f"o{stage}", f"gp{stage}"


class LoopError(Exception):
    """A loop could not be broken, simulated or read."""


# ---------------------------------------------------------------------------
# Loop gain from the two injections
# ---------------------------------------------------------------------------

def combined(tv, ti):
    """Middlebrook's loop gain from the voltage and current injection ratios.

    1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), which holds whatever the impedances
    on the two sides of the break.
    """
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequencies, gains):
    """Unity-gain frequency and phase margin of a falling loop gain.

    The crossing is the first fall of |T| through 1, found by interpolating
    log|T| over log f. A loop that never crosses has no margin to give.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise LoopError("the loop gain needs at least two points")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise LoopError("the frequencies do not rise")
    levels = [math.log10(abs(gain)) if gain != 0 else -math.inf for gain in gains]
    for index in range(1, len(levels)):
        if levels[index - 1] >= 0 > levels[index]:
            share = levels[index - 1] / (levels[index - 1] - levels[index])
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            crossing = 10 ** (low + share * (high - low))
            phase_low = cmath.phase(gains[index - 1])
            step = cmath.phase(gains[index] / gains[index - 1])
            phase = math.degrees(phase_low + share * step)
            margin = 180.0 + phase
            return crossing, margin - 360.0 * math.floor((margin + 180.0) / 360.0)
    raise LoopError("the loop gain never falls through unity")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def subcircuits(lines):
    """Names of the subcircuits defined in a list of lines."""
    return {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt ")}


def break_loops(text):
    """The netlist with every stage broken, and the loops as (name, source path, out node, feed node)."""
    lines = logical_lines(text)
    loops, edited, within = [], [], None
    for line in lines:
        words = line.split()
        lowered = line.lower()
        if lowered.startswith(".subckt "):
            within = words[1].lower()
        elif lowered.startswith(".ends"):
            within = None
        if within and words and words[0][0] in "xX" and "res_high_po" in lowered and len(words) > 3:
            found = _stage(within, words[1], words[2])
            if found:
                prefix, stage, out_side = found
                out = words[1] if out_side == 0 else words[2]
                feed = f"lgf{stage}" if within == "bulkdrv" else f"lgf_{prefix}_{stage}"
                source = f"vlg{stage}" if within == "bulkdrv" else f"vlg_{prefix}_{stage}"
                words[1 + out_side] = feed
                edited += [" ".join(words),
                           f"{source} {out} {feed} dc 0 ac 0",
                           f"i{source[1:]} 0 {feed} dc 0 ac 0"]
                loops.append((within, prefix, stage, source, out, feed))
                continue
        edited.append(line)
    return "\n".join(edited) + "\n", loops


def _stage(within, first, second):
    """(instance prefix, stage, index of the output end) of a loop resistor, or None."""
    ends = {first.lower(): 0, second.lower(): 1}
    for stage in STAGES:
        out, back = loop_ends(stage)
        if within == "bulkdrv":
            if out in ends and back in ends:
                return "", stage, ends[out]
        else:
            for prefix in DRIVERS:
                if f"{prefix}_{out}" in ends and f"{prefix}_{back}" in ends:
                    return prefix, stage, ends[f"{prefix}_{out}"]
    return None


def probes(loops):
    """One loop per driver and stage, as (label, source, out node, feed node) in mixer paths."""
    found = []
    for within, prefix, stage, source, out, feed in loops:
        if within == "bulkdrv":
            for driver in DRIVERS:
                path = f"xdut.xcore.{driver}"
                found.append((f"{driver[1:]}_lg{stage}", f"{path}.{source}", f"{path}.{out}", f"{path}.{feed}"))
        elif within == "core":
            path = "xdut.xcore"
            found.append((f"{prefix[1:]}_lg{stage}", f"{path}.{source}", f"{path}.{out}", f"{path}.{feed}"))
    labels = sorted(label for label, *_ in found)
    wanted = sorted(f"{driver[1:]}_lg{stage}" for driver in DRIVERS for stage in STAGES)
    if labels != wanted:
        raise LoopError(f"found the loops {labels or 'none'}, not {wanted}")
    return sorted(found)


# ---------------------------------------------------------------------------
# Deck and run
# ---------------------------------------------------------------------------

def deck(header, cells, above, fixture, loops):
    lines = ["loopgain: bulk driver loops by double injection",
             f".include {header}", cells, above, fixture,
             "* LO at its rest level, bulk drive on", ".param lo_vpp=0",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for label, source, out, feed in loops:
        path, name = source.rsplit(".", 1)
        voltage, current = f"v.{path}.{name}", f"i.{path}.i{name[1:]}"
        for kind, excited in (("v", voltage), ("i", current)):
            lines += [f"alter @{excited}[acmag] = 1",
                      "ac dec 40 1e6 100e9",
                      f"let out_re = real(v({out}))", f"let out_im = imag(v({out}))",
                      f"let feed_re = real(v({feed}))", f"let feed_im = imag(v({feed}))",
                      f"let src_re = real(i({voltage}))", f"let src_im = imag(i({voltage}))",
                      f"wrdata {label}_{kind}.dat out_re out_im feed_re feed_im src_re src_im",
                      f"alter @{excited}[acmag] = 0"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_injection(path):
    """Frequencies and the complex out, feed and source-current columns of one run."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise LoopError(f"{path}: no data rows")
    names = rows[0]
    wanted = ["frequency", "out_re", "out_im", "feed_re", "feed_im", "src_re", "src_im"]
    if [name.lower() for name in names] != wanted:
        raise LoopError(f"{path}: columns {names}, not {wanted}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise LoopError(f"{path}: line {number} holds a value that is not a number") from None
        if len(values) != len(wanted) or not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}: line {number} is not a row of {len(wanted)} finite values")
        table.append(values)
    frequency = [row[0] for row in table]
    out = [complex(row[1], row[2]) for row in table]
    feed = [complex(row[3], row[4]) for row in table]
    through = [complex(row[5], row[6]) for row in table]
    return frequency, out, feed, through


def loop_gain(voltage_run, current_run):
    """T(f) from the voltage run (out, feed) and the current run (source current, injected 1 A)."""
    frequency, out, feed, _ = voltage_run
    other, _, _, through = current_run
    if other != frequency:
        raise LoopError("the two injections ran at different frequencies")
    gains = []
    for v_out, v_feed, i_return in zip(out, feed, through):
        tv = -v_out / v_feed
        # the source current runs from the stage output into the feed node, where
        # the injected ampere joins it on its way into the resistor
        ti = -i_return / (i_return + 1)
        gains.append(combined(tv, ti))
    return frequency, gains


def main(argv=None):
    try:
        args = bench_arguments("phase margins of the bulk driver loops", argv)
        cells, found = break_loops(Path(args.netlist).read_text())
        loops = probes(found)
        above = levels_above(ROOT / "ip" / "mixer.sp", subcircuits(logical_lines(cells)))
        fixture = (ROOT / "benches" / "fixture.sp").read_text()
        folder = Path(args.dir)
        (folder / "loopgain.sp").write_text(deck(Path(args.header).resolve(), cells, above, fixture, loops))
        run = subprocess.run(["ngspice", "-b", "loopgain.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "loopgain.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"(?m)^Error", run.stdout + run.stderr):
            raise LoopError(f"ngspice failed; see {folder / 'loopgain.log'}")
        worst = None
        for label, *_ in loops:
            frequency, gains = loop_gain(read_injection(folder / f"{label}_v.dat"),
                                         read_injection(folder / f"{label}_i.dat"))
            crossing, margin = phase_margin(frequency, gains)
            print(f"pm_{label} = {margin:.3f}")
            print(f"fu_{label}_ghz = {crossing / 1e9:.4f}")
            worst = margin if worst is None else min(worst, margin)
    except (OSError, LoopError, ModelError) as error:
        print(f"loopgain.py: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
