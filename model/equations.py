# ---------------------------------------------------------------------------
# equations.py    Gain, intercept and noise equations of the mixer
# ---------------------------------------------------------------------------
"""The mixer's figures from the block runs, written as their equations.

Units: volts, amperes, seconds, hertz. A switching function s(t) is the
share of the pair's differential current that reaches the differential
output, so an ideal quad gives s = +1 and -1 on alternate half periods.
"""

import math

import numpy

BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    """A block run gave data that the model cannot use."""


# ---------------------------------------------------------------------------
# Switching function
# ---------------------------------------------------------------------------

def _periods(time, values, period):
    """Samples over whole periods, checked for a uniform step."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=complex if numpy.iscomplexobj(values) else float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 8:
        raise ModelError("a waveform needs at least 8 samples, as many times as values")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise ModelError("a waveform holds a value that is not finite")
    step = numpy.diff(time)
    if numpy.any(step <= 0) or numpy.ptp(step) > 1e-3 * step.mean():
        raise ModelError("a waveform must be sampled on a uniform rising time grid")
    span = len(time) * step.mean()
    cycles = span / period
    if cycles < 0.999 or abs(cycles - round(cycles)) > 1e-3:
        raise ModelError(f"a waveform spans {cycles:.4f} periods, not a whole number")
    return time, values


def fourier_coefficient(time, values, period, harmonic=1):
    """Complex coefficient (1/T) * integral of x(t) exp(-j k w t) over whole periods.

    For a square wave of +1 and -1 this is 2/pi at the fundamental: the
    ratio of the IF current to the RF current that the quad converts.
    """
    time, values = _periods(time, values, period)
    phase = 2 * math.pi * harmonic * time / period
    return complex(numpy.mean(values * numpy.exp(-1j * phase)))


def conversion_coefficient(time, switching, period):
    """c1, the magnitude of the switching function's fundamental coefficient."""
    return abs(fourier_coefficient(time, switching, period))


def mean_square(time, switching, period):
    """The average of s(t)^2 over whole periods: the folding of white noise."""
    time, values = _periods(time, switching, period)
    return float(numpy.mean(numpy.abs(values) ** 2))


def overlap_time(time, switching, period):
    """Linear-equivalent overlap: the time a straight edge at the crossing
    slope takes from -s_on to +s_on, averaged over every crossing.

    For a trapezoid of rise time tau this is tau exactly.
    """
    time, values = _periods(time, switching, period)
    values = numpy.real(values)
    level = 0.5 * (numpy.max(values) - numpy.min(values))
    if level <= 0:
        raise ModelError("the switching function does not switch")
    step = time[1] - time[0]
    looped = numpy.append(values, values[0])
    overlaps = []
    for index in range(len(values)):
        first, second = looped[index], looped[index + 1]
        if (first < 0 <= second) or (first >= 0 > second):
            slope = abs(second - first) / step
            overlaps.append(2 * level / slope)
    if not overlaps:
        raise ModelError("the switching function never crosses zero")
    return float(numpy.mean(overlaps))


def trapezoid_coefficient(overlap, period):
    """c1 of a trapezoidal switching function: the ideal 2/pi times the
    overlap loss sin(x)/x with x = pi tau/T."""
    x = math.pi * overlap / period
    return 2 / math.pi * (math.sin(x) / x if x else 1.0)


# ---------------------------------------------------------------------------
# Derivative terms and intercepts
# ---------------------------------------------------------------------------

def derivative_terms(inputs, outputs, degree=5):
    """Taylor terms (k1, k2, k3) of a swept transfer about its middle point.

    y - y0 = k1 x + k2 x^2 + k3 x^3 + ..., with x measured from the input at
    which the sweep is centred, from a least-squares polynomial.
    """
    inputs = numpy.asarray(inputs, dtype=float)
    outputs = numpy.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1 or len(inputs) < degree + 3:
        raise ModelError(f"a sweep needs at least {degree + 3} points, as many outputs as inputs")
    if not (numpy.all(numpy.isfinite(inputs)) and numpy.all(numpy.isfinite(outputs))):
        raise ModelError("a sweep holds a value that is not finite")
    centre = 0.5 * (inputs.max() + inputs.min())
    scale = 0.5 * (inputs.max() - inputs.min())
    if scale <= 0:
        raise ModelError("a sweep does not move its input")
    fit = numpy.polynomial.polynomial.polyfit((inputs - centre) / scale, outputs, degree)
    return tuple(fit[order] / scale ** order for order in (1, 2, 3))


