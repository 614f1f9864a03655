v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_pump_sink_switch.sch   Gate switch of one sink leg} 0 -100 0 0 0.4 0.4 {}
T {gate switch} 0 0 0 0 0.25 0.25 {}
T {ties the leg mirror to ibias, no current} 300 135 0 0 0.15 0.15 {}
T {holds the unused leg off} 300 255 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 140 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l2 lab=vss}
N 0 60 220 60 {lab=ibias}
N 220 60 220 110 {lab=ibias}
N 0 140 180 140 {lab=icp}
N 0 260 180 260 {lab=icpb}
N 220 170 220 200 {lab=gn}
N 220 200 220 230 {lab=gn}
N 220 200 560 200 {lab=gn}
N 220 290 220 340 {lab=vss}
N 0 340 220 340 {lab=vss}
C {nfet.sym} 200 140 0 0 {name=N1 model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 200 260 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {ipin.sym} 0 60 0 0 {name=p1 lab=ibias}
C {ipin.sym} 0 140 0 0 {name=p2 lab=icp}
C {ipin.sym} 0 260 0 0 {name=p3 lab=icpb}
C {opin.sym} 560 200 0 0 {name=p4 lab=gn}
C {iopin.sym} 0 340 2 0 {name=p5 lab=vss}
