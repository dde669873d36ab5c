# pigota datasheet

## 1. Description

pigota is a fully differential two-stage Miller OTA on IHP SG13G2, built
from sg13_lv MOS, rhigh and cap_cmim and supplied at 1.2 V. It works from
1.08 to 1.32 V and from −20 to 85 °C. Two speeds are selected by pin: fast
mode for bioimpedance and ultrasound bursts and slow mode for the optical
heart-rate channel. The amplifier drives the 10-bit SAR ADC of a wearable
patch, with 1.5 pF on each output and a full scale of 1 V differential
around 0.6 V.

The core (pigota_core), the bias block (pigota_bias) and the analog top
(pigota) are drawn in KLayout from the kit's PCells (section 6.6). Unless a
figure is marked otherwise, it comes from the extracted core and bias
block, Magic's netlists with wire capacitance, simulated in ngspice by the
named testbench in the whole `signoff run signoff/pigota.toml` that
`.ci/run` made on a clean clone of commit 1e6c105, with the sizes of this
datasheet. The table of section 4.1 and the model figures of section 9 come
from the whole `signoff run signoff/pigota.toml` at commit 545e884, which
gave the same value as 1e6c105 for every row that both runs have. Figures
marked schematic come from the same testbenches on the schematic
with the estimated wire loads at the layout budgets (commit 8080b78), and
figures marked model from the behavioural model of section 9.

## 2. Pins

The analog top cell `pigota` has the pins below, in netlist order.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | 0 V |
| INP, INN | input | Differential input, common mode at VOCM |
| OUTP, OUTN | output | Differential output, 0.35 to 0.85 V each |
| VOCM | input | Output common-mode reference, 0.6 V, drives gates only |
| IREF | input | 10 µA reference current into an NMOS diode |
| BIAS_FAST | input | 1 selects the fast-mode currents |
| CC_SLOW | input | 1 connects Cc_extra |

The mode controller `pigota_ctrl` drives BIAS_FAST and CC_SLOW, and it has
a power-down output for the analog top, which does not take it yet
(section 3.2). Its pins are listed below in netlist order. Its delays are
counts of clk. At the slow corners the output settles 191 ns after
BIAS_FAST falls, and READY follows 5 clocks later, so a clock faster than
about 26 MHz raises READY before the output has settled. rst_n must be
held low by a supply monitor until VDD reaches 1.08 V and asserted again
on any dip below it, because the controller's flip-flops keep READY high
through a brown-out.

| Pin | Direction | Description |
|---|---|---|
| clk | input | 20 MHz nominal, at most 25 MHz, timing closed at 10 ns |
| rst_n | input | Reset, active low, from a supply monitor. Raises bias_fast, cc_slow and pd and clears ready at once, released through two flip-flops |
| mode | input | 1 requests fast mode, through a two-flip-flop synchroniser |
| en | input | 1 operates, 0 powers down. Low acts on the outputs as rst_n does, released through the same two flip-flops |
| bias_fast, cc_slow | output | To the analog top |
| pd | output | 1 when powered down, in reset too. Not connected, because the analog top has no PD input yet |
| ready | output | 1 when the output can be sampled |

## 3. Operation

### 3.1 Modes

The two controls give four states, of which the controller uses three.

| BIAS_FAST | CC_SLOW | State |
|---|---|---|
| 1 | 0 | Fast |
| 0 | 1 | Slow |
| 1 | 1 | Transition and reset, fast currents with the large Cc, stable |
| 0 | 0 | Never driven |

MODE passes two synchroniser flip-flops, so the controller acts on the
second or third rising clock edge after a MODE edge. To enter fast mode
BIAS_FAST rises first and CC_SLOW falls 2 clocks later. To enter slow mode
CC_SLOW rises first and BIAS_FAST falls 2 clocks later. READY falls on the
first step and rises 1 clock after CC_SLOW falls (fast) or 5 clocks after
BIAS_FAST falls (slow). These counts come from the recovery measured after
the last step in the gain-of-2 stage (section 4.3), at most 10.3 ns after
CC_SLOW falls and 191 ns after BIAS_FAST falls (both at slow_cold), which
leaves 40 and 59 ns to spare at 20 MHz. READY therefore rises 250 to 300 ns
after MODE for fast mode and 450 to 500 ns after MODE for slow mode. It
stays high for up to 3 clocks after a MODE edge, until the synchroniser
passes the request on, so a sample taken then belongs to the old mode.

The controller acts only on rising edges of clk. While the clock is
stopped, a change of MODE does nothing: the controls stay in the old mode,
READY stays high for the old mode, and a sample taken then belongs to the
old mode. The change is made once the clock runs again.

MODE is sampled, not filtered. A pulse on MODE that spans a rising clock
edge, 30 ns long for example, is taken by the synchroniser and runs a whole
sequence: the controller starts the change, turns back to the
mode that MODE asks for, and passes through (1,1) both ways. From slow
mode, BIAS_FAST is high for 3 clocks and READY is low for 8 clocks
(400 ns at 20 MHz); from fast mode, CC_SLOW is high for 3 clocks and READY
is low for 4 clocks (200 ns). A pulse that falls between two rising edges
is not seen. MODE should therefore be driven free of glitches, from a
register for example.

![Mode change to slow and back](img/mode_change.png)

The plot above shows a change to slow mode and back, with MODE stepped 2 ns
after a rising clock edge (modechange at typical, extracted core, `make
plots`). The output dips when Cc_extra is switched in and recovers on the
fast currents before BIAS_FAST falls.

### 3.2 Reset, power-down and READY

rst_n resets the controller, and en powers the IP down when it is low. The
two inputs are independent and can fall and rise in any order. When either
falls, BIAS_FAST, CC_SLOW and PD rise and READY falls at once, without a
clock and from either mode. Raising a control is always safe, so the
controls wait in (1,1) for as long as either input is low. PD is high in
reset as well, because en is not known at power-on, and so every output is
known as soon as rst_n is low, whatever the level of en. en must be driven
to a valid level whenever rst_n is high. With the clock stopped the
outputs stay in this state, through the release as well, until the clock
runs again.

The release is the rise of the later of rst_n and en. It passes two
flip-flops, so that no flip-flop leaves reset inside its recovery window,
and PD falls on the second rising clock edge after it. The controller then
treats (1,1) as a change to slow mode and drops BIAS_FAST after the overlap
of 2 clocks, on the fourth rising clock edge after the release. BIAS_FAST
is dropped only by this step of the synchronous logic, never by rst_n or en
itself, so (0,0) cannot occur. When MODE is high at the release, the
request reaches the controller one clock after that step, so BIAS_FAST is
low for one clock before it rises again, and CC_SLOW falls 2 clocks later.

A wake count of 160 clocks (8 µs at 20 MHz) begins at the release. READY
rises at the end of the count, 162 clocks after the release, without any
request. A mode request made during the count is carried out at once, and
READY then waits for both the count and the sequence. The resets measured
in the gain-of-2 stage are given in section 4.3.

The wake count equals the start-up count, which covers the 5 µs start-up
limit and the slow-mode recovery. PD is high in reset, so every release is
a wake and one count serves both. The wake-up from power-down has not been
measured yet. Until it is, the count stays at the start-up count, whose
8 µs covers the wake-up budgets of 2 µs in fast mode and 5 µs in slow mode.

