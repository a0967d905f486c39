.subckt lf VCTRL REPL_EN REPL_ENB VDD VSS

* pll mode, zero at 0.32 MHz and pole at 32 MHz, far either side of a 3 MHz crossover
R1 VCTRL ZERO {100k*rspread}
C1 ZERO VSS {5p*cspread}
C2 VCTRL VSS {50f*cspread}

* mdll gear, 100k in parallel with 4.17k gives R/25 to match the pump's 25-fold current
* The switch is sized for about 340 ohm at tt and mid VCTRL (0.23 to 0.69 kohm over the corners and
* the VCTRL window), so its spread moves the gear's R by less than 9 %. R2 is 4.17k less that 340 ohm.
N1 VCTRL REPL_EN GEAR VSS nmos_slvt l=20n nfin=16
N2 VCTRL REPL_ENB GEAR VDD pmos_slvt l=20n nfin=16
R2 GEAR ZERO {3.83k*rspread}

* wire loads
C3 ZERO VSS {0.15f*wire}
C4 GEAR VSS {0.15f*wire}
.ends
