# pigota

pigota is a fully differential two-stage Miller OTA on IHP SG13G2 (sg13_lv
MOS, 1.2 V) with a fast and a slow mode, selected by pin. It drives the
10-bit SAR ADC of a wearable patch: each output carries 1.5 pF of cap_cmim
and swings 1 V differential around 0.6 V. Fast mode serves bioimpedance and
ultrasound bursts, slow mode the optical heart-rate channel. The circuit is
hand-written SPICE in spice/, its sizes come from the sizing script in
sizing/, the core, the bias block and the analog top are drawn from the
kit's PCells by the scripts in layout/, the testbenches are plain ngspice decks in benches/, and the mode
controller is SystemVerilog in rtl/ with its stock-flow script in flow/ctrl/.
The behavioural model for OpenVAF is model/pigota.va, and the datasheet
and design notes are in doc/.

```
 MODE CLK RST_N EN                           VOCM (0.6 V)
      |                                         |
 +----+---------+ BIAS_FAST   +-----------------+--------------------------+
 | pigota_ctrl  |--CC_SLOW--->| pigota_core                                |
 +----+---------+             |  pigota_amp     NMOS pair, cascodes,       |
     READY                    |                 split PMOS loads, M6/M7    |--> OUTP
                              |  pigota_ccbank  Cc_fast, switched Cc_extra |--> OUTN
 IREF 10 uA  +-------------+  |  pigota_cmfb    rhigh divider, 5T EA,      |
  ---------->| pigota_bias |=>|                 start-up detector          |
 BIAS_FAST-->| IB1 IB2 IB3 |  |                                            |
             +-------------+  +--------------------------------------------+
 INP, INN --> pigota_core
```

## Results

The table gives every row of the specification with its limit, its value at
the typical corner and its worst value over the four corners (typical,
slow_hot, slow_cold, fast_cold). The core and the bias block are drawn
(layout/), and every figure comes from their extracted netlists in the
whole `signoff run signoff/pigota.toml` that `.ci/run` made on a clean
clone of commit 1e6c105. In function and modechange the controller's gate
netlist drives the modes from Icarus through ngspice's d_cosim. The model
row compares the Verilog-A model (model/pigota.va), with parameters fitted
from block runs of the extracted IP at the same corner, against the
extracted IP. The model's built-in parameters are the typical-corner fit,
and without a card it settles within 3.95 % of the extracted IP at typical
(row model_agree_shipped, whole run at 545e884). Other corners need the
card of datasheet section 9. The datasheet (doc/datasheet.md, section 4) gives every row
with its least, typical and greatest value and the corner of each,
including the project's own rows on noise, PSRR, CMRR, output swing,
READY, overload and start-up. Power and the gain-of-2 function at the
typical corner are specified there only.

| Row | Testbench | Limit | Typical | Worst (corner) | Source |
|---|---|---|---|---|---|
| Fast-mode unity-gain bandwidth | ac_fast | ≥ 50 MHz | 120.4 MHz | 89.6 MHz (slow_hot) | extracted |
| Slow-mode unity-gain bandwidth | ac_slow | ≥ 6 MHz | 12.7 MHz | 9.97 MHz (slow_hot) | extracted |
| Fast-mode phase margin | ac_fast | ≥ 55° | 87.6° | 84.9° (fast_cold) | extracted |
| Slow-mode phase margin | ac_slow | ≥ 55° | 74.7° | 71.2° (fast_cold) | extracted |
| Fast-mode CM-loop phase margin | cmloop_fast | ≥ 45° | 79.7° | 77.2° (fast_cold) | extracted |
| Slow-mode CM-loop phase margin | cmloop_slow | ≥ 45° | 72.8° | 69.5° (fast_cold) | extracted |
| Fast-mode DC gain | ac_fast | ≥ 60 dB | 72.4 dB | 63.6 dB (slow_hot) | extracted |
| Slow-mode DC gain | ac_slow | ≥ 60 dB | 75.3 dB | 70.4 dB (slow_hot) | extracted |
| Fast-mode settling to 0.1 %, gain-of-2 stage | settle_fast | ≤ 120 ns | 46.3 ns | 59.6 ns (slow_hot) | extracted |
| Fast-mode power | power | ≤ 1.3 mW | 1.147 mW | typical only | extracted |
| Slow-mode power | power | ≤ 0.2 mW | 0.178 mW | typical only | extracted |
| Gain error, gain-of-2 stage, both modes | function | ≤ 0.5 % (typical), ≤ 1 % | 0.087 % | 0.303 % (slow_hot) | extracted |
| Start-up from a 1 µs supply ramp | startup | ≤ 5 µs | 1.10 µs | 1.17 µs (slow_cold) | extracted |
| Verilog-A model against transistors, fast-mode settling | model | ≤ 15 % | 4.0 % | 8.0 % (slow_cold) | model and extracted |
| Offset sigma, 30 samples (stretch) | offset | ≤ 3 mV | 2.88 mV | typical only | extracted |
| Recovery after a change to fast mode, from MODE (stretch) | modechange | ≤ 500 ns | 254 ns | 259 ns (slow_cold) | extracted |
| Recovery after a change to slow mode, from MODE (stretch) | modechange | ≤ 500 ns | 393 ns | 448 ns (slow_cold) | extracted |

