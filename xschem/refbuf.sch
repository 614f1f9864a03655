v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -90 120 -140 {lab=vdd}
N 120 90 120 140 {lab=vss}
N 120 -30 120 0 {lab=mid}
N 120 0 120 30 {lab=mid}
N 80 -60 60 -60 {lab=a}
N 60 -60 60 0 {lab=a}
N 60 0 60 60 {lab=a}
N 60 60 80 60 {lab=a}
N 520 -90 520 -140 {lab=vdd}
N 520 90 520 140 {lab=vss}
N 520 -30 520 0 {lab=y}
N 520 0 520 30 {lab=y}
N 480 -60 460 -60 {lab=mid}
N 460 -60 460 0 {lab=mid}
N 460 0 460 60 {lab=mid}
N 460 60 480 60 {lab=mid}
N 120 0 200 0 {lab=mid}
N 200 0 460 0 {lab=mid}
N -20 0 60 0 {lab=a}
N 520 0 920 0 {lab=y}
N -20 -140 120 -140 {lab=vdd}
N 120 -140 520 -140 {lab=vdd}
N -20 140 120 140 {lab=vss}
N 120 140 520 140 {lab=vss}
T {refbuf.sch   Reference input buffer} 0 -260 0 0 0.4 0.4 {}
T {input stage} 40 -200 0 0 0.25 0.25 {}
C {pfet.sym} 100 -60 2 1 {name=N1 model=pmos_rvt nfin=3 l=20n}
T {3 fins: rise matches fall of 2-fin NMOS} 230 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -60 0 1 {name=l1 lab=vdd}
C {nfet.sym} 100 60 0 0 {name=N2 model=nmos_rvt nfin=2 l=20n}
T {2 fins: light load on the 50 ohm source} 230 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 60 0 1 {name=l2 lab=vss}
T {output stage} 440 -200 0 0 0.25 0.25 {}
C {pfet.sym} 500 -60 2 1 {name=N3 model=pmos_rvt nfin=6 l=20n}
T {fan-out of 2 from the input stage} 630 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -60 0 1 {name=l3 lab=vdd}
C {nfet.sym} 500 60 0 0 {name=N4 model=nmos_rvt nfin=4 l=20n}
T {drives the PFD reference input} 630 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 60 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 200 0 0 0 {name=l5 lab=mid}
C {ipin.sym} -20 0 0 0 {name=p1 lab=a}
C {opin.sym} 920 0 0 0 {name=p2 lab=y}
C {iopin.sym} -20 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -20 140 0 0 {name=p4 lab=vss}
