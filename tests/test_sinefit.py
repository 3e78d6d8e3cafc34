# ---------------------------------------------------------------------------
# test_sinefit.py    Tests of the two-frequency sine fit
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sinefit  # noqa: E402


def record(tmp_path, if_amp=0.03, gate_amp=0.01, if_hz=2e6, rf_hz=2.442e9):
    time = numpy.linspace(0, 1e-6, 200001)
    vif = if_amp * numpy.cos(2 * math.pi * if_hz * time + 0.3) + 0.002
    vgate = gate_amp * numpy.sin(2 * math.pi * rf_hz * time) + 0.001 * numpy.cos(2 * math.pi * 2 * rf_hz * time)
    lines = ["time vif vgate"] + [f"{t:.12e} {a:.9e} {b:.9e}" for t, a, b in zip(time, vif, vgate)]
    (tmp_path / "if.dat").write_text("\n".join(lines) + "\n")


def run(tmp_path, monkeypatch, capsys, *extra):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = sinefit.main(["if.dat", "--output", "vif", "2e6", "--input", "vgate", "2.442e9", *extra])
    return code, capsys.readouterr().out


def test_known_ratio(tmp_path, monkeypatch, capsys):
    record(tmp_path)
    code, out = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(out.split("=")[1]) == pytest.approx(20 * math.log10(3), abs=0.01)


def test_factor_of_two_is_seen(tmp_path, monkeypatch, capsys):
    record(tmp_path, if_amp=0.06)
    code, out = run(tmp_path, monkeypatch, capsys)
    assert float(out.split("=")[1]) == pytest.approx(20 * math.log10(6), abs=0.01)


def test_offset_and_harmonic_are_ignored():
    time = numpy.linspace(0, 2e-6, 20001)
    values = 0.5 + 0.2 * numpy.sin(2 * math.pi * 2e6 * time) + 0.1 * numpy.sin(2 * math.pi * 6e6 * time)
    assert sinefit.amplitude(time, values, 2e6) == pytest.approx(0.2, rel=1e-3)


def test_short_record_fails():
    time = numpy.linspace(0, 1e-7, 1001)
    with pytest.raises(ValueError):
        sinefit.amplitude(time, numpy.sin(2 * math.pi * 2e6 * time), 2e6)


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sinefit.main(["if.dat", "--output", "vout", "2e6", "--input", "vgate", "2.442e9"]) == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sinefit.main(["none.dat", "--output", "vif", "2e6", "--input", "vgate", "2.442e9"]) == 1


def test_garbled_value_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "if.dat").write_text("time vif vgate\n0 0 0\n1e-9 x 1\n2e-9 1 1\n")
    assert sinefit.main(["if.dat", "--output", "vif", "2e6", "--input", "vgate", "2.442e9"]) == 1
