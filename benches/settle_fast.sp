* pigota fast-mode settling in the gain-of-2 stage
.include stage.inc

.param trel=100n tset=150n tstep=650n tend=900n edge=0.5n
.param vstep=0.5

VDD    VDD   0     {vdd}
VDRV   VDRV  0     {vdd}
VOCM   VOCM  0     0.6
IREF   0     IREF  10u
VGF    GF    0     {vdd}
VGS    GS    0     0
VR1    R1C   0     pwl(0 {vdd} {trel} {vdd} {trel+edge} 0)
VR2    R2C   0     pwl(0 {vdd} {trel+2n} {vdd} {trel+2n+edge} 0)

* held at -0.25 V differential, then the timed 0.5 V step to +0.25 V
VSP    SP    0     pwl(0 0.6 {tset} 0.6 {tset+edge} {0.6-vstep/4} {tstep} {0.6-vstep/4} {tstep+edge} {0.6+vstep/4})
VSN    SN    0     pwl(0 0.6 {tset} 0.6 {tset+edge} {0.6+vstep/4} {tstep} {0.6+vstep/4} {tstep+edge} {0.6-vstep/4})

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
