.subckt bias IREF VCTRL BAND7 BAND6 BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 VR IBP IBN VMID VDD VSS
xreference IREF IBN IBP VBP VDD VSS biasref
xvtoi VCTRL VMID IBN VR VDD VSS vtoi
xfingers BAND7 BAND6 BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 VBP VR VDD VSS bandfingers

* vmid ladder
R1 VDD VMID {50k*rspread}
R2 VMID VSS {50k*rspread}
C1 VMID VSS {50f*cspread}

* decoupling
C2 VR VSS {200f*cspread}
C3 VBP VDD {400f*cspread}
C4 IBN VSS {100f*cspread}
C5 IBP VDD {100f*cspread}

* wire loads
C6 VBP VSS {0.5f*wire}
.ends
