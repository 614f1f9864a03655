v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_pump_source_switch.sch   Gate switch of one source leg} 0 -100 0 0 0.4 0.4 {}
T {gate switch} 0 0 0 0 0.25 0.25 {}
T {holds the unused leg off} 300 135 0 0 0.15 0.15 {}
T {ties the leg mirror to vbp, no current} 300 255 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 140 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 260 0 1 {name=l2 lab=vdd}
N 0 60 220 60 {lab=vdd}
N 220 60 220 110 {lab=vdd}
N 0 140 180 140 {lab=icp}
N 0 260 180 260 {lab=icpb}
N 220 170 220 200 {lab=gp}
N 220 200 220 230 {lab=gp}
N 220 200 560 200 {lab=gp}
N 220 290 220 340 {lab=vbp}
N 0 340 220 340 {lab=vbp}
C {pfet.sym} 200 260 2 1 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 200 140 2 1 {name=N2 model=pmos_lvt nfin=1 l=20n}
C {ipin.sym} 0 340 0 0 {name=p1 lab=vbp}
C {ipin.sym} 0 140 0 0 {name=p2 lab=icp}
C {ipin.sym} 0 260 0 0 {name=p3 lab=icpb}
C {opin.sym} 560 200 0 0 {name=p4 lab=gp}
C {iopin.sym} 0 60 2 0 {name=p5 lab=vdd}
