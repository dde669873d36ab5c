* ----------------------------------------------------------------------------
* pigota.spice  Analog top: core and bias
* ----------------------------------------------------------------------------
.subckt pigota VDD VSS INP INN OUTP OUTN VOCM IREF BIAS_FAST CC_SLOW
XCORE  VDD VSS INP INN OUTP OUTN VOCM CMI CMI IB1 IB2 IB3 CC_SLOW  pigota_core
XBIAS  VDD VSS IREF BIAS_FAST IB1 IB2 IB3                          pigota_bias
.ends pigota
