#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet curves from fresh bench runs
# ----------------------------------------------------------------------------
"""Reruns the benches with their vectors written out and draws the
datasheet's PNG plots into doc/img/. Names on the command line pick some
of the plots; none draws them all."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.rerun import rerun, signoff_deck  # noqa: E402
from readers.table import read_columns  # noqa: E402

OUT = ROOT / "build" / "plots"
IMAGES = ROOT / "doc" / "img"
WRITE = "set wr_singlescale\nset wr_vecnames\n"

# lowest unity-gain frequency and gain of both modes
WORST = "slow_hot"


def waveforms(bench, corner, files, saves=()):
    """Runs the bench at the corner and writes each file of files, a map of
    file name to the plot that holds its vectors and their names; returns
    each file's columns by name. saves adds nodes to the deck's save line."""
    folder = signoff_deck(bench, corner, OUT / f"{bench}_{corner}")
    deck = (folder / "run.sp").read_text()
    if deck.count(".endc") != 1:
        raise RuntimeError(f"{folder}/run.sp: expected one .endc")
    if saves:
        if deck.count("\nsave ") != 1:
            raise RuntimeError(f"{folder}/run.sp: expected one save line")
        deck = deck.replace("\nsave ", f"\nsave {' '.join(saves)} ")
    writes = [f"setplot {plot}\nwrdata {name} {' '.join(vectors)}" for name, (plot, vectors) in files.items()]
    rerun(folder, "plot", deck.replace(".endc", WRITE + "\n".join(writes) + "\n.endc"))
    return {name: read_columns(folder / name, vectors, scale=True) for name, (_, vectors) in files.items()}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(IMAGES / f"{name}.png", dpi=90)
    plt.close(figure)


# ---- open loop ---------------------------------------------------------------

def open_loop(mode):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for corner, style in (("typical", "-"), (WORST, "--")):
        columns = waveforms(f"ac_{mode}", corner, {"bode.dat": ("ac1", ["gdb", "gph"])})["bode.dat"]
        magnitude.semilogx(columns["scale"], columns["gdb"], style, label=corner)
        phase.semilogx(columns["scale"], columns["gph"], style, label=corner)
    magnitude.set_ylabel("gain (dB)")
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"Open-loop Vod/Vid, {mode} mode, extracted core", fontsize=10)
    save(figure, f"open_loop_{mode}")


def open_loop_fast():
    open_loop("fast")


def open_loop_slow():
    open_loop("slow")


# ---- transients ----------------------------------------------------------------

def settling():
    columns = waveforms("settle_fast", "typical", {"step.dat": ("tran1", ["vod", "v(outp)", "v(outn)"])})["step.dat"]
    time = columns["scale"] * 1e9
    shown = (time > 600) & (time < 800)
    final = columns["vod"][-1]
    figure, (levels, error) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    levels.plot(time[shown], columns["vod"][shown], label="Vod")
    levels.plot(time[shown], columns["v(outp)"][shown], label="OUTP", linewidth=0.8)
    levels.plot(time[shown], columns["v(outn)"][shown], label="OUTN", linewidth=0.8)
    levels.set_ylabel("V")
    levels.legend(fontsize=8)
    # error against the final value, in % of the 0.5 V step's final level
    error.semilogy(time[shown], 100 * abs(columns["vod"][shown] - final) / abs(final))
    error.axhline(0.1, color="grey", linewidth=0.5)
    error.set_ylabel("|error| (%)")
    error.set_xlabel("time (ns), the input steps at 650 ns")
    for axis in (levels, error):
        axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle("Fast-mode settling, gain-of-2 stage, typical, extracted core", fontsize=10)
    save(figure, "settle_fast")


def start_up():
    # the deck runs fast mode first, then slow mode after a reset
    files = {"fast.dat": ("tran1", ["v(outp)", "v(outn)"]), "slow.dat": ("tran2", ["v(outp)", "v(outn)"])}
    runs = waveforms("startup_unity", "typical", files)
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for axis, mode in zip(axes, ("fast", "slow")):
        columns = runs[f"{mode}.dat"]
        axis.plot(columns["scale"] * 1e6, columns["v(outp)"], label="OUTP")
        axis.plot(columns["scale"] * 1e6, columns["v(outn)"], "--", label="OUTN")
        axis.axvline(10, color="grey", linewidth=0.5)
        axis.set_ylabel("V")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8, loc="lower right")
        axis.set_title(f"{mode} mode", fontsize=9)
    axes[1].set_xlabel("time (us), the supply ramp ends at 10 us")
    figure.suptitle("Start-up in unity feedback, 10 us supply ramp, typical, extracted core", fontsize=10)
    save(figure, "startup_unity")


def mode_change():
    # the second pair of changes steps MODE 2 ns after a rising clock edge
    vectors = ["v(mode)", "vod", "v(bf)", "v(cs)", "v(ready)"]
    columns = waveforms("modechange", "typical", {"change.dat": ("tran1", vectors)},
                        saves=["v(mode)"])["change.dat"]
    time = columns["scale"] * 1e6
    shown = (time > 11.4) & (time < 13.3)
    figure, (output, controls) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5),
                                              gridspec_kw={"height_ratios": [1.3, 1]})
    output.plot(time[shown], columns["vod"][shown])
    output.set_ylabel("Vod (V)")
    for offset, (name, label) in enumerate((("v(mode)", "MODE"), ("v(bf)", "BIAS_FAST"),
                                            ("v(cs)", "CC_SLOW"), ("v(ready)", "READY"))):
        controls.plot(time[shown], columns[name][shown] / 1.2 + 1.5 * (3 - offset), label=label)
    controls.set_yticks([1.5 * (3 - offset) + 0.5 for offset in range(4)])
    controls.set_yticklabels(["MODE", "BIAS_FAST", "CC_SLOW", "READY"], fontsize=8)
    controls.set_xlabel("time (us)")
    for axis in (output, controls):
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Mode change to slow and back, 0.5 V held at the output, typical, extracted core",
                    fontsize=9)
    save(figure, "mode_change")


PLOTS = {
    "open_loop_fast": open_loop_fast,
    "open_loop_slow": open_loop_slow,
    "settle_fast":    settling,
    "startup_unity":  start_up,
    "mode_change":    mode_change,
}


def main(names):
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        print(f"plots: no plot named {', '.join(unknown)}; known: {', '.join(PLOTS)}", file=sys.stderr)
        return 1
    IMAGES.mkdir(parents=True, exist_ok=True)
    for name in names or PLOTS:
        PLOTS[name]()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
