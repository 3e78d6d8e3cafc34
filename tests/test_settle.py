# ---------------------------------------------------------------------------
# test_settle.py    Tests of the settling-time measurement
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle  # noqa: E402


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def exponential(tau, steps=2001, stop=1e-6):
    time = [stop * step / (steps - 1) for step in range(steps)]
    return time, [1.0 - math.exp(-moment / tau) for moment in time]


def test_exponential_settles_at_known_time():
    time, values = exponential(50e-9)
    # 1 - exp(-t/tau) enters a 10 mV band at tau ln(100)
    assert settle.settle_time(time, values, 0.01) == pytest.approx(50e-9 * math.log(100), rel=0.01)


def test_factor_of_two_in_tau_is_seen():
    fast = settle.settle_time(*exponential(50e-9), 0.01)
    slow = settle.settle_time(*exponential(100e-9), 0.01)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_falling_node_settles_like_a_rising_one():
    time, values = exponential(50e-9)
    falling = [1.0 - value for value in values]
    assert settle.settle_time(time, falling, 0.01) == pytest.approx(settle.settle_time(time, values, 0.01), rel=1e-6)


def test_late_glitch_moves_the_settling_time():
    time, values = exponential(20e-9)
    values = [value + (0.05 if 600e-9 <= moment <= 610e-9 else 0.0) for moment, value in zip(time, values)]
    assert settle.settle_time(time, values, 0.01) == pytest.approx(610e-9, abs=1e-9)


def test_worst_node_is_reported_in_either_order(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, fast = exponential(20e-9)
    _, slow = exponential(80e-9)
    for order, name in ((("fast", "slow"), "one.dat"), (("slow", "fast"), "two.dat")):
        columns = {"fast": fast, "slow": slow}
        write_table(tmp_path / name, ["time", *order], zip(time, *(columns[key] for key in order)))
        assert settle.main([name]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["settle_ns"]) == pytest.approx(80 * math.log(100), rel=0.01)
        assert float(printed["settle_fast_ns"]) == pytest.approx(20 * math.log(100), rel=0.01)


def test_ramp_start_is_subtracted(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, values = exponential(50e-9)
    write_table(tmp_path / "node.dat", ["time", "v(a)"], zip(time, values))
    assert settle.main(["node.dat", "--start", "10e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_ns"]) == pytest.approx(50 * math.log(100) - 10, rel=0.01)
    assert "settle_v_a_ns" in printed


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["absent.dat"]) == 1


@pytest.mark.parametrize("text", [
    "time v(a)\n0 0\n1e-9 0.5\n2e-9 oops\n",          # a word for a value
    "time v(a) v(b)\n0 0 0\n1e-9 0.5\n2e-9 1 1\n",    # a short row
    "v(a) v(b)\n0 0\n1 1\n2 2\n",                     # no time column
], ids=["garbled_value", "short_row", "no_time"])
def test_garbled_table_fails(tmp_path, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "bad.dat").write_text(text)
    assert settle.main(["bad.dat"]) == 1


def test_node_still_moving_at_the_end_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, values = exponential(400e-9)
    write_table(tmp_path / "slow.dat", ["time", "v(a)"], zip(time, values))
    assert settle.main(["slow.dat"]) == 1


def test_band_must_be_positive():
    with pytest.raises(ValueError):
        settle.settle_time(*exponential(50e-9), 0.0)
