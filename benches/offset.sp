* pigota input offset in unity feedback
* ----------------------------------------------------------------------------
* offset.sp  Input offset in unity feedback
* ----------------------------------------------------------------------------
.include ../spice/pigota.spice

.param fast=1

XDUT   VDD VSS INP INN OUTP OUTN VOCM IREF BF CS  pigota
XRFP   OUTP  INN   VSS   rppd w=1u l=3.6u
XRFN   OUTN  INP   VSS   rppd w=1u l=3.6u
XCLP   OUTP  VSS   cap_cmim w=31.6u l=31.6u
XCLN   OUTN  VSS   cap_cmim w=31.6u l=31.6u

VSS    VSS   0     0
VDD    VDD   0     {vdd}
VOCM   VOCM  0     0.6
IREF   0     IREF  10u
VGF    GF    0     {fast*vdd}
VGS    GS    0     {(1-fast)*vdd}
XRGF   GF    BF    VSS   rppd w=1u l=3.6u
XRGS   GS    CS    VSS   rppd w=1u l=3.6u

.nodeset v(outp)=0.6 v(outn)=0.6 v(inp)=0.6 v(inn)=0.6

.control
op
* the follower's differential output is the input offset
let vos_mv = 1000 * (v(outp) - v(outn))
let cm_v = (v(outp) + v(outn)) / 2
let cm_err_mv = 1000 * abs(cm_v - 0.6)
print vos_mv cm_v cm_err_mv
.endc
.end
