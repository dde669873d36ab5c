# ----------------------------------------------------------------------------
# test_rules.py  LU.b measurement on drawn cases
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "lub_finger.py"
RULES = ROOT / "layout" / "rules.py"
LIMIT = 20.0


def draw(tmp_path, far, *options):
    gds = tmp_path / f"finger_{far:g}.gds"
    subprocess.run([sys.executable, str(CASE), str(gds), str(far), *options], check=True)
    return gds


def measure(gds):
    result = subprocess.run([sys.executable, str(RULES), str(gds)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, figures, result.stderr


@pytest.mark.parametrize("far", [19.0, 21.0, 5.0])
def test_far_end_reads_its_distance(tmp_path, far):
    status, figures, _ = measure(draw(tmp_path, far))
    assert status == 0
    assert float(figures["lub_max_um"]) == pytest.approx(far, abs=0.05)


def test_far_end_at_19_um_passes_and_21_um_fails(tmp_path):
    near = float(measure(draw(tmp_path, 19.0))[1]["lub_max_um"])
    far = float(measure(draw(tmp_path, 21.0))[1]["lub_max_um"])
    assert near < LIMIT < far


def test_tap_at_both_ends_halves_the_distance(tmp_path):
    status, figures, _ = measure(draw(tmp_path, 30.0, "--both-ends"))
    assert status == 0
    assert float(figures["lub_max_um"]) == pytest.approx(15.15, abs=0.05)


def test_nplus_inside_nwell_is_not_counted(tmp_path):
    status, figures, _ = measure(draw(tmp_path, 40.0, "--in-well"))
    assert status == 0
    assert float(figures["lub_max_um"]) == 0.0


def test_no_tap_fails(tmp_path):
    status, _, error = measure(draw(tmp_path, 5.0, "--no-tap"))
    assert status != 0 and "no ptap1" in error


def test_missing_gds_fails(tmp_path):
    status, figures, error = measure(tmp_path / "absent.gds")
    assert status != 0 and "lub_max_um" not in figures and "not a readable GDS" in error


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    status, figures, error = measure(garbled)
    assert status != 0 and "lub_max_um" not in figures
