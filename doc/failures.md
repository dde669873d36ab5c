# Design failures

Each entry gives the symptom, its cause and the fix.

## 1. Output common mode stuck at 0.35 V in the AC testbench

Symptom: with the DC loop closed through probe inductors from each output to
the opposite input, the operating point settled with both outputs at
0.348 V, the tail node at 54 mV and the CMFB mirror off.

Cause: the inductors tie the input common mode to the output common mode.
With the NMOS pair starved at a low input common mode, the fixed half of
each load holds node X high, M6 stays off and the outputs stay low. This is
a second, stable operating point of the OTA whenever its inputs follow its
outputs at DC.

Fix: the input common mode is always set from outside. The AC benches bias
the inputs at 0.6 V through the kit source resistors (the circuit is
symmetric, so Vod stays at zero without a DC loop), and the gain-of-2 stage
resets its inputs to VOCM instead of to its outputs. The start-up detector
of entry 5 later removed the state itself.

## 2. PMOS cascode bias left the loads in triode

Symptom: the first operating point had the load sources at 0.10 V of VSD
and the output common mode at 1.15 V, out of the CMFB's reach.

Cause: the PMOS cascode bias diode (1 um / 3 um at 10 uA) gave VSG of
1.1 V, so VBPC sat at 0.09 V and later, with a wide diode, 0.54 V.

Fix: VBPC is made by a load replica under a narrow cascode diode, which
keeps one extra overdrive of VSD across modes.

## 3. NMOS cascode bias did not follow the mode

Symptom: in slow mode the pair's VDS fell to 20 mV and the gain to 44 dB,
with 3.4 MHz of unity-gain bandwidth.

Cause: VBNC came from a diode whose current moves 5:1 with the mode, while
the tail node rises in slow mode. Two stacked diodes tracked the mode but
moved 150 mV with temperature against the cascode.

Fix: a narrow cascode replica stands on the tail node itself, so the pair's
VDS is an overdrive difference that holds in both modes and at every
corner. Its current returns through the tail, which got one unit more.

## 4. Output common mode 40 mV low

Symptom: the output common mode sat at 0.55 to 0.58 V at every corner.

