v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
T {d} -75 -48 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {clk} -75 -8 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {rst} -75 32 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {q} 75 -8 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {vdd} -10 -77 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {vss} -10 61 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=rst dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -80 105 0 0 0.2 0.2 {}
T {@name} -80 -115 0 0 0.2 0.2 {}
