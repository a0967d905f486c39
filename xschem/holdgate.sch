v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {opin.sym} -400 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=YB}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VDD}
T {ends the pulse when A falls} 60 -40 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=HOLD}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=EN}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VDD}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=YB}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=Y}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=HOLD}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VDD}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=YB}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=A}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=SOURCE}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VSS}
T {A at the top, as in the and2 it replaces} 1260 -40 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=N5 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=SOURCE}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=EN}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VSS}
T {enable, already on when A rises} 60 120 0 0 0.2 0.2 {}
C {nfet.sym} 400 160 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=SOURCE}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=Y}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=VSS}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VSS}
T {holds Y after EN falls, off when A rises} 460 120 0 0 0.2 0.2 {}
C {pfet.sym} 800 160 0 0 {name=N7 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 820 130 0 0 {name=l_N7_d lab=Y}
C {lab_pin.sym} 780 160 0 1 {name=l_N7_g lab=YB}
C {lab_pin.sym} 820 190 0 0 {name=l_N7_s lab=VDD}
C {lab_pin.sym} 820 160 0 0 {name=l_N7_b lab=VDD}
T {drives the flip-flop clock and 2 fF} 860 120 0 0 0.2 0.2 {}
C {nfet.sym} 1200 160 0 0 {name=N8 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 130 0 0 {name=l_N8_d lab=Y}
C {lab_pin.sym} 1180 160 0 1 {name=l_N8_g lab=YB}
C {lab_pin.sym} 1220 190 0 0 {name=l_N8_s lab=VSS}
C {lab_pin.sym} 1220 160 0 0 {name=l_N8_b lab=VSS}
C {wirecap.sym} 0 320 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 290 0 0 {name=l_C1_p lab=YB}
C {lab_pin.sym} 0 350 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 400 320 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 400 290 0 0 {name=l_C2_p lab=HOLD}
C {lab_pin.sym} 400 350 0 0 {name=l_C2_m lab=VSS}
C {wirecap.sym} 800 320 0 0 {name=C3 value=\{0.15f*wire\}}
C {lab_pin.sym} 800 290 0 0 {name=l_C3_p lab=SOURCE}
C {lab_pin.sym} 800 350 0 0 {name=l_C3_m lab=VSS}
T {Y = A and (EN or Y): once EN has let A's rising edge through, Y stays high until A falls, so that the detector's flip-flop is still clocked high when its reset comes} 0 520 0 0 0.2 0.2 {}
