# pigota datasheet

## 1. Description

pigota is a fully differential two-stage Miller OTA on IHP SG13G2, built
from sg13_lv MOS, rhigh and cap_cmim and supplied at 1.2 V. It works from
1.08 to 1.32 V and from −20 to 85 °C. Two speeds are selected by pin: fast
mode for bioimpedance and ultrasound bursts and slow mode for the optical
heart-rate channel. The amplifier drives the 10-bit SAR ADC of a wearable
patch, with 1.5 pF on each output and a full scale of 1 V differential
around 0.6 V.

Every figure in this datasheet comes from the transistor schematic with
estimated wire loads (kit cparasitic), simulated in ngspice by the named
testbench through `signoff sim`, unless it is marked as coming from the
behavioural model of section 9. No layout has been drawn, so no figure comes
from an extracted netlist.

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

The mode controller `pigota_ctrl` drives BIAS_FAST and CC_SLOW. Its pins
are listed below. Its delays are counts of clk, so a clock faster than
20 MHz raises READY before the output has settled. rst_n must be held low
by a supply monitor until VDD reaches 1.08 V and asserted again on any dip
below it, because the controller's flip-flops keep READY high through a
brown-out.

| Pin | Direction | Description |
|---|---|---|
| clk | input | 20 MHz at most, timing closed at 10 ns |
| rst_n | input | Asynchronous reset, active low, from a supply monitor |
| mode | input | 1 requests fast mode, synchronised inside |
| bias_fast, cc_slow | output | To the analog top |
| ready | output | 1 when the output can be sampled |

## 3. Operation

### 3.1 Modes

The two controls give four states, of which the controller uses three.

| BIAS_FAST | CC_SLOW | State |
|---|---|---|
| 1 | 0 | Fast |
| 0 | 1 | Slow |
| 1 | 1 | Transition, fast currents with the large Cc, stable |
| 0 | 0 | Never driven |

To enter fast mode BIAS_FAST rises first and CC_SLOW falls 4 clocks later.
To enter slow mode CC_SLOW rises first and BIAS_FAST falls 4 clocks later.
READY falls with a request and rises 6 clocks after the last step.

### 3.2 Reset and READY

Reset puts the controls in slow mode at once, without the 4-clock overlap,
and clears READY. When reset is released a start-up count of 160 clocks
(8 µs at 20 MHz) begins, which covers the 5 µs start-up limit and 500 ns of
slow-mode recovery. READY rises at the end of the count without any
request. A mode request made during the count is carried out at once, and
READY then waits for both the count and the sequence.

### 3.3 Start-up

The amplifier starts from 0 V in any feedback connection. Where the inputs
follow the outputs (unity feedback, or a slow supply ramp with the inputs
joined to the outputs), a state exists with the pair off, both X nodes at
VDD and the outputs at 0 V. A detector in the common-mode block sees the
error amplifier steer more than twice the sense-side current into its
reference side, and pulls both X nodes down through two small NMOS devices
until the outputs rise. In steady operation the detector's output sits at
about 50 mV and the pull-downs are off. At a change from slow to fast mode
the output common mode dips by up to 118 mV for a few nanoseconds
(fast_cold), and the detector then fires briefly; the recovery figures of
section 4 include this.

## 4. Electrical characteristics

The table gives every row of the specification. The worst value is taken
over the corners typical (tt, 1.2 V, 27 °C), slow_hot (ss, 1.08 V, 85 °C,
wcs passives), slow_cold (ss, 1.08 V, −20 °C, wcs) and fast_cold (ff,
1.32 V, −20 °C, bcs). All figures are from the schematic, except that the
model row compares the behavioural model of section 9 with the schematic.

