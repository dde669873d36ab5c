* ----------------------------------------------------------------------------
* settle.inc  Gain-of-2 stage driven for the settling step
* ----------------------------------------------------------------------------
.include stage.inc

.param trel=100n tset=150n edge=0.5n
.param vstep=0.5

VDD    VDD   0     {vdd}
VDRV   VDRV  0     {vdd}
VOCM   VOCM  0     0.6
IREF   0     IREF  10u
VGF    GF    0     {fast*vdd}
VGS    GS    0     {(1-fast)*vdd}
VR1    R1C   0     pwl(0 {vdd} {trel} {vdd} {trel+edge} 0)

* held at -0.25 V differential, then the timed 0.5 V step to +0.25 V
VSP    SP    0     pwl(0 0.6 {tset} 0.6 {tset+edge} {0.6-vstep/4} {tstep} {0.6-vstep/4} {tstep+edge} {0.6+vstep/4})
VSN    SN    0     pwl(0 0.6 {tset} 0.6 {tset+edge} {0.6+vstep/4} {tstep} {0.6+vstep/4} {tstep+edge} {0.6-vstep/4})