The analog top does not take PD yet, because power-down of the core and of
the bias block is not built. en low therefore holds the amplifier biased in
(1,1) with READY low, and it does not reduce the supply current. In the
testbenches en is held high and PD is left open.

### 3.3 Start-up

The amplifier starts from 0 V in any feedback connection. Where the inputs
follow the outputs (unity feedback, or a slow supply ramp with the inputs
joined to the outputs), a state exists with the pair off, both X nodes at
VDD and the outputs at 0 V. A detector in the common-mode block sees the
error amplifier steer more than twice the sense-side current into its
reference side, and pulls both X nodes down through two small NMOS devices
until the outputs rise. The detector's output ST is held by a diode, so
each pull-down copies half of the excess current and eases off as the
outputs approach VOCM. In steady operation ST sits at about 70 mV and the
pull-downs are off.

While the supply ramps, the output common mode stays near 0 V until VDD
reaches 0.62 to 0.84 V, depending on the corner, then rises to VOCM with a
single overshoot and follows the ramp. The overshoot and the dip behind it
are 50 to 130 mV in the stage with a 1 µs ramp and 74 to 119 mV in unity
feedback with 10 µs and 100 µs ramps (startup, startup_unity), which misses
the project's own limit of 20 mV. Before the diode was added, ST switched
fully and the output common mode saw-toothed at an 80 to 140 ns period for
as long as VDD lay between about 0.5 and 0.8 V, with supply spikes of
several hundred µA. At a change from slow to fast mode the output common
mode dips for a few nanoseconds, and the detector then acts briefly. The
recovery figures of section 4 include this.

## 4. Electrical characteristics

### 4.1 Rows over the corners

The table below gives every row of signoff/pigota.toml, the specification's
rows first and then the project's own, with the least, typical and greatest
value over the corners and the corner of each extreme. The corners are
typical (tt, 1.2 V, 27 °C), slow_hot (ss, 1.08 V, 85 °C, wcs passives),
slow_cold (ss, 1.08 V, −20 °C, wcs) and fast_cold (ff, 1.32 V, −20 °C,
bcs). Rows with samples give each sample's corner and number, and their
typical figure is the median of the typical corner's samples. "Extracted"
means the drawn core and bias block from Magic's netlists with wire
capacitance. The stretch rows gate nothing, and rows listed in
signoff/pending are printed with their values but are not met. The table is written by `make sheet` from the values of the whole
run named in its first line.

<!-- sheet: begin -->
Generated by benches/sheet.py from build/signoff/pigota/spec/values.csv and signoff/pigota.toml at commit 545e884. Do not edit.

