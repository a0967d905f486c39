* second-order passive loop filter with its preset
.subckt loop_filter VCTRL VSS params: r=10k c1=200f c2=20f preset=0.35
R1 VCTRL integral {r*rspread}
C1 integral VSS {c1*cspread} ic={preset}
C2 VCTRL VSS {c2*cspread} ic={preset}
.ends loop_filter
