* pigota recovery from mode changes with 0.5 V held at the output
.include stage.inc

.param edge=0.5n vin=0.25
.param tslow=1.0u tfast=3.0u tclk=50n

VDD    VDD   0     {vdd}
VDRV   VDRV  0     {vdd}
VOCM   VOCM  0     0.6
IREF   0     IREF  10u
VR1    R1C   0     pwl(0 {vdd} 100n {vdd} {100n+edge} 0)
VSP    SP    0     pwl(0 0.6 150n 0.6 {150n+edge} {0.6+vin/2})
VSN    SN    0     pwl(0 0.6 150n 0.6 {150n+edge} {0.6-vin/2})

* controls in the planned order, four clocks apart: to slow, CC_SLOW rises
* first; to fast, BIAS_FAST rises first
VGS    GS    0     pwl(0 0 {tslow} 0 {tslow+edge} {vdd} {tfast+4*tclk} {vdd} {tfast+4*tclk+edge} 0)
VGF    GF    0     pwl(0 {vdd} {tslow+4*tclk} {vdd} {tslow+4*tclk+edge} 0 {tfast} 0 {tfast+edge} {vdd})

.control
save v(outp) v(outn)
tran 0.5n 4.6u 0 2n
let vod = v(outp) - v(outn)
meas tran vod_fast find vod at=0.99u
meas tran vod_slow find vod at=2.99u
meas tran vod_end  find vod at=4.59u

* last sample outside 0.1 % of the settled value, after each change
let slow_window = (time gt 1.0u) * (time lt 3.0u)
let fast_window = time gt 3.0u
let out_slow = slow_window * (abs(vod - vod_slow) gt 1e-3 * abs(vod_slow))
let out_fast = fast_window * (abs(vod - vod_end)  gt 1e-3 * abs(vod_end))
let to_slow_ns = (vecmax(time * out_slow) - 1.0u) * 1e9
let to_fast_ns = (vecmax(time * out_fast) - 3.0u) * 1e9
meas tran dip_slow min vod from=1.0u to=3.0u
meas tran dip_fast min vod from=3.0u to=4.6u
print to_slow_ns to_fast_ns vod_fast vod_slow vod_end dip_slow dip_fast
.endc
.end