| Row | Testbench | Limit | Min | Typical | Max | Unit | Source |
|---|---|---|---|---|---|---|---|
| ugb_fast | ac_fast | ≥ 50 | 89.63 (slow_hot) | 120.4 | 158.2 (fast_cold) | MHz | extracted |
| ugb_slow | ac_slow | ≥ 6 | 9.973 (slow_hot) | 12.68 | 17.38 (slow_cold) | MHz | extracted |
| pm_fast | ac_fast | ≥ 55 | 84.93 (fast_cold) | 87.64 | 91.24 (slow_cold) | deg | extracted |
| pm_slow | ac_slow | ≥ 55 | 71.16 (fast_cold) | 74.74 | 94.07 (slow_cold) | deg | extracted |
| cm_pm_fast | cmloop_fast | ≥ 45 | 77.24 (fast_cold) | 79.74 | 83.57 (slow_cold) | deg | extracted |
| cm_pm_slow | cmloop_slow | ≥ 45 | 69.51 (fast_cold) | 72.79 | 85.96 (slow_cold) | deg | extracted |
| gain_fast | ac_fast | ≥ 60 | 63.61 (slow_hot) | 72.4 | 75.63 (fast_cold) | dB | extracted |
| gain_slow | ac_slow | ≥ 60 | 70.36 (slow_hot) | 75.29 | 79.92 (fast_cold) | dB | extracted |
| settle_fast | settle_fast | ≤ 120 | 36.7 (fast_cold) | 46.26 | 59.56 (slow_hot) | ns | extracted |
| power_fast | power | ≤ 1.3 | 1.147 (typical) | 1.147 | 1.147 (typical) | mW | extracted |
| power_slow | power | ≤ 0.2 | 0.1777 (typical) | 0.1777 | 0.1777 (typical) | mW | extracted |
| function_typical | function | ≤ 0.5 | 0.08666 (typical) | 0.08666 | 0.08666 (typical) | % | extracted |
| function_corners | function | ≤ 1 | 0.06035 (fast_cold) | 0.08666 | 0.3032 (slow_hot) | % | extracted |
| startup | startup | ≤ 5 | 1.101 (fast_cold) | 1.101 | 1.165 (slow_cold) | us | extracted |
| model_agree | model | ≤ 15 | 3.955 (typical) | 3.955 | 8.038 (slow_cold) | % | model and extracted |
| ctrl_bench | ctrl_sim | ≤ 0 | 0 (typical) | 0 | 0 (typical) | count | RTL in Icarus |
| ctrl_reset | ctrl_sim | ≤ 0 | 0 (typical) | 0 | 0 (typical) | count | RTL in Icarus |
| ctrl_setup_slack | ctrl_flow | ≥ 0 | 6.848 (typical) | 6.848 | 6.848 (typical) | ns | routed gates |
| ctrl_hold_slack | ctrl_flow | ≥ 0 | 0.0942 (typical) | 0.0942 | 0.0942 (typical) | ns | routed gates |
| ctrl_route | ctrl_flow | ≤ 0 | 0 (typical) | 0 | 0 (typical) | count | routed gates |
| offset_sigma | offset | ≤ 3 (stretch) | 2.876 (typical, sigma of 30 samples) | 2.876 | 2.876 (typical, sigma of 30 samples) | mV | extracted |
| recover_to_fast | modechange | ≤ 500 (stretch) | 252.3 (fast_cold) | 254.4 | 259 (slow_cold) | ns | extracted |
| recover_to_slow | modechange | ≤ 500 (stretch) | 360.6 (fast_cold) | 392.5 | 447.8 (slow_cold) | ns | extracted |
| op_drift_fast | ac_fast | ≤ 1 | 1.49e-06 (slow_cold) | 2.241e-05 | 3.848e-05 (slow_hot) | mV | extracted |
| op_drift_slow | ac_slow | ≤ 1 | 1.773e-05 (fast_cold) | 2.614e-05 | 3.312e-05 (slow_hot) | mV | extracted |
| cm_op_drift_fast | cmloop_fast | ≤ 1 | 6.745e-06 (slow_hot) | 1.69e-05 | 4.623e-05 (slow_cold) | mV | extracted |
| cm_pm_reset_fast | cmloop_fast | ≥ 45 | 60.33 (fast_cold) | 62.91 | 97.28 (slow_cold) | deg | extracted |
| cm_op_drift_slow | cmloop_slow | ≤ 1 | 1.779e-05 (fast_cold) | 2.721e-05 | 4.522e-05 (slow_hot) | mV | extracted |
| cm_pm_reset_slow | cmloop_slow | ≥ 45 | 59.77 (fast_cold) | 62.48 | 77.12 (slow_cold) | deg | extracted |
| pm_reset_fast | ac_reset_fast | ≥ 55 | 72.95 (slow_hot) | 76.59 | 78.85 (fast_cold) | deg | extracted |
| pm_reset_slow | ac_reset_slow | ≥ 55 | 66.23 (fast_cold) | 68.51 | 78.34 (slow_cold) | deg | extracted |
| settle_fast_mc | settle_fast | ≤ 120 | 58.14 (slow_hot sample 6) |  | 60.87 (slow_hot sample 8) | ns | extracted |
| settle_offset | settle_offset | ≤ 120 | 36.8 (fast_cold) | 46.39 | 59.66 (slow_hot) | ns | extracted |
| function_ctrl_rails | function | ≤ 10 | 0.011 (slow_cold) | 0.024 | 0.049 (fast_cold) | mV | extracted |
| function_offset | function_offset | ≤ 1 | 0.0607 (fast_cold) | 0.08708 | 0.3196 (slow_hot) | % | extracted |
| function_offset_ctrl_rails | function_offset | ≤ 10 | 0.011 (slow_cold) | 0.024 | 0.049 (fast_cold) | mV | extracted |
| ready_after_settling | modechange | ≥ 0 | 39.33 (slow_cold) | 44.08 | 45.99 (fast_cold) | ns | extracted |
| modechange_ctrl_rails | modechange | ≤ 10 | 1.672e-05 (slow_hot) | 6.093e-05 | 0.0002384 (fast_cold) | mV | extracted |
| reset_cc_first | modechange | ≥ 0 | 340 (fast_cold) | 340.3 | 340.3 (slow_cold) | ns | extracted |
| overload_held | overload | ≤ 0.25 | 0.0435 (slow_cold) | 0.1063 | 0.1465 (slow_hot) | mV | extracted |
| overload_sample | overload | ≤ 0.1 | 0 (typical) | 0 | 0 (typical) | % | extracted |
| startup_ripple | startup | ≤ 20 | 50.06 (slow_hot) | 53.4 | 130.4 (slow_cold) | mV | extracted |
| startup_unity | startup_unity | ≤ 15 | 9.753 (slow_hot) | 9.853 | 9.946 (fast_cold) | us | extracted |
| startup_unity_ripple | startup_unity | ≤ 20 | 76.31 (slow_cold) | 78.8 | 85.36 (fast_cold) | mV | extracted |
| startup_unity_ripple_slow_ramp | startup_unity | ≤ 20 | 74.16 (slow_cold tramp=100u) |  | 118.8 (fast_cold tramp=100u) | mV | extracted |
| startup_unity_after | startup_unity | ≤ 5 | 0 (typical) | 0 | 0 (typical) | us | extracted |
| offset_sigma_corners | offset | ≤ 3 | 2.848 (fast_cold, sigma of 30 samples) | 2.876 | 2.91 (slow_hot, sigma of 30 samples) | mV | extracted |
| cm_error_mc | offset | ≤ 30 | 0.3466 (slow_hot sample 2) |  | 19.18 (slow_hot sample 6) | mV | extracted |
| swing_fast | swing | ≥ 1 | 1.204 (slow_hot) | 2.033 | 2.215 (fast_cold) | V | extracted |
| swing_slow | swing | ≥ 1 | 1.693 (slow_hot) | 2.209 | 2.215 (fast_cold) | V | extracted |
| noise_op_cm | noise | ≤ 30 | 3.471 (typical) | 3.471 | 7.19 (fast_cold) | mV | extracted |
| noise_op_vod | noise | ≤ 50 | 0.0001681 (slow_hot) | 0.001489 | 0.00535 (fast_cold) | mV | extracted |
| noise_fast | noise | 10 to 250 | 143.9 (slow_cold) | 154.3 | 157 (slow_hot) | uV | extracted |
| noise_slow | noise | 10 to 250 | 78.22 (fast_cold) | 84.43 | 95.05 (slow_cold) | uV | extracted |
| noise_divider_fast | noise | ≥ 10 | 612.3 (slow_cold) | 749.3 | 757.3 (fast_cold) | nV | extracted |
| noise_divider_slow | noise | ≥ 10 | 736.3 (fast_cold) | 769.7 | 781.9 (slow_hot) | nV | extracted |
| noise_source_fast | noise | ≥ 1 | 61.42 (slow_hot) | 62.98 | 62.98 (typical) | uV | extracted |
| noise_source_slow | noise | ≥ 1 | 19.97 (fast_cold) | 20.38 | 22.94 (slow_cold) | uV | extracted |
| rejection_op_cm | rejection | ≤ 30 | 1.955 (slow_cold sample 9) | 7.885 (median of 10) | 22.26 (slow_hot sample 8) | mV | extracted |
| psrr_dc_fast | rejection | ≥ 40 | 63.6 (slow_hot sample 6) | 92.89 (median of 10) | 116.3 (typical sample 8) | dB | extracted |
| psrr_dc_slow | rejection | ≥ 40 | 70.94 (slow_cold sample 4) | 80.86 (median of 10) | 100.7 (fast_cold sample 6) | dB | extracted |
| psrr_1m_fast | rejection | ≥ 30 | 63.56 (slow_hot sample 6) | 85.34 (median of 10) | 101.4 (typical sample 8) | dB | extracted |
| psrr_1m_slow | rejection | ≥ 30 | 52.91 (slow_hot sample 5) | 64.01 (median of 10) | 89.87 (slow_cold sample 3) | dB | extracted |
| cmrr_dc_fast | rejection | ≥ 50 | 67.91 (slow_hot sample 9) | 80.74 (median of 10) | 112.1 (fast_cold sample 2) | dB | extracted |
| cmrr_dc_slow | rejection | ≥ 50 | 67.98 (fast_cold sample 4) | 78.38 (median of 10) | 113.3 (slow_hot sample 1) | dB | extracted |
| cmrr_1m_fast | rejection | ≥ 40 | 67.9 (slow_hot sample 9) | 80.54 (median of 10) | 104.7 (fast_cold sample 8) | dB | extracted |
| cmrr_1m_slow | rejection | ≥ 40 | 67.5 (fast_cold sample 4) | 76.39 (median of 10) | 90.84 (fast_cold sample 9) | dB | extracted |
| model_settle | model | ≤ 120 | 35.19 (fast_cold) | 44.43 | 56.7 (slow_hot) | ns | model and extracted |
| model_agree_shipped | model | ≤ 15 | 3.953 (typical) | 3.953 | 3.953 (typical) | % | model and extracted |
| model_agree_slow | model | ≤ 15 | 0.6378 (typical) | 0.6378 | 6.837 (slow_cold) | % | model and extracted |
| model_sweep | model | ≤ 0 | 0 (typical) | 0 | 0 (typical) | count | model and extracted |
| lub | rules | ≤ 20 | 7.957 (typical) | 7.957 | 7.957 (typical) | um | drawn GDS |
| wide_space | rules | ≤ 0 | 0 (typical) | 0 | 0 (typical) | count | drawn GDS |
<!-- sheet: end -->

Power is specified at the typical corner only. It covers the amplifier,
the bias block and IREF. The controller draws no current in the
testbenches, where its gates run in Icarus (section 4.3). Its own supply at
20 MHz is 6 to 10 µW by estimate (about 19 flip-flops at 20 fJ a cycle with
the clock buffers), not simulated, which leaves the slow-mode row 12 to
16 µW of room.

