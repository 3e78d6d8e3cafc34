# ---------------------------------------------------------------------------
# test_model.py    Known answers for the model's equations and readers
# ---------------------------------------------------------------------------

import math

import numpy
import pytest

from model import bench
from model import equations as eq
from model import runs
from model.bench import noise_sources
from model.equations import ModelError
from model.netlist import gate_offset_copy, kit_devices, logical_lines, subcircuits
from model.sources import Classifier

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


# ---------------------------------------------------------------------------
# Running quad: conversion and its third-order term
# ---------------------------------------------------------------------------

def time_varying_cubic(x, time, omega, c, a, b):
    """y = c cos(wt) x + (a cos(wt) + b cos(3wt)) x^3: a conversion with a
    third-order term whose third LO harmonic makes no IM3 near the IF."""
    return c * numpy.cos(omega * time) * x + (a * numpy.cos(omega * time) + b * numpy.cos(3 * omega * time)) * x ** 3


def test_zero_if_phases_give_the_two_tone_intercept():
    c, a, b = 0.6, -900.0, 1500.0
    omega = 2 * math.pi
    time = numpy.arange(4096) / 4096
    amplitudes = (0.002, 0.004, 0.006)
    phases = [45.0 * index for index in range(8)]
    coefficients = []
    for amplitude in amplitudes:
        outputs = [numpy.mean(time_varying_cubic(amplitude * numpy.cos(omega * time + math.radians(phase)),
                                                 time, omega, c, a, b)) for phase in phases]
        coefficients.append(eq.phase_coefficient(phases, outputs))
    k1, k3 = eq.conversion_terms(amplitudes, coefficients)
    assert k1 == pytest.approx(c / 2, rel=1e-9) and k3 == pytest.approx(a / 2, rel=1e-6)

    # the same system under two tones 3 and 4 cycles off the LO
    # tones small enough that their own compression stays under 1e-4
    rate, tone = 40000, 2e-4
    slow = numpy.arange(rate) / rate
    fast = 2 * math.pi * 100
    x = tone * (numpy.cos((fast + 2 * math.pi * 3) * slow) + numpy.cos((fast + 2 * math.pi * 4) * slow))
    y = time_varying_cubic(x, slow, fast, c, a, b)
    spectrum = numpy.abs(numpy.fft.rfft(y)) * 2 / rate
    fundamental, im3 = spectrum[3], spectrum[2]
    two_tone = tone * math.sqrt(fundamental / im3)
    assert eq.intercept_amplitude(*eq.relative_stage(k1, k3)) == pytest.approx(two_tone, rel=1e-3)


def test_two_phases_alone_would_take_the_third_harmonic_in():
    # the first coefficient of eight phases leaves the third harmonic out
    phases = [45.0 * index for index in range(8)]
    first, third = complex(2.0, -1.0), complex(0.5, 0.25)
    outputs = [(first * numpy.exp(1j * math.radians(p))).real + (third * numpy.exp(3j * math.radians(p))).real + 0.3
               for p in phases]
    assert eq.phase_coefficient(phases, outputs) == pytest.approx(first, abs=1e-12)
    assert eq.phase_coefficient(phases, outputs, harmonic=3) == pytest.approx(third, abs=1e-12)
    with pytest.raises(ModelError, match="evenly"):
        eq.phase_coefficient([0, 45, 90, 135, 180, 225, 270, 300], outputs)
    with pytest.raises(ModelError, match="at least"):
        eq.phase_coefficient([0, 90], outputs[:2], harmonic=1)


