# ----------------------------------------------------------------------------
# test_size_measure.py  wrdata reader, slew rate and gm/Id tests
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy
import pytest

from readers.log import LogError
from readers.table import read_columns
from sizing.measure import MeasureError, efficiency, slew_rate

CASES = Path(__file__).resolve().parent / "cases"
COLUMNS = ["time", "vod"]


# ----------------------------------------------------------------------------
# Slew rate
# ----------------------------------------------------------------------------

# slew_step.dat, typed by hand: a -30 mV edge kick at 20.5 ns, then 0.11 V/ns
# from 0 V at 21 ns, so 0.2 V is crossed at 22.818 ns and 0.5 V at 25.545 ns.
def test_slew_known_answer():
    wave = read_columns(CASES / "slew_step.dat", COLUMNS)
    assert slew_rate(wave["time"], wave["vod"], 20e-9, 0.2, 0.5) == pytest.approx(110e6, rel=1e-6)


def test_slew_time_scale():
    wave = read_columns(CASES / "slew_step.dat", COLUMNS)
    assert slew_rate(2.0 * wave["time"], wave["vod"], 40e-9, 0.2, 0.5) == pytest.approx(55e6, rel=1e-6)


def test_slew_falling_step_fails():
    wave = read_columns(CASES / "slew_step.dat", COLUMNS)
    with pytest.raises(MeasureError):
        slew_rate(wave["time"], -wave["vod"], 20e-9, 0.2, 0.5)
    with pytest.raises(MeasureError):
        slew_rate(wave["time"], -wave["vod"], 20e-9, -0.5, -0.2)


@pytest.mark.parametrize("start, low, high", [
    (26e-9, 0.2, 0.5),     # already above low at the step
    (20e-9, 0.5, 0.2),     # levels reversed
    (20e-9, 0.2, 1.5),     # never reaches high
    (60e-9, 0.2, 0.5),     # step after the waveform
])
def test_slew_bad_window_fails(start, low, high):
    wave = read_columns(CASES / "slew_step.dat", COLUMNS)
    with pytest.raises(MeasureError):
        slew_rate(wave["time"], wave["vod"], start, low, high)


def test_slew_ramp_with_settling_tail():
    time = numpy.linspace(0.0, 60e-9, 6001)
    ramp = numpy.clip((time - 20e-9) * 110e6, 0.0, None)
    value = numpy.where(ramp < 0.7, ramp, 1.0 - 0.3 * numpy.exp(-(ramp - 0.7) / 0.3))
    assert slew_rate(time, value, 20e-9, 0.2, 0.5) == pytest.approx(110e6, rel=1e-3)


# ----------------------------------------------------------------------------
# wrdata reader
# ----------------------------------------------------------------------------

def test_reader_columns_exact():
    wave = read_columns(CASES / "slew_step.dat", COLUMNS)
    assert len(wave["time"]) == 13
    assert wave["time"][4] == pytest.approx(21e-9)
    assert wave["vod"][3] == pytest.approx(-0.03)


@pytest.mark.parametrize("name", ["slew_missing.dat", "slew_empty.dat", "slew_header.dat",
                                  "slew_columns.dat", "slew_garbled.dat", "slew_short.dat",
                                  "slew_nan.dat"])
def test_reader_bad_file_fails(name):
    with pytest.raises(LogError):
        read_columns(CASES / name, COLUMNS)


# ----------------------------------------------------------------------------
# gm/Id table
# ----------------------------------------------------------------------------

# Subthreshold law, n = 1.3 and UT = 25.85 mV: gm/Id = 1 / (n UT) = 29.76 /V.
def test_efficiency_exponential():
    drive = numpy.linspace(0.1, 0.4, 151)
    current, ratio = efficiency(drive, 1e-9 * numpy.exp(drive / (1.3 * 0.02585)))
    assert numpy.all(numpy.diff(current) > 0.0)
    assert ratio == pytest.approx(numpy.full(151, 29.76), rel=1e-3)


# Square law above VT = 0.4 V: gm/Id = 2 / (V - VT), 10 /V at 0.6 V.
def test_efficiency_square_law_either_order():
    drive = numpy.linspace(0.45, 0.9, 451)
    current = 1e-4 * (drive - 0.4) ** 2
    for order in (slice(None), slice(None, None, -1)):
        values, ratio = efficiency(drive[order], current[order])
        at = numpy.interp(math.log(1e-4 * 0.2 ** 2), numpy.log(values), ratio)
        assert at == pytest.approx(10.0, rel=1e-3)


def test_efficiency_wrong_sense_fails():
    drive = numpy.linspace(0.2, 1.0, 81)
    with pytest.raises(MeasureError):
        efficiency(drive, 1e-4 * numpy.exp(-drive / 0.05))
    with pytest.raises(MeasureError):
        efficiency(drive, -1e-4 * drive)
