* pigota sg13_lv gm/Id of the pair and M6 finger
* ----------------------------------------------------------------------------
* gmid_fast.sp  One-finger drain current sweeps at the fast-mode bias
* ----------------------------------------------------------------------------
.include ../spice/pigota_sizes.spice

* ---- pair finger ------------------------------------------------------------
* Terminal voltages are those of M1 at typical in fast mode: source on the
* tail at 0.21 V, drain on the cascode at 0.41 V, bulk on VSS.
VDN    DN    0     0.41
VSN    SN    0     0.21
VGN    GN    0     0.6
XMN    DN    GN    SN    0     sg13_lv_nmos w={wf_pair} l={l_pair} ng=1

* ---- M6 finger --------------------------------------------------------------
* source and bulk on VDD, drain at the 0.6 V output common mode
VDDP   SP    0     {vdd}
VDP    DP    0     0.6
VGP    GP    0     0.7
XMP    DP    GP    SP    SP    sg13_lv_pmos w={wf_m6} l={l_m6} ng=1

.control
set wr_singlescale
set wr_vecnames
dc VGN 0.2 1.0 2m
let id = -i(VDN)
wrdata gmid_pair.dat id
dc VGP 0.2 1.0 2m
let id = i(VDP)
wrdata gmid_m6.dat id
.endc
.end