The drawn bias block moves the rows that depend on its currents very
little. With the same commit and the bias block on its schematic (the core
extracted, typical corner, a configuration made for this comparison only),
fast-mode power was 1.1466 mW against 1.1465 mW drawn, slow-mode power
0.17771 against 0.17769 mW, and recovery after a change to fast and to slow
mode 254.4 and 392.5 ns against 252.9 and 392.5 ns. The extracted bias
ratios lie within 0.71 % of their designed values (section 6.4). The
larger move came from the cascoded bias itself: the whole run at b61cfd5,
with the earlier bias on its schematic, gave 1.107 and 0.180 mW and
recovery of 253 and 387 ns at typical.

The noise rows are estimates from .noise of the open loop with one kit
rppd in series with each input, integrated from 1 kHz to each corner's
unity-gain frequency, because ngspice has no periodic noise analysis and
its devices make no noise in transient. The floors on the divider's and the
source resistors' contributions show that the rhigh and rppd noise models
are in the run. PSRR and CMRR are the differential gain over the gain from
VDD and from the input common mode to the differential output, taken with
the stage in reset at 10 Hz and at 1 MHz. A circuit without mismatch rejects
both exactly, so these rows are judged on 10 mismatch samples at each
corner. The output swing is the largest differential output, peak to peak,
at which the gain of the gain-of-2 stage stays within 0.1 % of its
small-signal value. startup_unity_after reads zero because the outputs are
inside their 10 mV bands before the 10 µs ramp ends.

### 4.2 Schematic against extracted

The extracted core and the schematic with the estimated loads at the wire
budgets are compared below at the worst corner of each row. The schematic
column comes from the whole run at commit 8080b78, the extracted column
from the run at 8b6e3ba, with the same sizes. Both runs predate the drawn
bias block, the X clamps and the start-up diode, and the bias block was on
its schematic in both.

| Parameter | Corner | Schematic | Extracted |
|---|---|---|---|
| Unity-gain bandwidth, fast | slow_hot | 81.2 MHz | 81.8 MHz |
| Unity-gain bandwidth, slow | slow_hot | 9.72 MHz | 9.71 MHz |
| Phase margin, fast | fast_cold | 83.5° | 85.0° |
| Phase margin, slow | fast_cold | 71.2° | 71.6° |
| CM-loop phase margin, fast | fast_cold | 76.1° | 77.3° |
| CM-loop phase margin, slow | fast_cold | 70.5° | 69.6° |
| CM-loop phase margin in reset, fast | fast_cold | 60.5° | 60.3° |
| Phase margin in reset, fast | slow_hot | 72.4° | 73.2° |
| DC gain, fast | slow_hot | 65.1 dB | 65.1 dB |
| Settling to 0.1 %, fast | slow_hot | 62.3 ns | 62.2 ns |
| Gain error, both modes | slow_hot | 0.227 % | 0.231 % |
| Model against transistors | slow_cold | 5.6 % | 6.0 % |
| Offset sigma, 30 samples | slow_hot | 1.88 mV | 2.27 mV |

The extracted wire loads sit under the budgets that the schematic carried
(section 6.6), so most figures move by under 2 %. The offset sigma differs
by more because the extracted netlist draws mismatch for every finger on
its own, so the two runs sample different draws.

The output common mode in the gain-of-2 stage lies between 0.593 and
0.607 V at the four corners in both modes (function), and within 7.5 mV of
0.6 V with the offset. In unity feedback with mismatch its sigma is 5.5 mV
over the 30 offset samples at typical, and the farthest of the 10 samples
at slow_hot sat 17.0 mV from 0.6 V. Settling and start-up include the slew
of the 1 V output step at a differential slew rate of about 90 V/µs at the
typical corner (the model bench's open-loop step).

### 4.3 Mode changes with the controller

The function, function_offset and modechange testbenches run pigota_ctrl's
gate netlist, synthesised by Yosys on the kit's standard cells (73 cells,
`make ctrl-netlist`), in Icarus through ngspice's d_cosim. The same
netlist as transistors took 354 s for one function run at slow_cold,
against 39 s through d_cosim. CLK (20 MHz, 0.5 ns edges), RST_N and MODE
reach the controller through kit rppd resistors and adc_bridge thresholds
at VDD/2, and its outputs drive the controls through dac_bridges with 0.2
ns edges and the stage's kit resistors. EN is held high by a digital
pull-up, which adds no node to the analog matrix, and PD is left open. A
0.3 ns delay stands for the flip-flops' clock-to-output time, which the
kit's cell models leave out. Reset is held low through the operating point
and the first clock, and own rows hold the controls within 10 mV of their
rails in the operating point and in each measured interval. d_cosim holds
the controller's outputs low in the operating point, before Icarus runs,
and the wrapper around the gates inverts CC_SLOW, so the operating point
sees slow mode. The reset in Icarus then raises BIAS_FAST 0.4 ns into the
transient, long before the stage's own reset ends at 100 ns.

modechange holds 0.5 V at the output of the gain-of-2 stage and steps MODE
2 ns before and 2 ns after a rising clock edge, to slow mode and back, and
pulses RST_N in fast mode. Its times, measured from the MODE edge (from the
RST_N release for the pulse), are given below (extracted, same run as
section 4.1).

| Change | Figure | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| To slow, MODE 2 ns before an edge | settled / READY | 341 / 453 ns | 383 / 453 ns | 393 / 453 ns | 306 / 453 ns |
| To slow, MODE 2 ns after an edge | settled / READY | 387 / 498 ns | 428 / 498 ns | 439 / 499 ns | 351 / 499 ns |
| To fast, MODE 2 ns before an edge | settled / READY | 208 / 252 ns | 210 / 252 ns | 213 / 252 ns | 206 / 252 ns |
| To fast, MODE 2 ns after an edge | settled / READY | 253 / 299 ns | 257 / 298 ns | 257 / 299 ns | 253 / 299 ns |
| RST_N pulse in fast mode | settled / READY | 346 ns / 8.09 µs | 349 ns / 8.09 µs | 351 ns / 8.09 µs | 345 ns / 8.09 µs |
| After the last step | settled, slow / fast | 139 / 5.7 ns | 180 / 8.9 ns | 191 / 10.3 ns | 103 / 4.1 ns |

The table above comes from the controller whose reset selected slow mode
at once. modechange now also ends with RST_N held low from fast mode, 2 ns
before a rising clock edge, and measures at both resets the time from
CC_SLOW rising through VDD/2 to the next fall of BIAS_FAST through it, or
to the end of the run where BIAS_FAST stays high in the held reset (row
reset_cc_first, at least 0). With reset holding (1,1), one run at typical
on the extracted core gave 340.2 ns for the pulse, where BIAS_FAST fell
190.5 ns after the release, and 426.3 ns to the end of the run for the
held reset. CC_SLOW crossed VDD/2 at most 0.41 ns after the RST_N edge,
BIAS_FAST stayed above 1.1999 V while RST_N was low, and the higher of the
two controls stayed above 1.1999 V over the whole run. In the held reset
the output settled to 0.1 % in (1,1) 88 ns after the RST_N edge, at
0.49958 V as in fast mode. The typical column of the table was repeated
within 1.1 ns, with READY 44.4 ns after settling at the least.

