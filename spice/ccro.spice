.subckt ccro VR VREF VDD VSS REF SEL SELB REFR NATURAL N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14

* reference stage on the REF rail
* Hold the coupling gate at the rail so that B rises as slowly as N4. With the gate on REF, B rose
* twice as fast and the mux passed it 8 ps early.
xreference REF VREF B VREF VSS dcell
cb B VSS {0.5f*wire}

* matched restorers at B and A for the detector
xrestoreref B REFR VREF VDD VSS restorer
xrestorenatural N4 NATURAL VREF VDD VSS restorer

* ring 0, live mux at stage 0
xstage00 N4 B SEL SELB N9 N0 VR VREF VSS repmux
xstage01 N0 N5 N1 VR VSS dcell
xstage02 N1 N6 N2 VR VSS dcell
xstage03 N2 N7 N3 VR VSS dcell
xstage04 N3 N8 N4 VR VSS dcell

* ring 1, idle mux at stage 0
xstage10 N9 VSS VSS VDD N14 N5 VR VR VSS repmux
xstage11 N5 N10 N6 VR VSS dcell
xstage12 N6 N11 N7 VR VSS dcell
xstage13 N7 N12 N8 VR VSS dcell
xstage14 N8 N13 N9 VR VSS dcell

* ring 2, coupled from ring 0 one node ahead
xstage20 N14 VSS VSS VDD N1 N10 VR VR VSS repmux
xstage21 N10 N2 N11 VR VSS dcell
xstage22 N11 N3 N12 VR VSS dcell
xstage23 N12 N4 N13 VR VSS dcell
xstage24 N13 N0 N14 VR VSS dcell

* ring nodes, each also a coupling net
cn0 N0 VSS {0.5f*wire}
cn1 N1 VSS {0.5f*wire}
cn2 N2 VSS {0.5f*wire}
cn3 N3 VSS {0.5f*wire}
cn4 N4 VSS {0.5f*wire}
cn5 N5 VSS {0.5f*wire}
cn6 N6 VSS {0.5f*wire}
cn7 N7 VSS {0.5f*wire}
cn8 N8 VSS {0.5f*wire}
cn9 N9 VSS {0.5f*wire}
cn10 N10 VSS {0.5f*wire}
cn11 N11 VSS {0.5f*wire}
cn12 N12 VSS {0.5f*wire}
cn13 N13 VSS {0.5f*wire}
cn14 N14 VSS {0.5f*wire}
.ends
