# ----------------------------------------------------------------------------
# size.py  Miller sizing and ngspice retargeting at the worst corners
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
import tomllib
from pathlib import Path

import numpy

from readers.cards import CardError, read_sizes, spice_number
from readers.log import LogError, parse_figures
from readers.table import read_columns
from sizing import miller
from sizing.measure import efficiency, slew_rate
from sizing.retarget import BAND, retarget, worst
from sizing.roots import bisect

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pigota.limits.toml"


# ----------------------------------------------------------------------------
# Targets and loop
# ----------------------------------------------------------------------------

# Extracted over schematic at the worst corner of each row, from the
# datasheet's comparison (section 4): schematic run at 8080b78, extracted
# run at 8b6e3ba, same sizes. Settling stands in for slew rate.
EXTRACTED_UGB_FAST = 81.8 / 81.2
EXTRACTED_UGB_SLOW = 9.71 / 9.72
EXTRACTED_PM_FAST  = 85.0 / 83.5
EXTRACTED_SLEW     = 62.3 / 62.2
EXTRACTED_PM_SLOW  = 71.6 / 71.2
EXTRACTED_PM_RESET = 73.2 / 72.4

# Goals for the extracted core, fast mode, at the corner that is worst for
# each. The UGB keeps 15 MHz over the 50 MHz limit. With the tail and the
# pair held, SR / UGB is Itail / gm1, about 1 V/us per MHz at slow_hot, so
# the slew goal follows; the 1 V output step then slews in about 15 ns.
GOAL = {"ugb_mhz": 65.0, "slew_vus": 65.0, "pm_deg": 60.0}
SENSE = {"ugb_mhz": "min", "slew_vus": "min", "pm_deg": "min"}
LOOP_CORNERS = ("slow_hot", "fast_cold")

# Slow mode and the reset-phase loops are not retargeted, but a point must
# hold these floors as well: the slow-mode UGB goal and the limits of the
# other rows that the knobs move. No extracted figure of the slow
# reset-phase margin was compared, so it is held at its limit.
FLOOR = {"ugb_slow_mhz":      7.5 / EXTRACTED_UGB_SLOW,
         "pm_slow_deg":       55.0 / EXTRACTED_PM_SLOW,
         "pm_reset_deg":      55.0 / EXTRACTED_PM_RESET,
         "pm_reset_slow_deg": 55.0,
         "gain_db":           60.0}
RESET_FIGURE = {"ac_reset_fast": "pm_reset_deg", "ac_reset_slow": "pm_reset_slow_deg"}

# The loop aims at the schematic, so every goal is divided by its ratio.
SPEC = {"ugb_mhz":  GOAL["ugb_mhz"] / EXTRACTED_UGB_FAST,
        "slew_vus": GOAL["slew_vus"] / EXTRACTED_SLEW,
        "pm_deg":   GOAL["pm_deg"] / EXTRACTED_PM_FAST}

SEED            = 1
MAX_EVALUATIONS = 24


# ----------------------------------------------------------------------------
# Circuit constants
# ----------------------------------------------------------------------------

LOAD           = 2.0e-12    # CL a side: SAR 1.5 pF, gain-of-2 network, sense cap, drains
RATIO_NOMINAL  = 10.0       # RHP zero over UGB in Eq. 1, which sets the least Cc

# Node X without Cc: the drains, the switched-out bank, the start-up
# pull-down and the extracted wire, plus Cgs of every M6 finger
# (doc/design_run.txt at slow_hot, 16 fingers; wires testbench).
NODE_X_FIXED   = 33e-15
CGS6_FINGER    = 5.6e-15

# Stage 2 is sized for the margin with Rz = 2 / gm6, the top of the range
# the plan gives, and Rz is then set for the margin with the gm6 that the
# whole fingers give. Brought down onto the crossover (the 11 um resistor),
# the zero lifted the bandwidth and cost 9 deg of margin at fast_cold.
NULLING_NOMINAL = 2.0
NULLING_RANGE   = (0.0, 8.0)
# fast_cold over slow_hot UGB, fast mode, schematic with the drawn sizes
CORNER_SPREAD  = 167.0 / 82.2

