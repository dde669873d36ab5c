# ----------------------------------------------------------------------------
# test_model_fit.py  model fit and log readers
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy
import pytest

from model import agree, fit
from readers.log import LogError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# model_ac_two_pole.dat holds gain / ((1 + s/p1)(1 + s/p2)) with these values
# and an input admittance of 2 pi f Cin, 20 points a decade from 1 Hz
GAIN, P1, P2, CIN = 3000.0, 30e3, 400e6, 50e-15

# model_step_ramp.dat rises at 50 V/us from 5 ns with 0.4 V held at the input
RAMP_SLOPE, RAMP_VID = 50e6, 0.4


def two_pole_case():
    columns = fit.read_columns(CASES / "model_ac_two_pole.dat", ["gain_re", "gain_im", "input_im"])
    return columns["scale"], columns["gain_re"] + 1j * columns["gain_im"], columns["input_im"]


# ----------------------------------------------------------------------------
# Open-loop AC
# ----------------------------------------------------------------------------

def test_two_pole_response_gives_its_poles_back():
    frequency, response, admittance = two_pole_case()
    parameters = fit.fit_ac(frequency, response, admittance)
    assert parameters["gain"] == pytest.approx(GAIN, rel=1e-4)
    assert parameters["fp1"] == pytest.approx(P1, rel=1e-3)
    assert parameters["fp2"] == pytest.approx(P2, rel=1e-3)
    assert parameters["cin"] / CIN == pytest.approx(1.0, rel=1e-3)
    assert parameters["residual"] < 1e-6


def test_crossover_of_the_two_pole_case():
    frequency, response, _ = two_pole_case()
    unity, phase = fit.crossover(frequency, response)
    exact = abs(fit.two_pole(unity, GAIN, P1, P2))
    assert exact == pytest.approx(1.0, rel=2e-3)
    assert phase == pytest.approx(-90.0 - math.degrees(math.atan(unity / P2)), abs=0.05)


@pytest.mark.parametrize("first, second", [(30e3, 400e6), (2e3, 60e6), (50e3, 2e9)])
def test_poles_from_crossover_are_exact(first, second):
    gain = 5000.0
    low, high = first, 100 * second
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(fit.two_pole(middle, gain, first, second)) > 1.0:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    phase = math.degrees(numpy.angle(fit.two_pole(unity, gain, first, second)))
    assert fit.poles_from_crossover(gain, unity, phase) == pytest.approx((first, second), rel=1e-6)


def test_poles_come_back_in_order_from_a_swapped_start():
    frequency, response, _ = two_pole_case()
    band = (frequency > 3e6) & (frequency < 90e6)
    (first, second), _ = fit.fit_poles(frequency[band], response[band], GAIN, (P2 * 0.5, P1 * 3.0), 1e12)
    assert first == pytest.approx(P1, rel=1e-6)
    assert second == pytest.approx(P2, rel=1e-6)


def test_phase_lead_leaves_the_second_pole_on_its_ceiling():
    frequency = 10 ** numpy.arange(0, 10.0001, 0.05)
    zero = 20e6
    response = fit.two_pole(frequency, GAIN, P1, P2) * (1 + 1j * frequency / zero)
    parameters = fit.fit_ac(frequency, response, 2 * math.pi * frequency * CIN)
    assert parameters["phase_margin"] > 90.0
    assert parameters["fp2"] == pytest.approx(fit.P2_CEILING * parameters["unity"], rel=1e-9)


def test_swapped_sign_fails():
    frequency, response, admittance = two_pole_case()
    with pytest.raises(fit.FitError, match="not positive"):
        fit.fit_ac(frequency, -response, admittance)


def test_conjugate_response_fails():
    frequency, response, admittance = two_pole_case()
    with pytest.raises(fit.FitError, match="outside"):
        fit.fit_ac(frequency, numpy.conj(response), admittance)


