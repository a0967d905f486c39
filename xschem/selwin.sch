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
C {opin.sym} -400 280 0 0 {name=p8 lab=CKC}
C {opin.sym} -400 320 0 0 {name=p9 lab=W}
C {opin.sym} -400 360 0 0 {name=p10 lab=SEL}
C {opin.sym} -400 400 0 0 {name=p11 lab=SELB}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=CKC}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=TAPL}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VDD}
T {count and sample clock, TAPL inverted} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=CKC}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=TAPL}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=ZL}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=TAPL}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VDD}
T {TAPL inverted again for SEL alone, so that SEL closes soon after SELB} 860 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=ZL}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=TAPL}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VSS}
C {pfet.sym} 0 160 0 0 {name=N5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=DB}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=QB0}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VDD}
T {decode of the count} 60 120 0 0 0.2 0.2 {}
C {pfet.sym} 400 160 0 0 {name=N6 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=DB}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=QB1}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=VDD}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VDD}
C {pfet.sym} 800 160 0 0 {name=N7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 130 0 0 {name=l_N7_d lab=DB}
C {lab_pin.sym} 780 160 0 1 {name=l_N7_g lab=QB2}
C {lab_pin.sym} 820 190 0 0 {name=l_N7_s lab=VDD}
C {lab_pin.sym} 820 160 0 0 {name=l_N7_b lab=VDD}
C {pfet.sym} 1200 160 0 0 {name=N8 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 130 0 0 {name=l_N8_d lab=DB}
C {lab_pin.sym} 1180 160 0 1 {name=l_N8_g lab=QB3}
C {lab_pin.sym} 1220 190 0 0 {name=l_N8_s lab=VDD}
C {lab_pin.sym} 1220 160 0 0 {name=l_N8_b lab=VDD}
C {nfet.sym} 0 320 0 0 {name=N9 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 290 0 0 {name=l_N9_d lab=DB}
C {lab_pin.sym} -20 320 0 1 {name=l_N9_g lab=QB0}
C {lab_pin.sym} 20 350 0 0 {name=l_N9_s lab=D1}
C {lab_pin.sym} 20 320 0 0 {name=l_N9_b lab=VSS}
C {nfet.sym} 400 320 0 0 {name=N10 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 290 0 0 {name=l_N10_d lab=D1}
C {lab_pin.sym} 380 320 0 1 {name=l_N10_g lab=QB1}
C {lab_pin.sym} 420 350 0 0 {name=l_N10_s lab=D2}
C {lab_pin.sym} 420 320 0 0 {name=l_N10_b lab=VSS}
C {nfet.sym} 800 320 0 0 {name=N11 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 290 0 0 {name=l_N11_d lab=D2}
C {lab_pin.sym} 780 320 0 1 {name=l_N11_g lab=QB2}
C {lab_pin.sym} 820 350 0 0 {name=l_N11_s lab=D3}
C {lab_pin.sym} 820 320 0 0 {name=l_N11_b lab=VSS}
C {nfet.sym} 1200 320 0 0 {name=N12 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 290 0 0 {name=l_N12_d lab=D3}
C {lab_pin.sym} 1180 320 0 1 {name=l_N12_g lab=QB3}
C {lab_pin.sym} 1220 350 0 0 {name=l_N12_s lab=VSS}
C {lab_pin.sym} 1220 320 0 0 {name=l_N12_b lab=VSS}
C {pfet.sym} 0 480 0 0 {name=N13 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 450 0 0 {name=l_N13_d lab=FA}
C {lab_pin.sym} -20 480 0 1 {name=l_N13_g lab=DB}
C {lab_pin.sym} 20 510 0 0 {name=l_N13_s lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l_N13_b lab=VDD}
T {enable flop, the decode sampled as CKC rises, half a ring cycle ahead of the window} 60 440 0 0 0.2 0.2 {}
C {pfet.sym} 400 480 0 0 {name=N14 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 450 0 0 {name=l_N14_d lab=FX}
C {lab_pin.sym} 380 480 0 1 {name=l_N14_g lab=CKC}
C {lab_pin.sym} 420 510 0 0 {name=l_N14_s lab=FA}
C {lab_pin.sym} 420 480 0 0 {name=l_N14_b lab=VDD}
C {nfet.sym} 800 480 0 0 {name=N15 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 450 0 0 {name=l_N15_d lab=FX}
C {lab_pin.sym} 780 480 0 1 {name=l_N15_g lab=DB}
C {lab_pin.sym} 820 510 0 0 {name=l_N15_s lab=VSS}
C {lab_pin.sym} 820 480 0 0 {name=l_N15_b lab=VSS}
C {pfet.sym} 1200 480 0 0 {name=N16 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 450 0 0 {name=l_N16_d lab=FY}
C {lab_pin.sym} 1180 480 0 1 {name=l_N16_g lab=CKC}
C {lab_pin.sym} 1220 510 0 0 {name=l_N16_s lab=VDD}
C {lab_pin.sym} 1220 480 0 0 {name=l_N16_b lab=VDD}
C {nfet.sym} 0 640 0 0 {name=N17 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 610 0 0 {name=l_N17_d lab=FY}
C {lab_pin.sym} -20 640 0 1 {name=l_N17_g lab=FX}
C {lab_pin.sym} 20 670 0 0 {name=l_N17_s lab=FB}
C {lab_pin.sym} 20 640 0 0 {name=l_N17_b lab=VSS}
C {nfet.sym} 400 640 0 0 {name=N18 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 610 0 0 {name=l_N18_d lab=FB}
C {lab_pin.sym} 380 640 0 1 {name=l_N18_g lab=CKC}
C {lab_pin.sym} 420 670 0 0 {name=l_N18_s lab=VSS}
C {lab_pin.sym} 420 640 0 0 {name=l_N18_b lab=VSS}
C {pfet.sym} 800 640 0 0 {name=N19 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 820 610 0 0 {name=l_N19_d lab=EN}
C {lab_pin.sym} 780 640 0 1 {name=l_N19_g lab=FY}
C {lab_pin.sym} 820 670 0 0 {name=l_N19_s lab=VDD}
C {lab_pin.sym} 820 640 0 0 {name=l_N19_b lab=VDD}
C {nfet.sym} 1200 640 0 0 {name=N20 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 610 0 0 {name=l_N20_d lab=EN}
C {lab_pin.sym} 1180 640 0 1 {name=l_N20_g lab=CKC}
C {lab_pin.sym} 1220 670 0 0 {name=l_N20_s lab=FC}
C {lab_pin.sym} 1220 640 0 0 {name=l_N20_b lab=VSS}
C {nfet.sym} 0 800 0 0 {name=N21 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l_N21_d lab=FC}
C {lab_pin.sym} -20 800 0 1 {name=l_N21_g lab=FY}
C {lab_pin.sym} 20 830 0 0 {name=l_N21_s lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l_N21_b lab=VSS}
C {pfet.sym} 400 800 0 0 {name=N22 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 770 0 0 {name=l_N22_d lab=ENB}
C {lab_pin.sym} 380 800 0 1 {name=l_N22_g lab=EN}
C {lab_pin.sym} 420 830 0 0 {name=l_N22_s lab=VDD}
C {lab_pin.sym} 420 800 0 0 {name=l_N22_b lab=VDD}
T {enable and its replacement-gated forms} 460 760 0 0 0.2 0.2 {}
C {nfet.sym} 800 800 0 0 {name=N23 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 770 0 0 {name=l_N23_d lab=ENB}
C {lab_pin.sym} 780 800 0 1 {name=l_N23_g lab=EN}
C {lab_pin.sym} 820 830 0 0 {name=l_N23_s lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l_N23_b lab=VSS}
C {pfet.sym} 1200 800 0 0 {name=N24 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 770 0 0 {name=l_N24_d lab=ENRB}
C {lab_pin.sym} 1180 800 0 1 {name=l_N24_g lab=EN}
C {lab_pin.sym} 1220 830 0 0 {name=l_N24_s lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l_N24_b lab=VDD}
C {pfet.sym} 0 960 0 0 {name=N25 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 930 0 0 {name=l_N25_d lab=ENRB}
C {lab_pin.sym} -20 960 0 1 {name=l_N25_g lab=REPL_EN}
C {lab_pin.sym} 20 990 0 0 {name=l_N25_s lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l_N25_b lab=VDD}
C {nfet.sym} 400 960 0 0 {name=N26 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 930 0 0 {name=l_N26_d lab=ENRB}
C {lab_pin.sym} 380 960 0 1 {name=l_N26_g lab=EN}
C {lab_pin.sym} 420 990 0 0 {name=l_N26_s lab=E1}
C {lab_pin.sym} 420 960 0 0 {name=l_N26_b lab=VSS}
C {nfet.sym} 800 960 0 0 {name=N27 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 930 0 0 {name=l_N27_d lab=E1}
C {lab_pin.sym} 780 960 0 1 {name=l_N27_g lab=REPL_EN}
C {lab_pin.sym} 820 990 0 0 {name=l_N27_s lab=VSS}
C {lab_pin.sym} 820 960 0 0 {name=l_N27_b lab=VSS}
C {pfet.sym} 1200 960 0 0 {name=N28 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 930 0 0 {name=l_N28_d lab=ENR}
C {lab_pin.sym} 1180 960 0 1 {name=l_N28_g lab=ENRB}
C {lab_pin.sym} 1220 990 0 0 {name=l_N28_s lab=VDD}
C {lab_pin.sym} 1220 960 0 0 {name=l_N28_b lab=VDD}
C {nfet.sym} 0 1120 0 0 {name=N29 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1090 0 0 {name=l_N29_d lab=ENR}
C {lab_pin.sym} -20 1120 0 1 {name=l_N29_g lab=ENRB}
C {lab_pin.sym} 20 1150 0 0 {name=l_N29_s lab=VSS}
C {lab_pin.sym} 20 1120 0 0 {name=l_N29_b lab=VSS}
C {pfet.sym} 400 1120 0 0 {name=N30 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 420 1090 0 0 {name=l_N30_d lab=SP}
C {lab_pin.sym} 380 1120 0 1 {name=l_N30_g lab=ENRB}
C {lab_pin.sym} 420 1150 0 0 {name=l_N30_s lab=VDD}
C {lab_pin.sym} 420 1120 0 0 {name=l_N30_b lab=VDD}
T {SEL opens as TAPE falls through this device and the next, wide for the lead at ss and 4.8 GHz} 460 1080 0 0 0.2 0.2 {}
C {pfet.sym} 800 1120 0 0 {name=N31 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 820 1090 0 0 {name=l_N31_d lab=SEL}
C {lab_pin.sym} 780 1120 0 1 {name=l_N31_g lab=TAPE}
C {lab_pin.sym} 820 1150 0 0 {name=l_N31_s lab=SP}
C {lab_pin.sym} 820 1120 0 0 {name=l_N31_b lab=VDD}
C {pfet.sym} 1200 1120 0 0 {name=N32 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 1090 0 0 {name=l_N32_d lab=SEL}
C {lab_pin.sym} 1180 1120 0 1 {name=l_N32_g lab=ZL}
C {lab_pin.sym} 1220 1150 0 0 {name=l_N32_s lab=SP}
C {lab_pin.sym} 1220 1120 0 0 {name=l_N32_b lab=VDD}
C {nfet.sym} 0 1280 0 0 {name=N33 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1250 0 0 {name=l_N33_d lab=SEL}
C {lab_pin.sym} -20 1280 0 1 {name=l_N33_g lab=ENRB}
C {lab_pin.sym} 20 1310 0 0 {name=l_N33_s lab=VSS}
C {lab_pin.sym} 20 1280 0 0 {name=l_N33_b lab=VSS}
T {SEL closes as ZL rises, just after SELB} 60 1240 0 0 0.2 0.2 {}
C {nfet.sym} 400 1280 0 0 {name=N34 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 420 1250 0 0 {name=l_N34_d lab=SEL}
C {lab_pin.sym} 380 1280 0 1 {name=l_N34_g lab=TAPE}
C {lab_pin.sym} 420 1310 0 0 {name=l_N34_s lab=SN}
C {lab_pin.sym} 420 1280 0 0 {name=l_N34_b lab=VSS}
C {nfet.sym} 800 1280 0 0 {name=N35 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 820 1250 0 0 {name=l_N35_d lab=SN}
C {lab_pin.sym} 780 1280 0 1 {name=l_N35_g lab=ZL}
C {lab_pin.sym} 820 1310 0 0 {name=l_N35_s lab=VSS}
C {lab_pin.sym} 820 1280 0 0 {name=l_N35_b lab=VSS}
C {pfet.sym} 1200 1280 0 0 {name=N36 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 1220 1250 0 0 {name=l_N36_d lab=SELB}
C {lab_pin.sym} 1180 1280 0 1 {name=l_N36_g lab=TAPL}
C {lab_pin.sym} 1220 1310 0 0 {name=l_N36_s lab=VDD}
C {lab_pin.sym} 1220 1280 0 0 {name=l_N36_b lab=VDD}
T {SELB returns the mux to A as TAPL falls} 1260 1240 0 0 0.2 0.2 {}
C {pfet.sym} 0 1440 0 0 {name=N37 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1410 0 0 {name=l_N37_d lab=SELB}
C {lab_pin.sym} -20 1440 0 1 {name=l_N37_g lab=ENR}
C {lab_pin.sym} 20 1470 0 0 {name=l_N37_s lab=VDD}
C {lab_pin.sym} 20 1440 0 0 {name=l_N37_b lab=VDD}
C {nfet.sym} 400 1440 0 0 {name=N38 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 420 1410 0 0 {name=l_N38_d lab=SELB}
C {lab_pin.sym} 380 1440 0 1 {name=l_N38_g lab=TAPL}
C {lab_pin.sym} 420 1470 0 0 {name=l_N38_s lab=SX}
C {lab_pin.sym} 420 1440 0 0 {name=l_N38_b lab=VSS}
C {nfet.sym} 800 1440 0 0 {name=N39 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 820 1410 0 0 {name=l_N39_d lab=SX}
C {lab_pin.sym} 780 1440 0 1 {name=l_N39_g lab=ENR}
C {lab_pin.sym} 820 1470 0 0 {name=l_N39_s lab=VSS}
C {lab_pin.sym} 820 1440 0 0 {name=l_N39_b lab=VSS}
C {pfet.sym} 1200 1440 0 0 {name=N40 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 1410 0 0 {name=l_N40_d lab=WP}
C {lab_pin.sym} 1180 1440 0 1 {name=l_N40_g lab=ENB}
C {lab_pin.sym} 1220 1470 0 0 {name=l_N40_s lab=VDD}
C {lab_pin.sym} 1220 1440 0 0 {name=l_N40_b lab=VDD}
T {W, the divider's window, is high while TAPL is high in the enabled cycle} 1260 1400 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=N41 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1570 0 0 {name=l_N41_d lab=W}
C {lab_pin.sym} -20 1600 0 1 {name=l_N41_g lab=CKC}
C {lab_pin.sym} 20 1630 0 0 {name=l_N41_s lab=WP}
C {lab_pin.sym} 20 1600 0 0 {name=l_N41_b lab=VDD}
C {nfet.sym} 400 1600 0 0 {name=N42 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 1570 0 0 {name=l_N42_d lab=W}
C {lab_pin.sym} 380 1600 0 1 {name=l_N42_g lab=CKC}
C {lab_pin.sym} 420 1630 0 0 {name=l_N42_s lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l_N42_b lab=VSS}
C {nfet.sym} 800 1600 0 0 {name=N43 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 1570 0 0 {name=l_N43_d lab=W}
C {lab_pin.sym} 780 1600 0 1 {name=l_N43_g lab=ENB}
C {lab_pin.sym} 820 1630 0 0 {name=l_N43_s lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=l_N43_b lab=VSS}
C {wirecap.sym} 0 1920 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 1890 0 0 {name=l_C1_p lab=DB}
C {lab_pin.sym} 0 1950 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 400 1920 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 400 1890 0 0 {name=l_C2_p lab=D1}
C {lab_pin.sym} 400 1950 0 0 {name=l_C2_m lab=VSS}
C {wirecap.sym} 800 1920 0 0 {name=C3 value=\{0.15f*wire\}}
C {lab_pin.sym} 800 1890 0 0 {name=l_C3_p lab=D2}
C {lab_pin.sym} 800 1950 0 0 {name=l_C3_m lab=VSS}
C {wirecap.sym} 1200 1920 0 0 {name=C4 value=\{0.15f*wire\}}
C {lab_pin.sym} 1200 1890 0 0 {name=l_C4_p lab=D3}
C {lab_pin.sym} 1200 1950 0 0 {name=l_C4_m lab=VSS}
C {wirecap.sym} 0 2080 0 0 {name=C5 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 2050 0 0 {name=l_C5_p lab=FA}
C {lab_pin.sym} 0 2110 0 0 {name=l_C5_m lab=VSS}
C {wirecap.sym} 400 2080 0 0 {name=C6 value=\{0.15f*wire\}}
C {lab_pin.sym} 400 2050 0 0 {name=l_C6_p lab=FX}
C {lab_pin.sym} 400 2110 0 0 {name=l_C6_m lab=VSS}
C {wirecap.sym} 800 2080 0 0 {name=C7 value=\{0.15f*wire\}}
C {lab_pin.sym} 800 2050 0 0 {name=l_C7_p lab=FY}
C {lab_pin.sym} 800 2110 0 0 {name=l_C7_m lab=VSS}
C {wirecap.sym} 1200 2080 0 0 {name=C8 value=\{0.15f*wire\}}
C {lab_pin.sym} 1200 2050 0 0 {name=l_C8_p lab=FB}
C {lab_pin.sym} 1200 2110 0 0 {name=l_C8_m lab=VSS}
C {wirecap.sym} 0 2240 0 0 {name=C9 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 2210 0 0 {name=l_C9_p lab=FC}
C {lab_pin.sym} 0 2270 0 0 {name=l_C9_m lab=VSS}
C {wirecap.sym} 400 2240 0 0 {name=C10 value=\{0.15f*wire\}}
C {lab_pin.sym} 400 2210 0 0 {name=l_C10_p lab=EN}
C {lab_pin.sym} 400 2270 0 0 {name=l_C10_m lab=VSS}
C {wirecap.sym} 800 2240 0 0 {name=C11 value=\{0.15f*wire\}}
C {lab_pin.sym} 800 2210 0 0 {name=l_C11_p lab=ENB}
C {lab_pin.sym} 800 2270 0 0 {name=l_C11_m lab=VSS}
C {wirecap.sym} 1200 2240 0 0 {name=C12 value=\{0.15f*wire\}}
C {lab_pin.sym} 1200 2210 0 0 {name=l_C12_p lab=ENRB}
C {lab_pin.sym} 1200 2270 0 0 {name=l_C12_m lab=VSS}
C {wirecap.sym} 0 2400 0 0 {name=C13 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 2370 0 0 {name=l_C13_p lab=E1}
C {lab_pin.sym} 0 2430 0 0 {name=l_C13_m lab=VSS}
C {wirecap.sym} 400 2400 0 0 {name=C14 value=\{0.15f*wire\}}
C {lab_pin.sym} 400 2370 0 0 {name=l_C14_p lab=ENR}
C {lab_pin.sym} 400 2430 0 0 {name=l_C14_m lab=VSS}
C {wirecap.sym} 800 2400 0 0 {name=C15 value=\{0.15f*wire\}}
C {lab_pin.sym} 800 2370 0 0 {name=l_C15_p lab=SP}
C {lab_pin.sym} 800 2430 0 0 {name=l_C15_m lab=VSS}
C {wirecap.sym} 1200 2400 0 0 {name=C16 value=\{0.15f*wire\}}
C {lab_pin.sym} 1200 2370 0 0 {name=l_C16_p lab=SN}
C {lab_pin.sym} 1200 2430 0 0 {name=l_C16_m lab=VSS}
C {wirecap.sym} 0 2560 0 0 {name=C17 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 2530 0 0 {name=l_C17_p lab=SX}
C {lab_pin.sym} 0 2590 0 0 {name=l_C17_m lab=VSS}
C {wirecap.sym} 400 2560 0 0 {name=C18 value=\{0.15f*wire\}}
C {lab_pin.sym} 400 2530 0 0 {name=l_C18_p lab=WP}
C {lab_pin.sym} 400 2590 0 0 {name=l_C18_m lab=VSS}
C {wirecap.sym} 800 2560 0 0 {name=C19 value=\{0.15f*wire\}}
C {lab_pin.sym} 800 2530 0 0 {name=l_C19_p lab=ZL}
C {lab_pin.sym} 800 2590 0 0 {name=l_C19_m lab=VSS}
T {REPL_EN gates SEL and SELB and nothing else, so that W still times DIV in PLL mode} 0 2800 0 0 0.2 0.2 {}
