v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CK}
C {ipin.sym} -400 40 0 0 {name=p2 lab=R}
C {opin.sym} -400 80 0 0 {name=p3 lab=X}
C {opin.sym} -400 120 0 0 {name=p4 lab=Y}
C {opin.sym} -400 160 0 0 {name=p5 lab=B}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUT}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUTB}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=X}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VDD}
T {rearms X once CK is low, one fin so the reset device wins} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=X}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=R}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
T {reset of X, three times the rearm device} 460 -40 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=Y}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=X}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VDD}
T {clears the output when X falls} 860 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=Y}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=CK}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=YA}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VSS}
T {evaluate stack, clock on top so a rearm of X with CK low cannot share charge with Y} 1260 -40 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=N5 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=YA}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=X}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VSS}
T {evaluate stack} 60 120 0 0 0.2 0.2 {}
C {pfet.sym} 400 160 0 0 {name=N12 model=pmos_lvt nfin=1 l=60n}
C {lab_pin.sym} 420 130 0 0 {name=l_N12_d lab=Y}
C {lab_pin.sym} 380 160 0 1 {name=l_N12_g lab=B}
C {lab_pin.sym} 420 190 0 0 {name=l_N12_s lab=VDD}
C {lab_pin.sym} 420 160 0 0 {name=l_N12_b lab=VDD}
T {weak keeper, finishes the reset when a short FB pulse rearms X early and holds Y while idle} 460 120 0 0 0.2 0.2 {}
C {pfet.sym} 800 160 0 0 {name=N6 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 820 130 0 0 {name=l_N6_d lab=B}
C {lab_pin.sym} 780 160 0 1 {name=l_N6_g lab=Y}
C {lab_pin.sym} 820 190 0 0 {name=l_N6_s lab=VDD}
C {lab_pin.sym} 820 160 0 0 {name=l_N6_b lab=VDD}
T {buffer, keeps the dynamic node Y light and drives the pass gate, OUTB inverter and detectors} 860 120 0 0 0.2 0.2 {}
C {nfet.sym} 1200 160 0 0 {name=N7 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1220 130 0 0 {name=l_N7_d lab=B}
C {lab_pin.sym} 1180 160 0 1 {name=l_N7_g lab=Y}
C {lab_pin.sym} 1220 190 0 0 {name=l_N7_s lab=VSS}
C {lab_pin.sym} 1220 160 0 0 {name=l_N7_b lab=VSS}
T {buffer} 1260 120 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=N8 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 290 0 0 {name=l_N8_d lab=OUT}
C {lab_pin.sym} -20 320 0 1 {name=l_N8_g lab=VDD}
C {lab_pin.sym} 20 350 0 0 {name=l_N8_s lab=B}
C {lab_pin.sym} 20 320 0 0 {name=l_N8_b lab=VSS}
T {always-on pass gate, sized so OUT lands with the OUTB inverter} 60 280 0 0 0.2 0.2 {}
C {pfet.sym} 400 320 0 0 {name=N9 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 290 0 0 {name=l_N9_d lab=OUT}
C {lab_pin.sym} 380 320 0 1 {name=l_N9_g lab=VSS}
C {lab_pin.sym} 420 350 0 0 {name=l_N9_s lab=B}
C {lab_pin.sym} 420 320 0 0 {name=l_N9_b lab=VDD}
T {always-on pass gate, two fins for the OUT rise} 460 280 0 0 0.2 0.2 {}
C {pfet.sym} 800 320 0 0 {name=N10 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 820 290 0 0 {name=l_N10_d lab=OUTB}
C {lab_pin.sym} 780 320 0 1 {name=l_N10_g lab=B}
C {lab_pin.sym} 820 350 0 0 {name=l_N10_s lab=VDD}
C {lab_pin.sym} 820 320 0 0 {name=l_N10_b lab=VDD}
T {OUTB driver for the pump switch and 2 fF, one fin more for the rise} 860 280 0 0 0.2 0.2 {}
C {nfet.sym} 1200 320 0 0 {name=N11 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 290 0 0 {name=l_N11_d lab=OUTB}
C {lab_pin.sym} 1180 320 0 1 {name=l_N11_g lab=B}
C {lab_pin.sym} 1220 350 0 0 {name=l_N11_s lab=VSS}
C {lab_pin.sym} 1220 320 0 0 {name=l_N11_b lab=VSS}
T {OUTB driver} 1260 280 0 0 0.2 0.2 {}
C {wirecap.sym} 0 580 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 550 0 0 {name=l_C2_p lab=YA}
C {lab_pin.sym} 0 610 0 0 {name=l_C2_m lab=VSS}
