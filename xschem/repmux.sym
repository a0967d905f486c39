v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -20 60 180 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
L 4 -80 0 -60 0 {}
T {A} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=B dir=in}
L 4 -80 20 -60 20 {}
T {B} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SEL dir=in}
L 4 -80 40 -60 40 {}
T {SEL} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=SELB dir=in}
L 4 -80 60 -60 60 {}
T {SELB} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=C dir=in}
L 4 -80 80 -60 80 {}
T {C} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=OUT dir=out}
L 4 -80 100 -60 100 {}
T {OUT} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VR dir=inout}
L 4 -80 120 -60 120 {}
T {VR} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VREF dir=inout}
L 4 -80 140 -60 140 {}
T {VREF} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VSS dir=inout}
L 4 -80 160 -60 160 {}
T {VSS} -55 154 0 0 0.15 0.15 {}
