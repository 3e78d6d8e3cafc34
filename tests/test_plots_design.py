# ---------------------------------------------------------------------------
# test_plots_design.py    Tests of the design plots' readers
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "docgen"))
import plot_gain_lo  # noqa: E402
import plot_s11  # noqa: E402
import plot_well  # noqa: E402
import runinfo  # noqa: E402


def run_folder(path, kind="* core, extracted by Magic", params=""):
    path.mkdir(parents=True)
    (path / "run.sp").write_text("* run at ss, 1.62 V, -40 C, res high, cap high\n.param lo_vpp=0.6 f_lo=2.44e9\n"
                                 + params + ".param MC_MM_SWITCH=0\n")
    (path / "cells.spice").write_text(f"* The cells of bench x\n{kind}\n.subckt core a b\n.ends core\n")
    return path


def test_label_of_a_swept_extracted_run(tmp_path):
    folder = run_folder(tmp_path / "ss_cold_lo_vpp_0.3", params=".param lo_vpp=0.3\n")
    assert runinfo.label(folder) == "ss_cold (ss, 1.62 V, -40 C, res high, cap high), extracted core"


def test_label_of_a_schematic_run(tmp_path):
    folder = run_folder(tmp_path / "tt", kind="* core")
    assert runinfo.core_kind(folder) == "schematic core"


def test_label_without_core_fails(tmp_path):
    folder = run_folder(tmp_path / "tt", kind="* ifbuf")
    with pytest.raises(ValueError, match="no core"):
        runinfo.label(folder)


def test_s11_read_and_interpolated(tmp_path):
    table = tmp_path / "s11.dat"
    table.write_text(" frequency s11_mag_db zin_re zin_im\n 2.43e9 -3 9 -18\n 2.45e9 -4 10 -16\n")
    frequency, s11_db, z_re, z_im = plot_s11.read_s11(table)
    assert plot_s11.at(frequency, s11_db, 2.44e9) == pytest.approx(-3.5)
    assert plot_s11.at(frequency, z_im, 2.44e9) == pytest.approx(-17)
    with pytest.raises(ValueError):
        plot_s11.at(frequency, s11_db, 3e9)


def test_s11_garbled_and_missing_fail(tmp_path):
    (tmp_path / "s11.dat").write_text(" frequency s11_mag_db zin_re zin_im\n 2.43e9 x 9 -18\n 2.45e9 -4 10 -16\n")
    with pytest.raises(ValueError, match="line 2"):
        plot_s11.read_s11(tmp_path / "s11.dat")
    assert plot_s11.main([str(tmp_path / "none"), "--out", str(tmp_path / "p.png")]) == 1


def test_well_table_in_any_column_order(tmp_path):
    (tmp_path / "well_lo.dat").write_text(" time lo_pin well gate source\n 0 1.2 0.5 1.3 0.6\n 1e-9 1.3 0.6 1.4 0.5\n")
    columns = plot_well.read_table(tmp_path / "well_lo.dat")
    assert columns["time"] == pytest.approx([0.0, 1.0])
    assert columns["gate"] == [1.3, 1.4] and columns["source"] == [0.6, 0.5]


def test_well_table_with_wrong_columns_fails(tmp_path):
    (tmp_path / "well_lo.dat").write_text(" time lo_pin well\n 0 1 2\n 1e-9 1 2\n")
    with pytest.raises(ValueError, match="not a table"):
        plot_well.read_table(tmp_path / "well_lo.dat")


def test_gain_figures_and_level(tmp_path):
    folder = run_folder(tmp_path / "tt_lo_vpp_0.3", params=".param lo_vpp=0.3\n")
    (folder / "run.log").write_text("gain_on_db = 6.5e+00\ngain_off_db = 4.25e+00\ndelta_db = 2.25e+00\n")
    assert plot_gain_lo.lo_vpp(folder) == 0.3
    assert plot_gain_lo.figures(folder) == {"gain_on_db": 6.5, "gain_off_db": 4.25, "delta_db": 2.25}


def test_gain_run_without_figure_fails(tmp_path):
    folder = run_folder(tmp_path / "tt_lo_vpp_0.3", params=".param lo_vpp=0.3\n")
    (folder / "run.log").write_text("gain_on_db = 6.5e+00\ndelta_db = 2.25e+00\n")
    with pytest.raises(ValueError, match="gain_off_db"):
        plot_gain_lo.figures(folder)
    assert plot_gain_lo.main([str(tmp_path), "--table", str(tmp_path / "t.txt"), "--out", str(tmp_path / "p.png")]) == 1
