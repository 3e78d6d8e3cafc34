# ---------------------------------------------------------------------------
# test_headroom_probes.py    Headroom probes sized as the devices they copy
# ---------------------------------------------------------------------------
"""The headroom bench reads VDSAT from probe devices that must have the
pair's and the tail unit's sizes; a change in gm that the bench missed would
give a margin of the wrong device without any error."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def sizes(text, name):
    """W, L and nf of one instance line, its + continuation joined."""
    joined = re.sub(r"\n\+", " ", text)
    line = next((line for line in joined.splitlines() if line.split()[:1] == [name]), None)
    if line is None:
        raise ValueError(f"no instance {name}")
    values = dict(re.findall(r"\b(w|l|nf)=([\d.]+)", line))
    return tuple(float(values[key]) for key in ("w", "l", "nf"))


def test_pair_probes_match_pair():
    gm = (ROOT / "ip" / "gm.sp").read_text()
    bench = (ROOT / "benches" / "headroom.sp").read_text()
    assert sizes(bench, "xpp") == sizes(gm, "xm1") == sizes(gm, "xm2") == sizes(bench, "xpn")


def test_tail_probe_matches_tail_unit():
    gm = (ROOT / "ip" / "gm.sp").read_text()
    bench = (ROOT / "benches" / "headroom.sp").read_text()
    assert sizes(bench, "xpt") == sizes(gm, "xmt1")


def test_missing_instance_fails():
    with pytest.raises(ValueError, match="xq9"):
        sizes("xm1 d g s b nfet w=1 l=0.15 nf=1\n", "xq9")


def test_sizes_read_across_continuation():
    assert sizes("xa d g s b nfet w=40 l=0.25\n+ nf=8 ad=1\n", "xa") == (40.0, 0.25, 8.0)
