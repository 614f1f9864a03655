v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clk dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=m dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=q dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=x dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {clk} -75 -46 0 0 0.15 0.15 {}
T {m} -75 -6 0 0 0.15 0.15 {}
T {q} -75 34 0 0 0.15 0.15 {}
T {x} 75 -6 0 1 0.15 0.15 {}
T {vdd} 5 -78 0 0 0.12 0.12 {}
T {vss} 5 64 0 0 0.12 0.12 {}
T {@symname} -80 84 0 0 0.15 0.15 {}
T {@name} -80 -100 0 0 0.15 0.15 {}
