v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -90 120 -140 {lab=vdd}
N 120 90 120 140 {lab=vss}
N 120 -30 120 0 {lab=s1}
N 120 0 120 30 {lab=s1}
N 80 -60 60 -60 {lab=a}
N 60 -60 60 0 {lab=a}
N 60 0 60 60 {lab=a}
N 60 60 80 60 {lab=a}
N 540 -90 540 -140 {lab=vdd}
N 540 90 540 140 {lab=vss}
N 540 -30 540 0 {lab=s2}
N 540 0 540 30 {lab=s2}
N 500 -60 480 -60 {lab=s1}
N 480 -60 480 0 {lab=s1}
N 480 0 480 60 {lab=s1}
N 480 60 500 60 {lab=s1}
N 960 -90 960 -140 {lab=vdd}
N 960 90 960 140 {lab=vss}
N 960 -30 960 0 {lab=s3}
N 960 0 960 30 {lab=s3}
N 920 -60 900 -60 {lab=s2}
N 900 -60 900 0 {lab=s2}
N 900 0 900 60 {lab=s2}
N 900 60 920 60 {lab=s2}
N 1380 -90 1380 -140 {lab=vdd}
N 1380 90 1380 140 {lab=vss}
N 1380 -30 1380 0 {lab=y}
N 1380 0 1380 30 {lab=y}
N 1340 -60 1320 -60 {lab=s3}
N 1320 -60 1320 0 {lab=s3}
N 1320 0 1320 60 {lab=s3}
N 1320 60 1340 60 {lab=s3}
N 120 0 200 0 {lab=s1}
N 200 0 480 0 {lab=s1}
N 540 0 620 0 {lab=s2}
N 620 0 900 0 {lab=s2}
N 960 0 1040 0 {lab=s3}
N 1040 0 1320 0 {lab=s3}
N -20 0 60 0 {lab=a}
N 1380 0 1780 0 {lab=y}
N -20 -140 120 -140 {lab=vdd}
N 120 -140 540 -140 {lab=vdd}
N 540 -140 960 -140 {lab=vdd}
N 960 -140 1380 -140 {lab=vdd}
N -20 140 120 140 {lab=vss}
N 120 140 540 140 {lab=vss}
N 540 140 960 140 {lab=vss}
N 960 140 1380 140 {lab=vss}
T {phase_buffer.sch   Four-inverter phase buffer, non-inverting} 0 -260 0 0 0.4 0.4 {}
T {input stage} 40 -200 0 0 0.25 0.25 {}
C {pfet.sym} 100 -60 2 1 {name=N1 model=pmos_rvt nfin=4 l=20n}
T {4 fins: threshold offset small against the input edge} 230 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -60 0 1 {name=l1 lab=vdd}
C {nfet.sym} 100 60 0 0 {name=N2 model=nmos_rvt nfin=4 l=20n}
T {4 fins: senses the rising edge, largest buffer term} 230 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 60 0 1 {name=l2 lab=vss}
T {predrivers} 460 -200 0 0 0.25 0.25 {}
C {pfet.sym} 520 -60 2 1 {name=N3 model=pmos_rvt nfin=8 l=20n}
T {fan-out of 2, fast edge into the next stage} 650 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -60 0 1 {name=l3 lab=vdd}
C {nfet.sym} 520 60 0 0 {name=N4 model=nmos_rvt nfin=8 l=20n}
T {fan-out of 2} 650 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 60 0 1 {name=l4 lab=vss}
C {pfet.sym} 940 -60 2 1 {name=N5 model=pmos_rvt nfin=16 l=20n}
T {fan-out of 2, P a fin up for equal edges} 1070 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 -60 0 1 {name=l5 lab=vdd}
C {nfet.sym} 940 60 0 0 {name=N6 model=nmos_rvt nfin=15 l=20n}
T {fan-out of 2} 1070 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 60 0 1 {name=l6 lab=vss}
T {output stage} 1300 -200 0 0 0.25 0.25 {}
C {pfet.sym} 1360 -60 2 1 {name=N7 model=pmos_rvt nfin=32 l=20n}
T {32 fins: 20-80 rise into 10 fF under 15 ps at ss} 1490 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 -60 0 1 {name=l7 lab=vdd}
C {nfet.sym} 1360 60 0 0 {name=N8 model=nmos_rvt nfin=28 l=20n}
T {28 fins: matches the fall to the rise} 1490 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 60 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 200 0 0 0 {name=l9 lab=s1}
C {lab_wire.sym} 620 0 0 0 {name=l10 lab=s2}
C {lab_wire.sym} 1040 0 0 0 {name=l11 lab=s3}
C {ipin.sym} -20 0 0 0 {name=p1 lab=a}
C {opin.sym} 1780 0 0 0 {name=p2 lab=y}
C {iopin.sym} -20 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -20 140 0 0 {name=p4 lab=vss}