def test_conversion_terms_keep_sign_and_phase_and_drop_the_fifth():
    k1, k3, fifth = complex(0.3, 0.4), complex(-200.0, 50.0), 4e6
    amplitudes = [1e-4, 2e-4, 3e-4]
    coefficients = [k1 * amp + 0.75 * k3 * amp ** 3 + fifth * amp ** 5 for amp in amplitudes]
    found1, found3 = eq.conversion_terms(amplitudes, coefficients)
    assert found1 == pytest.approx(k1, rel=1e-9) and found3 == pytest.approx(k3, rel=1e-6)
    magnitude, turned = eq.relative_stage(found1, found3)
    assert magnitude == pytest.approx(0.5) and turned == pytest.approx(k3 * 0.5 / k1, rel=1e-6)
    # compressive in phase stays negative
    assert eq.relative_stage(-2.0, 3.0) == pytest.approx((2.0, -3.0))
    for bad in ([1e-4, 1e-4, 3e-4], [0.0, 2e-4, 3e-4], [1e-4]):
        with pytest.raises(ModelError):
            eq.conversion_terms(bad, coefficients[:len(bad)])
    with pytest.raises(ModelError, match="not finite"):
        eq.conversion_terms(amplitudes, [coefficients[0], complex(math.nan, 0), coefficients[2]])


def test_transimpedance_terms_from_two_output_steps():
    g1, g3 = 0.9e-3, 0.4e-3
    steps = [0.02, 0.06]
    found = eq.odd_terms(steps, [g1 * v + g3 * v ** 3 for v in steps])
    assert found == pytest.approx((g1, g3), rel=1e-9)
    z1, z3 = eq.inverse_terms(*found)
    # v = z1 i + z3 i^3 inverts i = g1 v + g3 v^3 to third order: the
    # third-order part is 2.2e-4 of the first here, the residue 1.4e-7
    current = 2e-5
    volts = z1 * current + z3 * current ** 3
    assert g1 * volts + g3 * volts ** 3 == pytest.approx(current, rel=1e-6)
    assert z3 < 0
    with pytest.raises(ModelError):
        eq.odd_terms([0.02], [1e-5])
    with pytest.raises(ModelError):
        eq.odd_terms([0.02, 0.02], [1e-5, 1e-5])


def test_window_mean_needs_its_whole_window():
    step = PERIOD / 64
    time = numpy.arange(640) * step
    values = numpy.where(time < 5 * PERIOD, 1.0, 3.0) + numpy.sin(2 * math.pi * time / PERIOD)
    assert eq.window_mean(time, values, 6 * PERIOD, 9 * PERIOD, step) == pytest.approx(3.0, abs=1e-12)
    assert eq.window_mean(time, values, PERIOD, 3 * PERIOD, step) == pytest.approx(1.0, abs=1e-12)
    with pytest.raises(ModelError, match="samples"):
        eq.window_mean(time, values, 8 * PERIOD, 12 * PERIOD, step)


def write_running(path, segments, level, converted, offsets, ripple=2e-5):
    """A running-quad table: at each RF segment the zero-IF output of
    converted(amplitude, phase), at each gate offset segment its transfer
    times the step, with LO ripple over whole periods."""
    step = PERIOD / runs.STEPS_PER_PERIOD
    time = numpy.arange(round((segments[-1]["to"] - runs.SETTLE) / step)) * step + runs.SETTLE
    current = numpy.full_like(time, level)
    for segment in segments:
        inside = (time >= segment["start"] - step / 4) & (time < segment["to"] - step / 4)
        if segment["amplitude"]:
            current[inside] += converted(segment["amplitude"], segment["phase"])
        for label, volts in segment["steps"].items():
            current[inside] += offsets[label] * volts
    current += ripple * numpy.cos(4 * math.pi * time / PERIOD)
    rows = [" time i_p i_n"] + [f" {t:.12e} {-c / 2:.12e} {c / 2:.12e}" for t, c in zip(time, current)]
    path.write_text("\n".join(rows) + "\n")


