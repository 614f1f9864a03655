v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbuf.sch   Reference input buffer} 0 -260 0 0 0.4 0.4 {}
T {input stage} 0 -200 0 0 0.25 0.25 {}
C {pfet.sym} 100 -100 0 0 {name=N1 model=pmos_rvt nfin=3 l=20n}
T {3 fins: rise matches fall of 2-fin NMOS} 160 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=mid}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=vdd}
C {nfet.sym} 100 0 0 0 {name=N2 model=nmos_rvt nfin=2 l=20n}
T {2 fins: light load on the 50 ohm source} 160 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
T {output stage} 400 -200 0 0 0.25 0.25 {}
C {pfet.sym} 500 -100 0 0 {name=N3 model=pmos_rvt nfin=6 l=20n}
T {fan-out of 2 from the input stage} 560 -140 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -130 0 0 {name=l9 lab=y}
C {lab_pin.sym} 480 -100 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 520 -70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 -100 0 0 {name=l12 lab=vdd}
C {nfet.sym} 500 0 0 0 {name=N4 model=nmos_rvt nfin=4 l=20n}
T {drives the PFD reference input} 560 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l16 lab=vss}
C {ipin.sym} -100 -100 0 0 {name=p1 lab=a}
C {opin.sym} -100 -60 0 0 {name=p2 lab=y}
C {iopin.sym} -100 -20 0 0 {name=p3 lab=vdd}
C {iopin.sym} -100 20 0 0 {name=p4 lab=vss}
