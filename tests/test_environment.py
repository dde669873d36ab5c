# ----------------------------------------------------------------------------
# test_environment.py  Scripts stop when the kit or flow is not named
# ----------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

from sizing import size

ROOT = Path(__file__).resolve().parent.parent


def test_sizing_names_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(size.SimulationError, match="PDK_ROOT is not set"):
        size.kit_paths()


def test_flow_script_names_flow_home():
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run(["sh", "flow/ctrl/run_flow.sh"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr


def test_layout_script_names_pdk_root(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run(["python3", "layout/pigota_core.py", str(tmp_path / "core.gds")],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert not (tmp_path / "core.gds").exists()
