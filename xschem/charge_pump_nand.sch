v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_pump_nand.sch   Switch driver, y = NAND(a, b)} 0 -100 0 0 0.4 0.4 {}
T {NAND pull-up} 300 75 0 0 0.15 0.15 {}
T {NAND pull-up} 620 75 0 0 0.15 0.15 {}
T {NAND stack, twice the pull-up} 300 215 0 0 0.15 0.15 {}
T {NAND stack, twice the pull-up} 300 335 0 0 0.15 0.15 {}
C {lab_wire.sym} 220 280 0 0 {name=l1 lab=stack}
C {lab_pin.sym} 220 80 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 540 80 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 220 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 220 340 0 1 {name=l5 lab=vss}
N 0 0 220 0 {lab=vdd}
N 220 0 220 50 {lab=vdd}
N 220 0 540 0 {lab=vdd}
N 540 0 540 50 {lab=vdd}
N 220 110 220 150 {lab=y}
N 220 150 220 190 {lab=y}
N 540 110 540 150 {lab=y}
N 540 150 220 150 {lab=y}
N 540 150 760 150 {lab=y}
N 220 250 220 280 {lab=stack}
N 220 280 220 310 {lab=stack}
N 220 370 220 420 {lab=vss}
N 0 420 220 420 {lab=vss}
N 0 220 120 220 {lab=a}
N 120 80 120 220 {lab=a}
N 120 220 180 220 {lab=a}
N 120 80 180 80 {lab=a}
N 0 340 180 340 {lab=b}
N 140 340 140 120 {lab=b}
N 140 120 460 120 {lab=b}
N 460 120 460 80 {lab=b}
N 460 80 500 80 {lab=b}
C {pfet.sym} 200 80 2 1 {name=N1 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 520 80 2 1 {name=N2 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 200 220 0 0 {name=N3 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 200 340 0 0 {name=N4 model=nmos_lvt nfin=4 l=20n}
C {ipin.sym} 0 220 0 0 {name=p1 lab=a}
C {ipin.sym} 0 340 0 0 {name=p2 lab=b}
C {opin.sym} 760 150 0 0 {name=p3 lab=y}
C {iopin.sym} 0 0 2 0 {name=p4 lab=vdd}
C {iopin.sym} 0 420 2 0 {name=p5 lab=vss}