READY rises 40 to 46 ns after settling in every case. With MODE at the
worst phase, just after an edge, the counts put READY up to 500.3 ns after
MODE for slow mode, while settling stays within 441 ns. With the gates in
Icarus, one run at each corner took 47 to 60 s for function (46 to 50 s
before, with three transients of the stand-in controls), 65 to 81 s for
function_offset and 88 to 103 s for modechange (15 to 17 s before, with
the stand-ins), with the corners running at once on 8 cores.

### 4.4 Curves

The curves below come from `make plots`, which reruns the testbenches on
the extracted core.

![Open-loop response, fast mode](img/open_loop_fast.png)

![Open-loop response, slow mode](img/open_loop_slow.png)

![Fast-mode settling](img/settle_fast.png)

![Start-up in unity feedback](img/startup_unity.png)

In the typical start-up plot, fast mode shows a common-mode oscillation of
about 0.19 V peak to peak on both outputs while VDD passes 0.3 to 0.7 V,
below the operating range. It dies out before the ramp ends and was not
seen in slow mode. Its cause was not investigated, and only the typical
corner was plotted.

## 5. Application

The amplifier is characterised in a capacitive gain-of-2 stage with Cs of
1.0 pF and Cf of 0.5 pF from one 0.5 pF cmim unit, 1.5 pF of cmim on each
output, inputs through kit rppd resistors of 1 µm by 3.6 µm (about 1 kΩ at
typical) with 0.5 ns edges, and sg13_lv reset switches. The settling
figures of section 4 hold for this source. A larger source resistance adds
its own time constant with Cs to the settling time. In reset each input is
joined to its opposite output, across Cf, so the amplifier runs in unity
feedback and its offset is stored on Cs; the input common mode is then the
output common mode. Each reset switch is a T-switch of two transmission
gates in series (16 µm NMOS and 32 µm PMOS each), whose middle node is held
at VOCM while it is open. The gates are wide because in reset they sit
inside the loop with Cs behind them. The reset-phase rows of section 4
cover the differential and common-mode loops in that state.

A single transmission gate must not be used. While an overload holds an
output at a rail, the gate's NMOS or PMOS sees zero gate-source voltage and
leaks from the summing node into the output, which left 0.90 mV of error at
typical after a 1 µs overload of 1.0 V, until the next reset. With the
T-switch the summing node loses charge only through the gate of the input
pair, which the X clamps of section 6.1 keep small. After a 1 µs overload
of 1.0 V differential at the input, twice the full scale, followed by
0.25 V, the held output lies within 0.147 mV of its value without the
overload (slow_hot; 0.106 mV at typical), and the first sample after the
next reset shows no difference from the sample without the overload (0 %
printed at every corner; overload, rows overload_held and
overload_sample).

VOCM must be a low-impedance 0.6 V reference. IREF must be 10 µA from a
source that follows the supply ramp. The two controls must follow the order
of section 3.1, which pigota_ctrl guarantees.

## 6. Circuit

### 6.1 Stage 1

An NMOS pair of 6 fingers (2 µm by 0.5 µm) sits on a tail of 7 units of
IB1 (70 µA fast, 14 µA slow), of which one unit returns from the NMOS
cascode bias. NMOS cascodes stand over the pair and PMOS cascodes under the
loads. The NMOS cascode bias is a narrow replica standing on the tail node,
so the pair keeps its VDS wherever the input common mode puts the tail.
The PMOS cascode bias is a load replica under a narrow cascode diode. Each
load has one fixed finger on VBP and five fingers that mirror the error
amplifier's sense-side diode.

An NMOS follower from VBP (2 µm by 0.5 µm) holds each X node above about
VBP − VTN and is off at the operating point. In an overload
the pair's steered current would otherwise pull X to 0.2 V, putting the
cascode and the pair's on side into triode with the gate 0.5 V over the
channel, and the gate current then drained the summing node.

### 6.2 Stage 2 and compensation

Each side has a PMOS common-source device M6 of 16 fingers at L = 0.25 µm
and an NMOS sink of 23 fingers against a diode of 2 on IB2 (about 290 µA a
side fast, 45 µA slow). The Cc bank of each side holds Cc_fast, three cmim
units of 12 µm in series with a 1.9 kΩ rppd nulling resistor (7 µm), and
Cc_extra, seven units of 10 µm behind transmission gates at both plates.
When Cc_extra is out, both its plates are held at VOCM.

### 6.3 Common-mode loop

Each output is sensed by four rhigh segments of 27 µm (about 350 kΩ a leg
at the typical corner), shunted by a 7 µm cmim. The error amplifier is a
five-transistor stage with both loads diode-connected, so the sense-side
current follows CMI both ways. Its tail is 7.75 IB3 units (78 µA fast,
16 µA slow) into diodes of eight fingers, twice what the loads need, which
keeps the mirror pole well above the CM crossover in the reset phase. The
start-up detector compares a quarter of the reference-side diode's current
with a quarter of the sense-side diode's current, doubled, and the excess
flows into a diode (XSL, 2 µm by 0.5 µm) that the two X pull-downs mirror.

### 6.4 Bias

IREF flows into a cascoded NMOS reference of 4.4 units, and NMOS legs of
2 µm by 2 µm units set the mode currents through 1:1 PMOS turn-arounds.
Each leg has a cascode on VCN, a 1 µA replica that puts every leg's drain
at the reference's own drain voltage, and its mode switch sits above the
cascode, so the switch's drop lands on the cascode's drain and not on the
leg. The turn-arounds are 4 µm by 1 µm mirrors under low-voltage PMOS
cascodes on VCP. IB1 and IB3 switch in the same 5:1 ratio. IB2's slow leg
is 1.05 units, which trims the slow-mode power, and IB3's is 0.95 units,
which centres the output common mode in slow mode. Both are drawn a few
nanometres narrower than their ratio, because the narrow-width effect gives
a short finger more current. The slow legs stay on in fast mode, so the
designed fast-to-slow ratios are 5.00 on IB1, 11.05 / 1.05 = 10.52 on IB2
and 4.95 / 0.95 = 5.21 on IB3.

