* pigota fast-mode open-loop slew
* ----------------------------------------------------------------------------
* slew_fast.sp  Open-loop large-signal step for the sizing loop
* ----------------------------------------------------------------------------
.include ../spice/pigota.spice

.param tstep=20n edge=0.5n vstep=0.4

* ---- supplies and references ------------------------------------------------
VDD    VDD   0     {vdd}
VSS    VSS   0     0
VOCM   VOCM  0     0.6
IREF   0     IREF  10u
VBF    BF    0     {vdd}
VCS    CS    0     0

* ---- input through the kit source resistor ----------------------------------
* A 0.4 V differential step steers the whole tail into one side of the pair,
* so the output moves at the slew limit through the middle of its range.
VSP    SP    0     pwl(0 0.6 {tstep} 0.6 {tstep+edge} {0.6+vstep/2})
VSN    SN    0     pwl(0 0.6 {tstep} 0.6 {tstep+edge} {0.6-vstep/2})
XRSP1  SP    RP    VSS   rppd w=1u l=2u
XRSN1  SN    RN    VSS   rppd w=1u l=2u
XRSP2  RP    INP   VSS   rppd w=1u l=2u
XRSN2  RN    INN   VSS   rppd w=1u l=2u

XDUT   VDD VSS INP INN OUTP OUTN VOCM IREF BF CS  pigota

* ---- loads: SAR DAC and the gain-of-2 network -------------------------------
XCLP   OUTP  VSS   cap_cmim w=31.6u l=31.6u
XCLN   OUTN  VSS   cap_cmim w=31.6u l=31.6u
XCFP   OUTP  AP    cap_cmim w=18.2u l=18.2u
XCFN   OUTN  AN    cap_cmim w=18.2u l=18.2u
XCSP1  AP    VSS   cap_cmim w=18.2u l=18.2u
XCSP2  AP    VSS   cap_cmim w=18.2u l=18.2u
XCSN1  AN    VSS   cap_cmim w=18.2u l=18.2u
XCSN2  AN    VSS   cap_cmim w=18.2u l=18.2u
XRSTP  AP    VSS   VOCM  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XRSTN  AN    VSS   VOCM  VSS  sg13_lv_nmos w=1u l=0.13u ng=1

* starting point for the operating point, as in the AC testbench
.nodeset v(outp)=0.6 v(outn)=0.6 v(xdut.xcore.xp)=0.65 v(xdut.xcore.xn)=0.65

.control
save v(outp) v(outn)
tran 0.05n 80n 0 0.1n
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata slew_fast.dat vod
.endc
.end
