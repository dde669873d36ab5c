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
SETTLE = {"fast": ROOT / "benches" / "settle_fast.sp",
          "slow": ROOT / "benches" / "settle_slow.sp"}

INCLUDE = re.compile(r"^\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.IGNORECASE)
END = re.compile(r"^\.end\s*$", re.IGNORECASE)

MODES = {"fast": 1, "slow": 0}
PARAMETERS = ("gain", "fp1", "fp2", "slew", "cin")

# mode input from slow to fast and back, as a fraction of VDD
SWEEP = [step / 10 for step in range(11)] + [step / 10 for step in range(9, -1, -1)]
SWEPT = ("gain", "fp1", "fp2", "slew")
SWEEP_TOLERANCE = 0.01   # relative, fit noise of a step and of the ends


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

def block_runs(folder, mode, dut, title):
    """Open-loop AC and step of one mode (1 fast, 0 slow, or between for the
    model), fitted to the model's parameters."""
    body = f".param fast={mode}\n" + expand(BLOCK, dut)
    simulate(folder, title, body)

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


def fit_mode(work, mode):
    return block_runs(work / f"block_{mode}", MODES[mode], [f".include {TOP}"],
                      f"pigota block runs, {mode} mode")


def model_card(fast, slow):
    """The .model card of one corner's fit. A parameter that is missing or
    not a positive finite number raises FitError naming it, because the
    model would fall back to its built-in default without a word."""
    lines = [".model pigota_fit pigota"]
    for mode, parameters in (("fast", fast), ("slow", slow)):
        for name in PARAMETERS:
            if name not in parameters:
                raise fit.FitError(f"model card: {name}_{mode} is missing")
            value = parameters[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value < 0 or (value == 0 and name != "cin"):
                raise fit.FitError(f"model card: {name}_{mode} = {value!r} is not a valid number")
            lines.append(f"+ {name}_{mode}={value:.6e}")
    return "\n".join(lines) + "\n"


def model_unity(parameters):
    """Unity-gain frequency of the fitted two-pole response."""
    def loss(frequency):
        return -abs(complex(fit.two_pole(frequency, parameters["gain"], parameters["fp1"], parameters["fp2"])))

    return bisect(loss, -1.0, parameters["fp1"], 100.0 * parameters["fp2"], steps=200, geometric=True)


# ----------------------------------------------------------------------------
# Settling of the gain-of-2 stage
# ----------------------------------------------------------------------------

def settle(work, name, mode, dut):
    log = simulate(work / name, f"pigota {mode}-mode settling, {name}", expand(SETTLE[mode], dut, top=True))
    return fit.read_log(log, ["settle_ns", "vod_final"])


# ----------------------------------------------------------------------------
# Mode sweep of the model
# ----------------------------------------------------------------------------

def sweep_misses(points):
    """Steps of the mode sweep at which a fitted parameter leaves the span
    between its values at the sweep's slow and fast ends, or turns back
    against the sweep's direction, each beyond SWEEP_TOLERANCE. points holds
    (mode, parameters) in sweep order, from mode 0 to 1 and back.

    The span is taken from the sweep's own ends, not from the fitted sets,
    because a pole far above the unity-gain frequency is fitted at its
    ceiling there, and the model's output pole joins it in the refit."""
    ends = {mode: parameters for mode, parameters in points if mode in (0, 1)}
    if set(ends) != {0, 1}:
        raise fit.FitError("mode sweep: no run at one of the modes 0 and 1")
    misses = []
    for name in SWEPT:
        low, high = sorted((ends[0][name], ends[1][name]))
        rising = ends[1][name] >= ends[0][name]
        for index, (mode, parameters) in enumerate(points):
            value = parameters[name]
            if value < low * (1 - SWEEP_TOLERANCE) or value > high * (1 + SWEEP_TOLERANCE):
                misses.append(f"{name} at mode {mode:g}: {value:.4g} outside {low:.4g} to {high:.4g}")
            if index == 0:
                continue
            previous_mode, previous = points[index - 1]
            step = (value - previous[name]) * (1 if rising else -1) * (1 if mode >= previous_mode else -1)
            if step < -SWEEP_TOLERANCE * abs(previous[name]):
                misses.append(f"{name} from mode {previous_mode:g} to {mode:g}: "
                              f"{previous[name]:.4g} to {value:.4g}")
    return misses


def end_deviation(points, fast, slow):
    """Largest relative difference, in %, of gain, fp1 and slew rate at the
    sweep's ends from the fitted sets that the card holds."""
    ends = {mode: parameters for mode, parameters in points if mode in (0, 1)}
    return 100 * max(abs(ends[mode][name] / fitted[name] - 1)
                     for mode, fitted in ((0, slow), (1, fast)) for name in ("gain", "fp1", "slew"))


def mode_sweep(work, card):
    dut = [f".include {card}", f".include {WRAPPER}"]
    points = []
    for index, mode in enumerate(SWEEP):
        parameters = block_runs(work / "sweep" / f"step_{index:02d}", mode, dut,
                                f"pigota model block runs, mode {mode:g}")
        points.append((mode, parameters))
    return points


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

        model_dut = [f".include {card}", f".include {WRAPPER}"]
        transistor = settle(work, "settle_transistor", "fast", [f".include {TOP}"])
        model = settle(work, "settle_model", "fast", model_dut)
        error = fit.settle_error_pct(model["settle_ns"], transistor["settle_ns"])

        # model as it ships: a card that sets nothing leaves every default
        shipped_card = work / "pigota_shipped.spice"
        shipped_card.write_text(".model pigota_fit pigota\n")
        shipped = settle(work, "settle_shipped", "fast", [f".include {shipped_card}", f".include {WRAPPER}"])
        error_shipped = fit.settle_error_pct(shipped["settle_ns"], transistor["settle_ns"])

        transistor_slow = settle(work, "settle_slow_transistor", "slow", [f".include {TOP}"])
        model_slow = settle(work, "settle_slow_model", "slow", model_dut)
        error_slow = fit.settle_error_pct(model_slow["settle_ns"], transistor_slow["settle_ns"])

        points = mode_sweep(work, card)
        misses = sweep_misses(points)
        deviation = end_deviation(points, fast, slow)
    except (LogError, fit.FitError) as problem:
        fail(str(problem))
    for miss in misses:
        print(f"agree: mode sweep: {miss}", file=sys.stderr)

    figures = {
        "settle_err_pct":       error,
        "transistor_settle_ns": transistor["settle_ns"],
        "model_settle_ns":      model["settle_ns"],
        "transistor_vod_final": transistor["vod_final"],
        "model_vod_final":      model["vod_final"],
        "shipped_settle_err_pct":     error_shipped,
        "shipped_settle_ns":          shipped["settle_ns"],
        "slow_settle_err_pct":        error_slow,
        "transistor_slow_settle_ns":  transistor_slow["settle_ns"],
        "model_slow_settle_ns":       model_slow["settle_ns"],
        "sweep_steps":                len(points),
        "sweep_misses":               len(misses),
        "sweep_end_dev_pct":          deviation,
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
