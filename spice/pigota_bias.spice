* ----------------------------------------------------------------------------
* pigota_bias.spice  Reference mirrors and mode current switches
* ----------------------------------------------------------------------------
.subckt pigota_bias VDD VSS IREF BIAS_FAST IB1 IB2 IB3

* ---- reference, 10 uA into 5 units ------------------------------------------
XDR    IREF  IREF  VSS   VSS  sg13_lv_nmos w=10u l=2u ng=5

* ---- NMOS legs, 2 uA a unit -------------------------------------------------
* slow legs have a switch held on, so both legs see the same drop
XL1S   L1S   IREF  VSS   VSS  sg13_lv_nmos w=2u  l=2u ng=1
XS1S   P1    VDD   L1S   VSS  sg13_lv_nmos w=2u  l=0.13u ng=1
XL1F   L1F   IREF  VSS   VSS  sg13_lv_nmos w=8u  l=2u ng=4
XS1F   P1    BIAS_FAST L1F VSS sg13_lv_nmos w=2u l=0.13u ng=1

* IB2's slow leg is 1.05 units: the stage-2 sinks run rich against their
* diode at the higher VDS, and slow-mode power sets their current
XL2S   L2S   IREF  VSS   VSS  sg13_lv_nmos w=2.1u l=2u ng=1
XS2S   P2    VDD   L2S   VSS  sg13_lv_nmos w=2u  l=0.13u ng=1
XL2F   L2F   IREF  VSS   VSS  sg13_lv_nmos w=20u l=2u ng=10
XS2F   P2    BIAS_FAST L2F VSS sg13_lv_nmos w=4u l=0.13u ng=2

* IB3's slow leg is 5 % short of a unit: it centres the output common mode
* in slow mode, where the loads run slightly rich against the error amplifier
XL3S   L3S   IREF  VSS   VSS  sg13_lv_nmos w=1.9u l=2u ng=1
XS3S   P3    VDD   L3S   VSS  sg13_lv_nmos w=2u  l=0.13u ng=1
XL3F   L3F   IREF  VSS   VSS  sg13_lv_nmos w=8u  l=2u ng=4
XS3F   P3    BIAS_FAST L3F VSS sg13_lv_nmos w=2u l=0.13u ng=1

* ---- PMOS turn-arounds, 1:1 -------------------------------------------------
XP1D   P1    P1    VDD   VDD  sg13_lv_pmos w=4u  l=1u ng=2
XP1O   IB1   P1    VDD   VDD  sg13_lv_pmos w=4u  l=1u ng=2
XP2D   P2    P2    VDD   VDD  sg13_lv_pmos w=8u  l=1u ng=4
XP2O   IB2   P2    VDD   VDD  sg13_lv_pmos w=8u  l=1u ng=4
XP3D   P3    P3    VDD   VDD  sg13_lv_pmos w=4u  l=1u ng=2
XP3O   IB3   P3    VDD   VDD  sg13_lv_pmos w=4u  l=1u ng=2
.ends pigota_bias
