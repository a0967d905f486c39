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
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=6 l=60n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=NSOURCE}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=IBN}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=NFOOT}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VSS}
T {6 uA sink, 1 uA a fin as in the bias reference diode} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N13 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N13_d lab=NFOOT}
C {lab_pin.sym} 380 0 0 1 {name=l_N13_g lab=CP_EN}
C {lab_pin.sym} 420 30 0 0 {name=l_N13_s lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_N13_b lab=VSS}
T {enable at the sink's source, so it takes no headroom from VCTRL} 460 -40 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N20 model=nmos_lvt nfin=135 l=60n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N20_d lab=NGEAR}
C {lab_pin.sym} 780 0 0 1 {name=l_N20_g lab=IBN}
C {lab_pin.sym} 820 30 0 0 {name=l_N20_s lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l_N20_b lab=VSS}
T {gear sink, 135 fins for a gear of about 23.5 with the drops at 0.665 V} 860 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N21 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N21_d lab=NSOURCE}
C {lab_pin.sym} 1180 0 0 1 {name=l_N21_g lab=REPL_EN}
C {lab_pin.sym} 1220 30 0 0 {name=l_N21_s lab=NGEAR}
C {lab_pin.sym} 1220 0 0 0 {name=l_N21_b lab=VSS}
T {gear switch} 1260 -40 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=N2 model=pmos_lvt nfin=4 l=60n}
C {lab_pin.sym} 20 130 0 0 {name=l_N2_d lab=PSOURCE}
C {lab_pin.sym} -20 160 0 1 {name=l_N2_g lab=IBP}
C {lab_pin.sym} 20 190 0 0 {name=l_N2_s lab=PHEAD}
C {lab_pin.sym} 20 160 0 0 {name=l_N2_b lab=VDD}
T {4 uA of the 6 uA source} 60 120 0 0 0.2 0.2 {}
C {pfet.sym} 400 160 0 0 {name=N3 model=pmos_lvt nfin=4 l=60n}
C {lab_pin.sym} 420 130 0 0 {name=l_N3_d lab=PSOURCE}
C {lab_pin.sym} 380 160 0 1 {name=l_N3_g lab=TRIM}
C {lab_pin.sym} 420 190 0 0 {name=l_N3_s lab=PHEAD}
C {lab_pin.sym} 420 160 0 0 {name=l_N3_b lab=VDD}
T {trim, 2 uA nominal, set by the replica loop} 460 120 0 0 0.2 0.2 {}
C {pfet.sym} 800 160 0 0 {name=N9 model=pmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 820 130 0 0 {name=l_N9_d lab=PHEAD}
C {lab_pin.sym} 780 160 0 1 {name=l_N9_g lab=ENB}
C {lab_pin.sym} 820 190 0 0 {name=l_N9_s lab=VDD}
C {lab_pin.sym} 820 160 0 0 {name=l_N9_b lab=VDD}
T {enable at the source's source} 860 120 0 0 0.2 0.2 {}
C {pfet.sym} 1200 160 0 0 {name=N22 model=pmos_lvt nfin=87 l=60n}
C {lab_pin.sym} 1220 130 0 0 {name=l_N22_d lab=PGEAR}
C {lab_pin.sym} 1180 160 0 1 {name=l_N22_g lab=IBP}
C {lab_pin.sym} 1220 190 0 0 {name=l_N22_s lab=VDD}
C {lab_pin.sym} 1220 160 0 0 {name=l_N22_b lab=VDD}
T {gear source, 135 uA less the gear trim's 48 uA} 1260 120 0 0 0.2 0.2 {}
C {pfet.sym} 1600 160 0 0 {name=N23 model=pmos_lvt nfin=96 l=60n}
C {lab_pin.sym} 1620 130 0 0 {name=l_N23_d lab=PGEAR}
C {lab_pin.sym} 1580 160 0 1 {name=l_N23_g lab=TRIM}
C {lab_pin.sym} 1620 190 0 0 {name=l_N23_s lab=VDD}
C {lab_pin.sym} 1620 160 0 0 {name=l_N23_b lab=VDD}
T {gear trim, 24 times N3, so the trim keeps its share of the current} 1660 120 0 0 0.2 0.2 {}
C {pfet.sym} 2000 160 0 0 {name=N24 model=pmos_lvt nfin=96 l=20n}
C {lab_pin.sym} 2020 130 0 0 {name=l_N24_d lab=PSOURCE}
C {lab_pin.sym} 1980 160 0 1 {name=l_N24_g lab=REPL_ENB}
C {lab_pin.sym} 2020 190 0 0 {name=l_N24_s lab=PGEAR}
C {lab_pin.sym} 2020 160 0 0 {name=l_N24_b lab=VDD}
T {gear switch} 2060 120 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=N10 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 20 290 0 0 {name=l_N10_d lab=VCTRL}
C {lab_pin.sym} -20 320 0 1 {name=l_N10_g lab=UPB}
C {lab_pin.sym} 20 350 0 0 {name=l_N10_s lab=PSOURCE}
C {lab_pin.sym} 20 320 0 0 {name=l_N10_b lab=VDD}
T {up to VCTRL, 48 fins for the gear's headroom at 0.665 V; wider or narrower moves the charge zero between the gears} 60 280 0 0 0.2 0.2 {}
C {pfet.sym} 400 320 0 0 {name=N11 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 420 290 0 0 {name=l_N11_d lab=DUMP}
C {lab_pin.sym} 380 320 0 1 {name=l_N11_g lab=UP}
C {lab_pin.sym} 420 350 0 0 {name=l_N11_s lab=PSOURCE}
C {lab_pin.sym} 420 320 0 0 {name=l_N11_b lab=VDD}
T {up to dump, matches N10} 460 280 0 0 0.2 0.2 {}
C {nfet.sym} 800 320 0 0 {name=N14 model=nmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 820 290 0 0 {name=l_N14_d lab=VCTRL}
C {lab_pin.sym} 780 320 0 1 {name=l_N14_g lab=DN}
C {lab_pin.sym} 820 350 0 0 {name=l_N14_s lab=NSOURCE}
C {lab_pin.sym} 820 320 0 0 {name=l_N14_b lab=VSS}
T {down from VCTRL} 860 280 0 0 0.2 0.2 {}
C {nfet.sym} 1200 320 0 0 {name=N15 model=nmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 1220 290 0 0 {name=l_N15_d lab=DUMP}
C {lab_pin.sym} 1180 320 0 1 {name=l_N15_g lab=DNB}
C {lab_pin.sym} 1220 350 0 0 {name=l_N15_s lab=NSOURCE}
C {lab_pin.sym} 1220 320 0 0 {name=l_N15_b lab=VSS}
T {down from dump, matches N14} 1260 280 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=N31 model=nmos_lvt nfin=6 l=60n}
C {lab_pin.sym} 20 450 0 0 {name=l_N31_d lab=RNSOURCE}
C {lab_pin.sym} -20 480 0 1 {name=l_N31_g lab=IBN}
C {lab_pin.sym} 20 510 0 0 {name=l_N31_s lab=RNFOOT}
C {lab_pin.sym} 20 480 0 0 {name=l_N31_b lab=VSS}
T {copy of N1; the replica is the output branch with its switches held on, and the trim amplifier holds its node at VCTRL} 60 440 0 0 0.2 0.2 {}
C {nfet.sym} 400 480 0 0 {name=N32 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 420 450 0 0 {name=l_N32_d lab=RNFOOT}
C {lab_pin.sym} 380 480 0 1 {name=l_N32_g lab=VDD}
C {lab_pin.sym} 420 510 0 0 {name=l_N32_s lab=VSS}
C {lab_pin.sym} 420 480 0 0 {name=l_N32_b lab=VSS}
T {copy of N13, held on} 460 440 0 0 0.2 0.2 {}
C {nfet.sym} 800 480 0 0 {name=N33 model=nmos_lvt nfin=135 l=60n}
C {lab_pin.sym} 820 450 0 0 {name=l_N33_d lab=RNGEAR}
C {lab_pin.sym} 780 480 0 1 {name=l_N33_g lab=IBN}
C {lab_pin.sym} 820 510 0 0 {name=l_N33_s lab=VSS}
C {lab_pin.sym} 820 480 0 0 {name=l_N33_b lab=VSS}
T {copy of N20} 860 440 0 0 0.2 0.2 {}
C {nfet.sym} 1200 480 0 0 {name=N34 model=nmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 1220 450 0 0 {name=l_N34_d lab=RNSOURCE}
C {lab_pin.sym} 1180 480 0 1 {name=l_N34_g lab=REPL_EN}
C {lab_pin.sym} 1220 510 0 0 {name=l_N34_s lab=RNGEAR}
C {lab_pin.sym} 1220 480 0 0 {name=l_N34_b lab=VSS}
T {copy of N21} 1260 440 0 0 0.2 0.2 {}
C {pfet.sym} 1600 480 0 0 {name=N35 model=pmos_lvt nfin=4 l=60n}
C {lab_pin.sym} 1620 450 0 0 {name=l_N35_d lab=RPSOURCE}
C {lab_pin.sym} 1580 480 0 1 {name=l_N35_g lab=IBP}
C {lab_pin.sym} 1620 510 0 0 {name=l_N35_s lab=RPHEAD}
C {lab_pin.sym} 1620 480 0 0 {name=l_N35_b lab=VDD}
T {copy of N2} 1660 440 0 0 0.2 0.2 {}
C {pfet.sym} 2000 480 0 0 {name=N36 model=pmos_lvt nfin=4 l=60n}
C {lab_pin.sym} 2020 450 0 0 {name=l_N36_d lab=RPSOURCE}
C {lab_pin.sym} 1980 480 0 1 {name=l_N36_g lab=TRIM}
C {lab_pin.sym} 2020 510 0 0 {name=l_N36_s lab=RPHEAD}
C {lab_pin.sym} 2020 480 0 0 {name=l_N36_b lab=VDD}
T {copy of N3} 2060 440 0 0 0.2 0.2 {}
C {pfet.sym} 2400 480 0 0 {name=N37 model=pmos_lvt nfin=64 l=20n}
C {lab_pin.sym} 2420 450 0 0 {name=l_N37_d lab=RPHEAD}
C {lab_pin.sym} 2380 480 0 1 {name=l_N37_g lab=VSS}
C {lab_pin.sym} 2420 510 0 0 {name=l_N37_s lab=VDD}
C {lab_pin.sym} 2420 480 0 0 {name=l_N37_b lab=VDD}
T {copy of N9, held on} 2460 440 0 0 0.2 0.2 {}
C {pfet.sym} 2800 480 0 0 {name=N38 model=pmos_lvt nfin=87 l=60n}
C {lab_pin.sym} 2820 450 0 0 {name=l_N38_d lab=RPGEAR}
C {lab_pin.sym} 2780 480 0 1 {name=l_N38_g lab=IBP}
C {lab_pin.sym} 2820 510 0 0 {name=l_N38_s lab=VDD}
C {lab_pin.sym} 2820 480 0 0 {name=l_N38_b lab=VDD}
T {copy of N22} 2860 440 0 0 0.2 0.2 {}
C {pfet.sym} 3200 480 0 0 {name=N39 model=pmos_lvt nfin=96 l=60n}
C {lab_pin.sym} 3220 450 0 0 {name=l_N39_d lab=RPGEAR}
C {lab_pin.sym} 3180 480 0 1 {name=l_N39_g lab=TRIM}
C {lab_pin.sym} 3220 510 0 0 {name=l_N39_s lab=VDD}
C {lab_pin.sym} 3220 480 0 0 {name=l_N39_b lab=VDD}
T {copy of N23} 3260 440 0 0 0.2 0.2 {}
C {pfet.sym} 3600 480 0 0 {name=N40 model=pmos_lvt nfin=96 l=20n}
C {lab_pin.sym} 3620 450 0 0 {name=l_N40_d lab=RPSOURCE}
C {lab_pin.sym} 3580 480 0 1 {name=l_N40_g lab=REPL_ENB}
C {lab_pin.sym} 3620 510 0 0 {name=l_N40_s lab=RPGEAR}
C {lab_pin.sym} 3620 480 0 0 {name=l_N40_b lab=VDD}
T {copy of N24} 3660 440 0 0 0.2 0.2 {}
C {pfet.sym} 4000 480 0 0 {name=N41 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 4020 450 0 0 {name=l_N41_d lab=REPLICA}
C {lab_pin.sym} 3980 480 0 1 {name=l_N41_g lab=VSS}
C {lab_pin.sym} 4020 510 0 0 {name=l_N41_s lab=RPSOURCE}
C {lab_pin.sym} 4020 480 0 0 {name=l_N41_b lab=VDD}
T {copy of N10, held on} 4060 440 0 0 0.2 0.2 {}
C {nfet.sym} 4400 480 0 0 {name=N42 model=nmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 4420 450 0 0 {name=l_N42_d lab=REPLICA}
C {lab_pin.sym} 4380 480 0 1 {name=l_N42_g lab=VDD}
C {lab_pin.sym} 4420 510 0 0 {name=l_N42_s lab=RNSOURCE}
C {lab_pin.sym} 4420 480 0 0 {name=l_N42_b lab=VSS}
T {copy of N14, held on} 4460 440 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=N4 model=pmos_lvt nfin=2 l=60n}
C {lab_pin.sym} 20 610 0 0 {name=l_N4_d lab=TRIM}
C {lab_pin.sym} -20 640 0 1 {name=l_N4_g lab=TRIM}
C {lab_pin.sym} 20 670 0 0 {name=l_N4_s lab=VDD}
C {lab_pin.sym} 20 640 0 0 {name=l_N4_b lab=VDD}
T {trim diode, 1:2 to N3} 60 600 0 0 0.2 0.2 {}
C {pfet.sym} 400 640 0 0 {name=N5 model=pmos_lvt nfin=2 l=60n}
C {lab_pin.sym} 420 610 0 0 {name=l_N5_d lab=BALANCE}
C {lab_pin.sym} 380 640 0 1 {name=l_N5_g lab=BALANCE}
C {lab_pin.sym} 420 670 0 0 {name=l_N5_s lab=VDD}
C {lab_pin.sym} 420 640 0 0 {name=l_N5_b lab=VDD}
T {matches N4 so the pair sees equal drains} 460 600 0 0 0.2 0.2 {}
C {nfet.sym} 800 640 0 0 {name=N6 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 820 610 0 0 {name=l_N6_d lab=TRIM}
C {lab_pin.sym} 780 640 0 1 {name=l_N6_g lab=VCTRL}
C {lab_pin.sym} 820 670 0 0 {name=l_N6_s lab=TAIL}
C {lab_pin.sym} 820 640 0 0 {name=l_N6_b lab=VSS}
T {slvt for VCTRL down to 0.2 V} 860 600 0 0 0.2 0.2 {}
C {nfet.sym} 1200 640 0 0 {name=N7 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1220 610 0 0 {name=l_N7_d lab=BALANCE}
C {lab_pin.sym} 1180 640 0 1 {name=l_N7_g lab=REPLICA}
C {lab_pin.sym} 1220 670 0 0 {name=l_N7_s lab=TAIL}
C {lab_pin.sym} 1220 640 0 0 {name=l_N7_b lab=VSS}
T {matches N6} 1260 600 0 0 0.2 0.2 {}
C {nfet.sym} 1600 640 0 0 {name=N8 model=nmos_lvt nfin=2 l=60n}
C {lab_pin.sym} 1620 610 0 0 {name=l_N8_d lab=TAIL}
C {lab_pin.sym} 1580 640 0 1 {name=l_N8_g lab=IBN}
C {lab_pin.sym} 1620 670 0 0 {name=l_N8_s lab=VSS}
C {lab_pin.sym} 1620 640 0 0 {name=l_N8_b lab=VSS}
T {2 uA tail} 1660 600 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=N43 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l_N43_d lab=FOLLOW}
C {lab_pin.sym} -20 800 0 1 {name=l_N43_g lab=VCTRL}
C {lab_pin.sym} 20 830 0 0 {name=l_N43_s lab=FTAIL}
C {lab_pin.sym} 20 800 0 0 {name=l_N43_b lab=VSS}
T {follower that holds the dump node at VCTRL, so each switch pair sees one drain voltage} 60 760 0 0 0.2 0.2 {}
C {nfet.sym} 400 800 0 0 {name=N44 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 420 770 0 0 {name=l_N44_d lab=DUMP}
C {lab_pin.sym} 380 800 0 1 {name=l_N44_g lab=DUMP}
C {lab_pin.sym} 420 830 0 0 {name=l_N44_s lab=FTAIL}
C {lab_pin.sym} 420 800 0 0 {name=l_N44_b lab=VSS}
C {pfet.sym} 800 800 0 0 {name=N45 model=pmos_lvt nfin=4 l=60n}
C {lab_pin.sym} 820 770 0 0 {name=l_N45_d lab=FOLLOW}
C {lab_pin.sym} 780 800 0 1 {name=l_N45_g lab=FOLLOW}
C {lab_pin.sym} 820 830 0 0 {name=l_N45_s lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l_N45_b lab=VDD}
C {pfet.sym} 1200 800 0 0 {name=N46 model=pmos_lvt nfin=4 l=60n}
C {lab_pin.sym} 1220 770 0 0 {name=l_N46_d lab=DUMP}
C {lab_pin.sym} 1180 800 0 1 {name=l_N46_g lab=FOLLOW}
C {lab_pin.sym} 1220 830 0 0 {name=l_N46_s lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l_N46_b lab=VDD}
C {nfet.sym} 1600 800 0 0 {name=N47 model=nmos_lvt nfin=4 l=60n}
C {lab_pin.sym} 1620 770 0 0 {name=l_N47_d lab=FTAIL}
C {lab_pin.sym} 1580 800 0 1 {name=l_N47_g lab=IBN}
C {lab_pin.sym} 1620 830 0 0 {name=l_N47_s lab=VSS}
C {lab_pin.sym} 1620 800 0 0 {name=l_N47_b lab=VSS}
T {4 uA tail} 1660 760 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=N17 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 930 0 0 {name=l_N17_d lab=ENB}
C {lab_pin.sym} -20 960 0 1 {name=l_N17_g lab=CP_EN}
C {lab_pin.sym} 20 990 0 0 {name=l_N17_s lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l_N17_b lab=VDD}
T {enable inverter} 60 920 0 0 0.2 0.2 {}
C {nfet.sym} 400 960 0 0 {name=N18 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 930 0 0 {name=l_N18_d lab=ENB}
C {lab_pin.sym} 380 960 0 1 {name=l_N18_g lab=CP_EN}
C {lab_pin.sym} 420 990 0 0 {name=l_N18_s lab=VSS}
C {lab_pin.sym} 420 960 0 0 {name=l_N18_b lab=VSS}
T {enable inverter} 460 920 0 0 0.2 0.2 {}
C {pfet.sym} 800 960 0 0 {name=N25 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 930 0 0 {name=l_N25_d lab=REPL_ENB}
C {lab_pin.sym} 780 960 0 1 {name=l_N25_g lab=REPL_EN}
C {lab_pin.sym} 820 990 0 0 {name=l_N25_s lab=VDD}
C {lab_pin.sym} 820 960 0 0 {name=l_N25_b lab=VDD}
T {gear inverter, also drives the filter's switch} 860 920 0 0 0.2 0.2 {}
C {nfet.sym} 1200 960 0 0 {name=N26 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 930 0 0 {name=l_N26_d lab=REPL_ENB}
C {lab_pin.sym} 1180 960 0 1 {name=l_N26_g lab=REPL_EN}
C {lab_pin.sym} 1220 990 0 0 {name=l_N26_s lab=VSS}
C {lab_pin.sym} 1220 960 0 0 {name=l_N26_b lab=VSS}
T {gear inverter} 1260 920 0 0 0.2 0.2 {}
C {nfet.sym} 1600 960 0 0 {name=N19 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1620 930 0 0 {name=l_N19_d lab=VCTRL}
C {lab_pin.sym} 1580 960 0 1 {name=l_N19_g lab=VC_PRE}
C {lab_pin.sym} 1620 990 0 0 {name=l_N19_s lab=VMID}
C {lab_pin.sym} 1620 960 0 0 {name=l_N19_b lab=VSS}
T {precharge to VMID, wide because VC_PRE leaves it 0.3 V of drive} 1660 920 0 0 0.2 0.2 {}
C {wirecap.sym} 0 1220 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 1190 0 0 {name=l_C1_p lab=NSOURCE}
C {lab_pin.sym} 0 1250 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 120 1220 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 1190 0 0 {name=l_C2_p lab=NFOOT}
C {lab_pin.sym} 120 1250 0 0 {name=l_C2_m lab=VSS}
C {wirecap.sym} 240 1220 0 0 {name=C3 value=\{0.15f*wire\}}
C {lab_pin.sym} 240 1190 0 0 {name=l_C3_p lab=NGEAR}
C {lab_pin.sym} 240 1250 0 0 {name=l_C3_m lab=VSS}
C {wirecap.sym} 360 1220 0 0 {name=C4 value=\{0.15f*wire\}}
C {lab_pin.sym} 360 1190 0 0 {name=l_C4_p lab=PSOURCE}
C {lab_pin.sym} 360 1250 0 0 {name=l_C4_m lab=VSS}
C {wirecap.sym} 480 1220 0 0 {name=C5 value=\{0.15f*wire\}}
C {lab_pin.sym} 480 1190 0 0 {name=l_C5_p lab=PHEAD}
C {lab_pin.sym} 480 1250 0 0 {name=l_C5_m lab=VSS}
C {wirecap.sym} 600 1220 0 0 {name=C6 value=\{0.15f*wire\}}
C {lab_pin.sym} 600 1190 0 0 {name=l_C6_p lab=PGEAR}
C {lab_pin.sym} 600 1250 0 0 {name=l_C6_m lab=VSS}
C {wirecap.sym} 720 1220 0 0 {name=C7 value=\{0.15f*wire\}}
C {lab_pin.sym} 720 1190 0 0 {name=l_C7_p lab=TRIM}
C {lab_pin.sym} 720 1250 0 0 {name=l_C7_m lab=VSS}
C {wirecap.sym} 840 1220 0 0 {name=C8 value=\{0.15f*wire\}}
C {lab_pin.sym} 840 1190 0 0 {name=l_C8_p lab=BALANCE}
C {lab_pin.sym} 840 1250 0 0 {name=l_C8_m lab=VSS}
C {wirecap.sym} 960 1220 0 0 {name=C9 value=\{0.15f*wire\}}
C {lab_pin.sym} 960 1190 0 0 {name=l_C9_p lab=TAIL}
C {lab_pin.sym} 960 1250 0 0 {name=l_C9_m lab=VSS}
C {wirecap.sym} 1080 1220 0 0 {name=C10 value=\{0.15f*wire\}}
C {lab_pin.sym} 1080 1190 0 0 {name=l_C10_p lab=DUMP}
C {lab_pin.sym} 1080 1250 0 0 {name=l_C10_m lab=VSS}
C {wirecap.sym} 0 1340 0 0 {name=C11 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 1310 0 0 {name=l_C11_p lab=ENB}
C {lab_pin.sym} 0 1370 0 0 {name=l_C11_m lab=VSS}
C {wirecap.sym} 120 1340 0 0 {name=C12 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 1310 0 0 {name=l_C12_p lab=RNSOURCE}
C {lab_pin.sym} 120 1370 0 0 {name=l_C12_m lab=VSS}
C {wirecap.sym} 240 1340 0 0 {name=C13 value=\{0.15f*wire\}}
C {lab_pin.sym} 240 1310 0 0 {name=l_C13_p lab=RNFOOT}
C {lab_pin.sym} 240 1370 0 0 {name=l_C13_m lab=VSS}
C {wirecap.sym} 360 1340 0 0 {name=C14 value=\{0.15f*wire\}}
C {lab_pin.sym} 360 1310 0 0 {name=l_C14_p lab=RNGEAR}
C {lab_pin.sym} 360 1370 0 0 {name=l_C14_m lab=VSS}
C {wirecap.sym} 480 1340 0 0 {name=C15 value=\{0.15f*wire\}}
C {lab_pin.sym} 480 1310 0 0 {name=l_C15_p lab=RPSOURCE}
C {lab_pin.sym} 480 1370 0 0 {name=l_C15_m lab=VSS}
C {wirecap.sym} 600 1340 0 0 {name=C16 value=\{0.15f*wire\}}
C {lab_pin.sym} 600 1310 0 0 {name=l_C16_p lab=RPHEAD}
C {lab_pin.sym} 600 1370 0 0 {name=l_C16_m lab=VSS}
C {wirecap.sym} 720 1340 0 0 {name=C17 value=\{0.15f*wire\}}
C {lab_pin.sym} 720 1310 0 0 {name=l_C17_p lab=RPGEAR}
C {lab_pin.sym} 720 1370 0 0 {name=l_C17_m lab=VSS}
C {wirecap.sym} 840 1340 0 0 {name=C18 value=\{0.15f*wire\}}
C {lab_pin.sym} 840 1310 0 0 {name=l_C18_p lab=FOLLOW}
C {lab_pin.sym} 840 1370 0 0 {name=l_C18_m lab=VSS}
C {wirecap.sym} 960 1340 0 0 {name=C19 value=\{0.15f*wire\}}
C {lab_pin.sym} 960 1310 0 0 {name=l_C19_p lab=FTAIL}
C {lab_pin.sym} 960 1370 0 0 {name=l_C19_m lab=VSS}
C {capa.sym} 0 1520 0 0 {name=C20 value=\{1p*cspread\} m=1}
C {lab_pin.sym} 0 1490 0 0 {name=l_C20_p lab=REPLICA}
C {lab_pin.sym} 0 1550 0 0 {name=l_C20_m lab=VSS}
T {sets the trim loop's pole below the TRIM node's when the gear multiplies the trim gain by 25} 20 1560 0 0 0.2 0.2 {}
C {capa.sym} 600 1520 0 0 {name=C21 value=\{1p*cspread\} m=1}
C {lab_pin.sym} 600 1490 0 0 {name=l_C21_p lab=DUMP}
C {lab_pin.sym} 600 1550 0 0 {name=l_C21_m lab=VSS}
T {holds the dump node through pump pulses} 620 1560 0 0 0.2 0.2 {}