| Parameter | Testbench | Limit | Typical | Worst (corner) |
|---|---|---|---|---|
| Unity-gain bandwidth, fast | ac_fast | ≥ 50 MHz | 145.7 MHz | 104.8 MHz (slow_hot) |
| Unity-gain bandwidth, slow | ac_slow | ≥ 6 MHz | 14.7 MHz | 11.0 MHz (slow_hot) |
| Phase margin, fast | ac_fast | ≥ 55° | 72.2° | 68.8° (fast_cold) |
| Phase margin, slow | ac_slow | ≥ 55° | 73.6° | 69.7° (fast_cold) |
| CM-loop phase margin, fast | cmloop_fast | ≥ 45° | 71.8° | 68.8° (fast_cold) |
| CM-loop phase margin, slow | cmloop_slow | ≥ 45° | 73.2° | 69.7° (fast_cold) |
| DC gain, fast | ac_fast | ≥ 60 dB | 72.4 dB | 65.1 dB (slow_hot) |
| DC gain, slow | ac_slow | ≥ 60 dB | 75.2 dB | 70.4 dB (slow_hot) |
| Settling to 0.1 %, fast, gain of 2 | settle_fast | ≤ 120 ns | 32.8 ns | 43.7 ns (slow_hot) |
| Supply power, fast, IREF included | power | ≤ 1.3 mW | 1.107 mW | typical only |
| Supply power, slow, IREF included | power | ≤ 0.2 mW | 0.180 mW | typical only |
| Gain error at ±0.25 V in, both modes | function | ≤ 0.5 % typical, ≤ 1 % | 0.081 % | 0.225 % (slow_hot) |
| Start-up from a 1 µs ramp, gain-of-2 stage | startup | ≤ 5 µs | 1.01 µs | 1.10 µs (slow_hot) |
| Model against transistors, fast-mode settling | model | ≤ 15 % | 1.8 % | 3.0 % (fast_cold) |
| Offset sigma, 30 samples (stretch) | offset | ≤ 3 mV | 1.87 mV | typical only |
| Recovery to 0.1 %, slow to fast (stretch) | modechange | ≤ 500 ns | 202 ns | 204 ns (slow_cold) |
| Recovery to 0.1 %, fast to slow (stretch) | modechange | ≤ 500 ns | 327 ns | 383 ns (slow_cold) |

The project adds rows of its own, shown below with the same corners. The
reset-phase rows measure the loops with each input joined to its opposite
output, and the offset rows repeat the stage with 5.6 mV (3 sigma) of input
offset of either sign.

| Parameter | Testbench | Limit | Typical | Worst (corner) |
|---|---|---|---|---|
| Phase margin in reset, fast | ac_reset_fast | ≥ 55° | 67.4° | 64.8° (slow_hot) |
| Phase margin in reset, slow | ac_reset_slow | ≥ 55° | 67.6° | 65.1° (fast_cold) |
| CM-loop phase margin in reset, fast | cmloop_fast | ≥ 45° | 54.6° | 50.6° (fast_cold) |
| CM-loop phase margin in reset, slow | cmloop_slow | ≥ 45° | 63.0° | 60.0° (fast_cold) |
| Gain error with 5.6 mV offset | function | ≤ 1 % | 0.081 % | 0.236 % (slow_hot) |
| Settling with 5.6 mV offset | settle_offset | ≤ 120 ns | 32.9 ns | 43.7 ns (slow_hot) |
| Start-up in unity feedback, 10 µs ramp, from the ramp's start | startup_unity | ≤ 15 µs | 9.85 µs | 9.94 µs (fast_cold) |
| Settling of the model with its fitted parameters (model) | model | ≤ 120 ns | 32.2 ns | 42.8 ns (slow_hot) |

