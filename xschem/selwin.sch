v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=TAPE}
C {ipin.sym} -400 40 0 0 {name=p2 lab=TAPL}
C {ipin.sym} -400 80 0 0 {name=p3 lab=QB0}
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
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=ENB}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=QB0}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VDD}
T {count decode, settled while TAPE is high} 60 -40 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=ENB}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=QB1}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VDD}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=ENB}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=QB2}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VDD}
C {pfet.sym} 1200 0 0 0 {name=N4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=ENB}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=QB3}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VDD}
C {nfet.sym} 0 160 0 0 {name=N5 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=ENB}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=QB0}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=D1}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VSS}
C {nfet.sym} 400 160 0 0 {name=N6 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=D1}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=QB1}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=D2}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VSS}
C {nfet.sym} 800 160 0 0 {name=N7 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 130 0 0 {name=l_N7_d lab=D2}
C {lab_pin.sym} 780 160 0 1 {name=l_N7_g lab=QB2}
C {lab_pin.sym} 820 190 0 0 {name=l_N7_s lab=D3}
C {lab_pin.sym} 820 160 0 0 {name=l_N7_b lab=VSS}
C {nfet.sym} 1200 160 0 0 {name=N8 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 130 0 0 {name=l_N8_d lab=D3}
C {lab_pin.sym} 1180 160 0 1 {name=l_N8_g lab=QB3}
C {lab_pin.sym} 1220 190 0 0 {name=l_N8_s lab=VSS}
C {lab_pin.sym} 1220 160 0 0 {name=l_N8_b lab=VSS}
C {pfet.sym} 0 320 0 0 {name=N9 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 290 0 0 {name=l_N9_d lab=EN}
C {lab_pin.sym} -20 320 0 1 {name=l_N9_g lab=ENB}
C {lab_pin.sym} 20 350 0 0 {name=l_N9_s lab=VDD}
C {lab_pin.sym} 20 320 0 0 {name=l_N9_b lab=VDD}
T {enable} 60 280 0 0 0.2 0.2 {}
C {nfet.sym} 400 320 0 0 {name=N10 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 290 0 0 {name=l_N10_d lab=EN}
C {lab_pin.sym} 380 320 0 1 {name=l_N10_g lab=ENB}
C {lab_pin.sym} 420 350 0 0 {name=l_N10_s lab=VSS}
C {lab_pin.sym} 420 320 0 0 {name=l_N10_b lab=VSS}
C {pfet.sym} 800 320 0 0 {name=N11 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 290 0 0 {name=l_N11_d lab=ENRB}
C {lab_pin.sym} 780 320 0 1 {name=l_N11_g lab=EN}
C {lab_pin.sym} 820 350 0 0 {name=l_N11_s lab=VDD}
C {lab_pin.sym} 820 320 0 0 {name=l_N11_b lab=VDD}
T {replacement enable, REPL_EN changes half a reference period from any window} 860 280 0 0 0.2 0.2 {}
C {pfet.sym} 1200 320 0 0 {name=N12 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 290 0 0 {name=l_N12_d lab=ENRB}
C {lab_pin.sym} 1180 320 0 1 {name=l_N12_g lab=REPL_EN}
C {lab_pin.sym} 1220 350 0 0 {name=l_N12_s lab=VDD}
C {lab_pin.sym} 1220 320 0 0 {name=l_N12_b lab=VDD}
C {nfet.sym} 0 480 0 0 {name=N13 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 450 0 0 {name=l_N13_d lab=ENRB}
C {lab_pin.sym} -20 480 0 1 {name=l_N13_g lab=EN}
C {lab_pin.sym} 20 510 0 0 {name=l_N13_s lab=R1}
C {lab_pin.sym} 20 480 0 0 {name=l_N13_b lab=VSS}
C {nfet.sym} 400 480 0 0 {name=N14 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 450 0 0 {name=l_N14_d lab=R1}
C {lab_pin.sym} 380 480 0 1 {name=l_N14_g lab=REPL_EN}
C {lab_pin.sym} 420 510 0 0 {name=l_N14_s lab=VSS}
C {lab_pin.sym} 420 480 0 0 {name=l_N14_b lab=VSS}
C {pfet.sym} 800 480 0 0 {name=N15 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 450 0 0 {name=l_N15_d lab=ENR}
C {lab_pin.sym} 780 480 0 1 {name=l_N15_g lab=ENRB}
C {lab_pin.sym} 820 510 0 0 {name=l_N15_s lab=VDD}
C {lab_pin.sym} 820 480 0 0 {name=l_N15_b lab=VDD}
C {nfet.sym} 1200 480 0 0 {name=N16 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 450 0 0 {name=l_N16_d lab=ENR}
C {lab_pin.sym} 1180 480 0 1 {name=l_N16_g lab=ENRB}
C {lab_pin.sym} 1220 510 0 0 {name=l_N16_s lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l_N16_b lab=VSS}
C {pfet.sym} 0 640 0 0 {name=N17 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 20 610 0 0 {name=l_N17_d lab=SP}
C {lab_pin.sym} -20 640 0 1 {name=l_N17_g lab=ENRB}
C {lab_pin.sym} 20 670 0 0 {name=l_N17_s lab=VDD}
C {lab_pin.sym} 20 640 0 0 {name=l_N17_b lab=VDD}
T {SEL gate, TAPE falling opens the window} 60 600 0 0 0.2 0.2 {}
C {pfet.sym} 400 640 0 0 {name=N18 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 420 610 0 0 {name=l_N18_d lab=SEL}
C {lab_pin.sym} 380 640 0 1 {name=l_N18_g lab=TAPE}
C {lab_pin.sym} 420 670 0 0 {name=l_N18_s lab=SP}
C {lab_pin.sym} 420 640 0 0 {name=l_N18_b lab=VDD}
T {TAPE next to the output, since it arrives last} 460 600 0 0 0.2 0.2 {}
C {nfet.sym} 800 640 0 0 {name=N19 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 610 0 0 {name=l_N19_d lab=SEL}
C {lab_pin.sym} 780 640 0 1 {name=l_N19_g lab=TAPE}
C {lab_pin.sym} 820 670 0 0 {name=l_N19_s lab=VSS}
C {lab_pin.sym} 820 640 0 0 {name=l_N19_b lab=VSS}
C {nfet.sym} 1200 640 0 0 {name=N20 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 610 0 0 {name=l_N20_d lab=SEL}
C {lab_pin.sym} 1180 640 0 1 {name=l_N20_g lab=ENRB}
C {lab_pin.sym} 1220 670 0 0 {name=l_N20_s lab=VSS}
C {lab_pin.sym} 1220 640 0 0 {name=l_N20_b lab=VSS}
C {pfet.sym} 0 800 0 0 {name=N21 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l_N21_d lab=SELB}
C {lab_pin.sym} -20 800 0 1 {name=l_N21_g lab=TAPL}
C {lab_pin.sym} 20 830 0 0 {name=l_N21_s lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l_N21_b lab=VDD}
T {SELB gate, TAPL falling closes the window} 60 760 0 0 0.2 0.2 {}
C {pfet.sym} 400 800 0 0 {name=N22 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 770 0 0 {name=l_N22_d lab=SELB}
C {lab_pin.sym} 380 800 0 1 {name=l_N22_g lab=ENR}
C {lab_pin.sym} 420 830 0 0 {name=l_N22_s lab=VDD}
C {lab_pin.sym} 420 800 0 0 {name=l_N22_b lab=VDD}
C {nfet.sym} 800 800 0 0 {name=N23 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 820 770 0 0 {name=l_N23_d lab=SELB}
C {lab_pin.sym} 780 800 0 1 {name=l_N23_g lab=TAPL}
C {lab_pin.sym} 820 830 0 0 {name=l_N23_s lab=SN}
C {lab_pin.sym} 820 800 0 0 {name=l_N23_b lab=VSS}
C {nfet.sym} 1200 800 0 0 {name=N24 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 770 0 0 {name=l_N24_d lab=SN}
C {lab_pin.sym} 1180 800 0 1 {name=l_N24_g lab=ENR}
C {lab_pin.sym} 1220 830 0 0 {name=l_N24_s lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l_N24_b lab=VSS}
C {pfet.sym} 0 960 0 0 {name=N25 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 930 0 0 {name=l_N25_d lab=WP}
C {lab_pin.sym} -20 960 0 1 {name=l_N25_g lab=ENB}
C {lab_pin.sym} 20 990 0 0 {name=l_N25_s lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l_N25_b lab=VDD}
T {divider window, without REPL_EN} 60 920 0 0 0.2 0.2 {}
C {pfet.sym} 400 960 0 0 {name=N26 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 930 0 0 {name=l_N26_d lab=W}
C {lab_pin.sym} 380 960 0 1 {name=l_N26_g lab=TAPE}
C {lab_pin.sym} 420 990 0 0 {name=l_N26_s lab=WP}
C {lab_pin.sym} 420 960 0 0 {name=l_N26_b lab=VDD}
C {nfet.sym} 800 960 0 0 {name=N27 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 930 0 0 {name=l_N27_d lab=W}
C {lab_pin.sym} 780 960 0 1 {name=l_N27_g lab=TAPE}
C {lab_pin.sym} 820 990 0 0 {name=l_N27_s lab=VSS}
C {lab_pin.sym} 820 960 0 0 {name=l_N27_b lab=VSS}
C {nfet.sym} 1200 960 0 0 {name=N28 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 930 0 0 {name=l_N28_d lab=W}
C {lab_pin.sym} 1180 960 0 1 {name=l_N28_g lab=ENB}
C {lab_pin.sym} 1220 990 0 0 {name=l_N28_s lab=VSS}
C {lab_pin.sym} 1220 960 0 0 {name=l_N28_b lab=VSS}
C {wirecap.sym} 0 1280 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 1250 0 0 {name=l_C1_p lab=D1}
C {lab_pin.sym} 0 1310 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 400 1280 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 400 1250 0 0 {name=l_C2_p lab=D2}
C {lab_pin.sym} 400 1310 0 0 {name=l_C2_m lab=VSS}
C {wirecap.sym} 800 1280 0 0 {name=C3 value=\{0.15f*wire\}}
C {lab_pin.sym} 800 1250 0 0 {name=l_C3_p lab=D3}
C {lab_pin.sym} 800 1310 0 0 {name=l_C3_m lab=VSS}
C {wirecap.sym} 1200 1280 0 0 {name=C4 value=\{0.15f*wire\}}
C {lab_pin.sym} 1200 1250 0 0 {name=l_C4_p lab=ENB}
C {lab_pin.sym} 1200 1310 0 0 {name=l_C4_m lab=VSS}
C {wirecap.sym} 0 1440 0 0 {name=C5 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 1410 0 0 {name=l_C5_p lab=EN}
C {lab_pin.sym} 0 1470 0 0 {name=l_C5_m lab=VSS}
C {wirecap.sym} 400 1440 0 0 {name=C6 value=\{0.15f*wire\}}
C {lab_pin.sym} 400 1410 0 0 {name=l_C6_p lab=ENRB}
C {lab_pin.sym} 400 1470 0 0 {name=l_C6_m lab=VSS}
C {wirecap.sym} 800 1440 0 0 {name=C7 value=\{0.15f*wire\}}
C {lab_pin.sym} 800 1410 0 0 {name=l_C7_p lab=ENR}
C {lab_pin.sym} 800 1470 0 0 {name=l_C7_m lab=VSS}
C {wirecap.sym} 1200 1440 0 0 {name=C8 value=\{0.15f*wire\}}
C {lab_pin.sym} 1200 1410 0 0 {name=l_C8_p lab=R1}
C {lab_pin.sym} 1200 1470 0 0 {name=l_C8_m lab=VSS}
C {wirecap.sym} 0 1600 0 0 {name=C9 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 1570 0 0 {name=l_C9_p lab=SP}
C {lab_pin.sym} 0 1630 0 0 {name=l_C9_m lab=VSS}
C {wirecap.sym} 400 1600 0 0 {name=C10 value=\{0.15f*wire\}}
C {lab_pin.sym} 400 1570 0 0 {name=l_C10_p lab=SN}
C {lab_pin.sym} 400 1630 0 0 {name=l_C10_m lab=VSS}
C {wirecap.sym} 800 1600 0 0 {name=C11 value=\{0.15f*wire\}}
C {lab_pin.sym} 800 1570 0 0 {name=l_C11_p lab=WP}
C {lab_pin.sym} 800 1630 0 0 {name=l_C11_m lab=VSS}
T {SEL rises only on TAPE falling and SELB only on TAPL falling, which are the two edges that time the mux} 0 1840 0 0 0.2 0.2 {}
T {SELB falls as TAPL rises and SEL falls as TAPE rises, outside the overlap, where A and B are at the same level} 0 1880 0 0 0.2 0.2 {}