# The mode currents come from pigota_bias and hold over the corners.
# M5 is ng_tail fingers against IB1's 2-finger diode, and one unit of IB1
# returns through the NMOS cascode replica. Each stage-2 sink finger
# carries half of IB2 (283 uA in 23 fingers at slow_hot, make design).
IB1            = 10e-6
SINK_FINGER    = 283e-6 / 23
M6_EFFICIENCY  = 10.0       # gm/Id of M6, as drawn at 16 fingers and 283 uA

CC_UNITS       = 3          # XCF1 to XCF3 in pigota_ccbank
CMIM_AREA      = 1.5e-3     # F/m^2, cmim_core CJ of the kit's typical capacitor model
CMIM_EDGE      = 40e-12     # F/m, cmim_core CJSW

# rppd of 1 um width at bcs and -20 C, for the margin at fast_cold
RPPD_SHEET     = 234.0 * (1.0 - 170e-6 * 47.0)
RPPD_ENDS      = 70.0        # ohm, both heads; the length is in um at 1 um width

# ----------------------------------------------------------------------------
# Guards
# ----------------------------------------------------------------------------

# The error amplifier's diodes, which are not resized here, set most of
# the load current for a 60 uA tail. At 12 fingers (50 uA) the loads
# outran the pair and the output common mode sat at 0.573 V at slow_hot.
TAIL_FINGERS   = (14, 14)
# Under 12 fingers of M7 with 12 of M6, the slow-mode margin at fast_cold
# falls under 57 deg (54.3 deg at 8 M6 fingers), because the slow stage-2
# current is the same ratio of IB2.
SINK_FINGERS   = (12, 24)
M6_FINGERS     = (12, 60)
# The CM loop crosses over at about a third of the UGB through the same Cc.
# Units under 10 um put its reset-phase margin under 45 deg at fast_cold.
# With the wire loads at the layout budgets, units under 12 um leave the
# fast reset-phase margin at ss MOS, bcs passives, 1.08 V and 85 C within
# 2 deg of its limit (56.2 deg at 10 um, 65.1 deg at 12 um).
CC_SIDE        = (12.0, 30.0)   # um
RZ_LENGTH      = (2.0, 12.0)    # um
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
    ["wf_tail", "l_tail", "ng_tail"],
    ["wf_m6", "l_m6", "ng_m6"],
    ["wf_m7", "l_m7", "ng_m7"],
    ["w_ccf", "w_cce"],
    ["l_rz"],
    ["w_bnc"],
]

COLUMNS = (14, 13)

# The pair is no knob. Fewer than six fingers raise VGS1 and pull the tail
# node under 0.15 V at slow_cold, which the loop's corners do not see, and
# leave too little gate area for 3 mV of offset sigma; the layout's common
# centroid (ABBAAB over BAABBA) is drawn for six.
FIXED = {
    "wf_pair": "2u",     # finger of the pair, the gm/Id sweep uses it
    "ng_pair": "6",      # held, see above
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
    "w_bnc":   "0.7u",   # NMOS cascode bias replica
}

KNOBS = ["ng_tail", "w_ccf_um", "ng_m6", "ng_m7", "l_rz_um"]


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


def sizes_from_cards(cards):
    """The knobs of a sizes file, in the units of device_sizes()."""
    return {"ng_tail": int(spice_number(cards["ng_tail"])),
            "w_ccf_um": round(spice_number(cards["w_ccf"]) * 1e6, 3),
            "ng_m6": int(spice_number(cards["ng_m6"])),
            "ng_m7": int(spice_number(cards["ng_m7"])),
            "l_rz_um": round(spice_number(cards["l_rz"]) * 1e6, 3)}


