v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=UP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=UPB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=DN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=DNB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=CP_EN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VC_PRE}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VMID}
C {ipin.sym} -400 280 0 0 {name=p8 lab=IBP}
C {ipin.sym} -400 320 0 0 {name=p9 lab=IBN}
C {ipin.sym} -400 360 0 0 {name=p13 lab=REPL_EN}
C {iopin.sym} -400 400 0 0 {name=p10 lab=VCTRL}
C {opin.sym} -400 440 0 0 {name=p14 lab=REPL_ENB}
C {iopin.sym} -400 480 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p12 lab=VSS}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=5 l=60n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=NSOURCE}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=IBN}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VSS}
T {5 uA sink, half a copy of the bias reference diode} 60 -40 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N2 model=pmos_lvt nfin=3 l=60n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=PSOURCE}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=IBP}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VDD}
T {3 uA of the 5 uA source} 460 -40 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=4 l=60n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=PSOURCE}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=TRIM}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VDD}
T {trim, 2 uA nominal, set by the dump loop} 860 -40 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=N4 model=pmos_lvt nfin=2 l=60n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=TRIM}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=TRIM}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VDD}
T {trim diode, 1:2 to N3} 1260 -40 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=N5 model=pmos_lvt nfin=2 l=60n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=BALANCE}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=BALANCE}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VDD}
T {matches N4 so the pair sees equal drains} 60 120 0 0 0.2 0.2 {}
C {nfet.sym} 400 160 0 0 {name=N6 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=TRIM}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=VCTRL}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=TAIL}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VSS}
T {slvt for VCTRL down to 0.2 V} 460 120 0 0 0.2 0.2 {}
C {nfet.sym} 800 160 0 0 {name=N7 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 820 130 0 0 {name=l_N7_d lab=BALANCE}
C {lab_pin.sym} 780 160 0 1 {name=l_N7_g lab=DUMP}
C {lab_pin.sym} 820 190 0 0 {name=l_N7_s lab=TAIL}
C {lab_pin.sym} 820 160 0 0 {name=l_N7_b lab=VSS}
T {matches N6} 860 120 0 0 0.2 0.2 {}
C {nfet.sym} 1200 160 0 0 {name=N8 model=nmos_lvt nfin=2 l=60n}
C {lab_pin.sym} 1220 130 0 0 {name=l_N8_d lab=TAIL}
C {lab_pin.sym} 1180 160 0 1 {name=l_N8_g lab=IBN}
C {lab_pin.sym} 1220 190 0 0 {name=l_N8_s lab=VSS}
C {lab_pin.sym} 1220 160 0 0 {name=l_N8_b lab=VSS}
T {2 uA tail} 1260 120 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=N9 model=pmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 20 290 0 0 {name=l_N9_d lab=PSOURCE}
C {lab_pin.sym} -20 320 0 1 {name=l_N9_g lab=ENB}
C {lab_pin.sym} 20 350 0 0 {name=l_N9_s lab=PMIDDLE}
C {lab_pin.sym} 20 320 0 0 {name=l_N9_b lab=VDD}
T {enable, static gate, so wide for headroom with the gear's 125 uA} 60 280 0 0 0.2 0.2 {}
C {pfet.sym} 400 320 0 0 {name=N10 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 420 290 0 0 {name=l_N10_d lab=PMIDDLE}
C {lab_pin.sym} 380 320 0 1 {name=l_N10_g lab=UPB}
C {lab_pin.sym} 420 350 0 0 {name=l_N10_s lab=VCTRL}
C {lab_pin.sym} 420 320 0 0 {name=l_N10_b lab=VDD}
T {up to VCTRL, 24 fins as a compromise between the gear's drop and the load on UPB} 460 280 0 0 0.2 0.2 {}
C {pfet.sym} 800 320 0 0 {name=N11 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 820 290 0 0 {name=l_N11_d lab=PSOURCE}
C {lab_pin.sym} 780 320 0 1 {name=l_N11_g lab=UP}
C {lab_pin.sym} 820 350 0 0 {name=l_N11_s lab=DUMP}
C {lab_pin.sym} 820 320 0 0 {name=l_N11_b lab=VDD}
T {up to dump, matches N10} 860 280 0 0 0.2 0.2 {}
C {pfet.sym} 1200 320 0 0 {name=N12 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 290 0 0 {name=l_N12_d lab=PSOURCE}
C {lab_pin.sym} 1180 320 0 1 {name=l_N12_g lab=CP_EN}
C {lab_pin.sym} 1220 350 0 0 {name=l_N12_s lab=DUMP}
C {lab_pin.sym} 1220 320 0 0 {name=l_N12_b lab=VDD}
T {dump while disabled} 1260 280 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=N13 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 20 450 0 0 {name=l_N13_d lab=NMIDDLE}
C {lab_pin.sym} -20 480 0 1 {name=l_N13_g lab=CP_EN}
C {lab_pin.sym} 20 510 0 0 {name=l_N13_s lab=NSOURCE}
C {lab_pin.sym} 20 480 0 0 {name=l_N13_b lab=VSS}
T {enable, static gate, so wide for headroom with the gear's 125 uA} 60 440 0 0 0.2 0.2 {}
C {nfet.sym} 400 480 0 0 {name=N14 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 420 450 0 0 {name=l_N14_d lab=VCTRL}
C {lab_pin.sym} 380 480 0 1 {name=l_N14_g lab=DN}
C {lab_pin.sym} 420 510 0 0 {name=l_N14_s lab=NMIDDLE}
C {lab_pin.sym} 420 480 0 0 {name=l_N14_b lab=VSS}
T {down from VCTRL} 460 440 0 0 0.2 0.2 {}
C {nfet.sym} 800 480 0 0 {name=N15 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 820 450 0 0 {name=l_N15_d lab=DUMP}
C {lab_pin.sym} 780 480 0 1 {name=l_N15_g lab=DNB}
C {lab_pin.sym} 820 510 0 0 {name=l_N15_s lab=NSOURCE}
C {lab_pin.sym} 820 480 0 0 {name=l_N15_b lab=VSS}
T {down from dump, matches N14} 860 440 0 0 0.2 0.2 {}
C {nfet.sym} 1200 480 0 0 {name=N16 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 450 0 0 {name=l_N16_d lab=DUMP}
C {lab_pin.sym} 1180 480 0 1 {name=l_N16_g lab=ENB}
C {lab_pin.sym} 1220 510 0 0 {name=l_N16_s lab=NSOURCE}
C {lab_pin.sym} 1220 480 0 0 {name=l_N16_b lab=VSS}
T {dump while disabled} 1260 440 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=N17 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 610 0 0 {name=l_N17_d lab=ENB}
C {lab_pin.sym} -20 640 0 1 {name=l_N17_g lab=CP_EN}
C {lab_pin.sym} 20 670 0 0 {name=l_N17_s lab=VDD}
C {lab_pin.sym} 20 640 0 0 {name=l_N17_b lab=VDD}
T {enable inverter} 60 600 0 0 0.2 0.2 {}
C {nfet.sym} 400 640 0 0 {name=N18 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 610 0 0 {name=l_N18_d lab=ENB}
C {lab_pin.sym} 380 640 0 1 {name=l_N18_g lab=CP_EN}
C {lab_pin.sym} 420 670 0 0 {name=l_N18_s lab=VSS}
C {lab_pin.sym} 420 640 0 0 {name=l_N18_b lab=VSS}
T {enable inverter} 460 600 0 0 0.2 0.2 {}
C {nfet.sym} 800 640 0 0 {name=N19 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 820 610 0 0 {name=l_N19_d lab=VCTRL}
C {lab_pin.sym} 780 640 0 1 {name=l_N19_g lab=VC_PRE}
C {lab_pin.sym} 820 670 0 0 {name=l_N19_s lab=VMID}
C {lab_pin.sym} 820 640 0 0 {name=l_N19_b lab=VSS}
T {precharge to VMID, wide because VC_PRE leaves it 0.3 V of drive} 860 600 0 0 0.2 0.2 {}
C {wirecap.sym} 0 900 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 870 0 0 {name=l_C1_p lab=NSOURCE}
C {lab_pin.sym} 0 930 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 120 900 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 870 0 0 {name=l_C2_p lab=PSOURCE}
C {lab_pin.sym} 120 930 0 0 {name=l_C2_m lab=VSS}
C {wirecap.sym} 240 900 0 0 {name=C3 value=\{0.15f*wire\}}
C {lab_pin.sym} 240 870 0 0 {name=l_C3_p lab=TRIM}
C {lab_pin.sym} 240 930 0 0 {name=l_C3_m lab=VSS}
C {wirecap.sym} 360 900 0 0 {name=C4 value=\{0.15f*wire\}}
C {lab_pin.sym} 360 870 0 0 {name=l_C4_p lab=BALANCE}
C {lab_pin.sym} 360 930 0 0 {name=l_C4_m lab=VSS}
C {wirecap.sym} 480 900 0 0 {name=C5 value=\{0.15f*wire\}}
C {lab_pin.sym} 480 870 0 0 {name=l_C5_p lab=TAIL}
C {lab_pin.sym} 480 930 0 0 {name=l_C5_m lab=VSS}
C {wirecap.sym} 600 900 0 0 {name=C6 value=\{0.15f*wire\}}
C {lab_pin.sym} 600 870 0 0 {name=l_C6_p lab=PMIDDLE}
C {lab_pin.sym} 600 930 0 0 {name=l_C6_m lab=VSS}
C {wirecap.sym} 720 900 0 0 {name=C7 value=\{0.15f*wire\}}
C {lab_pin.sym} 720 870 0 0 {name=l_C7_p lab=NMIDDLE}
C {lab_pin.sym} 720 930 0 0 {name=l_C7_m lab=VSS}
C {wirecap.sym} 840 900 0 0 {name=C8 value=\{0.15f*wire\}}
C {lab_pin.sym} 840 870 0 0 {name=l_C8_p lab=DUMP}
C {lab_pin.sym} 840 930 0 0 {name=l_C8_m lab=VSS}
C {wirecap.sym} 0 1020 0 0 {name=C9 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 990 0 0 {name=l_C9_p lab=ENB}
C {lab_pin.sym} 0 1050 0 0 {name=l_C9_m lab=VSS}
C {nfet.sym} 0 800 0 0 {name=N20 model=nmos_lvt nfin=120 l=60n}
C {lab_pin.sym} 20 770 0 0 {name=l_N20_d lab=NGEAR}
C {lab_pin.sym} -20 800 0 1 {name=l_N20_g lab=IBN}
C {lab_pin.sym} 20 830 0 0 {name=l_N20_s lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l_N20_b lab=VSS}
T {gear sink, 24 times N1} 60 760 0 0 0.2 0.2 {}
C {nfet.sym} 400 800 0 0 {name=N21 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 420 770 0 0 {name=l_N21_d lab=NSOURCE}
C {lab_pin.sym} 380 800 0 1 {name=l_N21_g lab=REPL_EN}
C {lab_pin.sym} 420 830 0 0 {name=l_N21_s lab=NGEAR}
C {lab_pin.sym} 420 800 0 0 {name=l_N21_b lab=VSS}
T {gear switch} 460 760 0 0 0.2 0.2 {}
C {pfet.sym} 800 800 0 0 {name=N22 model=pmos_lvt nfin=72 l=60n}
C {lab_pin.sym} 820 770 0 0 {name=l_N22_d lab=PGEAR}
C {lab_pin.sym} 780 800 0 1 {name=l_N22_g lab=IBP}
C {lab_pin.sym} 820 830 0 0 {name=l_N22_s lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l_N22_b lab=VDD}
T {gear source, 24 times N2} 860 760 0 0 0.2 0.2 {}
C {pfet.sym} 1200 800 0 0 {name=N23 model=pmos_lvt nfin=96 l=60n}
C {lab_pin.sym} 1220 770 0 0 {name=l_N23_d lab=PGEAR}
C {lab_pin.sym} 1180 800 0 1 {name=l_N23_g lab=TRIM}
C {lab_pin.sym} 1220 830 0 0 {name=l_N23_s lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l_N23_b lab=VDD}
T {gear trim, 24 times N3, so the trim keeps its share of the current} 1260 760 0 0 0.2 0.2 {}
C {pfet.sym} 1600 800 0 0 {name=N24 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1620 770 0 0 {name=l_N24_d lab=PSOURCE}
C {lab_pin.sym} 1580 800 0 1 {name=l_N24_g lab=REPL_ENB}
C {lab_pin.sym} 1620 830 0 0 {name=l_N24_s lab=PGEAR}
C {lab_pin.sym} 1620 800 0 0 {name=l_N24_b lab=VDD}
T {gear switch} 1660 760 0 0 0.2 0.2 {}
C {pfet.sym} 1600 640 0 0 {name=N25 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1620 610 0 0 {name=l_N25_d lab=REPL_ENB}
C {lab_pin.sym} 1580 640 0 1 {name=l_N25_g lab=REPL_EN}
C {lab_pin.sym} 1620 670 0 0 {name=l_N25_s lab=VDD}
C {lab_pin.sym} 1620 640 0 0 {name=l_N25_b lab=VDD}
T {gear inverter, also drives the filter's switch} 1660 600 0 0 0.2 0.2 {}
C {nfet.sym} 2000 640 0 0 {name=N26 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 610 0 0 {name=l_N26_d lab=REPL_ENB}
C {lab_pin.sym} 1980 640 0 1 {name=l_N26_g lab=REPL_EN}
C {lab_pin.sym} 2020 670 0 0 {name=l_N26_s lab=VSS}
C {lab_pin.sym} 2020 640 0 0 {name=l_N26_b lab=VSS}
T {gear inverter} 2060 600 0 0 0.2 0.2 {}
C {wirecap.sym} 120 1020 0 0 {name=C11 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 990 0 0 {name=l_C11_p lab=NGEAR}
C {lab_pin.sym} 120 1050 0 0 {name=l_C11_m lab=VSS}
C {wirecap.sym} 240 1020 0 0 {name=C12 value=\{0.15f*wire\}}
C {lab_pin.sym} 240 990 0 0 {name=l_C12_p lab=PGEAR}
C {lab_pin.sym} 240 1050 0 0 {name=l_C12_m lab=VSS}
C {capa.sym} 0 1220 0 0 {name=C10 value=\{1p*cspread\} m=1}
C {lab_pin.sym} 0 1190 0 0 {name=l_C10_p lab=DUMP}
C {lab_pin.sym} 0 1250 0 0 {name=l_C10_m lab=VSS}
T {holds the dump node through pump pulses, and sets the trim loop's pole below the TRIM node's when the gear multiplies the trim gain by 25} 20 1260 0 0 0.2 0.2 {}
