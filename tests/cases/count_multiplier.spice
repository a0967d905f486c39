.subckt leaf IN OUT VDD VSS
N1 OUT IN VDD VDD pmos_lvt l=20n nfin=2
.ends leaf

.subckt top IN OUT VDD VSS
Xfirst IN OUT VDD VSS leaf m=2
.ends top