The drawn core has its own configuration, signoff/pigota_core.toml, which
gives zero DRC errors, an LVS match and the extracted capacitance of the
critical nets (22.2 fF on each X node, 25.8 fF on VCMFB, 53.4 fF on each
output, 7.7 fF on an input, 1.80 fF from each X to its output), each held
to its wire budget. signoff/pigota_bias.toml gives the bias block zero DRC
errors, an LVS match and fast-to-slow ratios within 0.71 % of their
designed values, and signoff/pigota_top.toml gives the top cell pigota
(133.30 by 133.06 µm, 17,737 µm²) zero DRC errors, an LVS match, a checked
LEF and 46.5 to 59.8 ns of fast-mode settling on the whole extracted top.

The mode controller's figures come from its own benches: 0 failures and 0
unknown outputs in the Icarus bench and reset test, and after the stock
OpenROAD flow 6.848 ns of setup slack, 0.094 ns of hold slack and 0 route
violations (ctrl_sim and ctrl_flow). In the stage, READY rises 39 to 46 ns
after 0.1 % settling in every mode change and after a reset pulse
(modechange, row ready_after_settling).

Three of the project's own rows are not met: the output common mode
overshoots by 50 to 130 mV once during a slow supply ramp, against 20 mV
(startup_ripple and the two startup_unity_ripple rows). They are listed in
signoff/pending with the other open items, and `make pending` prints the
list.

## Required tools

The project needs ngspice, OpenVAF, Icarus Verilog, Yosys with read_slang,
OpenROAD with the ORFS flow under $FLOW_HOME, KLayout, Magic, netgen, the
ihp-sg13g2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off
command, which is required. `.ci/run` stops when one of them is missing
and installs pytest, numpy and klayout into build/venv.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last
line of `SIGNOFF OPEN` means that every failing item is listed in
signoff/pending, which CI prints after the run.

## Test command

    make check

`make check` runs the unit tests with pytest, then `signoff run` on every
configuration in signoff/, whole, and prints signoff/pending. It fails on
SIGNOFF FAIL or SIGNOFF ERROR. CI runs it through `.ci/run`.

## Getting started

Two commands set everything up on a fresh machine with the tools above.
The first runs the whole IP amplifying in the gain-of-2 stage at the typical
corner, in both modes, and prints its figures. The second installs the
Python packages and runs the tests and the whole sign-off.

    make stage
    bash .ci/run

## Other targets

| Target | What it does |
|---|---|
| make model | Compiles model/pigota.va with OpenVAF into build/model (also part of `make all`) |
| make gds | Draws pigota_core, pigota_bias and the top pigota into build/gds/ (also part of `make all`) |
| make lef | Writes the top's LEF abstract with Magic into build/lef/pigota.lef (also part of `make all`) |
| make layout-png | Draws the three cells and their pictures into doc/img/ |
| make size | Runs the sizing loop at slow_hot and fast_cold, writes sizing/history.csv and the point's sizes into build/sizing/ |
| make size-adopt | Copies the loop's sizes into spice/pigota_sizes.spice and redraws the core |
| make ctrl-netlist | Gate netlist of the mode controller on the kit's cells, as SPICE and as an Icarus image for d_cosim (also part of `make all`) |
| make sheet | Writes the datasheet's table of section 4 from the last whole run |
| make design | gm/gds, node-X capacitance and the EA diode current at slow_hot into doc/design_run.txt |
| make crossings | Short benches at the crossings of the ranges, on the extracted core, into doc/crossings.md |
| make plots | Datasheet curves from fresh runs on the extracted core into doc/img/ |
| make test | Unit tests of the project's scripts |
| make ctrl | Logic bench and reset test of the mode controller |
| make ctrl-flow | Stock OpenROAD flow of the mode controller |

## Sizing

sizing/size.py sizes the stage-1 tail, the stage-2 sinks, the Cc_fast unit,
M6 and the nulling resistor Rz. The Miller relations, with the node-X
capacitance and the nulling resistor's zero and pole, give a first point at
the targets, and the interpolating loop then retargets unity-gain
bandwidth, slew rate and phase margin. Where a fit is singular or gives a
target that is not positive or repeats one tried before, the loop takes a
secant step on Broyden's estimate of each figure's sensitivity to every
target, and a random target only when that step fails too. Each evaluation
runs the open-loop, slew and reset-phase benches at slow_hot and fast_cold
on the schematic, 11 ngspice runs on one thread each, and the script picks
each figure's worst corner. The targets are the goals for the extracted
core (65 MHz, 65 V/µs and 60° in fast mode) divided by the measured ratio
of extracted to schematic figures. The loop stops when every figure lies
within a band of 10 % above its target and the slow-mode, reset-phase and
gain floors hold, or after 24 evaluations, and writes the point's sizes
into build/sizing/. `make size-adopt` copies them into
spice/pigota_sizes.spice and redraws the core. With seed 1 the loop reached
its band at the 16th evaluation, after five fitted steps
(sizing/history.csv), in a run made before the secant step was added. That
point was not adopted, because it draws 0.978 mW in fast mode against an
aim of 0.8 mW and leaves its reset-phase margin on the floor (datasheet,
section 7).

The unit tests hold the loop to these cases. An analytic plant with coupled
power laws must reach the band within 18 evaluations (seed 1 takes 6, and
took 16 with the interpolation alone), and a copy of the loop patched to
re-apply its start targets instead of its fits must fail that test. A
second plant, in which UGB falls as the PM target rises and PM falls as the
UGB target rises, must reach the band within 12 evaluations (seed 1 takes
8), where the interpolation alone was still out of band after 20. A copy of
the Miller relations with the Cc root mis-scaled by a factor of 2, made by
a patch that the test applies, must give other Cc units than the known
answers. The worst-case pick is checked with unequal corners in every
order, and a garbled, empty, failed or missing ngspice log must raise an
error.
