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
VR2    R2C   0     pwl(0 {vdd} 102n {vdd} {102n+edge} 0 1.3u 0 {1.3u+edge} {vdd} 2.002u {vdd} {2.002u+edge} 0)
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
meas tran cm_low    min vcm from=0.2u to=4.4u
meas tran cm_high   max vcm from=0.2u to=4.4u

* ---- gain error, worst of both modes and both polarities ----
let err_fp = abs((fast_pos - fast_zero) / (2 * vid_pos) - 1)
let err_fn = abs((fast_neg - fast_zero) / (2 * vid_neg) - 1)
let err_sp = abs((slow_pos - slow_zero) / (2 * vid_pos) - 1)
let err_sn = abs((slow_neg - slow_zero) / (2 * vid_neg) - 1)
let errors = unitvec(4)
let errors[0] = err_fp
let errors[1] = err_fn
let errors[2] = err_sp
let errors[3] = err_sn
let gain_err_pct = 100 * vecmax(errors)
let cm_errors = unitvec(2)
let cm_errors[0] = abs(cm_fast - 0.6)
let cm_errors[1] = abs(cm_slow - 0.6)
let cm_err_mv = 1000 * vecmax(cm_errors)
print gain_err_pct cm_fast cm_slow cm_err_mv cm_low cm_high fast_pos fast_neg slow_pos slow_neg fast_zero slow_zero
.endc
.end
