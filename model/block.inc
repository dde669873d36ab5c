* ----------------------------------------------------------------------------
* block.inc  Open-loop AC and step of the IP, one mode
* ----------------------------------------------------------------------------
.include ../spice/pigota.spice
.param vctl_fast={fast*vdd} vctl_slow={(1-fast)*vdd}
.param vstep=0.4 tdelay=5n edge=0.5n
.csparam tend={fast > 0.5 ? 40n : 200n}
.csparam tmax={fast > 0.5 ? 0.1n : 0.5n}

* ---- supplies and references ------------------------------------------------
VDD    VDD   0     {vdd}
VSS    VSS   0     0
VOCM   VOCM  0     0.6
IREF   0     IREF  10u
VBF    BF    0     {vctl_fast}
VCS    CS    0     {vctl_slow}

* ---- input through the kit source resistor ----------------------------------
* The step steers the whole tail to one side, so the output slews through
* the middle of its range. VIP and VIN read the input current for Cin.
VSP    SP    0     dc 0.6 ac 0.5  pwl(0 0.6 {tdelay} 0.6 {tdelay+edge} {0.6+vstep/2})
VSN    SN    0     dc 0.6 ac -0.5 pwl(0 0.6 {tdelay} 0.6 {tdelay+edge} {0.6-vstep/2})
XRSP1  SP    RP    VSS   rppd w=1u l=2u
XRSN1  SN    RN    VSS   rppd w=1u l=2u
XRSP2  RP    RPI   VSS   rppd w=1u l=2u
XRSN2  RN    RNI   VSS   rppd w=1u l=2u
VIP    RPI   INP   0
VIN    RNI   INN   0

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

* starting point for the operating point, as in the open-loop AC testbench
.nodeset v(outp)=0.6 v(outn)=0.6 v(xdut.xcore.xp)=0.65 v(xdut.xcore.xn)=0.65

.control
set wr_singlescale
set wr_vecnames

* ---- open-loop AC -----------------------------------------------------------
ac dec 20 1 10g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let admittance = i(vip) / v(inp)
let gain_re = real(gain)
let gain_im = imag(gain)
let input_im = imag(admittance)
wrdata block_ac.dat gain_re gain_im input_im

* ---- open-loop step ---------------------------------------------------------
save v(outp) v(outn) v(inp) v(inn)
tran $&tmax $&tend 0 $&tmax
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata block_step.dat vod vid
.endc
