v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
T {clk} -75 -28 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {rst} -75 12 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {q} 75 -8 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {vdd} -10 -57 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {vss} -10 41 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=rst dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -80 85 0 0 0.2 0.2 {}
T {@name} -80 -95 0 0 0.2 0.2 {}
