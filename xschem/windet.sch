v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 40 0 0 {name=p2 lab=FB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=LATE}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EARLY}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VREF}
C {opin.sym} -400 200 0 0 {name=p6 lab=RE}
C {opin.sym} -400 240 0 0 {name=p7 lab=RL}
C {opin.sym} -400 280 0 0 {name=p8 lab=FE}
C {opin.sym} -400 320 0 0 {name=p9 lab=FL}
C {opin.sym} -400 360 0 0 {name=p10 lab=INWIN}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=R1}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=REF}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VREF}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VREF}
T {stages on the REF rail, each as fast as a ring stage wherever the loop has put VR} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=R1}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=REF}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=RL2}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=R1}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=VREF}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VREF}
T {late branch} 860 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=RL2}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=R1}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VSS}
C {pfet.sym} 0 160 0 0 {name=N5 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=RL3}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=RL2}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=VREF}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VREF}
C {nfet.sym} 400 160 0 0 {name=N6 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=RL3}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=RL2}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=VSS}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VSS}
C {pfet.sym} 800 160 0 0 {name=N7 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 820 130 0 0 {name=l_N7_d lab=RLX}
C {lab_pin.sym} 780 160 0 1 {name=l_N7_g lab=RL2}
C {lab_pin.sym} 820 190 0 0 {name=l_N7_s lab=VREF}
C {lab_pin.sym} 820 160 0 0 {name=l_N7_b lab=VREF}
T {load stage, its extra delay less the samplers' aperture sets the half-width} 860 120 0 0 0.2 0.2 {}
C {nfet.sym} 1200 160 0 0 {name=N8 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1220 130 0 0 {name=l_N8_d lab=RLX}
C {lab_pin.sym} 1180 160 0 1 {name=l_N8_g lab=RL2}
C {lab_pin.sym} 1220 190 0 0 {name=l_N8_s lab=VSS}
C {lab_pin.sym} 1220 160 0 0 {name=l_N8_b lab=VSS}
C {pfet.sym} 0 320 0 0 {name=N9 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 290 0 0 {name=l_N9_d lab=RE2}
C {lab_pin.sym} -20 320 0 1 {name=l_N9_g lab=R1}
C {lab_pin.sym} 20 350 0 0 {name=l_N9_s lab=VREF}
C {lab_pin.sym} 20 320 0 0 {name=l_N9_b lab=VREF}
T {early branch, as the late one without the load stage} 60 280 0 0 0.2 0.2 {}
C {nfet.sym} 400 320 0 0 {name=N10 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 290 0 0 {name=l_N10_d lab=RE2}
C {lab_pin.sym} 380 320 0 1 {name=l_N10_g lab=R1}
C {lab_pin.sym} 420 350 0 0 {name=l_N10_s lab=VSS}
C {lab_pin.sym} 420 320 0 0 {name=l_N10_b lab=VSS}
C {pfet.sym} 800 320 0 0 {name=N11 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 290 0 0 {name=l_N11_d lab=RE3}
C {lab_pin.sym} 780 320 0 1 {name=l_N11_g lab=RE2}
C {lab_pin.sym} 820 350 0 0 {name=l_N11_s lab=VREF}
C {lab_pin.sym} 820 320 0 0 {name=l_N11_b lab=VREF}
C {nfet.sym} 1200 320 0 0 {name=N12 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 290 0 0 {name=l_N12_d lab=RE3}
C {lab_pin.sym} 1180 320 0 1 {name=l_N12_g lab=RE2}
C {lab_pin.sym} 1220 350 0 0 {name=l_N12_s lab=VSS}
C {lab_pin.sym} 1220 320 0 0 {name=l_N12_b lab=VSS}
C {pfet.sym} 0 480 0 0 {name=N13 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 450 0 0 {name=l_N13_d lab=RL}
C {lab_pin.sym} -20 480 0 1 {name=l_N13_g lab=RL3}
C {lab_pin.sym} 20 510 0 0 {name=l_N13_s lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l_N13_b lab=VDD}
T {late tap to logic level, rvt holds the static current low with the input at the REF rail} 60 440 0 0 0.2 0.2 {}
C {nfet.sym} 400 480 0 0 {name=N14 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 450 0 0 {name=l_N14_d lab=RL}
C {lab_pin.sym} 380 480 0 1 {name=l_N14_g lab=RL3}
C {lab_pin.sym} 420 510 0 0 {name=l_N14_s lab=VSS}
C {lab_pin.sym} 420 480 0 0 {name=l_N14_b lab=VSS}
C {pfet.sym} 800 480 0 0 {name=N15 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 450 0 0 {name=l_N15_d lab=RE}
C {lab_pin.sym} 780 480 0 1 {name=l_N15_g lab=RE3}
C {lab_pin.sym} 820 510 0 0 {name=l_N15_s lab=VDD}
C {lab_pin.sym} 820 480 0 0 {name=l_N15_b lab=VDD}
T {early tap, as the late one} 860 440 0 0 0.2 0.2 {}
C {nfet.sym} 1200 480 0 0 {name=N16 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 450 0 0 {name=l_N16_d lab=RE}
C {lab_pin.sym} 1180 480 0 1 {name=l_N16_g lab=RE3}
C {lab_pin.sym} 1220 510 0 0 {name=l_N16_s lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l_N16_b lab=VSS}
C {pfet.sym} 0 640 0 0 {name=N17 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 610 0 0 {name=l_N17_d lab=F1}
C {lab_pin.sym} -20 640 0 1 {name=l_N17_g lab=FB}
C {lab_pin.sym} 20 670 0 0 {name=l_N17_s lab=VREF}
C {lab_pin.sym} 20 640 0 0 {name=l_N17_b lab=VREF}
T {FB chain, as the REF chain} 60 600 0 0 0.2 0.2 {}
C {nfet.sym} 400 640 0 0 {name=N18 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 610 0 0 {name=l_N18_d lab=F1}
C {lab_pin.sym} 380 640 0 1 {name=l_N18_g lab=FB}
C {lab_pin.sym} 420 670 0 0 {name=l_N18_s lab=VSS}
C {lab_pin.sym} 420 640 0 0 {name=l_N18_b lab=VSS}
C {pfet.sym} 800 640 0 0 {name=N19 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 610 0 0 {name=l_N19_d lab=FL2}
C {lab_pin.sym} 780 640 0 1 {name=l_N19_g lab=F1}
C {lab_pin.sym} 820 670 0 0 {name=l_N19_s lab=VREF}
C {lab_pin.sym} 820 640 0 0 {name=l_N19_b lab=VREF}
C {nfet.sym} 1200 640 0 0 {name=N20 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 610 0 0 {name=l_N20_d lab=FL2}
C {lab_pin.sym} 1180 640 0 1 {name=l_N20_g lab=F1}
C {lab_pin.sym} 1220 670 0 0 {name=l_N20_s lab=VSS}
C {lab_pin.sym} 1220 640 0 0 {name=l_N20_b lab=VSS}
C {pfet.sym} 0 800 0 0 {name=N21 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l_N21_d lab=FL3}
C {lab_pin.sym} -20 800 0 1 {name=l_N21_g lab=FL2}
C {lab_pin.sym} 20 830 0 0 {name=l_N21_s lab=VREF}
C {lab_pin.sym} 20 800 0 0 {name=l_N21_b lab=VREF}
C {nfet.sym} 400 800 0 0 {name=N22 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 770 0 0 {name=l_N22_d lab=FL3}
C {lab_pin.sym} 380 800 0 1 {name=l_N22_g lab=FL2}
C {lab_pin.sym} 420 830 0 0 {name=l_N22_s lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l_N22_b lab=VSS}
C {pfet.sym} 800 800 0 0 {name=N23 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 820 770 0 0 {name=l_N23_d lab=FLX}
C {lab_pin.sym} 780 800 0 1 {name=l_N23_g lab=FL2}
C {lab_pin.sym} 820 830 0 0 {name=l_N23_s lab=VREF}
C {lab_pin.sym} 820 800 0 0 {name=l_N23_b lab=VREF}
C {nfet.sym} 1200 800 0 0 {name=N24 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1220 770 0 0 {name=l_N24_d lab=FLX}
C {lab_pin.sym} 1180 800 0 1 {name=l_N24_g lab=FL2}
C {lab_pin.sym} 1220 830 0 0 {name=l_N24_s lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l_N24_b lab=VSS}
C {pfet.sym} 0 960 0 0 {name=N25 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 930 0 0 {name=l_N25_d lab=FE2}
C {lab_pin.sym} -20 960 0 1 {name=l_N25_g lab=F1}
C {lab_pin.sym} 20 990 0 0 {name=l_N25_s lab=VREF}
C {lab_pin.sym} 20 960 0 0 {name=l_N25_b lab=VREF}
C {nfet.sym} 400 960 0 0 {name=N26 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 930 0 0 {name=l_N26_d lab=FE2}
C {lab_pin.sym} 380 960 0 1 {name=l_N26_g lab=F1}
C {lab_pin.sym} 420 990 0 0 {name=l_N26_s lab=VSS}
C {lab_pin.sym} 420 960 0 0 {name=l_N26_b lab=VSS}
C {pfet.sym} 800 960 0 0 {name=N27 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 930 0 0 {name=l_N27_d lab=FE3}
C {lab_pin.sym} 780 960 0 1 {name=l_N27_g lab=FE2}
C {lab_pin.sym} 820 990 0 0 {name=l_N27_s lab=VREF}
C {lab_pin.sym} 820 960 0 0 {name=l_N27_b lab=VREF}
C {nfet.sym} 1200 960 0 0 {name=N28 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 930 0 0 {name=l_N28_d lab=FE3}
C {lab_pin.sym} 1180 960 0 1 {name=l_N28_g lab=FE2}
C {lab_pin.sym} 1220 990 0 0 {name=l_N28_s lab=VSS}
C {lab_pin.sym} 1220 960 0 0 {name=l_N28_b lab=VSS}
C {pfet.sym} 0 1120 0 0 {name=N29 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 1090 0 0 {name=l_N29_d lab=FL}
C {lab_pin.sym} -20 1120 0 1 {name=l_N29_g lab=FL3}
C {lab_pin.sym} 20 1150 0 0 {name=l_N29_s lab=VDD}
C {lab_pin.sym} 20 1120 0 0 {name=l_N29_b lab=VDD}
C {nfet.sym} 400 1120 0 0 {name=N30 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 1090 0 0 {name=l_N30_d lab=FL}
C {lab_pin.sym} 380 1120 0 1 {name=l_N30_g lab=FL3}
C {lab_pin.sym} 420 1150 0 0 {name=l_N30_s lab=VSS}
C {lab_pin.sym} 420 1120 0 0 {name=l_N30_b lab=VSS}
C {pfet.sym} 800 1120 0 0 {name=N31 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 1090 0 0 {name=l_N31_d lab=FE}
C {lab_pin.sym} 780 1120 0 1 {name=l_N31_g lab=FE3}
C {lab_pin.sym} 820 1150 0 0 {name=l_N31_s lab=VDD}
C {lab_pin.sym} 820 1120 0 0 {name=l_N31_b lab=VDD}
C {nfet.sym} 1200 1120 0 0 {name=N32 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 1090 0 0 {name=l_N32_d lab=FE}
C {lab_pin.sym} 1180 1120 0 1 {name=l_N32_g lab=FE3}
C {lab_pin.sym} 1220 1150 0 0 {name=l_N32_s lab=VSS}
C {lab_pin.sym} 1220 1120 0 0 {name=l_N32_b lab=VSS}
C {pfet.sym} 0 1280 0 0 {name=N33 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1250 0 0 {name=l_N33_d lab=REC}
C {lab_pin.sym} -20 1280 0 1 {name=l_N33_g lab=RE}
C {lab_pin.sym} 20 1310 0 0 {name=l_N33_s lab=VDD}
C {lab_pin.sym} 20 1280 0 0 {name=l_N33_b lab=VDD}
T {replica of a sampler's clock input, so that each tap carries one clock and one data load} 60 1240 0 0 0.2 0.2 {}
C {nfet.sym} 400 1280 0 0 {name=N34 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 420 1250 0 0 {name=l_N34_d lab=REC}
C {lab_pin.sym} 380 1280 0 1 {name=l_N34_g lab=RE}
C {lab_pin.sym} 420 1310 0 0 {name=l_N34_s lab=VSS}
C {lab_pin.sym} 420 1280 0 0 {name=l_N34_b lab=VSS}
C {pfet.sym} 800 1280 0 0 {name=N35 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 1250 0 0 {name=l_N35_d lab=RLD}
C {lab_pin.sym} 780 1280 0 1 {name=l_N35_g lab=RL}
C {lab_pin.sym} 820 1310 0 0 {name=l_N35_s lab=VDD}
C {lab_pin.sym} 820 1280 0 0 {name=l_N35_b lab=VDD}
T {replica of a sampler's data input} 860 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1280 0 0 {name=N36 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 1250 0 0 {name=l_N36_d lab=RLD}
C {lab_pin.sym} 1180 1280 0 1 {name=l_N36_g lab=RL}
C {lab_pin.sym} 1220 1310 0 0 {name=l_N36_s lab=VSS}
C {lab_pin.sym} 1220 1280 0 0 {name=l_N36_b lab=VSS}
C {pfet.sym} 0 1440 0 0 {name=N37 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1410 0 0 {name=l_N37_d lab=FEC}
C {lab_pin.sym} -20 1440 0 1 {name=l_N37_g lab=FE}
C {lab_pin.sym} 20 1470 0 0 {name=l_N37_s lab=VDD}
C {lab_pin.sym} 20 1440 0 0 {name=l_N37_b lab=VDD}
C {nfet.sym} 400 1440 0 0 {name=N38 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 420 1410 0 0 {name=l_N38_d lab=FEC}
C {lab_pin.sym} 380 1440 0 1 {name=l_N38_g lab=FE}
C {lab_pin.sym} 420 1470 0 0 {name=l_N38_s lab=VSS}
C {lab_pin.sym} 420 1440 0 0 {name=l_N38_b lab=VSS}
C {pfet.sym} 800 1440 0 0 {name=N39 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 1410 0 0 {name=l_N39_d lab=FLD}
C {lab_pin.sym} 780 1440 0 1 {name=l_N39_g lab=FL}
C {lab_pin.sym} 820 1470 0 0 {name=l_N39_s lab=VDD}
C {lab_pin.sym} 820 1440 0 0 {name=l_N39_b lab=VDD}
C {nfet.sym} 1200 1440 0 0 {name=N40 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 1410 0 0 {name=l_N40_d lab=FLD}
C {lab_pin.sym} 1180 1440 0 1 {name=l_N40_g lab=FL}
C {lab_pin.sym} 1220 1470 0 0 {name=l_N40_s lab=VSS}
C {lab_pin.sym} 1220 1440 0 0 {name=l_N40_b lab=VSS}
C {pfet.sym} 0 1600 0 0 {name=N41 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1570 0 0 {name=l_N41_d lab=OA}
C {lab_pin.sym} -20 1600 0 1 {name=l_N41_g lab=LATE}
C {lab_pin.sym} 20 1630 0 0 {name=l_N41_s lab=VDD}
C {lab_pin.sym} 20 1600 0 0 {name=l_N41_b lab=VDD}
T {high unless a sampler saw an edge after the window} 60 1560 0 0 0.2 0.2 {}
C {pfet.sym} 400 1600 0 0 {name=N42 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 1570 0 0 {name=l_N42_d lab=WIN}
C {lab_pin.sym} 380 1600 0 1 {name=l_N42_g lab=EARLY}
C {lab_pin.sym} 420 1630 0 0 {name=l_N42_s lab=OA}
C {lab_pin.sym} 420 1600 0 0 {name=l_N42_b lab=VDD}
C {nfet.sym} 800 1600 0 0 {name=N43 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 1570 0 0 {name=l_N43_d lab=WIN}
C {lab_pin.sym} 780 1600 0 1 {name=l_N43_g lab=LATE}
C {lab_pin.sym} 820 1630 0 0 {name=l_N43_s lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=l_N43_b lab=VSS}
C {nfet.sym} 1200 1600 0 0 {name=N44 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 1570 0 0 {name=l_N44_d lab=WIN}
C {lab_pin.sym} 1180 1600 0 1 {name=l_N44_g lab=EARLY}
C {lab_pin.sym} 1220 1630 0 0 {name=l_N44_s lab=VSS}
C {lab_pin.sym} 1220 1600 0 0 {name=l_N44_b lab=VSS}
C {pfet.sym} 0 1760 0 0 {name=N45 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1730 0 0 {name=l_N45_d lab=WINB}
C {lab_pin.sym} -20 1760 0 1 {name=l_N45_g lab=WIN}
C {lab_pin.sym} 20 1790 0 0 {name=l_N45_s lab=VDD}
C {lab_pin.sym} 20 1760 0 0 {name=l_N45_b lab=VDD}
T {two inverters after the NOR, because a marginal sample leaves its output between the rails for a few hundred ps} 60 1720 0 0 0.2 0.2 {}
C {nfet.sym} 400 1760 0 0 {name=N46 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 1730 0 0 {name=l_N46_d lab=WINB}
C {lab_pin.sym} 380 1760 0 1 {name=l_N46_g lab=WIN}
C {lab_pin.sym} 420 1790 0 0 {name=l_N46_s lab=VSS}
C {lab_pin.sym} 420 1760 0 0 {name=l_N46_b lab=VSS}
C {pfet.sym} 800 1760 0 0 {name=N47 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 1730 0 0 {name=l_N47_d lab=INWIN}
C {lab_pin.sym} 780 1760 0 1 {name=l_N47_g lab=WINB}
C {lab_pin.sym} 820 1790 0 0 {name=l_N47_s lab=VDD}
C {lab_pin.sym} 820 1760 0 0 {name=l_N47_b lab=VDD}
T {output for 2 fF and a logic input} 860 1720 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1760 0 0 {name=N48 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 1730 0 0 {name=l_N48_d lab=INWIN}
C {lab_pin.sym} 1180 1760 0 1 {name=l_N48_g lab=WINB}
C {lab_pin.sym} 1220 1790 0 0 {name=l_N48_s lab=VSS}
C {lab_pin.sym} 1220 1760 0 0 {name=l_N48_b lab=VSS}
C {wirecap.sym} 0 2020 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 1990 0 0 {name=l_C1_p lab=R1}
C {lab_pin.sym} 0 2050 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 120 2020 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 1990 0 0 {name=l_C2_p lab=RL2}
C {lab_pin.sym} 120 2050 0 0 {name=l_C2_m lab=VSS}
C {wirecap.sym} 240 2020 0 0 {name=C3 value=\{0.15f*wire\}}
C {lab_pin.sym} 240 1990 0 0 {name=l_C3_p lab=RL3}
C {lab_pin.sym} 240 2050 0 0 {name=l_C3_m lab=VSS}
C {wirecap.sym} 360 2020 0 0 {name=C4 value=\{0.15f*wire\}}
C {lab_pin.sym} 360 1990 0 0 {name=l_C4_p lab=RLX}
C {lab_pin.sym} 360 2050 0 0 {name=l_C4_m lab=VSS}
C {wirecap.sym} 480 2020 0 0 {name=C5 value=\{0.15f*wire\}}
C {lab_pin.sym} 480 1990 0 0 {name=l_C5_p lab=RE2}
C {lab_pin.sym} 480 2050 0 0 {name=l_C5_m lab=VSS}
C {wirecap.sym} 600 2020 0 0 {name=C6 value=\{0.15f*wire\}}
C {lab_pin.sym} 600 1990 0 0 {name=l_C6_p lab=RE3}
C {lab_pin.sym} 600 2050 0 0 {name=l_C6_m lab=VSS}
C {wirecap.sym} 720 2020 0 0 {name=C7 value=\{0.15f*wire\}}
C {lab_pin.sym} 720 1990 0 0 {name=l_C7_p lab=F1}
C {lab_pin.sym} 720 2050 0 0 {name=l_C7_m lab=VSS}
C {wirecap.sym} 840 2020 0 0 {name=C8 value=\{0.15f*wire\}}
C {lab_pin.sym} 840 1990 0 0 {name=l_C8_p lab=FL2}
C {lab_pin.sym} 840 2050 0 0 {name=l_C8_m lab=VSS}
C {wirecap.sym} 960 2020 0 0 {name=C9 value=\{0.15f*wire\}}
C {lab_pin.sym} 960 1990 0 0 {name=l_C9_p lab=FL3}
C {lab_pin.sym} 960 2050 0 0 {name=l_C9_m lab=VSS}
C {wirecap.sym} 1080 2020 0 0 {name=C10 value=\{0.15f*wire\}}
C {lab_pin.sym} 1080 1990 0 0 {name=l_C10_p lab=FLX}
C {lab_pin.sym} 1080 2050 0 0 {name=l_C10_m lab=VSS}
C {wirecap.sym} 1200 2020 0 0 {name=C11 value=\{0.15f*wire\}}
C {lab_pin.sym} 1200 1990 0 0 {name=l_C11_p lab=FE2}
C {lab_pin.sym} 1200 2050 0 0 {name=l_C11_m lab=VSS}
C {wirecap.sym} 1320 2020 0 0 {name=C12 value=\{0.15f*wire\}}
C {lab_pin.sym} 1320 1990 0 0 {name=l_C12_p lab=FE3}
C {lab_pin.sym} 1320 2050 0 0 {name=l_C12_m lab=VSS}
C {wirecap.sym} 1440 2020 0 0 {name=C13 value=\{0.15f*wire\}}
C {lab_pin.sym} 1440 1990 0 0 {name=l_C13_p lab=REC}
C {lab_pin.sym} 1440 2050 0 0 {name=l_C13_m lab=VSS}
C {wirecap.sym} 1560 2020 0 0 {name=C14 value=\{0.15f*wire\}}
C {lab_pin.sym} 1560 1990 0 0 {name=l_C14_p lab=RLD}
C {lab_pin.sym} 1560 2050 0 0 {name=l_C14_m lab=VSS}
C {wirecap.sym} 1680 2020 0 0 {name=C15 value=\{0.15f*wire\}}
C {lab_pin.sym} 1680 1990 0 0 {name=l_C15_p lab=FEC}
C {lab_pin.sym} 1680 2050 0 0 {name=l_C15_m lab=VSS}
C {wirecap.sym} 1800 2020 0 0 {name=C16 value=\{0.15f*wire\}}
C {lab_pin.sym} 1800 1990 0 0 {name=l_C16_p lab=FLD}
C {lab_pin.sym} 1800 2050 0 0 {name=l_C16_m lab=VSS}
C {wirecap.sym} 1920 2020 0 0 {name=C17 value=\{0.15f*wire\}}
C {lab_pin.sym} 1920 1990 0 0 {name=l_C17_p lab=OA}
C {lab_pin.sym} 1920 2050 0 0 {name=l_C17_m lab=VSS}
C {wirecap.sym} 2040 2020 0 0 {name=C18 value=\{0.15f*wire\}}
C {lab_pin.sym} 2040 1990 0 0 {name=l_C18_p lab=WIN}
C {lab_pin.sym} 2040 2050 0 0 {name=l_C18_m lab=VSS}
C {wirecap.sym} 2160 2020 0 0 {name=C19 value=\{0.15f*wire\}}
C {lab_pin.sym} 2160 1990 0 0 {name=l_C19_p lab=WINB}
C {lab_pin.sym} 2160 2050 0 0 {name=l_C19_m lab=VSS}
T {INWIN is asserted when each input's edge reaches its early tap before the other's late tap} 0 2140 0 0 0.3 0.3 {}
