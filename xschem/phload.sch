v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=CLKB}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VDD}
T {clock input of DFFHQNx1} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=CLKB}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=IN}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
T {clock input of DFFHQNx1} 460 -40 0 0 0.2 0.2 {}
C {wirecap.sym} 0 260 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 230 0 0 {name=l_C1_p lab=CLKB}
C {lab_pin.sym} 0 290 0 0 {name=l_C1_m lab=VSS}
