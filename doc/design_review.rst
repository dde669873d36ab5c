=============
Design review
=============

The plan was reviewed before design work against the specification. The
table below holds each finding with its failing case, severity, fix and the
testbench or run that covers it. Findings that were raised while the design
was built are added at the end.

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
