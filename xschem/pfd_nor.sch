v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd_nor.sch   Output NOR of a PFD flop} 0 -200 0 0 0.4 0.4 {}
T {output NOR} 100 -60 0 0 0.25 0.25 {}
T {3 fins: two-high PMOS stack} 260 35 0 0 0.15 0.15 {}
T {3 fins: two-high PMOS stack} 260 135 0 0 0.15 0.15 {}
T {NOR of reset and x} 260 235 0 0 0.15 0.15 {}
T {reset clears the output} 700 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 40 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 160 140 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 160 240 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 160 80 0 0 {name=l4 lab=p3}
C {lab_pin.sym} 120 40 0 0 {name=l5 lab=rst}
C {lab_pin.sym} 600 240 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 560 240 0 0 {name=l7 lab=rst}
C {lab_wire.sym} 160 180 0 0 {name=l8 lab=q}
N 0 0 700 0 {lab=vdd}
N 0 520 700 520 {lab=vss}
N 160 10 160 0 {lab=vdd}
N 160 70 160 90 {lab=p3}
N 160 90 160 110 {lab=p3}
N 160 170 160 190 {lab=q}
N 160 190 160 210 {lab=q}
N 160 270 160 520 {lab=vss}
N 80 140 120 140 {lab=x}
N 80 240 120 240 {lab=x}
N 80 140 80 190 {lab=x}
N 80 190 80 240 {lab=x}
N 0 190 80 190 {lab=x}
N 600 210 600 190 {lab=q}
N 600 270 600 520 {lab=vss}
N 160 190 600 190 {lab=q}
N 600 190 700 190 {lab=q}
C {nfet.sym} 580 240 0 0 {name=N1 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 140 240 0 0 {name=N2 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 140 40 2 1 {name=N3 model=pmos_lvt nfin=3 l=20n}
C {pfet.sym} 140 140 2 1 {name=N4 model=pmos_lvt nfin=3 l=20n}
C {ipin.sym} 0 190 0 0 {name=p1 lab=x}
C {ipin.sym} 0 440 0 0 {name=p2 lab=rst}
C {opin.sym} 700 190 0 0 {name=p3 lab=q}
C {iopin.sym} 0 0 2 0 {name=p4 lab=vdd}
C {iopin.sym} 0 520 2 0 {name=p5 lab=vss}
