#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# agree.py  Model fit and settling against the transistors
# ----------------------------------------------------------------------------
"""Model testbench, run by signoff once per corner in $SIGNOFF_DIR. It exits
non-zero when a simulation fails or a log is missing or unreadable, and
prints no figure then."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fit  # noqa: E402
from readers.log import LogError  # noqa: E402
from sizing.roots import bisect  # noqa: E402

TOP = ROOT / "spice" / "pigota.spice"
BLOCK = ROOT / "model" / "block.inc"
WRAPPER = ROOT / "model" / "pigota_model.spice"
SETTLE = ROOT / "benches" / "settle_fast.sp"

INCLUDE = re.compile(r"^\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.IGNORECASE)
END = re.compile(r"^\.end\s*$", re.IGNORECASE)

MODES = {"fast": 1, "slow": 0}


def fail(message):
    print(f"agree: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def expand(path, dut, top=False):
    """Text of a deck with its includes inlined and the include of the IP's
    top subcircuit replaced by the lines in dut. A top deck loses its title
    line, and every file loses its .end."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: deck missing")
    lines = path.read_text().splitlines()
    if top:
        lines = lines[1:]

    body = []
    for line in lines:
        if END.match(line.strip()):
            continue
        match = INCLUDE.match(line.strip())
        if not match:
            body.append(line)
            continue
        included = (path.parent / match.group(1)).resolve()
        if included == TOP.resolve():
            body.extend(dut)
        else:
            body.append(expand(included, dut))
    return "\n".join(body)


def simulate(folder, title, body):
    """Run one deck in its own folder under the corner's header and netlist,
    and return the path of its log. An error in the log or a non-zero exit
    raises LogError."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(f"* {title}\n"
                    f".include \"{os.environ['SIGNOFF_HEADER']}\"\n"
                    f".include \"{os.environ['SIGNOFF_NETLIST']}\"\n"
                    f"{body}\n.end\n")
    log = folder / "run.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                  stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise LogError(f"cannot start ngspice: {error}") from None
    fit.read_log(log, [])
    if done.returncode != 0:
        raise LogError(f"{log}: ngspice exited with {done.returncode}")
    return log


# ----------------------------------------------------------------------------
# Block runs and fit
# ----------------------------------------------------------------------------

def fit_mode(work, mode):
    folder = work / f"block_{mode}"
    body = f".param fast={MODES[mode]}\n" + expand(BLOCK, [f".include {TOP}"])
    simulate(folder, f"pigota block runs, {mode} mode", body)

    ac = fit.read_columns(folder / "block_ac.dat", ["gain_re", "gain_im", "input_im"])
    parameters = fit.fit_ac(ac["scale"], ac["gain_re"] + 1j * ac["gain_im"], ac["input_im"])

    step = fit.read_columns(folder / "block_step.dat", ["vod", "vid"])
    slope = fit.step_slope(step["scale"], step["vod"])
    held = step["vid"][(step["vod"] >= fit.SLEW_LOW) & (step["vod"] <= fit.SLEW_HIGH)]
    if len(held) == 0:
        raise fit.FitError(f"{folder}: no step samples between the slope levels")
    parameters["slope"] = slope
    parameters["slew"] = fit.slew_parameter(slope, float(held.mean()), parameters["gain"], parameters["fp1"])
    return parameters


def model_card(fast, slow):
    lines = [".model pigota_fit pigota"]
    for mode, parameters in (("fast", fast), ("slow", slow)):
        for name in ("gain", "fp1", "fp2", "slew", "cin"):
            lines.append(f"+ {name}_{mode}={parameters[name]:.6e}")
    return "\n".join(lines) + "\n"


def model_unity(parameters):
    """Unity-gain frequency of the fitted two-pole response."""
    def loss(frequency):
        return -abs(complex(fit.two_pole(frequency, parameters["gain"], parameters["fp1"], parameters["fp2"])))

    return bisect(loss, -1.0, parameters["fp1"], 100.0 * parameters["fp2"], steps=200, geometric=True)


# ----------------------------------------------------------------------------
# Settling of the gain-of-2 stage
# ----------------------------------------------------------------------------

def settle(work, name, dut):
    log = simulate(work / name, f"pigota fast-mode settling, {name}", expand(SETTLE, dut, top=True))
    return fit.read_log(log, ["settle_ns", "vod_final"])


def main():
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(variable):
            fail(f"{variable} is not set; run through signoff")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()

    try:
        fast = fit_mode(work, "fast")
        slow = fit_mode(work, "slow")
        card = work / "pigota_fit.spice"
        card.write_text(model_card(fast, slow))

        transistor = settle(work, "settle_transistor", [f".include {TOP}"])
        model = settle(work, "settle_model", [f".include {card}", f".include {WRAPPER}"])
        error = fit.settle_error_pct(model["settle_ns"], transistor["settle_ns"])
    except (LogError, fit.FitError) as problem:
        fail(str(problem))

    figures = {
        "settle_err_pct":       error,
        "transistor_settle_ns": transistor["settle_ns"],
        "model_settle_ns":      model["settle_ns"],
        "transistor_vod_final": transistor["vod_final"],
        "model_vod_final":      model["vod_final"],
    }
    for mode, parameters in (("fast", fast), ("slow", slow)):
        prefix = "fit_" if mode == "fast" else "fit_slow_"
        figures |= {
            f"{prefix}gain_db":    20 * math.log10(parameters["gain"]),
            f"{prefix}p1_khz":     parameters["fp1"] / 1e3,
            f"{prefix}p2_mhz":     parameters["fp2"] / 1e6,
            f"{prefix}ugb_mhz":    model_unity(parameters) / 1e6,
            f"{prefix}slew_v_us":  parameters["slew"] / 1e6,
            f"{prefix}cin_ff":     parameters["cin"] * 1e15,
        }
        block = "block_" if mode == "fast" else "block_slow_"
        figures |= {
            f"{block}ugb_mhz":     parameters["unity"] / 1e6,
            f"{block}pm_deg":      parameters["phase_margin"],
            f"{block}slope_v_us":  parameters["slope"] / 1e6,
        }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
