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
resets its inputs to VOCM instead of to its outputs. The datasheet states
the requirement.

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

Fix: the fixed half is 2 fingers of 6 and the error-amplifier tail 3.5
units, which balance the loads with CMI at VOCM. The error is within 25 mV
at the four corners on the schematic.
