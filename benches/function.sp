* pigota gain-of-2 stage at full swing in both modes
.include stage.inc

.param edge=0.5n
.param vin=0.25

VDD    VDD   0     {vdd}
VDRV   VDRV  0     {vdd}
VOCM   VOCM  0     0.6
IREF   0     IREF  10u

* ---- sequence ---------------------------------------------------------------
* fast: reset to 0.1 us, zero, +vin at 0.4 us, -vin at 0.8 us
* slow: reset from 1.3 us, CC_SLOW at 1.4 us, BIAS_FAST four 50 ns clocks
* later, release at 2.0 us, zero, +vin at 2.8 us, -vin at 3.6 us
VR1    R1C   0     pwl(0 {vdd} 100n {vdd} {100n+edge} 0 1.3u 0 {1.3u+edge} {vdd} 2.0u {vdd} {2.0u+edge} 0)
VGS    GS    0     pwl(0 0 1.4u 0 {1.4u+edge} {vdd})
VGF    GF    0     pwl(0 {vdd} 1.6u {vdd} {1.6u+edge} 0)
VSP    SP    0     pwl(0 0.6 400n 0.6 {400n+edge} {0.6+vin/2} 800n {0.6+vin/2} {800n+edge} {0.6-vin/2}
+                      1.2u {0.6-vin/2} {1.2u+edge} 0.6 2.8u 0.6 {2.8u+edge} {0.6+vin/2} 3.6u {0.6+vin/2}
+                      {3.6u+edge} {0.6-vin/2})
VSN    SN    0     pwl(0 0.6 400n 0.6 {400n+edge} {0.6-vin/2} 800n {0.6-vin/2} {800n+edge} {0.6+vin/2}
+                      1.2u {0.6+vin/2} {1.2u+edge} 0.6 2.8u 0.6 {2.8u+edge} {0.6-vin/2} 3.6u {0.6-vin/2}
+                      {3.6u+edge} {0.6+vin/2})

.control
save v(outp) v(outn) v(sp) v(sn)
* nominal first, then an input offset of +3 and -3 sigma (5.6 mV, from the
* offset bench's 1.87 mV at the typical corner)
let worst = unitvec(3)
let cm_worst = unitvec(3)
let cm_nominal = unitvec(2)
let run = 0
foreach offset 0 5.6m -5.6m
  if run > 0
    alterparam vos=$offset
    reset
  end
  tran 0.5n 4.4u 0 2n
  let vod = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn)) / 2
  let vid = v(sp) - v(sn)

  * ---- levels at the end of each interval ----
  meas tran fast_zero find vod at=0.395u
  meas tran fast_pos  find vod at=0.795u
  meas tran fast_neg  find vod at=1.195u
  meas tran slow_zero find vod at=2.795u
  meas tran slow_pos  find vod at=3.595u
  meas tran slow_neg  find vod at=4.395u
  meas tran vid_pos   find vid at=0.795u
  meas tran vid_neg   find vid at=1.195u
  meas tran cm_fast   find vcm at=1.195u
  meas tran cm_slow   find vcm at=4.395u

  * ---- gain error, worst of both modes and both polarities ----
  let errors = unitvec(4)
  let errors[0] = abs((fast_pos - fast_zero) / (2 * vid_pos) - 1)
  let errors[1] = abs((fast_neg - fast_zero) / (2 * vid_neg) - 1)
  let errors[2] = abs((slow_pos - slow_zero) / (2 * vid_pos) - 1)
  let errors[3] = abs((slow_neg - slow_zero) / (2 * vid_neg) - 1)
  let cm_errors = unitvec(2)
  let cm_errors[0] = abs(cm_fast - 0.6)
  let cm_errors[1] = abs(cm_slow - 0.6)
  let worst[run] = 100 * vecmax(errors)
  let cm_worst[run] = 1000 * vecmax(cm_errors)
  if run = 0
    let cm_nominal[0] = cm_fast
    let cm_nominal[1] = cm_slow
  end
  let run = run + 1
end
let gain_err_pct = worst[0]
let cm_err_mv = cm_worst[0]
let offset_runs = unitvec(2)
let offset_runs[0] = worst[1]
let offset_runs[1] = worst[2]
let offset_gain_err_pct = vecmax(offset_runs)
let offset_cm_err_mv = vecmax(cm_worst)
let cm_nominal_fast = cm_nominal[0]
let cm_nominal_slow = cm_nominal[1]
print gain_err_pct cm_err_mv cm_nominal_fast cm_nominal_slow offset_gain_err_pct offset_cm_err_mv
.endc
.end
