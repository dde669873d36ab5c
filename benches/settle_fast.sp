* pigota fast-mode settling in the gain-of-2 stage
* ----------------------------------------------------------------------------
* settle_fast.sp  Fast-mode settling of the gain-of-2 stage
* ----------------------------------------------------------------------------
.include settle.inc

.param fast=1 tstep=650n

.control
save v(outp) v(outn)
tran 0.1n 900n 0 0.2n
let vod   = v(outp) - v(outn)
meas tran vod_final  find vod at=899n
meas tran vod_before find vod at=649n
let verr  = abs(vod - vod_final)
let band  = 1e-3 * abs(vod_final)
meas tran t_last     when verr=$&band cross=last
let settle_ns = (t_last - 650.5e-9) * 1e9
meas tran out_max    max v(outp) from=150n to=900n
meas tran out_min    min v(outp) from=150n to=900n
meas tran outn_max   max v(outn) from=150n to=900n
meas tran outn_min   min v(outn) from=150n to=900n
print settle_ns vod_final vod_before out_max out_min outn_max outn_min
.endc
.end
