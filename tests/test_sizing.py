# ----------------------------------------------------------------------------
# test_sizing.py  sizing engine unit tests
# ----------------------------------------------------------------------------
import csv
import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from sizing import miller
from readers.log import LogError, parse_figures, read_figures
from sizing.retarget import _next_target, exponents, interpolate, retarget, worst

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = ["ugb_mhz", "slew_vus", "pm_deg"]


# ----------------------------------------------------------------------------
# Miller relations
# ----------------------------------------------------------------------------

# Hand values, CL = 2 pF, m = 12, phi = 60 deg. Eq. (1) gives
# 2 pF * (1 + 12 tan 60) / (12 (12 - tan 60)) = 0.35360 pF. With C1 = 0.15 pF
# the quadratic 5.6561 Cc^2 - 2.15p Cc - 0.3p^2 = 0 gives 0.48866 pF.
@pytest.mark.parametrize("c1, expected", [(0.0, 0.35360e-12), (0.15e-12, 0.48866e-12)])
def test_compensation_known_answer(c1, expected):
    assert miller.compensation(60.0, 12.0, 2e-12, c1) == pytest.approx(expected, rel=0.01)


# Hand values, Cc = 1 pF, CL = 2 pF, m = 10: omega0 / p2 is 0.2 without C1
# and (0.3 + 2.15) / 10 = 0.245 with C1 = 0.15 pF, omega0 / z is 0.1.
@pytest.mark.parametrize("c1, expected", [(0.0, 72.979), (0.15e-12, 70.523)])
def test_phase_margin_known_answer(c1, expected):
    assert miller.phase_margin(1e-12, 10.0, 2e-12, c1) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("c1", [0.0, 0.05e-12, 0.15e-12, 1e-12])
@pytest.mark.parametrize("phase, m", [(45.0, 3.0), (60.0, 10.0), (60.0, 12.0), (75.0, 5.0)])
def test_compensation_round_trip(phase, m, c1):
    cc = miller.compensation(phase, m, 2e-12, c1)
    assert miller.phase_margin(cc, m, 2e-12, c1) == pytest.approx(phase, abs=1e-9)


# Compared: Eq. (1) of the paper written out here against compensation() at
# C1 = 0 over a grid of m and phi. The two agree to rounding, so the C1 = 0
# case of the two-pole relation with the RHP zero is exactly Eq. (1).
@pytest.mark.parametrize("phase", [30.0, 45.0, 60.0, 70.0, 80.0])
@pytest.mark.parametrize("m", [6.0, 10.0, 12.0, 20.0])
def test_eq1_is_the_c1_free_case(phase, m):
    slope = math.tan(math.radians(phase))
    equation = 2e-12 * (1 + m * slope) / (m * (m - slope))
    assert miller.compensation(phase, m, 2e-12, 0.0) == pytest.approx(equation, rel=1e-12)


@pytest.mark.parametrize("phase, m", [(60.0, 1.7), (80.0, 5.0), (0.0, 10.0), (90.0, 10.0), (60.0, -1.0)])
def test_compensation_without_solution(phase, m):
    with pytest.raises(ValueError):
        miller.compensation(phase, m, 2e-12, 0.1e-12)


# Known answers of the compensation relation, hand values as above. Returns
# the cases that a given copy of the relations gets wrong.
def compensation_misses(module):
    cases = [((60.0, 12.0, 2e-12, 0.0), 0.35360e-12),
             ((60.0, 12.0, 2e-12, 0.15e-12), 0.48866e-12)]
    misses = []
    for arguments, expected in cases:
        cc = module.compensation(*arguments)
        if not math.isclose(cc, expected, rel_tol=0.01):
            misses.append((arguments, cc, expected))
        if not math.isclose(module.phase_margin(cc, *arguments[1:]), arguments[0], abs_tol=1e-6):
            misses.append((arguments, "round trip", arguments[0]))
    return misses


