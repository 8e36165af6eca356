# ----------------------------------------------------------------------
# measure.py    Measurements of the model's block runs
# ----------------------------------------------------------------------
import math
import re

import numpy


class MeasureError(Exception):
    pass


FIGURE = re.compile(r"^\s*(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def parse_figures(text):
    """Every 'name = number' line of a log, the last value of a name winning."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{where} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise MeasureError(f"{where} printed {', '.join(bad)} that is not a number")
    return [figures[name] for name in names]


def read_table(path, columns):
    """Rows of a wrdata file with exactly this many columns."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise MeasureError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"{columns} columns expected")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    return data


# ----------------------------------------------------------------------
# Frequency responses
# ----------------------------------------------------------------------
def response_at(frequency, response, at_hz):
    """Complex response at one frequency, interpolated in log frequency
    on magnitude in dB and on phase."""
    frequency = numpy.asarray(frequency, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasureError(f"{at_hz} Hz lies outside the sweep")
    log_f = numpy.log10(frequency)
    magnitude = numpy.interp(math.log10(at_hz), log_f, 20 * numpy.log10(numpy.abs(response)))
    phase = numpy.interp(math.log10(at_hz), log_f, numpy.unwrap(numpy.angle(response)))
    return 10 ** (magnitude / 20) * complex(math.cos(phase), math.sin(phase))


def band_edges(frequency, response, centre_hz=1e3):
    """Lower and upper -3 dB frequencies around the response at centre_hz."""
    frequency = numpy.asarray(frequency, dtype=float)
    level = 20 * numpy.log10(numpy.abs(numpy.asarray(response, dtype=complex)))
    edge = 20 * math.log10(abs(response_at(frequency, response, centre_hz))) - 3
    centre = numpy.searchsorted(frequency, centre_hz)
    log_f = numpy.log10(frequency)

    below = numpy.nonzero(level[:centre] < edge)[0]
    above = numpy.nonzero(level[centre:] < edge)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError("a band edge lies outside the sweep")
    low = below[-1]
    high = centre + above[0]
    if level[low + 1] < edge or level[high - 1] < edge:
        raise MeasureError("the response does not cross its -3 dB level cleanly")
    low_hz = 10 ** numpy.interp(edge, [level[low], level[low + 1]], [log_f[low], log_f[low + 1]])
    high_hz = 10 ** numpy.interp(-edge, [-level[high - 1], -level[high]], [log_f[high - 1], log_f[high]])
    return float(low_hz), float(high_hz)


def upper_edge(frequency, response, reference_hz):
    """-3 dB frequency of a low-pass response, against its level at reference_hz."""
    frequency = numpy.asarray(frequency, dtype=float)
    level = 20 * numpy.log10(numpy.abs(numpy.asarray(response, dtype=complex)))
    edge = 20 * math.log10(abs(response_at(frequency, response, reference_hz))) - 3
    start = numpy.searchsorted(frequency, reference_hz)
    above = numpy.nonzero(level[start:] < edge)[0]
    if len(above) == 0:
        raise MeasureError("the upper band edge lies outside the sweep")
    high = start + above[0]
    log_f = numpy.log10(frequency)
    return float(10 ** numpy.interp(-edge, [-level[high - 1], -level[high]],
                                    [log_f[high - 1], log_f[high]]))


def loop_gain(tv, ireturn):
    """Middlebrook's loop gain from the voltage ratio and the returned
    current of a double injection, as benches/include/margin.ngs has it."""
    iforward = ireturn + 1
    return -(tv * ireturn + iforward) / (tv * iforward - ireturn + 2 * iforward)


# ----------------------------------------------------------------------
# Static transfers
# ----------------------------------------------------------------------
def fit_transfer(volts_in, volts_out):
    """Fit out = y0 + c1 (x + a2 x^2 + a3 x^3 + a5 x^5), returning the
    slope c1 and the normalised a2, a3 and a5."""
    x = numpy.asarray(volts_in, dtype=float)
    y = numpy.asarray(volts_out, dtype=float)
    if len(x) < 8 or len(x) != len(y):
        raise MeasureError("a transfer needs at least 8 points of input and output")
    basis = numpy.column_stack([numpy.ones_like(x), x, x ** 2, x ** 3, x ** 5])
    coefficients, *_ = numpy.linalg.lstsq(basis, y, rcond=None)
    slope = coefficients[1]
    if slope == 0:
        raise MeasureError("the transfer has no slope")
    return float(slope), float(coefficients[2] / slope), float(coefficients[3] / slope), \
        float(coefficients[4] / slope)


def integrator_noise(density, seconds):
    """rms of white noise of this density, in V/sqrt(Hz), integrated for
    the given time, whose noise bandwidth is 1/(2 T)."""
    if not (density > 0 and seconds > 0 and math.isfinite(density) and math.isfinite(seconds)):
        raise MeasureError(f"an integrator needs a positive density and time, not {density} and {seconds}")
    return density * math.sqrt(1.0 / (2.0 * seconds))


def fit_chain(volts, amperes):
    """Fit i = g1 v + g3 v^3 to a pseudo-resistor chain, returning the
    small-signal resistance 1/g1 and the ratio g3/g1 in 1/V^2."""
    v = numpy.asarray(volts, dtype=float)
    i = numpy.asarray(amperes, dtype=float)
    if len(v) < 5 or len(v) != len(i):
        raise MeasureError("a chain sweep needs at least 5 points")
    basis = numpy.column_stack([numpy.ones_like(v), v, v ** 3])
    coefficients, *_ = numpy.linalg.lstsq(basis, i, rcond=None)
    if coefficients[1] <= 0:
        raise MeasureError("the chain has no positive conductance")
    return float(1 / coefficients[1]), float(coefficients[2] / coefficients[1])


def static_thd_db(square, cube, fifth, amplitude, points=256, harmonics=9):
    """THD of x + a2 x^2 + a3 x^3 + a5 x^5 driven by a sine of this amplitude."""
    phase = 2 * math.pi * numpy.arange(points) / points
    x = amplitude * numpy.sin(phase)
    return thd_db(x + square * x ** 2 + cube * x ** 3 + fifth * x ** 5, 1.0, 1.0 / points, harmonics)


def linear_level(gain, square, cube, fifth, limit_db=-40.0, ceiling_vpp=1.0):
    """Largest output in Vpp, up to ceiling_vpp, at which the static
    transfer keeps THD at or below limit_db."""
    if gain <= 0:
        raise MeasureError("the gain must be positive")
    low, high = 0.0, ceiling_vpp
    if static_thd_db(square, cube, fifth, ceiling_vpp / 2 / gain) <= limit_db:
        return ceiling_vpp
    for _ in range(40):
        middle = (low + high) / 2
        if static_thd_db(square, cube, fifth, middle / 2 / gain) <= limit_db:
            low = middle
        else:
            high = middle
    return low


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------
def harmonic_amplitudes(samples, step_s, frequency_hz, harmonics):
    """Amplitude of the fundamental and its harmonics over the last whole
    number of periods of a uniformly sampled waveform."""
    samples = numpy.asarray(samples, dtype=float)
    per_period = 1.0 / (frequency_hz * step_s)
    periods = int(len(samples) / per_period)
    if periods < 1 or per_period < 2 * (harmonics + 1):
        raise MeasureError("the waveform holds too few samples for its frequency")
    count = int(round(periods * per_period))
    tail = samples[-count:]
    time = numpy.arange(count) * step_s
    amplitudes = []
    for order in range(1, harmonics + 1):
        phasor = numpy.exp(-2j * math.pi * order * frequency_hz * time)
        amplitudes.append(2 * abs(numpy.dot(tail - tail.mean(), phasor)) / count)
    return amplitudes


def thd_db(samples, frequency_hz, step_s, harmonics=9):
    amplitudes = harmonic_amplitudes(samples, step_s, frequency_hz, harmonics)
    if amplitudes[0] == 0:
        raise MeasureError("the waveform has no fundamental")
    distortion = math.sqrt(sum(a * a for a in amplitudes[1:]))
    return 20 * math.log10(max(distortion, 1e-15) / amplitudes[0])


def gain_error_db(model_gain, transistor_gain):
    if model_gain <= 0 or transistor_gain <= 0:
        raise MeasureError("a gain must be positive")
    return abs(20 * math.log10(model_gain / transistor_gain))
