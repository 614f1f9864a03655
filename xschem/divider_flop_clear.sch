v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider_flop_clear.sch   Johnson flop, output low in reset} 0 -260 0 0 0.4 0.4 {}
T {input and precharge stages} 100 -60 0 0 0.25 0.25 {}
T {1 fin: runs at half the input rate} 360 35 0 0 0.15 0.15 {}
T {as the data device in its stack} 360 135 0 0 0.15 0.15 {}
T {as the pull-up stack} 360 235 0 0 0.15 0.15 {}
T {2 fins: precharge within half a clock} 800 135 0 0 0.15 0.15 {}
T {2 fins: second stage falls before the output can dip} 800 235 0 0 0.15 0.15 {}
T {as the device above} 800 335 0 0 0.15 0.15 {}
T {output stage, low in reset} 980 -60 0 0 0.25 0.25 {}
T {1 fin: drives one stage and a gate} 1240 35 0 0 0.15 0.15 {}
T {as the pull-up, opens it in reset} 1240 135 0 0 0.15 0.15 {}
T {as the data device below} 1240 235 0 0 0.15 0.15 {}
T {1 fin: weaker than the second stage against the output dip} 1240 335 0 0 0.15 0.15 {}
T {1 fin: static reset, output held low} 1680 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 40 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 260 140 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 260 240 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 260 80 0 0 {name=l4 lab=s1}
C {lab_pin.sym} 220 140 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 60 580 0 1 {name=l6 lab=clk}
C {lab_pin.sym} 60 640 0 1 {name=l7 lab=rst}
C {lab_pin.sym} 700 140 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 700 240 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 700 340 0 1 {name=l10 lab=vss}
C {lab_wire.sym} 700 280 0 0 {name=l11 lab=s2}
C {lab_pin.sym} 660 140 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 660 340 0 0 {name=l13 lab=clk}
C {lab_wire.sym} 320 190 0 0 {name=l14 lab=x}
C {lab_pin.sym} 1140 40 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1140 140 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1140 240 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1140 340 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 1140 80 0 0 {name=l19 lab=s3}
C {lab_wire.sym} 1140 280 0 0 {name=l20 lab=s4}
C {lab_pin.sym} 1100 140 0 0 {name=l21 lab=rst}
C {lab_pin.sym} 1100 240 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1580 240 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1540 240 0 0 {name=l24 lab=rst}
C {lab_wire.sym} 760 190 0 0 {name=l25 lab=y}
N 0 0 1800 0 {lab=vdd}
N 0 520 1800 520 {lab=vss}
N 260 10 260 0 {lab=vdd}
N 260 70 260 90 {lab=s1}
N 260 90 260 110 {lab=s1}
N 260 170 260 190 {lab=x}
N 260 190 260 210 {lab=x}
N 260 270 260 520 {lab=vss}
N 140 40 220 40 {lab=d}
N 140 240 220 240 {lab=d}
N 140 40 140 190 {lab=d}
N 140 190 140 240 {lab=d}
N 0 190 140 190 {lab=d}
N 0 580 60 580 {lab=clk}
N 0 640 60 640 {lab=rst}
N 700 110 700 0 {lab=vdd}
N 700 170 700 190 {lab=y}
N 700 190 700 210 {lab=y}
N 700 270 700 290 {lab=s2}
N 700 290 700 310 {lab=s2}
N 700 370 700 520 {lab=vss}
N 260 190 620 190 {lab=x}
N 620 190 620 240 {lab=x}
N 620 240 660 240 {lab=x}
N 1140 10 1140 0 {lab=vdd}
N 1140 70 1140 90 {lab=s3}
N 1140 90 1140 110 {lab=s3}
N 1140 170 1140 190 {lab=q}
N 1140 190 1140 210 {lab=q}
N 1140 270 1140 290 {lab=s4}
N 1140 290 1140 310 {lab=s4}
N 1140 370 1140 520 {lab=vss}
N 1020 40 1100 40 {lab=y}
N 1020 340 1100 340 {lab=y}
N 1020 40 1020 190 {lab=y}
N 1020 190 1020 340 {lab=y}
N 1580 210 1580 190 {lab=q}
N 1580 270 1580 520 {lab=vss}
N 700 190 1020 190 {lab=y}
N 1140 190 1580 190 {lab=q}
N 1580 190 1760 190 {lab=q}
C {pfet.sym} 240 40 2 1 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 240 140 2 1 {name=N2 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 240 240 0 0 {name=N3 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 680 140 2 1 {name=N4 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 680 240 0 0 {name=N5 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 680 340 0 0 {name=N6 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1120 40 2 1 {name=N7 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1120 140 2 1 {name=N8 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 240 0 0 {name=N9 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 340 0 0 {name=N10 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1560 240 0 0 {name=N11 model=nmos_lvt nfin=1 l=20n}
C {ipin.sym} 0 190 0 0 {name=p1 lab=d}
C {ipin.sym} 0 580 0 0 {name=p2 lab=clk}
C {ipin.sym} 0 640 0 0 {name=p3 lab=rst}
C {opin.sym} 1760 190 0 0 {name=p4 lab=q}
C {iopin.sym} 0 0 2 0 {name=p5 lab=vdd}
C {iopin.sym} 0 520 2 0 {name=p6 lab=vss}
