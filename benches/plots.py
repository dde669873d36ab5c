#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet curves from the typical-corner benches
# ----------------------------------------------------------------------------
"""Reruns four benches at the typical corner with their vectors written out
and draws the datasheet's PNG plots into doc/img/."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.rerun import rerun, signoff_deck  # noqa: E402

OUT = ROOT / "build" / "plots"
IMAGES = ROOT / "doc" / "img"

# vectors written before .endc, one wrdata file per bench; the AC benches
# end on their operating-point transient, so their AC plot is named
WRITES = {
    "ac_fast":       "setplot ac1\nwrdata wave.dat gdb gph",
    "ac_slow":       "setplot ac1\nwrdata wave.dat gdb gph",
    "settle_fast":   "wrdata wave.dat vod v(outp) v(outn)",
    "startup_unity": "wrdata wave.dat v(outp) v(outn)",
}


def waveform(bench):
    folder = signoff_deck(bench, "typical", OUT / bench)
    deck = (folder / "run.sp").read_text()
    if deck.count(".endc") != 1:
        raise RuntimeError(f"{folder}/run.sp: expected one .endc")
    rerun(folder, "plot", deck.replace(".endc", WRITES[bench] + "\n.endc"))
    if not (folder / "wave.dat").is_file():
        raise RuntimeError(f"{folder}: no wave.dat")
    # wrdata repeats the scale before every vector
    data = numpy.loadtxt(folder / "wave.dat")
    return data[:, 0], data[:, 1::2]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(IMAGES / f"{name}.png", dpi=100)


def time_axis(axis, unit, title):
    axis.set_xlabel(f"time ({unit})")
    axis.set_ylabel("V")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    axis.set_title(title)


def open_loop():
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for bench, label in (("ac_fast", "fast"), ("ac_slow", "slow")):
        frequency, columns = waveform(bench)
        magnitude.semilogx(frequency, columns[:, 0], label=label)
        phase.semilogx(frequency, columns[:, 1], label=label)
    magnitude.set_ylabel("gain (dB)")
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.legend()
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle("Open-loop Vod/Vid, typical corner, extracted core")
    save(figure, "open_loop")


def settling():
    time, columns = waveform("settle_fast")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(time * 1e9, columns[:, 0], label="Vod")
    axis.plot(time * 1e9, columns[:, 1], label="OUTP", linewidth=0.8)
    axis.plot(time * 1e9, columns[:, 2], label="OUTN", linewidth=0.8)
    time_axis(axis, "ns", "Fast-mode settling in the gain-of-2 stage, typical, extracted core")
    save(figure, "settle_fast")


def start_up():
    time, columns = waveform("startup_unity")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(time * 1e6, columns[:, 0], label="OUTP")
    axis.plot(time * 1e6, columns[:, 1], label="OUTN", linestyle="--")
    time_axis(axis, "us", "Unity feedback, 10 us supply ramp, slow mode, typical, extracted core")
    save(figure, "startup_unity")


def main():
    IMAGES.mkdir(parents=True, exist_ok=True)
    open_loop()
    settling()
    start_up()
    return 0


if __name__ == "__main__":
    sys.exit(main())
