v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd_master.sch   Master latch of a PFD flop} 0 -200 0 0 0.4 0.4 {}
T {master latch} 100 -60 0 0 0.25 0.25 {}
T {sets the master while the clock is low} 360 35 0 0 0.15 0.15 {}
T {series reset device} 360 135 0 0 0.15 0.15 {}
T {series pair with N2} 360 235 0 0 0.15 0.15 {}
T {feedback leg of the master} 360 335 0 0 0.15 0.15 {}
T {keeps the master high} 800 35 0 0 0.15 0.15 {}
T {reset pulls the master low} 800 235 0 0 0.15 0.15 {}
T {feedback inverter, light load} 1240 135 0 0 0.15 0.15 {}
T {feedback inverter, light load} 1240 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 40 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 260 140 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 260 240 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 260 340 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 260 80 0 0 {name=l5 lab=p1}
C {lab_wire.sym} 260 280 0 0 {name=l6 lab=s1}
C {lab_wire.sym} 260 180 0 0 {name=l7 lab=m}
C {lab_pin.sym} 220 140 0 0 {name=l8 lab=rst}
C {lab_pin.sym} 700 40 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 700 240 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 660 240 0 0 {name=l11 lab=rst}
C {lab_pin.sym} 1140 140 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1140 240 0 1 {name=l13 lab=vss}
C {lab_wire.sym} 1200 190 0 0 {name=l14 lab=mb}
N 0 0 1300 0 {lab=vdd}
N 0 520 1300 520 {lab=vss}
N 260 10 260 0 {lab=vdd}
N 260 70 260 90 {lab=p1}
N 260 90 260 110 {lab=p1}
N 260 170 260 190 {lab=m}
N 260 190 260 210 {lab=m}
N 260 270 260 290 {lab=s1}
N 260 290 260 310 {lab=s1}
N 260 370 260 520 {lab=vss}
N 140 40 220 40 {lab=clk}
N 140 240 220 240 {lab=clk}
N 140 40 140 140 {lab=clk}
N 140 140 140 240 {lab=clk}
N 0 140 140 140 {lab=clk}
N 700 10 700 0 {lab=vdd}
N 700 70 700 90 {lab=p1}
N 260 90 700 90 {lab=p1}
N 700 210 700 190 {lab=m}
N 700 270 700 520 {lab=vss}
N 260 190 700 190 {lab=m}
N 1140 110 1140 0 {lab=vdd}
N 1140 170 1140 190 {lab=mb}
N 1140 190 1140 210 {lab=mb}
N 1140 270 1140 520 {lab=vss}
N 1060 140 1100 140 {lab=m}
N 1060 240 1100 240 {lab=m}
N 1060 140 1060 190 {lab=m}
N 1060 190 1060 240 {lab=m}
N 700 190 1060 190 {lab=m}
N 1140 190 1240 190 {lab=mb}
N 1240 190 1240 440 {lab=mb}
N 1240 440 620 440 {lab=mb}
N 620 440 180 440 {lab=mb}
N 180 440 180 340 {lab=mb}
N 180 340 220 340 {lab=mb}
N 620 440 620 40 {lab=mb}
N 620 40 660 40 {lab=mb}
N 1060 240 1060 480 {lab=m}
N 1060 480 1300 480 {lab=m}
C {nfet.sym} 240 240 0 0 {name=N1 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 240 340 0 0 {name=N2 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 680 240 0 0 {name=N3 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 40 2 1 {name=N4 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 680 40 2 1 {name=N5 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 240 140 2 1 {name=N6 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1120 140 2 1 {name=N7 model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1120 240 0 0 {name=N8 model=nmos_lvt nfin=1 l=20n}
C {ipin.sym} 0 140 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 480 0 0 {name=p2 lab=rst}
C {opin.sym} 1300 480 0 0 {name=p3 lab=m}
C {iopin.sym} 0 0 2 0 {name=p4 lab=vdd}
C {iopin.sym} 0 520 2 0 {name=p5 lab=vss}
