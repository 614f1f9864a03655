v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd_slave.sch   Slave latch of a PFD flop} 0 -200 0 0 0.4 0.4 {}
T {slave latch} 100 -60 0 0 0.25 0.25 {}
T {restores x while the clock is low} 280 35 0 0 0.15 0.15 {}
T {series with the restore pair} 280 135 0 0 0.15 0.15 {}
T {edge path: clock and master} 280 235 0 0 0.15 0.15 {}
T {edge path: clock and master} 280 335 0 0 0.15 0.15 {}
T {restores x after reset} 720 35 0 0 0.15 0.15 {}
T {holds the set state} 720 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 40 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 140 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 180 240 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 180 340 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 180 80 0 0 {name=l5 lab=p2}
C {lab_wire.sym} 180 280 0 0 {name=l6 lab=s2}
C {lab_pin.sym} 140 140 0 0 {name=l7 lab=q}
C {lab_pin.sym} 620 40 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 620 240 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 580 240 0 0 {name=l10 lab=q}
C {lab_wire.sym} 180 180 0 0 {name=l11 lab=x}
N 0 0 800 0 {lab=vdd}
N 0 520 800 520 {lab=vss}
N 180 10 180 0 {lab=vdd}
N 180 70 180 90 {lab=p2}
N 180 90 180 110 {lab=p2}
N 180 170 180 190 {lab=x}
N 180 190 180 210 {lab=x}
N 180 270 180 290 {lab=s2}
N 180 290 180 310 {lab=s2}
N 180 370 180 520 {lab=vss}
N 0 480 100 480 {lab=m}
N 100 480 540 480 {lab=m}
N 100 480 100 340 {lab=m}
N 100 340 140 340 {lab=m}
N 540 480 540 40 {lab=m}
N 540 40 580 40 {lab=m}
N 60 40 140 40 {lab=clk}
N 60 240 140 240 {lab=clk}
N 60 40 60 140 {lab=clk}
N 60 140 60 240 {lab=clk}
N 620 10 620 0 {lab=vdd}
N 620 70 620 90 {lab=p2}
N 180 90 620 90 {lab=p2}
N 620 210 620 190 {lab=x}
N 620 270 620 520 {lab=vss}
N 180 190 620 190 {lab=x}
N 620 190 800 190 {lab=x}
N 0 140 60 140 {lab=clk}
C {nfet.sym} 160 240 0 0 {name=N1 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 160 340 0 0 {name=N2 model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 600 240 0 0 {name=N3 model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 160 40 2 1 {name=N4 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 600 40 2 1 {name=N5 model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 160 140 2 1 {name=N6 model=pmos_lvt nfin=2 l=20n}
C {ipin.sym} 0 140 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 480 0 0 {name=p2 lab=m}
C {ipin.sym} 0 400 0 0 {name=p3 lab=q}
C {opin.sym} 800 190 0 0 {name=p4 lab=x}
C {iopin.sym} 0 0 2 0 {name=p5 lab=vdd}
C {iopin.sym} 0 520 2 0 {name=p6 lab=vss}
