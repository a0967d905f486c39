.subckt lf VCTRL REPL_EN REPL_ENB VDD VSS

* pll mode, zero at 0.34 MHz and pole at 44 MHz, far either side of a 2 to 6 MHz crossover
* R1 and C1 put the closed-loop bandwidth at 1.6 to 7.8 MHz over the corners, the R and C spread and
* the band (blocks testbench through the loop model); 100k and 5p gave 12.3 MHz at ff
R1 VCTRL ZERO {72k*rspread}
C1 ZERO VSS {6.5p*cspread}
C2 VCTRL VSS {50f*cspread}

* mdll gear, 72k in parallel with 3.0k gives R/25 to match the pump's 25-fold current
* The switch is sized for about 340 ohm at tt and mid VCTRL (0.23 to 0.69 kohm over the corners and
* the VCTRL window), so its spread moves the gear's R by less than 12 %. R2 is 3.0k less the switch's 340 ohm.
N1 VCTRL REPL_EN GEAR VSS nmos_slvt l=20n nfin=16
N2 VCTRL REPL_ENB GEAR VDD pmos_slvt l=20n nfin=16
R2 GEAR ZERO {2.66k*rspread}

* wire loads
C3 ZERO VSS {0.15f*wire}
C4 GEAR VSS {0.15f*wire}
.ends
