v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -20 60 240 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=REF dir=in}
L 4 -80 0 -60 0 {}
T {REF} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=FB dir=in}
L 4 -80 20 -60 20 {}
T {FB} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=LATE dir=in}
L 4 -80 40 -60 40 {}
T {LATE} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=EARLY dir=in}
L 4 -80 60 -60 60 {}
T {EARLY} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VREF dir=inout}
L 4 -80 80 -60 80 {}
T {VREF} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=RE dir=out}
L 4 -80 100 -60 100 {}
T {RE} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=RL dir=out}
L 4 -80 120 -60 120 {}
T {RL} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=FE dir=out}
L 4 -80 140 -60 140 {}
T {FE} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=FL dir=out}
L 4 -80 160 -60 160 {}
T {FL} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=INWIN dir=out}
L 4 -80 180 -60 180 {}
T {INWIN} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=VDD dir=inout}
L 4 -80 200 -60 200 {}
T {VDD} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=VSS dir=inout}
L 4 -80 220 -60 220 {}
T {VSS} -55 214 0 0 0.15 0.15 {}
