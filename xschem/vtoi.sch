v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VMID}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IBN}
C {opin.sym} -400 120 0 0 {name=p4 lab=VR}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=3 l=60n}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_d lab=SOURCEA}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_g lab=IBN}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_s lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_b lab=VSS}
T {3 uA tail, 3/10 of the reference diode} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=3 l=60n}
C {lab_pin.sym} 420 -30 0 0 {name=l_N2_d lab=SOURCEB}
C {lab_pin.sym} 380 0 0 1 {name=l_N2_g lab=IBN}
C {lab_pin.sym} 420 30 0 0 {name=l_N2_s lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_N2_b lab=VSS}
T {3 uA tail, 3/10 of the reference diode} 460 -40 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l_N3_d lab=DIODE}
C {lab_pin.sym} 780 0 0 1 {name=l_N3_g lab=VCTRL}
C {lab_pin.sym} 820 30 0 0 {name=l_N3_s lab=SOURCEA}
C {lab_pin.sym} 820 0 0 0 {name=l_N3_b lab=VSS}
T {slvt keeps the tails saturated at VCTRL 0.2 V} 860 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N4_d lab=VDD}
C {lab_pin.sym} 1180 0 0 1 {name=l_N4_g lab=VMID}
C {lab_pin.sym} 1220 30 0 0 {name=l_N4_s lab=SOURCEB}
C {lab_pin.sym} 1220 0 0 0 {name=l_N4_b lab=VSS}
T {matches N3} 1260 -40 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=N5 model=pmos_lvt nfin=24 l=30n}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_d lab=DIODE}
C {lab_pin.sym} -20 160 0 1 {name=l_N5_g lab=DIODE}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_s lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_b lab=VDD}
T {many fins keep the diode drop low for N3 headroom} 60 120 0 0 0.2 0.2 {}
C {pfet.sym} 400 160 0 0 {name=N6 model=pmos_lvt nfin=24 l=30n}
C {lab_pin.sym} 420 130 0 0 {name=l_N6_d lab=VR}
C {lab_pin.sym} 380 160 0 1 {name=l_N6_g lab=DIODE}
C {lab_pin.sym} 420 190 0 0 {name=l_N6_s lab=VDD}
C {lab_pin.sym} 420 160 0 0 {name=l_N6_b lab=VDD}
T {1:1 copy into VR} 460 120 0 0 0.2 0.2 {}
C {wirecap.sym} 0 420 0 0 {name=C1 value=\{0.15f*wire\}}
C {lab_pin.sym} 0 390 0 0 {name=l_C1_p lab=SOURCEA}
C {lab_pin.sym} 0 450 0 0 {name=l_C1_m lab=VSS}
C {wirecap.sym} 120 420 0 0 {name=C2 value=\{0.15f*wire\}}
C {lab_pin.sym} 120 390 0 0 {name=l_C2_p lab=SOURCEB}
C {lab_pin.sym} 120 450 0 0 {name=l_C2_m lab=VSS}
C {wirecap.sym} 240 420 0 0 {name=C3 value=\{0.15f*wire\}}
C {lab_pin.sym} 240 390 0 0 {name=l_C3_p lab=DIODE}
C {lab_pin.sym} 240 450 0 0 {name=l_C3_m lab=VSS}
C {res.sym} 0 620 0 0 {name=R1 value=\{55k*rspread\} m=1}
C {lab_pin.sym} 0 590 0 0 {name=l_R1_p lab=SOURCEA}
C {lab_pin.sym} 0 650 0 0 {name=l_R1_m lab=SOURCEB}
T {degeneration, sets the VCTRL gain} 20 660 0 0 0.2 0.2 {}
