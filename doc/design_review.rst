=============
Design review
=============

The plan was reviewed before design work against the specification. The
table below holds each finding with its failing case, severity, fix and the
testbench or run that covers it. Findings raised while the design was built
(D), those of a second reading of the plan (S), those of the review of the
changed plan (C), and those of the review of the layout plan and of the
first cut run as a new user would (R6 to R14), and those of the review of
the changed sequencer with its gates in the stage (Q) are added at the end,
followed by the third round (R15 to R25), which ran the drawn core outside
its testbenches and read the plan of the drawn bias block and top, of
power-down and of the quiet mode change. Findings that are still open are
listed in signoff/pending.

+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| Ref  | Failing case                               | Severity | Fix or reason for none                      | Covered by                               |
+======+============================================+==========+=============================================+==========================================+
| R1   | A 0.5 V step from Vod = 0 at a gain of 2   | high     | Reset released at 0 V, input held at -0.25  | settle_fast prints settle_ns, vod_final, |
|      | asks for 1.0 V differential, past the      |          | V, timed step to +0.25 V. Cs 1.0 pF and Cf  | vod_before and the output extremes       |
|      | rails at 1.08 V                            |          | 0.5 pF from one 0.5 pF unit                 |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R2   | Two plain stages give 37 to 47 dB          | high     | Stage 1 cascoded on both sides              | ac_fast, ac_slow gain_db at every corner |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R3   | C1 = 0.25 Cc gives p2/UGB of 1.72 and 55.3 | medium   | C1 kept in the second-pole relation of the  | ac_fast pm_deg at every corner           |
|      | deg extracted at fast_cold                 |          | sizing script, m = 12, and a nulling        |                                          |
|      |                                            |          | resistor in series with Cc_fast             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R4   | Whole load mirrored (k = 5/3) puts the CM  | medium   | Load split into a fixed part on IB1 and a   | cmloop_fast, cmloop_slow pm_deg at every |
|      | mirror pole near the CM crossover, 41 to   |          | mirrored part                               | corner                                   |
|      | 49 deg                                     |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R5   | A mirror-loaded EA regulates one way only, | high     | Both EA loads are diodes, and the stage-1   | startup prints the final output common   |
|      | output CM left near 0.50 V                 |          | loads mirror the sense-side diode           | mode                                     |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| D1   | Inputs tied to outputs at DC (probe        | high     | First the stage reset its inputs to VOCM;   | startup_unity and startup at every       |
|      | inductor loop, unity-gain reset) leave a   |          | the start-up detector of S1 now removes the | corner                                   |
|      | stable state with the outputs at 0.35 V    |          | state, and the stage resets across Cf (C1)  |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| D2   | A cascode bias diode fed from IB1 moves    | high     | NMOS cascode bias stands on the tail node,  | ac_slow gain_db at every corner          |
|      | 5:1 with the mode and starves the pair in  |          | PMOS cascode bias from a load replica       |                                          |
|      | slow mode (44 dB)                          |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| D3   | Fast devices hot at 1.08 V leave 0.42 V    | medium   | Wider loads and PMOS cascodes and a wider   | make crossings, doc/crossings.md         |
|      | for the load and its cascode, the PMOS     |          | cascode bias diode, 65.3 dB at that         |                                          |
|      | cascode is in triode and the fast gain is  |          | crossing                                    |                                          |
|      | 60.7 dB                                    |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| D4   | Slow-mode power of 0.241 mW, the stage-2   | medium   | IB2's slow leg is 1.2 units, 0.180 mW       | power.slow_mw at the typical corner      |
|      | sinks running 50 % rich against their      |          |                                             |                                          |
|      | diode                                      |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| D5   | With the reset across Cf the input common  | high     | Error amplifier at twice its current with   | cmloop pm_reset_deg, rows                |
|      | mode follows the output, and an inner      |          | eight diode fingers and a wider pair; IB2's | cm_pm_reset_fast and cm_pm_reset_slow    |
|      | positive loop through the tail cuts the CM |          | slow leg trimmed to hold slow power         |                                          |
|      | margin in reset to 43.4 deg at fast_cold   |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| D6   | At the crossing of ss devices, 1.08 V and  | medium   | Nulling resistor of 7 um (about 2 kohm);    | make crossings, doc/crossings.md;        |
|      | 85 C with bcs passives, the fast reset-    |          | size.py holds the Cc unit at 12 um or more  | ac_reset_fast at every corner            |
|      | phase margin is 53.2 deg                   |          | so the CM loop keeps its reset-phase margin |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| S1   | Unity feedback or a slow supply ramp with  | high     | A start-up detector in the CMFB block       | startup_unity at every corner            |
|      | the inputs following the outputs from 0 V: |          | compares EREF with twice the sense-side     |                                          |
|      | the pair is off, the fixed loads hold X at |          | current and drives NMOS pull-downs on both  |                                          |
|      | VDD, M6 stays off and the outputs stay at  |          | X nodes                                     |                                          |
|      | 0 V (0.3 uV after a 10 us ramp at the      |          |                                             |                                          |
|      | typical corner)                            |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| S2   | A reset with a switch across Cf puts Cs on | high     | Since C1 the stage resets across Cf, so the | ac_reset_fast and ac_reset_slow pm_deg,  |
|      | the output and cuts the margin to about 40 |          | case applies. The reset switches are 8 um   | rows pm_reset_fast and pm_reset_slow;    |
|      | deg, while the AC bench reads only the     |          | and 16 um wide, and the reset-phase loop is | cmloop pm_reset_deg                      |
|      | amplify phase                              |          | measured with Cs behind the switches        |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| S3   | Reset in fast mode selects slow mode at    | high     | Reset clears READY, and its release starts  | ctrl_sim, bench and reset test           |
|      | once and the output needs over 300 ns.     |          | a count of 160 clocks (8 us at 20 MHz)      |                                          |
|      | READY high after reset passes a wrong      |          | after which READY rises without a request   |                                          |
|      | sample, READY low never rises without a    |          |                                             |                                          |
|      | request                                    |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| C1   | A 2 mV input offset with the inputs reset  | high     | Reset across Cf (each input to its opposite | function and settle_offset with 5.6 mV   |
|      | to VOCM and the outputs shorted: the open  |          | output), so the offset is stored on Cs      | of either sign, rows function_offset and |
|      | loop splits the X nodes, the short carries |          |                                             | settle_offset                            |
|      | the stage-2 current, Cf stores 0.356 V,    |          |                                             |                                          |
|      | and the gain error is 2.87 % at slow_hot   |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| C2   | READY counts clocks, so a faster clock     | medium   | The datasheet states a clock of at most 20  | none; a stated limit                     |
|      | than 20 MHz raises READY before the output |          | MHz                                         |                                          |
|      | settles (at 50 MHz 185 ns early)           |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| C3   | rst_n timing against the supply is         | medium   | The datasheet requires rst_n from a supply  | none; a stated requirement               |
|      | unstated: a brown-out without reset keeps  |          | monitor that holds it low below 1.08 V      |                                          |
|      | READY high while the outputs move          |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| C4   | At a slow-to-fast change the output common | low      | Accepted; the datasheet states it, and      | modechange at every corner               |
|      | mode dips 118 mV at fast_cold and the      |          | recovery stays within the stretch row       |                                          |
|      | start-up detector fires for a few ns       |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R6   | The wire budgets of the layout plan exceed | high     | Loads raised to the budgets with the X-to-  | make crossings (ss_bcs_hot) in           |
|      | the loads the margins were closed with;    |          | OUT coupling, Cc_fast unit from 10 to 12 um | doc/crossings.md; ac_reset_fast at every |
|      | the fast reset-phase margin at ss MOS, bcs |          | (an 11 um nulling resistor was tried and    | corner, extracted                        |
|      | passives, 1.08 V, 85 C read 56.2 deg with  |          | dropped, failures 12); 65.7 deg there on    |                                          |
|      | the budget loads and 2 fF from X to OUT    |          | the extracted core                          |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R7   | Input-to-output coupling adds to Cf and    | medium   | Outputs leave the amplifier on its outer    | wires.k_in_out_ff, row core_in_to_out;   |
|      | moves the stage gain by 0.2 % a fF; 2 fF   |          | sides and never run beside the inputs,      | function at typical, extracted           |
|      | fails function_typical                     |          | which leave at the top; 0.000 fF net        |                                          |
|      |                                            |          | coupling extracted                          |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R8   | With the sequencer in the stage, READY     | medium   | Recovery timed from MODE at two clock       | modechange with the controller's gate    |
|      | rose 12 to 13 clocks (600 to 650 ns) after |          | phases; overlap cut to 2 clocks, READY 1    | netlist at every corner, extracted; rows |
|      | MODE, and the change to slow took 536 to   |          | clock after CC_SLOW falls and 5 after       | ready_after_settling, recover_to_fast,   |
|      | 549 ns from MODE at the ss corners with 4  |          | BIAS_FAST falls, from the recovery after    | recover_to_slow                          |
|      | clocks of overlap                          |          | the last step; MODE to 0.1 % within 439 ns  |                                          |
|      |                                            |          | to slow and 259 ns to fast, READY 40 ns or  |                                          |
|      |                                            |          | more after settling                         |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R9   | The controller's gate netlist as           | medium   | The same gate-level netlist runs in Icarus  | function, function_offset and modechange |
|      | transistors (69 kit cells) made one        |          | through d_cosim (40 to 48 s a function      | at every corner; rows                    |
|      | function run at slow_cold take 354 s, past |          | run); one transient a deck, offset cases in | function_ctrl_rails,                     |
|      | 5 minutes                                  |          | function_offset; reset held low through the | function_offset_ctrl_rails,              |
|      |                                            |          | operating point and the first clock         | modechange_ctrl_rails                    |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R10  | The fs and sf crossings at 1.08 V and -20  | medium   | make crossings runs fs and sf at            | make crossings, doc/crossings.md,        |
|      | C were never run, and no crossing bench    |          | slow_cold's supply and temperature, with    | extracted                                |
|      | reported the gain at full swing            |          | function and settle_fast among its benches  |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R11  | make stage failed on a fresh clone because | medium   | stage depends on all (model and GDS)        | make stage on a fresh clone with an      |
|      | the model it loads was not built           |          |                                             | empty HOME, 58 s                         |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R12  | benches/cmloop.inc included the core's and | medium   | Every deck includes only                    | cmloop_fast and cmloop_slow simulate the |
|      | the bias block's own files, which would    |          | spice/pigota.spice; cmloop places the cells | extracted core                           |
|      | put the schematic back once the core is    |          | by name                                     |                                          |
|      | drawn                                      |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R13  | ac_fast, ac_slow and cmloop reach their    | medium   | Each prints the output common-mode drift    | rows op_drift_fast, op_drift_slow,       |
|      | operating point at slow_cold only through  |          | over 2 us of transient started from that    | cm_op_drift_fast, cm_op_drift_slow (1    |
|      | ngspice's silent transient fallback        |          | point                                       | mV)                                      |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R14  | Once the core is drawn, a patch to its     | medium   | The start-up fault was replaced by one in   | faults bias_fast_switch, model_cc_unit,  |
|      | schematic no longer reaches the simulated  |          | pigota_bias (power_slow); the Cc fault in   | layout_amp_taps                          |
|      | netlist, so a circuit fault there is not   |          | the sizes file and the layout fault redraw  |                                          |
|      | caught                                     |          | the GDS with build = make gds               |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| Q1   | RST_N had no synchroniser: a release       | medium   | Two-flop reset synchroniser inside          | ctrl_sim (reference model with the       |
|      | inside the flip-flops' recovery window     |          | pigota_ctrl: taken at once, released on a   | synchroniser, 0 outputs at (0,0)),       |
|      | could leave a recoded state register, and  |          | clock edge; the controls stay state bits of | ctrl_reset, ctrl_flow                    |
|      | the controls with it, in the undriven      |          | their own; rst_n false path in the flow     |                                          |
|      | (0,0) state, which neither Icarus nor      |          |                                             |                                          |
|      | d_cosim shows                              |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| Q2   | The counts are in clocks, so a clock above | low      | Clock stated as 20 MHz nominal and at most  | Datasheet section 2; modechange at 20    |
|      | about 26 MHz raises READY before the       |          | 25 MHz in the datasheet's pin table         | MHz                                      |
|      | output has settled after BIAS_FAST falls   |          |                                             |                                          |
|      | (190 ns at the ss corners)                 |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| Q3   | MODE stepped 2 ns after an edge misses the | low      | None in the circuit: settling, which the    | modechange at every corner, rows         |
|      | worst phase by 2 ns: READY to slow can     |          | recovery row judges, stays within 441 ns at | recover_to_slow and ready_after_settling |
|      | come 500.3 ns after MODE, against the      |          | the worst phase; the datasheet gives READY  |                                          |
|      | plan's aim of 500 ns                       |          | as 450 to 500 ns after MODE                 |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| Q4   | The power figures leave out the            | low      | Stated in the datasheet as an estimate      | power at typical (amplifier and bias     |
|      | controller, whose gates draw no current    |          | beside the power rows; the slow-mode row    | only)                                    |
|      | through d_cosim; about 6 to 10 uW at 20    |          | keeps about 20 uW of room                   |                                          |
|      | MHz by estimate                            |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| Q5   | READY stays high for up to 3 clocks after  | low      | Stated in the datasheet: READY is valid     | ctrl_sim random requests against the     |
|      | a MODE edge, until the synchroniser passes |          | from 3 clocks after a MODE edge             | reference model                          |
|      | the request on, and a request just before  |          |                                             |                                          |
|      | the end of the start-up count gives a one- |          |                                             |                                          |
|      | clock READY pulse                          |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R15  | Two wide lines beside each other under     | high     | tool: rows in signoff/pending, and          | row wide_space on the drawn top with     |
|      | M1.e, Mn.e, M2.f or TM2.bR pass signoff's  |          | layout/rules.py measures the wide-line      | both leaves; tests/test_rules.py with    |
|      | DRC, because the kit's formula measures    |          | spacing rules on Metal1 to Metal5 and       | pairs 1 nm under and at each rule        |
|      | each layer against its own wide part       |          | TopMetal2, wide beside wide included        |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R16  | After 1.0 V of overload for 1 us in fast   | medium   | Charge left the summing nodes through the   | rows overload_held (0.147 mV worst,      |
|      | mode the output settles 0.90 mV below its  |          | open reset switches, whose gate-source      | slow_hot) and overload_sample (0 %) in   |
|      | value without the overload and stays there |          | voltage is zero while an output sits at a   | overload, every corner, extracted; the   |
|      | until the next reset                       |          | rail, and through the gate of the pair's on | ff 1.08 V 85 C crossing gives 0.835 mV   |
|      |                                            |          | side, in triode once X fell to 0.2 V. The   | and is listed in signoff/pending         |
|      |                                            |          | stage's reset switches are T-switches with  |                                          |
|      |                                            |          | the middle node held at VOCM, and followers |                                          |
|      |                                            |          | from VBP hold X up (XCLP, XCLN)             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R17  | The start-up detector saw-tooths the       | low      | Open. ST is a mirror input (XSL), so the    | rows startup_ripple,                     |
|      | output common mode by 141 to 231 mV peak   |          | pull-downs copy the excess current and the  | startup_unity_ripple,                    |
|      | to peak while a 10 us or 100 us supply     |          | saw-tooth is gone, but one overshoot of 50  | startup_unity_ripple_slow_ramp, every    |
|      | ramp passes 0.24 to 0.79 V in fast mode    |          | to 130 mV remains where the error amplifier | corner; listed in signoff/pending        |
|      |                                            |          | takes over. A filter on ST and other sink   |                                          |
|      |                                            |          | ratios made it worse (doc/failures.md)      |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R18  | The retargeting loop ran to its limit on   | medium   | Where the fit is singular or repeats a      | tests/test_sizing.py: the coupled plant  |
|      | an analytic plant whose UGB falls as the   |          | target, the loop takes a secant step on     | in band within 12 evaluations (8 taken); |
|      | PM target rises and whose PM falls as the  |          | Broyden's estimate of the sensitivity       | the other plants unchanged               |
|      | UGB target rises                           |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R19  | Ten testbenches reach their operating      | medium   | Partly open. AP and AN hung on leakage      | rows op_drift_fast, op_drift_slow,       |
|      | point only through ngspice's transient     |          | below gmin and now have 10 Gohm to VOCM, so | cm_op_drift_fast, cm_op_drift_slow;      |
|      | fallback                                   |          | the open-loop, CM-loop and noise benches    | signoff's notes list the benches that    |
|      |                                            |          | converge. In the reset loop the IP has a    | still fall back; listed in               |
|      |                                            |          | second DC state at 0 V, and the start-up    | signoff/pending                          |
|      |                                            |          | detector that removes it folds gmin and     |                                          |
|      |                                            |          | source stepping; nodesets from the IP's own |                                          |
|      |                                            |          | bias did not help on the extracted IP       |                                          |
|      |                                            |          | (doc/failures.md)                           |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R20  | A reset from fast mode flips both controls | low      | RST_N raises both controls and clears       | ctrl_sim: both benches reset from either |
|      | at once, READY stays high for the old mode |          | READY at once, and BIAS_FAST falls only     | mode and with the clock stopped, and     |
|      | with CLK stopped, and a 30 ns MODE glitch  |          | after the release and the overlap, through  | fail on any unknown output; row          |
|      | runs a whole sequence                      |          | (1,1). The stopped clock and the glitch     | reset_cc_first in modechange             |
|      |                                            |          | are stated in the datasheet, 3.1 and 3.2    |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R21  | In power-down the EA steers leakage into   | high     | Power-down is built only in the controller  | none in the core yet; listed in          |
|      | EREF, the start-up detector fires and its  |          | (en and pd). The plan holds EREF at VDD and | signoff/pending                          |
|      | pull-downs fight the X holds with about    |          | ST at VSS in the core                       |                                          |
|      | 0.2 mA                                     |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R22  | With IREF at 0 the IP draws up to 1.15 uA  | high     | Power-down is not built in the core or the  | none; listed in signoff/pending          |
|      | at slow_hot through M6 and M8, so holds    |          | bias block. The plan's budget is 1 uA at    |                                          |
|      | alone cannot give 100 nA                   |          | every corner, set by stacking or a header   |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R23  | Recovery to slow mode within 300 ns of     | high     | The quiet mode change is not built. The     | recover_to_slow and ready_after_settling |
|      | MODE is out of reach, because BIAS_FAST    |          | plan asks for 400 ns, with one clock from   | as today; listed in signoff/pending      |
|      | falls 202 to 248 ns after MODE and the     |          | CC_SLOW to BIAS_FAST, and READY within 500  |                                          |
|      | bias step takes 103 to 191 ns              |          | ns                                          |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R24  | IB3's slow leg is 0.95 of a unit, so equal | medium   | Each ratio is held to its own designed      | row bias_ratio in                        |
|      | IB ratios within 2 % fail by design, and   |          | value, and the trimmed legs sit at the ends | signoff/pigota_bias.toml: 0.27, 0.21 and |
|      | the trimmed legs cannot sit in the unit    |          | of the unit row. The plan's 9.52 for IB2    | 0.71 % at typical, slow_hot and          |
|      | row                                        |          | leaves out the slow leg, which stays on in  | fast_cold, extracted                     |
|      |                                            |          | fast mode, so the designed ratio is 11.05 / |                                          |
|      |                                            |          | 1.05 = 10.52                                |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R25  | Connecting Cc_extra in one step kicks the  | medium   | The quiet mode change is not built. The     | none; listed in signoff/pending          |
|      | X-side plate by the output step, which     |          | plan adds CC_LATE one clock after CC_SLOW   |                                          |
|      | returns through a hold of 14 to 20 ns      |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| D7   | The bias ratios come out 4.74, 9.77 and    | medium   | The legs' drains sat at 0.59 V in fast mode | row bias_ratio in                        |
|      | 4.96 against 5.00, 10.52 and 5.21 (7.16 %  |          | and 0.67 V in slow mode against the diode's | signoff/pigota_bias.toml, three corners, |
|      | at typical, 7.86 % at slow_hot), on the    |          | 0.32 V, near weak inversion where DIBL is   | extracted                                |
|      | schematic and on the extracted cell alike  |          | strong. The reference and every leg are now |                                          |
|      |                                            |          | cascoded on VCN under the mode switches,    |                                          |
|      |                                            |          | with cascoded PMOS turn-arounds             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| D8   | The three IB routes from the bias to the   | low      | The bias is placed mirrored in the top, and | signoff/pigota_top.toml, LVS match       |
|      | core cannot avoid crossing, because the    |          | the IB routes jog on Metal5 at three        |                                          |
|      | bias gives IB1 to IB3 from the left and    |          | heights                                     |                                          |
|      | the core takes them IB3 to IB1             |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| D9   | The model as it ships settles the          | medium   | Defaults are the typical fit of the         | row model_agree_shipped at typical       |
|      | fast-mode stage in 32.4 ns against 46.3 ns |          | extracted IP                                |                                          |
|      | extracted at typical (30 %)                |          |                                             |                                          |
+------+--------------------------------------------+----------+---------------------------------------------+------------------------------------------+
