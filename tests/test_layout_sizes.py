# ----------------------------------------------------------------------------
# test_layout_sizes.py  Sizes the layout script refuses to draw
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZES = (ROOT / "spice" / "pigota_sizes.spice").read_text()

spec = importlib.util.spec_from_file_location("pigota_core", ROOT / "layout" / "pigota_core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


def sizes_file(tmp_path, old, new):
    assert old in SIZES
    path = tmp_path / "sizes.spice"
    path.write_text(SIZES.replace(old, new))
    return path


def test_committed_sizes_are_read():
    sizes = core.read_sizes()
    assert sizes["w_ccf"] == pytest.approx(12.0) and sizes["ng_m6"] == 16
    assert sizes["l_m6"] == pytest.approx(0.25)


def test_odd_short_finger_is_named(tmp_path):
    with pytest.raises(SystemExit, match="w_bnc = 0.255 um"):
        core.read_sizes(sizes_file(tmp_path, "w_bnc=0.7u", "w_bnc=0.255u"))


def test_short_finger_on_10_nm_is_drawn(tmp_path):
    assert core.read_sizes(sizes_file(tmp_path, "w_bnc=0.7u", "w_bnc=0.25u"))["w_bnc"] == pytest.approx(0.25)


def test_finger_off_grid_is_named(tmp_path):
    with pytest.raises(SystemExit, match="wf_pair = 2.0012 um is off the 5 nm grid"):
        core.read_sizes(sizes_file(tmp_path, "wf_pair=2u", "wf_pair=2.0012u"))


def test_fraction_of_a_finger_is_named(tmp_path):
    with pytest.raises(SystemExit, match="ng_pair = 6.5 is not a whole number"):
        core.read_sizes(sizes_file(tmp_path, "ng_pair=6", "ng_pair=6.5"))


def test_missing_size_is_named(tmp_path):
    with pytest.raises(SystemExit, match="l_rz is missing"):
        core.read_sizes(sizes_file(tmp_path, ".param l_rz=7u", "* no resistor"))


def test_garbled_size_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read 'wf_m7=two'"):
        core.read_sizes(sizes_file(tmp_path, "wf_m7=2u", "wf_m7=two"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="absent.spice"):
        core.read_sizes(tmp_path / "absent.spice")
