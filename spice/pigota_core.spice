* ----------------------------------------------------------------------------
* pigota_core.spice  OTA core with Cc banks and CMFB
* ----------------------------------------------------------------------------
.include pigota_sizes.spice
.include pigota_amp.spice
.include pigota_ccbank.spice
.include pigota_cmfb.spice

.subckt pigota_core VDD VSS INP INN OUTP OUTN VOCM CMS CMI IB1 IB2 IB3 CC_SLOW
XAMP   VDD VSS INP INN XP XN OUTP OUTN VCMFB ST IB1 IB2  pigota_amp
XBKP   VDD VSS XP OUTP VOCM CC_SLOW                   pigota_ccbank
XBKN   VDD VSS XN OUTN VOCM CC_SLOW                   pigota_ccbank
XCM    VDD VSS OUTP OUTN VOCM CMS CMI VCMFB ST IB3    pigota_cmfb

* ---- estimated wire loads ---------------------------------------------------
* the wire budgets of the layout, and the coupling from each X to its own
* output, which bypasses Rz
XWXP   XP    VSS   cparasitic c=25f
XWXN   XN    VSS   cparasitic c=25f
XWOP   OUTP  VSS   cparasitic c=60f
XWON   OUTN  VSS   cparasitic c=60f
XWCM   VCMFB VSS   cparasitic c=30f
XWIP   INP   VSS   cparasitic c=15f
XWIN   INN   VSS   cparasitic c=15f
XKXP   XP    OUTP  cparasitic c=2f
XKXN   XN    OUTN  cparasitic c=2f
.ends pigota_core
