# ----------------------------------------------------------------------------
# fit.py  Model parameters from block runs, log readers
# ----------------------------------------------------------------------------
"""Frequencies are in Hz, times in s, slew rates in V/s and capacitances
in F."""

import math

import numpy

from readers.log import FALLBACK, STRICT, read_figures
from readers.table import read_columns as read_table_columns
from sizing.measure import MeasureError, slew_rate
from sizing.roots import bisect

# band of the pole fit, as fractions of the unity-gain frequency
BAND_LOW = 1 / 30
BAND_HIGH = 1.0

# Highest second pole, as a multiple of the unity-gain frequency. A response
# with less than 90 degrees of lag at unity gain leaves p2 on this ceiling.
P2_CEILING = 100.0

# input capacitance is read near the gain-of-2 stage's loop crossover
CIN_AT = 1 / 3

# differential output levels between which the step's slope is taken
SLEW_LOW = 0.2
SLEW_HIGH = 0.6


class FitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# ngspice logs
# ----------------------------------------------------------------------------

def read_log(path, names):
    """Named figures of an ngspice log.

    The operating-point fallback is accepted, and a figure printed twice (by
    meas and by print) takes its last value. Raises LogError on a missing or
    empty log, on any other error or failure line, and on a figure that is
    absent, unparsable or not finite.
    """
    return read_figures(path, names, failure=STRICT, benign=FALLBACK, repeats=True)


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale (time or frequency) and is returned under
    "scale". Raises LogError as read_table does, with fewer than ten rows,
    and when the scale does not increase.
    """
    return read_table_columns(path, names, scale=True, least=10)


# ----------------------------------------------------------------------------
# Open-loop AC
# ----------------------------------------------------------------------------

def crossover(frequency, response):
    """Unity-gain frequency and the phase there, in degrees and unwrapped
    from the low-frequency end, both interpolated on a log scale."""
    magnitude = numpy.abs(response)
    if magnitude[0] <= 1.0:
        raise FitError("gain at the lowest frequency is not above 1")
    below = numpy.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise FitError("gain never falls below 1")
    index = below[0]

    log_frequency = numpy.log(frequency)
    log_magnitude = numpy.log(magnitude)
    fraction = log_magnitude[index - 1] / (log_magnitude[index - 1] - log_magnitude[index])
    log_unity = log_frequency[index - 1] + fraction * (log_frequency[index] - log_frequency[index - 1])
    phase = numpy.degrees(numpy.unwrap(numpy.angle(response)))
    return math.exp(log_unity), float(numpy.interp(log_unity, log_frequency, phase))


def poles_from_crossover(gain, unity, phase):
    """Poles p1 < p2 of gain / ((1 + s/p1)(1 + s/p2)) that give exactly the
    unity-gain frequency and the phase there (degrees, between -180 and -90).

    With x = unity/p1 and y = unity/p2 and a lag theta = -phase, the two
    conditions reduce to x + y = gain sin(theta) and x y = 1 - gain cos(theta).
    """
    theta = math.radians(-phase)
    if not 0.0 < theta < math.pi:
        raise FitError(f"phase {phase:.2f} deg at the unity-gain frequency is outside -180 to 0")
    total = gain * math.sin(theta)
    product = 1.0 - gain * math.cos(theta)
    if product <= 0.0:
        raise FitError(f"phase {phase:.2f} deg at the unity-gain frequency leaves no second pole")
    discriminant = total * total - 4.0 * product
    if discriminant <= 0.0:
        raise FitError("no two real poles give this gain, unity-gain frequency and phase")
    larger = (total + math.sqrt(discriminant)) / 2.0
    return unity / larger, unity * larger / product


def two_pole(frequency, gain, first, second):
    s = 1j * numpy.asarray(frequency, dtype=float)
    return gain / ((1.0 + s / first) * (1.0 + s / second))


def fit_poles(frequency, response, gain, start, highest, iterations=50):
    """Poles (p1, p2) of the two-pole response that fit the measured one in
    log magnitude and phase over the band, by Gauss-Newton on log p from
    start, with p2 held at or below highest. Returns the poles and the rms
    residual (nepers and radians)."""
    frequency = numpy.asarray(frequency, dtype=float)
    logs = numpy.log(numpy.asarray(response, dtype=complex))
    logs.imag = numpy.unwrap(logs.imag)
    ceiling = math.log(highest)
    unknown = numpy.log(numpy.asarray(start, dtype=float))
    unknown[1] = min(unknown[1], ceiling)

    for _ in range(iterations):
        first, second = numpy.exp(unknown)
        s1, s2 = 1j * frequency / first, 1j * frequency / second
        residual = math.log(gain) - numpy.log(1.0 + s1) - numpy.log(1.0 + s2) - logs
        jacobian = numpy.stack([s1 / (1.0 + s1), s2 / (1.0 + s2)], axis=1)
        stacked = numpy.concatenate([jacobian.real, jacobian.imag])
        error = numpy.concatenate([residual.real, residual.imag])
        step = numpy.linalg.lstsq(stacked, -error, rcond=None)[0]

        # with p2 on its ceiling and pushing past it, move p1 alone
        if unknown[1] >= ceiling and step[1] > 0.0:
            step = numpy.array([numpy.linalg.lstsq(stacked[:, :1], -error, rcond=None)[0][0], 0.0])

        # limit a step to a factor of e, so a poor start cannot throw a pole far out
        step = numpy.clip(step, -1.0, 1.0)
        moved = unknown + step
        moved[1] = min(moved[1], ceiling)
        change = numpy.max(numpy.abs(moved - unknown))
        unknown = moved
        if change < 1e-9:
            break
    else:
        raise FitError(f"pole fit did not converge in {iterations} steps")

    first, second = sorted(numpy.exp(unknown))
    rms = float(numpy.sqrt(numpy.mean(error ** 2)))
    return (float(first), float(second)), rms


def fit_ac(frequency, response, input_admittance):
    """Model parameters from the open-loop AC: DC gain, both poles, the
    input capacitance per pin, and the measured crossover for reference."""
    frequency = numpy.asarray(frequency, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    if response[0].real <= 0.0:
        raise FitError(f"gain at {frequency[0]:.3g} Hz is {response[0]:.4g}, not positive")
    gain = float(numpy.abs(response[0]))
    unity, phase = crossover(frequency, response)
    highest = P2_CEILING * unity
    try:
        start = poles_from_crossover(gain, unity, phase)
    except FitError:
        if not -90.0 <= phase < 0.0:
            raise
        start = (unity / gain, highest)

    band = (frequency >= BAND_LOW * unity) & (frequency <= BAND_HIGH * unity)
    if numpy.count_nonzero(band) < 8:
        raise FitError(f"{numpy.count_nonzero(band)} AC points in the fit band")
    (first, second), rms = fit_poles(frequency[band], response[band], gain, start, highest)

    capacitance = numpy.asarray(input_admittance, dtype=float) / (2 * math.pi * frequency)
    cin = float(numpy.interp(math.log(CIN_AT * unity), numpy.log(frequency), capacitance))
    if cin < 0.0:
        raise FitError(f"negative input capacitance {cin:.3g} F")
    return {"gain": gain, "fp1": first, "fp2": second, "cin": cin,
            "unity": unity, "phase_margin": 180.0 + phase, "residual": rms}


# ----------------------------------------------------------------------------
# Open-loop step
# ----------------------------------------------------------------------------

def step_slope(time, vod, low=SLEW_LOW, high=SLEW_HIGH):
    """Mean slope of the differential output between two levels of a rising
    step that starts below both. A falling or short step raises FitError."""
    try:
        return slew_rate(time, vod, float(numpy.asarray(time)[0]), low, high)
    except MeasureError as error:
        raise FitError(str(error)) from None


def slew_parameter(slope, vid, gain, fp1):
    """Slew rate of the model's tanh stage that gives the measured slope at
    a held input vid: slope = slew tanh(2 pi gain fp1 vid / slew)."""
    if slope <= 0.0 or vid <= 0.0:
        raise FitError(f"slope {slope:.4g} V/s and input {vid:.4g} V must both be positive")
    drive = 2 * math.pi * gain * fp1 * vid
    if drive <= slope:
        raise FitError(f"the model's small-signal drive {drive:.4g} V/s cannot reach the slope {slope:.4g} V/s")

    # slew tanh(drive/slew) rises with slew towards drive
    highest = slope * 1e3
    slew = bisect(lambda rate: rate * math.tanh(drive / rate), slope, slope, highest, steps=200)
    if slew >= highest * (1 - 1e-9):
        raise FitError(f"no slew rate up to {highest:.4g} V/s gives the slope {slope:.4g} V/s")
    return slew


# ----------------------------------------------------------------------------
# Settling comparison
# ----------------------------------------------------------------------------

def settle_error_pct(model, transistor):
    if not transistor > 0.0 or not model > 0.0:
        raise FitError(f"settling times must be positive, got model {model} and transistors {transistor}")
    return abs(model - transistor) / transistor * 100.0