def test_running_quad_table_gives_its_terms(tmp_path):
    labels = ["lgn_dn", "lgn_dp", "lgp_dn", "lgp_dp"]
    segments = runs.running_schedule(labels)
    k1, k3 = complex(-0.49, 0.05), complex(-2.5e4, -4.8e4)
    offsets = {"lgn_dn": 1.2e-3, "lgn_dp": -1.1e-3, "lgp_dn": -1.3e-3, "lgp_dp": 1.0e-3}

    def converted(amplitude, phase):
        turn = numpy.exp(1j * math.radians(phase))
        first = k1 * amplitude + 0.75 * k3 * amplitude ** 3
        third = 0.2 * k3 * amplitude ** 3
        return (first * turn).real + (third * turn ** 3).real

    path = tmp_path / "running.dat"
    write_running(path, segments, 3e-8, converted, offsets)
    found1, found3, transfers = bench.running_terms(path, segments, labels)
    assert found1 == pytest.approx(k1, rel=1e-6) and found3 == pytest.approx(k3, rel=1e-4)
    assert transfers == pytest.approx(offsets, rel=1e-6)

    # a run cut short, or a garbled one, fails
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:len(rows) // 2]) + "\n")
    with pytest.raises(ModelError, match="samples"):
        bench.running_terms(path, segments, labels)
    path.write_text("\n".join([" time i_p i_x"] + rows[1:]) + "\n")
    with pytest.raises(ModelError, match="columns"):
        bench.running_terms(path, segments, labels)
    with pytest.raises(ModelError, match="missing"):
        bench.running_terms(tmp_path / "none.dat", segments, labels)


# ---------------------------------------------------------------------------
# Switch flicker through the running quad
# ---------------------------------------------------------------------------

def test_switch_flicker_follows_the_running_transfer():
    # a switch whose gate-referred flicker is 1e-12 V^2/Hz, seen at 32
    # frozen phases through its gate offset transfer; the running quad's
    # transfer is 1.4 mS into 1.1 kohm and a buffer of 0.93
    gate_psd, phases = 1e-12, 32
    frozen_each = numpy.concatenate([numpy.full(12, 1.6), numpy.full(4, -0.3), numpy.full(12, 1.2), numpy.full(4, 0.2)])
    signs = numpy.sign(frozen_each)
    per_phase = frozen_each ** 2 * gate_psd
    frozen_psd = eq.unfolded_flicker(per_phase, signs)
    frozen_transfer = complex(numpy.mean(frozen_each))
    assert frozen_psd == pytest.approx(frozen_transfer.real ** 2 * gate_psd)
    running, to_if = 1.4e-3, -1100.0 * 0.93
    flicker = {"xdut.xcore.x7": frozen_psd, "xdut.xcore.x9": frozen_psd, "xdut.xcore.xgm_pair": 5e-15}
    groups = {"lgp_dp": ["xdut.xcore.x7"], "lgn_dp": ["xdut.xcore.x9"]}
    scaled, ratios, scale = bench.rescale_switch_flicker(
        flicker, groups, {"lgp_dp": frozen_transfer, "lgn_dp": -frozen_transfer},
        {"lgp_dp": -running, "lgn_dp": running}, to_if)
    expected = (running * 1100.0 * 0.93) ** 2 * gate_psd
    assert scaled["xdut.xcore.x7"] == pytest.approx(expected, rel=1e-12)
    assert scaled["xdut.xcore.x9"] == pytest.approx(expected, rel=1e-12)
    assert scaled["xdut.xcore.xgm_pair"] == 5e-15
    assert ratios["lgp_dp"] == pytest.approx(running * 1100.0 * 0.93 / frozen_transfer.real)
    assert ratios["lgn_dp"] > 0
    assert scale == pytest.approx(expected / frozen_psd)
    # a sign that the runs disagree on shows as a negative ratio
    _, ratios, _ = bench.rescale_switch_flicker(flicker, groups, {"lgp_dp": frozen_transfer, "lgn_dp": frozen_transfer},
                                                {"lgp_dp": -running, "lgn_dp": running}, to_if)
    assert ratios["lgn_dp"] < 0 < ratios["lgp_dp"]
    with pytest.raises(ModelError, match="no gate offset transfer"):
        bench.rescale_switch_flicker(flicker, groups, {"lgp_dp": frozen_transfer}, {"lgp_dp": running}, to_if)
    with pytest.raises(ModelError, match="zero"):
        bench.rescale_switch_flicker(flicker, groups, {"lgp_dp": 0, "lgn_dp": 1}, {"lgp_dp": 1, "lgn_dp": 1}, 1)
    with pytest.raises(ModelError, match="no flicker"):
        bench.rescale_switch_flicker({"xdut.xcore.x7": 0.0}, {"lgp_dp": ["xdut.xcore.x7"]},
                                     {"lgp_dp": 1}, {"lgp_dp": 1}, 1)


