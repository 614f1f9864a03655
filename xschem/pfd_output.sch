v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd_output.sch   Complementary output pair of a PFD flop} 0 -200 0 0 0.4 0.4 {}
T {output pair} 100 -60 0 0 0.25 0.25 {}
T {first inverter of the true path} 260 135 0 0 0.15 0.15 {}
T {first inverter of the true path} 260 235 0 0 0.15 0.15 {}
T {drives the pump switch and its dummy} 700 135 0 0 0.15 0.15 {}
T {drives the pump switch and its dummy} 700 235 0 0 0.15 0.15 {}
T {pass gate matches the inverter delay} 1140 135 0 0 0.15 0.15 {}
T {pass gate matches the inverter delay} 1140 235 0 0 0.15 0.15 {}
T {drives the idle-branch switch} 1580 135 0 0 0.15 0.15 {}
T {drives the idle-branch switch} 1580 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 140 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 160 240 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 600 140 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 600 240 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 220 190 0 0 {name=l5 lab=qb}
C {lab_pin.sym} 1040 140 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 1040 240 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1000 140 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 1000 240 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1480 140 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1480 240 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 1080 190 0 0 {name=l12 lab=a}
N 0 0 1680 0 {lab=vdd}
N 0 520 1680 520 {lab=vss}
N 160 110 160 0 {lab=vdd}
N 160 170 160 190 {lab=qb}
N 160 190 160 210 {lab=qb}
N 160 270 160 520 {lab=vss}
N 80 140 120 140 {lab=q}
N 80 240 120 240 {lab=q}
N 80 140 80 190 {lab=q}
N 80 190 80 240 {lab=q}
N 80 240 80 390 {lab=q}
N 0 190 80 190 {lab=q}
N 600 110 600 0 {lab=vdd}
N 600 170 600 190 {lab=out}
N 600 190 600 210 {lab=out}
N 600 270 600 520 {lab=vss}
N 520 140 560 140 {lab=qb}
N 520 240 560 240 {lab=qb}
N 520 140 520 190 {lab=qb}
N 520 190 520 240 {lab=qb}
N 160 190 520 190 {lab=qb}
N 600 190 780 190 {lab=out}
N 1040 110 1040 90 {lab=q}
N 1040 170 1040 190 {lab=a}
N 1040 210 1040 190 {lab=a}
N 1040 270 1040 290 {lab=q}
N 80 390 900 390 {lab=q}
N 900 390 900 290 {lab=q}
N 900 290 900 90 {lab=q}
N 900 90 1040 90 {lab=q}
N 900 290 1040 290 {lab=q}
N 1480 110 1480 0 {lab=vdd}
N 1480 170 1480 190 {lab=outb}
N 1480 190 1480 210 {lab=outb}
N 1480 270 1480 520 {lab=vss}
N 1400 140 1440 140 {lab=a}
N 1400 240 1440 240 {lab=a}
N 1400 140 1400 190 {lab=a}
N 1400 190 1400 240 {lab=a}
N 1040 190 1400 190 {lab=a}
N 1480 190 1660 190 {lab=outb}
C {pfet.sym} 140 140 2 1 {name=N1 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 140 240 0 0 {name=N2 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 580 140 2 1 {name=N3 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 580 240 0 0 {name=N4 model=nmos_lvt nfin=4 l=20n}
C {nfet.sym} 1020 240 0 0 {name=N5 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1020 140 2 1 {name=N6 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1460 140 2 1 {name=N7 model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 1460 240 0 0 {name=N8 model=nmos_lvt nfin=4 l=20n}
C {ipin.sym} 0 190 0 0 {name=p1 lab=q}
C {opin.sym} 780 190 0 0 {name=p2 lab=out}
C {opin.sym} 1660 190 0 0 {name=p3 lab=outb}
C {iopin.sym} 0 0 2 0 {name=p4 lab=vdd}
C {iopin.sym} 0 520 2 0 {name=p5 lab=vss}
