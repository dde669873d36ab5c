# ----------------------------------------------------------------------------
# size.py  Miller sizing and ngspice retargeting, fast mode
# ----------------------------------------------------------------------------
"""Sizing of pigota after Kuo, Chen and Parng, "An Automatic Synthesizer for
CMOS Operational Amplifiers", sections 4 and 5."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy

from readers.cards import CardError, read_sizes, spice_number
from readers.log import LogError, parse_figures
from readers.table import read_columns
from sizing import miller
from sizing.measure import efficiency, slew_rate
from sizing.retarget import retarget
from sizing.roots import bisect

ROOT = Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------------
# Targets and loop
# ----------------------------------------------------------------------------

# typical corner at 1.2 V in fast mode, slew of the differential output.
# The Cc unit's 12 um floor sets Cc, so the fixed tail gives about 90 V/us;
# settling at slow_hot still takes about half of its 120 ns.
SPEC = {"ugb_mhz": 90.0, "slew_vus": 85.0, "pm_deg": 60.0}

# The loop stops at the first evaluation that meets every target, or gives
# up after MAX_ITERATIONS evaluations and leaves the sizes file alone.
SEED           = 1
MAX_ITERATIONS = 20
MARGIN         = 0.01       # Eq. 14 aimed 1 % above every target


# ----------------------------------------------------------------------------
# Circuit constants
# ----------------------------------------------------------------------------

LOAD           = 2.0e-12    # CL a side: SAR 1.5 pF, gain-of-2 network, sense cap, drains
NODE_X         = 0.15e-12   # C1: Cgs6, cascode drains, switched-out bank
RATIO_NOMINAL  = 12.0       # RHP zero over UGB, pigota architecture section 5
RATIO_MIN      = 10.0       # the zero stays at least ten times above the UGB
SUPPLY         = 1.2        # M6 source in gmid_fast.sp

# The currents are set by pigota_bias and do not move with the sizes.
# M5 sinks 7 IB1 units and one returns through the NMOS cascode replica.
TAIL_CURRENT   = 60e-6
PAIR_CURRENT   = 30e-6      # one device of the pair
STAGE2_CURRENT = 276e-6     # IB2 of 24 uA, 23 sink fingers against a 2-finger diode

CC_UNITS       = 3          # XCF1 to XCF3 in pigota_ccbank
CMIM_AREA      = 1.5e-3     # F/m^2, cmim_core CJ of the kit's typical capacitor model
CMIM_EDGE      = 40e-12     # F/m, cmim_core CJSW

# Fewer than six pair fingers raise VGS1 and pull the tail node under
# 0.15 V at slow_cold, which the typical-corner loop does not see, and
# leave too little gate area for 3 mV of offset sigma.
PAIR_FINGERS   = (6, 24)
M6_FINGERS     = (4, 60)
# The CM loop crosses over at about a third of the UGB through the same Cc.
# Units under 10 um put its reset-phase margin under 45 deg at fast_cold.
# With the wire loads at the layout budgets, units under 12 um leave the
# fast reset-phase margin at ss MOS, bcs passives, 1.08 V and 85 C within
# 2 deg of its limit (56.2 deg at 10 um, 65.1 deg at 12 um).
CC_SIDE        = (12.0, 30.0)   # um
GRID           = 0.1            # um

# slew levels, inside the 1 V differential full scale
SLEW_LOW       = 0.2
SLEW_HIGH      = 0.5


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

# One row of the file per line, as in the hand-written version.
LAYOUT = [
    ["wf_pair", "l_pair", "ng_pair"],
    ["wf_ncas", "l_ncas", "ng_ncas"],
    ["wf_load", "l_load"],
    ["wf_pcas", "l_pcas", "ng_pcas"],
    ["wf_tail", "l_tail"],
    ["wf_m6", "l_m6", "ng_m6"],
    ["wf_m7", "l_m7"],
    ["w_ccf", "w_cce"],
    ["l_rz"],
    ["w_bnc"],
]

COLUMNS = (14, 13)

FIXED = {
    "wf_pair": "2u",     # finger of the pair, the gm/Id sweep uses it
    "l_pair":  "0.5u",   # L >= 0.5 um keeps VTN off the reverse short-channel rise
    "wf_ncas": "5u",
    "l_ncas":  "0.5u",
    "ng_ncas": "4",      # cascodes over M1/M2, poles above 1 GHz
    "wf_load": "3u",     # wide loads for VSD headroom, fast devices hot at 1.08 V
    "l_load":  "0.5u",   # short: the CMFB mirror node carries 15 of these gates
    "wf_pcas": "5u",
    "l_pcas":  "0.5u",
    "ng_pcas": "4",
    "wf_tail": "4u",
    "l_tail":  "1u",     # every IB1 mirror, ratios set the currents
    "wf_m6":   "5u",
    "l_m6":    "0.25u",  # short to keep C1 down
    "wf_m7":   "2u",
    "l_m7":    "0.5u",   # IB2 sinks, ratio sets the stage-2 current
    "w_cce":   "10u",    # slow-mode Cc_extra, not sized here
    "l_rz":    "7u",     # Cc_fast nulling resistor, about 1.9 kohm at typical
    "w_bnc":   "0.7u",   # NMOS cascode bias replica
}

class SizingError(RuntimeError):
    pass


def check_template(cards, source):
    """Refuse a sizes file whose names or fixed values differ from FIXED.

    The file is rewritten whole, so a card added or changed by hand would
    otherwise be lost without a word.
    """
    names = [name for row in LAYOUT for name in row]
    if sorted(cards) != sorted(names):
        added = sorted(set(cards) - set(names))
        missing = sorted(set(names) - set(cards))
        raise SizingError(f"{source}: cards differ from size.py (added {added}, missing {missing})")
    changed = [f"{name}={cards[name]} (size.py {FIXED[name]})" for name in FIXED
               if not math.isclose(spice_number(cards[name]), spice_number(FIXED[name]),
                                   rel_tol=1e-9)]
    if changed:
        raise SizingError(f"{source}: fixed sizes differ from size.py: {', '.join(changed)}")


def sizes_text(sizes):
    values = dict(FIXED)
    values["ng_pair"] = str(sizes["ng_pair"])
    values["ng_m6"] = str(sizes["ng_m6"])
    values["w_ccf"] = f"{sizes['w_ccf_um']:g}u"

    lines = ["* " + "-" * 76,
             "* pigota_sizes.spice  Device sizes, generated by sizing/size.py",
             "* " + "-" * 76]
    for row in LAYOUT:
        cells = [f"{name}={values[name]}" for name in row]
        padded = [cell.ljust(width) for cell, width in zip(cells[:-1], COLUMNS)]
        lines.append(".param " + "".join(padded) + cells[-1])
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Miller relations to device sizes
# ----------------------------------------------------------------------------

def unit_side(capacitance):
    """Side in um of a square cmim unit, CC_UNITS of which give capacitance."""
    unit = capacitance / CC_UNITS
    edge = 4.0 * CMIM_EDGE
    side = (-edge + math.sqrt(edge * edge + 4.0 * CMIM_AREA * unit)) / (2.0 * CMIM_AREA)
    return side * 1e6


def bank_capacitance(side_um):
    side = side_um * 1e-6
    return CC_UNITS * (CMIM_AREA * side * side + 4.0 * CMIM_EDGE * side)


def zero_ratio(phase, cc, load=LOAD, c1=NODE_X, low=1.0, high=1000.0):
    """m = gm6 / gm1 that gives the phase margin with this Cc and C1.

    The margin rises with m, so the root is bracketed and bisected. A
    margin out of reach inside [low, high] returns the nearer end.
    """
    return bisect(lambda ratio: miller.phase_margin(cc, ratio, load, c1), phase, low, high,
                  geometric=True)


def fingers(transconductance, current, table, bounds):
    """Whole fingers that give the transconductance at a fixed current.

    table is (current per finger, gm/Id) from the characterisation run.
    Returns (fingers, limited), limited being True when a bound was taken.
    """
    per_finger, ratio = table

    def reached(count):
        return current * float(_interpolate_log(current / count, per_finger, ratio))

    low, high = bounds
    if reached(low) >= transconductance:
        return low, True
    if reached(high) <= transconductance:
        return high, True
    return int(round(bisect(reached, transconductance, float(low), float(high), steps=60))), False


def _interpolate_log(value, points, values):
    if not points[0] <= value <= points[-1]:
        raise SizingError(f"{value:.3g} A a finger is outside the characterised range "
                          f"{points[0]:.3g} to {points[-1]:.3g} A")
    return numpy.interp(math.log(value), numpy.log(points), values)


def relations(target):
    """Cc, gm1 and gm6 for a target, with the currents held.

    Itail = SR Cc is solved for Cc because the tail is fixed. gm1 = w0 Cc,
    and gm6 = m w0 Cc with m from the phase margin, C1 included.
    """
    omega = 2.0 * math.pi * target["ugb_mhz"] * 1e6
    cc = TAIL_CURRENT / (target["slew_vus"] * 1e6)
    m = max(zero_ratio(target["pm_deg"], cc), RATIO_MIN)
    return {"cc": cc, "m": m,
            "gm1": miller.input_transconductance(omega, cc),
            "gm6": miller.output_transconductance(m, omega, cc)}


def device_sizes(target, tables):
    values = relations(target)
    ng_pair, pair_limited = fingers(values["gm1"], PAIR_CURRENT, tables["pair"], PAIR_FINGERS)
    ng_m6, m6_limited = fingers(values["gm6"], STAGE2_CURRENT, tables["m6"], M6_FINGERS)

    side = unit_side(values["cc"])
    side_limited = not CC_SIDE[0] <= side <= CC_SIDE[1]
    side = min(max(side, CC_SIDE[0]), CC_SIDE[1])
    side = round(round(side / GRID) * GRID, 1)

    sizes = {"ng_pair": ng_pair, "w_ccf_um": side, "ng_m6": ng_m6}
    limited = [name for name, flag in (("ng_pair", pair_limited), ("w_ccf", side_limited),
                                       ("ng_m6", m6_limited)) if flag]
    if limited:
        sizes["limited"] = "+".join(limited)
    return sizes


def nominal_check(spec):
    """Cc for the phase margin at the nominal m with C1, and the currents
    and transconductances that this Cc asks for."""
    omega = 2.0 * math.pi * spec["ugb_mhz"] * 1e6
    slew = spec["slew_vus"] * 1e6
    cc = miller.compensation(spec["pm_deg"], RATIO_NOMINAL, LOAD, NODE_X)
    return {"cc": cc,
            "tail": miller.tail_current(slew, cc),
            "stage2": miller.output_current(slew, cc, LOAD),
            "gm1": miller.input_transconductance(omega, cc),
            "gm6": miller.output_transconductance(RATIO_NOMINAL, omega, cc)}


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

class SimulationError(RuntimeError):
    pass


def kit_paths():
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    paths = {"models": root / "models", "osdi": root / "osdi"}
    for path in paths.values():
        if not path.is_dir():
            raise SimulationError(f"kit folder missing: {path}")
    return paths


def spiceinit(osdi):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def header(models, cells):
    # itl1 is raised so that Newton alone finds the operating point at every
    # candidate. The gmin and source stepping fallback logs "failed" notes,
    # which stop the log reader.
    lines = [f".lib {models / 'cornerMOSlv.lib'} mos_tt",
             f".lib {models / 'cornerRES.lib'} res_typ",
             f".lib {models / 'cornerCAP.lib'} cap_typ",
             ".option seed=1 reltol=1e-4 method=gear itl1=500",
             ".temp 27",
             ".param vdd=1.2"]
    lines += [f".include ../spice/{cell}.spice" for cell in cells]
    return lines


def write_deck(source, target, lines):
    """Copy a deck with lines placed after its title line."""
    text = Path(source).read_text().splitlines()
    if not text:
        raise SimulationError(f"{source}: deck empty")
    Path(target).write_text("\n".join([text[0]] + lines + text[1:]) + "\n")


def run_deck(deck, command="ngspice"):
    """Run one deck in batch mode in its own folder and return its log text."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    executable = shutil.which(command)
    if executable is None:
        raise SimulationError(f"{command} not found")
    with open(log, "w") as stream:
        result = subprocess.run([executable, "-b", deck.name], cwd=deck.parent,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        lines = text.splitlines()
        errors = [line for line in lines if "error" in line.lower()]
        detail = "\n".join(errors[:5] or lines[-5:])
        raise SimulationError(f"{deck}: {command} exited with {result.returncode}\n{detail}")
    return text, log


# ----------------------------------------------------------------------------
# Characterisation and evaluation
# ----------------------------------------------------------------------------

class Bench:
    """Run folders of one sizing run, all made from one snapshot of the
    checkout, so that edits made to it meanwhile do not mix in."""

    def __init__(self, work, kit):
        self.work = Path(work)
        self.kit = kit
        self.count = 0
        self.source = self.work / "source"
        self.slew_start = None

    def snapshot(self):
        for name in ["source", "characterisation"] + [
                path.name for path in self.work.glob("evaluation_*")]:
            shutil.rmtree(self.work / name, ignore_errors=True)
        self.work.mkdir(parents=True, exist_ok=True)

        shutil.copytree(ROOT / "spice", self.source / "spice")
        benches = self.source / "benches"
        benches.mkdir()
        for path in (ROOT / "benches" / "ac_fast.sp", ROOT / "benches" / "ac_open.inc",
                     ROOT / "sizing" / "slew_fast.sp", ROOT / "sizing" / "gmid_fast.sp"):
            if not path.is_file():
                raise SimulationError(f"{path}: missing")
            shutil.copy2(path, benches / path.name)

        match = re.search(r"\btstep=(\S+)", (benches / "slew_fast.sp").read_text())
        if not match:
            raise SimulationError("slew_fast.sp: no tstep parameter")
        self.slew_start = spice_number(match.group(1))

        cards = read_sizes(self.source / "spice" / "pigota_sizes.spice")
        check_template(cards, "spice/pigota_sizes.spice")
        return cards

    def folder(self, name, sizes=None):
        folder = self.work / name
        shutil.copytree(self.source, folder)
        if sizes is not None:
            (folder / "spice" / "pigota_sizes.spice").write_text(sizes_text(sizes))
        (folder / "benches" / ".spiceinit").write_text(spiceinit(self.kit["osdi"]))
        return folder / "benches"

    def characterise(self):
        benches = self.folder("characterisation")
        deck = benches / "gmid_run.sp"
        write_deck(benches / "gmid_fast.sp", deck, header(self.kit["models"], []))
        text, log = run_deck(deck)
        parse_figures(text, [], source=str(log))

        pair = read_columns(benches / "gmid_pair.dat", ["v-sweep", "id"])
        m6 = read_columns(benches / "gmid_m6.dat", ["v-sweep", "id"])
        return {"pair": efficiency(pair["v-sweep"], pair["id"]),
                "m6": efficiency(SUPPLY - m6["v-sweep"], m6["id"])}

    def evaluate(self, sizes):
        self.count += 1
        benches = self.folder(f"evaluation_{self.count:02d}", sizes)
        cells = ["pigota_core", "pigota_bias"]

        deck = benches / "ac_run.sp"
        write_deck(benches / "ac_fast.sp", deck, header(self.kit["models"], cells))
        text, log = run_deck(deck)
        figures = parse_figures(text, ["gain_db", "ugb_mhz", "pm_deg"], source=str(log))

        deck = benches / "slew_run.sp"
        write_deck(benches / "slew_fast.sp", deck, header(self.kit["models"], cells))
        text, log = run_deck(deck)
        parse_figures(text, [], source=str(log))
        wave = read_columns(benches / "slew_fast.dat", ["time", "vod"])
        slew = slew_rate(wave["time"], wave["vod"], self.slew_start, SLEW_LOW, SLEW_HIGH)

        figures["slew_vus"] = slew / 1e6
        print(f"evaluation {self.count:2d}  ng_pair={sizes['ng_pair']:<3d} "
              f"w_ccf={sizes['w_ccf_um']:.1f}u  ng_m6={sizes['ng_m6']:<3d} "
              f"ugb {figures['ugb_mhz']:6.2f} MHz  slew {figures['slew_vus']:6.1f} V/us  "
              f"pm {figures['pm_deg']:5.1f} deg  gain {figures['gain_db']:5.1f} dB"
              + (f"  limited {sizes['limited']}" if "limited" in sizes else ""), flush=True)
        return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.size")
    parser.add_argument("--out", type=Path,
                        help="folder for pigota_sizes.spice and history.csv")
    parser.add_argument("--work", type=Path,
                        help="folder for the ngspice runs (default build/sizing, or OUT/runs)")
    args = parser.parse_args(argv)

    if args.out:
        args.out.mkdir(parents=True, exist_ok=True)
        sizes_path, history_path = args.out / "pigota_sizes.spice", args.out / "history.csv"
    else:
        sizes_path = ROOT / "spice" / "pigota_sizes.spice"
        history_path = ROOT / "sizing" / "history.csv"
    work = args.work or (args.out / "runs" if args.out else ROOT / "build" / "sizing")

    started = time.perf_counter()
    bench = Bench(work, kit_paths())
    bench.snapshot()
    tables = bench.characterise()

    # nominal point and first sizes
    nominal = nominal_check(SPEC)
    first = relations(SPEC)
    print(f"nominal, m = {RATIO_NOMINAL:g}: Cc {nominal['cc'] * 1e12:.3f} pF, "
          f"Itail {nominal['tail'] * 1e6:.1f} uA (held {TAIL_CURRENT * 1e6:.0f}), "
          f"I2 {nominal['stage2'] * 1e6:.0f} uA "
          f"(held {STAGE2_CURRENT * 1e6:.0f}), gm1 {nominal['gm1'] * 1e6:.0f} uS, "
          f"gm6 {nominal['gm6'] * 1e3:.2f} mS")
    print(f"held currents: Cc {first['cc'] * 1e12:.3f} pF, m {first['m']:.2f}, "
          f"gm1 {first['gm1'] * 1e6:.0f} uS, gm6 {first['gm6'] * 1e3:.2f} mS")

    outcome = retarget(SPEC, lambda target: device_sizes(target, tables), bench.evaluate,
                       SEED, MAX_ITERATIONS, history_path, MARGIN)
    elapsed = time.perf_counter() - started

    if not outcome.converged:
        print(f"no size met every target in {MAX_ITERATIONS} iterations ({elapsed:.0f} s), "
              f"{sizes_path} left as it was, history in {history_path}", file=sys.stderr)
        return 1

    sizes_path.write_text(sizes_text(outcome.sizes))
    print(f"met every target at iteration {outcome.iterations} ({elapsed:.0f} s): "
          f"{sizes_path}, history in {history_path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, SizingError, CardError, LogError, ValueError) as error:
        print(f"size.py: {error}", file=sys.stderr)
        sys.exit(2)
