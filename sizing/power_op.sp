* pigota supply current at the operating point, both modes
* ----------------------------------------------------------------------------
* power_op.sp  Supply current of each mode for the sizing loop
* ----------------------------------------------------------------------------
.include ../spice/pigota.spice
.param fast=1
.param vctl_fast={fast*vdd} vctl_slow={(1-fast)*vdd}

* ---- supplies and references ------------------------------------------------
VDD    VDD   0     {vdd}
VSS    VSS   0     0
VOCM   VOCM  0     0.6
IREF   0     IREF  10u
VBF    BF    0     {vctl_fast}
VCS    CS    0     {vctl_slow}

* ---- inputs at the common mode through the kit source resistor --------------
VSP    SP    0     0.6
VSN    SN    0     0.6
XRSP1  SP    RP    VSS   rppd w=1u l=2u
XRSN1  SN    RN    VSS   rppd w=1u l=2u
XRSP2  RP    INP   VSS   rppd w=1u l=2u
XRSN2  RN    INN   VSS   rppd w=1u l=2u

XDUT   VDD VSS INP INN OUTP OUTN VOCM IREF BF CS  pigota

* starting point for the operating point, as in the AC testbench
.nodeset v(outp)=0.6 v(outn)=0.6 v(xdut.xcore.xp)=0.65 v(xdut.xcore.xn)=0.65

.control
op
let fast_ua = -1e6 * i(vdd)
echo "fast_ua = $&fast_ua"
alterparam fast=0
reset
op
let slow_ua = -1e6 * i(vdd)
echo "slow_ua = $&slow_ua"
.endc
.end