def sizes_text(sizes):
    values = dict(FIXED)
    for name in ("ng_tail", "ng_m6", "ng_m7"):
        values[name] = str(sizes[name])
    values["w_ccf"] = f"{sizes['w_ccf_um']:g}u"
    values["l_rz"] = f"{sizes['l_rz_um']:g}u"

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


def node_x(m6_fingers):
    return NODE_X_FIXED + CGS6_FINGER * m6_fingers


def zero_ratio(phase, cc, c1, load=LOAD, low=0.2, high=1000.0):
    """m = gm6 / gm1 that gives the phase margin with Rz = NULLING_NOMINAL / gm6.

    The margin rises with m, so the root is bracketed and bisected. A
    margin out of reach inside [low, high] returns the nearer end.
    """
    return bisect(lambda ratio: miller.nulled_phase_margin(cc, ratio, load, c1, NULLING_NOMINAL),
                  phase, low, high, geometric=True)


def nulling_ratio(phase, cc, m, c1, load=LOAD):
    """Rz gm6 that gives the phase margin at this m, within NULLING_RANGE."""
    return bisect(lambda ratio: miller.nulled_phase_margin(cc, m, load, c1, ratio),
                  phase, *NULLING_RANGE)


def tail_fingers(current):
    """Even M5 fingers whose tail, less the replica's unit, reaches current."""
    count = 2 * math.ceil(current / IB1 + 1.0)
    return min(max(count, TAIL_FINGERS[0]), TAIL_FINGERS[1])


def tail_current(count):
    return (count / 2 - 1) * IB1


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


def relations(target, c1):
    """Cc, the currents, gm1 and gm6 for a target.

    Eq. 1 (with C1) gives the least Cc, and the tail follows from
    Itail = SR Cc in whole fingers. Cc is then Itail / SR, so that the
    rounded tail still gives the target slew rate. gm1 = w0 Cc at slow_hot.
    The margin is aimed at fast_cold, where the UGB is CORNER_SPREAD times
    higher, so gm6 = m w0 Cc is taken there, and stage 2 carries it at
    M6's design gm/Id or the current that slews CL + Cc, whichever is more.
    """
    omega = 2.0 * math.pi * target["ugb_mhz"] * 1e6
    slew = target["slew_vus"] * 1e6
    least = miller.compensation(min(target["pm_deg"], 80.0), RATIO_NOMINAL, LOAD, c1)
    tail = tail_current(tail_fingers(miller.tail_current(slew, least)))
    cc = max(least, tail / slew)

    m = zero_ratio(target["pm_deg"], cc, c1)
    gm6 = miller.output_transconductance(m, omega * CORNER_SPREAD, cc)
    stage2 = max(gm6 / M6_EFFICIENCY, miller.output_current(slew / 2.0, cc, LOAD))
    return {"cc": cc, "least_cc": least, "tail": tail, "m": m, "stage2": stage2,
            "gm1": miller.input_transconductance(omega, cc), "gm6": gm6}


