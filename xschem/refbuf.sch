v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=REF_IN}
C {opin.sym} -400 40 0 0 {name=p2 lab=REF}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=REF}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=REF_IN}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VDD}
T {drives the REF stage and the block wire} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=REF}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=REF_IN}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
T {drives the REF stage and the block wire} 460 -40 0 0 0.2 0.2 {}
