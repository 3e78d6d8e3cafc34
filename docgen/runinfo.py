# ---------------------------------------------------------------------------
# runinfo.py    Corner and netlist kind of a signoff run folder
# ---------------------------------------------------------------------------
"""Labels for the plots, read from what signoff left in a run folder: the
corner is the folder's name up to any swept parameter, the conditions come
from the first line of run.sp, and cells.spice says whether the core was
simulated from its extraction or from its schematic."""

from pathlib import Path


def core_kind(folder):
    """'extracted core' or 'schematic core', from cells.spice."""
    path = Path(folder, "cells.spice")
    for line in path.read_text().splitlines():
        words = line.strip()
        if words == "* core":
            return "schematic core"
        if words.startswith("* core, extracted"):
            return "extracted core"
    raise ValueError(f"{path}: no core cell named")


def conditions(folder):
    """'tt, 1.8 V, 27 C' from the first line of run.sp."""
    path = Path(folder, "run.sp")
    first = path.read_text().splitlines()[0] if path.exists() else ""
    if not first.startswith("* run at "):
        raise ValueError(f"{path}: no '* run at' line")
    return first[len("* run at "):].strip()


def corner(folder):
    """The folder's name less the NAME_VALUE of each swept parameter, which
    signoff appends and sets on a .param line of its own in run.sp."""
    folder = Path(folder)
    name = folder.name
    swept = []
    for line in Path(folder, "run.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == ".param" and words[1].count("=") == 1:
            swept.append("_" + words[1].replace("=", "_"))
    stripped = True
    while stripped:
        stripped = False
        for suffix in swept:
            if name.endswith(suffix) and len(name) > len(suffix):
                name = name[:-len(suffix)]
                stripped = True
    return name


def label(folder):
    """'tt (tt, 1.8 V, 27 C), extracted core'."""
    return f"{corner(folder)} ({conditions(folder)}), {core_kind(folder)}"


def save(figure, axes, path):
    """Grid, layout and the PNG; the figure is closed after."""
    from matplotlib import pyplot

    axes.grid(True, color="0.85")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
