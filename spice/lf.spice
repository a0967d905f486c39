.subckt lf VCTRL REPL_EN REPL_ENB VDD VSS

* pll mode, zero at 0.34 MHz and pole at 44 MHz
* R1 and C1 hold the closed-loop bandwidth to 1.6 to 7.8 MHz over the corners, the spread and the band,
* where 100k and 5p gave 12.3 MHz at ff.
R1 VCTRL ZERO {72k*rspread}
C1 ZERO VSS {6.5p*cspread}
C2 VCTRL VSS {50f*cspread}

* mdll gear, R/25 for the pump's 25-fold current
* R2 is 3.0k less the switch's 340 ohm at tt. The switch spans 0.23 to 0.69 kohm over the corners and
* the window, which moves the gear's R by less than 12 %.
N1 VCTRL REPL_EN GEAR VSS nmos_slvt l=20n nfin=16
N2 VCTRL REPL_ENB GEAR VDD pmos_slvt l=20n nfin=16
R2 GEAR ZERO {2.66k*rspread}

* wire loads
C3 ZERO VSS {0.15f*wire}
C4 GEAR VSS {0.15f*wire}
.ends
