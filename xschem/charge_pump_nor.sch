v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_pump_nor.sch   Switch driver, y = NOR(a, b)} 0 -100 0 0 0.4 0.4 {}
T {NOR stack, twice the NMOS} 300 75 0 0 0.15 0.15 {}
T {NOR stack, twice the NMOS} 300 195 0 0 0.15 0.15 {}
T {NOR pull-down} 300 335 0 0 0.15 0.15 {}
T {NOR pull-down} 620 335 0 0 0.15 0.15 {}
C {lab_wire.sym} 220 140 0 0 {name=l1 lab=stack}
C {lab_pin.sym} 220 80 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 340 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 540 340 0 1 {name=l5 lab=vss}
N 0 0 220 0 {lab=vdd}
N 220 0 220 50 {lab=vdd}
N 220 110 220 140 {lab=stack}
N 220 140 220 170 {lab=stack}
N 220 230 220 270 {lab=y}
N 220 270 220 310 {lab=y}
N 220 270 540 270 {lab=y}
N 540 270 540 310 {lab=y}
N 540 270 760 270 {lab=y}
N 220 370 220 420 {lab=vss}
N 220 420 540 420 {lab=vss}
N 540 420 540 370 {lab=vss}
N 0 420 220 420 {lab=vss}
N 0 80 180 80 {lab=a}
N 120 80 120 340 {lab=a}
N 120 340 180 340 {lab=a}
N 0 200 180 200 {lab=b}
N 140 200 140 300 {lab=b}
N 140 300 460 300 {lab=b}
N 460 300 460 340 {lab=b}
N 460 340 500 340 {lab=b}
C {pfet.sym} 200 80 2 1 {name=N1 model=pmos_lvt nfin=4 l=20n}
C {pfet.sym} 200 200 2 1 {name=N2 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 200 340 0 0 {name=N3 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 520 340 0 0 {name=N4 model=nmos_lvt nfin=2 l=20n}
C {ipin.sym} 0 80 0 0 {name=p1 lab=a}
C {ipin.sym} 0 200 0 0 {name=p2 lab=b}
C {opin.sym} 760 270 0 0 {name=p3 lab=y}
C {iopin.sym} 0 0 2 0 {name=p4 lab=vdd}
C {iopin.sym} 0 420 2 0 {name=p5 lab=vss}
