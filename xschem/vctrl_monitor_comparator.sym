v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
T {inp} -75 -88 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {inn} -75 -48 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {eval} -75 -8 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {sample} -75 32 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {sample_b} -75 72 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {q} 75 -8 0 1 0.2 0.2 {}
L 4 0 -140 0 -120 {}
T {vdd} -10 -117 0 0 0.2 0.2 {}
L 4 0 120 0 140 {}
T {vss} -10 101 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=eval dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=sample dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=sample_b dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} -80 145 0 0 0.2 0.2 {}
T {@name} -80 -155 0 0 0.2 0.2 {}
