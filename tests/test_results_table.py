# ---------------------------------------------------------------------------
# test_results_table.py    Results table from a run's figures
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "docgen"))

import results_table as rt  # noqa: E402

ROWS = [dict(name="gain_lo600", about="gain", figure="gain.gain_db", min=5, unit="dB"),
        dict(name="nf_dsb", about="noise", figure="model.nf_dsb_db", max=14, unit="dB"),
        dict(name="flicker_corner", about="flicker", figure="model.flicker_corner_khz", max=200,
             unit="kHz", stretch=True),
        dict(name="seq_route", about="route", figure="seqflow.route_violations", max=0)]


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_least_typical_greatest_and_state(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "gain_lo600,ss_cold,11.2,dB,x\ngain_lo600,tt,9.3,dB,x\ngain_lo600,ff_hot,6.5,dB,x\n"
                           "nf_dsb,tt,13.7,dB,x\nnf_dsb,ss_hot,16.8,dB,x\n"
                           "flicker_corner,tt,2400,kHz,x\n")
    found = {entry["name"]: entry for entry in rt.entries(ROWS, rt.read_values(path))}
    gain = found["gain_lo600"]
    assert (gain["least"], gain["typical"], gain["greatest"], gain["state"]) == (6.5, 9.3, 11.2, "met")
    assert found["nf_dsb"]["state"] == "missed"
    assert found["nf_dsb"]["least"] == 13.7 and found["nf_dsb"]["greatest"] == 16.8
    assert found["flicker_corner"]["state"] == "printed, stretch"
    assert found["seq_route"]["state"] == "not run"
    assert found["nf_dsb"]["source"] == "model"
    assert found["gain_lo600"]["source"] == "transistors, core extracted"


def test_limit_words():
    assert rt.limit(dict(min=-1, max=1)) == "at least -1, at most 1"
    assert rt.limit(dict(max=0)) == "at most 0"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(rt.TableError, match="missing"):
        rt.read_values(tmp_path / "none.csv")
    with pytest.raises(rt.TableError, match="not a number"):
        rt.read_values(write(tmp_path, "row,where,value\ngain_lo600,tt,abc\n"))
    with pytest.raises(rt.TableError, match="columns"):
        rt.read_values(write(tmp_path, "name,corner,figure\ngain_lo600,tt,1\n"))
    with pytest.raises(rt.TableError, match="no figures"):
        rt.read_values(write(tmp_path, "row,where,value\n"))


def test_readme_needs_one_pair_of_markers():
    table = "| a |\n"
    assert rt.splice(f"x\n{rt.BEGIN}\nold\n{rt.END}\ny\n", table) == f"x\n{rt.BEGIN}\n{table}{rt.END}\ny\n"
    with pytest.raises(rt.TableError):
        rt.splice("no markers\n", table)


def test_corner_plot_needs_every_corner(tmp_path):
    import plot_corners
    path = write(tmp_path, "row,where,value\nnf_dsb,tt,13.7\nnf_dsb,ss_cold,12.6\nnf_dsb,ss_hot,16.8\n")
    with pytest.raises(rt.TableError, match="ff_hot"):
        plot_corners.series(rt.read_values(path), "nf_dsb")
    path = write(tmp_path, "row,where,value\nnf_dsb,ff_hot,15.9\nnf_dsb,ss_hot,16.8\n"
                           "nf_dsb,ss_cold,12.6\nnf_dsb,tt,13.7\n")
    assert plot_corners.series(rt.read_values(path), "nf_dsb") == [13.7, 12.6, 16.8, 15.9]