def test_gate_offset_transfer_from_both_signs():
    assert eq.offset_transfer(-12.4e-6 + 3e-8, 12.4e-6 + 3e-8, 10e-3) == pytest.approx(-1.24e-3)
    assert eq.offset_transfer(12.4e-6, -12.4e-6, 10e-3) == pytest.approx(1.24e-3)
    with pytest.raises(ModelError):
        eq.offset_transfer(1e-6, -1e-6, 0.0)


# ---------------------------------------------------------------------------
# Noise budget by source class
# ---------------------------------------------------------------------------

ABOVE = """
.subckt mixer rf_p rf_n lo_p lo_n if_p if_n iref bulk_en ith cmp_clk cmp_q det_en vdd vss
xcore rf_p rf_n lo_p lo_n out_p out_n iref bulk_en pw_p pw_n vdd vss core
xwells pw_p pw_n vdd vss wells
xifbuf out_p out_n if_p if_n iref vdd vss ifbuf
xenvdet if_p if_n ith det_p det_n iref det_en vdd vss envdet
xcmp det_p det_n cmp_clk cmp_q vdd vss strongarm
.ends
"""

NFET, PFET, RES = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po"

# the core's schematic with a bleeder bias net vbl that the transconductor
# exports
CORE = """
.subckt core rf_p rf_n lo_p lo_n out_p out_n iref bulk_en pw_p pw_n vdd vss
xgm   rf_p rf_n d_p d_n g_p g_n s_p s_n tail vg iref vlob vbl vdd vss gm
xquad d_p d_n lo_p lo_n out_p out_n pw_p pw_n vlob vdd vss quad
xbd_p lo_p pw_p d_p d_n bulk_en vdd vss bulkdrv
xbd_n lo_n pw_n d_p d_n bulk_en vdd vss bulkdrv
.ends core
"""


@pytest.fixture
def core_sp(tmp_path):
    path = tmp_path / "core.sp"
    path.write_text(CORE)
    return path


def core_devices(core, block):
    """One device of each kind, with its flat nets; block(name, net) writes
    a block's net as the schematic or the extracted core does."""
    return {
        f"{core}1": (NFET, ["xdut.xcore.d_p", "xdut.xcore.g_p", "xdut.xcore.tail", "0"]),
        f"{core}2": (NFET, ["xdut.xcore.tail", "xdut.xcore.g_n", "xdut.xcore.d_n", "0"]),
        f"{core}3": (NFET, ["xdut.out_n", block("xquad", "lg_p"), "xdut.xcore.d_n", "xdut.pw_p"]),
        f"{core}4": (NFET, ["xdut.xcore.d_p", block("xquad", "lg_n"), "xdut.out_n", "xdut.pw_n"]),
        f"{core}5": (NFET, ["xdut.xcore.tail", "iref", "0", "0"]),
        f"{core}6": (PFET, ["xdut.xcore.d_p", block("xgm", "vbb"), "vdd", "vdd"]),
        f"{core}7": (PFET, [block("xgm", "vbb"), block("xgm", "vbb"), "vdd", "vdd"]),
        f"{core}8": (RES, ["xdut.xcore.vg", "xdut.xcore.g_p", "0"]),
        f"{core}9": (RES, ["xdut.xcore.vlob", block("xquad", "lg_p"), "0"]),
        f"{core}10": (NFET, [block("xbd_p", "o1"), block("xbd_p", "gn1"), "0", "0"]),
        f"{core}11": (RES, ["xdut.pw_p", "xdut.xcore.d_p", "0"]),
        f"{core}12": (NFET, ["xdut.xcore.tail", "xdut.xcore.tail", "xdut.xcore.tail", "0"]),
        f"{core}13": (NFET, [block("xgm", "xrep"), "xdut.xcore.vg", "0", "0"]),
        f"{core}14": (RES, ["vdd", "xdut.xcore.d_n", "0"]),
        f"{core}15": (NFET, ["xdut.xcore.d_p", "lo_p", "0", "0"]),
        f"{core}16": (PFET, ["xdut.xcore.vbl", "xdut.xcore.vbl", "vdd", "vdd"]),
        f"{core}17": (RES, ["xdut.xcore.s_p", "xdut.xcore.tail", "0"]),
        f"{core}18": (NFET, [block("xgm", "bz"), "xdut.xcore.g_p", "0", "0"]),
    }


