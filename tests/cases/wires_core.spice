* pigota_core as an extractor writes it, with known capacitances
.subckt pigota_bias VDD VSS
C0 VDD VSS 9p
.ends pigota_bias
.subckt pigota_core VDD VSS INP INN OUTP OUTN VOCM CMS CMI IB1 IB2 IB3 CC_SLOW
X0 XP VBNC d1 VSS sg13_lv_nmos w=5u l=0.5u
X1 xz OUTP cap_cmim l=12u w=12u
Cw0 XP VSS 10f
Cw1 XN VSS 1.25e-14
Cw2 XP OUTP 1.5f
Cw3 XN OUTN
+ 1.2f
Cw4 VCMFB VSS 20f
Cw5 OUTP VSS 40f
Cw6 OUTN VSS 41f
Cw7 INP OUTN 0.8f
Cw8 INP OUTP 0.3f
Cw9 INN OUTP 0.2f
Cw10 INN OUTN 0.9f
Cw11 INP VSS 5f
Cw12 INN VSS 6f
Cw13 xp vdd 1f
.ends pigota_core
