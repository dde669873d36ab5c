# ----------------------------------------------------------------------------
# measure.py  slew rate and gm/Id table
# ----------------------------------------------------------------------------
import numpy



class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Slew rate
# ----------------------------------------------------------------------------

def rising_crossing(time, value, level, after):
    """Time at which value first rises through level at or after the given
    time, interpolated between samples. None if it never does."""
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        below, above = value[index - 1], value[index]
        if below < level <= above:
            fraction = (level - below) / (above - below)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def slew_rate(time, value, start, low, high):
    """Mean slope of a rising step between the levels low and high, in units
    of value per unit of time.

    The waveform must sit below low at start and rise through both levels
    after it. A falling or incomplete step raises MeasureError.
    """
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if not low < high:
        raise MeasureError(f"levels must rise, got {low} and {high}")
    if numpy.any(numpy.diff(time) <= 0.0):
        raise MeasureError("time must increase")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start} outside the waveform")

    initial = numpy.interp(start, time, value)
    if initial >= low:
        raise MeasureError(f"waveform at {initial:.4g} at the step, not below {low}")

    first = rising_crossing(time, value, low, start)
    if first is None:
        raise MeasureError(f"waveform never rises through {low}")
    second = rising_crossing(time, value, high, first)
    if second is None:
        raise MeasureError(f"waveform never rises through {high}")
    return (high - low) / (second - first)


# ----------------------------------------------------------------------------
# gm/Id table
# ----------------------------------------------------------------------------

def efficiency(gate_drive, current):
    """gm/Id against drain current from a gate sweep.

    gate_drive is VGS for NMOS or VSG for PMOS, so the current rises with it.
    Returns (current, gm/Id), ascending in current, over the points where
    the current rises strictly.
    """
    gate_drive = numpy.asarray(gate_drive, dtype=float)
    current = numpy.asarray(current, dtype=float)
    order = numpy.argsort(gate_drive)
    gate_drive, current = gate_drive[order], current[order]

    keep = current > 0.0
    gate_drive, current = gate_drive[keep], current[keep]
    if len(current) < 3 or numpy.any(numpy.diff(current) <= 0.0):
        raise MeasureError("drain current must be positive and rise with the gate drive")

    ratio = numpy.gradient(numpy.log(current), gate_drive)
    return current, ratio