The table below gives the ratios of the bias testbench (benches/bias.sp,
the IB outputs into the core's own bias diodes) on the extracted bias block,
from `signoff run signoff/pigota_bias.toml` in the whole run at commit
1e6c105. An earlier bias without cascodes missed these by 5 to 8 %,
because its legs' drains sat 0.27 to 0.35 V above the reference diode's
near weak inversion (doc/failures.md, section 21).

| Corner | IB1 | IB2 | IB3 | Worst deviation |
|---|---|---|---|---|
| typical | 5.010 | 10.552 | 5.212 | 0.27 % |
| slow_hot | 4.998 | 10.501 | 5.202 | 0.21 % |
| fast_cold | 5.020 | 10.599 | 5.215 | 0.71 % |

### 6.5 Operating point at slow_hot

The small-signal parameters at slow_hot in fast mode come from
`make design` (schematic with the first estimated wire loads, before the
layout) and are listed below.

| Device | Id | gm | gm/gds |
|---|---|---|---|
| M1 (pair) | 27.9 µA | 393 µS | 13.9 |
| M1C (NMOS cascode) | 27.9 µA | 453 µS | 7.6 |
| M3F (fixed load) | 5.5 µA | 55 µS | 20.7 |
| M3M (mirrored load) | 22.3 µA | 241 µS | 25.0 |
| M3C (PMOS cascode) | 27.9 µA | 311 µS | 46.9 |
| M6 | 283 µA | 2.87 mS | 39.3 |
| M7 | 283 µA | 2.85 mS | 24.1 |

Node X carries 110 fF without Cc in fast mode (89 fF of it is Cgs of M6)
and 68 fF in slow mode. With CMI swept from 0.55 to 0.65 V the sense-side
diode current of the error amplifier runs from 24.4 to 49.1 µA in fast mode
and from 4.4 to 12.5 µA in slow mode, through the balance at VOCM.

### 6.6 Layout

layout/pigota_core.py draws the core from the kit's PCells (nmos, pmos,
cmim, rppd, rhigh, ptap1, ntap1, via_stack) and writes
build/gds/pigota_core.gds (`make gds`). The sizes are read from
spice/pigota_sizes.spice, so a resize redraws without an edit, and a size
that the PCells would draw broken stops the script with the parameter's
name. Each leaf is a subcell. The cell is 127 by 109 µm (13,843 µm²) and
is mirrored about its vertical axis with the P side on the left.

![pigota_core as drawn](img/pigota_core.png)

The floorplan is given below, top to bottom.

| Row | Centre | Each side |
|---|---|---|
| Amplifier, NWell | Stage-1 loads (fixed and CM fingers in one row), PMOS cascodes and their bias | M6 and M8 |
| Amplifier, substrate | NMOS cascodes, the pair in two rows (ABBAAB over BAABBA) with a dummy at each end, the tail row with the IB1 diodes | M7 and M9, split over a ptap1 row, with the X clamp between M7 or M9 and the M6 or M8 gate strap |
| Banks | | Switches and drivers at the top, Cc_fast and Rz at the inner edge, Cc_extra in the outer column beside them and in both columns below |
| Channel | VSS band, VCMFB and ST straight down, OUT runs to the divider | |
| CMFB | EA tail row with its diode, pair and loads interdigitated (ABBAABBA, no dummies), detector, divider legs interleaved P N P N, shunt caps | |

The plan's floorplan put Cc_fast beside the pair row and Cc_extra beside
the tail row, and M6 and M8 beside the loads. As drawn, each bank is a
column 66 µm tall beside the 34 µm of the amplifier, and M6 and M8 sit
beside the PMOS cascodes, so their gate straps lie on the X
line. The amplifier rests on the CMFB to keep VCMFB short, so each X riser
runs 37 µm up to its bank's X pin.

XP and XN reach their banks on Metal2 risers between the bank and the
amplifier. OUTP and OUTN leave the amplifier downwards to the channel above
the CMFB and meet the bank's outer run there, so no output wire runs beside
an X riser or an input. VOCM and CC_SLOW run on Metal4, and VDD reaches
the CMFB's rail by Metal2 risers outside the banks.

The extracted capacitance of each critical net is given below. Each counts
every capacitor that Magic extracts on the net, to ground and to other
nets; the kit's devices (cmim plates, junctions, gates) are in their
models and not counted here. The figures come from the wires testbench in
`signoff run signoff/pigota_core.toml`, which also gives zero DRC errors
and an LVS match.

| Net | Extracted | Budget |
|---|---|---|
| XP, XN | 22.20 fF, 22.20 fF | 25 fF each, equal within 2 fF |
| VCMFB | 25.81 fF | 30 fF |
| OUTP, OUTN | 53.40 fF, 53.38 fF | 60 fF each |
| INP, INN | 7.10 fF, 7.72 fF | 15 fF each |
| XP to OUTP, XN to OUTN | 1.80 fF each | 2 fF each |
| INP to OUTN minus INP to OUTP, and for INN | 0.000 fF | 0.5 fF |

Every portion of N+ active outside NWell lies within 7.96 µm of a ptap1,
by the project's own measurement (layout/rules.py). The kit's LU.b, as
signoff runs it, passes a device that touches the grown tap anywhere, so it
is not relied on for this.

#### The bias block

layout/pigota_bias.py draws pigota_bias and reads every device's width,
length, finger count and connections from spice/pigota_bias.spice, so a
change there reaches the GDS. The cell holds the netlist's 37 devices in
78.87 by 18.06 µm (1,424 µm²), with VSS along the bottom and VDD along the
top. `signoff run signoff/pigota_bias.toml` in the whole run at commit
1e6c105 gives zero DRC errors, an LVS match and the ratios of section 6.4.

![pigota_bias as drawn](img/pigota_bias.png)

The matching is listed below.

| Devices | As drawn |
|---|---|
| Reference diode and whole-unit legs | One row on the IREF gate line. Each half holds, from its outer end, a dummy, pairs of 2 µm by 2 µm unit fingers sharing a drain (IB2, IB1, IB3 and IB2 fast legs), IB2's odd fast finger and two of the diode's four fingers; IB1's single slow unit sits alone at the centre. The halves mirror each other, so every leg's centroid falls on the diode's. The diode's fingers are 2.17 µm wide, so they sit in actives of their own |
| Trimmed slow legs of IB2 and IB3 | At the two ends of the same row, on the IREF gate line |
| Leg cascodes | In a row of their own on the VCN gate line, one column a leg, grouped by output and centred over the unit row, the reference cascode in the middle |
| Leg switches | Each over its leg's cascode, same orientation |
| PMOS turn-arounds | Each diode and its output in one active (D O O D), the three pairs in one row with a dummy at each end; their cascodes, the VCP diode and the VCN feed follow in the same row, in one NWell with its ntap1 under the VDD rail |

#### The top

layout/pigota.py places pigota_core and pigota_bias and writes every wire
itself. The cell is 133.30 by 133.06 µm (17,737 µm², against an area
budget of 18,000 µm²). The bias sits under the core, mirrored so that its
outputs come in the core's order, and its VDD rail joins the core's bottom
rail. Where the bias's NWell meets a core well 0.06 µm above their joint,
the top closes the gap in NWell and nBuLay, which would otherwise break
NW.b, NW.d and NBL.b. IB1 to IB3 rise to the core on Metal5 with one jog each, CMS is tied
to CMI on Metal4 inside the CMFB, and VDD and VSS run as two 1 µm Metal2
rings round the cell. The inputs leave the core upwards on Metal5 and run
to the left edge over the top of the banks. OUTP drops to the joined VDD
rails and runs to the right edge on Metal4 above them, so it never runs
beside an input, and OUTN leaves straight to the right.

![pigota as drawn](img/pigota.png)

The pins are placed as listed below. Magic writes the LEF abstract
(build/lef/pigota.lef) from the GDS with `make lef`.

| Edge | Pins, top to bottom | Metal |
|---|---|---|
| Left | CC_SLOW, INN, INP, VOCM, BIAS_FAST, IREF | Metal4, except INN and INP on Metal5 |
| Right | OUTN, OUTP | OUTN on Metal5, OUTP on Metal4 |
| Every side | VDD (inner ring), VSS (outer ring) | Metal2 |

