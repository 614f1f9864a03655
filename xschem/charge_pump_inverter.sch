v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_pump_inverter.sch   Code and enable inverter} 0 -100 0 0 0.4 0.4 {}
T {static, minimum size} 300 95 0 0 0.15 0.15 {}
T {static, minimum size} 300 215 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 220 0 1 {name=l2 lab=vss}
N 0 20 220 20 {lab=vdd}
N 220 20 220 70 {lab=vdd}
N 220 130 220 160 {lab=out}
N 220 160 220 190 {lab=out}
N 220 160 440 160 {lab=out}
N 220 250 220 300 {lab=vss}
N 0 300 220 300 {lab=vss}
N 180 100 140 100 {lab=in}
N 140 100 140 220 {lab=in}
N 140 220 180 220 {lab=in}
N 0 160 140 160 {lab=in}
C {pfet.sym} 200 100 2 1 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 200 220 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {ipin.sym} 0 160 0 0 {name=p1 lab=in}
C {opin.sym} 440 160 0 0 {name=p2 lab=out}
C {iopin.sym} 0 20 2 0 {name=p3 lab=vdd}
C {iopin.sym} 0 300 2 0 {name=p4 lab=vss}
