v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VREF}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=S}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VREF}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VREF}
T {input stage on the REF rail, so it trips at the middle of a ring swing} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=S}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=IN}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
T {same fins as the pull-up, like a dcell's main inverter} 460 -40 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=OUT}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=S}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VDD}
T {rvt holds the static current low with S at the REF rail} 860 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=OUT}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=S}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VSS}
T {the falling output is not compared} 1260 -40 0 0 0.2 0.2 {}
C {wirecap.sym} 0 160 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 130 0 0 {name=l_C1_p lab=S}
C {lab_pin.sym} 0 190 0 0 {name=l_C1_m lab=VSS}