def test_response_without_crossover_fails():
    frequency, response, admittance = two_pole_case()
    low = frequency < 1e6
    with pytest.raises(fit.FitError, match="never falls below 1"):
        fit.fit_ac(frequency[low], response[low], admittance[low])


# ----------------------------------------------------------------------------
# Open-loop step
# ----------------------------------------------------------------------------

def test_ramp_slope():
    columns = fit.read_columns(CASES / "model_step_ramp.dat", ["vod", "vid"])
    assert fit.step_slope(columns["scale"], columns["vod"]) == pytest.approx(RAMP_SLOPE, rel=1e-6)


def test_falling_ramp_fails():
    columns = fit.read_columns(CASES / "model_step_ramp.dat", ["vod", "vid"])
    with pytest.raises(fit.FitError, match="never rises"):
        fit.step_slope(columns["scale"], -columns["vod"])


@pytest.mark.parametrize("slew", [60e6, 200e6])
def test_slew_parameter_undoes_the_tanh(slew):
    gain, first = 1000.0, 100e3
    drive = 2 * math.pi * gain * first * RAMP_VID
    slope = slew * math.tanh(drive / slew)
    assert fit.slew_parameter(slope, RAMP_VID, gain, first) == pytest.approx(slew, rel=1e-6)


def test_slope_beyond_the_small_signal_drive_fails():
    with pytest.raises(fit.FitError, match="cannot reach"):
        fit.slew_parameter(300e6, RAMP_VID, 1000.0, 100e3)


def test_settle_error_in_both_orders():
    assert fit.settle_error_pct(55.0, 50.0) == pytest.approx(10.0)
    assert fit.settle_error_pct(45.0, 50.0) == pytest.approx(10.0)
    assert fit.settle_error_pct(50.0, 45.0) == pytest.approx(100.0 / 9.0)
    with pytest.raises(fit.FitError):
        fit.settle_error_pct(50.0, 0.0)


# ----------------------------------------------------------------------------
# Logs and waveform files
# ----------------------------------------------------------------------------

def test_settle_log():
    figures = fit.read_log(CASES / "model_settle.log", ["settle_ns", "vod_final"])
    assert figures == {"settle_ns": pytest.approx(32.0994), "vod_final": pytest.approx(0.4996066)}


def test_operating_point_fallback_notes_are_not_failures():
    assert fit.read_log(CASES / "model_block_fallback.log", []) == {}


def test_missing_log_fails():
    with pytest.raises(LogError, match="missing"):
        fit.read_log(CASES / "model_absent.log", ["settle_ns"])


def test_garbled_log_fails():
    with pytest.raises(LogError, match="not a number"):
        fit.read_log(CASES / "model_settle_garbled.log", ["settle_ns"])


def test_log_with_error_fails():
    with pytest.raises(LogError, match="ngspice reports"):
        fit.read_log(CASES / "model_settle_error.log", ["settle_ns"])


def test_truncated_log_fails():
    with pytest.raises(LogError, match="figures missing"):
        fit.read_log(CASES / "model_settle_truncated.log", ["settle_ns"])


def test_missing_waveform_fails():
    with pytest.raises(LogError, match="missing"):
        fit.read_columns(CASES / "model_absent.dat", ["vod", "vid"])


def test_garbled_waveform_fails():
    with pytest.raises(LogError, match="not a number"):
        fit.read_columns(CASES / "model_ac_garbled.dat", ["gain_re", "gain_im", "input_im"])


def test_waveform_with_other_columns_fails():
    with pytest.raises(LogError, match="columns"):
        fit.read_columns(CASES / "model_ac_header.dat", ["gain_re", "gain_im", "input_im"])


# ----------------------------------------------------------------------------
# Decks and model card
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ["fast", "slow"])
def test_model_stands_where_the_ip_stands(mode):
    dut = ["* model in place"]
    text = agree.expand(agree.SETTLE[mode], dut, top=True)
    assert "* model in place" in text
    assert "pigota.spice" not in text
    assert re.search(r"(?m)^XDUT .* pigota\s*$", text)
    assert not re.search(r"(?im)^\.(include|end)\b", text)