The electrical rows run on the extracted leaves (signoff/pigota.toml), so
the top's own wires are outside them. signoff/pigota_top.toml therefore
repeats fast-mode settling on the whole extracted top: 46.5 ns at
typical, 59.8 ns at slow_hot and 36.9 ns at fast_cold, against 46.3, 59.6
and 36.7 ns on the extracted leaves (settle_fast), both from the whole run
at commit 1e6c105.

Every portion of N+ active outside NWell in the top lies within 7.95 µm of
a ptap1, and no gap beside a wide line on Metal1 to Metal5 or TopMetal2 is
under its rule, wide beside wide included (layout/rules.py on the top, row
lub and row wide_space). The kit's wide-line spacing rules, as signoff runs
them, measure each metal against its own wide part, which shields a wide
line from another wide line beside it, so they are not relied on for this.

## 7. Sizing

sizing/size.py sizes the stage-1 tail, the stage-2 sinks, the Cc_fast unit,
M6 and the nulling resistor. It applies the Miller relations with the
node-X capacitance and the nulling resistor's zero and pole, and then
retargets unity-gain bandwidth, slew rate and phase margin with monomial
interpolants fitted to every earlier ngspice result, after Kuo, Chen and
Parng, "An Automatic Synthesizer for CMOS Operational Amplifiers", sections
4 and 5. Where a fit is singular or gives an unusable target, a secant step
on Broyden's estimate of the figures' sensitivity to the targets is taken
instead, because the interpolants alone can stall on a plant in which one
figure moves with another's target. Each evaluation runs the open-loop,
slew and reset-phase benches at slow_hot and fast_cold on the schematic,
and the worst corner of each figure is picked in the script (UGB and slew
rate at slow_hot, phase margin at fast_cold). The goals are set for the
extracted core (65 MHz, 65 V/µs and 60° in fast mode, 7.5 MHz in slow mode)
and divided by the ratio of extracted to schematic figures of section 4.2.
A point ends the loop only when every figure lies within 10 % above its
target, because margin beyond that band is paid for in power, and when the
slow-mode, reset-phase and gain floors hold as well.

The run in sizing/history.csv (`make size`, seed 1, 33 s), made before the
secant step was added, reached the band at its 16th evaluation, after five
fitted steps: 65.3 MHz, 70.5 V/µs and 64.2° with 14 tail and 19 sink
fingers, 12 M6 fingers, a 12.3 µm Cc unit and a 2.3 µm Rz (schematic). It
draws 0.978 mW in fast mode and 0.163 mW in slow mode at typical, above the
aims of 0.8 and 0.15 mW, and its fast reset-phase margin sits on its floor
(55.1° on the schematic). Points at 0.75 mW met the UGB goal but left the
reset-phase margins at 46.6° to 52.9°. The loop's point was therefore not
adopted, and the drawn sizes (14 tail and 23 sink fingers, 16 M6 fingers, a
12 µm Cc unit, a 7 µm Rz) stay, with the figures of section 4 (failure note
18). `make size-adopt` copies a point in band into spice/pigota_sizes.spice
and redraws the core.

## 8. Crossings

The shortest benches, function, modechange and settle_fast among them,
were run once on the extracted core at the crossings of the ranges, outside
CI, by `make crossings` (doc/crossings.md, commit 071db79, 7 min 51 s). The
crossings are fs and sf at 1.08 V and −20 °C, ff at 1.08 V and 85 °C, ss at
1.32 V and −20 °C, ss hot with bcs passives and ff cold with wcs passives.
Every row held at every crossing. The lowest figures were 56.6° of
fast-mode reset-phase CM margin (ff at 1.08 V and 85 °C), 65.7° of
fast-mode reset-phase margin, 65.1 dB of fast-mode gain and 0.239 % of gain
error (ss hot with bcs passives), 52.7 ns of settling (sf cold at 1.08 V),
401 ns from MODE to settling in slow mode (ss hot with bcs passives) and
42.0 ns from settling to READY (sf cold at 1.08 V).

The crossings were not rerun for the drawn bias block, the X clamps and the
start-up diode, because `make crossings` now extracts both leaves again for
each of its 66 runs, about 2.5 min a run on this machine. The overload
testbench alone was run at ff, 1.08 V and 85 °C on the extracted IP (commit
e632ed9). Its held error is 0.835 mV against the project's row of 0.25 mV,
so this crossing misses the row. There the X clamp no longer holds X up
(X falls to 0.21 V), and the input pair's gate current, which grows with
temperature, drains the summing node: 0.19 fC over the event on the
overloaded side. Wider clamps reduce it only slowly (0.852, 0.699 and
0.555 mV with 2, 4 and 8 µm on the schematic). The case is listed in
signoff/pending.

## 9. Behavioural model

model/pigota.va is a Verilog-A model for OpenVAF with the pins VDD, VSS,
INP, INN, OUTP, OUTN, VOCM, IREF and MODE. MODE is a continuous input, read
as V(MODE)/V(VDD) and limited smoothly by a tanh to m between 0 (slow) and
1 (fast), within 5e-5 of either end at the rails. In the gain-of-2 stage it
takes the place of the IP through model/pigota_model.spice, which ties MODE
to BIAS_FAST, leaves CC_SLOW open and puts 50 Ω in series with each input;
without that resistor the transient stalls in reset at some corners. The model is continuous in
time, and its poles are built from ddt on two internal nodes.

    vid = V(INP) - V(INN)
    C dv1/dt = SR C tanh(2 pi A0 fp1 vid / SR) - 2 pi fp1 C v1     (C = 1 pF scale)
    dv2/dt   = 2 pi fp2 (v1 - v2)
    V(OUTP)  = V(VOCM) + v2/2 and V(OUTN) = V(VOCM) - v2/2, each behind rout

For small signals this gives A0 / ((1 + s/2 pi fp1)(1 + s/2 pi fp2)), and for
a large input the differential output slews at SR. Each input carries Cin
to VSS, and IREF sees riref to VSS. The model draws no supply current and
has no output swing limit. A0, fp1, fp2 and SR are interpolated
geometrically between the two modes (P = P_slow (P_fast/P_slow)^m), and Cin
linearly.

The parameters are listed below with the figure that each comes from. Every
fitted figure comes from block runs of the extracted core and bias block,
through $SIGNOFF_NETLIST, that the model testbench makes at the same
corner. The open-loop AC and step runs use the loads of ac_fast and ac_slow
(1.5 pF of cmim and the gain-of-2 network on each output).

| Parameter | Meaning | Unit | Source |
|---|---|---|---|
| gain_fast, gain_slow | DC differential gain A0 | V/V | Open-loop AC at 1 Hz |
| fp1_fast, fp1_slow | Dominant pole | Hz | Fit of log magnitude and phase of the open-loop AC from UGB/30 to UGB, with A0 held |
| fp2_fast, fp2_slow | Second pole | Hz | Same fit, at most 100 times the UGB |
| slew_fast, slew_slow | Differential slew rate SR | V/s | Open-loop 0.4 V differential step, mean slope of Vod from 0.2 to 0.6 V, corrected for the tanh at the held input |
| cin_fast, cin_slow | Input capacitance per pin | F | Imaginary part of the input admittance at UGB/3 in the open-loop AC |
| rout | Output resistance per pin | Ω | Fixed at 10 Ω, which puts its pole with the load above 5 GHz |
| riref | IREF load | Ω | Fixed at 50 kΩ |

