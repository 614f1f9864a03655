v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {retimer.sch   Feedback retiming flop} 0 -180 0 0 0.4 0.4 {}
T {TSPC flop, inverting} 200 -80 0 0 0.25 0.25 {}
T {1 fin: 4 GHz clock, light load on the divider} 320 35 0 0 0.15 0.15 {}
T {as the data device in its stack} 320 135 0 0 0.15 0.15 {}
T {1 fin: light load on the divider output} 320 255 0 0 0.15 0.15 {}
T {1 fin: precharge within half a clock} 740 35 0 0 0.15 0.15 {}
T {1 fin: evaluates within half a clock} 740 155 0 0 0.15 0.15 {}
T {as the device above} 740 255 0 0 0.15 0.15 {}
T {1 fin: drives only the output inverter} 1160 35 0 0 0.15 0.15 {}
T {1 fin: drives only the output inverter} 1160 155 0 0 0.15 0.15 {}
T {as the device above} 1160 255 0 0 0.15 0.15 {}
T {output inverter} 1460 -80 0 0 0.25 0.25 {}
T {2 fins: drives the PFD and wire} 1580 35 0 0 0.15 0.15 {}
T {2 fins: drives the PFD and wire} 1580 155 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 40 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 140 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 640 40 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 1060 40 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 1480 40 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 260 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 640 160 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1060 160 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1480 160 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 220 90 0 0 {name=l12 lab=s1}
C {lab_wire.sym} 460 200 0 0 {name=l13 lab=x}
C {lab_pin.sym} 600 40 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 600 260 0 0 {name=l15 lab=clk}
C {lab_wire.sym} 640 210 0 0 {name=l16 lab=s2}
C {lab_wire.sym} 920 100 0 0 {name=l17 lab=yn}
C {lab_pin.sym} 1020 160 0 0 {name=l18 lab=clk}
C {lab_wire.sym} 1060 210 0 0 {name=l19 lab=s3}
C {lab_wire.sym} 1340 100 0 0 {name=l20 lab=qb}
N 60 -20 220 -20 {lab=vdd}
N 220 -20 640 -20 {lab=vdd}
N 640 -20 1060 -20 {lab=vdd}
N 1060 -20 1480 -20 {lab=vdd}
N 60 340 220 340 {lab=vss}
N 220 340 640 340 {lab=vss}
N 640 340 1060 340 {lab=vss}
N 1060 340 1480 340 {lab=vss}
N 220 10 220 -20 {lab=vdd}
N 640 10 640 -20 {lab=vdd}
N 1060 10 1060 -20 {lab=vdd}
N 1480 10 1480 -20 {lab=vdd}
N 220 290 220 340 {lab=vss}
N 640 290 640 340 {lab=vss}
N 1060 290 1060 340 {lab=vss}
N 1480 190 1480 340 {lab=vss}
N 60 40 120 40 {lab=d}
N 120 40 180 40 {lab=d}
N 120 40 120 260 {lab=d}
N 120 260 180 260 {lab=d}
N 60 140 180 140 {lab=clk}
N 220 70 220 110 {lab=s1}
N 220 170 220 200 {lab=x}
N 220 200 220 230 {lab=x}
N 220 200 540 200 {lab=x}
N 540 200 540 160 {lab=x}
N 540 160 600 160 {lab=x}
N 640 70 640 100 {lab=yn}
N 640 100 640 130 {lab=yn}
N 640 190 640 230 {lab=s2}
N 640 100 960 100 {lab=yn}
N 960 40 960 100 {lab=yn}
N 960 100 960 260 {lab=yn}
N 960 260 1020 260 {lab=yn}
N 960 40 1020 40 {lab=yn}
N 1060 70 1060 100 {lab=qb}
N 1060 100 1060 130 {lab=qb}
N 1060 190 1060 230 {lab=s3}
N 1060 100 1380 100 {lab=qb}
N 1380 40 1380 100 {lab=qb}
N 1380 100 1380 160 {lab=qb}
N 1380 160 1440 160 {lab=qb}
N 1380 40 1440 40 {lab=qb}
N 1480 70 1480 100 {lab=q}
N 1480 100 1480 130 {lab=q}
N 1480 100 1660 100 {lab=q}
C {pfet.sym} 200 40 2 1 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 200 140 2 1 {name=N2 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 200 260 0 0 {name=N3 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 620 40 2 1 {name=N4 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 620 160 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 620 260 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1040 40 2 1 {name=N7 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1040 160 0 0 {name=N8 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1040 260 0 0 {name=N9 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1460 40 2 1 {name=N10 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 1460 160 0 0 {name=N11 model=nmos_lvt nfin=2 l=20n}
C {ipin.sym} 60 40 0 0 {name=p1 lab=d}
C {ipin.sym} 60 140 0 0 {name=p2 lab=clk}
C {opin.sym} 1660 100 0 0 {name=p3 lab=q}
C {iopin.sym} 60 -20 2 0 {name=p4 lab=vdd}
C {iopin.sym} 60 340 2 0 {name=p5 lab=vss}
