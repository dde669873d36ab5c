# ----------------------------------------------------------------------------
# test_crossings.py  log reading of the crossing runs
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from readers.log import LogError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def read(name):
    return (CASES / name).read_text()


def test_fallback_notes_are_not_failures():
    values = crossings.figures_of(read("fallback.log"), ["gain_db", "ugb_mhz", "pm_deg"], "fallback.log")
    assert values == {"gain_db": pytest.approx(74.438), "ugb_mhz": pytest.approx(84.845),
                      "pm_deg": pytest.approx(90.671)}


def test_failed_transient_fallback_still_fails():
    with pytest.raises(LogError, match="ngspice reports"):
        crossings.figures_of(read("fallback_failed.log"), ["gain_db"], "fallback_failed.log")


def test_missing_figure_fails():
    with pytest.raises(LogError, match="missing"):
        crossings.figures_of(read("fallback.log"), ["gain_db", "settle_ns"], "fallback.log")


def test_empty_log_fails():
    with pytest.raises(LogError, match="empty"):
        crossings.figures_of("", ["gain_db"], "empty")


DECK = """* run at ss, 1.08 V, -20 C
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
"""


def test_swap_replaces_both_mos_sections_only():
    deck = crossings.swap_sections(DECK, {"mos": "fs"})
    assert "cornerMOSlv.lib mos_fs" in deck and "cornerMOShv.lib mos_fs" in deck
    assert "res_wcs" in deck and "cap_wcs" in deck and "mos_ss" not in deck


def test_swap_replaces_both_passive_sections():
    deck = crossings.swap_sections(DECK, {"passive": "bcs"})
    assert "res_bcs" in deck and "cap_bcs" in deck and deck.count("mos_ss") == 2


def test_swap_without_the_sections_fails():
    with pytest.raises(RuntimeError, match="mos corner lines"):
        crossings.swap_sections(DECK.replace("cornerMOShv", "other"), {"mos": "sf"})
