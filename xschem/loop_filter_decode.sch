v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter_decode.sch   Tap enable: NAND3 and inverter} 0 -100 0 0 0.4 0.4 {}
T {NAND3 pull-up} 180 155 0 0 0.15 0.15 {}
T {NAND3 pull-up} 420 155 0 0 0.15 0.15 {}
T {NAND3 pull-up} 660 155 0 0 0.15 0.15 {}
T {lvt: ff model fails on an open rvt stack} 180 275 0 0 0.15 0.15 {}
T {lvt: ff model fails on an open rvt stack} 180 395 0 0 0.15 0.15 {}
T {lvt: ff model fails on an open rvt stack} 180 515 0 0 0.15 0.15 {}
T {static, minimum size} 1000 155 0 0 0.15 0.15 {}
T {static, minimum size} 1000 275 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 160 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 160 0 0 {name=l2 lab=preset}
C {lab_pin.sym} 360 160 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 160 0 0 {name=l4 lab=sel1}
C {lab_pin.sym} 600 160 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 560 160 0 0 {name=l6 lab=sel0}
C {lab_pin.sym} 120 280 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 80 280 0 0 {name=l8 lab=preset}
C {lab_pin.sym} 120 400 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 80 400 0 0 {name=l10 lab=sel1}
C {lab_pin.sym} 120 520 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 80 520 0 0 {name=l12 lab=sel0}
C {lab_wire.sym} 120 340 0 0 {name=l13 lab=ka}
C {lab_wire.sym} 120 460 0 0 {name=l14 lab=kb}
C {lab_pin.sym} 940 160 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 940 280 0 1 {name=l16 lab=vss}
C {lab_wire.sym} 640 220 0 0 {name=l17 lab=enb}
C {lab_wire.sym} 1000 220 0 0 {name=l18 lab=en}
C {lab_pin.sym} 0 100 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 0 600 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -100 40 0 1 {name=l21 lab=preset}
C {lab_pin.sym} -100 80 0 1 {name=l22 lab=sel1}
C {lab_pin.sym} -100 120 0 1 {name=l23 lab=sel0}
C {lab_pin.sym} 1240 220 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 1240 260 0 0 {name=l25 lab=en}
C {lab_pin.sym} -100 220 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -100 600 0 1 {name=l27 lab=vss}
N 120 100 120 130 {lab=vdd}
N 120 190 120 220 {lab=enb}
N 360 100 360 130 {lab=vdd}
N 360 190 360 220 {lab=enb}
N 600 100 600 130 {lab=vdd}
N 600 190 600 220 {lab=enb}
N 120 220 120 250 {lab=enb}
N 120 310 120 370 {lab=ka}
N 120 430 120 490 {lab=kb}
N 120 550 120 600 {lab=vss}
N 940 100 940 130 {lab=vdd}
N 940 310 940 600 {lab=vss}
N 900 160 900 220 {lab=enb}
N 900 220 900 280 {lab=enb}
N 860 220 900 220 {lab=enb}
N 940 190 940 220 {lab=en}
N 940 220 940 250 {lab=en}
N 940 220 1060 220 {lab=en}
N 120 220 360 220 {lab=enb}
N 360 220 600 220 {lab=enb}
N 600 220 860 220 {lab=enb}
N 0 100 120 100 {lab=vdd}
N 120 100 360 100 {lab=vdd}
N 360 100 600 100 {lab=vdd}
N 600 100 940 100 {lab=vdd}
N 0 600 120 600 {lab=vss}
N 120 600 940 600 {lab=vss}
N -160 40 -100 40 {lab=preset}
N -160 80 -100 80 {lab=sel1}
N -160 120 -100 120 {lab=sel0}
N 1240 220 1300 220 {lab=enb}
N 1240 260 1300 260 {lab=en}
N -160 220 -100 220 {lab=vdd}
N -160 600 -100 600 {lab=vss}
C {nfet.sym} 100 280 0 0 {name=N1 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 100 400 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 100 520 0 0 {name=N3 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 100 160 2 1 {name=N4 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 340 160 2 1 {name=N5 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 580 160 2 1 {name=N6 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 920 160 2 1 {name=N7 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 920 280 0 0 {name=N8 model=nmos_lvt nfin=1 l=20n}
C {ipin.sym} -160 40 0 0 {name=p1 lab=preset}
C {ipin.sym} -160 80 0 0 {name=p2 lab=sel1}
C {ipin.sym} -160 120 0 0 {name=p3 lab=sel0}
C {opin.sym} 1300 220 0 0 {name=p4 lab=enb}
C {opin.sym} 1300 260 0 0 {name=p5 lab=en}
C {iopin.sym} -160 220 2 0 {name=p6 lab=vdd}
C {iopin.sym} -160 600 2 0 {name=p7 lab=vss}
