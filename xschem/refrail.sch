v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VR}
C {ipin.sym} -400 40 0 0 {name=p2 lab=IBN}
C {opin.sym} -400 80 0 0 {name=p3 lab=VREF}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=4 l=60n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=TAIL}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=IBN}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VSS}
T {4 uA tail from the 1 uA a fin reference} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_slvt nfin=4 l=40n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=X}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=VREF}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
T {slvt keeps the tail in saturation with VR near 0.4 V} 460 -40 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_slvt nfin=4 l=40n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=G}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=VR}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VSS}
T {VR sees only this gate} 860 -40 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=N4 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=X}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=X}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VDD}
T {mirror load} 1260 -40 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=N5 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=G}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=X}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VDD}
T {mirror load} 60 120 0 0 0.2 0.2 {}
C {pfet.sym} 400 160 0 0 {name=N6 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=VREF}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=G}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=VDD}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VDD}
T {pass device for the REF stage, the two detector restorers and the lock window's stages} 460 120 0 0 0.2 0.2 {}
C {nfet.sym} 800 160 0 0 {name=N7 model=nmos_lvt nfin=2 l=60n}
C {lab_pin.sym} 820 130 0 0 {name=l_N7_d lab=VREF}
C {lab_pin.sym} 780 160 0 1 {name=l_N7_g lab=IBN}
C {lab_pin.sym} 820 190 0 0 {name=l_N7_s lab=VSS}
C {lab_pin.sym} 820 160 0 0 {name=l_N7_b lab=VSS}
T {2 uA bleed keeps the pass device on with the reference idle} 860 120 0 0 0.2 0.2 {}
C {capa.sym} 1200 160 0 0 {name=C1 value=\{1p*cspread\} m=1}
C {lab_pin.sym} 1200 130 0 0 {name=l_C1_p lab=VREF}
C {lab_pin.sym} 1200 190 0 0 {name=l_C1_m lab=VSS}
T {dominant pole, and holds the droop of a reference edge near 1 mV} 1260 120 0 0 0.2 0.2 {}
C {wirecap.sym} 0 320 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 290 0 0 {name=l_C2_p lab=TAIL}
C {lab_pin.sym} 0 350 0 0 {name=l_C2_m lab=VSS}
C {wirecap.sym} 400 320 0 0 {name=C3 value=\{0.15f*wire\}}
C {lab_pin.sym} 400 290 0 0 {name=l_C3_p lab=X}
C {lab_pin.sym} 400 350 0 0 {name=l_C3_m lab=VSS}
C {wirecap.sym} 800 320 0 0 {name=C4 value=\{0.15f*wire\}}
C {lab_pin.sym} 800 290 0 0 {name=l_C4_p lab=G}
C {lab_pin.sym} 800 350 0 0 {name=l_C4_m lab=VSS}
T {follows VR in level but not in charge, so that the edges of the reference draw nothing from the ring's current-fed rail} 0 520 0 0 0.2 0.2 {}
