* pigota slow-mode settling in the gain-of-2 stage
* ----------------------------------------------------------------------------
* settle_slow.sp  Slow-mode settling of the gain-of-2 stage
* ----------------------------------------------------------------------------
.include settle.inc

.param fast=0 tstep=1.15u

.control
save v(outp) v(outn)
tran 0.5n 2.4u 0 1n
let vod   = v(outp) - v(outn)
meas tran vod_final  find vod at=2.399u
meas tran vod_before find vod at=1.149u
let verr  = abs(vod - vod_final)
let band  = 1e-3 * abs(vod_final)
meas tran t_last     when verr=$&band cross=last
let settle_ns = (t_last - 1.1505e-6) * 1e9
print settle_ns vod_final vod_before
.endc
.end
