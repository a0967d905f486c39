v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=R}
C {ipin.sym} -400 40 0 0 {name=p2 lab=XU}
C {ipin.sym} -400 80 0 0 {name=p3 lab=UPA}
C {ipin.sym} -400 120 0 0 {name=p4 lab=DNA}
C {opin.sym} -400 160 0 0 {name=p5 lab=INWIN}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {nfet.sym} 0 0 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N2_d lab=W}
C {lab_pin.sym} -20 0 0 1 {name=l_N2_g lab=UPA}
C {lab_pin.sym} 20 30 0 0 {name=l_N2_s lab=WA}
C {lab_pin.sym} 20 0 0 0 {name=l_N2_b lab=VSS}
T {discharges W from the first output edge, one fin sets the rate} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N3_d lab=W}
C {lab_pin.sym} 380 0 0 1 {name=l_N3_g lab=DNA}
C {lab_pin.sym} 420 30 0 0 {name=l_N3_s lab=WA}
C {lab_pin.sym} 420 0 0 0 {name=l_N3_b lab=VSS}
T {as N2 for DN} 460 -40 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N1 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N1_d lab=WA}
C {lab_pin.sym} 780 0 0 1 {name=l_N1_g lab=XU}
C {lab_pin.sym} 820 30 0 0 {name=l_N1_s lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l_N1_b lab=VSS}
T {XU falls as the reset starts and ends the discharge} 860 -40 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=N5 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N5_d lab=IB}
C {lab_pin.sym} 1180 0 0 1 {name=l_N5_g lab=W}
C {lab_pin.sym} 1220 30 0 0 {name=l_N5_s lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l_N5_b lab=VDD}
T {marks a lead longer than the window, overrides N6 and holds while W recovers} 1260 -40 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 130 0 0 {name=l_N6_d lab=IB}
C {lab_pin.sym} -20 160 0 1 {name=l_N6_g lab=R}
C {lab_pin.sym} 20 190 0 0 {name=l_N6_s lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l_N6_b lab=VSS}
T {the reset pulse marks the cycle inside the window, at the same point for either sign} 60 120 0 0 0.2 0.2 {}
C {nfet.sym} 400 160 0 0 {name=N9 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 130 0 0 {name=l_N9_d lab=IB}
C {lab_pin.sym} 380 160 0 1 {name=l_N9_g lab=INWIN}
C {lab_pin.sym} 420 190 0 0 {name=l_N9_s lab=VSS}
C {lab_pin.sym} 420 160 0 0 {name=l_N9_b lab=VSS}
T {weak keeper, a marginal lead either flips IB at once or not at all} 460 120 0 0 0.2 0.2 {}
C {pfet.sym} 800 160 0 0 {name=N7 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 130 0 0 {name=l_N7_d lab=INWIN}
C {lab_pin.sym} 780 160 0 1 {name=l_N7_g lab=IB}
C {lab_pin.sym} 820 190 0 0 {name=l_N7_s lab=VDD}
C {lab_pin.sym} 820 160 0 0 {name=l_N7_b lab=VDD}
T {output inverter for 2 fF and a logic input} 860 120 0 0 0.2 0.2 {}
C {nfet.sym} 1200 160 0 0 {name=N8 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 130 0 0 {name=l_N8_d lab=INWIN}
C {lab_pin.sym} 1180 160 0 1 {name=l_N8_g lab=IB}
C {lab_pin.sym} 1220 190 0 0 {name=l_N8_s lab=VSS}
C {lab_pin.sym} 1220 160 0 0 {name=l_N8_b lab=VSS}
T {output inverter} 1260 120 0 0 0.2 0.2 {}
C {wirecap.sym} 0 420 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 390 0 0 {name=l_C1_p lab=W}
C {lab_pin.sym} 0 450 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 120 420 0 0 {name=C2 value=\{1.8f*cspread\}}
C {lab_pin.sym} 120 390 0 0 {name=l_C2_p lab=W}
C {lab_pin.sym} 120 450 0 0 {name=l_C2_m lab=VSS}
C {wirecap.sym} 240 420 0 0 {name=C3 value=\{0.15f*wire\}}
C {lab_pin.sym} 240 390 0 0 {name=l_C3_p lab=WA}
C {lab_pin.sym} 240 450 0 0 {name=l_C3_m lab=VSS}
C {wirecap.sym} 360 420 0 0 {name=C5 value=\{0.15f*wire\}}
C {lab_pin.sym} 360 390 0 0 {name=l_C5_p lab=IB}
C {lab_pin.sym} 360 450 0 0 {name=l_C5_m lab=VSS}
C {res.sym} 480 420 0 0 {name=R1 value=\{100k*rspread\} m=1}
C {lab_pin.sym} 480 390 0 0 {name=l_R1_p lab=W}
C {lab_pin.sym} 480 450 0 0 {name=l_R1_m lab=VDD}
