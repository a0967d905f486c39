.subckt leaf IN OUT VDD VSS
N1 OUT IN VDD VDD pmos_lvt l=20n nfin=2
.ends leaf

.subckt top IN OUT VDD VSS
Xfirst IN MID VDD VSS leaf
Xsecond MID OUT VDD VSS leaf_typo
.ends top
