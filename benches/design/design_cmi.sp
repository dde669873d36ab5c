* pigota error-amplifier diode current with CMI swept across VOCM
* ----------------------------------------------------------------------------
* design_cmi.sp  Error-amplifier diode current against CMI
* ----------------------------------------------------------------------------
.include ../../spice/pigota.spice
.param fast=1

VDD    VDD   0     {vdd}
VSS    VSS   0     0
VOCM   VOCM  0     0.6
IREF   0     IREF  10u
VBF    BF    0     {fast*vdd}
VCS    CS    0     {(1-fast)*vdd}
VSP    SP    0     0.6
XRSP   SP    INP   VSS   rppd w=1u l=3.6u
XRSN   SP    INN   VSS   rppd w=1u l=3.6u

* loop opened: CMI from a source, CMS left on the divider alone
XCORE  VDD VSS INP INN OUTP OUTN VOCM CMS CMI IB1 IB2 IB3 CS  pigota_core
XBIAS  VDD VSS IREF BF IB1 IB2 IB3                          pigota_bias
VCMI   CMI   0     0.6

.control
let fastmode = 1
set mode = fast
repeat 2
  if fastmode = 0
    alterparam fast=0
    reset
  end
  foreach level 0.55 0.575 0.6 0.625 0.65
    alter vcmi dc=$level
    op
    let sense_ua = 1e6 * @n.xcore.xcm.xme3.nsg13_lv_pmos[ids]
    let ref_ua   = 1e6 * @n.xcore.xcm.xme4.nsg13_lv_pmos[ids]
    echo "cmi_sweep $mode cmi=$level sense_ua=$&sense_ua ref_ua=$&ref_ua"
  end
  let fastmode = 0
  set mode = slow
end
print sense_ua ref_ua
.endc
.end
