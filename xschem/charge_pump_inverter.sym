v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 0 0 200 0 {}
L 4 200 0 200 80 {}
L 4 200 80 0 80 {}
L 4 0 80 0 0 {}
L 4 -20 40 0 40 {}
L 4 200 40 220 40 {}
L 4 100 -20 100 0 {}
L 4 100 80 100 100 {}
B 5 -22.5 37.5 -17.5 42.5 {name=in dir=in}
B 5 217.5 37.5 222.5 42.5 {name=out dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vdd dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
T {in} 5 34 0 0 0.12 0.12 {}
T {out} 195 34 0 1 0.12 0.12 {}
T {vdd} 90 4 0 0 0.12 0.12 {}
T {vss} 90 64 0 0 0.12 0.12 {}
T {@symname} 100 32 0 0 0.15 0.15 {hcenter=true}
T {@name} 0 -18 0 0 0.15 0.15 {}