The fitted parameters at the four corners are given below, under the
names that a model card gives them, with the model's own unity-gain
frequency and the transistors' UGB and phase margin from the same AC run.
With the extracted IP the phase lag at unity gain stays near 90°, so fp2 is
fitted near its ceiling of 100 times the UGB.

| Corner | gain_fast | fp1_fast | fp2_fast | slew_fast | cin_fast | Model UGB | Transistor UGB, PM |
|---|---|---|---|---|---|---|---|
| typical | 4168 (72.4 dB) | 24.96 kHz | 12.04 GHz | 93.38 V/µs | 53.13 fF | 104.0 MHz | 120.4 MHz, 87.6° |
| slow_hot | 1515 (63.6 dB) | 52.44 kHz | 8.962 GHz | 81.11 V/µs | 51.73 fF | 79.46 MHz | 89.62 MHz, 89.2° |
| slow_cold | 4382 (72.8 dB) | 23.14 kHz | 12.76 GHz | 75.45 V/µs | 52.96 fF | 101.4 MHz | 127.6 MHz, 91.2° |
| fast_cold | 6044 (75.6 dB) | 22.25 kHz | 9.535 GHz | 106.6 V/µs | 55.23 fF | 134.5 MHz | 158.1 MHz, 84.9° |

The slow-mode parameters are fitted in the same way. At slow_cold the
transistors' phase lag at unity gain is under 90°, so fp2 stands at its
ceiling and the model's UGB is 13.01 MHz against the transistors'
17.37 MHz.

| Corner | gain_slow | fp1_slow | fp2_slow | slew_slow | cin_slow | Model UGB | Transistor UGB, PM |
|---|---|---|---|---|---|---|---|
| typical | 5817 (75.3 dB) | 2.226 kHz | 47.06 MHz | 8.190 V/µs | 42.51 fF | 12.51 MHz | 12.68 MHz, 74.7° |
| slow_hot | 3297 (70.4 dB) | 3.042 kHz | 57.72 MHz | 7.262 V/µs | 41.40 fF | 9.887 MHz | 9.972 MHz, 80.1° |
| slow_cold | 7031 (76.9 dB) | 1.850 kHz | 1.737 GHz | 6.245 V/µs | 42.45 fF | 13.01 MHz | 17.37 MHz, 94.0° |
| fast_cold | 9909 (79.9 dB) | 1.703 kHz | 49.53 MHz | 9.329 V/µs | 44.24 fF | 16.05 MHz | 16.46 MHz, 71.1° |

The parameters built into model/pigota.va are the typical rows of the two
tables, so the model without a card stands for the typical corner. At any
other corner, a card with that corner's ten values must be given, for
example at slow_hot:

    .model pigota_fit pigota
    + gain_fast=1515 fp1_fast=52.44k fp2_fast=8.962g slew_fast=81.11meg cin_fast=51.73f
    + gain_slow=3297 fp1_slow=3.042k fp2_slow=57.72meg slew_slow=7.262meg cin_slow=41.40f

The model testbench then runs the settle_fast deck three times with the
same stage, sources and measures: with the transistors, with the model and
its fitted card in the place of the IP, and with the model and its built-in
parameters alone. The results are given below. The specification requires
agreement within 15 % for the fitted card at every corner (row
model_agree), and the project holds the built-in parameters to the same
15 % at typical (row model_agree_shipped). The other corners show how far
the typical parameters stand from each corner, and are not judged.

| Corner | Transistors (extracted) | Model, fitted card | Difference | Model, built-in parameters | Difference |
|---|---|---|---|---|---|
| typical | 46.26 ns | 44.43 ns | 3.95 % | 44.43 ns | 3.95 % |
| slow_hot | 59.56 ns | 56.70 ns | 4.80 % | 45.39 ns | 23.78 % |
| slow_cold | 51.70 ns | 47.54 ns | 8.04 % | 45.32 ns | 12.34 % |
| fast_cold | 36.70 ns | 35.19 ns | 4.12 % | 43.66 ns | 18.96 % |

The same bench compares slow-mode settling of the 0.5 V step in the
gain-of-2 stage (benches/settle_slow.sp), which the project holds to the
same 15 %, and the results are given below.

| Corner | Transistors (extracted) | Model | Difference |
|---|---|---|---|
| typical | 325.5 ns | 327.5 ns | 0.64 % |
| slow_hot | 407.0 ns | 417.5 ns | 2.60 % |
| slow_cold | 400.5 ns | 373.2 ns | 6.84 % |
| fast_cold | 262.6 ns | 258.4 ns | 1.61 % |

Last, the model's mode input is swept from 0 to VDD and back in tenths of
VDD with each corner's fitted card, and the block runs are refitted at
every step. Gain, both poles and the slew rate move one way between the
sweep's two ends at every corner (row model_sweep, 0 steps off), and the
ends reproduce the fitted gain, fp1 and slew rate within 0.19 %. The span
is taken from the sweep's ends rather than from the fitted sets, because
at slow_cold the slow-mode fp2 is fitted at its ceiling and the model's
10 Ω output pole joins the second pole in the refit.

## 10. Verification status

`.ci/run` on a clean clone of 1e6c105 with an empty HOME took 18 min 21 s
and exited 0. Its pytest run passed 310 tests. signoff/pigota.toml ran
every testbench of the specification and the project's own rows at the four
corners on the extracted core and bias block, with the controller's gates
in Icarus in function, function_offset and modechange, mismatch at typical,
slow_hot and fast_cold (offset, 30 samples each), at slow_hot (output
common mode and settling, 10 samples each) and at every corner (rejection,
10 samples each), and caught every planted fault. Its spec stage took 730 s
and its faults 308 s. It ended in SIGNOFF OPEN, with 66 of 69 rows met and
the three start-up ripple rows unmet and listed in signoff/pending.
signoff/pigota_core.toml gave zero DRC errors, an LVS match and the wire
rows of section 6.6, signoff/pigota_bias.toml zero DRC errors, an LVS match
and the ratios of section 6.4, and signoff/pigota_top.toml zero DRC errors,
an LVS match, a checked LEF, the area row and fast-mode settling on the
whole top. These three ended in SIGNOFF PASS.

The whole `signoff run signoff/pigota.toml` at 545e884 took 31 min 6 s
(spec stage 1292 s, faults 573 s). It ended in SIGNOFF OPEN, with 67 of 70 rows met, the same three
ripple rows unmet, and every planted fault caught.

Some operating points are still found only by ngspice's transient
fallback: 46 of the run's 219 simulation folders, 33 of them mismatch
samples of rejection, and one each or a few in function, function_offset,
modechange, swing, offset, settle_fast, settle_offset, ac_reset_slow and
cmloop_fast (signoff's notes). The op_drift rows hold the open-loop and
common-mode points, and the stage benches settle through their reset phase
before any figure is taken.

The following were not run or not built: the kit's density and antenna
rules, the controller's supply current, the gate netlist as transistors in
CI (it ran once, function at slow_cold, before this round), `make design`
since the estimated loads left the schematic, and the crossings of section
8 for the X clamps, the start-up diode and the cascoded bias. Power-down is
built only in the controller (en and pd, section 3.2), not in the core or
the bias block, and the quiet mode change is not built.
