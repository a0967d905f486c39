v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=REF_IN}
C {opin.sym} -400 40 0 0 {name=p2 lab=REF}
C {opin.sym} -400 80 0 0 {name=p3 lab=REFR}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VR}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=REF}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=REF_IN}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VDD}
T {drives both reference stages and the block wire} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=REF}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=REF_IN}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
T {drives both reference stages and the block wire} 460 -40 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=VR}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=REPLICA}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=VR}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VR}
T {gate load of the mux B input} 860 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=VSS}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=REPLICA}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VSS}
T {gate load of the mux B input} 1260 -40 0 0 0.2 0.2 {}
C {wirecap.sym} 0 260 0 0 {name=C1 value=\{0.5f*wire\}}
C {lab_pin.sym} 0 230 0 0 {name=l_C1_p lab=REPLICA}
C {lab_pin.sym} 0 290 0 0 {name=l_C1_m lab=VSS}
C {dcell.sym} 0 460 0 0 {name=x1}
C {lab_pin.sym} -80.0 460.0 0 1 {name=l_x1_IN lab=REF}
C {lab_pin.sym} -80.0 480.0 0 1 {name=l_x1_C lab=REF}
C {lab_pin.sym} -80.0 500.0 0 1 {name=l_x1_OUT lab=REPLICA}
C {lab_pin.sym} -80.0 520.0 0 1 {name=l_x1_VR lab=VR}
C {lab_pin.sym} -80.0 540.0 0 1 {name=l_x1_VSS lab=VSS}
C {pfet.sym} 0 760 0 0 {name=N5 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 730 0 0 {name=l_N5_d lab=RESTORED}
C {lab_pin.sym} -20 760 0 1 {name=l_N5_g lab=REPLICA}
C {lab_pin.sym} 20 790 0 0 {name=l_N5_s lab=VDD}
C {lab_pin.sym} 20 760 0 0 {name=l_N5_b lab=VDD}
T {rvt and one fin, nearly off with the input at VR} 60 720 0 0 0.2 0.2 {}
C {nfet.sym} 400 760 0 0 {name=N6 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 420 730 0 0 {name=l_N6_d lab=RESTORED}
C {lab_pin.sym} 380 760 0 1 {name=l_N6_g lab=REPLICA}
C {lab_pin.sym} 420 790 0 0 {name=l_N6_s lab=VSS}
C {lab_pin.sym} 420 760 0 0 {name=l_N6_b lab=VSS}
T {sets the rising REFR edge to the tap buffer's at tt} 460 720 0 0 0.2 0.2 {}
C {pfet.sym} 800 760 0 0 {name=N7 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 820 730 0 0 {name=l_N7_d lab=REFR}
C {lab_pin.sym} 780 760 0 1 {name=l_N7_g lab=RESTORED}
C {lab_pin.sym} 820 790 0 0 {name=l_N7_s lab=VDD}
C {lab_pin.sym} 820 760 0 0 {name=l_N7_b lab=VDD}
T {drives the detector input and its wire} 860 720 0 0 0.2 0.2 {}
C {nfet.sym} 1200 760 0 0 {name=N8 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 730 0 0 {name=l_N8_d lab=REFR}
C {lab_pin.sym} 1180 760 0 1 {name=l_N8_g lab=RESTORED}
C {lab_pin.sym} 1220 790 0 0 {name=l_N8_s lab=VSS}
C {lab_pin.sym} 1220 760 0 0 {name=l_N8_b lab=VSS}
T {falling edge is not compared} 1260 720 0 0 0.2 0.2 {}
C {wirecap.sym} 0 920 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 890 0 0 {name=l_C2_p lab=RESTORED}
C {lab_pin.sym} 0 950 0 0 {name=l_C2_m lab=VSS}
T {DC-coupled level restorer in place of a tap buffer, whose AC coupling cannot hold a 250 MHz level} 0 1000 0 0 0.2 0.2 {}
