# ---------------------------------------------------------------------------
# test_twotone.py    Tests of the two-tone IM3 and intercept fit
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy  # noqa: E402
import pytest  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import twotone  # noqa: E402

F_LO, DF1, DF2 = 2.44e9, 3e6, 4e6
STEP = 40e-12


def emf(p_dbm):
    """EMF a half of one tone of p_dbm at the port."""
    return math.sqrt(100 * 1e-3 * 10 ** (p_dbm / 10))


def write_level(folder, name, p_dbm, iip3_dbm, sign=-1.0, gain=3.0):
    """A level through y = x + a3 x^3, whose input intercept is iip3_dbm at
    the port: the gates carry 1.5 times the EMF, and x is the gate voltage
    converted to the IF."""
    time = numpy.arange(0, 1e-6 + STEP / 2, STEP) + 200e-9
    local = time - time[0]
    gate_amp = 1.5 * 2 * emf(p_dbm)
    intercept = 1.5 * 2 * emf(iip3_dbm)
    a3 = sign * 4 / (3 * intercept ** 2)
    x = gate_amp * (numpy.cos(2 * math.pi * DF1 * local + 0.4) + numpy.cos(2 * math.pi * DF2 * local - 1.1))
    vif = gain * (x + a3 * x ** 3) + 0.3 + 0.01 * numpy.cos(2 * math.pi * 2 * F_LO * local)
    vgate = gate_amp * (numpy.sin(2 * math.pi * (F_LO + DF1) * local) + numpy.sin(2 * math.pi * (F_LO + DF2) * local))
    vgate += 0.05 * numpy.cos(2 * math.pi * F_LO * local)
    rows = [" time vif vgate"] + [f" {t:.10e} {a:.10e} {b:.10e}" for t, a, b in zip(time, vif, vgate)]
    (folder / name).write_text("\n".join(rows) + "\n")
    return f"{name} {emf(p_dbm):.6g} {F_LO:g} {DF1:g} {DF2:g} {time[0]:g} {time[-1]:g} {STEP:g}"


def write_run(folder, iip3_dbm=-5.0, sign=-1.0):
    lines = ["# file tone_emf_v f_lo_hz df1_hz df2_hz t_from_s t_to_s t_step_s",
             write_level(folder, "twotone_m30.dat", -30, iip3_dbm, sign),
             write_level(folder, "twotone_m24.dat", -24, iip3_dbm, sign)]
    (folder / "twotone.txt").write_text("\n".join(lines) + "\n")


def figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = twotone.main(["twotone.txt"])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return code, values, captured.err


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_known_intercept(tmp_path, monkeypatch, capsys, sign):
    write_run(tmp_path, iip3_dbm=-5.0, sign=sign)
    code, values, err = figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert values["p_in_m30_dbm"] == pytest.approx(-30, abs=0.01)
    assert values["p_in_m24_dbm"] == pytest.approx(-24, abs=0.01)
    # the cubic's own gain compression moves the fundamental by under 0.1 dB
    assert values["iip3_dbm"] == pytest.approx(-5.0, abs=0.1)
    assert values["iip3_m24_dbm"] == pytest.approx(-5.0, abs=0.2)
    assert values["im3_m30_dbc"] == pytest.approx(50.0, abs=0.2)
    assert values["iip3_gate_dbv"] == pytest.approx(20 * math.log10(3 * emf(-5.0)), abs=0.1)
    assert values["gain_m30_db"] == pytest.approx(20 * math.log10(3.0), abs=0.1)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert values["fund_slope"] == pytest.approx(1.0, abs=0.05)
    assert err == ""


def test_intercept_moves_with_the_cubic(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, iip3_dbm=1.0)
    code, values, _ = figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert values["iip3_dbm"] == pytest.approx(1.0, abs=0.1)


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "twotone_m24.dat").unlink()
    code, values, err = figures(tmp_path, monkeypatch, capsys)
    assert code == 1 and not values
    assert "twotone_m24.dat" in err


def test_missing_index_fails(tmp_path, monkeypatch, capsys):
    code, values, _ = figures(tmp_path, monkeypatch, capsys)
    assert code == 1 and not values


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    path = tmp_path / "twotone_m30.dat"
    lines = path.read_text().splitlines()
    lines[500] = " 2.05e-07 x 0.1"
    path.write_text("\n".join(lines) + "\n")
    code, values, err = figures(tmp_path, monkeypatch, capsys)
    assert code == 1 and not values
    assert "not a number" in err


def test_one_level_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    index = tmp_path / "twotone.txt"
    index.write_text("\n".join(index.read_text().splitlines()[:2]) + "\n")
    code, values, _ = figures(tmp_path, monkeypatch, capsys)
    assert code == 1 and not values


def test_window_of_broken_periods_fails():
    time = numpy.linspace(0, 0.9e-6, 9001)
    with pytest.raises(ValueError, match="whole number"):
        twotone.fit(time, numpy.cos(2 * math.pi * 3e6 * time), [3e6, 4e6])
