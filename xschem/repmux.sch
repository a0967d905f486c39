v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {ipin.sym} -400 40 0 0 {name=p2 lab=B}
C {ipin.sym} -400 80 0 0 {name=p3 lab=SEL}
C {ipin.sym} -400 120 0 0 {name=p4 lab=SELB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=C}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUT}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VR}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VREF}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=OUT}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=SEL}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=ASTACKP}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VR}
T {wide so the A stack pulls up like a dcell, placed at OUT so that SEL switches no device whose source is VR} 60 -40 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N2 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=ASTACKP}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=A}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VR}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VR}
T {one fin over a dcell to make up for the stack} 460 -40 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=OUT}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=A}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=ASTACKN}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VSS}
T {one fin over a dcell to make up for the stack} 860 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=ASTACKN}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=SELB}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VSS}
T {full VDD gate drive, so half the pull-up width} 1260 -40 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=N5 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=OUT}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=SELB}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=BSTACKP}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VREF}
T {select at the output keeps the idle B stack off OUT} 60 120 0 0 0.2 0.2 {}
C {pfet.sym} 400 160 0 0 {name=N6 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=BSTACKP}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=B}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=VREF}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VREF}
T {same data fins as the A path, on the REF rail so that B switches nothing on VR} 460 120 0 0 0.2 0.2 {}
C {nfet.sym} 800 160 0 0 {name=N7 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 130 0 0 {name=l_N7_d lab=OUT}
C {lab_pin.sym} 780 160 0 1 {name=l_N7_g lab=SEL}
C {lab_pin.sym} 820 190 0 0 {name=l_N7_s lab=BSTACKN}
C {lab_pin.sym} 820 160 0 0 {name=l_N7_b lab=VSS}
T {select at the output keeps the idle B stack off OUT} 860 120 0 0 0.2 0.2 {}
C {nfet.sym} 1200 160 0 0 {name=N8 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 130 0 0 {name=l_N8_d lab=BSTACKN}
C {lab_pin.sym} 1180 160 0 1 {name=l_N8_g lab=B}
C {lab_pin.sym} 1220 190 0 0 {name=l_N8_s lab=VSS}
C {lab_pin.sym} 1220 160 0 0 {name=l_N8_b lab=VSS}
T {same data fins as the A path} 1260 120 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=N9 model=pmos_lvt nfin=\{dcell_nc\} l=\{dcell_lc\}}
C {lab_pin.sym} 20 290 0 0 {name=l_N9_d lab=PCOUPLE}
C {lab_pin.sym} -20 320 0 1 {name=l_N9_g lab=C}
C {lab_pin.sym} 20 350 0 0 {name=l_N9_s lab=VR}
C {lab_pin.sym} 20 320 0 0 {name=l_N9_b lab=VR}
T {coupling as in a dcell} 60 280 0 0 0.2 0.2 {}
C {pfet.sym} 400 320 0 0 {name=N10 model=pmos_lvt nfin=\{dcell_nc\} l=\{dcell_lc\}}
C {lab_pin.sym} 420 290 0 0 {name=l_N10_d lab=OUT}
C {lab_pin.sym} 380 320 0 1 {name=l_N10_g lab=A}
C {lab_pin.sym} 420 350 0 0 {name=l_N10_s lab=PSTACK}
C {lab_pin.sym} 420 320 0 0 {name=l_N10_b lab=VR}
T {coupling as in a dcell} 460 280 0 0 0.2 0.2 {}
C {nfet.sym} 800 320 0 0 {name=N11 model=nmos_lvt nfin=\{dcell_nc\} l=\{dcell_lc\}}
C {lab_pin.sym} 820 290 0 0 {name=l_N11_d lab=OUT}
C {lab_pin.sym} 780 320 0 1 {name=l_N11_g lab=A}
C {lab_pin.sym} 820 350 0 0 {name=l_N11_s lab=NSTACK}
C {lab_pin.sym} 820 320 0 0 {name=l_N11_b lab=VSS}
T {coupling as in a dcell} 860 280 0 0 0.2 0.2 {}
C {nfet.sym} 1200 320 0 0 {name=N12 model=nmos_lvt nfin=\{dcell_nc\} l=\{dcell_lc\}}
C {lab_pin.sym} 1220 290 0 0 {name=l_N12_d lab=NCOUPLE}
C {lab_pin.sym} 1180 320 0 1 {name=l_N12_g lab=C}
C {lab_pin.sym} 1220 350 0 0 {name=l_N12_s lab=VSS}
C {lab_pin.sym} 1220 320 0 0 {name=l_N12_b lab=VSS}
T {coupling as in a dcell} 1260 280 0 0 0.2 0.2 {}
C {wirecap.sym} 0 580 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 550 0 0 {name=l_C1_p lab=ASTACKP}
C {lab_pin.sym} 0 610 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 120 580 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 550 0 0 {name=l_C2_p lab=ASTACKN}
C {lab_pin.sym} 120 610 0 0 {name=l_C2_m lab=VSS}
C {wirecap.sym} 240 580 0 0 {name=C3 value=\{0.15f*wire\}}
C {lab_pin.sym} 240 550 0 0 {name=l_C3_p lab=BSTACKP}
C {lab_pin.sym} 240 610 0 0 {name=l_C3_m lab=VSS}
C {wirecap.sym} 360 580 0 0 {name=C4 value=\{0.15f*wire\}}
C {lab_pin.sym} 360 550 0 0 {name=l_C4_p lab=BSTACKN}
C {lab_pin.sym} 360 610 0 0 {name=l_C4_m lab=VSS}
C {wirecap.sym} 480 580 0 0 {name=C5 value=\{0.15f*wire\}}
C {lab_pin.sym} 480 550 0 0 {name=l_C5_p lab=PSTACK}
C {lab_pin.sym} 480 610 0 0 {name=l_C5_m lab=VSS}
C {wirecap.sym} 600 580 0 0 {name=C6 value=\{0.15f*wire\}}
C {lab_pin.sym} 600 550 0 0 {name=l_C6_p lab=NSTACK}
C {lab_pin.sym} 600 610 0 0 {name=l_C6_m lab=VSS}
C {pfet.sym} 0 1100 0 0 {name=N13 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 1070 0 0 {name=l_N13_d lab=PSTACK}
C {lab_pin.sym} -20 1100 0 1 {name=l_N13_g lab=SEL}
C {lab_pin.sym} 20 1130 0 0 {name=l_N13_s lab=PCOUPLE}
C {lab_pin.sym} 20 1100 0 0 {name=l_N13_b lab=VR}
T {opens the coupling pull-up while A is selected} 60 1060 0 0 0.2 0.2 {}
C {nfet.sym} 400 1100 0 0 {name=N14 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 420 1070 0 0 {name=l_N14_d lab=NSTACK}
C {lab_pin.sym} 380 1100 0 1 {name=l_N14_g lab=SELB}
C {lab_pin.sym} 420 1130 0 0 {name=l_N14_s lab=NCOUPLE}
C {lab_pin.sym} 420 1100 0 0 {name=l_N14_b lab=VSS}
T {opens the coupling pull-down while A is selected} 460 1060 0 0 0.2 0.2 {}
C {wirecap.sym} 800 1100 0 0 {name=C7 value=\{0.15f*wire\}}
C {lab_pin.sym} 800 1070 0 0 {name=l_C7_p lab=PCOUPLE}
C {lab_pin.sym} 800 1130 0 0 {name=l_C7_m lab=VSS}
C {wirecap.sym} 920 1100 0 0 {name=C8 value=\{0.15f*wire\}}
C {lab_pin.sym} 920 1070 0 0 {name=l_C8_p lab=NCOUPLE}
C {lab_pin.sym} 920 1130 0 0 {name=l_C8_m lab=VSS}
T {the coupling tristate follows A, so it is switched off with the A path; otherwise it drives the replaced edge at the natural time and a late reference can never retard it} 0 1200 0 0 0.2 0.2 {}
