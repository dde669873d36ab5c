* pigota fast-mode settling with an input offset of either sign
* ----------------------------------------------------------------------------
* settle_offset.sp  Fast-mode settling with stored input offset
* ----------------------------------------------------------------------------
.include settle.inc

.param fast=1 tstep=650n

.control
save v(outp) v(outn)
* +3 and -3 sigma of input offset (5.6 mV, from the offset bench's 1.87 mV
* at the typical corner), stored on Cs by the reset
let settle = unitvec(2)
let highs = unitvec(2)
let lows = unitvec(2)
let run = 0
foreach offset 5.6m -5.6m
  alterparam vos=$offset
  reset
  tran 0.1n 900n 0 0.2n
  let vod = v(outp) - v(outn)
  meas tran final_level find vod at=899n
  let verr = abs(vod - final_level)
  let band = 1e-3 * abs(final_level)
  meas tran t_last when verr=$&band cross=last
  meas tran high max v(outp) from=150n to=900n
  meas tran low  min v(outp) from=150n to=900n
  let settle[run] = (t_last - 650.5e-9) * 1e9
  let highs[run] = high
  let lows[run] = low
  let run = run + 1
end
let settle_ns = vecmax(settle)
let out_max = vecmax(highs)
let out_min = vecmin(lows)
print settle_ns out_max out_min
.endc
.end