def test_model_card_names_are_parameters_of_the_model():
    declared = set(re.findall(r"parameter real (\w+)", (ROOT / "model" / "pigota.va").read_text()))
    values = {"gain": 1.0, "fp1": 1.0, "fp2": 1.0, "slew": 1.0, "cin": 1.0}
    card = agree.model_card(values, values)
    named = set(re.findall(r"^\+ (\w+)=", card, re.M))
    assert len(named) == 10
    assert named <= declared


@pytest.mark.parametrize("name", ["gain", "fp1", "fp2", "slew", "cin"])
def test_model_card_without_a_parameter_fails(name):
    values = {"gain": 4000.0, "fp1": 3e4, "fp2": 3e8, "slew": 1e8, "cin": 5e-14}
    del values[name]
    with pytest.raises(fit.FitError, match=f"{name}_slow is missing"):
        agree.model_card(dict(values, **{name: 1.0}), values)


@pytest.mark.parametrize("value", ["12", "abc", None, float("nan"), float("inf"), -1.0, True])
def test_model_card_with_a_value_that_is_no_number_fails(value):
    values = {"gain": 4000.0, "fp1": 3e4, "fp2": 3e8, "slew": 1e8, "cin": 5e-14}
    with pytest.raises(fit.FitError, match="fp2_fast = .* is not a valid number"):
        agree.model_card(dict(values, fp2=value), values)


# ----------------------------------------------------------------------------
# Mode sweep
# ----------------------------------------------------------------------------

SLOW = {"gain": 5800.0, "fp1": 2.5e3, "fp2": 5.8e7, "slew": 9.5e6}
FAST = {"gain": 4300.0, "fp1": 3.2e4, "fp2": 3.4e8, "slew": 1.2e8}


def blended(share):
    return {name: SLOW[name] * (FAST[name] / SLOW[name]) ** share for name in SLOW}


def sweep(shares):
    return [(share, blended(share)) for share in shares]


def test_geometric_blend_up_and_back_is_monotonic():
    assert agree.sweep_misses(sweep(agree.SWEEP)) == []


def test_turn_back_is_caught_in_both_directions():
    points = sweep(agree.SWEEP)
    up = points[4][1]
    # the gain falls from slow to fast, so a step back up is a miss
    points[4] = (points[4][0], dict(up, gain=points[2][1]["gain"]))
    misses = agree.sweep_misses(points)
    assert any(miss.startswith("gain from mode 0.3 to 0.4") for miss in misses)

    points = sweep(agree.SWEEP)
    points[15] = (points[15][0], dict(points[15][1], slew=points[13][1]["slew"]))
    misses = agree.sweep_misses(points)
    assert any(miss.startswith("slew from mode 0.6 to 0.5") for miss in misses)


def test_value_beyond_the_ends_is_caught():
    points = sweep(agree.SWEEP)
    points[5] = (points[5][0], dict(points[5][1], fp2=2 * FAST["fp2"]))
    misses = agree.sweep_misses(points)
    assert any(miss.startswith("fp2 at mode 0.5:") for miss in misses)


def test_sweep_without_an_end_fails():
    with pytest.raises(fit.FitError, match="modes 0 and 1"):
        agree.sweep_misses(sweep([0.1, 0.5, 0.9]))


def test_end_deviation_in_both_directions():
    points = sweep(agree.SWEEP)
    assert agree.end_deviation(points, FAST, SLOW) == pytest.approx(0.0, abs=1e-9)
    assert agree.end_deviation(points, dict(FAST, slew=FAST["slew"] / 1.1), SLOW) == pytest.approx(10.0)
    assert agree.end_deviation(points, FAST, dict(SLOW, gain=SLOW["gain"] * 2)) == pytest.approx(50.0)
