v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=TAPE}
C {ipin.sym} -400 40 0 0 {name=p2 lab=QB0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=Y0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=QB1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=QB2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=QB3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=REPL_EN}
C {opin.sym} -400 280 0 0 {name=p8 lab=W}
C {opin.sym} -400 320 0 0 {name=p9 lab=SEL}
C {opin.sym} -400 360 0 0 {name=p10 lab=SELB}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=Z}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=TAPE}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VDD}
T {precharge while TAPE is low} 60 -40 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=Z}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=QB0}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VDD}
T {closes the window when QB0 falls after TAPL} 460 -40 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=Z}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=QB3}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=S1}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VSS}
T {six-high stack, three fins each for the opening edge} 860 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=S1}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=QB2}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=S2}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VSS}
T {six-high stack} 1260 -40 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=N5 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=S2}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=QB1}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=S3}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VSS}
T {six-high stack} 60 120 0 0 0.2 0.2 {}
C {nfet.sym} 400 160 0 0 {name=N6 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=S3}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=QB0}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=S4}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VSS}
T {six-high stack} 460 120 0 0 0.2 0.2 {}
C {nfet.sym} 800 160 0 0 {name=N7 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 820 130 0 0 {name=l_N7_d lab=S4}
C {lab_pin.sym} 780 160 0 1 {name=l_N7_g lab=Y0}
C {lab_pin.sym} 820 190 0 0 {name=l_N7_s lab=S5}
C {lab_pin.sym} 820 160 0 0 {name=l_N7_b lab=VSS}
T {Y0 falls at TAPL and blocks a glitch while the count ripples} 860 120 0 0 0.2 0.2 {}
C {nfet.sym} 1200 160 0 0 {name=N8 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 130 0 0 {name=l_N8_d lab=S5}
C {lab_pin.sym} 1180 160 0 1 {name=l_N8_g lab=TAPE}
C {lab_pin.sym} 1220 190 0 0 {name=l_N8_s lab=VSS}
C {lab_pin.sym} 1220 160 0 0 {name=l_N8_b lab=VSS}
T {TAPE at the foot opens the window} 1260 120 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=N9 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 290 0 0 {name=l_N9_d lab=W}
C {lab_pin.sym} -20 320 0 1 {name=l_N9_g lab=Z}
C {lab_pin.sym} 20 350 0 0 {name=l_N9_s lab=VDD}
C {lab_pin.sym} 20 320 0 0 {name=l_N9_b lab=VDD}
T {W drives the SELB gate, the SEL pass gate and the DIV gate} 60 280 0 0 0.2 0.2 {}
C {nfet.sym} 400 320 0 0 {name=N10 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 290 0 0 {name=l_N10_d lab=W}
C {lab_pin.sym} 380 320 0 1 {name=l_N10_g lab=Z}
C {lab_pin.sym} 420 350 0 0 {name=l_N10_s lab=VSS}
C {lab_pin.sym} 420 320 0 0 {name=l_N10_b lab=VSS}
T {W driver} 460 280 0 0 0.2 0.2 {}
C {pfet.sym} 800 320 0 0 {name=N11 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 820 290 0 0 {name=l_N11_d lab=SELB}
C {lab_pin.sym} 780 320 0 1 {name=l_N11_g lab=W}
C {lab_pin.sym} 820 350 0 0 {name=l_N11_s lab=VDD}
C {lab_pin.sym} 820 320 0 0 {name=l_N11_b lab=VDD}
T {SELB driver for four mux fins and 2 fF, one fin more to match the slow ss rise} 860 280 0 0 0.2 0.2 {}
C {pfet.sym} 1200 320 0 0 {name=N12 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 290 0 0 {name=l_N12_d lab=SELB}
C {lab_pin.sym} 1180 320 0 1 {name=l_N12_g lab=REPL_EN}
C {lab_pin.sym} 1220 350 0 0 {name=l_N12_s lab=VDD}
C {lab_pin.sym} 1220 320 0 0 {name=l_N12_b lab=VDD}
T {holds SELB high in PLL mode} 1260 280 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=N13 model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 20 450 0 0 {name=l_N13_d lab=SELB}
C {lab_pin.sym} -20 480 0 1 {name=l_N13_g lab=W}
C {lab_pin.sym} 20 510 0 0 {name=l_N13_s lab=SX}
C {lab_pin.sym} 20 480 0 0 {name=l_N13_b lab=VSS}
T {SELB pull-down, one fin wider for the two-high stack} 60 440 0 0 0.2 0.2 {}
C {nfet.sym} 400 480 0 0 {name=N14 model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 420 450 0 0 {name=l_N14_d lab=SX}
C {lab_pin.sym} 380 480 0 1 {name=l_N14_g lab=REPL_EN}
C {lab_pin.sym} 420 510 0 0 {name=l_N14_s lab=VSS}
C {lab_pin.sym} 420 480 0 0 {name=l_N14_b lab=VSS}
T {enable device, as wide as N13 so the stack stays fast} 460 440 0 0 0.2 0.2 {}
C {nfet.sym} 800 480 0 0 {name=N15 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 450 0 0 {name=l_N15_d lab=SEL}
C {lab_pin.sym} 780 480 0 1 {name=l_N15_g lab=REPL_EN}
C {lab_pin.sym} 820 510 0 0 {name=l_N15_s lab=W}
C {lab_pin.sym} 820 480 0 0 {name=l_N15_b lab=VSS}
T {pass gate sized so SEL and SELB cross within 1.5 ps} 860 440 0 0 0.2 0.2 {}
C {pfet.sym} 1200 480 0 0 {name=N16 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 450 0 0 {name=l_N16_d lab=SEL}
C {lab_pin.sym} 1180 480 0 1 {name=l_N16_g lab=REPL_ENB}
C {lab_pin.sym} 1220 510 0 0 {name=l_N16_s lab=W}
C {lab_pin.sym} 1220 480 0 0 {name=l_N16_b lab=VDD}
T {pass gate, one fin sets the SEL rise} 1260 440 0 0 0.2 0.2 {}
C {nfet.sym} 0 640 0 0 {name=N17 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 610 0 0 {name=l_N17_d lab=SEL}
C {lab_pin.sym} -20 640 0 1 {name=l_N17_g lab=REPL_ENB}
C {lab_pin.sym} 20 670 0 0 {name=l_N17_s lab=VSS}
C {lab_pin.sym} 20 640 0 0 {name=l_N17_b lab=VSS}
T {holds SEL low in PLL mode} 60 600 0 0 0.2 0.2 {}
C {pfet.sym} 400 640 0 0 {name=N18 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 610 0 0 {name=l_N18_d lab=REPL_ENB}
C {lab_pin.sym} 380 640 0 1 {name=l_N18_g lab=REPL_EN}
C {lab_pin.sym} 420 670 0 0 {name=l_N18_s lab=VDD}
C {lab_pin.sym} 420 640 0 0 {name=l_N18_b lab=VDD}
C {nfet.sym} 800 640 0 0 {name=N19 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 610 0 0 {name=l_N19_d lab=REPL_ENB}
C {lab_pin.sym} 780 640 0 1 {name=l_N19_g lab=REPL_EN}
C {lab_pin.sym} 820 670 0 0 {name=l_N19_s lab=VSS}
C {lab_pin.sym} 820 640 0 0 {name=l_N19_b lab=VSS}
C {wirecap.sym} 1200 640 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 1200 610 0 0 {name=l_C1_p lab=Z}
C {lab_pin.sym} 1200 670 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 0 800 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 770 0 0 {name=l_C2_p lab=S1}
C {lab_pin.sym} 0 830 0 0 {name=l_C2_m lab=VSS}
C {wirecap.sym} 400 800 0 0 {name=C3 value=\{0.15f*wire\}}
C {lab_pin.sym} 400 770 0 0 {name=l_C3_p lab=S2}
C {lab_pin.sym} 400 830 0 0 {name=l_C3_m lab=VSS}
C {wirecap.sym} 800 800 0 0 {name=C4 value=\{0.15f*wire\}}
C {lab_pin.sym} 800 770 0 0 {name=l_C4_p lab=S3}
C {lab_pin.sym} 800 830 0 0 {name=l_C4_m lab=VSS}
C {wirecap.sym} 1200 800 0 0 {name=C5 value=\{0.15f*wire\}}
C {lab_pin.sym} 1200 770 0 0 {name=l_C5_p lab=S4}
C {lab_pin.sym} 1200 830 0 0 {name=l_C5_m lab=VSS}
C {wirecap.sym} 0 960 0 0 {name=C6 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 930 0 0 {name=l_C6_p lab=S5}
C {lab_pin.sym} 0 990 0 0 {name=l_C6_m lab=VSS}
C {wirecap.sym} 400 960 0 0 {name=C7 value=\{0.15f*wire\}}
C {lab_pin.sym} 400 930 0 0 {name=l_C7_p lab=SX}
C {lab_pin.sym} 400 990 0 0 {name=l_C7_m lab=VSS}
C {wirecap.sym} 800 960 0 0 {name=C8 value=\{0.15f*wire\}}
C {lab_pin.sym} 800 930 0 0 {name=l_C8_p lab=REPL_ENB}
C {lab_pin.sym} 800 990 0 0 {name=l_C8_m lab=VSS}
T {REPL_EN gates SEL and SELB and nothing else, so that W still times DIV in PLL mode} 0 1160 0 0 0.2 0.2 {}
