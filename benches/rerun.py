# ----------------------------------------------------------------------------
# rerun.py  signoff's deck of one bench, run again edited
# ----------------------------------------------------------------------------
"""The crossings and the plots need a bench's deck as signoff writes it for
a corner, edited and run again in ngspice."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pigota.toml"


def signoff_deck(bench, corner, out, at=()):
    """Runs the bench once at the corner into out, and returns its run
    folder, which holds run.sp and run.log."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    for setting in at:
        command += ["--at", setting]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True, text=True)
    folders = [path for path in (Path(out) / "spec" / bench).iterdir() if path.is_dir()]
    if len(folders) != 1:
        raise RuntimeError(f"{out}: expected one run folder, found {len(folders)}")
    return folders[0]


def rerun(folder, name, deck):
    """Writes deck as NAME.sp beside signoff's run and runs it with the same
    OSDI set-up; returns ngspice's output, also kept in NAME.log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    shutil.copy(folder.parents[2] / "spice" / ".spiceinit", folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice exit {result.returncode}\n{output[-2000:]}")
    return output