EXPECTED = {"1": "pair", "2": "pair", "3": "switch", "4": "switch", "5": "tail", "6": "bleeders",
            "7": "tail", "8": "gatebias", "9": "other", "10": "wells", "11": "wells", "12": "other", "13": "tail",
            "14": "bleeders", "16": "tail", "17": "pair", "18": "tail"}

OUTSIDE = {
    "xdut.xifbuf.xrl_p": (RES, ["vdd", "xdut.out_p", "0"]),
    "xdut.xifbuf.xmf_p": (NFET, ["vdd", "xdut.out_p", "if_p", "if_p"]),
    "xdut.xifbuf.xdpw_p.d1": ("d", ["if_p", "xdut.xifbuf.dnw_p"]),
    "xdut.xwells.xdpw_p.d1": ("d", ["xdut.pw_p", "xdut.xwells.dnw_p"]),
    "xdut.xenvdet.xcref": ("sky130_fd_pr__cap_mim_m3_1", ["ith", "0"]),
}


def test_devices_are_classed_by_nets_on_schematic_and_extracted_core(core_sp):
    schematic = {path: entry for path, entry in core_devices("xdut.xcore.xdev", lambda b, n: f"xdut.xcore.{b}.{n}").items()}
    extracted = {path: entry for path, entry in core_devices("xdut.xcore.x", lambda b, n: f"xdut.xcore.{b}_{n}").items()}
    for devices, prefix in ((schematic, "xdut.xcore.xdev"), (extracted, "xdut.xcore.x")):
        classify = Classifier({**devices, **OUTSIDE}, ABOVE, core_sp)
        for suffix, wanted in EXPECTED.items():
            assert classify.device_class(prefix + suffix) == wanted, prefix + suffix
        with pytest.raises(ModelError, match="cannot classify"):
            classify.device_class(prefix + "15")
        assert classify.source_class(prefix + "3", "msky130_fd_pr__nfet_01v8.1overf") == "switch_flicker"
        assert classify.source_class(prefix + "3", "msky130_fd_pr__nfet_01v8.id") == "switch_white"
        assert [classify.device_class(path) for path in OUTSIDE] == ["loads", "loads", "loads", "wells", "other"]
        assert classify.source_class("rsec_p") == "lsection" and classify.source_class("rrf_n") == "source"
        assert classify.source_class("rif_p") == "other"


def test_unnamed_chain_nets_take_their_ends_and_a_stray_device_fails(core_sp):
    devices = {
        "xdut.xcore.x0": (RES + "_0p35", ["xdut.pw_p", "xdut.xcore.net_1_2", "0"]),
        "xdut.xcore.x1": (RES + "_0p35", ["xdut.xcore.net_1_2", "xdut.xcore.net_3_4", "0"]),
        "xdut.xcore.x2": (RES + "_0p35", ["0", "xdut.xcore.net_3_4", "0"]),
    }
    classify = Classifier(devices, ABOVE, core_sp)
    assert classify.device_class("xdut.xcore.x1") == "wells"
    assert classify.device_class("xdut.xcore.x2") == "wells"
    stray = {**devices, "xdut.xcore.x5": (NFET, ["vdd", "lo_p", "0", "0"])}
    with pytest.raises(ModelError, match="cannot classify xdut.xcore.x5"):
        Classifier(stray, ABOVE, core_sp).device_class("xdut.xcore.x5")
    # a core device on the signal's nets is no replica
    loose = {**devices, "xdut.xcore.x7": (NFET, ["xdut.xcore.d_p", "xdut.xcore.d_n", "0", "0"])}
    with pytest.raises(ModelError, match="cannot classify xdut.xcore.x7"):
        Classifier(loose, ABOVE, core_sp).device_class("xdut.xcore.x7")
    lone = {**devices, "xdut.xcore.x6": (NFET, ["xdut.xcore.net_9_9", "vdd", "0", "0"])}
    with pytest.raises(ModelError, match="no name"):
        Classifier(lone, ABOVE, core_sp)


