v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {ipin.sym} -400 40 0 0 {name=p2 lab=B}
C {opin.sym} -400 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=YB}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VDD}
T {NAND pull-up} 60 -40 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=YB}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=B}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VDD}
T {NAND pull-up} 460 -40 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=YB}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=A}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=YA}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VSS}
T {A is the clock, placed at the top of the stack} 860 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=YA}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=B}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VSS}
T {B is the enable, held high in the replica} 1260 -40 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=N5 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=Y}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=YB}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VDD}
T {drives a PFD clock input and 2 fF} 60 120 0 0 0.2 0.2 {}
C {nfet.sym} 400 160 0 0 {name=N6 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=Y}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=YB}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=VSS}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VSS}
T {drives a PFD clock input and 2 fF} 460 120 0 0 0.2 0.2 {}
C {wirecap.sym} 0 420 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 390 0 0 {name=l_C1_p lab=YB}
C {lab_pin.sym} 0 450 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 120 420 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 390 0 0 {name=l_C2_p lab=YA}
C {lab_pin.sym} 120 450 0 0 {name=l_C2_m lab=VSS}