def intercept_amplitude(k1, k3):
    """Input amplitude of the third-order intercept of y = k1 x + k3 x^3."""
    if k1 == 0:
        raise ModelError("a stage without gain has no intercept")
    if k3 == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(k1 / k3))


def cascade(stages):
    """Linear and third-order terms (K1, K3) of stages in series.

    Each stage is (k1, k3) in its own input's units. The third-order product
    of stage i is carried by the gain after it and driven by the cube of the
    gain before it; the products add with their signs.
    """
    total_k1, total_k3 = 1.0, 0.0
    for k1, k3 in stages:
        total_k3 = total_k3 * k1 + k3 * total_k1 ** 3
        total_k1 *= k1
    return total_k1, total_k3


# ---------------------------------------------------------------------------
# Running quad
# ---------------------------------------------------------------------------

def window_mean(time, values, start, stop, step):
    """Mean of a waveform on a uniform grid over start <= t < stop, which
    must hold the whole window's samples."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ModelError("a waveform needs as many times as values")
    chosen = (time >= start - step / 4) & (time < stop - step / 4)
    wanted = round((stop - start) / step)
    if wanted < 2 or abs(int(chosen.sum()) - wanted) > 1:
        raise ModelError(f"the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns holds {int(chosen.sum())} "
                         f"samples, not {wanted}")
    picked = values[chosen]
    if not numpy.all(numpy.isfinite(picked)):
        raise ModelError("a window holds a value that is not finite")
    return float(picked.mean())


def phase_coefficient(phases_deg, values, harmonic=1):
    """Complex C_m of zero-IF outputs y(phi) = sum over m of Re(C_m exp(j m phi))
    at RF phases spread evenly over one turn: (2/N) sum y_k exp(-j m phi_k).

    N phases separate the harmonics below N/2, so the first harmonic (the
    conversion and the IM3-making part of the third-order term) comes apart
    from the third (the third-order term through the LO's third harmonic,
    which makes no IM3 near the IF).
    """
    phases = numpy.radians(numpy.asarray(phases_deg, dtype=float))
    values = numpy.asarray(values, dtype=float)
    count = len(phases)
    if values.shape != phases.shape or count < 2 * harmonic + 2:
        raise ModelError(f"harmonic {harmonic} of the RF phase needs at least {2 * harmonic + 2} phases")
    spread = numpy.sort(numpy.mod(phases - phases[0], 2 * math.pi))
    if numpy.max(numpy.abs(spread - 2 * math.pi * numpy.arange(count) / count)) > 1e-6:
        raise ModelError("the RF phases must spread evenly over one turn")
    return complex(2 / count * numpy.sum(values * numpy.exp(-1j * harmonic * phases)))


def conversion_terms(amplitudes, coefficients):
    """(k1, k3) of a conversion whose first phase coefficient at each RF
    amplitude A is C(A) = k1 A + (3/4) k3 A^3 + ..., the memoryless stage
    y = k1 x + k3 x^3 that gives the same fundamental and IM3.

    Two amplitudes give k1 and k3; a third takes out the fifth-order term.
    Both come back complex, in the phase of the conversion.
    """
    amplitudes = numpy.asarray(amplitudes, dtype=float)
    coefficients = numpy.asarray(coefficients, dtype=complex)
    if amplitudes.shape != coefficients.shape or amplitudes.ndim != 1 or len(amplitudes) < 2:
        raise ModelError("a conversion's third-order term needs two or more RF amplitudes")
    if numpy.any(amplitudes <= 0) or len(set(amplitudes)) != len(amplitudes):
        raise ModelError("the RF amplitudes must be positive and distinct")
    if not numpy.all(numpy.isfinite(coefficients)):
        raise ModelError("a conversion coefficient is not finite")
    orders = min(len(amplitudes), 3)
    basis = numpy.array([amplitudes ** (2 * order) for order in range(orders)]).T
    fit, *_ = numpy.linalg.lstsq(basis.astype(complex), coefficients / amplitudes, rcond=None)
    if fit[0] == 0:
        raise ModelError("the running quad converts nothing")
    return complex(fit[0]), complex(4 / 3 * fit[1])


def relative_stage(k1, k3):
    """A stage with |k1| and k3 turned into k1's phase, so that the cascade
    adds the third-order products with their true relative sign."""
    if k1 == 0:
        raise ModelError("a stage without gain has no intercept")
    turn = abs(k1) / k1
    return abs(k1), complex(k3 * turn)


def odd_terms(inputs, outputs):
    """(g1, g3) of y = g1 x + g3 x^3 through odd samples (x, y): exact for
    two, least squares for more."""
    inputs = numpy.asarray(inputs, dtype=float)
    outputs = numpy.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1 or len(inputs) < 2:
        raise ModelError("a third-order term needs two or more steps, as many outputs as inputs")
    if numpy.any(inputs <= 0) or len(set(inputs)) != len(inputs):
        raise ModelError("the steps must be positive and distinct")
    if not numpy.all(numpy.isfinite(outputs)):
        raise ModelError("a step's output is not finite")
    basis = numpy.array([inputs, inputs ** 3]).T
    fit, *_ = numpy.linalg.lstsq(basis, outputs, rcond=None)
    return float(fit[0]), float(fit[1])


def inverse_terms(g1, g3):
    """(k1, k3) of x = f(y) from y = g1 x + g3 x^3: the transimpedance from a
    drawn current against an applied voltage."""
    if g1 == 0:
        raise ModelError("a stage without gain has no inverse")
    return 1 / g1, -g3 / g1 ** 4


def offset_transfer(plus, minus, step):
    """Transfer of a gate offset from the outputs at +step and -step."""
    if step <= 0:
        raise ModelError("a gate offset step must be positive")
    return (plus - minus) / (2 * step)


def scaled_flicker(psd, frozen, running):
    """A flicker PSD through frozen phases, rescaled to the running quad:
    times the squared ratio of the running transfer of its gate offset to
    the frozen-phase one."""
    if frozen == 0:
        raise ModelError("a frozen-phase gate offset transfer of zero cannot be rescaled")
    if psd < 0:
        raise ModelError("a flicker PSD must be non-negative")
    return psd * abs(running / frozen) ** 2


def available_dbm(emf_amplitude, source_ohm):
    """Available power of a source of this EMF amplitude, in dBm."""
    if emf_amplitude <= 0:
        raise ModelError("an available power needs a positive amplitude")
    watts = emf_amplitude ** 2 / (8 * source_ohm)
    return 10 * math.log10(watts / 1e-3)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def folded_white(contributions):
    """Output PSD of a white source over the frozen phases: the average of
    its per-phase output PSD, since every harmonic band folds to the IF."""
    values = numpy.asarray(contributions, dtype=float)
    if values.ndim != 1 or len(values) == 0 or numpy.any(values < 0) or not numpy.all(numpy.isfinite(values)):
        raise ModelError("white noise needs finite, non-negative PSDs at one or more phases")
    return float(values.mean())


def unfolded_flicker(contributions, signs):
    """Output PSD of a flicker source over the frozen phases: the square of
    its average transfer, since a slow source is seen only through the DC
    part of its time-varying transfer.

    contributions are the per-phase output PSDs |H|^2 S; signs carry the
    sign of H at each phase, which a PSD loses.
    """
    values = numpy.asarray(contributions, dtype=float)
    signs = numpy.asarray(signs, dtype=float)
    if values.shape != signs.shape or values.ndim != 1 or len(values) == 0:
        raise ModelError("flicker noise needs one sign for each phase")
    if numpy.any(values < 0) or not numpy.all(numpy.isfinite(values)) or not numpy.all(numpy.isin(signs, (-1.0, 1.0))):
        raise ModelError("flicker noise needs non-negative PSDs and signs of +1 or -1")
    return float(numpy.mean(signs * numpy.sqrt(values)) ** 2)


def source_psd(source_ohm, kelvin=290.0):
    """Open-circuit noise PSD of the source resistance, V^2/Hz."""
    return 4 * BOLTZMANN * kelvin * source_ohm


def noise_figure_db(total_psd, source_psd_at_output):
    """Noise figure from the output PSD of everything and of the source alone."""
    if source_psd_at_output <= 0 or total_psd < source_psd_at_output:
        raise ModelError("the source's own noise must be positive and part of the total")
    return 10 * math.log10(total_psd / source_psd_at_output)


def shares(parts, total):
    """{class: share} of the output noise; fails unless the parts add up to
    the total."""
    if total <= 0:
        raise ModelError("the output noise must be positive")
    if any(value < 0 or not math.isfinite(value) for value in parts.values()):
        raise ModelError("a noise class has a negative or infinite PSD")
    found = {name: value / total for name, value in parts.items()}
    if abs(sum(found.values()) - 1) > 1e-9:
        raise ModelError(f"the noise classes add to {sum(found.values()):.6f} of the output noise, not 1")
    return found


def flicker_corner(frequency, flicker_psd, white_psd):
    """Frequency at which a 1/f part equal to flicker_psd at frequency meets
    the white part."""
    if white_psd <= 0 or flicker_psd < 0:
        raise ModelError("a flicker corner needs a positive white floor")
    return frequency * flicker_psd / white_psd
