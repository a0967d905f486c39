v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 40 0 0 {name=p2 lab=IBN}
C {opin.sym} -400 80 0 0 {name=p3 lab=IBP}
C {opin.sym} -400 120 0 0 {name=p4 lab=VBP}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=20 l=2.4u}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=IREF}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=GATE}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VSS}
T {reference diode, 0.5 uA a fin in strong inversion, built of 1-fin units} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=20 l=2.4u}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=IBP}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=GATE}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
T {10 uA out of the pump PMOS diode} 460 -40 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=10 l=60n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=IBP}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=IBP}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VDD}
T {pump PMOS diode, matches the pump source} 860 -40 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=N4 model=pmos_lvt nfin=10 l=60n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=IBN}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=IBP}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VDD}
T {copy of N3, 10 uA into the IBN diode} 1260 -40 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=N5 model=nmos_lvt nfin=10 l=60n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=IBN}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=IBN}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VSS}
T {IBN diode, 1 uA a fin at 60 nm as the pump, rail and V-to-I tails expect} 60 120 0 0 0.2 0.2 {}
C {nfet.sym} 400 160 0 0 {name=N6 model=nmos_lvt nfin=60 l=2.4u}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=VBP}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=GATE}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=VSS}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VSS}
T {30 uA into the finger diode, 1-fin units} 460 120 0 0 0.2 0.2 {}
C {pfet.sym} 800 160 0 0 {name=N7 model=pmos_lvt nfin=20 l=150n}
C {lab_pin.sym} 820 130 0 0 {name=l_N7_d lab=VBP}
C {lab_pin.sym} 780 160 0 1 {name=l_N7_g lab=VBP}
C {lab_pin.sym} 820 190 0 0 {name=l_N7_s lab=VDD}
C {lab_pin.sym} 820 160 0 0 {name=l_N7_b lab=VDD}
T {finger diode, 1.5 uA a fin, same length and units as the fingers} 860 120 0 0 0.2 0.2 {}
C {wirecap.sym} 0 580 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 550 0 0 {name=l_C1_p lab=GATE}
C {lab_pin.sym} 0 610 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 120 580 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 550 0 0 {name=l_C2_p lab=IBN}
C {lab_pin.sym} 120 610 0 0 {name=l_C2_m lab=VSS}
C {res.sym} 0 780 0 0 {name=R1 value=\{20k*rspread\} m=1}
C {lab_pin.sym} 0 750 0 0 {name=l_R1_p lab=IREF}
C {lab_pin.sym} 0 810 0 0 {name=l_R1_m lab=GATE}
T {gate filter, no DC current} 20 820 0 0 0.2 0.2 {}
