# ---------------------------------------------------------------------------
# test_model.py    Known answers for the model's equations and readers
# ---------------------------------------------------------------------------

import math

import numpy
import pytest

from model import equations as eq
from model import runs
from model.bench import noise_sources
from model.equations import ModelError
from model.netlist import kit_devices, logical_lines, subcircuits

PERIOD = 1 / 2.44e9
SAMPLES = 1024


def grid(periods=1, samples=SAMPLES):
    return numpy.arange(periods * samples) * PERIOD / samples


def trapezoid(time, overlap):
    """+1 and -1 half periods joined by straight edges of length overlap."""
    phase = (time / PERIOD) % 1.0
    triangle = 0.25 - numpy.abs((phase + 0.25) % 1.0 - 0.5)
    return numpy.clip(triangle / (overlap / PERIOD / 2), -1.0, 1.0)


# ---------------------------------------------------------------------------
# Switching function
# ---------------------------------------------------------------------------

def test_square_wave_gives_two_over_pi():
    time = grid(periods=2)
    square = numpy.where((time / PERIOD) % 1.0 < 0.5, 1.0, -1.0)
    assert eq.conversion_coefficient(time, square, PERIOD) == pytest.approx(2 / math.pi, rel=1e-4)
    assert eq.mean_square(time, square, PERIOD) == pytest.approx(1.0)


def test_known_overlap_gives_its_loss():
    overlap = 0.2 * PERIOD
    time = grid()
    wave = trapezoid(time, overlap)
    assert eq.overlap_time(time, wave, PERIOD) == pytest.approx(overlap, rel=1e-2)
    expected = 2 / math.pi * math.sin(math.pi * 0.2) / (math.pi * 0.2)
    assert eq.trapezoid_coefficient(overlap, PERIOD) == pytest.approx(expected, rel=1e-12)
    assert eq.conversion_coefficient(time, wave, PERIOD) == pytest.approx(expected, rel=1e-3)


def test_switching_function_needs_whole_periods_on_a_uniform_grid():
    time = grid()
    square = numpy.where(time / PERIOD < 0.5, 1.0, -1.0)
    with pytest.raises(ModelError, match="whole number"):
        eq.conversion_coefficient(time[:700], square[:700], PERIOD)
    bent = time.copy()
    bent[10] += 0.3 * (time[1] - time[0])
    with pytest.raises(ModelError, match="uniform"):
        eq.conversion_coefficient(bent, square, PERIOD)
    with pytest.raises(ModelError, match="never crosses|does not switch"):
        eq.overlap_time(time, numpy.ones_like(time), PERIOD)


# ---------------------------------------------------------------------------
# Derivative terms and intercepts
# ---------------------------------------------------------------------------

def test_cubic_transconductor_gives_its_textbook_intercept():
    gm1, gm3 = 5e-3, -0.05
    volts = numpy.linspace(-0.12, 0.12, 97)
    current = 1e-3 + gm1 * volts + gm3 * volts ** 3
    k1, k2, k3 = eq.derivative_terms(volts, current)
    assert (k1, k2, k3) == pytest.approx((gm1, 0.0, gm3), abs=1e-9)
    assert eq.intercept_amplitude(k1, k3) == pytest.approx(math.sqrt(4 / 3 * 0.1), rel=1e-6)


def test_derivative_terms_keep_their_signs():
    volts = numpy.linspace(-0.1, 0.1, 41)
    k1, _, k3 = eq.derivative_terms(volts, -2 * volts + 3 * volts ** 3)
    assert k1 == pytest.approx(-2) and k3 == pytest.approx(3)


def test_cascade_in_both_orders():
    assert eq.cascade([(2, -1), (3, -0.5)]) == pytest.approx((6, -7))
    assert eq.cascade([(3, -0.5), (2, -1)]) == pytest.approx((6, -28))


def test_available_power_of_the_nominal_tone():
    # 50 mV a half is 100 mV of differential EMF into 50 ohm
    assert eq.available_dbm(0.1, 50) == pytest.approx(-16.02, abs=0.01)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_white_source_through_a_square_wave_folds_whole():
    psd, gain = 4e-18, 3.0
    per_phase = [gain ** 2 * psd] * 32
    assert eq.folded_white(per_phase) == pytest.approx(gain ** 2 * psd)
    signs = [1.0] * 16 + [-1.0] * 16
    assert eq.unfolded_flicker(per_phase, signs) == pytest.approx(0.0, abs=1e-30)


