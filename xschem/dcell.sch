v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=C}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VR}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=\{dcell_nm\} l=\{dcell_lm\}}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=OUT}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VR}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VR}
T {main pull-up, sets the ring delay with VR} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=\{dcell_nm\} l=\{dcell_lm\}}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=OUT}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=IN}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
T {main pull-down, same fins as the pull-up} 460 -40 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=\{dcell_nc\} l=\{dcell_lc\}}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=PSTACK}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=C}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=VR}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VR}
T {coupling gate, nc sets eta} 860 -40 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=N4 model=pmos_lvt nfin=\{dcell_nc\} l=\{dcell_lc\}}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=OUT}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=IN}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=PSTACK}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VR}
T {equal to its gate device, as eta assumes} 1260 -40 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=N5 model=nmos_lvt nfin=\{dcell_nc\} l=\{dcell_lc\}}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=OUT}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=IN}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=NSTACK}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VSS}
T {equal to its gate device, as eta assumes} 60 120 0 0 0.2 0.2 {}
C {nfet.sym} 400 160 0 0 {name=N6 model=nmos_lvt nfin=\{dcell_nc\} l=\{dcell_lc\}}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=NSTACK}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=C}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=VSS}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VSS}
T {coupling gate, nc sets eta} 460 120 0 0 0.2 0.2 {}
C {wirecap.sym} 0 420 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 390 0 0 {name=l_C1_p lab=PSTACK}
C {lab_pin.sym} 0 450 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 120 420 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 390 0 0 {name=l_C2_p lab=NSTACK}
C {lab_pin.sym} 120 450 0 0 {name=l_C2_m lab=VSS}
