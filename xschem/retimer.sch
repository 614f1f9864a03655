v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {retimer.sch   Feedback retiming flop} 0 -260 0 0 0.4 0.4 {}
T {TSPC flop, inverting} 0 -200 0 0 0.25 0.25 {}
C {pfet.sym} 100 -100 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
T {1 fin: 4 GHz clock, light load on the divider} 160 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=s1}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=d}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=vdd}
C {pfet.sym} 100 40 0 0 {name=N2 model=pmos_lvt nfin=1 l=20n}
T {as the data device in its stack} 160 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 10 0 0 {name=l5 lab=x}
C {lab_pin.sym} 80 40 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 120 70 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 120 40 0 0 {name=l8 lab=vdd}
C {nfet.sym} 100 180 0 0 {name=N3 model=nmos_lvt nfin=1 l=20n}
T {1 fin: light load on the divider output} 160 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 150 0 0 {name=l9 lab=x}
C {lab_pin.sym} 80 180 0 0 {name=l10 lab=d}
C {lab_pin.sym} 120 210 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 180 0 0 {name=l12 lab=vss}
C {pfet.sym} 100 320 0 0 {name=N4 model=pmos_lvt nfin=1 l=20n}
T {1 fin: precharge within half a clock} 160 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 290 0 0 {name=l13 lab=yn}
C {lab_pin.sym} 80 320 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 120 350 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 120 320 0 0 {name=l16 lab=vdd}
C {nfet.sym} 100 460 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
T {1 fin: evaluates within half a clock} 160 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 430 0 0 {name=l17 lab=yn}
C {lab_pin.sym} 80 460 0 0 {name=l18 lab=x}
C {lab_pin.sym} 120 490 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 120 460 0 0 {name=l20 lab=vss}
C {nfet.sym} 100 600 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
T {as the device above} 160 560 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 570 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 80 600 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 120 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l24 lab=vss}
C {pfet.sym} 100 740 0 0 {name=N7 model=pmos_lvt nfin=1 l=20n}
T {1 fin: drives only the output inverter} 160 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 710 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 80 740 0 0 {name=l26 lab=yn}
C {lab_pin.sym} 120 770 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 120 740 0 0 {name=l28 lab=vdd}
C {nfet.sym} 100 880 0 0 {name=N8 model=nmos_lvt nfin=1 l=20n}
T {1 fin: drives only the output inverter} 160 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 850 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 80 880 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 120 910 0 0 {name=l31 lab=s3}
C {lab_pin.sym} 120 880 0 0 {name=l32 lab=vss}
C {nfet.sym} 100 1020 0 0 {name=N9 model=nmos_lvt nfin=1 l=20n}
T {as the device above} 160 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 990 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 80 1020 0 0 {name=l34 lab=yn}
C {lab_pin.sym} 120 1050 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 120 1020 0 0 {name=l36 lab=vss}
T {output inverter} 520 -200 0 0 0.25 0.25 {}
C {pfet.sym} 620 -100 0 0 {name=N10 model=pmos_lvt nfin=2 l=20n}
T {2 fins: drives the PFD and wire} 680 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 -130 0 0 {name=l37 lab=q}
C {lab_pin.sym} 600 -100 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 640 -70 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 640 -100 0 0 {name=l40 lab=vdd}
C {nfet.sym} 620 40 0 0 {name=N11 model=nmos_lvt nfin=2 l=20n}
T {2 fins: drives the PFD and wire} 680 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 10 0 0 {name=l41 lab=q}
C {lab_pin.sym} 600 40 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 640 70 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 640 40 0 0 {name=l44 lab=vss}
C {ipin.sym} -100 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -100 -60 0 0 {name=p2 lab=clk}
C {opin.sym} -100 -20 0 0 {name=p3 lab=q}
C {iopin.sym} -100 20 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 60 0 0 {name=p5 lab=vss}