The output common mode in the gain-of-2 stage lies between 0.593 and
0.607 V at the four corners in both modes (function), and within 7.5 mV of
0.6 V with the offset. In unity feedback with mismatch the output common
mode has a sigma of 5.8 mV over the 30 offset samples, and one sample sat
13 mV low. Settling and start-up include the slew of the 1 V output step at
a differential slew rate of about 126 V/µs at the typical corner (the model
bench's open-loop step).

The typical curves below come from `make plots`.

![Open-loop response](img/open_loop.png)

![Fast-mode settling](img/settle_fast.png)

![Start-up in unity feedback](img/startup_unity.png)

## 5. Application

The amplifier is characterised in a capacitive gain-of-2 stage with Cs of
1.0 pF and Cf of 0.5 pF from one 0.5 pF cmim unit, 1.5 pF of cmim on each
output, inputs through kit rppd resistors with 0.5 ns edges and sg13_lv
reset switches. In reset a transmission gate joins each input to its
opposite output, across Cf, so the amplifier runs in unity feedback and its
offset is stored on Cs; the input common mode is then the output common
mode. The gates are 8 um (NMOS) and 16 um (PMOS) wide, because in reset
they sit inside the loop with Cs behind them. The reset-phase rows of
section 4 cover the differential and common-mode loops in that state.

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

### 6.2 Stage 2 and compensation

Each side has a PMOS common-source device M6 of 16 fingers at L = 0.25 µm
and an NMOS sink of 23 fingers against a diode of 2 on IB2 (about 290 µA a
side fast, 45 µA slow). The Cc bank of each side holds Cc_fast, three cmim
units of 10 µm in series with a 2 kΩ rppd nulling resistor (7 µm), and
Cc_extra, seven units of 10 µm behind transmission gates at both plates.
When Cc_extra is out, both its plates are held at VOCM.

### 6.3 Common-mode loop

Each output is sensed by four rhigh segments of 27 µm (about 320 kΩ a leg
at the typical corner), shunted by a 7 µm cmim. The error amplifier is a
five-transistor stage with both loads diode-connected, so the sense-side
current follows CMI both ways. Its tail is 7.75 IB3 units (78 µA fast,
16 µA slow) into diodes of eight fingers, twice what the loads need, which
keeps the mirror pole well above the CM crossover in the reset phase. The
start-up detector compares a quarter of the reference-side diode's current
with a quarter of the sense-side diode's current, doubled.

### 6.4 Bias

IREF flows into an NMOS diode of 5 units, and NMOS legs with series sg13_lv
switches set the mode currents through 1:1 PMOS turn-arounds. IB1 and IB3
switch in the same 5:1 ratio. IB2's slow leg is 1.05 units, which trims
the slow-mode power.

### 6.5 Operating point at slow_hot

The small-signal parameters at slow_hot in fast mode come from
`make design` (schematic) and are listed below.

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

## 7. Sizing

The pair, Cc_fast and M6 come from sizing/size.py, which applies the Miller
relations with the node-X capacitance and then retargets unity-gain
bandwidth, slew rate and phase margin with monomial interpolants fitted to
every earlier ngspice result, after Kuo, Chen and Parng, "An Automatic
Synthesizer for CMOS Operational Amplifiers", sections 4 and 5. Its second
evaluation met the targets at the typical corner with 145.7 MHz, 127.2 V/µs
and 72.2°. The pair is held at six fingers (headroom and offset) and the
Cc_fast unit at 10 µm (the common-mode loop's margin in reset), so the
bandwidth lands above its target. The other sizes are fixed in the script
with their reasons.

## 8. Crossings

The shortest benches were also run once at the crossings of the ranges
(ff at 1.08 V and 85 °C, ss at 1.32 V and −20 °C, ss hot with bcs passives,
ff cold with wcs passives), outside CI, by `make crossings`. The lowest
figures there were 65.1 dB of fast-mode gain and 57.1° of fast-mode
reset-phase margin (ss hot with bcs passives), and 49.7° of fast-mode
reset-phase CM margin (ff at 1.08 V and 85 °C). Every row held there after
the nulling resistor was lengthened; before, the reset-phase margin was
53.2° at ss hot with bcs passives.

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
fitted figure comes from block runs of the transistor schematic that the
model testbench makes at the same corner. The open-loop AC and step runs
use the loads of ac_fast and ac_slow (1.5 pF of cmim and the gain-of-2
network on each output).

| Parameter | Meaning | Unit | Source |
|---|---|---|---|
| gain_fast, gain_slow | DC differential gain A0 | V/V | Open-loop AC at 1 Hz |
| fp1_fast, fp1_slow | Dominant pole | Hz | Fit of log magnitude and phase of the open-loop AC from UGB/30 to UGB, with A0 held |
| fp2_fast, fp2_slow | Second pole | Hz | Same fit, at most 100 times the UGB |
| slew_fast, slew_slow | Differential slew rate SR | V/s | Open-loop 0.4 V differential step, mean slope of Vod from 0.2 to 0.6 V, corrected for the tanh at the held input |
| cin_fast, cin_slow | Input capacitance per pin | F | Imaginary part of the input admittance at UGB/3 in the open-loop AC |
| rout | Output resistance per pin | Ω | Fixed at 10 Ω, which puts its pole with the load above 5 GHz |
| riref | IREF load | Ω | Fixed at 50 kΩ |

The fitted fast-mode parameters at the four corners are given below, with
the model's own unity-gain frequency and the transistors' UGB and phase
margin from the same AC run.

| Corner | A0 | fp1 | fp2 | Model UGB | SR | Cin | Transistor UGB, PM |
|---|---|---|---|---|---|---|---|
| typical | 72.4 dB | 33.7 kHz | 513 MHz | 136.5 MHz | 127.0 V/µs | 49.3 fF | 145.6 MHz, 72.1° |
| slow_hot | 65.1 dB | 57.2 kHz | 401 MHz | 100.2 MHz | 102.4 V/µs | 47.7 fF | 104.8 MHz, 74.2° |
| slow_cold | 73.1 dB | 28.2 kHz | 657 MHz | 125.3 MHz | 95.1 V/µs | 49.0 fF | 137.2 MHz, 75.3° |
| fast_cold | 75.5 dB | 32.1 kHz | 605 MHz | 183.6 MHz | 155.8 V/µs | 51.7 fF | 199.7 MHz, 68.8° |

The slow-mode parameters are fitted in the same way and are given below.
They are not compared with the transistors in any run. At slow_cold the
transistors' phase lag at unity gain is under 90°, so fp2 stands at its
ceiling and the model's UGB is 14.2 MHz against the transistors' 19.9 MHz.

| Corner | A0 | fp1 | fp2 | Model UGB | SR | Cin | Transistor UGB, PM |
|---|---|---|---|---|---|---|---|
| typical | 75.2 dB | 2.60 kHz | 50.5 MHz | 14.5 MHz | 9.53 V/µs | 38.5 fF | 14.6 MHz, 73.6° |
| slow_hot | 70.4 dB | 3.35 kHz | 63.0 MHz | 10.9 MHz | 7.95 V/µs | 37.3 fF | 11.0 MHz, 80.0° |
| slow_cold | 77.0 dB | 2.00 kHz | 1992.8 MHz | 14.2 MHz | 6.67 V/µs | 38.3 fF | 19.9 MHz, 95.0° |
| fast_cold | 79.7 dB | 2.14 kHz | 55.9 MHz | 19.5 MHz | 11.61 V/µs | 40.5 fF | 20.1 MHz, 69.7° |

The model testbench then runs the settle_fast deck twice, once with the
transistors and once with the model in the place of the IP, with the same
stage, sources and measures. The results are given below. The
specification requires agreement within 15 %.

| Corner | Transistors (schematic) | Model | Difference |
|---|---|---|---|
| typical | 32.79 ns | 32.21 ns | 1.77 % |
| slow_hot | 43.66 ns | 42.80 ns | 1.98 % |
| slow_cold | 38.71 ns | 37.61 ns | 2.85 % |
| fast_cold | 25.01 ns | 24.27 ns | 2.95 % |

## 10. Verification status

The four corners above ran every testbench of the specification, plus the
project's start-up, reset-load and model-settling rows. The mismatch run
has 30 samples at the typical corner only. The following were not run or
not built: the layout and its extraction, a slow-mode comparison of the
model with the transistors, noise, and a mode change driven by the
controller's synthesised cells (the mode-change bench drives the controls
from clocked sources in the controller's order). At slow_cold ngspice
reaches the operating point of the AC benches only through its transient
fallback.
