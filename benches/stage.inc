* ----------------------------------------------------------------------------
* stage.inc  Capacitive gain-of-2 stage around pigota
* ----------------------------------------------------------------------------
.include ../spice/pigota.spice

* ---- supplies and references ------------------------------------------------
VSS    VSS   0     0

* ---- sources through the kit resistor ---------------------------------------
XRSP   SP    SIP   VSS   rppd w=1u l=3.6u
XRSN   SN    SIN   VSS   rppd w=1u l=3.6u
XRGF   GF    BF    VSS   rppd w=1u l=3.6u
XRGS   GS    CS    VSS   rppd w=1u l=3.6u

XDUT   VDD VSS INP INN OUTP OUTN VOCM IREF BF CS  pigota

* ---- Cs = 1.0 pF and Cf = 0.5 pF from one 0.5 pF unit -----------------------
XCSP1  SIP   INP   cap_cmim w=18.2u l=18.2u
XCSP2  SIP   INP   cap_cmim w=18.2u l=18.2u
XCSN1  SIN   INN   cap_cmim w=18.2u l=18.2u
XCSN2  SIN   INN   cap_cmim w=18.2u l=18.2u
XCFP   OUTN  INP   cap_cmim w=18.2u l=18.2u
XCFN   OUTP  INN   cap_cmim w=18.2u l=18.2u

* ---- SAR DAC load -----------------------------------------------------------
XCLP   OUTP  VSS   cap_cmim w=31.6u l=31.6u
XCLN   OUTN  VSS   cap_cmim w=31.6u l=31.6u

* ---- reset switches ---------------------------------------------------------
* The inputs go to VOCM and the outputs are shorted together, so the input
* common mode is set from outside (pigota datasheet, section 5). The input
* switches open first, on R1, and the output short 2 ns later, on R2.
XR1NP  INP   R1    VOCM  VSS   sg13_lv_nmos w=1u l=0.13u ng=1
XR1PP  INP   R1B   VOCM  VDRV  sg13_lv_pmos w=2u l=0.13u ng=1
XR1NN  INN   R1    VOCM  VSS   sg13_lv_nmos w=1u l=0.13u ng=1
XR1PN  INN   R1B   VOCM  VDRV  sg13_lv_pmos w=2u l=0.13u ng=1
XR2N   OUTP  R2    OUTN  VSS   sg13_lv_nmos w=4u l=0.13u ng=2
XR2P   OUTP  R2B   OUTN  VDRV  sg13_lv_pmos w=8u l=0.13u ng=2

* phase drivers: kit inverters from the clock sources, on their own supply
XR1IN  R1B   R1S   VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1
XR1IP  R1B   R1S   VDRV  VDRV   sg13_lv_pmos w=2u l=0.13u ng=1
XR1JN  R1    R1B   VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1
XR1JP  R1    R1B   VDRV  VDRV   sg13_lv_pmos w=2u l=0.13u ng=1
XR2IN  R2B   R2S   VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1
XR2IP  R2B   R2S   VDRV  VDRV   sg13_lv_pmos w=2u l=0.13u ng=1
XR2JN  R2    R2B   VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1
XR2JP  R2    R2B   VDRV  VDRV   sg13_lv_pmos w=2u l=0.13u ng=1
XRR1   R1C   R1S   VSS   rppd w=1u l=3.6u
XRR2   R2C   R2S   VSS   rppd w=1u l=3.6u