def test_source_seen_a_quarter_of_the_period():
    psd, gain = 1e-18, 2.0
    per_phase = [gain ** 2 * psd] * 8 + [0.0] * 24
    assert eq.folded_white(per_phase) == pytest.approx(0.25 * gain ** 2 * psd)
    assert eq.unfolded_flicker(per_phase, [1.0] * 32) == pytest.approx(0.0625 * gain ** 2 * psd)


def test_noise_figure_and_flicker_corner():
    assert eq.noise_figure_db(2e-16, 1e-16) == pytest.approx(10 * math.log10(2))
    assert eq.flicker_corner(2e6, 1e-16, 1e-16) == pytest.approx(2e6)
    assert eq.flicker_corner(2e6, 1e-16, 4e-16) == pytest.approx(0.5e6)
    with pytest.raises(ModelError):
        eq.noise_figure_db(1e-16, 2e-16)
    with pytest.raises(ModelError):
        eq.unfolded_flicker([1.0, 1.0], [1.0, 0.5])


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def test_missing_or_garbled_block_run_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        runs.read_table(tmp_path / "gm_sweep.dat", ["v_in", "i_diff"])
    with pytest.raises(ModelError, match="missing"):
        runs.read_values(tmp_path / "op.txt")
    table = tmp_path / "gm_sweep.dat"
    table.write_text(" v-sweep v_in i_diff\n 0 0 1\n 1 1 nan\n 2 2 3\n")
    with pytest.raises(ModelError, match="not finite"):
        runs.read_table(table, ["v_in", "i_diff"])
    table.write_text(" v-sweep v_in x\n 0 0 1\n 1 1 2\n 2 2 3\n")
    with pytest.raises(ModelError, match="columns"):
        runs.read_table(table, ["v_in", "i_diff"])
    table.write_text(" v-sweep v_in i_diff\n 0 0 1\n 1 1\n 2 2 3\n")
    with pytest.raises(ModelError, match="values"):
        runs.read_table(table, ["v_in", "i_diff"])
    values = tmp_path / "gain.txt"
    values.write_text("gain_db_on = 9.1\nwarning: something\n")
    with pytest.raises(ModelError, match="not 'name = value'"):
        runs.read_values(values)
    values.write_text("gain_db_on = 9.1\n")
    with pytest.raises(ModelError, match="lacks"):
        runs.read_values(values, ("gate_re",))


def test_noise_entries_name_their_devices():
    devices = {"xdut.xcore.x3": "sky130_fd_pr__nfet_01v8", "xdut.xcore.x34": "sky130_fd_pr__nfet_01v8",
               "xdut.xwells.xdpw_p.d1": "d"}
    values = {"frequency": 2e6, "onoise_spectrum": 3e-8,
              "onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8": 2e-9,
              "onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8.id": 1e-9,
              "onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8.1overf": 1e-9,
              "onoise.m.xdut.xcore.x34.msky130_fd_pr__nfet_01v8.id": 3e-9,
              "onoise_d.xdut.xwells.xdpw_p.d1_1overf": 0.0,
              "onoise_rif_p": 2e-9, "onoise_rif_p_thermal": 2e-9}
    found = noise_sources(values, devices, ["rif_p"])
    assert found[("xdut.xcore.x3", "msky130_fd_pr__nfet_01v8.1overf")] == pytest.approx(1e-18)
    assert found[("xdut.xcore.x34", "msky130_fd_pr__nfet_01v8.id")] == pytest.approx(9e-18)
    assert ("rif_p", "thermal") in found
    assert not any(component == "msky130_fd_pr__nfet_01v8" for _, component in found)
    with pytest.raises(ModelError, match="no known device"):
        noise_sources({"onoise_rx_thermal": 1e-9}, devices, [])


def test_devices_are_traced_to_flat_nets():
    text = """
.subckt top a b vss
xa a mid vss leaf
xb mid b vss sky130_fd_pr__res_high_po w=0.35 l=2
.ends
.subckt leaf p q vss
xm q p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""
    definitions = subcircuits(logical_lines(text))
    found = kit_devices(definitions, "top", "xdut", ["in", "out", "0"])
    assert ("xdut.xa.xm", "sky130_fd_pr__nfet_01v8", ["xdut.mid", "in", "0", "0"]) in found
    assert ("xdut.xb", "sky130_fd_pr__res_high_po", ["xdut.mid", "out", "0"]) in found
    with pytest.raises(ModelError, match="ports"):
        kit_devices(definitions, "top", "xdut", ["in", "out"])