def device_sizes(target, tables):
    limited = []

    def bounded(name, value, bounds):
        if not bounds[0] <= value <= bounds[1]:
            limited.append(name)
        return min(max(value, bounds[0]), bounds[1])

    # C1 follows M6, so the relations are taken twice
    ng_m6 = M6_FINGERS[0]
    for _ in range(2):
        limited.clear()
        values = relations(target, node_x(ng_m6))
        ng_tail = tail_fingers(values["tail"] + IB1 / 2)
        ng_m7 = bounded("ng_m7", math.ceil(values["stage2"] / SINK_FINGER), SINK_FINGERS)
        ng_m6, m6_limited = fingers(values["gm6"], ng_m7 * SINK_FINGER, tables["m6"], M6_FINGERS)

    # Rz for the margin with the gm6 that the whole fingers give
    stage2 = ng_m7 * SINK_FINGER
    gm6 = stage2 * float(_interpolate_log(stage2 / ng_m6, *tables["m6"]))
    omega = 2.0 * math.pi * target["ugb_mhz"] * 1e6 * CORNER_SPREAD
    c1 = node_x(ng_m6)
    nulling = nulling_ratio(target["pm_deg"], values["cc"], gm6 / (omega * values["cc"]), c1)
    if not NULLING_RANGE[0] < nulling < NULLING_RANGE[1]:
        limited.append("nulling")
    length = bounded("l_rz", (nulling / gm6 - RPPD_ENDS) / RPPD_SHEET, RZ_LENGTH)

    side = bounded("w_ccf", unit_side(values["cc"]), CC_SIDE)
    if m6_limited:
        limited.append("ng_m6")
    return {"ng_tail": ng_tail,
            "w_ccf_um": round(round(side / GRID) * GRID, 1),
            "ng_m6": ng_m6, "ng_m7": ng_m7,
            "l_rz_um": round(round(length / GRID) * GRID, 1),
            "limited": "+".join(limited)}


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


