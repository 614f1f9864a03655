v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 0 0 200 0 {}
L 4 200 0 200 120 {}
L 4 200 120 0 120 {}
L 4 0 120 0 0 {}
L 4 -20 40 0 40 {}
L 4 -20 80 0 80 {}
L 4 200 40 220 40 {}
L 4 100 -20 100 0 {}
L 4 100 120 100 140 {}
B 5 -22.5 37.5 -17.5 42.5 {name=a dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=b dir=in}
B 5 217.5 37.5 222.5 42.5 {name=y dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vdd dir=inout}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
T {a} 5 34 0 0 0.12 0.12 {}
T {b} 5 74 0 0 0.12 0.12 {}
T {y} 195 34 0 1 0.12 0.12 {}
T {vdd} 90 4 0 0 0.12 0.12 {}
T {vss} 90 104 0 0 0.12 0.12 {}
T {@symname} 100 52 0 0 0.15 0.15 {hcenter=true}
T {@name} 0 -18 0 0 0.15 0.15 {}
