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
# Relations
# ----------------------------------------------------------------------------

# Hand values at 90 MHz, 110 V/us, 60 deg, C1 = 0.15 pF: Eq. 1 at m = 10
# gives 0.58925 pF, the tail it asks (64.8 uA) is held at 14 fingers
# (60 uA), and 60 uA / 110 V/us = 0.5455 pF stays under Eq. 1, which sets Cc.
# gm1 = 2 pi 90 MHz 0.58925 pF = 333.2 uS. At 50 V/us the tail sets it:
# 60 uA / 50 V/us = 1.2 pF.
def test_relations_known_answer():
    values = size.relations({"ugb_mhz": 90.0, "slew_vus": 110.0, "pm_deg": 60.0}, 0.15e-12)
    assert values["cc"] == pytest.approx(0.58925e-12, rel=1e-4)
    assert values["tail"] == pytest.approx(60e-6)
    assert values["gm1"] == pytest.approx(333.2e-6, rel=1e-3)
    slow = size.relations({"ugb_mhz": 90.0, "slew_vus": 50.0, "pm_deg": 60.0}, 0.15e-12)
    assert slow["cc"] == pytest.approx(1.2e-12)


def test_relations_directions():
    base = size.relations({"ugb_mhz": 90.0, "slew_vus": 50.0, "pm_deg": 60.0}, 0.1e-12)
    faster = size.relations({"ugb_mhz": 90.0, "slew_vus": 40.0, "pm_deg": 60.0}, 0.1e-12)
    steadier = size.relations({"ugb_mhz": 90.0, "slew_vus": 50.0, "pm_deg": 70.0}, 0.1e-12)
    assert faster["cc"] == pytest.approx(base["cc"] * 50.0 / 40.0)
    assert steadier["m"] > base["m"] and steadier["cc"] == base["cc"]
    assert steadier["gm6"] > base["gm6"]


@pytest.mark.parametrize("phase", [45.0, 60.0, 75.0])
@pytest.mark.parametrize("cc", [0.3e-12, 0.55e-12, 1.0e-12])
def test_zero_ratio_round_trip(phase, cc):
    m = size.zero_ratio(phase, cc, 0.1e-12)
    assert miller.nulled_phase_margin(cc, m, size.LOAD, 0.1e-12, size.NULLING_NOMINAL) == \
        pytest.approx(phase, abs=1e-6)


def test_zero_ratio_out_of_reach_takes_bound():
    assert size.zero_ratio(89.99, 0.5e-12, 0.1e-12, high=2.0) == 2.0
    lowest = miller.nulled_phase_margin(0.5e-12, 0.2, size.LOAD, 0.1e-12, size.NULLING_NOMINAL)
    assert size.zero_ratio(lowest - 1.0, 0.5e-12, 0.1e-12) == 0.2


@pytest.mark.parametrize("phase", [55.0, 60.0, 65.0])
def test_nulling_ratio_round_trip(phase):
    ratio = size.nulling_ratio(phase, 0.8e-12, 3.0, 0.1e-12)
    assert miller.nulled_phase_margin(0.8e-12, 3.0, size.LOAD, 0.1e-12, ratio) == \
        pytest.approx(phase, abs=1e-6)


# 14 fingers against a 2-finger diode of 10 uA, one unit back through the
# replica: 60 uA. 12 fingers would give 50 uA, but the guard holds 14.
def test_tail_fingers():
    assert size.tail_current(14) == pytest.approx(60e-6)
    assert size.tail_current(12) == pytest.approx(50e-6)
    assert size.tail_fingers(20e-6) == 14 and size.tail_fingers(200e-6) == 14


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
    tables = {"m6": synthetic_table()}
    sizes = size.device_sizes({"ugb_mhz": 65.0, "slew_vus": 50.0, "pm_deg": 60.0}, tables)
    assert all(isinstance(sizes[name], int) for name in ("ng_tail", "ng_m6", "ng_m7"))
    assert sizes["w_ccf_um"] == round(sizes["w_ccf_um"], 1)
    assert sizes["l_rz_um"] == round(sizes["l_rz_um"], 1)
    assert size.bank_capacitance(sizes["w_ccf_um"]) == pytest.approx(1.2e-12, rel=0.02)
    assert size.SINK_FINGERS[0] <= sizes["ng_m7"] <= size.SINK_FINGERS[1]

    huge = size.device_sizes({"ugb_mhz": 65.0, "slew_vus": 1.0, "pm_deg": 60.0}, tables)
    assert huge["w_ccf_um"] == size.CC_SIDE[1] and "w_ccf" in huge["limited"]


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

def test_hand_file_fits_template():
    cards = card_reader.read_sizes(CASES / "sizes_hand.spice")
    assert cards["ng_pair"] == "6" and cards["w_ccf"] == "13u"
    size.check_template(cards, "sizes_hand.spice")
    assert size.sizes_from_cards(cards) == {"ng_tail": 14, "w_ccf_um": 13.0, "ng_m6": 24,
                                            "ng_m7": 12, "l_rz_um": 7.0}


@pytest.mark.parametrize("name", ["sizes_changed.spice", "sizes_added.spice"])
def test_changed_file_is_refused(name):
    with pytest.raises(size.SizingError):
        size.check_template(card_reader.read_sizes(CASES / name), name)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(card_reader.CardError):
        card_reader.read_sizes(tmp_path / "pigota_sizes.spice")


def test_written_file_round_trip(tmp_path):
    path = tmp_path / "pigota_sizes.spice"
    sizes = {"ng_tail": 14, "w_ccf_um": 12.3, "ng_m6": 12, "ng_m7": 19, "l_rz_um": 2.3}
    path.write_text(size.sizes_text(sizes))
    cards = card_reader.read_sizes(path)
    size.check_template(cards, str(path))
    assert (cards["w_ccf"], cards["ng_m7"], cards["l_rz"]) == ("12.3u", "19", "2.3u")
    assert size.sizes_from_cards(cards) == sizes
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

def test_corners_from_the_lock():
    corners = size.read_corners()
    assert (corners["slow_hot"]["process"], corners["slow_hot"]["vdd"]) == ("ss", 1.08)
    assert (corners["fast_cold"]["cap"], corners["fast_cold"]["temp"]) == ("bcs", -20)
    lines = size.header(Path("/kit"), corners["fast_cold"], [])
    assert "/kit/cornerMOSlv.lib mos_ff" in lines[1] and lines[2].endswith("res_bcs")
    assert ".temp -20" in lines and ".param vdd=1.32" in lines


def test_missing_corners_fail(tmp_path):
    (tmp_path / "limits.toml").write_text("kind = 'models'\n")
    with pytest.raises(size.SimulationError):
        size.read_corners(tmp_path / "limits.toml")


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
