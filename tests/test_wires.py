# ----------------------------------------------------------------------------
# test_wires.py  Critical-net capacitance from an extracted netlist
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "wires_core.spice"

spec = importlib.util.spec_from_file_location("wires", ROOT / "benches" / "wires.py")
wires = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wires)


def values(text=None):
    return wires.figures(wires.capacitors(text if text is not None else CASE.read_text()))


def test_known_capacitances():
    out = values()
    assert out["c_xp_ff"] == pytest.approx(12.5)     # 10 + 1.5 + 1 to VDD, lower-case name
    assert out["c_xn_ff"] == pytest.approx(13.7)
    assert out["c_vcmfb_ff"] == pytest.approx(20.0)
    assert out["c_outp_ff"] == pytest.approx(42.0)
    assert out["c_outn_ff"] == pytest.approx(43.9)
    assert out["c_inp_ff"] == pytest.approx(6.1)
    assert out["c_inn_ff"] == pytest.approx(7.1)
    assert out["k_xp_outp_ff"] == pytest.approx(1.5)
    assert out["k_xn_outn_ff"] == pytest.approx(1.2)


def test_net_input_coupling_has_its_sign():
    out = values()
    assert out["k_inp_net_ff"] == pytest.approx(0.5)
    assert out["k_inn_net_ff"] == pytest.approx(-0.7)
    assert out["k_in_out_ff"] == pytest.approx(0.7)


def test_worst_picks_in_both_orders():
    first = values()
    swapped = values(CASE.read_text().replace("XP", "TMP").replace("xp", "TMP")
                     .replace("XN", "XP").replace("TMP", "XN")
                     .replace("OUTP", "TMP").replace("OUTN", "OUTP").replace("TMP", "OUTN"))
    for name in ("c_x_ff", "c_out_ff", "k_x_out_ff", "x_diff_ff"):
        assert first[name] == pytest.approx(swapped[name])
    assert first["c_x_ff"] == pytest.approx(13.7)
    assert first["x_diff_ff"] == pytest.approx(1.2)
    assert first["k_x_out_ff"] == pytest.approx(1.5)


def test_schematic_without_capacitors_fails():
    text = CASE.read_text()
    bare = "\n".join(line for line in text.splitlines() if not line.startswith(("Cw", "+")))
    with pytest.raises(wires.WireError, match="no extracted capacitor"):
        values(bare)


def test_missing_cell_fails():
    with pytest.raises(wires.WireError, match="no complete .subckt pigota_core"):
        values(CASE.read_text().replace(".ends pigota_core", ""))


def test_garbled_value_fails():
    with pytest.raises(wires.WireError, match="not a capacitance"):
        values(CASE.read_text().replace("Cw4 VCMFB VSS 20f", "Cw4 VCMFB VSS twenty"))


def test_unnamed_net_fails():
    with pytest.raises(wires.WireError, match="no capacitance on VCMFB"):
        values(CASE.read_text().replace("Cw4 VCMFB VSS 20f", "Cw4 n12 VSS 20f"))


def test_missing_file_fails(tmp_path, capsys):
    assert wires.main(["wires.py", str(tmp_path / "absent.spice")]) == 1
    assert "absent.spice" in capsys.readouterr().err
