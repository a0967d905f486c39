v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CK}
C {ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {opin.sym} -400 80 0 0 {name=p3 lab=Y}
C {opin.sym} -400 120 0 0 {name=p4 lab=QB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=XA}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=QB}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VDD}
T {feedback stack, X must rise within 0.1 T0 of the clock falling} 60 -40 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=X}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=CK}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=XA}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VDD}
T {clocked pull-up, matches N1} 460 -40 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=X}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=QB}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VSS}
T {single device discharge} 860 -40 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=N4 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=Y}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=CK}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VDD}
T {precharge, Y drives the window stack} 1260 -40 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=N5 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=Y}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=X}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=YA}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VSS}
T {three-high stack with the enable, widened} 60 120 0 0 0.2 0.2 {}
C {nfet.sym} 400 160 0 0 {name=N6 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=YA}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=CK}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=YB}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VSS}
T {three-high stack with the enable, widened} 460 120 0 0 0.2 0.2 {}
C {nfet.sym} 800 160 0 0 {name=N7 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 820 130 0 0 {name=l_N7_d lab=YB}
C {lab_pin.sym} 780 160 0 1 {name=l_N7_g lab=EN}
C {lab_pin.sym} 820 190 0 0 {name=l_N7_s lab=VSS}
C {lab_pin.sym} 820 160 0 0 {name=l_N7_b lab=VSS}
T {enable, blocks evaluation so QB is held low in reset} 860 120 0 0 0.2 0.2 {}
C {pfet.sym} 1200 160 0 0 {name=N8 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 130 0 0 {name=l_N8_d lab=QB}
C {lab_pin.sym} 1180 160 0 1 {name=l_N8_g lab=Y}
C {lab_pin.sym} 1220 190 0 0 {name=l_N8_s lab=VDD}
C {lab_pin.sym} 1220 160 0 0 {name=l_N8_b lab=VDD}
T {QB carries eight gates, so three fins} 1260 120 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=N9 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 290 0 0 {name=l_N9_d lab=QB}
C {lab_pin.sym} -20 320 0 1 {name=l_N9_g lab=CK}
C {lab_pin.sym} 20 350 0 0 {name=l_N9_s lab=QA}
C {lab_pin.sym} 20 320 0 0 {name=l_N9_b lab=VSS}
T {QB fall closes the window, three fins} 60 280 0 0 0.2 0.2 {}
C {nfet.sym} 400 320 0 0 {name=N10 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 290 0 0 {name=l_N10_d lab=QA}
C {lab_pin.sym} 380 320 0 1 {name=l_N10_g lab=Y}
C {lab_pin.sym} 420 350 0 0 {name=l_N10_s lab=VSS}
C {lab_pin.sym} 420 320 0 0 {name=l_N10_b lab=VSS}
T {QB fall closes the window, three fins} 460 280 0 0 0.2 0.2 {}
C {wirecap.sym} 0 580 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 550 0 0 {name=l_C1_p lab=XA}
C {lab_pin.sym} 0 610 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 120 580 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 550 0 0 {name=l_C2_p lab=X}
C {lab_pin.sym} 120 610 0 0 {name=l_C2_m lab=VSS}
C {wirecap.sym} 240 580 0 0 {name=C3 value=\{0.15f*wire\}}
C {lab_pin.sym} 240 550 0 0 {name=l_C3_p lab=YA}
C {lab_pin.sym} 240 610 0 0 {name=l_C3_m lab=VSS}
C {wirecap.sym} 360 580 0 0 {name=C4 value=\{0.15f*wire\}}
C {lab_pin.sym} 360 550 0 0 {name=l_C4_p lab=YB}
C {lab_pin.sym} 360 610 0 0 {name=l_C4_m lab=VSS}
C {wirecap.sym} 480 580 0 0 {name=C5 value=\{0.15f*wire\}}
C {lab_pin.sym} 480 550 0 0 {name=l_C5_p lab=QA}
C {lab_pin.sym} 480 610 0 0 {name=l_C5_m lab=VSS}
