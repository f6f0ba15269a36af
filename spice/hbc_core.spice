.subckt hbc_core en start idle code4 code3 code2 code1 code0 a b VDD VSS
* hbc_bias, hbc_dac and hbc_ring come from the bench's cell netlists
xbias nbias VDD VSS hbc_bias
xdac nbias code4 code3 code2 code1 code0 vbn vbp VDD VSS hbc_dac
xring en start idle vbn vbp a b VDD VSS hbc_ring

* nbias and the ring references run across the core
xcw1 nbias VSS cparasitic C=2f
xcw2 vbn VSS cparasitic C=2f
xcw3 vbp VSS cparasitic C=2f
.ends hbc_core
