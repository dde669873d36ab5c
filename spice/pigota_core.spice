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

.ends pigota_core
