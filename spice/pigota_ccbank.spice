* ----------------------------------------------------------------------------
* pigota_ccbank.spice  Switched Miller capacitor bank, one side
* ----------------------------------------------------------------------------
.subckt pigota_ccbank VDD VSS X OUT VOCM CC_SLOW

* ---- switch drivers ---------------------------------------------------------
XIN1   CCB   CC_SLOW VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XIP1   CCB   CC_SLOW VDD  VDD  sg13_lv_pmos w=2u l=0.13u ng=1
XIN2   CCD   CCB     VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XIP2   CCD   CCB     VDD  VDD  sg13_lv_pmos w=2u l=0.13u ng=1

* ---- Cc_fast, always in -----------------------------------------------------
* nulling resistor of about 1.9 kohm at typical puts the zero in the left
* half plane, above the fast-mode crossover. An 11 um one brought the zero
* down onto the crossover, which lifted the bandwidth and cost 9 deg of
* margin at fast_cold.
XRZ    X     XZ    VSS  rppd w=1u l={l_rz}

* top plate on X, bottom plate on the driven output
XCF1   XZ    OUT   cap_cmim w={w_ccf} l={w_ccf}
XCF2   XZ    OUT   cap_cmim w={w_ccf} l={w_ccf}
XCF3   XZ    OUT   cap_cmim w={w_ccf} l={w_ccf}

* ---- Cc_extra, in when CC_SLOW is 1 -----------------------------------------
XCE1   CT    CB    cap_cmim w={w_cce} l={w_cce}
XCE2   CT    CB    cap_cmim w={w_cce} l={w_cce}
XCE3   CT    CB    cap_cmim w={w_cce} l={w_cce}
XCE4   CT    CB    cap_cmim w={w_cce} l={w_cce}
XCE5   CT    CB    cap_cmim w={w_cce} l={w_cce}
XCE6   CT    CB    cap_cmim w={w_cce} l={w_cce}
XCE7   CT    CB    cap_cmim w={w_cce} l={w_cce}

* series gates at both plates
XTN1   X     CCD   CT   VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XTP1   X     CCB   CT   VDD  sg13_lv_pmos w=8u l=0.13u ng=2
XTN2   OUT   CCD   CB   VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XTP2   OUT   CCB   CB   VDD  sg13_lv_pmos w=8u l=0.13u ng=2

* plates held at VOCM while out, so none floats
XHN1   CT    CCB   VOCM VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XHP1   CT    CCD   VOCM VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XHN2   CB    CCB   VOCM VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XHP2   CB    CCD   VOCM VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
.ends pigota_ccbank
