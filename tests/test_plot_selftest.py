# ---------------------------------------------------------------------------
# test_plot_selftest.py    Tests of the self-test plot's table reader
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plot_selftest  # noqa: E402


def test_time_in_us_and_difference_in_mv(tmp_path):
    table = tmp_path / "st_nom.dat"
    table.write_text("time det_diff_mv q_v\n0 -1.5 0\n2e-6 20.25 1.8\n4e-6 21 1.8\n")
    time, diff = plot_selftest.read_case(table)
    assert time == pytest.approx([0.0, 2.0, 4.0])
    assert diff == [-1.5, 20.25, 21.0]


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "st_nom.dat"
    table.write_text("time det_diff_mv q_v\n0 -1.5 0\n2e-6 x 1.8\n4e-6 21 1.8\n")
    with pytest.raises(ValueError, match="line 3"):
        plot_selftest.read_case(table)


def test_missing_case_fails(tmp_path):
    (tmp_path / "st_nom.dat").write_text("time det_diff_mv q_v\n0 0 0\n1e-6 1 0\n")
    assert plot_selftest.main([str(tmp_path), "--out", str(tmp_path / "p.png")]) == 1
