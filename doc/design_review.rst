=============
Design review
=============

The plan was reviewed before design work against the specification. The
table below holds each finding with its failing case, severity, fix and the
testbench or run that covers it. Findings raised while the design was built
(D) and those of a second reading of the plan (S) are added at the end.

+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| Ref  | Failing case                               | Severity | Fix or reason for none                      | Covered by                               |
+======+============================================+==========+=============================================+==========================================+
| R1   | A 0.5 V step from Vod = 0 at a gain of 2   | high     | Reset released at 0 V, input held at        | settle_fast prints settle_ns, vod_final, |
|      | asks for 1.0 V differential, past the      |          | -0.25 V, timed step to +0.25 V. Cs 1.0 pF   | vod_before and the output extremes       |
|      | rails at 1.08 V                            |          | and Cf 0.5 pF from one 0.5 pF unit          |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R2   | Two plain stages give 37 to 47 dB          | high     | Stage 1 cascoded on both sides              | ac_fast, ac_slow gain_db at every corner |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R3   | C1 = 0.25 Cc gives p2/UGB of 1.72 and      | medium   | C1 kept in the second-pole relation of the  | ac_fast pm_deg at every corner           |
|      | 55.3 deg extracted at fast_cold            |          | sizing script, m = 12, and a nulling        |                                          |
|      |                                            |          | resistor in series with Cc_fast             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R4   | Whole load mirrored (k = 5/3) puts the CM  | medium   | Load split into a fixed part on IB1 and a   | cmloop_fast, cmloop_slow pm_deg at every |
|      | mirror pole near the CM crossover, 41 to   |          | mirrored part                               | corner                                   |
|      | 49 deg                                     |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R5   | A mirror-loaded EA regulates one way only, | high     | Both EA loads are diodes, and the stage-1   | startup prints the final output common   |
|      | output CM left near 0.50 V                 |          | loads mirror the sense-side diode           | mode                                     |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| D1   | Inputs tied to outputs at DC (probe        | high     | Input common mode always set from outside:  | ac benches bias the inputs at 0.6 V;     |
|      | inductor loop, unity-gain reset) leave a   |          | the gain-of-2 stage resets its inputs to    | settle_fast, function and startup use    |
|      | stable state with the outputs at 0.35 V    |          | VOCM; stated in the datasheet               | the VOCM reset                           |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| D2   | A cascode bias diode fed from IB1 moves    | high     | NMOS cascode bias stands on the tail node,  | ac_slow gain_db at every corner          |
|      | 5:1 with the mode and starves the pair in  |          | PMOS cascode bias from a load replica       |                                          |
|      | slow mode (44 dB)                          |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| S1   | Unity feedback or a slow supply ramp with  | high     | A start-up detector in the CMFB block       | startup_unity at every corner; planted   |
|      | the inputs following the outputs from 0 V: |          | compares EREF with twice the sense-side     | fault on the pull-down gates             |
|      | the pair is off, the fixed loads hold X at |          | current and drives NMOS pull-downs on both  |                                          |
|      | VDD, M6 stays off and the outputs stay at  |          | X nodes                                     |                                          |
|      | 0 V (0.3 uV after a 10 us ramp at the      |          |                                             |                                          |
|      | typical corner)                            |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| S2   | A reset with a switch across Cf puts Cs on | high     | The stage resets its inputs to VOCM and     | cmloop_fast and cmloop_slow              |
|      | the output and cuts the margin to about 40 |          | shorts its outputs (D1), so no differential | pm_reset_deg, rows cm_pm_reset_fast and  |
|      | deg, while the AC bench reads only the     |          | loop exists in reset. The common-mode loop  | cm_pm_reset_slow                         |
|      | amplify phase                              |          | is also measured with the reset load        |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| S3   | Reset in fast mode selects slow mode at    | high     | Reset clears READY, and its release starts  | ctrl_sim, bench and reset test           |
|      | once and the output needs over 300 ns.     |          | a count of 160 clocks (8 us at 20 MHz)      |                                          |
|      | READY high after reset passes a wrong      |          | after which READY rises without a request   |                                          |
|      | sample, READY low never rises without a    |          |                                             |                                          |
|      | request                                    |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| D3   | Fast devices hot at 1.08 V leave 0.42 V    | medium   | Wider loads and PMOS cascodes and a wider   | make crossings, doc/crossings.md         |
|      | for the load and its cascode, the PMOS     |          | cascode bias diode, 65.8 dB at that         |                                          |
|      | cascode is in triode and the fast gain is  |          | crossing                                    |                                          |
|      | 60.7 dB                                    |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| D4   | Slow-mode power of 0.241 mW, the stage-2   | medium   | IB2's slow leg is 1.2 units, 0.180 mW       | power.slow_mw at the typical corner      |
|      | sinks running 50 % rich against their      |          |                                             |                                          |
|      | diode                                      |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