def test_switches_group_by_gate_and_drain(core_sp):
    devices = core_devices("xdut.xcore.x", lambda b, n: f"xdut.xcore.{b}_{n}")
    del devices["xdut.xcore.x15"]
    devices["xdut.xcore.x20"] = (NFET, ["xdut.out_p", "xdut.xcore.xquad_lg_p", "xdut.xcore.d_p", "xdut.pw_p"])
    devices["xdut.xcore.x21"] = (NFET, ["xdut.xcore.d_p", "xdut.xcore.xquad_lg_p", "xdut.out_p", "xdut.pw_p"])
    classify = Classifier(devices, ABOVE, core_sp)
    with pytest.raises(ModelError, match="not four"):
        bench.switch_groups(devices, classify)
    devices["xdut.xcore.x22"] = (NFET, ["xdut.out_p", "xdut.xcore.xquad_lg_n", "xdut.xcore.d_n", "xdut.pw_n"])
    classify = Classifier(devices, ABOVE, core_sp)
    groups = bench.switch_groups(devices, classify)
    assert groups == {"lgn_dn": ["xdut.xcore.x22"], "lgn_dp": ["xdut.xcore.x4"],
                      "lgp_dn": ["xdut.xcore.x3"], "lgp_dp": ["xdut.xcore.x20", "xdut.xcore.x21"]}


def test_shares_add_to_one_or_fail():
    parts = {"source": 1.0, "pair": 3.0, "switch_flicker": 4.0, "other": 0.0}
    found = eq.shares(parts, 8.0)
    assert found["switch_flicker"] == pytest.approx(0.5) and sum(found.values()) == pytest.approx(1.0)
    with pytest.raises(ModelError, match="add to"):
        eq.shares(parts, 9.0)
    with pytest.raises(ModelError, match="negative"):
        eq.shares({"source": 1.0, "pair": -0.5}, 0.5)


# ---------------------------------------------------------------------------
# Gate offset copy
# ---------------------------------------------------------------------------

GATE_CELLS = """
.subckt core d_p out_p lo vdd vss
xquad d_p out_p lo vdd vss quad
xquad2 d_p out_p lo vdd vss twice
xquad3 d_p out_p lo vdd vss twice
.ends
.subckt quad d_p out_p lo vdd vss
xm1 out_p lg d_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xm2 out_p lg d_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
xc lg lo sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends
.subckt twice d_p out_p lo vdd vss
xm1 out_p lo d_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15
.ends
"""

GATE_ABOVE = """
.subckt mixer a b lo vdd vss
xcore a b lo vdd vss core
.ends
"""


def test_gate_offset_copy_moves_only_the_chosen_gates():
    copy, names = gate_offset_copy(GATE_CELLS, GATE_ABOVE, {"one": ["xdut.xcore.xquad.xm1"]}, {"one": "dc 0 ac 0"})
    assert names == {"one": "v.xdut.xcore.xquad.vgo_one"}
    lines = copy.splitlines()
    assert "xm1 out_p lg_go_one d_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8" in lines
    assert "+ ad=5.8 as=7.25 pd=42.32 ps=52.9" in lines
    assert "xm2 out_p lg d_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8" in lines
    assert lines.index("vgo_one lg_go_one lg dc 0 ac 0") < lines.index(".ends", lines.index(".subckt quad d_p out_p lo vdd vss"))
    with pytest.raises(ModelError, match="instantiated once"):
        gate_offset_copy(GATE_CELLS, GATE_ABOVE, {"two": ["xdut.xcore.xquad2.xm1"]}, {"two": "dc 0"})
    with pytest.raises(ModelError, match="one gate net"):
        gate_offset_copy(GATE_CELLS, GATE_ABOVE, {"c": ["xdut.xcore.xquad.xm1", "xdut.xcore.xquad.xc"]}, {"c": "dc 0"})
    with pytest.raises(ModelError, match="no devices"):
        gate_offset_copy(GATE_CELLS, GATE_ABOVE, {"none": []}, {"none": "dc 0"})