def load_copy(folder):
    spec = importlib.util.spec_from_file_location("miller_copy", folder / "sizing" / "miller.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_relations_pass_known_answers():
    assert compensation_misses(miller) == []


def test_misscaled_cc_relation_is_caught(tmp_path):
    root = Path(__file__).resolve().parent.parent
    shutil.copytree(root / "sizing", tmp_path / "sizing")
    patch = CASES / "miller_cc_misscaled.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    misses = compensation_misses(load_copy(tmp_path))
    values = [(cc, expected) for _, cc, expected in misses if cc != "round trip"]
    assert len(values) == 2 and len(misses) == 4
    assert all(cc == pytest.approx(2 * expected, rel=0.01) for cc, expected in values)


def test_device_ratios():
    omega0, slew, cc, load = 2 * math.pi * 50e6, 20e6, 0.5e-12, 2e-12
    assert miller.input_transconductance(omega0, cc) == pytest.approx(omega0 * 0.5e-12)
    assert miller.output_transconductance(10.0, omega0, cc) == pytest.approx(10 * omega0 * 0.5e-12)
    assert miller.tail_current(slew, cc) == pytest.approx(10e-6)
    assert miller.output_current(slew, cc, load) == pytest.approx(50e-6)
    assert miller.second_pole(1e-3, cc, load, 0.0) == pytest.approx(1e-3 / load)


# ----------------------------------------------------------------------------
# Interpolation basis
# ----------------------------------------------------------------------------

# Fig. 4 for p = 3, worked by hand: G = 0 gives 1, G = 1 gives t1, t2, t3,
# G = 2 gives t1^2, t1 t2, t2^2 (N3 = 0), t1 t3, t2 t3 (N3 = 1), t3^2.
def test_basis_order_first_ten():
    assert exponents(10, 3) == [
        (0, 0, 0),
        (1, 0, 0), (0, 1, 0), (0, 0, 1),
        (2, 0, 0), (1, 1, 0), (0, 2, 0), (1, 0, 1), (0, 1, 1), (0, 0, 2),
    ]


def test_basis_order_single_variable():
    assert exponents(4, 1) == [(0,), (1,), (2,), (3,)]


def test_shifted_basis_matches_paper_basis():
    generator = numpy.random.default_rng(7)
    points = generator.uniform(0.5, 1.5, size=(7, 3))
    values = generator.uniform(0.5, 1.5, size=7)

    powers = exponents(7, 3)
    matrix = numpy.array([[numpy.prod(row ** numpy.array(p)) for p in powers] for row in points])
    paper = numpy.linalg.solve(matrix, values).sum()

    assert interpolate(points, values) == pytest.approx(paper, rel=1e-9)


def test_singular_fit_is_reported():
    points = [[0.9, 0.8, 0.7], [0.9, 0.8, 0.7]]
    assert interpolate(points, [1.0, 1.1]) is None


# ----------------------------------------------------------------------------
# Retargeting loop
# ----------------------------------------------------------------------------

SPEC = {"ugb": 50e6, "slew": 20e6, "pm": 60.0}
GAIN = numpy.array([0.8, 0.85, 0.9])
POWER = numpy.array([[0.9, 0.1, -0.3],
                     [0.05, 1.0, -0.1],
                     [-0.2, 0.05, 0.8]])


def plant(sizes):
    ratio = numpy.array([sizes[name] / SPEC[name] for name in SPEC])
    normalized = GAIN * numpy.prod(ratio ** POWER, axis=1) * (1 + 0.05 * (ratio[0] - 1) ** 2)
    return {name: normalized[index] * SPEC[name] for index, name in enumerate(SPEC)}


# Seed 1 converged at iteration 13 when measured, the bound leaves two spare.
def test_plant_converges_measured_13(tmp_path):
    history = tmp_path / "history.csv"
    outcome = retarget(SPEC, dict, plant, seed=1, max_iterations=50, history_path=history)

    assert outcome.converged
    assert outcome.iterations <= 15
    assert all(outcome.performance[name] >= SPEC[name] for name in SPEC)
    assert "random" in outcome.history[1]["flag"]

    with open(history) as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == outcome.iterations
    assert rows[1]["flag"] == outcome.history[1]["flag"]
    assert float(rows[-1]["performance_pm"]) == pytest.approx(outcome.performance["pm"])


def test_negative_target_is_replaced():
    reference = numpy.array([1.0, 1.0, 1.0])
    targets = [numpy.full(3, 2.0), numpy.full(3, 1.0)]
    performances = [numpy.full(3, 0.5), numpy.array([0.6, 0.5, 0.5])]
    generator = numpy.random.default_rng(0)

    target, flag = _next_target(targets, performances, list(targets), reference, generator, 1.01)
    assert flag == "fit random unreasonable"
    assert numpy.all((target >= 0.8) & (target <= 1.5))


def test_singular_fit_drops_oldest_point():
    reference = numpy.array([1.0, 1.0, 1.0])
    targets = [numpy.full(3, 1.2), numpy.full(3, 1.3)]
    performances = [numpy.full(3, 0.9), numpy.full(3, 0.9)]
    generator = numpy.random.default_rng(0)

    target, flag = _next_target(targets, performances, list(targets), reference, generator, 1.01)
    assert flag == "fit dropped 1 random repeat"
    assert len(targets) == 1 and targets[0][0] == 1.3


def test_plant_gives_up_by_count(tmp_path):
    unreachable = lambda sizes: {name: 0.5 * SPEC[name] for name in SPEC}
    outcome = retarget(SPEC, dict, unreachable, seed=1, max_iterations=6,
                       history_path=tmp_path / "history.csv")
    assert not outcome.converged
    assert outcome.iterations == 6
    assert len(outcome.history) == 6


def test_plant_is_repeatable(tmp_path):
    first = retarget(SPEC, dict, plant, 3, 50, tmp_path / "first.csv")
    second = retarget(SPEC, dict, plant, 3, 50, tmp_path / "second.csv")
    assert (tmp_path / "first.csv").read_text() == (tmp_path / "second.csv").read_text()
    assert first.target == second.target


# ----------------------------------------------------------------------------
# Worst case over corners
# ----------------------------------------------------------------------------

SENSES = {"ugb": "min", "pm": "min", "power": "max"}


def test_worst_two_corners_both_orders():
    typical = {"ugb": 60e6, "pm": 58.0, "power": 1.1e-3}
    slow = {"ugb": 41e6, "pm": 66.0, "power": 0.9e-3}
    expected = {"ugb": (41e6, "slow"), "pm": (58.0, "typical"), "power": (1.1e-3, "typical")}

    assert worst({"typical": typical, "slow": slow}, SENSES) == expected
    assert worst({"slow": slow, "typical": typical}, SENSES) == expected


def test_worst_three_corners_every_order():
    corners = {
        "tt": {"ugb": 55e6, "pm": 62.0, "power": 1.0e-3},
        "ss": {"ugb": 39e6, "pm": 67.0, "power": 0.8e-3},
        "ff": {"ugb": 71e6, "pm": 54.0, "power": 1.4e-3},
    }
    expected = {"ugb": (39e6, "ss"), "pm": (54.0, "ff"), "power": (1.4e-3, "ff")}

    names = list(corners)
    for order in (names, names[::-1], [names[1], names[2], names[0]]):
        assert worst({name: corners[name] for name in order}, SENSES) == expected


def test_worst_tie_does_not_depend_on_order():
    corners = {"b": {"ugb": 40e6}, "a": {"ugb": 40e6}, "c": {"ugb": 50e6}}
    assert worst(corners, {"ugb": "min"}) == {"ugb": (40e6, "a")}
    assert worst(dict(reversed(list(corners.items()))), {"ugb": "min"}) == {"ugb": (40e6, "a")}


def test_worst_rejects_missing_figure_and_bad_sense():
    with pytest.raises(KeyError):
        worst({"tt": {"ugb": 1.0}, "ss": {}}, {"ugb": "min"})
    with pytest.raises(ValueError):
        worst({"tt": {"ugb": 1.0}}, {"ugb": "typ"})
    with pytest.raises(ValueError):
        worst({}, {"ugb": "min"})


# ----------------------------------------------------------------------------
# ngspice log reader
# ----------------------------------------------------------------------------

def test_good_log_parses_exactly():
    assert read_figures(CASES / "good.log", FIGURES) == {
        "ugb_mhz": 51.234, "slew_vus": 22.5, "pm_deg": 63.5}


@pytest.mark.parametrize("name", ["missing.log", "empty.log", "absent.log", "nan.log",
                                  "truncated.log", "error.log", "failed.log"])
def test_bad_log_raises(name):
    with pytest.raises(LogError):
        read_figures(CASES / name, FIGURES)


@pytest.mark.parametrize("text", [
    "   \n\n",
    "ugb_mhz = \nslew_vus = 1\npm_deg = 2\n",
    "ugb_mhz = inf\nslew_vus = 1\npm_deg = 2\n",
    "ugb_mhz = 1.0e6at=3\nslew_vus = 1\npm_deg = 2\n",
    "ugb_mhz = 1\nugb_mhz = 2\nslew_vus = 1\npm_deg = 2\n",
])
def test_bad_text_raises(text):
    with pytest.raises(LogError):
        parse_figures(text, FIGURES)
