.subckt lf VCTRL VSS
R1 VCTRL ZERO {10k*rspread}
C1 ZERO VSS {200f*cspread}
C2 VCTRL VSS {20f*cspread}
C3 ZERO VSS {0.15f*wire}
.ends
