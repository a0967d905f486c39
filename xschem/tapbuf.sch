v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VR}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=X}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VDD}
T {self-biased at its own trip point, 2 fins keep ss under 25 ps} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=X}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=G}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
T {equal to N1 so the trip point sits near VDD/2} 460 -40 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=OUT}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=X}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VDD}
T {drives the phase load and 2 fF of wire} 860 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=OUT}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=X}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VSS}
T {equal to N3, same ratio as the first stage} 1260 -40 0 0 0.2 0.2 {}
C {wirecap.sym} 0 260 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 230 0 0 {name=l_C1_p lab=G}
C {lab_pin.sym} 0 290 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 120 260 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 230 0 0 {name=l_C2_p lab=X}
C {lab_pin.sym} 120 290 0 0 {name=l_C2_m lab=VSS}
C {capa.sym} 0 860 0 0 {name=C0 value=\{2f*cspread\} m=1}
C {lab_pin.sym} 0 830 0 0 {name=l_C0_p lab=IN}
C {lab_pin.sym} 0 890 0 0 {name=l_C0_m lab=G}
T {ac coupling, so the trip point follows the mean of the ring node at any VR} 60 820 0 0 0.2 0.2 {}
C {res.sym} 400 860 0 0 {name=R0 value=\{300k*rspread\} m=1}
C {lab_pin.sym} 400 830 0 0 {name=l_R0_p lab=X}
C {lab_pin.sym} 400 890 0 0 {name=l_R0_m lab=G}
T {holds G at the mean of X, time constant 0.7 ns against a 0.25 ns period} 460 820 0 0 0.2 0.2 {}
T {VR stays on the port list for the array wiring but is not used by this cell} -400 220 0 0 0.2 0.2 {}
