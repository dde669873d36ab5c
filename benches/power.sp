* pigota supply power in each mode
* ----------------------------------------------------------------------------
* power.sp  Supply power in each mode
* ----------------------------------------------------------------------------
.include stage.inc

.param trel=100n tslow=1.2u edge=0.5n
.param iref=10u

VDD    VDD   0     {vdd}
VDRV   VDRV  0     {vdd}
VOCM   VOCM  0     0.6
IREF   0     IREF  {iref}
VR1    R1C   0     pwl(0 {vdd} {trel} {vdd} {trel+edge} 0)
VSP    SP    0     0.6
VSN    SN    0     0.6

* fast first, then slow in the planned order: CC_SLOW rises, BIAS_FAST
* falls two 50 ns clocks later
VGS    GS    0     pwl(0 0 {tslow} 0 {tslow+edge} {vdd})
VGF    GF    0     pwl(0 {vdd} {tslow+100n} {vdd} {tslow+100n+edge} 0)

.control
save i(vdd) v(vdd)
tran 1n 3u 0 2n
meas tran vsupply avg v(vdd)  from=0.6u to=1.1u
meas tran ifast   avg i(vdd)  from=0.6u to=1.1u
meas tran islow   avg i(vdd)  from=2.4u to=2.9u
let fast_mw = (-ifast + 10u) * vsupply * 1e3
let slow_mw = (-islow + 10u) * vsupply * 1e3
let fast_ua = -ifast * 1e6
let slow_ua = -islow * 1e6
print fast_mw slow_mw fast_ua slow_ua
.endc
.end