def read_corners(path=LIMITS):
    """The [[corner]] entries of the locked limits, by name."""
    try:
        entries = tomllib.loads(Path(path).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: no corners ({error})") from None
    return {entry["name"]: entry for entry in entries}


def spiceinit(osdi):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def header(models, corner, cells):
    # The kit's sections as signoff takes them for the corner: MOS by process,
    # passives typ unless the corner names bcs or wcs. itl1 is raised so that
    # Newton alone finds the operating point at every candidate. The gmin and
    # source stepping fallback logs "failed" notes, which stop the log reader.
    passive = {"res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}
    lines = [f"* run at {corner['name']}",
             f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}",
             f".lib {models / 'cornerRES.lib'} res_{passive['res']}",
             f".lib {models / 'cornerCAP.lib'} cap_{passive['cap']}",
             ".option seed=1 reltol=1e-4 method=gear itl1=500",
             f".temp {corner['temp']:g}",
             f".param vdd={corner['vdd']:g}"]
    lines += [f".include ../spice/{cell}.spice" for cell in cells]
    return lines


def write_deck(source, target, lines):
    """Copy a deck with lines placed after its title line."""
    text = Path(source).read_text().splitlines()
    if not text:
        raise SimulationError(f"{source}: deck empty")
    Path(target).write_text("\n".join([text[0]] + lines + text[1:]) + "\n")


def start_deck(deck, command="ngspice"):
    """Start one deck in batch mode in its own folder; finish_deck() waits."""
    deck = Path(deck)
    executable = shutil.which(command)
    if executable is None:
        raise SimulationError(f"{command} not found")
    stream = open(deck.with_suffix(".log"), "w")
    process = subprocess.Popen([executable, "-b", deck.name], cwd=deck.parent,
                               stdout=stream, stderr=subprocess.STDOUT)
    return deck, command, process, stream


def finish_deck(job):
    """Wait for a started deck and return its log text and path."""
    deck, command, process, stream = job
    returncode = process.wait()
    stream.close()
    log = deck.with_suffix(".log")
    text = log.read_text(errors="replace") if log.is_file() else ""
    if returncode != 0:
        lines = text.splitlines()
        errors = [line for line in lines if "error" in line.lower()]
        detail = "\n".join(errors[:5] or lines[-5:])
        raise SimulationError(f"{deck}: {command} exited with {returncode}\n{detail}")
    return text, log


def run_deck(deck, command="ngspice"):
    """Run one deck in batch mode in its own folder and return its log text."""
    return finish_deck(start_deck(deck, command))


# ----------------------------------------------------------------------------
# Characterisation and evaluation
# ----------------------------------------------------------------------------

class Bench:
    """Run folders of one sizing run, all made from one snapshot of the
    checkout, so that edits made to it meanwhile do not mix in."""

    DECKS = (ROOT / "benches" / "ac_fast.sp", ROOT / "benches" / "ac_slow.sp",
             ROOT / "benches" / "ac_open.inc", ROOT / "benches" / "ac_reset_fast.sp",
             ROOT / "benches" / "ac_reset_slow.sp", ROOT / "benches" / "ac_reset.inc",
             ROOT / "sizing" / "slew_fast.sp",
             ROOT / "sizing" / "gmid_fast.sp", ROOT / "sizing" / "power_op.sp")

    def __init__(self, work, kit, corners):
        self.work = Path(work)
        self.kit = kit
        self.corners = corners
        self.count = 0
        self.source = self.work / "source"
        self.slew_start = None

    def snapshot(self):
        for name in ["source"] + [path.name for pattern in ("characterisation_*", "evaluation_*")
                                  for path in self.work.glob(pattern)]:
            shutil.rmtree(self.work / name, ignore_errors=True)
        self.work.mkdir(parents=True, exist_ok=True)

        shutil.copytree(ROOT / "spice", self.source / "spice")
        benches = self.source / "benches"
        benches.mkdir()
        for path in self.DECKS:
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

    def deck(self, benches, source, name, corner, cells):
        deck = benches / f"{name}.sp"
        write_deck(benches / source, deck, header(self.kit["models"], self.corners[corner], cells))
        return deck

    def characterise(self):
        """gm/Id of an M6 finger at fast_cold, where the margin is aimed."""
        benches = self.folder("characterisation_fast_cold")
        text, log = run_deck(self.deck(benches, "gmid_fast.sp", "gmid_run", "fast_cold", []))
        parse_figures(text, [], source=str(log))
        m6 = read_columns(benches / "gmid_m6.dat", ["v-sweep", "id"])
        return {"m6": efficiency(self.corners["fast_cold"]["vdd"] - m6["v-sweep"], m6["id"])}

    def evaluate(self, sizes):
        self.count += 1
        started = time.perf_counter()
        folder = f"evaluation_{self.count:02d}"
        benches = {corner: self.folder(f"{folder}/{corner}", sizes)
                   for corner in LOOP_CORNERS + ("typical",)}
        cells = ["pigota_core", "pigota_bias"]

        # every deck of the point at once, one thread each
        jobs = {}
        for corner in LOOP_CORNERS:
            for kind in ("ac_fast", "ac_slow", "slew_fast", "ac_reset_fast", "ac_reset_slow"):
                jobs[kind, corner] = start_deck(
                    self.deck(benches[corner], f"{kind}.sp", f"{kind}_run", corner, cells))
        jobs["power", "typical"] = start_deck(
            self.deck(benches["typical"], "power_op.sp", "power_run", "typical", cells))

        results = {corner: {} for corner in LOOP_CORNERS}
        try:
            for (kind, corner), job in jobs.items():
                text, log = finish_deck(job)
                if kind == "ac_fast":
                    results[corner].update(
                        parse_figures(text, ["gain_db", "ugb_mhz", "pm_deg"], source=str(log)))
                elif kind == "ac_slow":
                    figures = parse_figures(text, ["ugb_mhz", "pm_deg"], source=str(log))
                    results[corner]["ugb_slow_mhz"] = figures["ugb_mhz"]
                    results[corner]["pm_slow_deg"] = figures["pm_deg"]
                elif kind.startswith("ac_reset"):
                    figures = parse_figures(text, ["pm_deg"], source=str(log))
                    results[corner][RESET_FIGURE[kind]] = figures["pm_deg"]
                elif kind == "slew_fast":
                    parse_figures(text, [], source=str(log))
                    wave = read_columns(benches[corner] / "slew_fast.dat", ["time", "vod"])
                    results[corner]["slew_vus"] = slew_rate(
                        wave["time"], wave["vod"], self.slew_start, SLEW_LOW, SLEW_HIGH) / 1e6
                else:
                    power = parse_figures(text, ["fast_ua", "slow_ua"], source=str(log))
        finally:
            for job in jobs.values():
                if job[2].poll() is None:
                    job[2].kill()
                    job[2].wait()
                job[3].close()

        # worst corner of every figure
        senses = dict(SENSE, **{name: "min" for name in FLOOR})
        picks = worst(results, senses)
        figures = {name: value for name, (value, _) in picks.items()}
        figures["corners"] = " ".join(f"{name}@{corner}" for name, (_, corner) in picks.items())
        supply = self.corners["typical"]["vdd"]
        figures["fast_mw"] = (power["fast_ua"] + IREF_UA) * supply / 1e3
        figures["slow_mw"] = (power["slow_ua"] + IREF_UA) * supply / 1e3
        figures["seconds"] = round(time.perf_counter() - started, 1)
        print(f"evaluation {self.count:2d}  " + " ".join(f"{name}={sizes[name]}" for name in KNOBS)
              + f"  ugb {figures['ugb_mhz']:6.2f} MHz  slew {figures['slew_vus']:5.1f} V/us"
              f"  pm {figures['pm_deg']:5.1f} deg  slow ugb {figures['ugb_slow_mhz']:5.2f} MHz"
              f"  slow pm {figures['pm_slow_deg']:5.1f} deg  power {figures['fast_mw']:.3f}"
              f"/{figures['slow_mw']:.3f} mW"
              + (f"  limited {sizes['limited']}" if sizes.get("limited") else ""), flush=True)
        return figures


IREF_UA = 10.0    # the bench reference current, counted in the power as the power bench does
# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def floor_misses(performance):
    return [f"floor {name}" for name, floor in FLOOR.items() if performance[name] < floor]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.size")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing",
                        help="folder for the result's pigota_sizes.spice and the runs")
    parser.add_argument("--history", type=Path, default=ROOT / "sizing" / "history.csv")
    args = parser.parse_args(argv)
    sizes_path = args.out / "pigota_sizes.spice"
    if sizes_path.exists():
        sizes_path.unlink()

    started = time.perf_counter()
    bench = Bench(args.out / "runs", kit_paths(), read_corners())
    drawn = sizes_from_cards(bench.snapshot())
    tables = bench.characterise()

    print("targets at the schematic, band " + f"{BAND:.0%}: " + ", ".join(
        f"{name} {value:.2f}" for name, value in SPEC.items()) + "; floors "
        + ", ".join(f"{name} {value:.2f}" for name, value in FLOOR.items()))
    print("drawn sizes: " + " ".join(f"{name}={drawn[name]}" for name in KNOBS))
    first = relations(SPEC, node_x(drawn["ng_m6"]))
    print(f"relations at the targets: Cc {first['cc'] * 1e12:.3f} pF (Eq. 1 "
          f"{first['least_cc'] * 1e12:.3f}), Itail {first['tail'] * 1e6:.0f} uA, "
          f"m {first['m']:.2f}, I2 {first['stage2'] * 1e6:.0f} uA, "
          f"gm1 {first['gm1'] * 1e6:.0f} uS, gm6 {first['gm6'] * 1e3:.2f} mS at fast_cold")

    outcome = retarget(SPEC, lambda target: device_sizes(target, tables), bench.evaluate,
                       SEED, MAX_EVALUATIONS, args.history, checks=floor_misses)
    elapsed = time.perf_counter() - started

    best = " ".join(f"{name}={outcome.sizes[name]}" for name in KNOBS)
    if not outcome.converged:
        print(f"no point in band in {MAX_EVALUATIONS} evaluations ({elapsed:.0f} s); "
              f"nearest {best}; history in {args.history}", file=sys.stderr)
        return 1

    sizes_path.write_text(sizes_text(outcome.sizes))
    print(f"in band at evaluation {outcome.iterations} ({elapsed:.0f} s): {best}; "
          f"{sizes_path}, history in {args.history}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, SizingError, CardError, LogError, ValueError) as error:
        print(f"size.py: {error}", file=sys.stderr)
        sys.exit(2)
