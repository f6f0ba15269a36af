* a cell with antenna diodes, as Magic's extraction writes them
.subckt other code0 VSS
X1 VSS code0 dantenna l=0.45u w=0.45u
.ends
.subckt hbc_core en code0 VDD VSS
X1 VSS code0 dantenna l=0.45u w=0.45u
X2 net1 code0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X3 VSS code0 dantenna l=0.45u w=0.45u
X4 VSS en dantenna l=0.45u w=0.45u
X5 en VDD dpantenna l=0.45u w=0.45u
C1 code0 VSS 1.5f
.ends
