# ----------------------------------------------------------------------------
# test_size_relations.py  sizing script relations, sizes file, runner
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy
import pytest

from readers import cards as card_reader
from sizing import miller, size

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Relations with the currents held
# ----------------------------------------------------------------------------

# Hand values at 90 MHz, 110 V/us, 60 deg with a 60 uA tail: Cc = 60u / 110M
# = 0.54545 pF, gm1 = 2 pi 90M Cc = 308.4 uS. With CL = 2 pF and C1 = 0.15 pF,
# w0/p2 = 4.95/m and the margin condition 0.57735 m^2 - 5.95 m - 2.8579 = 0
# gives m = 10.766, so gm6 = 3.320 mS.
def test_relations_known_answer():
    values = size.relations({"ugb_mhz": 90.0, "slew_vus": 110.0, "pm_deg": 60.0})
    assert values["cc"] == pytest.approx(0.54545e-12, rel=1e-4)
    assert values["gm1"] == pytest.approx(308.4e-6, rel=1e-3)
    assert values["m"] == pytest.approx(10.766, rel=1e-3)
    assert values["gm6"] == pytest.approx(3.320e-3, rel=1e-3)


def test_relations_directions():
    base = size.relations({"ugb_mhz": 90.0, "slew_vus": 110.0, "pm_deg": 60.0})
    faster = size.relations({"ugb_mhz": 90.0, "slew_vus": 220.0, "pm_deg": 60.0})
    steadier = size.relations({"ugb_mhz": 90.0, "slew_vus": 110.0, "pm_deg": 70.0})
    assert faster["cc"] == pytest.approx(base["cc"] / 2.0)
    assert steadier["m"] > base["m"] and steadier["cc"] == base["cc"]


@pytest.mark.parametrize("phase", [45.0, 60.0, 75.0])
@pytest.mark.parametrize("cc", [0.3e-12, 0.55e-12, 1.0e-12])
def test_zero_ratio_round_trip(phase, cc):
    m = size.zero_ratio(phase, cc)
    assert miller.phase_margin(cc, m, size.LOAD, size.NODE_X) == pytest.approx(phase, abs=1e-6)


def test_zero_ratio_out_of_reach_takes_bound():
    assert size.zero_ratio(89.99, 0.5e-12, high=50.0) == 50.0
    lowest = miller.phase_margin(0.5e-12, 1.0, size.LOAD, size.NODE_X)
    assert size.zero_ratio(lowest - 1.0, 0.5e-12) == 1.0


# Plan point at m = 12, CL = 2 pF, C1 = 0.15 pF: Cc = 0.48866 pF, so the
# tail asks 110 V/us * Cc = 53.75 uA and stage 2 110 V/us * 2.48866 pF = 273.8 uA.
def test_nominal_check_known_answer():
    values = size.nominal_check({"ugb_mhz": 90.0, "slew_vus": 110.0, "pm_deg": 60.0})
    assert values["cc"] == pytest.approx(0.48866e-12, rel=1e-3)
    assert values["tail"] == pytest.approx(53.75e-6, rel=1e-3)
    assert values["stage2"] == pytest.approx(273.8e-6, rel=1e-3)


# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

# Three 13 um units: 3 (1.5 fF/um^2 * 169 um^2 + 0.04 fF/um * 52 um) = 0.76674 pF.
def test_bank_known_answer_and_inverse():
    assert size.bank_capacitance(13.0) == pytest.approx(0.76674e-12, rel=1e-4)
    assert size.unit_side(0.76674e-12) == pytest.approx(13.0, rel=1e-4)


def synthetic_table():
    # gm/Id = 20 (1 uA / I) ** 0.25 per finger
    per_finger = numpy.logspace(-8, -3, 501)
    return per_finger, 20.0 * (1e-6 / per_finger) ** 0.25


# Four fingers at 30 uA: 7.5 uA each, gm/Id = 20 / 7.5 ** 0.25 = 12.089,
# gm = 362.7 uS.
def test_fingers_known_answer():
    table = synthetic_table()
    assert size.fingers(362.7e-6, 30e-6, table, (2, 24)) == (4, False)
    assert size.fingers(2 * 362.7e-6, 30e-6, table, (2, 24)) == (24, True)
    assert size.fingers(0.5 * 362.7e-6, 30e-6, table, (2, 24)) == (2, True)


def test_fingers_outside_table_fails():
    per_finger, ratio = synthetic_table()
    with pytest.raises(size.SizingError):
        size.fingers(1e-3, 30e-6, (per_finger[300:], ratio[300:]), (2, 24))


def test_device_sizes_grid_and_bounds():
    tables = {"pair": synthetic_table(), "m6": synthetic_table()}
    sizes = size.device_sizes({"ugb_mhz": 90.0, "slew_vus": 110.0, "pm_deg": 60.0}, tables)
    assert isinstance(sizes["ng_pair"], int) and isinstance(sizes["ng_m6"], int)
    assert sizes["w_ccf_um"] == round(sizes["w_ccf_um"], 1)
    assert size.bank_capacitance(sizes["w_ccf_um"]) == pytest.approx(0.54545e-12, rel=0.02)

    huge = size.device_sizes({"ugb_mhz": 90.0, "slew_vus": 1.0, "pm_deg": 60.0}, tables)
    assert huge["w_ccf_um"] == size.CC_SIDE[1] and "w_ccf" in huge["limited"]


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

def test_hand_file_fits_template():
    cards = card_reader.read_sizes(CASES / "sizes_hand.spice")
    assert cards["ng_pair"] == "6" and cards["w_ccf"] == "13u"
    size.check_template(cards, "sizes_hand.spice")


@pytest.mark.parametrize("name", ["sizes_changed.spice", "sizes_added.spice"])
def test_changed_file_is_refused(name):
    with pytest.raises(size.SizingError):
        size.check_template(card_reader.read_sizes(CASES / name), name)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(card_reader.CardError):
        card_reader.read_sizes(tmp_path / "pigota_sizes.spice")


def test_written_file_round_trip(tmp_path):
    path = tmp_path / "pigota_sizes.spice"
    path.write_text(size.sizes_text({"ng_pair": 3, "w_ccf_um": 10.7, "ng_m6": 18}))
    cards = card_reader.read_sizes(path)
    size.check_template(cards, str(path))
    assert (cards["ng_pair"], cards["w_ccf"], cards["ng_m6"]) == ("3", "10.7u", "18")
    assert "generated by sizing/size.py" in path.read_text().splitlines()[1]


@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("0.25u", 0.25e-6), ("24", 24.0),
                                         ("1.5e-3", 1.5e-3), ("10Meg", 10e6), ("5f", 5e-15)])
def test_spice_number(text, value):
    assert card_reader.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "2uu", "two", "1..2"])
def test_spice_number_garbled(text):
    with pytest.raises(card_reader.CardError):
        card_reader.spice_number(text)


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def test_deck_header_follows_title(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("* title\n.include x.inc\n.end\n")
    size.write_deck(source, tmp_path / "run.sp", [".temp 27"])
    assert (tmp_path / "run.sp").read_text().splitlines() == ["* title", ".temp 27",
                                                               ".include x.inc", ".end"]


def test_failing_simulator_stops(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* title\n.end\n")
    with pytest.raises(size.SimulationError):
        size.run_deck(deck, command="false")
    with pytest.raises(size.SimulationError):
        size.run_deck(deck, command="no-such-simulator")
