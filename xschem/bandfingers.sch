v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=BAND7}
C {ipin.sym} -400 40 0 0 {name=p2 lab=BAND6}
C {ipin.sym} -400 80 0 0 {name=p3 lab=BAND5}
C {ipin.sym} -400 120 0 0 {name=p4 lab=BAND4}
C {ipin.sym} -400 160 0 0 {name=p5 lab=BAND3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=BAND2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=BAND1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=BAND0}
C {ipin.sym} -400 320 0 0 {name=p9 lab=VBP}
C {opin.sym} -400 360 0 0 {name=p10 lab=VR}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=1 l=30n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=VR}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=GATE0}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VDD}
T {weight 1, rvt keeps the parked leakage low} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=VBP}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=BAND0}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=GATE0}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
T {slvt, VBP leaves little gate drive} 460 -40 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_rvt nfin=1 l=40n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=GATE0}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=BAND0}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VDD}
T {parks the finger gate at VDD, rvt and long to keep leakage out of VBP} 860 -40 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=N4 model=pmos_rvt nfin=2 l=30n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=VR}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=GATE1}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VDD}
T {weight 2, rvt keeps the parked leakage low} 1260 -40 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=N5 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=VBP}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=BAND1}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=GATE1}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VSS}
T {slvt, VBP leaves little gate drive} 60 120 0 0 0.2 0.2 {}
C {pfet.sym} 400 160 0 0 {name=N6 model=pmos_rvt nfin=1 l=40n}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=GATE1}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=BAND1}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=VDD}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VDD}
T {parks the finger gate at VDD, rvt and long to keep leakage out of VBP} 460 120 0 0 0.2 0.2 {}
C {pfet.sym} 800 160 0 0 {name=N7 model=pmos_rvt nfin=4 l=30n}
C {lab_pin.sym} 820 130 0 0 {name=l_N7_d lab=VR}
C {lab_pin.sym} 780 160 0 1 {name=l_N7_g lab=GATE2}
C {lab_pin.sym} 820 190 0 0 {name=l_N7_s lab=VDD}
C {lab_pin.sym} 820 160 0 0 {name=l_N7_b lab=VDD}
T {weight 4, rvt keeps the parked leakage low} 860 120 0 0 0.2 0.2 {}
C {nfet.sym} 1200 160 0 0 {name=N8 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1220 130 0 0 {name=l_N8_d lab=VBP}
C {lab_pin.sym} 1180 160 0 1 {name=l_N8_g lab=BAND2}
C {lab_pin.sym} 1220 190 0 0 {name=l_N8_s lab=GATE2}
C {lab_pin.sym} 1220 160 0 0 {name=l_N8_b lab=VSS}
T {slvt, VBP leaves little gate drive} 1260 120 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=N9 model=pmos_rvt nfin=1 l=40n}
C {lab_pin.sym} 20 290 0 0 {name=l_N9_d lab=GATE2}
C {lab_pin.sym} -20 320 0 1 {name=l_N9_g lab=BAND2}
C {lab_pin.sym} 20 350 0 0 {name=l_N9_s lab=VDD}
C {lab_pin.sym} 20 320 0 0 {name=l_N9_b lab=VDD}
T {parks the finger gate at VDD, rvt and long to keep leakage out of VBP} 60 280 0 0 0.2 0.2 {}
C {pfet.sym} 400 320 0 0 {name=N10 model=pmos_rvt nfin=8 l=30n}
C {lab_pin.sym} 420 290 0 0 {name=l_N10_d lab=VR}
C {lab_pin.sym} 380 320 0 1 {name=l_N10_g lab=GATE3}
C {lab_pin.sym} 420 350 0 0 {name=l_N10_s lab=VDD}
C {lab_pin.sym} 420 320 0 0 {name=l_N10_b lab=VDD}
T {weight 8, rvt keeps the parked leakage low} 460 280 0 0 0.2 0.2 {}
C {nfet.sym} 800 320 0 0 {name=N11 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 820 290 0 0 {name=l_N11_d lab=VBP}
C {lab_pin.sym} 780 320 0 1 {name=l_N11_g lab=BAND3}
C {lab_pin.sym} 820 350 0 0 {name=l_N11_s lab=GATE3}
C {lab_pin.sym} 820 320 0 0 {name=l_N11_b lab=VSS}
T {slvt, VBP leaves little gate drive} 860 280 0 0 0.2 0.2 {}
C {pfet.sym} 1200 320 0 0 {name=N12 model=pmos_rvt nfin=1 l=40n}
C {lab_pin.sym} 1220 290 0 0 {name=l_N12_d lab=GATE3}
C {lab_pin.sym} 1180 320 0 1 {name=l_N12_g lab=BAND3}
C {lab_pin.sym} 1220 350 0 0 {name=l_N12_s lab=VDD}
C {lab_pin.sym} 1220 320 0 0 {name=l_N12_b lab=VDD}
T {parks the finger gate at VDD, rvt and long to keep leakage out of VBP} 1260 280 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=N13 model=pmos_rvt nfin=16 l=30n}
C {lab_pin.sym} 20 450 0 0 {name=l_N13_d lab=VR}
C {lab_pin.sym} -20 480 0 1 {name=l_N13_g lab=GATE4}
C {lab_pin.sym} 20 510 0 0 {name=l_N13_s lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l_N13_b lab=VDD}
T {weight 16, rvt keeps the parked leakage low} 60 440 0 0 0.2 0.2 {}
C {nfet.sym} 400 480 0 0 {name=N14 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 420 450 0 0 {name=l_N14_d lab=VBP}
C {lab_pin.sym} 380 480 0 1 {name=l_N14_g lab=BAND4}
C {lab_pin.sym} 420 510 0 0 {name=l_N14_s lab=GATE4}
C {lab_pin.sym} 420 480 0 0 {name=l_N14_b lab=VSS}
T {slvt, VBP leaves little gate drive} 460 440 0 0 0.2 0.2 {}
C {pfet.sym} 800 480 0 0 {name=N15 model=pmos_rvt nfin=1 l=40n}
C {lab_pin.sym} 820 450 0 0 {name=l_N15_d lab=GATE4}
C {lab_pin.sym} 780 480 0 1 {name=l_N15_g lab=BAND4}
C {lab_pin.sym} 820 510 0 0 {name=l_N15_s lab=VDD}
C {lab_pin.sym} 820 480 0 0 {name=l_N15_b lab=VDD}
T {parks the finger gate at VDD, rvt and long to keep leakage out of VBP} 860 440 0 0 0.2 0.2 {}
C {pfet.sym} 1200 480 0 0 {name=N16 model=pmos_rvt nfin=32 l=30n}
C {lab_pin.sym} 1220 450 0 0 {name=l_N16_d lab=VR}
C {lab_pin.sym} 1180 480 0 1 {name=l_N16_g lab=GATE5}
C {lab_pin.sym} 1220 510 0 0 {name=l_N16_s lab=VDD}
C {lab_pin.sym} 1220 480 0 0 {name=l_N16_b lab=VDD}
T {weight 32, rvt keeps the parked leakage low} 1260 440 0 0 0.2 0.2 {}
C {nfet.sym} 0 640 0 0 {name=N17 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 20 610 0 0 {name=l_N17_d lab=VBP}
C {lab_pin.sym} -20 640 0 1 {name=l_N17_g lab=BAND5}
C {lab_pin.sym} 20 670 0 0 {name=l_N17_s lab=GATE5}
C {lab_pin.sym} 20 640 0 0 {name=l_N17_b lab=VSS}
T {slvt, VBP leaves little gate drive} 60 600 0 0 0.2 0.2 {}
C {pfet.sym} 400 640 0 0 {name=N18 model=pmos_rvt nfin=1 l=40n}
C {lab_pin.sym} 420 610 0 0 {name=l_N18_d lab=GATE5}
C {lab_pin.sym} 380 640 0 1 {name=l_N18_g lab=BAND5}
C {lab_pin.sym} 420 670 0 0 {name=l_N18_s lab=VDD}
C {lab_pin.sym} 420 640 0 0 {name=l_N18_b lab=VDD}
T {parks the finger gate at VDD, rvt and long to keep leakage out of VBP} 460 600 0 0 0.2 0.2 {}
C {pfet.sym} 800 640 0 0 {name=N19 model=pmos_rvt nfin=64 l=30n}
C {lab_pin.sym} 820 610 0 0 {name=l_N19_d lab=VR}
C {lab_pin.sym} 780 640 0 1 {name=l_N19_g lab=GATE6}
C {lab_pin.sym} 820 670 0 0 {name=l_N19_s lab=VDD}
C {lab_pin.sym} 820 640 0 0 {name=l_N19_b lab=VDD}
T {weight 64, rvt keeps the parked leakage low} 860 600 0 0 0.2 0.2 {}
C {nfet.sym} 1200 640 0 0 {name=N20 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1220 610 0 0 {name=l_N20_d lab=VBP}
C {lab_pin.sym} 1180 640 0 1 {name=l_N20_g lab=BAND6}
C {lab_pin.sym} 1220 670 0 0 {name=l_N20_s lab=GATE6}
C {lab_pin.sym} 1220 640 0 0 {name=l_N20_b lab=VSS}
T {slvt, VBP leaves little gate drive} 1260 600 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=N21 model=pmos_rvt nfin=1 l=40n}
C {lab_pin.sym} 20 770 0 0 {name=l_N21_d lab=GATE6}
C {lab_pin.sym} -20 800 0 1 {name=l_N21_g lab=BAND6}
C {lab_pin.sym} 20 830 0 0 {name=l_N21_s lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l_N21_b lab=VDD}
T {parks the finger gate at VDD, rvt and long to keep leakage out of VBP} 60 760 0 0 0.2 0.2 {}
C {pfet.sym} 400 800 0 0 {name=N22 model=pmos_rvt nfin=128 l=30n}
C {lab_pin.sym} 420 770 0 0 {name=l_N22_d lab=VR}
C {lab_pin.sym} 380 800 0 1 {name=l_N22_g lab=GATE7}
C {lab_pin.sym} 420 830 0 0 {name=l_N22_s lab=VDD}
C {lab_pin.sym} 420 800 0 0 {name=l_N22_b lab=VDD}
T {weight 128, rvt keeps the parked leakage low} 460 760 0 0 0.2 0.2 {}
C {nfet.sym} 800 800 0 0 {name=N23 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 820 770 0 0 {name=l_N23_d lab=VBP}
C {lab_pin.sym} 780 800 0 1 {name=l_N23_g lab=BAND7}
C {lab_pin.sym} 820 830 0 0 {name=l_N23_s lab=GATE7}
C {lab_pin.sym} 820 800 0 0 {name=l_N23_b lab=VSS}
T {slvt, VBP leaves little gate drive} 860 760 0 0 0.2 0.2 {}
C {pfet.sym} 1200 800 0 0 {name=N24 model=pmos_rvt nfin=1 l=40n}
C {lab_pin.sym} 1220 770 0 0 {name=l_N24_d lab=GATE7}
C {lab_pin.sym} 1180 800 0 1 {name=l_N24_g lab=BAND7}
C {lab_pin.sym} 1220 830 0 0 {name=l_N24_s lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l_N24_b lab=VDD}
T {parks the finger gate at VDD, rvt and long to keep leakage out of VBP} 1260 760 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=N25 model=pmos_rvt nfin=140 l=30n}
C {lab_pin.sym} 20 930 0 0 {name=l_N25_d lab=VR}
C {lab_pin.sym} -20 960 0 1 {name=l_N25_g lab=VBP}
C {lab_pin.sym} 20 990 0 0 {name=l_N25_s lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l_N25_b lab=VDD}
T {base current, 140 fins} 60 920 0 0 0.2 0.2 {}
C {wirecap.sym} 0 1220 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 1190 0 0 {name=l_C1_p lab=GATE0}
C {lab_pin.sym} 0 1250 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 120 1220 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 1190 0 0 {name=l_C2_p lab=GATE1}
C {lab_pin.sym} 120 1250 0 0 {name=l_C2_m lab=VSS}
C {wirecap.sym} 240 1220 0 0 {name=C3 value=\{0.15f*wire\}}
C {lab_pin.sym} 240 1190 0 0 {name=l_C3_p lab=GATE2}
C {lab_pin.sym} 240 1250 0 0 {name=l_C3_m lab=VSS}
C {wirecap.sym} 360 1220 0 0 {name=C4 value=\{0.15f*wire\}}
C {lab_pin.sym} 360 1190 0 0 {name=l_C4_p lab=GATE3}
C {lab_pin.sym} 360 1250 0 0 {name=l_C4_m lab=VSS}
C {wirecap.sym} 480 1220 0 0 {name=C5 value=\{0.15f*wire\}}
C {lab_pin.sym} 480 1190 0 0 {name=l_C5_p lab=GATE4}
C {lab_pin.sym} 480 1250 0 0 {name=l_C5_m lab=VSS}
C {wirecap.sym} 600 1220 0 0 {name=C6 value=\{0.15f*wire\}}
C {lab_pin.sym} 600 1190 0 0 {name=l_C6_p lab=GATE5}
C {lab_pin.sym} 600 1250 0 0 {name=l_C6_m lab=VSS}
C {wirecap.sym} 720 1220 0 0 {name=C7 value=\{0.15f*wire\}}
C {lab_pin.sym} 720 1190 0 0 {name=l_C7_p lab=GATE6}
C {lab_pin.sym} 720 1250 0 0 {name=l_C7_m lab=VSS}
C {wirecap.sym} 840 1220 0 0 {name=C8 value=\{0.15f*wire\}}
C {lab_pin.sym} 840 1190 0 0 {name=l_C8_p lab=GATE7}
C {lab_pin.sym} 840 1250 0 0 {name=l_C8_m lab=VSS}
