v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=a dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=b dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=rst dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {a} -75 -26 0 0 0.15 0.15 {}
T {b} -75 14 0 0 0.15 0.15 {}
T {rst} 75 -6 0 1 0.15 0.15 {}
T {vdd} 5 -58 0 0 0.12 0.12 {}
T {vss} 5 44 0 0 0.12 0.12 {}
T {@symname} -80 64 0 0 0.15 0.15 {}
T {@name} -80 -80 0 0 0.15 0.15 {}
