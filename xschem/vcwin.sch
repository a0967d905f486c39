v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CK}
C {opin.sym} -400 80 0 0 {name=p3 lab=VC_HI}
C {opin.sym} -400 120 0 0 {name=p4 lab=VC_LO}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=TAILHIGH}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VSS}
T {clocked tail} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=DRAINHIGH1}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=SENSE}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=TAILHIGH}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
T {input, slvt for a 0.2 V common mode} 460 -40 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=DRAINHIGH2}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=THRESHOLDHIGH}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=TAILHIGH}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VSS}
T {input, matches its partner} 860 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=LATCHHIGH1}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=LATCHHIGH2}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=DRAINHIGH1}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VSS}
T {latch} 1260 -40 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=N5 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=LATCHHIGH2}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=LATCHHIGH1}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=DRAINHIGH2}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VSS}
T {latch} 60 120 0 0 0.2 0.2 {}
C {pfet.sym} 400 160 0 0 {name=N6 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=LATCHHIGH1}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=LATCHHIGH2}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=VDD}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VDD}
T {latch} 460 120 0 0 0.2 0.2 {}
C {pfet.sym} 800 160 0 0 {name=N7 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 130 0 0 {name=l_N7_d lab=LATCHHIGH2}
C {lab_pin.sym} 780 160 0 1 {name=l_N7_g lab=LATCHHIGH1}
C {lab_pin.sym} 820 190 0 0 {name=l_N7_s lab=VDD}
C {lab_pin.sym} 820 160 0 0 {name=l_N7_b lab=VDD}
T {latch} 860 120 0 0 0.2 0.2 {}
C {pfet.sym} 1200 160 0 0 {name=N8 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 130 0 0 {name=l_N8_d lab=LATCHHIGH1}
C {lab_pin.sym} 1180 160 0 1 {name=l_N8_g lab=CK}
C {lab_pin.sym} 1220 190 0 0 {name=l_N8_s lab=VDD}
C {lab_pin.sym} 1220 160 0 0 {name=l_N8_b lab=VDD}
T {reset} 1260 120 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=N9 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 290 0 0 {name=l_N9_d lab=LATCHHIGH2}
C {lab_pin.sym} -20 320 0 1 {name=l_N9_g lab=CK}
C {lab_pin.sym} 20 350 0 0 {name=l_N9_s lab=VDD}
C {lab_pin.sym} 20 320 0 0 {name=l_N9_b lab=VDD}
T {reset} 60 280 0 0 0.2 0.2 {}
C {pfet.sym} 400 320 0 0 {name=N10 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 290 0 0 {name=l_N10_d lab=VC_HI}
C {lab_pin.sym} 380 320 0 1 {name=l_N10_g lab=LATCHHIGH1}
C {lab_pin.sym} 420 350 0 0 {name=l_N10_s lab=VDD}
C {lab_pin.sym} 420 320 0 0 {name=l_N10_b lab=VDD}
T {set, overrides the keeper} 460 280 0 0 0.2 0.2 {}
C {pfet.sym} 800 320 0 0 {name=N11 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 290 0 0 {name=l_N11_d lab=HELDHIGH}
C {lab_pin.sym} 780 320 0 1 {name=l_N11_g lab=LATCHHIGH2}
C {lab_pin.sym} 820 350 0 0 {name=l_N11_s lab=VDD}
C {lab_pin.sym} 820 320 0 0 {name=l_N11_b lab=VDD}
T {clear, overrides the keeper} 860 280 0 0 0.2 0.2 {}
C {pfet.sym} 1200 320 0 0 {name=N12 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 290 0 0 {name=l_N12_d lab=VC_HI}
C {lab_pin.sym} 1180 320 0 1 {name=l_N12_g lab=HELDHIGH}
C {lab_pin.sym} 1220 350 0 0 {name=l_N12_s lab=VDD}
C {lab_pin.sym} 1220 320 0 0 {name=l_N12_b lab=VDD}
T {keeper, long to stay weak} 1260 280 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=N13 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 450 0 0 {name=l_N13_d lab=VC_HI}
C {lab_pin.sym} -20 480 0 1 {name=l_N13_g lab=HELDHIGH}
C {lab_pin.sym} 20 510 0 0 {name=l_N13_s lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l_N13_b lab=VSS}
T {keeper, long to stay weak} 60 440 0 0 0.2 0.2 {}
C {pfet.sym} 400 480 0 0 {name=N14 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 450 0 0 {name=l_N14_d lab=HELDHIGH}
C {lab_pin.sym} 380 480 0 1 {name=l_N14_g lab=VC_HI}
C {lab_pin.sym} 420 510 0 0 {name=l_N14_s lab=VDD}
C {lab_pin.sym} 420 480 0 0 {name=l_N14_b lab=VDD}
T {keeper, long to stay weak} 460 440 0 0 0.2 0.2 {}
C {nfet.sym} 800 480 0 0 {name=N15 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 820 450 0 0 {name=l_N15_d lab=HELDHIGH}
C {lab_pin.sym} 780 480 0 1 {name=l_N15_g lab=VC_HI}
C {lab_pin.sym} 820 510 0 0 {name=l_N15_s lab=VSS}
C {lab_pin.sym} 820 480 0 0 {name=l_N15_b lab=VSS}
T {keeper, long to stay weak} 860 440 0 0 0.2 0.2 {}
C {nfet.sym} 1200 480 0 0 {name=N16 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1220 450 0 0 {name=l_N16_d lab=TAILLOW}
C {lab_pin.sym} 1180 480 0 1 {name=l_N16_g lab=CK}
C {lab_pin.sym} 1220 510 0 0 {name=l_N16_s lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l_N16_b lab=VSS}
T {clocked tail} 1260 440 0 0 0.2 0.2 {}
C {nfet.sym} 0 640 0 0 {name=N17 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 20 610 0 0 {name=l_N17_d lab=DRAINLOW1}
C {lab_pin.sym} -20 640 0 1 {name=l_N17_g lab=THRESHOLDLOW}
C {lab_pin.sym} 20 670 0 0 {name=l_N17_s lab=TAILLOW}
C {lab_pin.sym} 20 640 0 0 {name=l_N17_b lab=VSS}
T {input, slvt for a 0.2 V common mode} 60 600 0 0 0.2 0.2 {}
C {nfet.sym} 400 640 0 0 {name=N18 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 420 610 0 0 {name=l_N18_d lab=DRAINLOW2}
C {lab_pin.sym} 380 640 0 1 {name=l_N18_g lab=SENSE}
C {lab_pin.sym} 420 670 0 0 {name=l_N18_s lab=TAILLOW}
C {lab_pin.sym} 420 640 0 0 {name=l_N18_b lab=VSS}
T {input, matches its partner} 460 600 0 0 0.2 0.2 {}
C {nfet.sym} 800 640 0 0 {name=N19 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 610 0 0 {name=l_N19_d lab=LATCHLOW1}
C {lab_pin.sym} 780 640 0 1 {name=l_N19_g lab=LATCHLOW2}
C {lab_pin.sym} 820 670 0 0 {name=l_N19_s lab=DRAINLOW1}
C {lab_pin.sym} 820 640 0 0 {name=l_N19_b lab=VSS}
T {latch} 860 600 0 0 0.2 0.2 {}
C {nfet.sym} 1200 640 0 0 {name=N20 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 610 0 0 {name=l_N20_d lab=LATCHLOW2}
C {lab_pin.sym} 1180 640 0 1 {name=l_N20_g lab=LATCHLOW1}
C {lab_pin.sym} 1220 670 0 0 {name=l_N20_s lab=DRAINLOW2}
C {lab_pin.sym} 1220 640 0 0 {name=l_N20_b lab=VSS}
T {latch} 1260 600 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=N21 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l_N21_d lab=LATCHLOW1}
C {lab_pin.sym} -20 800 0 1 {name=l_N21_g lab=LATCHLOW2}
C {lab_pin.sym} 20 830 0 0 {name=l_N21_s lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l_N21_b lab=VDD}
T {latch} 60 760 0 0 0.2 0.2 {}
C {pfet.sym} 400 800 0 0 {name=N22 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 770 0 0 {name=l_N22_d lab=LATCHLOW2}
C {lab_pin.sym} 380 800 0 1 {name=l_N22_g lab=LATCHLOW1}
C {lab_pin.sym} 420 830 0 0 {name=l_N22_s lab=VDD}
C {lab_pin.sym} 420 800 0 0 {name=l_N22_b lab=VDD}
T {latch} 460 760 0 0 0.2 0.2 {}
C {pfet.sym} 800 800 0 0 {name=N23 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 770 0 0 {name=l_N23_d lab=LATCHLOW1}
C {lab_pin.sym} 780 800 0 1 {name=l_N23_g lab=CK}
C {lab_pin.sym} 820 830 0 0 {name=l_N23_s lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l_N23_b lab=VDD}
T {reset} 860 760 0 0 0.2 0.2 {}
C {pfet.sym} 1200 800 0 0 {name=N24 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 770 0 0 {name=l_N24_d lab=LATCHLOW2}
C {lab_pin.sym} 1180 800 0 1 {name=l_N24_g lab=CK}
C {lab_pin.sym} 1220 830 0 0 {name=l_N24_s lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l_N24_b lab=VDD}
T {reset} 1260 760 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=N25 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 930 0 0 {name=l_N25_d lab=VC_LO}
C {lab_pin.sym} -20 960 0 1 {name=l_N25_g lab=LATCHLOW1}
C {lab_pin.sym} 20 990 0 0 {name=l_N25_s lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l_N25_b lab=VDD}
T {set, overrides the keeper} 60 920 0 0 0.2 0.2 {}
C {pfet.sym} 400 960 0 0 {name=N26 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 930 0 0 {name=l_N26_d lab=HELDLOW}
C {lab_pin.sym} 380 960 0 1 {name=l_N26_g lab=LATCHLOW2}
C {lab_pin.sym} 420 990 0 0 {name=l_N26_s lab=VDD}
C {lab_pin.sym} 420 960 0 0 {name=l_N26_b lab=VDD}
T {clear, overrides the keeper} 460 920 0 0 0.2 0.2 {}
C {pfet.sym} 800 960 0 0 {name=N27 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 820 930 0 0 {name=l_N27_d lab=VC_LO}
C {lab_pin.sym} 780 960 0 1 {name=l_N27_g lab=HELDLOW}
C {lab_pin.sym} 820 990 0 0 {name=l_N27_s lab=VDD}
C {lab_pin.sym} 820 960 0 0 {name=l_N27_b lab=VDD}
T {keeper, long to stay weak} 860 920 0 0 0.2 0.2 {}
C {nfet.sym} 1200 960 0 0 {name=N28 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 1220 930 0 0 {name=l_N28_d lab=VC_LO}
C {lab_pin.sym} 1180 960 0 1 {name=l_N28_g lab=HELDLOW}
C {lab_pin.sym} 1220 990 0 0 {name=l_N28_s lab=VSS}
C {lab_pin.sym} 1220 960 0 0 {name=l_N28_b lab=VSS}
T {keeper, long to stay weak} 1260 920 0 0 0.2 0.2 {}
C {pfet.sym} 0 1120 0 0 {name=N29 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 1090 0 0 {name=l_N29_d lab=HELDLOW}
C {lab_pin.sym} -20 1120 0 1 {name=l_N29_g lab=VC_LO}
C {lab_pin.sym} 20 1150 0 0 {name=l_N29_s lab=VDD}
C {lab_pin.sym} 20 1120 0 0 {name=l_N29_b lab=VDD}
T {keeper, long to stay weak} 60 1080 0 0 0.2 0.2 {}
C {nfet.sym} 400 1120 0 0 {name=N30 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 420 1090 0 0 {name=l_N30_d lab=HELDLOW}
C {lab_pin.sym} 380 1120 0 1 {name=l_N30_g lab=VC_LO}
C {lab_pin.sym} 420 1150 0 0 {name=l_N30_s lab=VSS}
C {lab_pin.sym} 420 1120 0 0 {name=l_N30_b lab=VSS}
T {keeper, long to stay weak} 460 1080 0 0 0.2 0.2 {}
C {wirecap.sym} 0 1380 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 1350 0 0 {name=l_C1_p lab=TAILHIGH}
C {lab_pin.sym} 0 1410 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 120 1380 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 1350 0 0 {name=l_C2_p lab=DRAINHIGH1}
C {lab_pin.sym} 120 1410 0 0 {name=l_C2_m lab=VSS}
C {wirecap.sym} 240 1380 0 0 {name=C3 value=\{0.15f*wire\}}
C {lab_pin.sym} 240 1350 0 0 {name=l_C3_p lab=DRAINHIGH2}
C {lab_pin.sym} 240 1410 0 0 {name=l_C3_m lab=VSS}
C {wirecap.sym} 360 1380 0 0 {name=C4 value=\{0.15f*wire\}}
C {lab_pin.sym} 360 1350 0 0 {name=l_C4_p lab=LATCHHIGH1}
C {lab_pin.sym} 360 1410 0 0 {name=l_C4_m lab=VSS}
C {wirecap.sym} 480 1380 0 0 {name=C5 value=\{0.15f*wire\}}
C {lab_pin.sym} 480 1350 0 0 {name=l_C5_p lab=LATCHHIGH2}
C {lab_pin.sym} 480 1410 0 0 {name=l_C5_m lab=VSS}
C {wirecap.sym} 600 1380 0 0 {name=C6 value=\{0.15f*wire\}}
C {lab_pin.sym} 600 1350 0 0 {name=l_C6_p lab=HELDHIGH}
C {lab_pin.sym} 600 1410 0 0 {name=l_C6_m lab=VSS}
C {wirecap.sym} 720 1380 0 0 {name=C7 value=\{0.15f*wire\}}
C {lab_pin.sym} 720 1350 0 0 {name=l_C7_p lab=TAILLOW}
C {lab_pin.sym} 720 1410 0 0 {name=l_C7_m lab=VSS}
C {wirecap.sym} 840 1380 0 0 {name=C8 value=\{0.15f*wire\}}
C {lab_pin.sym} 840 1350 0 0 {name=l_C8_p lab=DRAINLOW1}
C {lab_pin.sym} 840 1410 0 0 {name=l_C8_m lab=VSS}
C {wirecap.sym} 0 1500 0 0 {name=C9 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 1470 0 0 {name=l_C9_p lab=DRAINLOW2}
C {lab_pin.sym} 0 1530 0 0 {name=l_C9_m lab=VSS}
C {wirecap.sym} 120 1500 0 0 {name=C10 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 1470 0 0 {name=l_C10_p lab=LATCHLOW1}
C {lab_pin.sym} 120 1530 0 0 {name=l_C10_m lab=VSS}
C {wirecap.sym} 240 1500 0 0 {name=C11 value=\{0.15f*wire\}}
C {lab_pin.sym} 240 1470 0 0 {name=l_C11_p lab=LATCHLOW2}
C {lab_pin.sym} 240 1530 0 0 {name=l_C11_m lab=VSS}
C {wirecap.sym} 360 1500 0 0 {name=C12 value=\{0.15f*wire\}}
C {lab_pin.sym} 360 1470 0 0 {name=l_C12_p lab=HELDLOW}
C {lab_pin.sym} 360 1530 0 0 {name=l_C12_m lab=VSS}
C {wirecap.sym} 480 1500 0 0 {name=C13 value=\{0.15f*wire\}}
C {lab_pin.sym} 480 1470 0 0 {name=l_C13_p lab=THRESHOLDHIGH}
C {lab_pin.sym} 480 1530 0 0 {name=l_C13_m lab=VSS}
C {wirecap.sym} 600 1500 0 0 {name=C14 value=\{0.15f*wire\}}
C {lab_pin.sym} 600 1470 0 0 {name=l_C14_p lab=THRESHOLDLOW}
C {lab_pin.sym} 600 1530 0 0 {name=l_C14_m lab=VSS}
C {res.sym} 0 1700 0 0 {name=R1 value=\{100k*rspread\} m=1}
C {lab_pin.sym} 0 1670 0 0 {name=l_R1_p lab=VDD}
C {lab_pin.sym} 0 1730 0 0 {name=l_R1_m lab=THRESHOLDHIGH}
T {ratio ladder, 0.671 VDD} 20 1740 0 0 0.2 0.2 {}
C {res.sym} 160 1700 0 0 {name=R2 value=\{85k*rspread\} m=1}
C {lab_pin.sym} 160 1670 0 0 {name=l_R2_p lab=THRESHOLDHIGH}
C {lab_pin.sym} 160 1730 0 0 {name=l_R2_m lab=THRESHOLDLOW}
C {res.sym} 320 1700 0 0 {name=R3 value=\{119k*rspread\} m=1}
C {lab_pin.sym} 320 1670 0 0 {name=l_R3_p lab=THRESHOLDLOW}
C {lab_pin.sym} 320 1730 0 0 {name=l_R3_m lab=VSS}
T {0.391 VDD, above the pump's compliance at ss (0.36 VDD)} 340 1740 0 0 0.2 0.2 {}
C {capa.sym} 480 1700 0 0 {name=C50 value=\{50f*cspread\} m=1}
C {lab_pin.sym} 480 1670 0 0 {name=l_C50_p lab=THRESHOLDHIGH}
C {lab_pin.sym} 480 1730 0 0 {name=l_C50_m lab=VSS}
T {absorbs comparator kickback} 500 1740 0 0 0.2 0.2 {}
C {capa.sym} 640 1700 0 0 {name=C51 value=\{50f*cspread\} m=1}
C {lab_pin.sym} 640 1670 0 0 {name=l_C51_p lab=THRESHOLDLOW}
C {lab_pin.sym} 640 1730 0 0 {name=l_C51_m lab=VSS}
T {absorbs comparator kickback} 660 1740 0 0 0.2 0.2 {}
C {res.sym} 800 1700 0 0 {name=R4 value=\{200k*rspread\} m=1}
C {lab_pin.sym} 800 1670 0 0 {name=l_R4_p lab=VCTRL}
C {lab_pin.sym} 800 1730 0 0 {name=l_R4_m lab=SENSE}
T {keeps the kickback of every reference edge off VCTRL, which sets the ring's current} 820 1740 0 0 0.2 0.2 {}
C {capa.sym} 960 1700 0 0 {name=C52 value=\{100f*cspread\} m=1}
C {lab_pin.sym} 960 1670 0 0 {name=l_C52_p lab=SENSE}
C {lab_pin.sym} 960 1730 0 0 {name=l_C52_m lab=VSS}
T {20 ns with R4, far below the drift it watches} 980 1740 0 0 0.2 0.2 {}
