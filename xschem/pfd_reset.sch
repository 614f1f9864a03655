v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd_reset.sch   Reset NAND and delay of a PFD} 0 -200 0 0 0.4 0.4 {}
T {reset NAND} 100 -60 0 0 0.25 0.25 {}
T {NAND of both outputs} 360 135 0 0 0.15 0.15 {}
T {NAND of both outputs} 360 235 0 0 0.15 0.15 {}
T {NAND of both outputs} 360 335 0 0 0.15 0.15 {}
T {NAND of both outputs} 800 135 0 0 0.15 0.15 {}
T {reset delay and driver} 1300 -60 0 0 0.25 0.25 {}
T {delay stage: l=40n sets the dead-zone margin} 1560 135 0 0 0.15 0.15 {}
T {delay stage: l=40n sets the dead-zone margin} 1560 235 0 0 0.15 0.15 {}
T {delay stage: l=40n sets the dead-zone margin} 2000 135 0 0 0.15 0.15 {}
T {delay stage: l=40n sets the dead-zone margin} 2000 235 0 0 0.15 0.15 {}
T {drives four reset gates} 2440 135 0 0 0.15 0.15 {}
T {drives four reset gates} 2440 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 520 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 260 140 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 260 240 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 260 340 0 1 {name=l5 lab=vss}
C {lab_wire.sym} 260 280 0 0 {name=l6 lab=r1}
C {lab_pin.sym} 220 340 0 0 {name=l7 lab=b}
C {lab_pin.sym} 700 140 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 660 140 0 0 {name=l9 lab=b}
C {lab_wire.sym} 760 190 0 0 {name=l10 lab=rstb}
C {lab_pin.sym} 1460 140 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1460 240 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1900 140 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1900 240 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 2340 140 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 2340 240 0 1 {name=l16 lab=vss}
C {lab_wire.sym} 1960 190 0 0 {name=l17 lab=d2}
C {lab_wire.sym} 1520 190 0 0 {name=l18 lab=d1}
N 0 0 2720 0 {lab=vdd}
N 0 520 2720 520 {lab=vss}
N 260 110 260 0 {lab=vdd}
N 260 170 260 190 {lab=rstb}
N 260 190 260 210 {lab=rstb}
N 260 270 260 290 {lab=r1}
N 260 290 260 310 {lab=r1}
N 260 370 260 520 {lab=vss}
N 180 140 220 140 {lab=a}
N 180 240 220 240 {lab=a}
N 180 140 180 190 {lab=a}
N 180 190 180 240 {lab=a}
N 100 190 180 190 {lab=a}
N 700 110 700 0 {lab=vdd}
N 700 170 700 190 {lab=rstb}
N 260 190 700 190 {lab=rstb}
N 1460 110 1460 0 {lab=vdd}
N 1460 170 1460 190 {lab=d1}
N 1460 190 1460 210 {lab=d1}
N 1460 270 1460 520 {lab=vss}
N 1380 140 1420 140 {lab=rstb}
N 1380 240 1420 240 {lab=rstb}
N 1380 140 1380 190 {lab=rstb}
N 1380 190 1380 240 {lab=rstb}
N 700 190 1380 190 {lab=rstb}
N 1900 110 1900 0 {lab=vdd}
N 1900 170 1900 190 {lab=d2}
N 1900 190 1900 210 {lab=d2}
N 1900 270 1900 520 {lab=vss}
N 1820 140 1860 140 {lab=d1}
N 1820 240 1860 240 {lab=d1}
N 1820 140 1820 190 {lab=d1}
N 1820 190 1820 240 {lab=d1}
N 1460 190 1820 190 {lab=d1}
N 2340 110 2340 0 {lab=vdd}
N 2340 170 2340 190 {lab=rst}
N 2340 190 2340 210 {lab=rst}
N 2340 270 2340 520 {lab=vss}
N 2260 140 2300 140 {lab=d2}
N 2260 240 2300 240 {lab=d2}
N 2260 140 2260 190 {lab=d2}
N 2260 190 2260 240 {lab=d2}
N 1900 190 2260 190 {lab=d2}
N 2340 190 2520 190 {lab=rst}
C {nfet.sym} 240 240 0 0 {name=N1 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 240 340 0 0 {name=N2 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 140 2 1 {name=N3 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 680 140 2 1 {name=N4 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1440 140 2 1 {name=N5 model=pmos_lvt nfin=1 l=40n}
C {nfet.sym} 1440 240 0 0 {name=N6 model=nmos_lvt nfin=1 l=40n}
C {pfet.sym} 1880 140 2 1 {name=N7 model=pmos_lvt nfin=1 l=40n}
C {nfet.sym} 1880 240 0 0 {name=N8 model=nmos_lvt nfin=1 l=40n}
C {pfet.sym} 2320 140 2 1 {name=N9 model=pmos_lvt nfin=3 l=20n}
C {nfet.sym} 2320 240 0 0 {name=N10 model=nmos_lvt nfin=3 l=20n}
C {ipin.sym} 100 190 0 0 {name=p1 lab=a}
C {ipin.sym} 100 440 0 0 {name=p2 lab=b}
C {opin.sym} 2520 190 0 0 {name=p3 lab=rst}
C {iopin.sym} 0 0 2 0 {name=p4 lab=vdd}
C {iopin.sym} 0 520 2 0 {name=p5 lab=vss}
