v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider_prescaler.sch   Reset release and divide-by-2} 0 -260 0 0 0.4 0.4 {}
T {reset release} 100 -60 0 0 0.25 0.25 {}
T {1 fin: release waits for a low clock} 360 35 0 0 0.15 0.15 {}
T {1 fin: light load on the input clock} 360 135 0 0 0.15 0.15 {}
T {1 fin: reset asserts at once} 360 235 0 0 0.15 0.15 {}
T {1 fin: drives the divide-by-2 reset} 800 135 0 0 0.15 0.15 {}
T {1 fin: drives the divide-by-2 reset} 800 235 0 0 0.15 0.15 {}
T {divide-by-2} 1060 -60 0 0 0.25 0.25 {}
T {2 fins: toggles at the full input rate} 1320 35 0 0 0.15 0.15 {}
T {as the data device in its stack} 1320 135 0 0 0.15 0.15 {}
T {as the pull-up stack} 1320 235 0 0 0.15 0.15 {}
T {3 fins: precharge within half a clock} 1760 135 0 0 0.15 0.15 {}
T {3 fins: second stage falls before the output can dip} 1760 235 0 0 0.15 0.15 {}
T {as the device above} 1760 335 0 0 0.15 0.15 {}
T {2 fins: drives the counter clocks} 2200 35 0 0 0.15 0.15 {}
T {as the pull-up, opens it in reset} 2200 135 0 0 0.15 0.15 {}
T {as the data device below} 2200 235 0 0 0.15 0.15 {}
T {2 fins: weaker than the second stage against the output dip} 2200 335 0 0 0.15 0.15 {}
T {1 fin: static reset, output held low} 2640 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 60 580 0 1 {name=l1 lab=clk}
C {lab_pin.sym} 260 40 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 260 140 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 260 240 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 260 80 0 0 {name=l5 lab=rel_s}
C {lab_pin.sym} 220 140 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 700 140 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 700 240 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 760 190 0 0 {name=l9 lab=rst2}
C {lab_wire.sym} 340 190 0 0 {name=l10 lab=rel}
C {lab_pin.sym} 1220 40 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 140 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1220 240 0 1 {name=l13 lab=vss}
C {lab_wire.sym} 1220 80 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 1180 140 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 1100 140 0 0 {name=l16 lab=q}
C {lab_pin.sym} 1660 140 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1660 240 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1660 340 0 1 {name=l19 lab=vss}
C {lab_wire.sym} 1660 280 0 0 {name=l20 lab=s2}
C {lab_pin.sym} 1620 140 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 1620 340 0 0 {name=l22 lab=clk}
C {lab_wire.sym} 1280 190 0 0 {name=l23 lab=x}
C {lab_pin.sym} 2100 40 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 2100 140 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2100 240 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2100 340 0 1 {name=l27 lab=vss}
C {lab_wire.sym} 2100 80 0 0 {name=l28 lab=s3}
C {lab_wire.sym} 2100 280 0 0 {name=l29 lab=s4}
C {lab_pin.sym} 2060 140 0 0 {name=l30 lab=rst2}
C {lab_pin.sym} 2060 240 0 0 {name=l31 lab=clk}
C {lab_wire.sym} 1720 190 0 0 {name=l32 lab=y}
C {lab_pin.sym} 2540 240 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2500 240 0 0 {name=l34 lab=rst2}
N 0 0 3000 0 {lab=vdd}
N 0 520 3000 520 {lab=vss}
N 0 580 60 580 {lab=clk}
N 260 10 260 0 {lab=vdd}
N 260 70 260 90 {lab=rel_s}
N 260 90 260 110 {lab=rel_s}
N 260 170 260 190 {lab=rel}
N 260 190 260 210 {lab=rel}
N 260 270 260 520 {lab=vss}
N 140 40 220 40 {lab=rst}
N 140 240 220 240 {lab=rst}
N 140 40 140 190 {lab=rst}
N 140 190 140 240 {lab=rst}
N 0 190 140 190 {lab=rst}
N 700 110 700 0 {lab=vdd}
N 700 170 700 190 {lab=rst2}
N 700 190 700 210 {lab=rst2}
N 700 270 700 520 {lab=vss}
N 620 140 660 140 {lab=rel}
N 620 240 660 240 {lab=rel}
N 620 140 620 190 {lab=rel}
N 620 190 620 240 {lab=rel}
N 260 190 620 190 {lab=rel}
N 700 190 800 190 {lab=rst2}
N 1220 10 1220 0 {lab=vdd}
N 1220 70 1220 90 {lab=s1}
N 1220 90 1220 110 {lab=s1}
N 1220 170 1220 190 {lab=x}
N 1220 190 1220 210 {lab=x}
N 1220 270 1220 520 {lab=vss}
N 1100 40 1180 40 {lab=q}
N 1100 240 1180 240 {lab=q}
N 1100 40 1100 140 {lab=q}
N 1100 140 1100 240 {lab=q}
N 1660 110 1660 0 {lab=vdd}
N 1660 170 1660 190 {lab=y}
N 1660 190 1660 210 {lab=y}
N 1660 270 1660 290 {lab=s2}
N 1660 290 1660 310 {lab=s2}
N 1660 370 1660 520 {lab=vss}
N 1220 190 1580 190 {lab=x}
N 1580 190 1580 240 {lab=x}
N 1580 240 1620 240 {lab=x}
N 2100 10 2100 0 {lab=vdd}
N 2100 70 2100 90 {lab=s3}
N 2100 90 2100 110 {lab=s3}
N 2100 170 2100 190 {lab=q}
N 2100 190 2100 210 {lab=q}
N 2100 270 2100 290 {lab=s4}
N 2100 290 2100 310 {lab=s4}
N 2100 370 2100 520 {lab=vss}
N 1980 40 2060 40 {lab=y}
N 1980 340 2060 340 {lab=y}
N 1980 40 1980 190 {lab=y}
N 1980 190 1980 340 {lab=y}
N 1660 190 1980 190 {lab=y}
N 2540 210 2540 190 {lab=q}
N 2540 270 2540 520 {lab=vss}
N 2100 190 2540 190 {lab=q}
N 2540 190 2720 190 {lab=q}
C {pfet.sym} 240 40 2 1 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 240 140 2 1 {name=N2 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 240 240 0 0 {name=N3 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 680 140 2 1 {name=N4 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 680 240 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1200 40 2 1 {name=N6 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1200 140 2 1 {name=N7 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 1200 240 0 0 {name=N8 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1640 140 2 1 {name=N9 model=pmos_lvt nfin=3 l=20n}
C {nfet.sym} 1640 240 0 0 {name=N10 model=nmos_lvt nfin=3 l=20n}
C {nfet.sym} 1640 340 0 0 {name=N11 model=nmos_lvt nfin=3 l=20n}
C {pfet.sym} 2080 40 2 1 {name=N12 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 2080 140 2 1 {name=N13 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 2080 240 0 0 {name=N14 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 2080 340 0 0 {name=N15 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 2520 240 0 0 {name=N16 model=nmos_lvt nfin=1 l=20n}
C {ipin.sym} 0 580 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 190 0 0 {name=p2 lab=rst}
C {opin.sym} 2720 190 0 0 {name=p3 lab=q}
C {iopin.sym} 0 0 2 0 {name=p4 lab=vdd}
C {iopin.sym} 0 520 2 0 {name=p5 lab=vss}