Cause: the diode-loaded error amplifier has a low transconductance to the
load mirror, so a few microamps of systematic excess in the fixed load half
(its VSD is lower than its diode's) appear as tens of millivolts at CMI.

Fix: the fixed half is 1 finger of 6 and the error-amplifier tail 3.875
units, which balance the loads with CMI at VOCM, and IB3's slow leg is 5 %
short of a unit. The function bench puts the output common mode within
7 mV of 0.6 V at the four corners (schematic).

## 5. Latched at 0 V in unity feedback

Symptom: in unity feedback with a 10 us supply ramp, both outputs stayed at
0.3 uV and both X nodes at VDD to the end of the run, at the typical corner.

Cause: the state of entry 1 reached from 0 V. With the inputs at the
outputs' 0 V the pair is off, the fixed half of each load holds X at VDD and
M6 never conducts. The error amplifier can only turn its half of the loads
off. The gain-of-2 stage hides the state because its reset sets the inputs
to VOCM.

Fix: a start-up detector in the CMFB block compares a quarter of the EREF
diode's current with a quarter of the sense-side diode's current, doubled.
When EREF carries more than twice the sense side, its output ST rises and two
NMOS pull-downs drag both X nodes low until M6 lifts the outputs. In normal
operation the sink is twice the source, so ST sits at about 50 mV.
startup_unity covers it, and a planted fault that ties the pull-down gates
to VSS makes that row miss.

## 6. First start-up detector failed at slow_cold

Symptom: with a detector that compared a quarter of EREF against a fixed
0.75 IB3 sink, the fast-mode unity-feedback ramp still latched at slow_cold,
with ST stuck at 0.46 V.

Cause: with CMI at 0 V the EA tail node falls to 0.1 V, the tail device
enters triode and EREF carries much less than the full tail, so the source
never clearly beat the fixed sink.

Fix: the detector compares EREF with the sense-side diode, so the threshold
is a ratio of two currents of the same tail and does not depend on the tail
current.

## 7. Slow-mode power over its limit

Symptom: the power bench gave 0.241 mW in slow mode at the typical corner,
against 0.2 mW, with 191 uA from the supply.

Cause: the stage-2 sinks ran at 69 uA a side instead of 46 uA. They sit at
0.6 V of VDS against their diode's 0.4 V, and the reference legs ran 15 %
rich.

Fix: IB2's slow leg is 1.2 units instead of 2, which sets the sinks near
45 uA. The bench now reads 0.180 mW slow and 1.055 mW fast.

## 8. PMOS cascode in triode with fast devices, hot, at low supply

Symptom: at the crossing ff, 1.08 V, 85 C the fast-mode gain was 60.7 dB,
with the PMOS cascode at a gm/gds of 1.5.

Cause: VDD - VX is VSG of M6, which is smallest with fast devices hot and
at low supply (0.42 V). The loads and cascodes ran at high overdrive (gm/Id
about 6 /V), so the two could not both saturate in that space, and the
cascode bias diode gave the loads more VSD than they needed.

Fix: wider loads (3 um fingers), twice the cascode fingers and a wider
cascode bias diode (3 um), which lower both overdrives and move VSD from
the load to the cascode. The gain at that crossing rose to 66.6 dB.

## 9. Input offset saturated the stage in reset

Symptom: with a 2 mV input offset in series with INP, the gain-of-2 stage
left reset with 0.356 V of differential output at slow_hot, the outputs ran
to 1.04 V and 0.17 V at +0.25 V of input, and the gain error was 2.87 %.

Cause: the reset held both inputs at VOCM and shorted the outputs. The
differential loop was then open, so about 49 dB of stage-1 gain turned the
offset into a split of the X nodes, M6 of one side nearly turned off and the
whole stage-2 current flowed through the output short. Cf stored the
resulting voltage. Every other bench is symmetric, so none showed it.

Fix: the stage now resets each input to its opposite output, across Cf, so
the offset is stored on Cs. The start-up detector of entry 5 covers the
state that this unity-gain reset can reach from 0 V. The function and
settle_fast benches now also run with 5.6 mV of offset of either sign, and
the reset switches are wide (8 um and 16 um) because they sit inside the
loop during reset (the reset-phase loop benches cover it).

## 10. Common-mode loop margin in the unity-gain reset

Symptom: with the new reset, the common-mode loop margin at fast_cold fell
to 43.4 deg, against 60.5 deg in the amplify phase.

Cause: in reset the input common mode follows the output common mode. A
higher input common mode raises the tail node, whose output conductance and
capacitance draw more current from both X nodes, which raises the outputs
further. This inner positive loop shares the Miller path with the error
amplifier's loop and cuts its margin.

Fix: the error amplifier runs at twice its current with eight diode fingers
on each side, so its mirror pole rises, and IB2's slow leg was cut to 1.05
units to pay for it in slow mode. The reset-phase margin at fast_cold is now
51 deg.

## 11. Reset-phase margin under 55 deg at a crossing

Symptom: at the crossing of ss devices at 1.08 V and 85 C with bcs
passives, the fast-mode reset-phase margin was 53.2 deg (make crossings).

Cause: in reset Cs hangs on each output through its switch, which lowers
the second pole, and the nulling resistor's zero sat too high to make up
for it. Doubling the switches gained only 2 deg.

Fix: the nulling resistor is 7 um of rppd (about 2 kohm) instead of 5 um.
With the larger margin the sizing loop stopped on a Cc unit of 9 um, which
raised the bandwidth and cut the reset-phase common-mode margin to 43 deg at
fast_cold, so size.py now holds the Cc unit at 10 um or more.

## 12. Reset-phase margin thin again with the wire budgets

Symptom: with the estimated wire loads raised to the budgets of the layout
plan (25 fF on each X, 60 fF on each output, 30 fF on VCMFB, 15 fF on each
input) and 2 fF from each X to its own output, the fast-mode reset-phase
margin at ss MOS, bcs passives, 1.08 V and 85 C read 56.2 deg.

Cause: the X-to-OUT coupling is in parallel with Cc_fast and bypasses the
nulling resistor, and the larger X and output loads pull the second pole
down.

Fix, first try: a longer nulling resistor (11 um, 2.9 kohm) gave 63.8 deg
there, but it brought the zero down onto the fast-mode crossover. The
fast-mode UGB at fast_cold rose from 164 to 267 MHz, its margin fell to
59.7 deg, and the model's settling error reached 14.1 % at slow_cold,
because the model has no zero. Fix kept: the resistor stays at 7 um and the
Cc_fast unit grows from 10 to 12 um (the sizing script's lower bound). The
crossing reads 65.1 deg, fast_cold keeps 83.5 deg, and the model error is
5.6 % (schematic, signoff sim at the named corners).

## 13. X-to-output coupling at the limit in the first assembly

Symptom: the first assembled core extracted 1.999 fF from XP to OUTP
against the 2 fF budget.

Cause: 1.57 fF sits inside the amplifier, mostly the Metal1 drain strips of
M6 beside its 0.25 um gate fingers, and the X and OUT risers between the
bank and the amplifier ran side by side for 8 um.

Fix: OUT now leaves the amplifier downwards to the channel above the CMFB
and meets the bank's outer run there, so no OUT wire runs beside the X
riser. The coupling is 1.80 fF (signoff extract of the drawn core). Moving
the X riser away from the amplifier's edge alone made it worse (2.10 fF).

## 14. The model fault went silent once the core was drawn

Symptom: the planted Cc-unit fault in the sizes file no longer failed the
model's settling row.

Cause: the sizes reach the simulated netlist only through the layout
script, GDS and extraction, and the fault did not redraw the GDS.

Fix: the fault carries build = "make gds", and `make gds` always redraws,
so a patched copy never keeps an older GDS.

## 15. Layout slips met while drawing the leaves

The leaves were drawn and checked one at a time with a scratch
configuration of kind analog before the core was assembled.

| Symptom | Cause | Fix |
|---|---|---|
| M1.b notch at the IB2 diode | A via pad on the 0.26 um gate bar stood 0.015 um proud beside the drain strip | The stack moved 0.25 um away |
| M2.d, M3.d and M4.d minimum area | The kit's via stack leaves a 0.058 um2 pad on each inner metal | Inner pads of 0.4 x 0.4 um, or 0.2 x 0.74 um on Metal2 |
| Cnt.d on single-finger gate straps | The lone contact sat 0.02 um off centre, leaving 0.06 um of poly | The poly bar is widened for one finger |
| NBL.a at the ntap1 corner | ntap1 draws its own nBuLay, and its union with the one grown from the NWell leaves slivers | nBuLay drawn over the whole well |
| TM1.b between cmim units | The cmim PCell draws TopMetal1 only 0.04 um past the MIM, so units 0.6 um apart leave 0.52 um gaps | Same-net plates filled solid, different nets 1.8 um apart |
| LVS device count 7 against 4 in the EA loads | A drain column stopped at the gate bar and left the drain via as an island | The column runs to the lower of the two |
| LVS "reaches its net only through the substrate" | The VSS trunk of the CMFB had no via onto its Metal3 bus | Via added |
| OUT at 32 fF in the first bank | The bank's VSS wire ran 0.3 um beside the 54 um OUT wire | VSS moved to the inner edge, VOCM under the plates |

## 16. CI failed on the landing machine while every local run passed

Symptom: the project's CI failed (make signoff, exit 2) on the machine that
lands commits, while `.ci/run` on a clean clone here ended in SIGNOFF PASS
for both configurations. The part of the output on record shows only the
second configuration, which passed.

Cause: not found from the output on record. One input to the figures did
depend on the machine: the stock flow ran OpenROAD with one thread per
core, and its detailed router's result can follow the thread count, while
the controller's hold slack stands at 0.10 ns against a limit of 0.

Fix: flow/ctrl/config.mk sets NUM_CORES = 1. The flow gives the same
figures as before here (setup 6.95 ns, hold 0.10 ns, 0 route violations,
48 s). Whether this was the cause on the landing machine is not known.

## 17. Sizing loop at the worst corners

The loop of sizing/size.py was reworked to size at slow_hot and fast_cold
with the tail, stage-2 current, Cc unit, M6 fingers and Rz as knobs, and to
stop only inside a 10 % band above each target. These slips were met on
the way, each in `make size` runs on the schematic.

| Symptom | Cause | Fix |
|---|---|---|
| Output common mode at 0.573 V at slow_hot with a 12-finger tail | The error amplifier's diodes set the load current for a 60 µA tail | Tail held at 14 fingers; a smaller tail needs IB3 and the error amplifier rebalanced |
| Slow-mode margin 54.3° at fast_cold with 12 sink and 8 M6 fingers | The slow-mode stage-2 current follows the same finger ratio | At least 12 sink and 12 M6 fingers, and slow-mode floors in the loop |
| No point in the band | With the tail and pair held, slew over UGB is Itail over gm1, about 1 V/µs per MHz at slow_hot | Slew goal of 65 V/µs beside the 65 MHz UGB goal |
| Most targets replaced by random ones, wild targets (416 MHz, negative) | With every point fitted and whole-finger knobs, the fits were ill-conditioned | A fit counts as singular above a condition number of 1e3, so old points are dropped sooner |
| Rz at its 12 µm bound and UGB of 100 to 160 MHz | The zero was placed against the UGB, which gave gm6/gm1 of 1.6 | Stage 2 sized at Rz = 2/gm6, then Rz solved for the margin |
| A step never reached 0.5 V | The 50 ns slew window was too short for a large Cc | 80 ns window |

## 18. Power aim of 0.8 mW not reached by the loop

Symptom: the loop's point in the band (evaluation 16 of sizing/history.csv,
schematic: 14 tail and 19 sink fingers, 12 M6 fingers, a 12.3 µm Cc unit,
Rz 2.3 µm) gives 65.3 MHz at slow_hot, 64.2° at fast_cold, 9.56 MHz slow,
and 0.978 mW fast and 0.163 mW slow at typical, above the aims of 0.8 and
0.15 mW. Its fast reset-phase margin is 55.1° on the schematic, at its
floor.

Cause: the evaluations at 0.75 mW (12 sink fingers) hold the UGB and slew
goals but put the reset-phase margins under 55° (46.6° to 52.9° fast,
50.7° to 52.2° slow, evaluations 2, 3, 6, 8, 11 and 12), because the smaller
stage-2 current lowers gm6 against the reset-phase load. The loop lands in
its band but does not minimise power, and it reached the fast margin
through the sink current rather than through Rz.

Outcome: the drawn sizes stay (1.107 mW and 0.180 mW, worst extracted UGB
81.8 and 9.71 MHz). The loop's point was not drawn or run through
signoff, because its reset-phase margin leaves no room for the crossings.
A test redraw with 12 tail and 13 sink fingers showed that the layout
script draws the new cards (signoff/pigota_core.toml: DRC 0, LVS match).

## 19. The controller's gates in the stage

These slips were met while the function and mode-change testbenches were
moved onto pigota_ctrl's gate netlist.

| Symptom | Cause | Fix |
|---|---|---|
| One function run at slow_cold took 354 s with the gate netlist as transistors | About 700 MOS devices and short steps at every clock edge | The same netlist runs in Icarus through d_cosim, 39 to 48 s a run |
| CC_SLOW at 0 V in the operating point, a state never driven | d_cosim holds its outputs at 0 until Icarus first runs | The wrapper inverts cc_slow and an inverting dac_bridge restores it, so the operating point sees the reset state |
| Controls frozen in a second transient after `reset` | d_cosim's Icarus run cannot be started again in the same ngspice process | One transient a deck; the offset cases step VOS inside a stage-reset phase of their own deck |
| Bits of the output vector swapped | d_cosim maps the first element of a SPICE vector to the most significant bit of the Verilog port | The wrapper concatenates in SPICE order |
| The change to slow mode took 536 and 549 ns from MODE at slow_hot and slow_cold | Two synchroniser clocks and four of overlap before BIAS_FAST fell, then 190 to 200 ns of recovery | Overlap cut to two clocks: 429 and 439 ns, READY 40 ns or more after settling |
| A reset release could leave a recoded state register in (0,0), which no simulation here shows | RST_N went straight to every flip-flop's asynchronous reset | A two-flop reset synchroniser inside pigota_ctrl |

## 20. Noise, rejection and swing testbenches

| Symptom | Cause | Fix |
|---|---|---|
| The kit resistors' integrated noise read 3.8e-5 V against components of about 1e-7 V | ngspice's integrated noise plot gives devices loaded as compiled Verilog-A another source's total | The deck integrates the per-device spectra itself |
| No per-device noise vectors | They appear only when `noise` is given its points-per-summary argument | The deck passes it |
| Integrated noise 3 % high at 20 points a decade | Coarse grid | 50 points a decade, 0.7 % from a 200-point reference |
| Hard-coded device names broke on the extracted core | Magic renumbers devices (X9, X46) | The resistors are found by model name in ngspice's netlist listing |
| PSRR and CMRR of about 200 dB | A circuit without mismatch has no path to the differential output; the figure is numerical noise | The rows are judged on 10 mismatch samples at each corner |
| The absolute gain error exceeded 0.1 % at every level at slow_hot | The finite loop gain gives about 0.2 % at any level | Swing taken at 0.1 % against the small-signal gain |
| The first swing deck took 4 min 51 s at one corner | 24 transients at a 0.5 ns step | Steps of 5 and 20 ns and 9 levels, about 1.5 min a corner |

## 21. Bias block and top drawn

These were met while pigota_bias and the top were drawn and their rows
first run.

| Symptom | Cause | Fix |
|---|---|---|
| Off-grid Activ, Cont and Metal1 in the bias block | Placements centred on half the cell width fell off the 5 nm grid | Centred placements snapped to 10 nm |
| Cnt.h and M1.c at the switch gate contacts | The Metal1 bar was sized from the gate, not from its contacts | The bar spans the contacts |
| pSD.b between the PMOS turn-arounds | 0.6 µm between actives left 0.24 µm between their pSD | 0.7 µm between PMOS actives |
| NBL.a slivers in the bias well | The ntap1's buried layer and the one grown from the NWell left gaps | nBuLay drawn over the whole well, as in the CMFB |
| M1.b with a resized netlist | The ntap1's Metal1 stuck 0.02 µm below a 1.2 µm VDD rail and made a notch | VDD rail 1.3 µm tall |
| LVS mismatch with a 2-finger switch over a trimmed leg | Its second source strip was left unwired | All source strips of a switch joined on Metal3 |
| The top's three IB routes could not be drawn without crossing | The bias gives IB1 to IB3 from the left, the core takes them IB3 to IB1 | The bias is placed mirrored |
| A layout fault patch lost its first lines | The header was read from the file that the shell had already truncated for the new patch | Header restored from the committed copy; the patch now starts with its deliberate-test-bug note again |
| bias_ratio missed by 7.16 % at typical and 7.86 % at slow_hot | The legs' drains sit at 0.59 V in fast mode and 0.67 V in slow mode against the reference diode's 0.32 V, near weak inversion where DIBL is strong, and the PMOS outputs see a mode-dependent drop as well | Attempt 1, the fast switches sized with their leg current: 6.38 % at typical. Attempt 2, all legs and the diode at L = 4 µm: 5.56 %. Both on the schematic; neither adopted, and the row stays open |
| bias_ratio, attempt 3 | As above | The reference and every leg cascoded on VCN under the mode switches, with low-voltage cascoded PMOS turn-arounds and the slow legs trimmed for the narrow-width effect: 0.27, 0.21 and 0.72 % on the extracted cell at typical, slow_hot and fast_cold. Adopted |

## 22. Drawn IP outside its testbenches

These were met while repairing what the drawn core did outside its own
testbenches: an overload, slow supply ramps and the operating point.

| Symptom | Cause | Fix |
|---|---|---|
| After 1.0 V of overload for 1 us the output held 0.905 mV (typical) and 0.999 mV (fast_cold) below its value without the overload until the next reset | Charge left the summing nodes through the open reset switches, whose gate-source voltage is zero while an output sits at a rail (0.36 fC at typical), and through the gate of the pair's on side (0.11 fC) | The stage's reset switches became T-switches with the middle node held at VOCM: 0.166 mV at typical, 0.291 mV at fast_cold on the schematic |
| 0.291 mV left at fast_cold against 0.25 mV | X fell to 0.2 V in the overload, the cascode and the on side of the pair went into triode with the gate 0.5 V over the channel, and its gate current drained the summing node (0.13 fC) | Followers from VBP hold X above VBP - VTN (XCLP, XCLN, 2 um / 0.5 um): 0.109, 0.148, 0.044 and 0.109 mV at typical, slow_hot, slow_cold and fast_cold on the schematic |
| The output common mode saw-toothed by up to 174 mV while the supply ramped through 0.5 to 0.8 V | ST was a bare comparator node, so the detector switched fully and made a relaxation oscillator with the output node | Attempt 1, a capacitor on ST (0.2 pF, 1 pF): 335 and 590 mV, worse. Attempt 2, an NMOS diode at ST (XSL) so that the pull-downs mirror the excess current: the saw-tooth is gone, and a single overshoot of 55 to 66 mV remains where the error amplifier takes over (XSL 2 um / 0.5 um, the best worst case of widths 0.5 to 4 um and lengths 0.5 to 2 um; 4 um no longer starts the loop). Attempt 3, the detector's sink at 3 and 4 times its source instead of 2: 58 to 179 mV. The ripple rows stay open |
| Ten testbenches reached their operating point only through ngspice's transient fallback | AP and AN in the open-loop, CM-loop and noise benches hung on leakage below gmin. In the stage and reset-loop benches the IP has a second DC state with both outputs at 0 V, and the start-up detector that removes it folds the paths of gmin and source stepping: with ST shorted to VSS, gmin stepping converges, onto that zero state | Attempt 1, ngspice's iteration limit raised to 300, 1000 and 3000: no change. Attempt 2, AP and AN get 10 Gohm to VOCM: the open-loop, CM-loop and noise benches converge by gmin stepping at every corner, extracted. Attempt 3, nodesets on eleven nodes from the IP's own bias (X, VCMFB, ST, VCN, VCP, XR, VM, IREF): clean on the schematic, but on the extracted IP the same operating points fell back as without them, and one mismatch sample's fallback then failed outright, so they were taken out. The whole solution given as nodesets converges directly, but no single set is close enough for every bench, mode and corner. Open |
| The controller's reset left BIAS_FAST unknown at power-on until the second clock edge, in the first version that dropped it from a synchronised reset | A flip-flop without an asynchronous reset cannot both keep its value with a stopped clock and be known at power-on | The reset raises both controls at once, and BIAS_FAST falls after the release and the overlap, so every output is known |
| The held error after an overload is 0.835 mV at ff, 1.08 V and 85 °C, outside the locked corners, against 0.25 mV | At that crossing VBP - VTN is about 0.25 V, so the clamp lets X fall to 0.21 V, and the pair's gate current grows with temperature | Clamps of 4 and 8 µm give 0.699 and 0.555 mV on the schematic, not enough for their capacitance on X; listed as open |

## 23. Behavioural model as it ships

| Symptom | Cause | Fix |
|---|---|---|
| The model with its built-in parameters settled the fast-mode stage in 32.37 ns against the extracted IP's 46.26 ns at typical (30.04 %), while every fitted card agreed within 8.04 % | The defaults came from an early fit on the schematic and were never refitted after the layout, and the model testbench only ever simulated its own fitted card | The model testbench also runs the model with no parameter set (row model_agree_shipped at typical), and the defaults are the typical fit of the extracted IP: 3.95 % |
