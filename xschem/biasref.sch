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
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=10 l=60n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=IREF}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=IBN}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VSS}
T {reference diode, 1 uA a fin, long for output resistance} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=10 l=60n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=IBP}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=IBN}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
T {copy of N1, 10 uA into the pump PMOS diode} 460 -40 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt nfin=10 l=60n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=VBP}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=IBN}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VSS}
T {copy of N1, 10 uA into the finger diode} 860 -40 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=N4 model=pmos_lvt nfin=10 l=60n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=IBP}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=IBP}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VDD}
T {pump PMOS diode, matches the pump source} 1260 -40 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=N5 model=pmos_rvt nfin=44 l=30n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=VBP}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=VBP}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VDD}
T {finger diode, 44 fins set 0.227 uA a finger fin} 60 120 0 0 0.2 0.2 {}
C {wirecap.sym} 0 420 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 390 0 0 {name=l_C1_p lab=IBN}
C {lab_pin.sym} 0 450 0 0 {name=l_C1_m lab=VSS}
C {res.sym} 0 620 0 0 {name=R1 value=\{20k*rspread\} m=1}
C {lab_pin.sym} 0 590 0 0 {name=l_R1_p lab=IREF}
C {lab_pin.sym} 0 650 0 0 {name=l_R1_m lab=IBN}
T {gate filter, no DC current} 20 660 0 0 0.2 0.2 {}
